* BIT POWER
* pin_dbm comes from the deck that includes this body; emf is the peak EMF of 50 ohm
.param ten=2u code=8 addr=0 tol=0
.param emf={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}
.csparam pin_read={pin_dbm}
.csparam t_stop=18.02u
.option method=trap reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/lmatch.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

* BIT
* carrier from the designed valid at ten + 14 us; the decision nearest its centre is the
* clock edge at ten + 16 us, and the run stops just after it
.param t_on={ten+14u}
venv env 0 pwl(0 0 {t_on} 0 {t_on+2n} 1)

* RF SOURCE AND MATCH
brf rf_emf 0 v = {emf}*v(env)*sin(2*pi*868e6*time)
rsrc rf_emf rf_src 50
xmatch rf_src rf_in wur_lmatch

* RECEIVER
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cosim
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xrx.xamp.st1 xrx.xamp.st2 xrx.xamp.str1 xrx.xamp.str2 vdd 0 wur_fgamp_wells

* STEP CONTROL
* The chain's trtol of 30 reads the detector about a quarter low, so these runs take a
* breakpoint every 230 ps while the carrier is on, and only then. That is twice the detector
* bench's tick, reads the level within 0.2% of the detector into the amplifier at 115 ps (typ),
* and takes 6 minutes a run instead of 9.
.param t_tick=230p
vtick tick 0 pwl(0 0 {t_tick} 1 {2*t_tick} 0 r=0 td={t_on})
rtick tick 0 1k

.control
* ngspice drops trtol to 1 for the d_cosim sequencer, which costs many times the run time;
* 7 is the trtol of the detector bench, which has no XSPICE devices
set xtrtol=7
save valid dout xrx.det_p xrx.det_n xrx.xamp.out1p xrx.xamp.out1n
tran 10n $&t_stop

* READINGS
* Stage 1 is read, not the stage-2 output, because stage 2 leaves its linear range for a few
* millivolts at the input while stage 1 (gain near 10) stays linear at -40 dBm. Its output is
* taken from just after rst2 falls, as stage 2 stores it, to just before the decision edge.
* Every average starts at 1 kV, which no node gives, so a failed measure prints nothing.
let det_diff = v(xrx.det_p) - v(xrx.det_n)
let out1_diff = v(xrx.xamp.out1p) - v(xrx.xamp.out1n)
let det_off = 1e3
let det_on = 1e3
let out1_stored = 1e3
let out1_decision = 1e3
let valid_on = 0
let dout_after = 0
meas tran det_off avg det_diff from=15.5u to=16u
meas tran det_on avg det_diff from=17.55u to=17.95u
meas tran out1_stored avg out1_diff from=13.5u to=13.95u
meas tran out1_decision avg out1_diff from=17.9u to=17.99u
meas tran valid_on find v(valid) at=16.5u
meas tran dout_after find v(dout) at=18.015u
let t_last = time[length(time) - 1]
let read = (abs(det_off) lt 1) and (abs(det_on) lt 1) and (abs(out1_stored) lt 1) and (abs(out1_decision) lt 1)
if read and (valid_on gt 0.5) and (t_last ge 18.015u)
  let level_mv = 1e3*(det_on - det_off)
  let out1_swing_mv = 1e3*(out1_decision - out1_stored)
  let dout_bit = dout_after gt 0.5
  echo "level_mv = $&level_mv"
  echo "out1_swing_mv = $&out1_swing_mv"
  echo "dout_bit = $&dout_bit"
end
echo "pin_dbm = $&pin_read"
.endc
