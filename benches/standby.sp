wur power-down current after en falls: analog blocks and reference

.param toff=20.3u code=8 addr=0 tol=0
.csparam toff={toff} supply={vdd}
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

* SUPPLIES
* pin drivers and the reference on vdd_drive, and the switch behind vswitch, so i(vdd) less
* i(vswitch) and i(viref) are the analog blocks' own; the switch, with the kit cells on its rail,
* is measured in standby_logic
vdd vdd 0 {vdd}
vswitch vdd vdd_switch 0
vdrive vdd_drive 0 {vdd}

* REFERENCE
iref0 iref_diode 0 1u
xmref1 iref_diode iref_diode vdd_drive vdd_drive sg13_lv_pmos w=2u l=4u
xmref2 iref_pin iref_diode vdd_drive vdd_drive sg13_lv_pmos w=2u l=4u
viref iref_pin iref 0

* TIMER
* Kit inverters drive both pins, so their sources are inverted. en is high from the operating
* point, and the clock stops low before en falls.
ven_src en_b 0 pwl(0 0 {toff} 0 {toff+1n} {vdd})
xen_drive en en_b vdd_drive 0 sg13g2_inv_1
vtick tick 0 pulse(0 1 {1u-0.5n} 1n 1n 0.5u 1u)
vgate gate 0 pwl(0 1 {toff-0.2u} 1 {toff-0.2u+1n} 0)
bclk_src clk_b 0 v={vdd}*(1-v(tick)*v(gate))
xclk_drive clk clk_b vdd_drive 0 sg13g2_inv_1

* CODE PINS
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

* MACRO
rrf rf_in 0 50
xsupply vdd_switch 0 en vdd_seq en_seq wur_seqsupply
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
save vdd#branch vswitch#branch viref#branch vdd_seq bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
tran 100n 120.3u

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
let i_switch = 1e3
let i_ref = 1e3
let i_supply_settled = 1e3
let i_switch_settled = 1e3
let i_ref_settled = 1e3
meas tran i_supply avg vdd#branch from=$&toff to=$&t_end
meas tran i_switch avg vswitch#branch from=$&toff to=$&t_end
meas tran i_ref avg viref#branch from=$&toff to=$&t_end
meas tran i_supply_settled avg vdd#branch from=$&t_settled to=$&t_end
meas tran i_switch_settled avg vswitch#branch from=$&t_settled to=$&t_end
meas tran i_ref_settled avg viref#branch from=$&t_settled to=$&t_end
let measured = (abs(i_supply) lt 1) and (abs(i_switch) lt 1) and (abs(i_ref) lt 1)
let measured = measured and (abs(i_supply_settled) lt 1) and (abs(i_switch_settled) lt 1) and (abs(i_ref_settled) lt 1)
if measured and finished
  let analog_na = 1e9*(i_ref - i_supply - i_switch)
  let analog_settled_na = 1e9*(i_ref_settled - i_supply_settled - i_switch_settled)
  echo "analog_na = $&analog_na"
  echo "analog_settled_na = $&analog_settled_na"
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
