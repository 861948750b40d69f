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
xseq vdd 0 clk en code0 code1 code2 code3 bias_en rst1 rst2 trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cosim

* LOADS
* every digital input of an analog block enters through the block's own inverter
xload_bias_en bias_en_b bias_en vdd 0 sg13g2_inv_1
xload_rst1 rst1_b rst1 vdd 0 sg13g2_inv_1
xload_rst2 rst2_b rst2 vdd 0 sg13g2_inv_1
xload_trim0 trim0_b trim0 vdd 0 sg13g2_inv_1
xload_trim1 trim1_b trim1 vdd 0 sg13g2_inv_1
xload_trim2 trim2_b trim2 vdd 0 sg13g2_inv_1
xload_trim3 trim3_b trim3 vdd 0 sg13g2_inv_1
xload_comp_en comp_en_b comp_en vdd 0 sg13g2_inv_1
xload_valid valid_b valid vdd 0 sg13g2_inv_1

.control
save en clk bias_en rst1 rst2 trim0 trim1 trim2 trim3 comp_en valid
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
meas tran t_rst1 trig v(en) val=half rise=1 targ v(rst1) val=half fall=1
meas tran t_rst2 trig v(en) val=half rise=1 targ v(rst2) val=half fall=1
meas tran t_trim trig v(en) val=half rise=1 targ v(trim3) val=half rise=1
meas tran t_valid trig v(en) val=half rise=1 targ v(valid) val=half rise=1
let bias_en_us = t_bias*1e6
let rst1_us = t_rst1*1e6
let rst2_us = t_rst2*1e6
let trim_us = t_trim*1e6
let valid_us = t_valid*1e6
echo "bias_en_us = $&bias_en_us"
echo "rst1_us = $&rst1_us"
echo "rst2_us = $&rst2_us"
echo "trim_us = $&trim_us"
echo "valid_us = $&valid_us"

* RESET LEVELS BEFORE EN
* from the operating point to just before en rises
meas tran rst1_low min v(rst1) from=0 to=$&ten
meas tran rst2_low min v(rst2) from=0 to=$&ten
let resets_high_at_start = (rst1_low gt 0.9*supply) and (rst2_low gt 0.9*supply) and (v(rst1)[0] gt 0.9*supply) and (v(rst2)[0] gt 0.9*supply)
echo "resets_high_at_start = $&resets_high_at_start"
.endc

.end
