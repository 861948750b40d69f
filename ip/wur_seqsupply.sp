.subckt wur_seqsupply vdd vss en vdd_seq en_seq

* ENABLE INVERTER
* always on, so both pull-downs are minimum length, where the kit's NMOS leaks least
xpen enb en vdd vdd sg13_lv_pmos w=0.3u l=1u
xnen1 enb en stack vss sg13_lv_nmos w=0.3u l=0.13u
xnen2 stack en vss vss sg13_lv_nmos w=0.3u l=0.13u

* HEADER
xhead vdd_seq enb vdd vdd sg13_lv_pmos w=8u l=0.5u   ; rail at 90% in 130 ns at slow, 0.3 nA/um off at fast

* DECOUPLING
* The logic draws up to 2.3 pC within 5 ns of a clock edge, far faster than the header can
* follow, so this capacitance alone holds the dip to 50 mV. Thick-oxide NMOS in inversion,
* because the thin-oxide devices leak 0.4 to 4 nA/um2 through the gate at fast. The MIM is
* placed over the MOS array. The array is 100 units with m, because one instance of the whole
* width lost two thirds of its capacitance above 100 MHz in the model.
xdecap_mos vss vdd_seq vss vss sg13_hv_nmos w=40u l=2u ng=2 m=100   ; 33 pF, 4.2 fF/um2
xdecap_mim vdd_seq vss cap_cmim w=89u l=89u                          ; 12 pF over the same area

* RAIL DISCHARGE
* On only while en is low, because a rail left to its own leakage holds the sequencer's outputs
* at mid-rail into the always-on blocks. The decoupling slows the fall to under 2 mV/ns, so the
* reset (about 15 ns at slow) finishes well before the rail goes.
xdis vdd_seq enb vss vss sg13_lv_nmos w=0.6u l=0.5u   ; rail below 0.1 mV 1 us after en falls at fast

* RESET DELAY
* en_seq follows en up after the RC and falls within nanoseconds of it, so the flops are reset
* before the rail falls. The RC charges from the rail itself and must outlast the rail's rise.
xpdel charge enb vdd_seq vdd_seq sg13_lv_pmos w=0.3u l=0.13u
xrdel charge delayed vss rppd w=0.5u l=192u b=0     ; 100 kohm
xcdel delayed vss cap_cmim w=36u l=36u               ; 2 pF, 200 ns
xndel delayed enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* RESET BUFFER
xpsh delayed_b delayed vdd_seq vdd_seq sg13_lv_pmos w=0.3u l=0.13u
xnsh delayed_b delayed vss vss sg13_lv_nmos w=0.3u l=0.13u
xpout en_seq delayed_b vdd_seq vdd_seq sg13_lv_pmos w=1u l=0.13u
xnout en_seq delayed_b vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends wur_seqsupply
