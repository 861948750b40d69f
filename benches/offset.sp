wur residual offset after auto-zero, input-referred with the comparator, code 0

.param ten=2u code=0 tstep=1 vstep=0 addr=0 tol=0
.option method=gear reltol=1e-4 klu gmin=1e-15 chgtol=1e-16     ; gmin and chgtol: timestep failures at comparator decisions otherwise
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
save vdd dout valid xana.det_p xana.det_n xana.xamp.fg1p xana.xamp.fg1n
let search_first = 17u
let search_stop = 27u
* largest step 50 ns: four samples (typ, slow, fast) gave the same residual as at 10 ns, in 13% less time
let search_tmax = 50n
let search_start = 0
.endc
.include $ROOT/benches/trip_search.inc
.control
* RAW OFFSET
* stage-1 switching points stored at the fall of rst1, less the detector's own offset
let fg1_diff = v(xana.xamp.fg1p) - v(xana.xamp.fg1n)
let det_diff_wave = v(xana.det_p) - v(xana.det_n)
meas tran fg_diff find fg1_diff at=11.9u
meas tran det_diff find det_diff_wave at=11.9u
meas tran valid_at_search find v(valid) at=17u
let raw_mv = 1e3*(fg_diff - det_diff)
let residual_mv = 1e3*trip
echo "input_scale = $&input_scale"
if valid_at_search gt 0.5
  echo "residual_mv = $&residual_mv"
  echo "raw_mv = $&raw_mv"
else
  echo "valid is low at the first search decision; no figure"
end
.endc

.end
