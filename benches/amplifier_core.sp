wur amplifier core alone, gain at 125 kHz and bandwidth, in hold

vdd vdd 0 {vdd}
ven on 0 {vdd}

* BIAS
* the mirrors of wur_bias, drawn here as plain kit devices so that the drawn core is the only cell
iref0 vdd nd 1u
xmd nd nd 0 0 sg13_lv_nmos w=1u l=30u
xmamp ib_amp nd 0 0 sg13_lv_nmos w=1u l=30u     ; sinks 1 uA from the core's PMOS diode
xmpd pg nd 0 0 sg13_lv_nmos w=1u l=30u
xmpg pg pg vdd vdd sg13_lv_pmos w=4u l=8u
xmtrim ib_trim pg vdd vdd sg13_lv_pmos w=4u l=8u ; sources 1 uA into the trim resistor

* INPUT
* differential source through the follower's output resistance
vinp inp 0 0.3 ac 0.5
vinn inn 0 0.3 ac -0.5
rsp inp det_p 35k
rsn inn det_n 35k

* AMPLIFIER
xamp vdd 0 det_p det_n ib_amp ib_trim on on on 0 0 0 0 amp_p amp_n wur_fgamp

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xamp.st1 xamp.st2 xamp.str1 xamp.str2 vdd 0 wur_fgamp_wells

* COMPARATOR INPUT LOAD
* the input and kickback-cancel devices of wur_comparator on each output, disabled as in hold
xinp tail_p amp_p tail_p vdd sg13_lv_pmos w=2u l=1u
xcanp cancel_p amp_p cancel_p vdd sg13_lv_pmos w=2u l=1u
xinn tail_n amp_n tail_n vdd sg13_lv_pmos w=2u l=1u
xcann cancel_n amp_n cancel_n vdd sg13_lv_pmos w=2u l=1u
rtp tail_p vdd 1g
rtn tail_n vdd 1g
rcp cancel_p vdd 1g
rcn cancel_n vdd 1g

* DC PATHS
* reset switches open; 1e9 H from each output to its floating gate holds the reset operating point
lh1p xamp.out1p xamp.fg1p 1e9
lh1n xamp.out1n xamp.fg1n 1e9
lh2p amp_p xamp.fg2p 1e9
lh2n amp_n xamp.fg2n 1e9

.ac dec 50 1k 100meg

.control
run
let g = vdb(amp_p, amp_n)
meas ac gain_db find g at=125k
let g3 = gain_db - 3
meas ac bw when g=g3 fall=1
let gain = 10^(gain_db/20)
let bw_khz = bw/1000
echo "gain = $&gain"
echo "bw_khz = $&bw_khz"
.endc

.end
