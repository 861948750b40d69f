wur amplifier gain at 125 kHz and bandwidth, in hold

vdd vdd 0 {vdd}
ven on 0 {vdd}
vclk clk 0 0

* REFERENCE
iref0 irp 0 1u
xmr1 irp irp vdd vdd sg13_lv_pmos w=2u l=4u
xmr2 iref irp vdd vdd sg13_lv_pmos w=2u l=4u
xbias vdd 0 iref on ib_det ib_trim ib_amp wur_bias
rdet ib_det 0 600k                       ; detector's bias input stand-in

* INPUT
* differential source through the follower's output resistance
vinp inp 0 0.3 ac 0.5
vinn inn 0 0.3 ac -0.5
rsp inp det_p 35k
rsn inn det_n 35k

* AMPLIFIER AND ITS LOAD
xamp vdd 0 det_p det_n ib_amp ib_trim on on on 0 0 0 0 amp_p amp_n wur_fgamp
xcmp vdd 0 amp_p amp_n clk 0 dout wur_comparator

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xamp.st1 xamp.st2 xamp.str1 xamp.str2 vdd 0 wur_fgamp_wells

* DC PATHS
* reset switches open; 1e9 H from each output to its floating gate holds the reset operating point
lh1p xamp.out1p xamp.fg1p 1e9
lh1n xamp.out1n xamp.fg1n 1e9
lh2p amp_p xamp.fg2p 1e9
lh2n amp_n xamp.fg2n 1e9

.ac dec 50 1k 100meg

.control
op

* GATE LEAKAGE
* At DC each hold inductor carries exactly what its floating gate loses through the devices on it,
* so this reads the kit's tunnelling current at the stored switching point, extracted core too.
let leak1p_pa = -1e12*i(lh1p)
let leak1n_pa = -1e12*i(lh1n)
let leak2p_pa = -1e12*i(lh2p)
let leak2n_pa = -1e12*i(lh2n)
let leak1_pa = max(abs(leak1p_pa), abs(leak1n_pa))
let leak2_pa = max(abs(leak2p_pa), abs(leak2n_pa))
echo "leak1p_pa = $&leak1p_pa"
echo "leak1n_pa = $&leak1n_pa"
echo "leak2p_pa = $&leak2p_pa"
echo "leak2n_pa = $&leak2n_pa"
echo "leak1_pa = $&leak1_pa"
echo "leak2_pa = $&leak2_pa"

* CLAMP LEVELS
* each stage's T-switch clamp against its stored positive-side gate
let clamp1_mv = 1e3*(v(xamp.vcl1) - v(xamp.fg1p))
let clamp2_mv = 1e3*(v(xamp.vcl2) - v(xamp.fg2p))
echo "clamp1_mv = $&clamp1_mv"
echo "clamp2_mv = $&clamp2_mv"

* WELL ESTIMATE NETS
* a top-node name that the netlist does not carry would leave the well estimate alone on a new
* node at 0 V, so the lowest of the four is printed
let wells_low_v = min(min(v(xamp.st1), v(xamp.st2)), min(v(xamp.str1), v(xamp.str2)))
echo "wells_low_v = $&wells_low_v"

run
let g = vdb(amp_p, amp_n)
meas ac gain_db find g at=125k
let g3 = gain_db - 3
meas ac bw when g=g3 fall=1
let gain = 10^(gain_db/20)
let bw_khz = bw/1000

* INVERTER GAIN
* output over floating gate of each stage at 10 kHz, where the feedback leaves the ratio alone
let inv1 = mag(v(xamp.out1p) - v(xamp.out1n))/mag(v(xamp.fg1p) - v(xamp.fg1n))
let inv2 = mag(v(amp_p) - v(amp_n))/mag(v(xamp.fg2p) - v(xamp.fg2n))
let stage1 = mag(v(xamp.out1p) - v(xamp.out1n))/mag(v(det_p) - v(det_n))
meas ac inv1_gain find inv1 at=10k
meas ac inv2_gain find inv2 at=10k
meas ac stage1_gain find stage1 at=125k
echo "gain = $&gain"
echo "bw_khz = $&bw_khz"
echo "inv1_gain = $&inv1_gain"
echo "inv2_gain = $&inv2_gain"
echo "stage1_gain = $&stage1_gain"
.endc

.end
