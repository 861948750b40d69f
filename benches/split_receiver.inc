* RECEIVER
* the blocks of wur_analog with test inputs in series with det_p; the detector is on transistors
* and wakes from power-down, so its own mismatch and settling enter the figures
xseq vdd 0 clk en code0 code1 code2 code3 bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cosim
rrf rf_in 0 50
xbias vdd 0 iref bias_en ib_det ib_trim ib_amp wur_bias
xdet vdd 0 rf_in ib_det bias_en det_p det_n wur_detector
xamp vdd 0 amp_in det_n ib_amp ib_trim bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 amp_p amp_n wur_fgamp
xcmp vdd 0 amp_p amp_n cmp_clk cmp_en dout wur_comparator
cload dout 0 5f

* TEST INPUTS
* vtrip is moved by the trip search and vstep is a fixed step; 10 ns of smoothing gives both real edges
vtrip trip_set 0 dc 0
rtrip trip_set trip_rc 1k
ctrip trip_rc 0 10p
vstep step_set 0 pwl(0 0 {tstep} 0 {tstep+10n} {vstep})
rstep step_set step_rc 1k
cstep step_rc 0 10p
etrip trip_in det_p trip_rc 0 1
estep amp_in trip_in step_rc 0 1
