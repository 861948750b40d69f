.subckt wur_fgamp vdd vss det_p det_n ib_amp ib_trim bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 amp_p amp_n

* BIAS AND CONTROL
xbias vdd vss ib_amp bias_en rst1_n rst2_n en r1 r1b r2 r2b enb st1 str1 st2 str2 wur_fgbias

* STAGES
* the feedback plates (fbp, fbn) close on the outputs here; the stability bench breaks them
xs1 vdd vss det_p det_n fg1p fg1n out1p out1n out1p out1n st1 str1 vcl1 en enb r1 r1b wur_fgstage1
xs2 vdd vss out1p out1n fg2p fg2n amp_p amp_n amp_p amp_n st2 str2 vcl2 en enb r2 r2b wur_fgstage2

* THRESHOLD
* the replica side (fg1n) takes the step, so code 8 asks det_p to exceed det_n by 1.6 mV
xtrim vdd vss fg1p fg1n ib_trim trim0 trim1 trim2 trim3 wur_trim

.ends wur_fgamp

* STAGE 1
* Stage 1 carries most of the band noise and of the noise frozen at rst2, so it runs 1.75 uA an
* inverter. Cf is 0.143 pF in the kit against Cin's 2 pF. The PMOS is 1 um long, which halves the
* thin oxide on each floating gate and with it the gate current whose imbalance is the drift.
.subckt wur_fgstage1 vdd vss inp inn fgp fgn fbp fbn outp outn st str vcl en enb rst rstb
x1 vdd vss inp inn fgp fgn fbp fbn outp outn st str vcl en enb rst rstb wur_fgstage
+ wbot=5.4u wp=11.2u wn=3.2u wbotr=0.77u wpr=3.2u wnr=0.91u lpmos=1u lnmos=2u
+ cin=36.47u cf=9.7u csw=0.3u
.ends wur_fgstage1

* STAGE 2
* 0.5 uA an inverter. Cin2 of 1.2 pF loads stage 1 for less noise bandwidth and less kT/C, and
* Cf2 keeps the area ratio of 12.9.
.subckt wur_fgstage2 vdd vss inp inn fgp fgn fbp fbn outp outn st str vcl en enb rst rstb
x1 vdd vss inp inn fgp fgn fbp fbn outp outn st str vcl en enb rst rstb wur_fgstage
+ wbot=2u wp=4u wn=1u wbotr=1u wpr=4u wnr=1u
+ cin=28u cf=7.8u csw=0.3u
.ends wur_fgstage2

.subckt wur_fgbias vdd vss ib_amp bias_en rst1_n rst2_n en r1 r1b r2 r2b enb st1 str1 st2 str2

* CONTROL
* the resets arrive active low, so they rest at 0 V while the sequencer is unpowered or reset
xib enb bias_en vdd vss wur_inv
xie en enb vdd vss wur_inv
xir1 r1 rst1_n vdd vss wur_inv
xjr1 r1b r1 vdd vss wur_inv
xir2 r2 rst2_n vdd vss wur_inv
xjr2 r2b r2 vdd vss wur_inv

* DIODE
* ib_amp pulls 1 uA out of two units, 0.5 uA a unit
xpd1 ib_amp ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xpd2 ib_amp ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xpoff1 ib_amp en pbo vdd sg13_lv_pmos w=0.3u l=0.13u     ; power-down pull-up, two in series
xpoff2 pbo en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* STAGE 1 TOP
* seven units, 3.5 uA for both inverters; l=4u for output resistance
xt1a st1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xt1b st1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xt1c st1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xt1d st1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xt1e st1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xt1f st1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xt1g st1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u

* STAGE 2 TOP
xt2a st2 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xt2b st2 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u

* CLAMP REPLICA TOPS
xtr1 str1 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u
xtr2 str2 ib_amp vdd vdd sg13_lv_pmos w=2u l=4u

.ends wur_fgbias

.subckt wur_fgstage vdd vss inp inn fgp fgn fbp fbn outp outn st str vcl en enb rst rstb
+ wbot=5.4u wp=11.2u wn=3.2u wbotr=0.77u wpr=3.2u wnr=0.91u lpmos=2u lnmos=2u
+ cin=36.47u cf=9.7u csw=0.5u

* BOTTOM STARVE DEVICE
* in triode on en, which sets the output common mode; st and sb are virtual grounds for the
* differential signal
xbot sb en vss vss sg13_lv_nmos w={wbot} l=0.5u

* INVERTERS
* The NMOS keep 2 um for an inverter gain of 45 to 63 over the corners. The PMOS bulk is on st,
* which lowers their gate-source voltage and halves the tunnelling current out of the floating gates.
xpp outp fgp st st sg13_lv_pmos w={wp} l={lpmos}
xnp outp fgp sb vss sg13_lv_nmos w={wn} l={lnmos}
xpn outn fgn st st sg13_lv_pmos w={wp} l={lpmos}
xnn outn fgn sb vss sg13_lv_nmos w={wn} l={lnmos}

* CLAMP LEVEL
* A slice of the stage at its current density on one top unit, so vcl sits near the stored gate
* voltage and the gate-side switch has little drain-source voltage in hold. The narrow devices
* of the stage-1 slice hold vcl1 3.6 to 16.5 mV above its gate (amplifier bench, extracted core,
* fast to slow).
xbotr sbr en vss vss sg13_lv_nmos w={wbotr} l=0.5u
xppr vcl vcl str str sg13_lv_pmos w={wpr} l={lpmos}
xnpr vcl vcl sbr vss sg13_lv_nmos w={wnr} l={lnmos}

* COUPLING CAPACITORS
* floating gates on the top plates
xcinp fgp inp cap_cmim w={cin} l={cin}
xcinn fgn inn cap_cmim w={cin} l={cin}
xcfp fgp fbp cap_cmim w={cf} l={cf}
xcfn fgn fbn cap_cmim w={cf} l={cf}

* T RESET SWITCHES
xs1p fgp rst midp vss sg13_lv_nmos w={csw} l=0.13u
xs2p midp rst outp vss sg13_lv_nmos w={csw} l=0.13u
xs3p midp rstb vcl vss sg13_lv_nmos w=0.15u l=0.13u
xs1n fgn rst midn vss sg13_lv_nmos w={csw} l=0.13u
xs2n midn rst outn vss sg13_lv_nmos w={csw} l=0.13u
xs3n midn rstb vcl vss sg13_lv_nmos w=0.15u l=0.13u

* POWER-DOWN CLAMPS
* Unpowered, the outputs, the bottom starve nodes and the clamp level have no DC path, and through
* the closed resets neither have the floating gates. Without these ngspice's operating point
* also fails at slow.
xoffp outp enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffn outn enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffb sb enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffbr sbr enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xoffcl vcl enb vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends wur_fgstage
