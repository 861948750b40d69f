wur receiver chain: wake from power-down, then 0101 at -40 dBm from valid

.param ten=2u code=8 emf=6.325m addr=0 tol=0
.csparam tstop=33u t_one={ten+18u}
.option method=trap reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/lmatch.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

* PACKET
* bits of 4 us from the designed valid at ten + 14 us; the first bit is a carrier-free 0
* so a receiver that is still settling at valid reads it wrongly
.param t0={ten+14u}
venv env 0 pwl(0 0 {t0+4u} 0 {t0+4u+2n} 1 {t0+8u} 1 {t0+8u+2n} 0
+ {t0+12u} 0 {t0+12u+2n} 1 {t0+16u} 1 {t0+16u+2n} 0)

.include $ROOT/benches/chain_body.inc

.end
