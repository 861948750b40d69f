wur detector level at -40 dBm into the amplifier in hold, at the detector bench's step

.include $ROOT/benches/lmatch.inc

vdd vdd 0 {vdd}

* TIMING
* everything is on from the operating point with both stages in reset, so the run needs no
* wake-up; the resets open in the receiver's order before the carrier starts
.param t_rst1=0.3u t_rst2=0.4u t_rf=1.2u t_end=2u
.param c_node=0.24p      ; pad and ESD 0.2 pF plus the detector's 40 fF
.param emf=6.325m

* REFERENCE
iref0 irp 0 1u
xmr0 irp irp vdd vdd sg13_lv_pmos w=2u l=10u
xmr1 iref irp vdd vdd sg13_lv_pmos w=2u l=10u

* CARRIER
vrf emf 0 sin(0 {emf} 868meg {t_rf} 0)

* STEP CONTROL
.param t_tick=115p
vtick tick 0 pwl(0 0 {t_tick} 1 {2*t_tick} 0 r=0 td={t_rf})
rtick tick 0 1k

* DETECTOR
rs src emf 50
xm src rf_in wur_lmatch cpad={c_node-40f}
xb vdd 0 iref vdd ib_det ib_trim ib_amp wur_bias
xd vdd 0 rf_in ib_det vdd det_p det_n wur_detector

* AMPLIFIER IN HOLD AS THE LOAD
* The detector bench loads each output with 2 pF to vss. Here each output drives Cin into its
* floating gate as in the receiver, so the carrier ripple left on det_p is the receiver's own.
* The stages are held by their own resets, not by 1e9 H paths as in the AC benches, because
* those stopped this run with 'timestep too small' at the carrier's first steps at slow.
vrst1 rst1_n 0 pwl(0 0 {t_rst1} 0 {t_rst1+1n} {vdd})
vrst2 rst2_n 0 pwl(0 0 {t_rst2} 0 {t_rst2+1n} {vdd})
xamp vdd 0 det_p det_n ib_amp ib_trim vdd rst1_n rst2_n 0 0 0 0 amp_p amp_n wur_fgamp
xcmp vdd 0 amp_p amp_n 0 0 dout wur_comparator
cwdp det_p 0 10f
cwdn det_n 0 10f

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xamp.st1 xamp.st2 xamp.str1 xamp.str2 vdd 0 wur_fgamp_wells

.option method=trap reltol=1e-4
.tran 1n {t_end}

.control
save det_p det_n
run
let d = v(det_p) - v(det_n)
let off = 1e3
let on = 1e3
meas tran off avg d from=0.7u to=1.2u
meas tran on avg d from=1.6u to=2u
let t_last = time[length(time) - 1]
if (abs(off) lt 1) and (abs(on) lt 1) and (t_last ge 2u)
  let level_mv = (on - off)*1e3
  echo "level_mv = $&level_mv"
end
.endc

.end
