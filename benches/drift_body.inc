.csparam plate_step={vstep}
.option method=gear reltol=1e-4 klu gmin=1e-15
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/ip/wur_analog.sp

xana vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk search_en dout wur_analog

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xana.xamp.st1 xana.xamp.st2 xana.xamp.str1 xana.xamp.str2 vdd 0 wur_fgamp_wells

.include $ROOT/benches/split_receiver.inc

* COMPARATOR WINDOW
* bench-only enable, from after the gain step to the end of the trip search, so no kickback
* reaches the differential reading
vsearch_src search_b 0 pwl(0 {vdd} 121.7u {vdd} 121.701u 0)
xsearch_drive search_en search_b vdd_drive 0 sg13g2_inv_1

.control
set drift_outp = xana.amp_p
set drift_outn = xana.amp_n
set drift_top = xana.xamp.st2
let search_first = 123u
let search_stop = 133u
let search_start = 1.6m
.endc
.include $ROOT/benches/drift_read.inc
