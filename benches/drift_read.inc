.control
set xtrtol=7
save valid $drift_outp $drift_outn
tran 100n 122u

* INJECTION RATIO
* Cin over the bench plate, as in the trip search; the plate's step is plate_step volts
let input_scale = @c.xcin_ref.c1[capacitance]/@c.xinj_p.c1[capacitance]
let step_size = plate_step/input_scale

* DRIFT
* stage-2 output at valid (16 us) and 100 us later, each averaged over 0.5 us
meas tran valid_at find v(valid) at=16.5u
let out_diff = v($drift_outp) - v($drift_outn)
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
