wur active supply current, awake without carrier

.param ten=2u code=8
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/build/rtl/wur_sequencer_cells.sp
.include $ROOT/ip/wur_analog.sp

* RECEIVER
* The d_cosim view drives the blocks from the switched rail, so the header, its rail and its
* power-up reset are real. Its buffers stand in for the sequencer's output stage only.
rrf rf_in 0 50
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cosim
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

* CLOCKED SEQUENCER
* The synthesised kit cells run beside it on a supply of their own, with their reset on the
* real en_seq, and their current is added to the macro's. Their share of the header's drop is
* not simulated. Their clock comes from its own kit inverter on the clock source, because
* with the clock pin shared with the comparator ngspice stopped with NaN at a clock edge even
* with the step held to 1 ns. Each output drives one dummy input on the bench supply, as it
* would drive a block's own inverter.
vcells vdd_cells 0 {vdd}
xcell_clock cell_clk clk_b vdd_drive 0 sg13g2_inv_1
xcells vdd_cells 0 cell_clk en_seq code0 code1 code2 code3 cell_bias_en cell_rst1_n cell_rst2_n
+ cell_trim0 cell_trim1 cell_trim2 cell_trim3 cell_comp_en cell_valid wur_sequencer_cells
xdummy_bias_en dummy_bias_en cell_bias_en vdd_drive 0 sg13g2_inv_1
xdummy_rst1 dummy_rst1 cell_rst1_n vdd_drive 0 sg13g2_inv_1
xdummy_rst2 dummy_rst2 cell_rst2_n vdd_drive 0 sg13g2_inv_1
xdummy_trim0 dummy_trim0 cell_trim0 vdd_drive 0 sg13g2_inv_1
xdummy_trim1 dummy_trim1 cell_trim1 vdd_drive 0 sg13g2_inv_1
xdummy_trim2 dummy_trim2 cell_trim2 vdd_drive 0 sg13g2_inv_1
xdummy_trim3 dummy_trim3 cell_trim3 vdd_drive 0 sg13g2_inv_1
xdummy_comp_en dummy_comp_en cell_comp_en vdd_drive 0 sg13g2_inv_1
xdummy_valid dummy_valid cell_valid vdd_drive 0 sg13g2_inv_1

.control
set xtrtol=7
save vdd#branch viref#branch vcells#branch valid cell_valid
* The step is held to 1 ns, which costs about four minutes, because with 10 ns steps ngspice
* stopped with a NaN node at a clock edge of the kit cells.
tran 10n 25u 0 1n

* SUPPLY CURRENT
* the macro's supply, the reference pin and the kit-cell sequencer, over 8 us from the first
* edge after valid; each average starts at 1 kA, which no run gives, so a failed meas prints
* nothing, and a run that stopped early prints nothing either
let valid_at = 0
let cell_valid_at = 0
let i_supply = 1e3
let i_ref = 1e3
let i_cells = 1e3
meas tran valid_at find v(valid) at=16.5u
meas tran cell_valid_at find v(cell_valid) at=16.5u
meas tran i_supply avg vdd#branch from=16.9u to=24.9u
meas tran i_ref avg viref#branch from=16.9u to=24.9u
meas tran i_cells avg vcells#branch from=16.9u to=24.9u
let t_last = time[length(time) - 1]
let measured = (abs(i_supply) lt 1) and (abs(i_ref) lt 1) and (abs(i_cells) lt 1) and (t_last ge 24.9u)
let awake = (valid_at gt 0.5) and (cell_valid_at gt 0.5)
if measured and awake
  let active_ua = 1e6*(i_ref - i_supply - i_cells)
  let sequencer_ua = -1e6*i_cells
  echo "active_ua = $&active_ua"
  echo "sequencer_ua = $&sequencer_ua"
end
.endc

.end
