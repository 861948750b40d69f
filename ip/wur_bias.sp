.subckt wur_bias vdd vss iref bias_en ib_det ib_trim ib_amp

* CONTROL
xi1 enb bias_en vdd vss wur_inv
xi2 en enb vdd vss wur_inv

* REFERENCE INPUT
* The pass gate opens in power-down, so the pin takes no current once the diode gate is pulled
* low. The PMOS carries the current at slow, where the NMOS has only 0.45 V of gate drive.
xswn iref en nd vss sg13_lv_nmos w=0.3u l=0.13u
xswp iref enb nd vdd sg13_lv_pmos w=2u l=0.3u     ; short pair leaks 1.4 nA at fast, a 1u/1u NMOS 12 nA
xmd nd nd vss vss sg13_lv_nmos w=1u l=30u        ; about 0.6 V at every corner

* NMOS MIRRORS
* 1u/30u in moderate inversion gains under 1% from 0.35 V to 0.72 V of drain voltage
xmamp ib_amp nd vss vss sg13_lv_nmos w=1u l=30u  ; 1 uA from the amplifier's PMOS diode
xmpd pg nd vss vss sg13_lv_nmos w=1u l=30u

* PMOS MIRRORS
* wide, so that pg stays near 0.47 V at slow and xmpd stays saturated
xmpg pg pg vdd vdd sg13_lv_pmos w=4u l=8u
xmdet ib_det pg vdd vdd sg13_lv_pmos w=4u l=8u   ; 1 uA into the detector's bias stack
xmtrim ib_trim pg vdd vdd sg13_lv_pmos w=4u l=8u ; 1 uA into the trim resistor

* POWER-DOWN
xon1 nd enb ndo vss sg13_lv_nmos w=0.3u l=0.13u
xon2 ndo enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xop1 pg en pgo vdd sg13_lv_pmos w=0.3u l=0.13u
xop2 pgo en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends wur_bias
