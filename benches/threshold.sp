wur threshold step at code 8, its sign, and the reset loops' settling

.param ten=2u code=8 tstep=1 vstep=0
.option method=gear reltol=1e-4 klu gmin=1e-15     ; gmin: timestep failures at comparator decisions otherwise, as in the comparator benches
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/ip/wur_analog.sp

xana vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog

.include $ROOT/benches/split_receiver.inc

.control
set xtrtol=7
save vdd dout valid xana.xamp.fg1p xana.xamp.fg1n xana.xamp.fg2p xana.xamp.fg2n
+ xana.xamp.out1p xana.xamp.out1n xana.amp_p xana.amp_n
let search_first = 17u
let search_stop = 32u
let search_start = 1.6m
* two decisions at +1.4 mV and two at +1.8 mV follow the search
stop when time = 27.25u
stop when time = 29.25u
.endc
.include $ROOT/benches/trip_search.inc
.control
let step_mv = 1e3*trip
let plate = 1.4m*input_scale
alter vtrip dc = $&plate
resume
let last = length(v(dout)) - 1
let dout_14 = v(dout)[last] gt v(vdd)[last]/2
let plate = 1.8m*input_scale
alter vtrip dc = $&plate
resume
let last = length(v(dout)) - 1
let dout_18 = v(dout)[last] gt v(vdd)[last]/2

* RESET SETTLING
* change of each stored switching-point difference over the last 0.4 us before its release
let fg1_diff = v(xana.xamp.fg1p) - v(xana.xamp.fg1n)
let fg2_diff = v(xana.xamp.fg2p) - v(xana.xamp.fg2n)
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
set step1_p = xana.xamp.out1p
set step1_n = xana.xamp.out1n
set step2_p = xana.amp_p
set step2_n = xana.amp_n
.endc
.include $ROOT/benches/trim_overshoot.inc

.end
