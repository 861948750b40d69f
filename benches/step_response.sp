wur step response: wake without carrier, then one '1' of 4 us at -40 dBm

.param ten=2u code=8 emf=6.325m addr=0 tol=0 t_on={ten+22.3u}
.csparam tstop=32.8u t_one={t_on}
.option method=trap reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/lmatch.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

* PACKET
* The bit starts 8.3 us after the designed valid, off the clock edges, and the run ends 4.5 us
* after the carrier stops, so both responses are recorded to their final value.
venv env 0 pwl(0 0 {t_on} 0 {t_on+2n} 1 {t_on+4u} 1 {t_on+4u+2n} 0)

.control
save env xrx.amp_p xrx.amp_n
.endc

.include $ROOT/benches/chain_body.inc

.control
* STAGE-2 OUTPUTS
* the chain's own record leaves its linearised plot current
setplot tran1
linearize en valid dout env xrx.amp_p xrx.amp_n
set wr_singlescale
set wr_vecnames
wrdata step_response.dat en valid dout env xrx.amp_p xrx.amp_n
.endc

.end
