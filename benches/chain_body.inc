* RF SOURCE AND MATCH
* -40 dBm available from 50 ohm is 6.32 mV peak of open-circuit EMF
brf rf_emf 0 v = {emf}*v(env)*sin(2*pi*868e6*time)
rsrc rf_emf rf_src 50
xmatch rf_src rf_in wur_lmatch

* RECEIVER
* the sequencer's d_cosim view takes its reset from en_seq and drives its outputs from
* vdd_seq, so the supply switch and its power-up reset wake the chain
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cosim
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

.control
* trtol 30 keeps the run near 5.5 minutes; the detector level then reads about 26% below the
* detector bench's finer step, so the chain decodes with less signal than the circuit gives
set xtrtol=30
save en clk valid dout
tran 10n $&tstop
linearize en clk valid dout
set wr_singlescale
set wr_vecnames
wrdata chain.dat en clk valid dout
.endc
