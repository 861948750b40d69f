wur threshold step at code 8, its sign, and the reset loops' settling

.param ten=2u code=8 tstep=1 vstep=0
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/sequencer_cosim.inc

* COMPARATOR
vcmp_clk cmp_clk clk 0
vcmp_en cmp_en comp_en 0

.include $ROOT/benches/split_receiver.inc

.control
set xtrtol=7
save vdd dout valid xamp.fg1p xamp.fg1n xamp.fg2p xamp.fg2n
let search_first = 17u
let search_stop = 32u
* two decisions at +1.4 mV and two at +1.8 mV follow the search
stop when time = 27.25u
stop when time = 29.25u
.endc
.include $ROOT/benches/trip_search.inc
.control
let step_mv = 1e3*trip
alter vtrip dc = 1.4m
resume
let last = length(v(dout)) - 1
let dout_14 = v(dout)[last] gt v(vdd)[last]/2
alter vtrip dc = 1.8m
resume
let last = length(v(dout)) - 1
let dout_18 = v(dout)[last] gt v(vdd)[last]/2

* RESET SETTLING
* change of each stored switching-point difference over the last 0.4 us before its release
let fg1_diff = v(xamp.fg1p) - v(xamp.fg1n)
let fg2_diff = v(xamp.fg2p) - v(xamp.fg2n)
meas tran s1a find fg1_diff at=11.5u
meas tran s1b find fg1_diff at=11.9u
meas tran s2a find fg2_diff at=12.5u
meas tran s2b find fg2_diff at=12.9u
meas tran valid_at_search find v(valid) at=17u
let settle1_uv = 1e6*abs(s1b - s1a)
let settle2_uv = 1e6*abs(s2b - s2a)
if valid_at_search gt 0.5
  echo "step_mv = $&step_mv"
  echo "dout_14 = $&dout_14"
  echo "dout_18 = $&dout_18"
end
echo "settle1_uv = $&settle1_uv"
echo "settle2_uv = $&settle2_uv"
.endc

.end
