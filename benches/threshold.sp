wur threshold step at code 8, its sign, and the reset loops' settling

.param ten=2u code=8 tstep=1 vstep=0 addr=0 tol=0
.option method=gear reltol=1e-4 klu gmin=1e-15     ; gmin: timestep failures at comparator decisions otherwise, as in the comparator benches
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

xana vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xana.xamp.st1 xana.xamp.st2 xana.xamp.str1 xana.xamp.str2 vdd 0 wur_fgamp_wells

.include $ROOT/benches/split_receiver.inc

.control
set xtrtol=7
save vdd dout valid xana.xamp.fg1p xana.xamp.fg1n xana.xamp.fg2p xana.xamp.fg2n
+ xana.xamp.out1p xana.xamp.out1n xana.amp_p xana.amp_n
let search_first = 17u
let search_stop = 32u
* largest step 10 ns: at 50 ns settle2_uv reads 1 to 3 uV higher
let search_tmax = 10n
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

meas tran valid_at_search find v(valid) at=17u

if valid_at_search gt 0.5
  echo "step_mv = $&step_mv"
  echo "dout_14 = $&dout_14"
  echo "dout_18 = $&dout_18"
end
set step1_p = xana.xamp.out1p
set step1_n = xana.xamp.out1n
set step2_p = xana.amp_p
set step2_n = xana.amp_n
.endc
.include $ROOT/benches/trim_overshoot.inc

* RESET SETTLING
* each floating gate over the last 0.4 us before its reset opens (rst1 at 12 us, rst2 at 13 us)
.control
set settle_p = xana.xamp.fg1p
set settle_n = xana.xamp.fg1n
set settle_name = settle1_uv
let settle_from = 11.5u
let settle_to = 11.9u
.endc
.include $ROOT/benches/settle_read.inc
.control
set settle_p = xana.xamp.fg2p
set settle_n = xana.xamp.fg2n
set settle_name = settle2_uv
let settle_from = 12.5u
let settle_to = 12.9u
.endc
.include $ROOT/benches/settle_read.inc

.end
