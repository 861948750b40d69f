.option method=gear reltol=1e-4 klu gmin=1e-15
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

xana vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk search_en dout wur_analog

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xana.xamp.st1 xana.xamp.st2 xana.xamp.str1 xana.xamp.str2 vdd 0 wur_fgamp_wells

.include $ROOT/benches/split_receiver.inc

* COMPARATOR WINDOW
* bench-only enable around each trip search, switched in the clock's low phase, so no kickback
* reaches the differential reading or the gain pulse
vsearch_src search_b 0 pwl(0 {vdd} 16.7u {vdd} 16.701u 0 27.7u 0 27.701u {vdd}
+ 116.7u {vdd} 116.701u 0 127.7u 0 127.701u {vdd})
xsearch_drive search_en search_b vdd_drive 0 sg13g2_inv_1

.control
set drift_outp = xana.amp_p
set drift_outn = xana.amp_n
set drift_top = xana.xamp.st2
let search_first = 17u
let search_start = 1.6m
.endc
.include $ROOT/benches/drift_read.inc
