wur_comparator decisions, kickback and supply current at 1 MHz

.param vcm_low=0.12 vcm_high=0.45
.option method=gear reltol=1e-4 gmin=1e-15     ; gmin: timestep failures at the clock edge otherwise
.csparam half={vdd/2}

* SUPPLIES
vlow vdd_low 0 {vdd}
vhigh vdd_high 0 {vdd}
vdrive vdd_drive 0 {vdd}

* CLOCK AND ENABLE
* the kit inverters invert, so clk rises at every whole microsecond and comp_en rises at 2.25 us,
* halfway through a high phase, and falls at 13.25 us with dout high
vclk_src clk_src 0 pulse({vdd} 0 1u 1n 1n 499n 1u)
xclk_drive clk clk_src vdd_drive 0 sg13g2_inv_1
ven_src en_src 0 pwl(0 {vdd} 2.25u {vdd} 2.251u 0 13.25u 0 13.251u {vdd})
xen_drive comp_en en_src vdd_drive 0 sg13g2_inv_1
cwclk clk 0 5f          ; clock and enable wiring
cwen comp_en 0 5f

* INPUT
* differential steps 200 ns after each falling clock edge: 1 mV, 100 mV and the rails (3 V clips
* each side at 0 or vdd); the rails come before a 1 mV decision of the other sign
vdiff diff 0 pwl(0 -1m 2.7u -1m 2.701u 1m 3.7u 1m 3.701u -1m 4.7u -1m 4.701u 100m
+ 5.7u 100m 5.701u -100m 6.7u -100m 6.701u 3 7.7u 3 7.701u -1m 8.7u -1m 8.701u -3
+ 9.7u -3 9.701u 1m 10.7u 1m 10.701u 3 11.7u 3 11.701u -1m 12.7u -1m 12.701u 1m)
bsrc_lp src_lp 0 v=min(max({vcm_low}+0.5*v(diff), 0), {vdd})
bsrc_ln src_ln 0 v=min(max({vcm_low}-0.5*v(diff), 0), {vdd})
bsrc_hp src_hp 0 v=min(max({vcm_high}+0.5*v(diff), 0), {vdd})
bsrc_hn src_hn 0 v=min(max({vcm_high}-0.5*v(diff), 0), {vdd})

* stage-2 output resistance and the capacitance on each output
rlp src_lp inp_low 300k
rln src_ln inn_low 300k
rhp src_hp inp_high 300k
rhn src_hn inn_high 300k
clp inp_low 0 50f
cln inn_low 0 50f
chp inp_high 0 50f
chn inn_high 0 50f

* DEVICES UNDER TEST
xlow vdd_low 0 inp_low inn_low clk comp_en dout_low wur_comparator
xhigh vdd_high 0 inp_high inn_high clk comp_en dout_high wur_comparator
cfl dout_low 0 5f     ; a kit flip-flop input and its wire
cfh dout_high 0 5f

.control
save v(clk) v(dout_low) v(dout_high) v(inp_low) v(inn_low) v(inp_high) v(inn_high)
+ v(src_lp) v(src_ln) v(src_hp) v(src_hn) i(vlow) i(vhigh)
tran 0.2n 16u 0 1n

* ERRORS
* dout sampled 450 ns after each rising edge (13.2 us for the last decision, before the clear)
compose at_us values 0.45 1.45 2.45 3.45 4.45 5.45 6.45 7.45 8.45 9.45 10.45 11.45 12.45 13.2 13.45 14.45 15.45
compose want values 0 0 0 1 0 1 0 1 0 0 1 1 0 1 0 0 0
let errors = 0
let i = 0
while i < length(at_us)
  let t_at = at_us[i]*1u
  meas tran level_low find v(dout_low) at=$&t_at
  meas tran level_high find v(dout_high) at=$&t_at
  let errors = errors + ((level_low gt half) ne want[i]) + ((level_high gt half) ne want[i])
  let i = i + 1
end

* GLITCHES
* dout must cross exactly 10 times: the nine changes of decision and the clear
let above_low = v(dout_low) gt half
let above_high = v(dout_high) gt half
let points = length(above_low)
let crossings_low = mean(abs(above_low[1,points-1] - above_low[0,points-2]))*(points-1)
let crossings_high = mean(abs(above_high[1,points-1] - above_high[0,points-2]))*(points-1)
let errors = errors + abs(crossings_low - 10) + abs(crossings_high - 10)

