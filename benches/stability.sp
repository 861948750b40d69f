wur stability of each floating-gate stage in hold

.include $ROOT/ip/wur_fgamp.sp
.include $ROOT/ip/wur_trim.sp
.include $ROOT/ip/wur_inv.sp

vdd vdd 0 {vdd}
ven on 0 {vdd}
vclk clk 0 0

* REFERENCE
* 1 uA into a PMOS mirror on vdd, as the chip's reference will be
iref0 irp 0 1u
xmr1 irp irp vdd vdd sg13_lv_pmos w=2u l=4u
xmr2a iref_a irp vdd vdd sg13_lv_pmos w=2u l=4u
xmr2b iref_b irp vdd vdd sg13_lv_pmos w=2u l=4u

* COPY A: STAGE 1 PROBED
xbias_a vdd 0 iref_a on ib_det_a ib_trim_a ib_amp_a wur_bias
rrf_a rf_a 0 50
xdet_a vdd 0 rf_a ib_det_a on det_pa det_na wur_detector
xctl_a vdd 0 ib_amp_a on on on en_a r1_a r1b_a r2_a r2b_a enb_a st1_a str1_a st2_a str2_a wur_fgbias
xs1_a vdd 0 det_pa det_na fg1p_a fg1n_a y1p_a y1n_a x1p_a x1n_a st1_a str1_a vcl1_a en_a enb_a r1_a r1b_a wur_fgstage1
xtrim_a vdd 0 fg1p_a fg1n_a ib_trim_a 0 0 0 0 wur_trim
xs2_a vdd 0 x1p_a x1n_a fg2p_a fg2n_a amp_pa amp_na amp_pa amp_na st2_a str2_a vcl2_a en_a enb_a r2_a r2b_a wur_fgstage2
xcmp_a vdd 0 amp_pa amp_na clk 0 dout_a wur_comparator
* probe: series source toward the feedback plate, current injected at the output
vi1p y1p_a x1p_a dc 0 ac 0
vi1n y1n_a x1n_a dc 0 ac 0
ii1p 0 x1p_a dc 0 ac 0
ii1n 0 x1n_a dc 0 ac 0

* COPY B: STAGE 2 PROBED
xbias_b vdd 0 iref_b on ib_det_b ib_trim_b ib_amp_b wur_bias
rrf_b rf_b 0 50
xdet_b vdd 0 rf_b ib_det_b on det_pb det_nb wur_detector
xctl_b vdd 0 ib_amp_b on on on en_b r1_b r1b_b r2_b r2b_b enb_b st1_b str1_b st2_b str2_b wur_fgbias
xs1_b vdd 0 det_pb det_nb fg1p_b fg1n_b x1p_b x1n_b x1p_b x1n_b st1_b str1_b vcl1_b en_b enb_b r1_b r1b_b wur_fgstage1
xtrim_b vdd 0 fg1p_b fg1n_b ib_trim_b 0 0 0 0 wur_trim
xs2_b vdd 0 x1p_b x1n_b fg2p_b fg2n_b y2p_b y2n_b x2p_b x2n_b st2_b str2_b vcl2_b en_b enb_b r2_b r2b_b wur_fgstage2
xcmp_b vdd 0 x2p_b x2n_b clk 0 dout_b wur_comparator
vi2p y2p_b x2p_b dc 0 ac 0
vi2n y2n_b x2n_b dc 0 ac 0
ii2p 0 x2p_b dc 0 ac 0
ii2n 0 x2n_b dc 0 ac 0

* DC PATHS
* reset switches are open; 1e9 H from each output to its floating gate sets the operating point
* at the switching point, as reset does, and is above 1 Tohm from 1 kHz up
lh1pa x1p_a fg1p_a 1e9
lh1na x1n_a fg1n_a 1e9
lh2pa amp_pa fg2p_a 1e9
lh2na amp_na fg2n_a 1e9
lh1pb x1p_b fg1p_b 1e9
lh1nb x1n_b fg1n_b 1e9
lh2pb x2p_b fg2p_b 1e9
lh2nb x2n_b fg2n_b 1e9

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells_a st1_a st2_a str1_a str2_a vdd 0 wur_fgamp_wells
xwells_b st1_b st2_b str1_b str2_b vdd 0 wur_fgamp_wells

.ac dec 40 1k 1g

.control
set wr_singlescale
set wr_vecnames

* differential voltage injection
alter @vi1p[acmag]=1
alter @vi1n[acmag]=-1
alter @vi2p[acmag]=1
alter @vi2n[acmag]=-1
run
let tv1 = -v(x1p_a)/v(y1p_a)
let tv2 = -v(x2p_b)/v(y2p_b)

* differential current injection
alter @vi1p[acmag]=0
alter @vi1n[acmag]=0
alter @vi2p[acmag]=0
alter @vi2n[acmag]=0
alter @ii1p[acmag]=1
alter @ii1n[acmag]=-1
alter @ii2p[acmag]=1
alter @ii2n[acmag]=-1
run
let ip1 = -i(vi1p)
let ip2 = -i(vi2p)
let ti1 = -(ip1 - 1)/ip1
let ti2 = -(ip2 - 1)/ip2

let tv_re = real(ac1.tv1)
let tv_im = imag(ac1.tv1)
let ti_re = real(ti1)
let ti_im = imag(ti1)
wrdata pm1.dat tv_re tv_im ti_re ti_im
let tv_re = real(ac1.tv2)
let tv_im = imag(ac1.tv2)
let ti_re = real(ti2)
let ti_im = imag(ti2)
wrdata pm2.dat tv_re tv_im ti_re ti_im
.endc

.end
