wur power-down current: analog blocks and the synthesised sequencer in reset

.param ten=1 code=8
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/build/rtl/wur_sequencer_cells.sp
.include $ROOT/ip/wur_analog.sp

* RECEIVER
* ten of 1 s keeps en low and the clock stopped for the whole run; the sequencer sits on its
* switched rail, collapsed in power-down
rrf rf_in 0 50
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cells
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

.control
save vdd#branch viref#branch
tran 100n 40u

* SUPPLY CURRENT
* averaged after settling; a transient, as a failed operating point would pass silently
meas tran i_supply avg vdd#branch from=20u to=40u
meas tran i_ref avg viref#branch from=20u to=40u
let powerdown_na = 1e9*(i_ref - i_supply)
echo "powerdown_na = $&powerdown_na"
.endc

.end
