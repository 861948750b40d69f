wur sequencer supply switch from power-down through one wake-up and back, code 8

.param ten=1u toff=18u tstop=28u addr=0 tol=0
.csparam ten={ten} toff={toff} tstop={tstop} supply={vdd}
.option method=gear reltol=1e-4
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/build/rtl/wur_logic_cells.sp

* SUPPLIES
* en, clk and the code pins run from vdd_drive, so i(vdd) is the switch's, the logic's and the
* block inputs' own
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* TIMER
* Kit inverters drive en and clk, so their sources are inverted. The first rising clock edge
* comes 1 us after en rises, and the clock stops low before en falls.
ven_src en_b 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0 {toff} 0 {toff+1n} {vdd})
xen_drive en en_b vdd_drive 0 sg13g2_inv_1
vtick tick 0 pulse(0 1 {ten+1u-0.5n} 1n 1n 0.5u 1u)
vgate gate 0 pwl(0 1 {toff-0.2u} 1 {toff-0.2u+1n} 0)
bclk_src clk_b 0 v={vdd}*(1-v(tick)*v(gate))
xclk_drive clk clk_b vdd_drive 0 sg13g2_inv_1

* CODE PINS
xcode0 code0 vdd_drive 0 sg13g2_tielo
xcode1 code1 vdd_drive 0 sg13g2_tielo
xcode2 code2 vdd_drive 0 sg13g2_tielo
xcode3 code3 vdd_drive 0 sg13g2_tiehi

* SWITCH AND SEQUENCER
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cosim

* LOGIC LOAD
* The kit-cell logic is left off this rail, because at slow ngspice found no operating point with
* its 295 cells held in reset on a discharged rail behind the decoupling. Its capacitance is a
* few pF against the rail's 45 pF, and standby and logicrail run it on the rail.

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
save vdd#branch en clk vdd_seq en_seq bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
tran 10n $&tstop 0 50n     ; 50 ns between events; the edges set their own steps

* Every figure needs the run's last point past its window, because a meas over a window
* that the run never reached can read 0 without failing.
let t_last = time[length(time) - 1]
let finished = t_last gt tstop - 1n
let half = supply/2
let high = 0.9*supply
let t_edge = ten + 1u

* RAIL AND RESET AT WAKE-UP
let t_up = -1
let t_seq = -1
meas tran t_up trig v(en) val=half rise=1 targ v(vdd_seq) val=high rise=1
meas tran t_seq trig v(en) val=half rise=1 targ v(en_seq) val=half rise=1
if (t_up gt 0) and (t_seq gt 0) and finished
  let vdd_seq_up_ns = 1e9*t_up
  let en_seq_ns = 1e9*t_seq
  let reset_after_rail_ns = 1e9*(t_seq - t_up)
  echo "vdd_seq_up_ns = $&vdd_seq_up_ns"
  echo "en_seq_ns = $&en_seq_ns"
  echo "reset_after_rail_ns = $&reset_after_rail_ns"
end

* WAKE CHARGE
* drawn from vdd between en rising and the first clock edge: the rail, its decoupling, the reset
* RC and the logic held in reset; averaged over the 200 us window period
let q_wake = 1
let t_first = t_edge - 10n
meas tran q_wake integ vdd#branch from=$&ten to=$&t_first
if (q_wake lt 0) and finished
  let wake_charge_pc = -1e12*q_wake
  let wake_average_na = wake_charge_pc*1e-12/200e-6*1e9
  echo "wake_charge_pc = $&wake_charge_pc"
  echo "wake_average_na = $&wake_average_na"
end

* OUTPUTS WHILE THE RAIL RISES
let outputs_rise = -1
let missing = 0
foreach output bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
  let level = -1
  meas tran level max v($output) from=$&ten to=$&t_edge
  if level lt -0.5
    let missing = 1
  end
  if level gt outputs_rise
    let outputs_rise = level
  end
end
if (missing eq 0) and finished
  let outputs_wake_mv = 1e3*outputs_rise
  echo "outputs_wake_mv = $&outputs_wake_mv"
end

* AWAKE BEFORE EN FALLS
let t_awake = toff - 0.5u
let t_valid = -1
let valid_at = 0
meas tran t_valid trig v(en) val=half rise=1 targ v(valid) val=half rise=1
meas tran valid_at find v(valid) at=$&t_awake
if (t_valid gt 0) and finished
  let valid_us = 1e6*t_valid
  let awake = valid_at gt half
  echo "valid_us = $&valid_us"
  echo "awake = $&awake"
end

* OUTPUTS AND RAIL AFTER EN FALLS
let t_quiet = toff + 1u
let outputs_fall = -1
let missing = 0
foreach output bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
  let level = -1
  meas tran level max v($output) from=$&t_quiet to=$&tstop
  if level lt -0.5
    let missing = 1
  end
  if level gt outputs_fall
    let outputs_fall = level
  end
end
if (missing eq 0) and finished
  let outputs_off_mv = 1e3*outputs_fall
  echo "outputs_off_mv = $&outputs_off_mv"
end

let t_off = -1
let rail_end = -1
meas tran t_off trig v(en) val=half fall=1 targ v(en_seq) val=half fall=1
meas tran rail_end find v(vdd_seq) at=$&tstop
if (t_off gt 0) and (rail_end gt -1) and finished
  let en_seq_off_ns = 1e9*t_off
  let vdd_seq_off_mv = 1e3*rail_end
  echo "en_seq_off_ns = $&en_seq_off_ns"
  echo "vdd_seq_off_mv = $&vdd_seq_off_mv"
end
.endc

.end
