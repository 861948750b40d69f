settling reading against two RC nodes of known time constant

.param tau_p=10n tau_n=10n swing_p=0.5 swing_n=0.5

* NODES
* each node steps by its swing at 1 us through 1 kohm into tau/1 kohm
vsp step_p 0 pwl(0 0.3 1u 0.3 1.001u {0.3+swing_p})
rp step_p p 1k
cp p 0 {tau_p/1k}
vsn step_n 0 pwl(0 0.3 1u 0.3 1.001u {0.3+swing_n})
rn step_n n 1k
cn n 0 {tau_n/1k}

.control
set settle_p = p
set settle_n = n
set settle_name = settle_uv
let settle_from = 7.5u
let settle_to = 8u
tran 1n 8.5u 0 1n
.endc
.include $ROOT/benches/settle_read.inc

.end
