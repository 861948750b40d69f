wur power-down current after en falls: supply switch with the kit-cell sequencer and correlator

.param toff=1u code=8 addr=0 tol=0
.csparam toff={toff} supply={vdd}
.option method=gear reltol=1e-4 klu gmin=1e-15 chgtol=1e-15
.include $ROOT/benches/address_pins.inc
.include $ROOT/build/rtl/wur_logic_cells.sp

* SUPPLIES
* pin drivers and block inputs on vdd_drive, so i(vdd) is the switch's and the logic's own
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* TIMER
* en falls at toff with the clock held low, as the timer stops the clock before en falls
ven_src en_b 0 pwl(0 0 {toff} 0 {toff+1n} {vdd})
xen_drive en en_b vdd_drive 0 sg13g2_inv_1
xclk_drive clk vdd_drive vdd_drive 0 sg13g2_inv_1

* CODE PINS
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

* SWITCH AND LOGIC
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xcells vdd_seq 0 clk en_seq code0 code1 code2 code3 0
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cells

* AWAKE START
* The cells start awake from .ic (count saturated at 12, every output high), so that only their
* leakage and their reset at the fall of en are simulated.
.ic v(xcells.xsequencer_count_0.net5)=0 v(xcells.xsequencer_count_1.net5)=0
.ic v(xcells.xsequencer_count_2.net5)={vdd} v(xcells.xsequencer_count_3.net5)={vdd}
.ic v(xcells.xsequencer_en_meta.net5)={vdd} v(xcells.xbias_en.net5)={vdd}
.ic v(xcells.xrst1_n.net5)={vdd} v(xcells.xrst2_n.net5)={vdd}
.ic v(xcells.xsequencer_trim_step.net5)={vdd} v(xcells.xcomp_en.net5)={vdd}
.ic v(vdd_seq)={vdd} v(en_seq)={vdd} v(xsupply.delayed)={vdd} v(xsupply.charge)={vdd}

* BLOCK INPUTS
xload_bias_en bias_en_b bias_en vdd_drive 0 sg13g2_inv_1
xload_rst1 rst1_b rst1_n vdd_drive 0 sg13g2_inv_1
xload_rst2 rst2_b rst2_n vdd_drive 0 sg13g2_inv_1
xload_trim0 trim0_b trim0 vdd_drive 0 sg13g2_inv_1
xload_trim1 trim1_b trim1 vdd_drive 0 sg13g2_inv_1
xload_trim2 trim2_b trim2 vdd_drive 0 sg13g2_inv_1
xload_trim3 trim3_b trim3 vdd_drive 0 sg13g2_inv_1
xload_comp_en comp_en_b comp_en vdd_drive 0 sg13g2_inv_1
xload_valid valid_b valid vdd_drive 0 sg13g2_inv_1

.control
save vdd#branch vdd_seq bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
tran 100n 101u

* AWAKE BEFORE EN FALLS
* Every figure needs the run's last point past its window, because a meas over a window that
* the run never reached can read 0 without failing.
let t_last = time[length(time) - 1]
let finished = t_last gt toff + 99.99u
let t_awake = toff - 0.5u
let valid_at = 0
meas tran valid_at find v(valid) at=$&t_awake
let awake = finished and (valid_at gt 0.5*supply)
echo "awake = $&awake"

* SUPPLY CURRENT
* Each average starts at 1 kA, which no run gives, so a failed meas prints nothing.
let t_end = toff + 100u
let t_settled = toff + 90u
let i_supply = 1e3
let i_supply_settled = 1e3
meas tran i_supply avg vdd#branch from=$&toff to=$&t_end
meas tran i_supply_settled avg vdd#branch from=$&t_settled to=$&t_end
if (abs(i_supply) lt 1) and (abs(i_supply_settled) lt 1) and finished
  let logic_na = -1e9*i_supply
  let logic_settled_na = -1e9*i_supply_settled
  echo "logic_na = $&logic_na"
  echo "logic_settled_na = $&logic_settled_na"
end

* RAIL AND OUTPUTS AFTER THE FALL
let t_check = toff + 1u
let rail = -1
meas tran rail find v(vdd_seq) at=$&t_check
if (rail gt -1) and finished
  let vdd_seq_1us_mv = 1e3*rail
  echo "vdd_seq_1us_mv = $&vdd_seq_1us_mv"
end
let highest = -1
let missing = 0
foreach output bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
  let level = -1
  meas tran level find v($output) at=$&t_check
  if level lt -0.5
    let missing = 1
  end
  if level gt highest
    let highest = level
  end
end
if (missing eq 0) and finished
  let outputs_1us_mv = 1e3*highest
  echo "outputs_1us_mv = $&outputs_1us_mv"
end
.endc

.end