* DECISION TIME
* every edge whose decision moves dout; the 1 mV ones are 3, 4, 8, 10, 12 and 13
* a missing or late transition counts as 1000 ns
compose edges values 3 4 5 6 7 8 10 12 13
compose small values 1 1 0 0 0 1 1 1 1
let decide = 0
let decide_large = 0
let i = 0
while i < length(edges)
  let t_from = edges[i]*1u - 100n
  let delay_low = 1u
  let delay_high = 1u
  meas tran delay_low trig v(clk) val=$&half td=$&t_from rise=1 targ v(dout_low) val=$&half td=$&t_from cross=1
  meas tran delay_high trig v(clk) val=$&half td=$&t_from rise=1 targ v(dout_high) val=$&half td=$&t_from cross=1
  let worst = max(delay_low, delay_high)
  if worst > 500n
    let worst = 1u
  end
  if small[i] > 0
    let decide = max(decide, worst)
  else
    let decide_large = max(decide_large, worst)
  end
  let i = i + 1
end

* KICKBACK
* peak per input from 10 ns before each rising edge to 150 ns after the falling one, and the
* differential error left 2 ns before each 1 mV decision (before a rail the input
* current alone leaves some 0.3 mV across the source at fast)
let kick_lp = abs(v(inp_low) - v(src_lp))
let kick_ln = abs(v(inn_low) - v(src_ln))
let kick_hp = abs(v(inp_high) - v(src_hp))
let kick_hn = abs(v(inn_high) - v(src_hn))
let kick_dl = abs(v(inp_low) - v(inn_low) - v(src_lp) + v(src_ln))
let kick_dh = abs(v(inp_high) - v(inn_high) - v(src_hp) + v(src_hn))
let kick = 0
let kick_diff = 0
let kick_left = 0
let edge = 2
while edge < 16
  let t_from = edge*1u - 10n
  let t_to = edge*1u + 650n
  meas tran peak_lp max kick_lp from=$&t_from to=$&t_to
  meas tran peak_ln max kick_ln from=$&t_from to=$&t_to
  meas tran peak_hp max kick_hp from=$&t_from to=$&t_to
  meas tran peak_hn max kick_hn from=$&t_from to=$&t_to
  meas tran peak_dl max kick_dl from=$&t_from to=$&t_to
  meas tran peak_dh max kick_dh from=$&t_from to=$&t_to
  let kick = max(kick, max(max(peak_lp, peak_ln), max(peak_hp, peak_hn)))
  let kick_diff = max(kick_diff, max(peak_dl, peak_dh))
  let edge = edge + 1
end
compose small_edges values 2 3 4 8 10 12 13
let i = 0
while i < length(small_edges)
  let t_left = small_edges[i]*1u - 2n
  meas tran left_dl find kick_dl at=$&t_left
  meas tran left_dh find kick_dh at=$&t_left
  let kick_left = max(kick_left, max(left_dl, left_dh))
  let i = i + 1
end

* SUPPLY CURRENT
* ten whole clock periods with comp_en high, then two with comp_en low and the clock running
meas tran active_low avg i(vlow) from=3u to=13u
meas tran active_high avg i(vhigh) from=3u to=13u
meas tran idle_low avg i(vlow) from=14u to=16u
meas tran idle_high avg i(vhigh) from=14u to=16u

let decide_ns = 1e9*decide
let decide_large_ns = 1e9*decide_large
let kick_mv = 1e3*kick
let kick_diff_mv = 1e3*kick_diff
let kick_left_uv = 1e6*kick_left
let icomp_low_ua = -1e6*active_low
let icomp_high_ua = -1e6*active_high
let icomp_ua = max(icomp_low_ua, icomp_high_ua)
let idle_na = -1e9*min(idle_low, idle_high)
echo "errors = $&errors"
echo "decide_ns = $&decide_ns"
echo "decide_large_ns = $&decide_large_ns"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_left_uv = $&kick_left_uv"
echo "icomp_low_ua = $&icomp_low_ua"
echo "icomp_high_ua = $&icomp_high_ua"
echo "icomp_ua = $&icomp_ua"
echo "idle_na = $&idle_na"
.endc

.end
