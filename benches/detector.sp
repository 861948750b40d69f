wur detector level at -40 dBm into the amplifier in hold, tuned or detuned, and settling after bias_en

.include $ROOT/benches/lmatch.inc

vdd vdd 0 {vdd}
vdig vdg 0 {vdd}

* TIMING
* bias_en rises at t_en and the resets open 8 us and 9 us later, as the sequencer orders them
.param t_en=1u t_rst1=9u t_rst2=10u t_rf=11u t_end=11.8u
.param c_node=0.24p      ; pad and ESD 0.2 pF plus the detector's 40 fF
.param detune=1          ; node capacitance over the tuned value; rows set 1.1 and 0.9

* REFERENCE
* 1 uA into a PMOS mirror on vdd
iref0 irp 0 1u
xmr0 irp irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr1 iref_fe irp vdd vdd sg13_lv_pmos w=2u l=10u

* ENABLE AND RESETS
* kit inverters give every control pin a real edge; the resets are active low
ven en_src 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
xen1 en_b en_src vdg 0 sg13g2_inv_1
xen2 bias_en en_b vdg 0 sg13g2_inv_1
vr1 r1_src 0 pwl(0 0 {t_rst1} 0 {t_rst1+1n} {vdd})
xr1a r1_b r1_src vdg 0 sg13g2_inv_1
xr1b rst1_n r1_b vdg 0 sg13g2_inv_1
vr2 r2_src 0 pwl(0 0 {t_rst2} 0 {t_rst2+1n} {vdd})
xr2a r2_b r2_src vdg 0 sg13g2_inv_1
xr2b rst2_n r2_b vdg 0 sg13g2_inv_1

* CARRIER
* -40 dBm available from 50 ohm is 6.32 mV peak EMF
vrf emf 0 sin(0 6.32m 868meg {t_rf} 0)

* STEP CONTROL
* a breakpoint every 115 ps from t_rf gives about 50 points a carrier cycle while the carrier is on,
* and only then; the level is within 1% of that with a 58 ps tick
.param t_tick=115p
vtick tick 0 pwl(0 0 {t_tick} 1 {2*t_tick} 0 r=0 td={t_rf})
rtick tick 0 1k

* ONE RECEIVER FRONT END
* The detector drives Cin into the floating gates of the amplifier in hold, with the disabled
* comparator and the wire estimates of wur_analog, so the carrier ripple left on det_p and on
* the gate bias node is the receiver's own.
.subckt front_end emf vdd vdd_det iref bias_en rst1_n rst2_n ib_out ib_in det_p det_n cpad=0.2p
rs emf src 50
xm src rf wur_lmatch cpad={cpad}
xb vdd 0 iref bias_en ib_out ib_trim ib_amp wur_bias
xd vdd_det 0 rf ib_in bias_en det_p det_n wur_detector
xamp vdd 0 det_p det_n ib_amp ib_trim bias_en rst1_n rst2_n 0 0 0 0 amp_p amp_n wur_fgamp
xcmp vdd 0 amp_p amp_n 0 0 dout wur_comparator
cwdp det_p 0 10f
cwdn det_n 0 10f
cwap amp_p 0 5f
cwan amp_n 0 5f
cwib ib_in 0 10f
cwit ib_trim 0 10f
cwia ib_amp 0 10f
.ends front_end

* THE FRONT END AT ITS NODE CAPACITANCE
* one a run, so the tuned and detuned cases run side by side
xfe emf vdd vdx iref_fe bias_en rst1_n rst2_n ibd ibdx dp dn front_end cpad={c_node*detune-40f}
vmd ibd ibdx 0
vmv vdd vdx 0

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xfe.xamp.st1 xfe.xamp.st2 xfe.xamp.str1 xfe.xamp.str2 vdd 0 wur_fgamp_wells

* trap, because gear damps the match's ringing and read the level 3% low even at twice the tick rate
.option method=trap reltol=1e-4
.tran 20n {t_end}     ; the tick sets the step under the carrier; 1 ns read the same levels (fast, three copies in one deck)

.control
save dp dn xfe.xd.gs ibdx i(vmd) i(vmv)
run

* LEVELS
* 0.4 to 0.8 us into the carrier, less the 0.5 us before it; a failed measure prints nothing
let det_diff = v(dp) - v(dn)
let lev_off = 1e3
let lev_on = 1e3
meas tran lev_off avg det_diff from=10.5u to=11u
meas tran lev_on avg det_diff from=11.4u to=11.8u
let t_last = time[length(time) - 1]
if (abs(lev_off) lt 1) and (abs(lev_on) lt 1) and (t_last gt 11.79u)
  let level_mv = (lev_on - lev_off)*1e3
  echo "level_mv = $&level_mv"
end

* WAKE-UP
* gate and outputs from 2 us after bias_en to rst1
meas tran d_wake find det_diff at=3u
meas tran d_rst1 find det_diff at=9u
meas tran g_wake find v(xfe.xd.gs) at=3u
meas tran g_rst1 find v(xfe.xd.gs) at=9u
let wake_uv = abs(d_rst1 - d_wake)*1e6
let gate_wake_mv = abs(g_rst1 - g_wake)*1e3
echo "wake_uv = $&wake_uv"
echo "gate_wake_mv = $&gate_wake_mv"

* CURRENT
let i_det = i(vmd) + i(vmv)
meas tran i_avg avg i_det from=10.5u to=11u
let idet_ua = i_avg*1e6
echo "idet_ua = $&idet_ua"

* GATE SETTLING
* each output 7.5 us after bias_en against its own value at rst1, 8 us after
set settle_p = dp
set settle_n = dn
set settle_name = settle_uv
let settle_from = 8.5u
let settle_to = 9u
.endc
.include $ROOT/benches/settle_read.inc

.end
