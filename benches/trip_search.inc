.control
* TRIP SEARCH
* One decision a clock edge from search_first on; after each, the test input vtrip moves by a
* step that shrinks by 0.55 a decision. Radix 0.55 leaves each decision 0.22 steps of redundancy,
* enough for the 8% of the previous step that the amplifier has not settled 0.75 us after a move.
let search_decisions = 10
let search_step = 0.8m
let search_radix = 0.55
let search_read = 0.25u
let trip = 0
let k = 0
while k lt search_decisions
  let at = search_first + k*1u + search_read
  stop when time = $&at
  let k = k + 1
end
tran 10n $&search_stop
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
  alter vtrip dc = $&trip
  resume
  let k = k + 1
end
.endc
