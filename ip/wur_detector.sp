.subckt wur_detector vdd vss rf_in ib_det bias_en det_p det_n

* CONTROL
xi1 enb bias_en vdd vss wur_det_inv

* GATE BIAS
* ib_det runs a copy of the follower over a copy of the sink, so vgb (the ib_det node) puts both
* followers at 1 uA with their sources at the sink diode voltage; the stack is low impedance and
* needs no capacitor, so vgb settles with the gates
xma ib_det ib_det vbn vss sg13_lv_nmos w=8u l=0.5u
xmb vbn vbn vss vss sg13_lv_nmos w=1u l=4u

* Each resistor's corner with 0.7 pF lies far above the band, so its whole 4kTR reaches the
* amplifier; 20 kohm leaves about 19 nV/rtHz on each gate. The carrier sees it as a shunt on
* rf_in, which costs about a sixth of the tuned level.
xrbs ib_det gs vss rppd w=0.5u l=19u b=1          ; 20 kohm, 18 kohm at bcs
xrbr ib_det gr vss rppd w=0.5u l=19u b=1

* COUPLING
* 0.7 pF keeps 96% of the carrier on the 26 fF gate; the gates settle within a few us of
* bias_en, set by ib_det charging both plates (1 pF left 11 mV at 2 us at typ)
xcbs gs rf_in cap_cmim w=21.6u l=21.6u            ; bottom plate on the driven pad node
xcbr gr vss cap_cmim w=21.6u l=21.6u

* FOLLOWERS
* W/L of 16 keeps them in weak inversion at 1 uA, where the source rises with the carrier's square
xfs dps gs det_p vss sg13_lv_nmos w=8u l=0.5u
xfr dpr gr det_n vss sg13_lv_nmos w=8u l=0.5u
xks det_p vbn vss vss sg13_lv_nmos w=1u l=4u     ; strong inversion, for less noise current than the follower's
xkr det_n vbn vss vss sg13_lv_nmos w=1u l=4u

* POWER-DOWN
* drain switches open the followers: at fast, 8u/0.5u leaks 180 nA at zero gate-source voltage
xws dps enb vdd vdd sg13_lv_pmos w=2u l=0.3u
xwr dpr enb vdd vdd sg13_lv_pmos w=2u l=0.3u
xog1 ib_det enb vgo vss sg13_lv_nmos w=0.3u l=0.13u
xog2 vgo enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xon1 vbn enb vno vss sg13_lv_nmos w=0.3u l=0.13u
xon2 vno enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcp1 det_p enb dpo vss sg13_lv_nmos w=0.3u l=0.13u
xcp2 dpo enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcn1 det_n enb dno vss sg13_lv_nmos w=0.3u l=0.13u
xcn2 dno enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE ESTIMATES
cwrf rf_in vss 15f    ; bottom plate and wiring on rf_in
cwgs gs vss 3f
cwgr gr vss 3f

.ends wur_detector

.subckt wur_det_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends wur_det_inv
