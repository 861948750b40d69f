level reading against a detector output of known step and carrier ripple

.param step=7m ripple=20m

* OUTPUTS
* det_p steps by step at 2 us and carries an 868 MHz ripple from then on; det_n stays put
vripple ripple 0 sin(0 {ripple} 868meg 2u)
bp det_p 0 v = 0.3 + {step}*(time > 2u) + v(ripple)
vn det_n 0 0.3
rp det_p 0 1meg

.control
set level_p = det_p
set level_n = det_n
set level_name = level_mv
let level_off_from = 1.5u
let level_off_to = 2u
let level_on_from = 2.6u
let level_on_to = 3u
tran 1n 3.1u 0 40p
.endc
.include $ROOT/benches/level_read.inc

.end
