wur receiver chain, 16 bits at -40 dBm from valid

.param ten=2u code=8 emf=6.325m addr=0 tol=0
.csparam tstop=81u t_one={ten+18u}
.option method=trap reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/lmatch.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

* PACKET
* 0101100111010010, 4 us a bit from the designed valid at ten + 14 us
.param t0={ten+14u}
venv env 0 pwl(0 0 {t0+4u} 0 {t0+4u+2n} 1 {t0+8u} 1 {t0+8u+2n} 0 {t0+12u} 0 {t0+12u+2n} 1 {t0+20u} 1 {t0+20u+2n} 0 {t0+28u} 0 {t0+28u+2n} 1 {t0+40u} 1 {t0+40u+2n} 0 {t0+44u} 0 {t0+44u+2n} 1 {t0+48u} 1 {t0+48u+2n} 0 {t0+56u} 0 {t0+56u+2n} 1 {t0+60u} 1 {t0+60u+2n} 0)

.include $ROOT/benches/chain_body.inc

.end
