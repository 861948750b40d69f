wur logic rail at the clock edges, kit-cell sequencer and correlator clocked on the switched rail

.param addr=32770 tol=0 code=8 slow_edge=20n
.csparam supply={vdd}
.option method=gear reltol=1e-4 klu gmin=1e-15 chgtol=1e-15
.include $ROOT/benches/address_pins.inc
.include $ROOT/build/rtl/wur_logic_cells.sp

* SUPPLIES
* pin drivers and block inputs on vdd_drive, so i(vdd) is the switch's and the logic's own
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* TIMER
* Kit inverters drive en, clk and dout, so their sources are inverted. Three clock periods with
* 1 ns edges come first, then two with slow edges.
ven_src en_b 0 0
xen_drive en en_b vdd_drive 0 sg13g2_inv_1
vclk_src clk_b 0 pwl(0 {vdd}
+ 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0 2.5u 0 2.501u {vdd}
+ 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd}
+ {4u-slow_edge/2} {vdd} {4u+slow_edge/2} 0 {4.5u-slow_edge/2} 0 {4.5u+slow_edge/2} {vdd}
+ {5u-slow_edge/2} {vdd} {5u+slow_edge/2} 0 {5.5u-slow_edge/2} 0 {5.5u+slow_edge/2} {vdd})
xclk_drive clk clk_b vdd_drive 0 sg13g2_inv_1

* STEP CONTROL
* a breakpoint every nanosecond across each slow clock edge, where a 10 ns step stopped ngspice
* with a NaN node at slow
vtick tick 0 pwl(0 0
+ 3.9860u 0 3.9870u 1 3.9880u 0 3.9890u 1 3.9900u 0 3.9910u 1 3.9920u 0 3.9930u 1 3.9940u 0 3.9950u 1
+ 3.9960u 0 3.9970u 1 3.9980u 0 3.9990u 1 4.0000u 0 4.0010u 1 4.0020u 0 4.0030u 1 4.0040u 0 4.0050u 1
+ 4.0060u 0 4.0070u 1 4.0080u 0 4.0090u 1 4.0100u 0 4.0110u 1 4.0120u 0 4.0130u 1 4.0140u 0 4.0150u 1
+ 4.0160u 0 4.0170u 1 4.0180u 0 4.0190u 1 4.0200u 0 4.0210u 1 4.0220u 0 4.0230u 1 4.0240u 0 4.0250u 1
+ 4.0260u 0 4.4860u 1 4.4870u 0 4.4880u 1 4.4890u 0 4.4900u 1 4.4910u 0 4.4920u 1 4.4930u 0 4.4940u 1
+ 4.4950u 0 4.4960u 1 4.4970u 0 4.4980u 1 4.4990u 0 4.5000u 1 4.5010u 0 4.5020u 1 4.5030u 0 4.5040u 1
+ 4.5050u 0 4.5060u 1 4.5070u 0 4.5080u 1 4.5090u 0 4.5100u 1 4.5110u 0 4.5120u 1 4.5130u 0 4.5140u 1
+ 4.5150u 0 4.5160u 1 4.5170u 0 4.5180u 1 4.5190u 0 4.5200u 1 4.5210u 0 4.5220u 1 4.5230u 0 4.5240u 1
+ 4.5250u 0 4.5260u 1 4.9860u 0 4.9870u 1 4.9880u 0 4.9890u 1 4.9900u 0 4.9910u 1 4.9920u 0 4.9930u 1
+ 4.9940u 0 4.9950u 1 4.9960u 0 4.9970u 1 4.9980u 0 4.9990u 1 5.0000u 0 5.0010u 1 5.0020u 0 5.0030u 1
+ 5.0040u 0 5.0050u 1 5.0060u 0 5.0070u 1 5.0080u 0 5.0090u 1 5.0100u 0 5.0110u 1 5.0120u 0 5.0130u 1
+ 5.0140u 0 5.0150u 1 5.0160u 0 5.0170u 1 5.0180u 0 5.0190u 1 5.0200u 0 5.0210u 1 5.0220u 0 5.0230u 1
+ 5.0240u 0 5.0250u 1 5.0260u 0 5.4860u 1 5.4870u 0 5.4880u 1 5.4890u 0 5.4900u 1 5.4910u 0 5.4920u 1
+ 5.4930u 0 5.4940u 1 5.4950u 0 5.4960u 1 5.4970u 0 5.4980u 1 5.4990u 0 5.5000u 1 5.5010u 0 5.5020u 1
+ 5.5030u 0 5.5040u 1 5.5050u 0 5.5060u 1 5.5070u 0 5.5080u 1 5.5090u 0 5.5100u 1 5.5110u 0 5.5120u 1
+ 5.5130u 0 5.5140u 1 5.5150u 0 5.5160u 1 5.5170u 0 5.5180u 1 5.5190u 0 5.5200u 1 5.5210u 0 5.5220u 1
+ 5.5230u 0 5.5240u 1 5.5250u 0 5.5260u 1)
rtick tick 0 1k

