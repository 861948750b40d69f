wur bias currents into their loads, and power-down supply current

.include $ROOT/ip/wur_fgamp.sp
.include $ROOT/ip/wur_inv.sp

vdd vdd 0 {vdd}
vdig vdg 0 {vdd}

* REFERENCE
* the reference diode and the bench inverters have their own supplies, so vdd carries the
* blocks, their loads and whatever the iref pin takes
vdref vdr 0 {vdd}
iref0 irp 0 1u
xmr0 irp irp vdr vdr sg13_lv_pmos w=2u l=10u
xmr1 iref irp vdd vdd sg13_lv_pmos w=2u l=10u
vmr iref irefx 0

* ENABLE
* on from the start, off from 5 us to 25 us, then on again
ven en_src 0 pwl(0 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)
xen1 bias_en en_src vdg 0 sg13g2_inv_1

xbias vdd 0 irefx bias_en ib_det ib_trim ib_amp wur_bias

* DETECTOR
vmd ib_det ibdx 0
rrf rf_in 0 50
xdet vdd 0 rf_in ibdx bias_en det_p det_n wur_detector
xcp det_p 0 cap_cmim w=36.47u l=36.47u
xcn det_n 0 cap_cmim w=36.47u l=36.47u

* TRIM STEP RESISTOR
vmt ib_trim ibtx 0
xrt ibtx 0 0 rppd w=0.5u l=23.8u b=3
xct ibtx 0 cap_cmim w=18.2u l=18.2u

* AMPLIFIER LOCAL BIAS
* the amplifier's own diode and top units, loaded by both stages held in reset
vma ibax ib_amp 0
xfgbias vdd 0 ibax bias_en 0 0 amp_en amp_r1 amp_r1b amp_r2 amp_r2b amp_enb st1 str1 st2 str2 wur_fgbias
vst1 st1 st1x 0
vstr1 str1 str1x 0
vst2 st2 st2x 0
vstr2 str2 str2x 0
xs1 vdd 0 0 0 fg1p fg1n out1p out1n out1p out1n st1x str1x vcl1 amp_en amp_enb amp_r1 amp_r1b wur_fgstage1
xs2 vdd 0 0 0 fg2p fg2n out2p out2n out2p out2n st2x str2x vcl2 amp_en amp_enb amp_r2 amp_r2b wur_fgstage2

.option method=gear reltol=1e-4
.tran 10n 35u

.control
save i(vdd) i(vmr) i(vmd) i(vmt) i(vma) i(vst1) i(vstr1) i(vst2) i(vstr2) iref
run
meas tran i_det avg i(vmd) from=3u to=5u
meas tran i_trim avg i(vmt) from=3u to=5u
meas tran i_amp avg i(vma) from=3u to=5u
meas tran i_ref avg i(vmr) from=3u to=5u
meas tran i_st1 avg i(vst1) from=3u to=5u
meas tran i_str1 avg i(vstr1) from=3u to=5u
meas tran i_st2 avg i(vst2) from=3u to=5u
meas tran i_str2 avg i(vstr2) from=3u to=5u
meas tran i_pd avg i(vdd) from=20u to=25u
meas tran i_ref_pd avg i(vmr) from=20u to=25u
meas tran i_det2 avg i(vmd) from=33u to=35u
let ib_det_ua = i_det*1e6
let ib_trim_ua = i_trim*1e6
let ib_amp_ua = i_amp*1e6
let iref_ua = i_ref*1e6
let inv1_ua = i_st1*1e6/2
let clamp1_ua = i_str1*1e6
let inv2_ua = i_st2*1e6/2
let clamp2_ua = i_str2*1e6
let pd_na = -i_pd*1e9
let iref_pd_na = i_ref_pd*1e9
let rewake_ua = i_det2*1e6
echo "ib_det_ua = $&ib_det_ua"
echo "ib_trim_ua = $&ib_trim_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "iref_ua = $&iref_ua"
echo "inv1_ua = $&inv1_ua"
echo "clamp1_ua = $&clamp1_ua"
echo "inv2_ua = $&inv2_ua"
echo "clamp2_ua = $&clamp2_ua"
echo "pd_na = $&pd_na"
echo "iref_pd_na = $&iref_pd_na"
echo "rewake_ua = $&rewake_ua"
.endc

.end
