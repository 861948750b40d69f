.subckt wur_analog vdd vss rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout

* BLOCKS
xbias vdd vss iref bias_en ib_det ib_trim ib_amp wur_bias
xdet vdd vss rf_in ib_det bias_en det_p det_n wur_detector
xamp vdd vss det_p det_n ib_amp ib_trim bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 amp_p amp_n wur_fgamp
xcmp vdd vss amp_p amp_n clk comp_en dout wur_comparator

* WIRE ESTIMATES
* about 0.1 fF/um of minimum-width metal 2 over field
cwdp det_p vss 10f
cwdn det_n vss 10f
cwap amp_p vss 5f
cwan amp_n vss 5f
cwib ib_det vss 10f
cwit ib_trim vss 10f
cwia ib_amp vss 10f

.ends wur_analog