* DECISIONS
* dout alternates, so that every flop of the full register toggles at every falling edge; it
* changes 100 ns after each rising edge, as the comparator's latch does
vdout_src dout_b 0 pwl(0 {vdd} 2.1u {vdd} 2.101u 0 3.1u 0 3.101u {vdd} 4.1u {vdd} 4.101u 0
+ 5.1u 0 5.101u {vdd})
xdout_drive dout dout_b vdd_drive 0 sg13g2_inv_1

* CODE PINS
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}

* SWITCH AND LOGIC
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xcells vdd_seq 0 clk en_seq code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cells

* AWAKE START
* A wake-up fills the register only after 62 clocks, so the cells start awake from .ic: the
* sequencer's count saturated at 12 with every output high, the decision count at 0 and the
* register holding alternate decisions.
.ic v(xcells.xsequencer_count_0.net5)=0 v(xcells.xsequencer_count_1.net5)=0
.ic v(xcells.xsequencer_count_2.net5)={vdd} v(xcells.xsequencer_count_3.net5)={vdd}
.ic v(xcells.xsequencer_en_meta.net5)={vdd} v(xcells.xbias_en.net5)={vdd}
.ic v(xcells.xrst1_n.net5)={vdd} v(xcells.xrst2_n.net5)={vdd}
.ic v(xcells.xsequencer_trim_step.net5)={vdd} v(xcells.xcomp_en.net5)={vdd}
.ic v(xcells.xmatch.net5)=0
.ic v(vdd_seq)={vdd} v(en_seq)={vdd} v(xsupply.delayed)={vdd} v(xsupply.charge)={vdd}
.ic v(xcells.xcorrelator_taken_0.net5)=0 v(xcells.xcorrelator_taken_1.net5)=0 v(xcells.xcorrelator_taken_2.net5)=0
.ic v(xcells.xcorrelator_taken_3.net5)=0 v(xcells.xcorrelator_taken_4.net5)=0 v(xcells.xcorrelator_taken_5.net5)=0
.ic v(xcells.xcorrelator_history_0.net5)={vdd} v(xcells.xcorrelator_history_1.net5)=0 v(xcells.xcorrelator_history_2.net5)={vdd}
.ic v(xcells.xcorrelator_history_3.net5)=0 v(xcells.xcorrelator_history_4.net5)={vdd} v(xcells.xcorrelator_history_5.net5)=0
.ic v(xcells.xcorrelator_history_6.net5)={vdd} v(xcells.xcorrelator_history_7.net5)=0 v(xcells.xcorrelator_history_8.net5)={vdd}
.ic v(xcells.xcorrelator_history_9.net5)=0 v(xcells.xcorrelator_history_10.net5)={vdd} v(xcells.xcorrelator_history_11.net5)=0
.ic v(xcells.xcorrelator_history_12.net5)={vdd} v(xcells.xcorrelator_history_13.net5)=0 v(xcells.xcorrelator_history_14.net5)={vdd}
.ic v(xcells.xcorrelator_history_15.net5)=0 v(xcells.xcorrelator_history_16.net5)={vdd} v(xcells.xcorrelator_history_17.net5)=0
.ic v(xcells.xcorrelator_history_18.net5)={vdd} v(xcells.xcorrelator_history_19.net5)=0 v(xcells.xcorrelator_history_20.net5)={vdd}
.ic v(xcells.xcorrelator_history_21.net5)=0 v(xcells.xcorrelator_history_22.net5)={vdd} v(xcells.xcorrelator_history_23.net5)=0
.ic v(xcells.xcorrelator_history_24.net5)={vdd} v(xcells.xcorrelator_history_25.net5)=0 v(xcells.xcorrelator_history_26.net5)={vdd}
.ic v(xcells.xcorrelator_history_27.net5)=0 v(xcells.xcorrelator_history_28.net5)={vdd} v(xcells.xcorrelator_history_29.net5)=0
.ic v(xcells.xcorrelator_history_30.net5)={vdd} v(xcells.xcorrelator_history_31.net5)=0 v(xcells.xcorrelator_history_32.net5)={vdd}
.ic v(xcells.xcorrelator_history_33.net5)=0 v(xcells.xcorrelator_history_34.net5)={vdd} v(xcells.xcorrelator_history_35.net5)=0
.ic v(xcells.xcorrelator_history_36.net5)={vdd} v(xcells.xcorrelator_history_37.net5)=0 v(xcells.xcorrelator_history_38.net5)={vdd}
.ic v(xcells.xcorrelator_history_39.net5)=0 v(xcells.xcorrelator_history_40.net5)={vdd} v(xcells.xcorrelator_history_41.net5)=0
.ic v(xcells.xcorrelator_history_42.net5)={vdd} v(xcells.xcorrelator_history_43.net5)=0 v(xcells.xcorrelator_history_44.net5)={vdd}
.ic v(xcells.xcorrelator_history_45.net5)=0 v(xcells.xcorrelator_history_46.net5)={vdd} v(xcells.xcorrelator_history_47.net5)=0
.ic v(xcells.xcorrelator_history_48.net5)={vdd} v(xcells.xcorrelator_history_49.net5)=0 v(xcells.xcorrelator_history_50.net5)={vdd}
.ic v(xcells.xcorrelator_history_51.net5)=0 v(xcells.xcorrelator_history_52.net5)={vdd} v(xcells.xcorrelator_history_53.net5)=0
.ic v(xcells.xcorrelator_history_54.net5)={vdd} v(xcells.xcorrelator_history_55.net5)=0 v(xcells.xcorrelator_history_56.net5)={vdd}
.ic v(xcells.xcorrelator_history_57.net5)=0 v(xcells.xcorrelator_history_58.net5)={vdd} v(xcells.xcorrelator_history_59.net5)=0
.ic v(xcells.xcorrelator_history_60.net5)={vdd} v(xcells.xcorrelator_history_61.net5)=0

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
save vdd#branch vdd_seq clk
save xcells.correlator_taken_0 xcells.correlator_taken_1 xcells.correlator_taken_2
save xcells.correlator_taken_3 xcells.correlator_taken_4 xcells.correlator_taken_5
save xcells.correlator_history_0 xcells.correlator_history_1 xcells.correlator_history_2 xcells.correlator_history_3 xcells.correlator_history_4 xcells.correlator_history_5 xcells.correlator_history_6 xcells.correlator_history_7
save xcells.correlator_history_8 xcells.correlator_history_9 xcells.correlator_history_10 xcells.correlator_history_11 xcells.correlator_history_12 xcells.correlator_history_13 xcells.correlator_history_14 xcells.correlator_history_15
save xcells.correlator_history_16 xcells.correlator_history_17 xcells.correlator_history_18 xcells.correlator_history_19 xcells.correlator_history_20 xcells.correlator_history_21 xcells.correlator_history_22 xcells.correlator_history_23
save xcells.correlator_history_24 xcells.correlator_history_25 xcells.correlator_history_26 xcells.correlator_history_27 xcells.correlator_history_28 xcells.correlator_history_29 xcells.correlator_history_30 xcells.correlator_history_31
save xcells.correlator_history_32 xcells.correlator_history_33 xcells.correlator_history_34 xcells.correlator_history_35 xcells.correlator_history_36 xcells.correlator_history_37 xcells.correlator_history_38 xcells.correlator_history_39
save xcells.correlator_history_40 xcells.correlator_history_41 xcells.correlator_history_42 xcells.correlator_history_43 xcells.correlator_history_44 xcells.correlator_history_45 xcells.correlator_history_46 xcells.correlator_history_47
save xcells.correlator_history_48 xcells.correlator_history_49 xcells.correlator_history_50 xcells.correlator_history_51 xcells.correlator_history_52 xcells.correlator_history_53 xcells.correlator_history_54 xcells.correlator_history_55
save xcells.correlator_history_56 xcells.correlator_history_57 xcells.correlator_history_58 xcells.correlator_history_59 xcells.correlator_history_60 xcells.correlator_history_61
tran 10n 5.9u
wrdata logicrail.dat v(vdd_seq) v(clk)

