.control
set xtrtol=7
save valid amp_p amp_n
tran 100n 122u

* DRIFT
* stage-2 output at valid (16 us) and 100 us later, each averaged over 0.5 us
meas tran valid_at find v(valid) at=16.5u
let out_diff = v(amp_p) - v(amp_n)
meas tran out_start avg out_diff from=16u to=16.5u
meas tran out_end avg out_diff from=116u to=116.5u
meas tran out_step avg out_diff from=121u to=121.5u
let gain = (out_step - out_end)/step_size
let drift_mv = 1e3*(out_end - out_start)/gain
if valid_at gt 0.5
  echo "drift_mv = $&drift_mv"
  echo "drift_gain = $&gain"
end
.endc
