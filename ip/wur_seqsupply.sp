.subckt wur_seqsupply vdd vss en vdd_seq en_seq

* ENABLE INVERTER
* always on, so both pull-downs are minimum length, where the kit's NMOS leaks least
xpen enb en vdd vdd sg13_lv_pmos w=0.3u l=1u
xnen1 enb en stack vss sg13_lv_nmos w=0.3u l=0.13u
xnen2 stack en vss vss sg13_lv_nmos w=0.3u l=0.13u

* HEADER
xhead vdd_seq enb vdd vdd sg13_lv_pmos w=4u l=0.5u   ; about 1.7 kohm at slow, 0.3 nA/um off at fast
xdecap vdd_seq vss cap_cmim w=30u l=30u              ; 1.35 pF for the clock-edge peaks

* RAIL DISCHARGE
* On only while en is low, because a rail left to its own leakage holds the sequencer's outputs
* at mid-rail into the always-on blocks. It is weak on purpose: the rail must outlast the reset
* (about 15 ns at slow), so that every flop drives its output to 0 V before the rail goes.
xdis vdd_seq enb vss vss sg13_lv_nmos w=0.15u l=2u

* RESET DELAY
* en_seq follows en up after the RC and falls within nanoseconds of it, so the flops are reset
* before the rail falls.
xpdel charge enb vdd_seq vdd_seq sg13_lv_pmos w=0.3u l=0.13u
xrdel charge delayed vss rppd w=0.5u l=192u b=0     ; 100 kohm
xcdel delayed vss cap_cmim w=18u l=18u               ; 0.5 pF, 50 ns
xndel delayed enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* RESET BUFFER
xpsh delayed_b delayed vdd_seq vdd_seq sg13_lv_pmos w=0.3u l=0.13u
xnsh delayed_b delayed vss vss sg13_lv_nmos w=0.3u l=0.13u
xpout en_seq delayed_b vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u
xnout en_seq delayed_b vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends wur_seqsupply