* Every figure needs the run's last point past its window, because a meas over a window
* that the run never reached can read 0 without failing.
let t_last = time[length(time) - 1]
let finished = t_last gt 5.89u
let half = supply/2

* RAIL AT THE CLOCK EDGES
let fast_low = -1
let slow_low = -1
meas tran fast_low min v(vdd_seq) from=0.95u to=3.95u
meas tran slow_low min v(vdd_seq) from=3.95u to=5.9u
if (fast_low gt 0) and (slow_low gt 0) and finished
  let dip_fast_edges_mv = 1e3*(supply - fast_low)
  let dip_slow_edges_mv = 1e3*(supply - slow_low)
  let dip_mv = max(dip_fast_edges_mv, dip_slow_edges_mv)
  echo "dip_fast_edges_mv = $&dip_fast_edges_mv"
  echo "dip_slow_edges_mv = $&dip_slow_edges_mv"
  echo "dip_mv = $&dip_mv"
end

* CLOCKED CURRENT
* drawn from vdd through the header over two periods with 1 ns edges, the first period after .ic
* left out; the average starts at 1 kA, which no run gives, so a failed meas prints nothing
let i_logic = 1e3
meas tran i_logic avg vdd#branch from=1.9u to=3.9u
if (abs(i_logic) lt 1) and finished
  let logic_ua = -1e6*i_logic
  echo "logic_ua = $&logic_ua"
