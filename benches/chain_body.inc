* RF SOURCE AND MATCH
* -40 dBm available from 50 ohm is 6.32 mV peak of open-circuit EMF
brf rf_emf 0 v = {emf}*v(env)*sin(2*pi*868e6*time)
rsrc rf_emf rf_src 50
xmatch rf_src rf_in wur_lmatch

* RECEIVER
* the sequencer's d_cosim view takes its reset from en_seq and drives its outputs from
* vdd_seq, so the supply switch and its power-up reset wake the chain
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cosim
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xrx.xamp.st1 xrx.xamp.st2 xrx.xamp.str1 xrx.xamp.str2 vdd 0 wur_fgamp_wells

.control
* STEP CONTROL
* ngspice drops trtol to 1 for the d_cosim sequencer, which costs many times the run time. The
* detector rectifies the carrier, so a loose step reads its level low.
set xtrtol=12   ; level within 1.5% of detector_loaded at every corner, 14 reads 2.1% low at fast
save en clk valid dout match xrx.det_p xrx.det_n
tran 10n $&tstop

* DETECTOR LEVEL
* from 1.6 us into the first '1' to its centre, against the 0.5 us before the bit
set level_p = xrx.det_p
set level_n = xrx.det_n
set level_name = det_level_mv
let level_off_from = t_one - 0.5u
let level_off_to = t_one
let level_on_from = t_one + 1.6u
let level_on_to = t_one + 2u
.endc
.include $ROOT/benches/level_read.inc

.control
* DECISIONS
linearize en clk valid dout match
set wr_singlescale
set wr_vecnames
wrdata chain.dat en clk valid dout match
.endc
