.subckt wur_detector vdd vss rf_in ib_det bias_en det_p det_n

* CONTROL
xi1 enb bias_en vdd vss wur_inv

* GATE BIAS
* ib_det runs a copy of the follower over a copy of the sink, so both followers carry 1 uA with
* their sources at the sink diode voltage. The stack needs no capacitor and settles with the gates.
xma ib_det ib_det vbn vss sg13_lv_nmos w=8u l=0.5u
xmb vbn vbn vss vss sg13_lv_nmos w=1u l=4u

* The resistors' corner with 0.7 pF lies far above the band, so their whole 4kTR reaches the
* amplifier. On rf_in they are a shunt that costs about a sixth of the tuned level.
xrbs ib_det gs vss rppd w=0.5u l=19u b=1          ; 20 kohm, about 19 nV/rtHz on each gate
xrbr ib_det gr vss rppd w=0.5u l=19u b=1

* COUPLING
xcbs gs rf_in cap_cmim w=21.6u l=21.6u            ; 0.7 pF keeps 96% of the carrier on the gate
xcbr gr vss cap_cmim w=21.6u l=21.6u

* FOLLOWERS
xfs dps gs det_p vss sg13_lv_nmos w=8u l=0.5u     ; weak inversion at 1 uA, square-law source
xfr dpr gr det_n vss sg13_lv_nmos w=8u l=0.5u
xks det_p vbn vss vss sg13_lv_nmos w=1u l=4u      ; strong inversion, less noise current
xkr det_n vbn vss vss sg13_lv_nmos w=1u l=4u

* POWER-DOWN
* drain switches open the followers, because 8u/0.5u leaks 180 nA at fast with no gate drive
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
cwrf rf_in vss 15f
cwgs gs vss 3f
cwgr gr vss 3f

.ends wur_detector
