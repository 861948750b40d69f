wur sequencer wake-up from power-down behind its supply switch, code 8

.param ten=3u toff=23u ten2=28u
.csparam ten={ten} toff={toff} ten2={ten2} supply={vdd}
.option method=gear reltol=1e-4
.include $ROOT/build/rtl/wur_logic_cells.sp

vdd vdd 0 {vdd}

* TIMER
* Kit inverters drive en and clk, so their sources are inverted. The first rising clock edge
* comes 1 us after each rise of en.
ven_src en_b 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0 {toff} 0 {toff+1n} {vdd} {ten2} {vdd} {ten2+1n} 0)
xen_drive en en_b vdd 0 sg13g2_inv_1
vtick tick 0 pulse(0 1 {ten+1u-0.5n} 1n 1n 0.5u 1u)
vgate gate 0 pwl(0 0 {ten+0.7u} 0 {ten+0.7u+1n} 1 {toff-0.1u} 1 {toff-0.1u+1n} 0 {ten2+0.7u} 0 {ten2+0.7u+1n} 1)
bclk_src clk_b 0 v={vdd}*(1-v(tick)*v(gate))
xclk_drive clk clk_b vdd 0 sg13g2_inv_1

* CODE PINS
xcode0 code0 vdd 0 sg13g2_tielo
xcode1 code1 vdd 0 sg13g2_tielo
xcode2 code2 vdd 0 sg13g2_tielo
xcode3 code3 vdd 0 sg13g2_tiehi

* SEQUENCER
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cells

* BLOCK INPUTS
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
save en clk vdd_seq en_seq bias_en rst1_n rst2_n trim3 valid
* Step held to 0.25 ns, because coarser steps give a NaN node as the kit cells leave reset or
* switch on the solved rail. At slow it still stops as en falls.
tran 10n 46u 0 0.25n

let half = supply/2
let high = 0.9*supply

* FIRST WAKE-UP
* each figure is set to -1 first, because a failed meas keeps the old value
let t_up = -1
let t_seq = -1
let t_bias = -1
let t_rst1 = -1
let t_rst2 = -1
let t_trim = -1
let t_valid = -1
meas tran t_up trig v(en) val=half rise=1 targ v(vdd_seq) val=high rise=1 td=$&ten
meas tran t_seq trig v(en) val=half rise=1 targ v(en_seq) val=half rise=1 td=$&ten
meas tran t_bias trig v(en) val=half rise=1 targ v(bias_en) val=half rise=1 td=$&ten
meas tran t_rst1 trig v(en) val=half rise=1 targ v(rst1_n) val=half rise=1 td=$&ten
meas tran t_rst2 trig v(en) val=half rise=1 targ v(rst2_n) val=half rise=1 td=$&ten
meas tran t_trim trig v(en) val=half rise=1 targ v(trim3) val=half rise=1 td=$&ten
meas tran t_valid trig v(en) val=half rise=1 targ v(valid) val=half rise=1 td=$&ten
let vdd_seq_up_ns = t_up*1e9
let en_seq_ns = t_seq*1e9
let bias_en_us = t_bias*1e6
let rst1_us = t_rst1*1e6
let rst2_us = t_rst2*1e6
let trim_us = t_trim*1e6
let valid_us = t_valid*1e6
if t_up gt 0
  echo "vdd_seq_up_ns = $&vdd_seq_up_ns"
end
if t_seq gt 0
  echo "en_seq_ns = $&en_seq_ns"
end
if t_bias gt 0
  echo "bias_en_us = $&bias_en_us"
end
if t_rst1 gt 0
  echo "rst1_us = $&rst1_us"
end
if t_rst2 gt 0
  echo "rst2_us = $&rst2_us"
end
if t_trim gt 0
  echo "trim_us = $&trim_us"
end
if t_valid gt 0
  echo "valid_us = $&valid_us"
end

* RESETS CLOSED AFTER WAKE-UP
let t_check = ten + 1.5u
let r1 = -1
let r2 = -1
meas tran r1 find v(rst1_n) at=$&t_check
meas tran r2 find v(rst2_n) at=$&t_check
if (r1 ge 0) and (r2 ge 0)
  let resets_closed_after_wake = (r1 lt 0.1*supply) and (r2 lt 0.1*supply)
  echo "resets_closed_after_wake = $&resets_closed_after_wake"
end

