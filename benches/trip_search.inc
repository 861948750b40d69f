.control
* TRIP SEARCH
* One decision a clock edge from search_first on; after each, the test input moves by a step
* that shrinks by 0.55 a decision. Radix 0.55 leaves each decision 0.22 steps of redundancy,
* enough for the 8% of the previous step that the amplifier has not settled 0.75 us after a move.
* trip is input-referred and vtrip drives the bench plate on fg1p, input_scale plate volts to
* the input volt. The deck sets search_first, search_stop, search_start and search_tmax, the
* transient's largest step.
let search_decisions = 10
let search_step = 0.8m
let search_radix = 0.55
let search_read = 0.25u
let trip = search_start

* The steps add up to 1.77 mV, so the search covers search_start plus or minus that much. The
* plate is set to search_start 0.75 us before the first decision, once the ratio can be read.
* The stop sits in the clock's high phase like every other, because a resume on the edge at
* which valid rises failed to converge (slow, one offset sample in 30).
let at = search_first - 1u + search_read
stop when time = $&at
let k = 0
while k lt search_decisions
  let at = search_first + k*1u + search_read
  stop when time = $&at
  let k = k + 1
end
tran $&search_tmax $&search_stop

* INJECTION RATIO
* Cin over the bench plate, both as the kit's models give them at this corner. Instance values
* exist only once an analysis has set the circuit up, so the ratio is read at the first stop.
let input_scale = @c.xcin_ref.c1[capacitance]/@c.xinj_p.c1[capacitance]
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
.endc
