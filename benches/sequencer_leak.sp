wur sequencer power-down leakage, synthesised kit-cell netlist behind its supply switch

.option method=gear reltol=1e-4
.include $ROOT/build/rtl/wur_sequencer_cells.sp

* SUPPLIES
* the switch has its own source, so the drivers and loads around it are not counted
vdd vdd 0 {vdd}
von vdd_on 0 {vdd}

* TIMER
* en low and the clock stopped low, both from kit inverters
ven_src en_b 0 {vdd}
xen_drive en en_b vdd 0 sg13g2_inv_1
vclk_src clk_b 0 {vdd}
xclk_drive clk clk_b vdd 0 sg13g2_inv_1

* CODE PINS
xcode0 code0 vdd 0 sg13g2_tielo
xcode1 code1 vdd 0 sg13g2_tielo
xcode2 code2 vdd 0 sg13g2_tielo
xcode3 code3 vdd 0 sg13g2_tiehi

* SEQUENCER
xsupply vdd_on 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cells

* LOADS
* one kit inverter on each output, as each analog block takes its digital inputs
xload_bias_en bias_en_b bias_en vdd 0 sg13g2_inv_1
xload_rst1 rst1_b rst1_n vdd 0 sg13g2_inv_1
xload_rst2 rst2_b rst2_n vdd 0 sg13g2_inv_1
xload_trim0 trim0_b trim0 vdd 0 sg13g2_inv_1
xload_trim1 trim1_b trim1 vdd 0 sg13g2_inv_1
xload_trim2 trim2_b trim2 vdd 0 sg13g2_inv_1
xload_trim3 trim3_b trim3 vdd 0 sg13g2_inv_1
xload_comp_en comp_en_b comp_en vdd 0 sg13g2_inv_1
xload_valid valid_b valid vdd 0 sg13g2_inv_1

.control
save i(von) vdd_seq
tran 10n 20u

* SUPPLY CURRENT
* averaged over the second half; the start value stands if the meas fails
let i_on = 1
meas tran i_on avg i(von) from=10u to=20u
if i_on lt 0
  let leak_na = -i_on*1e9
  echo "leak_na = $&leak_na"
end

* COLLAPSED RAIL
let rail = -1
meas tran rail avg v(vdd_seq) from=10u to=20u
if rail ge 0
  let vdd_seq_mv = rail*1e3
  echo "vdd_seq_mv = $&vdd_seq_mv"
end
.endc

.end
