.control
set xtrtol=7
save valid vdd dout $drift_outp $drift_outn $drift_top

* SCHEDULE
* Two trip searches with their decisions 100 us apart, and gain pulses on the bench plate after
* the first search, halfway and before the second. Each search decides once a clock edge and reads
* 0.25 us later, in the clock's high phase; the plate is set 0.75 us ahead of its first decision.
let search_decisions = 11
let search_radix = 0.55
let search_read = 0.25u
let search_span = 100u
let pulse_first = search_first + 13.25u
let pulse_spacing = 35u
let pulse_count = 3
let pulse_size = 0.2m
let pass = 0
while pass lt 2
  let first = search_first + pass*search_span
  let at = first - 1u + search_read
  stop when time = $&at
  let k = 0
  while k lt search_decisions
    let at = first + k*1u + search_read
    stop when time = $&at
    let k = k + 1
  end
  let pass = pass + 1
end
let pulse = 0
while pulse lt pulse_count
  let at = pulse_first + pulse*pulse_spacing
  stop when time = $&at
  let at = at + 5u
  stop when time = $&at
  let pulse = pulse + 1
end
let tstop = search_first + search_span + search_decisions*1u
tran 100n $&tstop

* INJECTION RATIO
* Cin over the bench plate, read at the first stop, once the instances are set up
let input_scale = @c.xcin_ref.c1[capacitance]/@c.xinj_p.c1[capacitance]

* TRIP SEARCHES
* After each decision the input moves by a step that shrinks by the radix; the second search
* starts from the first one's threshold. Between the searches and around the pulse the plate
* rests at 0, so the amplifier holds the state that it listens in.
let trip = search_start
let pass = 0
while pass lt 2
  let search_step = 0.8m
  let decided_high = 0
  let decided_low = 0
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
      let decided_high = decided_high + 1
    else
      let trip = trip + search_step
      let decided_low = decided_low + 1
    end
    let search_step = search_step*search_radix
    let plate = trip*input_scale
    if pass eq 0
      if k eq search_decisions - 1
        let plate = 0
      end
    end
    alter vtrip dc = $&plate
    resume
    let k = k + 1
  end
  if pass eq 0
    let trip_start = trip
    let start_high = decided_high
    let start_low = decided_low

    * GAIN PULSES
    let plate = pulse_size*input_scale
    let pulse = 0
    while pulse lt pulse_count
      alter vtrip dc = $&plate
      resume
      alter vtrip dc = 0
      resume
      let pulse = pulse + 1
    end
  end
  let pass = pass + 1
end
let trip_end = trip

* DIFFERENTIAL READING
* Stage-2 output just before each search's preset, 100 us apart. Each pulse's gain is its output
* step over the drift line through the readings 5 us before and after its centre.
meas tran valid_at find v(valid) at=$&search_first
let out_diff = v($drift_outp) - v($drift_outn)
let out_mean = (v($drift_outp) + v($drift_outn))/2
let out_high = out_mean + abs(out_diff)/2
let top_room = v($drift_top) - out_high
let read_from = search_first - 1.5u
let read_to = search_first - 1u
meas tran out_start avg out_diff from=$&read_from to=$&read_to
let read_from = read_from + search_span
let read_to = read_to + search_span
meas tran out_end avg out_diff from=$&read_from to=$&read_to
meas tran cm_end avg out_mean from=$&read_from to=$&read_to
meas tran room_end avg top_room from=$&read_from to=$&read_to
let pulse = 0
while pulse lt pulse_count
  let read_from = pulse_first + pulse*pulse_spacing - 0.75u
  let read_to = read_from + 0.5u
  meas tran pulse_before avg out_diff from=$&read_from to=$&read_to
  let read_from = read_from + 5u
  let read_to = read_to + 5u
  meas tran pulse_during avg out_diff from=$&read_from to=$&read_to
  let read_from = read_from + 5u
  let read_to = read_to + 5u
  meas tran pulse_after avg out_diff from=$&read_from to=$&read_to
  let gain = (pulse_during - (pulse_before + pulse_after)/2)/pulse_size
  if pulse eq 0
    let gain_start = gain
  end
  if pulse eq 1
    let gain_mid = gain
  end
  let pulse = pulse + 1
end
let gain_end = gain

* GAIN AT EACH READING
* along the line through the first and last pulses' gains, at the readings' centres
let pulse_centre = pulse_first + 2.5u
let gain_slope = (gain_end - gain_start)/((pulse_count - 1)*pulse_spacing)
let read_centre = search_first - 1.25u
let gain_at_start = gain_start + gain_slope*(read_centre - pulse_centre)
let read_centre = read_centre + search_span
let gain_at_end = gain_start + gain_slope*(read_centre - pulse_centre)

* FIGURES
* The differential reading takes the threshold as the output over its own gain at each end, so a
* rising output is a falling threshold, and a gain that sags at a large output is not read as
* drift. A search that never saw both decisions ran off its range, and prints no threshold.
let trip_start_mv = 1e3*trip_start
let trip_end_mv = 1e3*trip_end
let drift_mv = trip_end_mv - trip_start_mv
let drift_diff_mv = -1e3*(out_end/gain_at_end - out_start/gain_at_start)
let drift_mid_gain_mv = -1e3*(out_end - out_start)/gain_mid
let searched = start_high gt 0 and start_low gt 0 and decided_high gt 0 and decided_low gt 0
if valid_at gt 0.5
  if searched
    echo "trip_start_mv = $&trip_start_mv"
    echo "trip_end_mv = $&trip_end_mv"
    echo "drift_mv = $&drift_mv"
  else
    echo "a trip search saw one decision only; no threshold"
  end
  echo "drift_diff_mv = $&drift_diff_mv"
  echo "drift_mid_gain_mv = $&drift_mid_gain_mv"
  echo "drift_gain_start = $&gain_start"
  echo "drift_gain = $&gain_mid"
  echo "drift_gain_end = $&gain_end"
  echo "out2_cm_end_v = $&cm_end"
  echo "top_room_end_v = $&room_end"
end

.endc
