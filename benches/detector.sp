wur detector level at -40 dBm through the L-match, tuned and detuned, and settling after bias_en

.include $ROOT/benches/lmatch.inc

vdd vdd 0 {vdd}
vdig vdg 0 {vdd}

* TIMING
.param t_en=1u t_rf=9.2u t_end=10u
.param c_node=0.24p      ; pad and ESD 0.2 pF plus the detector's 40 fF

* REFERENCE
* 1 uA into a PMOS mirror on vdd, one output for each copy
iref0 irp 0 1u
xmr0 irp irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr1 iref_t irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr2 iref_h irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr3 iref_l irp vdd vdd sg13_lv_pmos w=2u l=10u

* ENABLE
ven en_src 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
xen1 en_b en_src vdg 0 sg13g2_inv_1
xen2 bias_en en_b vdg 0 sg13g2_inv_1

* CARRIER
* -40 dBm available from 50 ohm is 6.32 mV peak EMF
vrf emf 0 sin(0 6.32m 868meg {t_rf} 0)

* STEP CONTROL
* a breakpoint every 115 ps from t_rf gives about 50 points a carrier cycle while the carrier is on,
* and only then; the level is within 1% of that with a 58 ps tick
.param t_tick=115p
vtick tick 0 pwl(0 0 {t_tick} 1 {2*t_tick} 0 r=0 td={t_rf})
rtick tick 0 1k

* TUNED
rs_t emf src_t 50
xm_t src_t rf_t wur_lmatch cpad={c_node-40f}
xb_t vdd 0 iref_t bias_en ibd_t ibt_t iba_t wur_bias
vmd_t ibd_t ibdx_t 0
vmv_t vdd vdx_t 0
xd_t vdx_t 0 rf_t ibdx_t bias_en p_t n_t wur_detector
xcp_t p_t 0 cap_cmim w=36.47u l=36.47u
xcn_t n_t 0 cap_cmim w=36.47u l=36.47u
xrt_t ibt_t 0 0 rppd w=0.5u l=23.8u b=3

* NODE CAPACITANCE 10% HIGH
rs_h emf src_h 50
xm_h src_h rf_h wur_lmatch cpad={c_node*1.1-40f}
xb_h vdd 0 iref_h bias_en ibd_h ibt_h iba_h wur_bias
xd_h vdd 0 rf_h ibd_h bias_en p_h n_h wur_detector
xcp_h p_h 0 cap_cmim w=36.47u l=36.47u
xcn_h n_h 0 cap_cmim w=36.47u l=36.47u
xrt_h ibt_h 0 0 rppd w=0.5u l=23.8u b=3

* NODE CAPACITANCE 10% LOW
rs_l emf src_l 50
xm_l src_l rf_l wur_lmatch cpad={c_node*0.9-40f}
xb_l vdd 0 iref_l bias_en ibd_l ibt_l iba_l wur_bias
xd_l vdd 0 rf_l ibd_l bias_en p_l n_l wur_detector
xcp_l p_l 0 cap_cmim w=36.47u l=36.47u
xcn_l n_l 0 cap_cmim w=36.47u l=36.47u
xrt_l ibt_l 0 0 rppd w=0.5u l=23.8u b=3

* trap, because gear damps the match's ringing and read the level 3% low even at twice the tick rate
.option method=trap reltol=1e-4
.tran 1n {t_end}

.control
save p_t n_t p_h n_h p_l n_l xd_t.gs ibdx_t i(vmd_t) i(vmv_t)
run

* LEVELS
let d_t = v(p_t) - v(n_t)
let d_h = v(p_h) - v(n_h)
let d_l = v(p_l) - v(n_l)
meas tran off_t avg d_t from=8.7u to=9.2u
meas tran off_h avg d_h from=8.7u to=9.2u
meas tran off_l avg d_l from=8.7u to=9.2u
meas tran on_t avg d_t from=9.6u to=10u
meas tran on_h avg d_h from=9.6u to=10u
meas tran on_l avg d_l from=9.6u to=10u
let level_mv = (on_t - off_t)*1e3
let level_hi_mv = (on_h - off_h)*1e3
let level_lo_mv = (on_l - off_l)*1e3

* SETTLING
* 2 us, 7.5 us and 8 us after bias_en
meas tran d_wake find d_t at=3u
meas tran d_early find d_t at=8.5u
meas tran d_late find d_t at=9u
meas tran g_wake find v(xd_t.gs) at=3u
meas tran g_late find v(xd_t.gs) at=9u
let settle_uv = abs(d_late - d_early)*1e6
let wake_uv = abs(d_late - d_wake)*1e6
let gate_wake_mv = abs(g_late - g_wake)*1e3

* CURRENT
let i_det = i(vmd_t) + i(vmv_t)
meas tran i_avg avg i_det from=8.7u to=9.2u
let idet_ua = i_avg*1e6

echo "level_mv = $&level_mv"
echo "level_hi_mv = $&level_hi_mv"
echo "level_lo_mv = $&level_lo_mv"
echo "settle_uv = $&settle_uv"
echo "wake_uv = $&wake_uv"
echo "gate_wake_mv = $&gate_wake_mv"
echo "idet_ua = $&idet_ua"
.endc

.end
