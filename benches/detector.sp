wur detector level at -40 dBm into the amplifier in hold, tuned and detuned, and settling after bias_en

.include $ROOT/benches/lmatch.inc

vdd vdd 0 {vdd}
vdig vdg 0 {vdd}

* TIMING
* bias_en rises at t_en and the resets open 8 us and 9 us later, as the sequencer orders them
.param t_en=1u t_rst1=9u t_rst2=10u t_rf=11u t_end=11.8u
.param c_node=0.24p      ; pad and ESD 0.2 pF plus the detector's 40 fF

* REFERENCE
* 1 uA into a PMOS mirror on vdd, one output for each copy
iref0 irp 0 1u
xmr0 irp irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr1 iref_t irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr2 iref_h irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr3 iref_l irp vdd vdd sg13_lv_pmos w=2u l=10u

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

* TUNED, 10% HIGH AND 10% LOW NODE CAPACITANCE
xt emf vdd vdx_t iref_t bias_en rst1_n rst2_n ibd_t ibdx_t p_t n_t front_end cpad={c_node-40f}
vmd_t ibd_t ibdx_t 0
vmv_t vdd vdx_t 0
xh emf vdd vdd iref_h bias_en rst1_n rst2_n ibd_h ibd_h p_h n_h front_end cpad={c_node*1.1-40f}
xl emf vdd vdd iref_l bias_en rst1_n rst2_n ibd_l ibd_l p_l n_l front_end cpad={c_node*0.9-40f}

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells_t xt.xamp.st1 xt.xamp.st2 xt.xamp.str1 xt.xamp.str2 vdd 0 wur_fgamp_wells
xwells_h xh.xamp.st1 xh.xamp.st2 xh.xamp.str1 xh.xamp.str2 vdd 0 wur_fgamp_wells
xwells_l xl.xamp.st1 xl.xamp.st2 xl.xamp.str1 xl.xamp.str2 vdd 0 wur_fgamp_wells

* trap, because gear damps the match's ringing and read the level 3% low even at twice the tick rate
.option method=trap reltol=1e-4
.tran 1n {t_end}

.control
save p_t n_t p_h n_h p_l n_l xt.xd.gs ibdx_t i(vmd_t) i(vmv_t)
run

* LEVELS
* 0.4 to 0.8 us into the carrier, less the 0.5 us before it; a failed measure prints nothing
let d_t = v(p_t) - v(n_t)
let d_h = v(p_h) - v(n_h)
let d_l = v(p_l) - v(n_l)
let off_t = 1e3
let off_h = 1e3
let off_l = 1e3
let on_t = 1e3
let on_h = 1e3
let on_l = 1e3
meas tran off_t avg d_t from=10.5u to=11u
meas tran off_h avg d_h from=10.5u to=11u
meas tran off_l avg d_l from=10.5u to=11u
meas tran on_t avg d_t from=11.4u to=11.8u
meas tran on_h avg d_h from=11.4u to=11.8u
meas tran on_l avg d_l from=11.4u to=11.8u
let levels = vector(6)
let levels[0] = off_t
let levels[1] = off_h
let levels[2] = off_l
let levels[3] = on_t
let levels[4] = on_h
let levels[5] = on_l
let t_last = time[length(time) - 1]
if (vecmax(abs(levels)) lt 1) and (t_last gt 11.79u)
  let level_mv = (on_t - off_t)*1e3
  let level_hi_mv = (on_h - off_h)*1e3
  let level_lo_mv = (on_l - off_l)*1e3
  echo "level_mv = $&level_mv"
  echo "level_hi_mv = $&level_hi_mv"
  echo "level_lo_mv = $&level_lo_mv"
end

* WAKE-UP
* gate and outputs from 2 us after bias_en to rst1
meas tran d_wake find d_t at=3u
meas tran d_rst1 find d_t at=9u
meas tran g_wake find v(xt.xd.gs) at=3u
meas tran g_rst1 find v(xt.xd.gs) at=9u
let wake_uv = abs(d_rst1 - d_wake)*1e6
let gate_wake_mv = abs(g_rst1 - g_wake)*1e3
echo "wake_uv = $&wake_uv"
echo "gate_wake_mv = $&gate_wake_mv"

* CURRENT
let i_det = i(vmd_t) + i(vmv_t)
meas tran i_avg avg i_det from=10.5u to=11u
let idet_ua = i_avg*1e6
echo "idet_ua = $&idet_ua"

* GATE SETTLING
* each output 7.5 us after bias_en against its own value at rst1, 8 us after
set settle_p = p_t
set settle_n = n_t
set settle_name = settle_uv
let settle_from = 8.5u
let settle_to = 9u
.endc
.include $ROOT/benches/settle_read.inc

.end
