.subckt wur_bias vdd vss iref bias_en ib_det ib_trim ib_amp

* CONTROL
xi1 enb bias_en vdd vss wur_bias_inv
xi2 en enb vdd vss wur_bias_inv

* REFERENCE INPUT
* the pass gate opens in power-down, so the pin takes no current once the diode gate is pulled low;
* the PMOS carries it at slow, where the NMOS has only 0.45 V of gate drive above the diode
xswn iref en nd vss sg13_lv_nmos w=0.3u l=0.13u
xswp iref enb nd vdd sg13_lv_pmos w=2u l=0.3u     ; short devices: a 1u/1u NMOS leaks 12 nA at fast, this pair 1.4 nA
xmd nd nd vss vss sg13_lv_nmos w=1u l=30u        ; reference diode, about 0.6 V at every corner

* NMOS MIRRORS
* 1u/30u runs in moderate inversion: a 2u/8u mirror in weak inversion gains 8% from 0.35 V to 0.72 V
* of drain voltage, this one under 1%, and its diode voltage matches the outputs' drains
xmamp ib_amp nd vss vss sg13_lv_nmos w=1u l=30u  ; sinks 1 uA from the amplifier's PMOS diode
xmpd pg nd vss vss sg13_lv_nmos w=1u l=30u       ; feeds the PMOS diode

* PMOS MIRRORS
* wide, so that pg stays near 0.47 V at slow and xmpd stays saturated
xmpg pg pg vdd vdd sg13_lv_pmos w=4u l=8u
xmdet ib_det pg vdd vdd sg13_lv_pmos w=4u l=8u   ; sources 1 uA into the detector's vgb stack
xmtrim ib_trim pg vdd vdd sg13_lv_pmos w=4u l=8u ; sources 1 uA into the trim resistor

* POWER-DOWN
xon1 nd enb ndo vss sg13_lv_nmos w=0.3u l=0.13u
xon2 ndo enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xop1 pg en pgo vdd sg13_lv_pmos w=0.3u l=0.13u
xop2 pgo en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends wur_bias

.subckt wur_bias_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends wur_bias_inv
