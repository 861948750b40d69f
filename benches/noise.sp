wur noise estimate: detector through the L-match and the amplifier in hold, comparator as load

* ngspice has no periodic noise analysis and its devices are silent in transient, so every
* figure of this deck is an estimate: .noise of the macro in hold for the band noise at a
* decision and for stage 1's output frozen at rst2, and kT/C for the stage-2 reset.

.include $ROOT/benches/lmatch.inc
.include $ROOT/ip/wur_analog.sp

.param c_node=0.24p      ; pad and ESD 0.2 pF plus the detector's 40 fF

vdd vdd 0 {vdd}

* REFERENCE
* 1 uA into a PMOS mirror on its own supply
vdref vdr 0 {vdd}
iref0 irp 0 1u
xmr0 irp irp vdr vdr sg13_lv_pmos w=2u l=10u
xmr1 iref irp vdr vdr sg13_lv_pmos w=2u l=10u

* SOURCE AND MATCH
* 50 ohm antenna without carrier
rsrc src 0 50
xmatch src rf_in wur_lmatch cpad={c_node-40f}

* MACRO IN HOLD
* bias on, both resets released, code 0, comparator idle as the amplifier's load; rst2_n is
* taken low for the second estimate
vrst2 rst2_n 0 {vdd}
xana vdd 0 rf_in iref vdd vdd rst2_n 0 0 0 0 0 0 dout wur_analog
cload dout 0 5f

* GAIN PROBE
* a differential AC current into the detector outputs; gains are ratios of node voltages,
* so the probe's level and the detector's output resistance drop out, and it carries no DC
iprobe_p 0 xana.det_p dc 0 ac 1
iprobe_n 0 xana.det_n dc 0 ac 1 180

* CIN2 SENSE
* the differential voltage across the two Cin2, read by noiseless controlled sources that load nothing
esense_p cin2_half 0 xana.xamp.out1p xana.xamp.fg2p 1
esense_n cin2_diff cin2_half xana.xamp.fg2n xana.xamp.out1n 1

* CAPACITANCE COPY
* An unpowered copy of the amplifier, with its stage-2 floating gate driven and its stage-1 output
* held at 0 V through sense sources, gives the capacitances that the kit's models give as drawn.
* Its devices are off, so their gate capacitance is a little below that in operation.
xcopy 0 0 0 0 0 0 0 0 0 0 0 0 0 copy_p copy_n wur_fgamp
vcfg2 cfg_drive 0 dc 0 ac 1
vcin2 xcopy.out1p 0 dc 0
vcdrive cfg_drive xcopy.fg2p dc 0

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xana.xamp.st1 xana.xamp.st2 xana.xamp.str1 xana.xamp.str2 vdd 0 wur_fgamp_wells
xwells_copy xcopy.st1 xcopy.st2 xcopy.str1 xcopy.str2 0 0 wur_fgamp_wells

* DC PATHS
* the reset switches are open, so 1e9 H from each output to its floating gate holds the reset
* operating point; the inductors are noiseless and above 1 Tohm from 1 kHz up
lh1p xana.xamp.out1p xana.xamp.fg1p 1e9
lh1n xana.xamp.out1n xana.xamp.fg1n 1e9
lh2p xana.amp_p xana.xamp.fg2p 1e9
lh2n xana.amp_n xana.xamp.fg2n 1e9

* QUIET GATE RESISTORS
* The gate resistors' share is the difference of two .noise runs, the second with each detector gate
* joined to the bias input by a noiseless 1 ohm for AC only, which takes up the resistor's noise
* current and leaves the operating point alone. The gates follow ib_det through the resistors up to
* their 11 MHz corner anyway, so the other sources reach the amplifier as before, and no device
* inside the detector is named.
rquiet_s xana.xdet.gs xana.ib_det 1t ac=1t noisy=0
rquiet_r xana.xdet.gr xana.ib_det 1t ac=1t noisy=0

.control
set wr_singlescale
set wr_vecnames

* GAINS
ac dec 20 1k 100meg
let gain_amp = mag(v(xana.amp_p) - v(xana.amp_n))/mag(v(xana.det_p) - v(xana.det_n))
let gain_stage1 = mag(v(xana.xamp.out1p) - v(xana.xamp.out1n))/mag(v(xana.det_p) - v(xana.det_n))
wrdata noise_gain.dat gain_amp gain_stage1

* BAND NOISE AT THE STAGE-2 OUTPUT
noise v(xana.amp_p, xana.amp_n) iprobe_p dec 20 1k 100meg
alter rquiet_s ac=1
alter rquiet_r ac=1
noise v(xana.amp_p, xana.amp_n) iprobe_p dec 20 1k 100meg
setplot noise1
let out_total = onoise_spectrum
let out_quiet = noise3.onoise_spectrum
wrdata noise_band.dat out_total out_quiet

* STAGE-1 OUTPUT, FROZEN AT RST2
* Stage 2 stores the voltage across Cin2 when rst2 opens, so that voltage is taken with stage 2 in
* reset and stage 1 in hold. Out1 noise above the stage-2 reset loop's band moves fg2 with it and is
* not stored, and the reset devices' own noise comes in here as well as in the kT/C term.
alter vrst2 dc = 0
alter rquiet_s ac=1t
alter rquiet_r ac=1t
noise v(cin2_diff) iprobe_p dec 20 1k 100meg
alter rquiet_s ac=1
alter rquiet_r ac=1
noise v(cin2_diff) iprobe_p dec 20 1k 100meg
setplot noise5
let out_total = onoise_spectrum
let out_quiet = noise7.onoise_spectrum
wrdata noise_frozen.dat out_total out_quiet

* STAGE-2 FLOATING GATE
* Cin2 and the gate's whole capacitance, from the unpowered copy's currents at 1 MHz
setplot ac1
let c_in2_vec = mag(i(vcin2))/(2*pi*frequency)
let c_fg2_vec = mag(i(vcfg2))/(2*pi*frequency)
meas ac c_in2 find c_in2_vec at=1meg
meas ac c_fg2 find c_fg2_vec at=1meg
let temp_c = @rsrc[temp]
echo "temp_c = $&temp_c" > noise_scalars.txt
echo "c_in2 = $&c_in2" >> noise_scalars.txt
echo "c_fg2 = $&c_fg2" >> noise_scalars.txt
.endc

.end
