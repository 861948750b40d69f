wur sequencer wake-up through its d_cosim view, code 8

.param ten=3u
.csparam ten={ten} supply={vdd}
.option method=gear reltol=1e-4
.include $ROOT/benches/sequencer_cosim.inc

vdd vdd 0 {vdd}

* TIMER
* en rises at ten and the clock runs from then on, first rising edge 1 us later;
* both are driven by kit inverters, so their sources are inverted
ven_src en_b 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0)
xen_drive en en_b vdd 0 sg13g2_inv_1
vclk_src clk_b 0 pulse({vdd} 0 {ten+1u-0.5n} 1n 1n 0.5u 1u)
xclk_drive clk clk_b vdd 0 sg13g2_inv_1

* CODE PINS
xcode0 code0 vdd 0 sg13g2_tielo
xcode1 code1 vdd 0 sg13g2_tielo
xcode2 code2 vdd 0 sg13g2_tielo
xcode3 code3 vdd 0 sg13g2_tiehi

* SEQUENCER
* behind its supply switch, as in the chain
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cosim

* LOADS
* every digital input of an analog block enters through the block's own inverter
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
save en clk bias_en rst1_n rst2_n trim3 valid
tran 10n 20u

* EVENT TIMES
* each figure is set to -1 first, because a failed meas keeps the old value
let half = supply/2
let t_bias = -1
let t_rst1 = -1
let t_rst2 = -1
let t_trim = -1
let t_valid = -1
meas tran t_bias trig v(en) val=half rise=1 targ v(bias_en) val=half rise=1
meas tran t_rst1 trig v(en) val=half rise=1 targ v(rst1_n) val=half rise=1
meas tran t_rst2 trig v(en) val=half rise=1 targ v(rst2_n) val=half rise=1
meas tran t_trim trig v(en) val=half rise=1 targ v(trim3) val=half rise=1
meas tran t_valid trig v(en) val=half rise=1 targ v(valid) val=half rise=1
let bias_en_us = t_bias*1e6
let rst1_us = t_rst1*1e6
let rst2_us = t_rst2*1e6
let trim_us = t_trim*1e6
let valid_us = t_valid*1e6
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

* RESETS CLOSED BEFORE EN
* rst1_n and rst2_n low from the operating point to just before en rises; a max over a window
* that the run never reached reads 0, so the run must have passed it
let rst1_high = 1
let rst2_high = 1
meas tran rst1_high max v(rst1_n) from=0 to=$&ten
meas tran rst2_high max v(rst2_n) from=0 to=$&ten
let t_last = time[length(time) - 1]
if t_last gt ten
  let resets_closed_at_start = (rst1_high lt 0.1*supply) and (rst2_high lt 0.1*supply)
  echo "resets_closed_at_start = $&resets_closed_at_start"
end
.endc

.end
