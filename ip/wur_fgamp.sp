.subckt wur_fgamp vdd vss det_p det_n ib_amp ib_trim bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 amp_p amp_n

* BIAS AND CONTROL
xbias vdd vss ib_amp bias_en rst1_n rst2_n en r1 r1b r2 r2b enb wur_fgbias

* STAGES
* the feedback plates (fbp, fbn) close on the outputs here; the stability bench breaks them
xs1 vdd vss det_p det_n fg1p fg1n out1p out1n out1p out1n ib_amp en enb r1 r1b wur_fgstage1
xs2 vdd vss out1p out1n fg2p fg2n amp_p amp_n amp_p amp_n ib_amp en enb r2 r2b wur_fgstage2

* THRESHOLD
* the replica side (fg1n) takes the step, so code 8 asks det_p to exceed det_n by 1.6 mV
xtrim vdd vss fg1p fg1n ib_trim trim0 trim1 trim2 trim3 wur_trim

.ends wur_fgamp

* stage 1: 2 uA an inverter, Cin/Cf = 2 pF / 0.145 pF, sized with the inverter gain for a total near 100;
* the current is set by noise, since stage 1 gives most of the band noise and the noise frozen at rst2
.subckt wur_fgstage1 vdd vss inp inn fgp fgn fbp fbn outp outn pb en enb rst rstb
x1 vdd vss inp inn fgp fgn fbp fbn outp outn pb en enb rst rstb wur_fgstage
+ wtop=16u wbot=5.4u wp=11.2u wn=3.2u wtopr=1u wbotr=0.4u wpr=1.4u wnr=0.4u
+ cin=36.47u cf=9.7u csw=0.5u
.ends wur_fgstage1

* stage 2: 0.5 uA an inverter, Cin/Cf = 1 pF / 80 fF; the larger Cin2 lowers its kT/C
.subckt wur_fgstage2 vdd vss inp inn fgp fgn fbp fbn outp outn pb en enb rst rstb
x1 vdd vss inp inn fgp fgn fbp fbn outp outn pb en enb rst rstb wur_fgstage
+ wtop=4u wbot=2u wp=4u wn=1u wtopr=1u wbotr=0.5u wpr=2u wnr=0.5u
+ cin=26u cf=7.25u csw=0.3u
.ends wur_fgstage2

* control inverters and the local PMOS diode fed by ib_amp
* The resets arrive active low, so they rest at 0 V while the sequencer is unpowered or reset
* and the switches are then closed.
.subckt wur_fgbias vdd vss ib_amp bias_en rst1_n rst2_n en r1 r1b r2 r2b enb
xib enb bias_en vdd vss wur_fg_inv
xie en enb vdd vss wur_fg_inv
xir1 r1 rst1_n vdd vss wur_fg_inv
xjr1 r1b r1 vdd vss wur_fg_inv
xir2 r2 rst2_n vdd vss wur_fg_inv
xjr2 r2b r2 vdd vss wur_fg_inv

* LOCAL BIAS
* ib_amp pulls 1 uA out of the diode, 0.25 uA a unit of 1u/4u
xpd1 ib_amp ib_amp vdd vdd sg13_lv_pmos w=1u l=4u
xpd2 ib_amp ib_amp vdd vdd sg13_lv_pmos w=1u l=4u
xpd3 ib_amp ib_amp vdd vdd sg13_lv_pmos w=1u l=4u
xpd4 ib_amp ib_amp vdd vdd sg13_lv_pmos w=1u l=4u
xpoff1 ib_amp en pbo vdd sg13_lv_pmos w=0.3u l=0.13u     ; power-down pull-up, two devices in series
xpoff2 pbo en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends wur_fgbias

* one differential stage: two inverters on a shared top current source and a shared bottom device
.subckt wur_fgstage vdd vss inp inn fgp fgn fbp fbn outp outn pb en enb rst rstb
+ wtop=6u wbot=2u wp=4.2u wn=1.2u wtopr=1u wbotr=0.4u wpr=1.4u wnr=0.4u cin=36.47u cf=9.7u csw=0.5u

* STARVE DEVICES
* top is the current source (l=4u for output resistance), bottom is a triode device, gate on en,
* which defines the common mode; both nodes are virtual grounds for the differential signal
xtop st pb vdd vdd sg13_lv_pmos w={wtop} l=4u
xbot sb en vss vss sg13_lv_nmos w={wbot} l=0.5u

* INVERTERS
* l=2u gives an inverter gain of 45 to 60 over the corners (l=1u gave 37 at fast and 85 C)
xpp outp fgp st vdd sg13_lv_pmos w={wp} l=2u
xnp outp fgp sb vss sg13_lv_nmos w={wn} l=2u
xpn outn fgn st vdd sg13_lv_pmos w={wp} l=2u
xnn outn fgn sb vss sg13_lv_nmos w={wn} l=2u

* CLAMP LEVEL
* self-biased replica at the inverters' current density gives the reset level for the T-switch middles
xtopr str pb vdd vdd sg13_lv_pmos w={wtopr} l=4u
xbotr sbr en vss vss sg13_lv_nmos w={wbotr} l=0.5u
xppr vcl vcl str vdd sg13_lv_pmos w={wpr} l=2u
xnpr vcl vcl sbr vss sg13_lv_nmos w={wnr} l=2u

* COUPLING CAPACITORS
* floating gates on the top plates
xcinp fgp inp cap_cmim w={cin} l={cin}
xcinn fgn inn cap_cmim w={cin} l={cin}
xcfp fgp fbp cap_cmim w={cf} l={cf}
xcfn fgn fbn cap_cmim w={cf} l={cf}

* T RESET SWITCHES
* gate to middle to output; in hold the middle is clamped to the reset level, so the switch
* on the floating gate sees almost no drain-source voltage and leaks little
xs1p fgp rst midp vss sg13_lv_nmos w={csw} l=0.13u
xs2p midp rst outp vss sg13_lv_nmos w={csw} l=0.13u
xs3p midp rstb vcl vss sg13_lv_nmos w=0.15u l=0.13u
xs1n fgn rst midn vss sg13_lv_nmos w={csw} l=0.13u
xs2n midn rst outn vss sg13_lv_nmos w={csw} l=0.13u
xs3n midn rstb vcl vss sg13_lv_nmos w=0.15u l=0.13u

* POWER-DOWN CLAMPS
* unpowered, the outputs, the bottom starve nodes and the clamp level would have no DC path,
* and through the closed resets neither would the floating gates; that also stops ngspice's
* operating point at slow
xoffp outp enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffn outn enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffb sb enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffbr sbr enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffcl vcl enb vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends wur_fgstage

.subckt wur_fg_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends wur_fg_inv
