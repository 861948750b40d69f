.subckt wur_trim vdd vss fg_sig fg_ref ib_trim trim0 trim1 trim2 trim3

* STEP LEVEL
xrstep ib_trim vss vss rppd w=0.5u l=23.8u b=3  ; 50 kohm, 1 uA gives the 50 mV step
xcdec ib_trim vss cap_cmim w=18.2u l=18.2u      ; 0.5 pF, holds the step while 120 fF of plates switch

* CODE INPUTS
xi0 t0b trim0 vdd vss wur_inv
xi1 t1b trim1 vdd vss wur_inv
xi2 t2b trim2 vdd vss wur_inv
xi3 t3b trim3 vdd vss wur_inv
xj0 t0 t0b vdd vss wur_inv
xj1 t1 t1b vdd vss wur_inv
xj2 t2 t2b vdd vss wur_inv
xj3 t3 t3b vdd vss wur_inv

* REFERENCE SIDE, SWITCHED
xsr0 pr0 t0 t0b ib_trim vss wur_trim_switch
xsr1 pr1 t1 t1b ib_trim vss wur_trim_switch
xsr2 pr2 t2 t2b ib_trim vss wur_trim_switch
xsr3 pr3 t3 t3b ib_trim vss wur_trim_switch

* SIGNAL SIDE, HELD AT VSS
* equal switches, so that both gates see the same plates and junctions
xss0 ps0 vss vdd ib_trim vss wur_trim_switch
xss1 ps1 vss vdd ib_trim vss wur_trim_switch
xss2 ps2 vss vdd ib_trim vss wur_trim_switch
xss3 ps3 vss vdd ib_trim vss wur_trim_switch

* UNIT CAPACITORS
* 7.6 fF units, 6% under 8 fF because the array wiring adds about 6% onto each gate
xcr0a fg_ref pr0 cap_cmim w=2.2u l=2.2u
xcr1a fg_ref pr1 cap_cmim w=2.2u l=2.2u
xcr1b fg_ref pr1 cap_cmim w=2.2u l=2.2u
xcr2a fg_ref pr2 cap_cmim w=2.2u l=2.2u
xcr2b fg_ref pr2 cap_cmim w=2.2u l=2.2u
xcr2c fg_ref pr2 cap_cmim w=2.2u l=2.2u
xcr2d fg_ref pr2 cap_cmim w=2.2u l=2.2u
xcr3a fg_ref pr3 cap_cmim w=2.2u l=2.2u
xcr3b fg_ref pr3 cap_cmim w=2.2u l=2.2u
xcr3c fg_ref pr3 cap_cmim w=2.2u l=2.2u
xcr3d fg_ref pr3 cap_cmim w=2.2u l=2.2u
xcr3e fg_ref pr3 cap_cmim w=2.2u l=2.2u
xcr3f fg_ref pr3 cap_cmim w=2.2u l=2.2u
xcr3g fg_ref pr3 cap_cmim w=2.2u l=2.2u
xcr3h fg_ref pr3 cap_cmim w=2.2u l=2.2u

xcs0a fg_sig ps0 cap_cmim w=2.2u l=2.2u
xcs1a fg_sig ps1 cap_cmim w=2.2u l=2.2u
xcs1b fg_sig ps1 cap_cmim w=2.2u l=2.2u
xcs2a fg_sig ps2 cap_cmim w=2.2u l=2.2u
xcs2b fg_sig ps2 cap_cmim w=2.2u l=2.2u
xcs2c fg_sig ps2 cap_cmim w=2.2u l=2.2u
xcs2d fg_sig ps2 cap_cmim w=2.2u l=2.2u
xcs3a fg_sig ps3 cap_cmim w=2.2u l=2.2u
xcs3b fg_sig ps3 cap_cmim w=2.2u l=2.2u
xcs3c fg_sig ps3 cap_cmim w=2.2u l=2.2u
xcs3d fg_sig ps3 cap_cmim w=2.2u l=2.2u
xcs3e fg_sig ps3 cap_cmim w=2.2u l=2.2u
xcs3f fg_sig ps3 cap_cmim w=2.2u l=2.2u
xcs3g fg_sig ps3 cap_cmim w=2.2u l=2.2u
xcs3h fg_sig ps3 cap_cmim w=2.2u l=2.2u

.ends wur_trim

.subckt wur_trim_switch plate sel selb step vss
xmh plate sel step vss sg13_lv_nmos w=0.3u l=0.13u
xml plate selb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends wur_trim_switch
