.control
set xtrtol=7
save valid vdd dout $drift_outp $drift_outn $drift_top

* SEARCH STOPS
let search_decisions = 10
let search_radix = 0.55
let search_read = 0.25u
let at = search_first - 1u + search_read
stop when time = $&at
let k = 0
while k lt search_decisions
  let at = search_first + k*1u + search_read
  stop when time = $&at
  let k = k + 1
end
tran 100n $&search_stop

* INJECTION RATIO
* Cin over the bench plate, read at the first stop, once the instances are set up
let input_scale = @c.xcin_ref.c1[capacitance]/@c.xinj_p.c1[capacitance]
let step_size = plate_step/input_scale

* TRIP SEARCH
* as the offset and threshold benches search, on top of the plate step
let search_step = 0.8m
let trip = search_start
let plate = trip*input_scale
alter vtrip dc = $&plate
resume
let k = 0
while k lt search_decisions
  let last = length(v(dout)) - 1
  let decided = v(dout)[last]
  let rail = v(vdd)[last]
  if decided gt rail/2
    let trip = trip - search_step
  else
    let trip = trip + search_step
  end
  let search_step = search_step*search_radix
  let plate = trip*input_scale
  alter vtrip dc = $&plate
  resume
  let k = k + 1
end

* DIFFERENTIAL READING
* stage-2 output at valid (16 us) and 100 us later, each averaged over 0.5 us
meas tran valid_at find v(valid) at=16.5u
let out_diff = v($drift_outp) - v($drift_outn)
let out_mean = (v($drift_outp) + v($drift_outn))/2
let out_high = out_mean + abs(out_diff)/2
let top_room = v($drift_top) - out_high
meas tran out_start avg out_diff from=16u to=16.5u
meas tran out_end avg out_diff from=116u to=116.5u
meas tran out_step avg out_diff from=121u to=121.5u
meas tran cm_end avg out_mean from=116u to=116.5u
meas tran room_end avg top_room from=116u to=116.5u
let gain = (out_step - out_end)/step_size
let drift_mv = 1e3*(out_end - out_start)/gain

* the step stays on through the search, so the threshold is the search's trip plus the step
let trip_end_mv = 1e3*(trip + step_size)
if valid_at gt 0.5
  echo "drift_mv = $&drift_mv"
  echo "trip_end_mv = $&trip_end_mv"
  echo "drift_gain = $&gain"
  echo "out2_cm_end_v = $&cm_end"
  echo "top_room_end_v = $&room_end"
end

.endc