end

* SHIFTS
* The decision count and the register are read after the fast edges (three falling edges) and
* at the end (two more with slow edges). An extra clock adds to the count and breaks the
* alternation, in which every odd place holds a 1.
let count_fast = 0
let count_end = 0
let history_errors = 0
let missing = 0
let bit = 0
foreach k 0 1 2 3 4 5
  let early = -1
  let late = -1
  meas tran early find v(xcells.correlator_taken_$k) at=3.8u
  meas tran late find v(xcells.correlator_taken_$k) at=5.8u
  if (early lt -0.5) or (late lt -0.5)
    let missing = 1
  end
  let count_fast = count_fast + (early gt half)*2^bit
  let count_end = count_end + (late gt half)*2^bit
  let bit = bit + 1
end
let place = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61
  let early = -1
  let late = -1
  meas tran early find v(xcells.correlator_history_$k) at=3.8u
  meas tran late find v(xcells.correlator_history_$k) at=5.8u
  if (early lt -0.5) or (late lt -0.5)
    let missing = 1
  end
  let expected = place - 2*floor(place/2)
  let history_errors = history_errors + ((early gt half) ne expected) + ((late gt half) ne expected)
  let place = place + 1
end
if (missing eq 0) and finished
  let shifts_fast_edges = count_fast
  let shifts_slow_edges = count_end - count_fast
  echo "shifts_fast_edges = $&shifts_fast_edges"
  echo "shifts_slow_edges = $&shifts_slow_edges"
  echo "history_errors = $&history_errors"
end
.endc

.end