* RAIL DROOP
let t_from = ten + 0.5u
let t_to = toff - 0.2u
let t_from2 = ten2 + 0.5u
let low1 = -1
let low2 = -1
meas tran low1 min v(vdd_seq) from=$&t_from to=$&t_to
meas tran low2 min v(vdd_seq) from=$&t_from2 to=46u
let lowest = low1
if low2 lt low1
  let lowest = low2
end
if lowest gt 0
  let vdd_seq_droop_mv = 1e3*(supply - lowest)
  echo "vdd_seq_droop_mv = $&vdd_seq_droop_mv"
end

* SHORT POWER-DOWN
let t_off = -1
let t_seq2 = -1
let t_bias2 = -1
let t_rst12 = -1
let t_rst22 = -1
let t_trim2 = -1
let t_valid2 = -1
meas tran t_off trig v(en) val=half fall=1 targ v(en_seq) val=half fall=1 td=$&toff
meas tran t_seq2 trig v(en) val=half rise=2 targ v(en_seq) val=half rise=1 td=$&ten2
meas tran t_bias2 trig v(en) val=half rise=2 targ v(bias_en) val=half rise=1 td=$&ten2
meas tran t_rst12 trig v(en) val=half rise=2 targ v(rst1_n) val=half rise=1 td=$&ten2
meas tran t_rst22 trig v(en) val=half rise=2 targ v(rst2_n) val=half rise=1 td=$&ten2
meas tran t_trim2 trig v(en) val=half rise=2 targ v(trim3) val=half rise=1 td=$&ten2
meas tran t_valid2 trig v(en) val=half rise=2 targ v(valid) val=half rise=1 td=$&ten2
let en_seq_off_ns = t_off*1e9
let rewake_en_seq_ns = t_seq2*1e9
let rewake_bias_en_us = t_bias2*1e6
let rewake_rst1_us = t_rst12*1e6
let rewake_rst2_us = t_rst22*1e6
let rewake_trim_us = t_trim2*1e6
let rewake_valid_us = t_valid2*1e6
if t_off gt 0
  echo "en_seq_off_ns = $&en_seq_off_ns"
end
if t_seq2 gt 0
  echo "rewake_en_seq_ns = $&rewake_en_seq_ns"
end
if t_bias2 gt 0
  echo "rewake_bias_en_us = $&rewake_bias_en_us"
end
if t_rst12 gt 0
  echo "rewake_rst1_us = $&rewake_rst1_us"
end
if t_rst22 gt 0
  echo "rewake_rst2_us = $&rewake_rst2_us"
end
if t_trim2 gt 0
  echo "rewake_trim_us = $&rewake_trim_us"
end
if t_valid2 gt 0
  echo "rewake_valid_us = $&rewake_valid_us"
end

let t_check2 = ten2 + 1.5u
let s1 = -1
let s2 = -1
meas tran s1 find v(rst1_n) at=$&t_check2
meas tran s2 find v(rst2_n) at=$&t_check2
if (s1 ge 0) and (s2 ge 0)
  let resets_closed_after_rewake = (s1 lt 0.1*supply) and (s2 lt 0.1*supply)
  echo "resets_closed_after_rewake = $&resets_closed_after_rewake"
end

* OUTPUTS IN POWER-DOWN
* A max over a window that the run never reached reads 0, so nothing is printed unless the
* run got there.
let t_quiet = toff + 1u
let t_last = time[length(time) - 1]
let rail_off = -1
meas tran rail_off max v(vdd_seq) from=$&t_quiet to=$&ten2
if (rail_off gt -1) and (t_last ge ten2)
  let vdd_seq_off_mv = rail_off*1e3
  echo "vdd_seq_off_mv = $&vdd_seq_off_mv"
end
let outputs_off = -1
let missing = 0
foreach output bias_en rst1_n rst2_n trim3 valid
  let level = -1
  meas tran level max v($output) from=$&t_quiet to=$&ten2
  if level lt -0.5
    let missing = 1
  end
  if level gt outputs_off
    let outputs_off = level
  end
end
if (missing eq 0) and (t_last ge ten2)
  let outputs_off_mv = outputs_off*1e3
  echo "outputs_off_mv = $&outputs_off_mv"
end

* RAIL AT THE SECOND RISE OF EN
let rail2 = -1
meas tran rail2 find v(vdd_seq) at=$&ten2
if rail2 ge 0
  let vdd_seq_at_rewake_mv = rail2*1e3
  echo "vdd_seq_at_rewake_mv = $&vdd_seq_at_rewake_mv"
end
.endc

.end
