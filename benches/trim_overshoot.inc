.control
* TRIM STEP
* Peak of each stage's differential output after the trim step at 14 us, beyond its settled value,
* as a share of the step. The deck names the outputs in step1_p, step1_n, step2_p and step2_n.
* The wrong-way feedthrough through Cf at the edge is not overshoot, so only the side the
* output settles towards is read. Every measure starts at 1 kV, which no stage gives, so a
* measure that fails prints nothing.
let out1_diff = v($step1_p) - v($step1_n)
let out2_diff = v($step2_p) - v($step2_n)
let out1_before = 1e3
let out1_settled = 1e3
let out1_max = 1e3
let out1_min = 1e3
let out2_before = 1e3
let out2_settled = 1e3
let out2_max = 1e3
let out2_min = 1e3
meas tran out1_before avg out1_diff from=13.5u to=13.95u
meas tran out1_settled avg out1_diff from=15.5u to=15.95u
meas tran out1_max max out1_diff from=14u to=15.95u
meas tran out1_min min out1_diff from=14u to=15.95u
meas tran out2_before avg out2_diff from=13.5u to=13.95u
meas tran out2_settled avg out2_diff from=15.5u to=15.95u
meas tran out2_max max out2_diff from=14u to=15.95u
meas tran out2_min min out2_diff from=14u to=15.95u
let read1 = (abs(out1_before) lt 1) and (abs(out1_settled) lt 1) and (abs(out1_max) lt 1) and (abs(out1_min) lt 1)
let read2 = (abs(out2_before) lt 1) and (abs(out2_settled) lt 1) and (abs(out2_max) lt 1) and (abs(out2_min) lt 1)
if read1 and read2
  let step1 = out1_settled - out1_before
  let step2 = out2_settled - out2_before
  let beyond1 = step1 gt 0 ? out1_max - out1_settled : out1_settled - out1_min
  let beyond2 = step2 gt 0 ? out2_max - out2_settled : out2_settled - out2_min
  let trim_step1_mv = 1e3*step1
  let trim_step2_mv = 1e3*step2
  let overshoot1_pct = 100*beyond1/abs(step1)
  let overshoot2_pct = 100*beyond2/abs(step2)
  echo "trim_step1_mv = $&trim_step1_mv"
  echo "trim_step2_mv = $&trim_step2_mv"
  echo "overshoot1_pct = $&overshoot1_pct"
  echo "overshoot2_pct = $&overshoot2_pct"
end
.endc
