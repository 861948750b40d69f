wur bias currents into their loads, and power-down supply current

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

* AMPLIFIER CORE
* ib_amp into the core's own diode and ib_trim into its step resistor, both stages held in reset;
* the core has a supply of its own, so its top units' current is that supply's less the diode's
vmt ib_trim ibtx 0
vma ibax ib_amp 0
vmcore vdd vdd_core 0
xamp vdd_core 0 det_p det_n ibax ibtx bias_en 0 0 0 0 0 0 amp_p amp_n wur_fgamp

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xamp.st1 xamp.st2 xamp.str1 xamp.str2 vdd_core 0 wur_fgamp_wells

.option method=gear reltol=1e-4
.tran 10n 35u

.control
save i(vdd) i(vmr) i(vmd) i(vmt) i(vma) i(vmcore) iref
run
meas tran i_det avg i(vmd) from=3u to=5u
meas tran i_trim avg i(vmt) from=3u to=5u
meas tran i_amp avg i(vma) from=3u to=5u
meas tran i_ref avg i(vmr) from=3u to=5u
meas tran i_core avg i(vmcore) from=3u to=5u
meas tran i_pd avg i(vdd) from=20u to=25u
meas tran i_ref_pd avg i(vmr) from=20u to=25u
meas tran i_det2 avg i(vmd) from=33u to=35u
let ib_det_ua = i_det*1e6
let ib_trim_ua = i_trim*1e6
let ib_amp_ua = i_amp*1e6
let iref_ua = i_ref*1e6
let tops_ua = (i_core - i_amp)*1e6
let pd_na = -i_pd*1e9
let iref_pd_na = i_ref_pd*1e9
let rewake_ua = i_det2*1e6
echo "ib_det_ua = $&ib_det_ua"
echo "ib_trim_ua = $&ib_trim_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "iref_ua = $&iref_ua"
echo "tops_ua = $&tops_ua"
echo "pd_na = $&pd_na"
echo "iref_pd_na = $&iref_pd_na"
echo "rewake_ua = $&rewake_ua"
.endc

.end
