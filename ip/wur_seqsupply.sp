.subckt wur_seqsupply vdd vss en vdd_seq en_seq

* ENABLE INVERTER
* always on, so both pull-downs are minimum length: the kit's NMOS leaks least at l=0.13u,
* and the stack of two cuts it further at fast
xpen enb en vdd vdd sg13_lv_pmos w=0.3u l=1u
xnen1 enb en stack vss sg13_lv_nmos w=0.3u l=0.13u
xnen2 stack en vss vss sg13_lv_nmos w=0.3u l=0.13u

* HEADER
* about 1.7 kohm at slow; the decoupling carries the clock-edge peaks, and l=0.5u keeps the
* off current near 0.3 nA/um at fast
xhead vdd_seq enb vdd vdd sg13_lv_pmos w=4u l=0.5u
xdecap vdd_seq vss cap_cmim w=30u l=30u      ; 1.35 pF

* RAIL DISCHARGE
* on only while en is low, because a rail left to its own leakage holds the sequencer's
* outputs at mid-rail into the always-on blocks for tens of microseconds. It is weak on
* purpose: the rail must outlast the reset, which takes about 15 ns at slow, so that every
* flop is cleared and drives its output to 0 V before the rail goes. A minimum device
* emptied the rail first at slow and left a set output floating near 170 mV.
* In power-down it carries only the header's off current.
xdis vdd_seq enb vss vss sg13_lv_nmos w=0.15u l=2u

* RESET DELAY
* en_seq follows en up only after the rail has charged the RC (50 ns time constant), and
* falls within nanoseconds of en, because the NMOS discharges the capacitor directly.
* The flops are reset before the rail falls, and every output resets low, so each output
* into the always-on blocks goes to 0 V and stays there while the rail is discharged.
xpdel charge enb vdd_seq vdd_seq sg13_lv_pmos w=0.3u l=0.13u
xrdel charge delayed vss rppd w=0.5u l=192u b=0     ; 100 kohm
xcdel delayed vss cap_cmim w=18u l=18u               ; 0.5 pF
xndel delayed enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* RESET BUFFER
xpsh delayed_b delayed vdd_seq vdd_seq sg13_lv_pmos w=0.3u l=0.13u
xnsh delayed_b delayed vss vss sg13_lv_nmos w=0.3u l=0.13u
xpout en_seq delayed_b vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u
xnout en_seq delayed_b vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends wur_seqsupply
