wur receiver chain: wake from power-down, then address 0x8002 at -40 dBm from valid

.param ten=2u code=8 emf=6.325m addr=32770 tol=0
.csparam tstop=82u t_one={ten+14.37u}
.option method=trap reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/lmatch.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

* PACKET
* 1000000000000010, 4 us a bit from 0.37 us after the designed valid at ten + 14 us. The first
* bit is a '1', so the first decisions show how fast the chain reads a carrier, and the edges sit
* 0.37 us off the clock, where a decision reads the bit before a falling edge. The address has the
* three transitions that tol 0 needs and 8 us of carrier.
.param t0={ten+14.37u}
venv env 0 pwl(0 0 {t0} 0 {t0+2n} 1 {t0+4u} 1 {t0+4u+2n} 0 {t0+56u} 0 {t0+56u+2n} 1 {t0+60u} 1 {t0+60u+2n} 0)

.include $ROOT/benches/chain_body.inc

.end
