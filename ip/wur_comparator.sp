.subckt wur_comparator vdd vss inp inn clk comp_en dout

* INPUT GATES
xen1p enable_b comp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xen1n enable_b comp_en vss vss sg13_lv_nmos w=0.15u l=0.13u
xen2p enable enable_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xen2n enable enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* clock input inverter with an enable foot (a NAND), so nothing inside toggles while comp_en is low
xckp1 reset clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xckp2 reset enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xckn1 reset clk foot_ck vss sg13_lv_nmos w=0.5u l=0.13u
xckn2 foot_ck enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xevp eval reset vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xevn eval reset vss vss sg13_lv_nmos w=1u l=0.13u

* PREAMPLIFIER
* The pair charges its drains from vss and stays saturated up to about 0.5 V even at a 0.12 V
* common mode, where a single StrongARM stack has no headroom. No current flows after a decision.
xtail tail reset vdd vdd sg13_lv_pmos w=0.15u l=1u           ; weak, keeps the pair near weak inversion
xinp drain_p inp tail vdd sg13_lv_pmos w=2u l=1u            ; 2 um2 each, 2.2 mV pair sigma
xinn drain_n inn tail vdd sg13_lv_pmos w=2u l=1u
xrdp drain_p reset vss vss sg13_lv_nmos w=0.15u l=0.13u
xrdn drain_n reset vss vss sg13_lv_nmos w=0.15u l=0.13u

* KICKBACK CANCELLATION
* A copy of each pair device, source and drain on cancel, forms its channel as the pair's goes and
* the other way round. Cancel falls through a long device because the pair's channel builds up
* only as the weak tail charges.
xcnp cancel eval vdd vdd sg13_lv_pmos w=0.7u l=0.13u      ; timed against the drain reset
xcnn cancel eval cancel_foot vss sg13_lv_nmos w=0.15u l=8u
xcns cancel_foot enable vss vss sg13_lv_nmos w=0.3u l=0.13u      ; stacked, cuts the leakage while disabled
xcanp cancel inp cancel vdd sg13_lv_pmos w=2u l=1u
xcann cancel inn cancel vdd sg13_lv_pmos w=2u l=1u

* LATCH
* The preamplifier's drains pass the latch threshold while the pair is still saturated, so the
* latch offset is divided by the preamplifier gain. inp > inn gives low_n low.
xfoot foot eval vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p mid_p drain_p foot vss sg13_lv_nmos w=2u l=1u        ; 3.9 mV pair sigma before the preamplifier gain
xi2n mid_n drain_n foot vss sg13_lv_nmos w=2u l=1u
xlnp low_p low_n mid_p vss sg13_lv_nmos w=0.5u l=0.5u     ; cross-coupled pair
xlnn low_n low_p mid_n vss sg13_lv_nmos w=0.5u l=0.5u
xlpp low_p low_n vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xlpn low_n low_p vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xplp low_p eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u      ; precharge
xpln low_n eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpmp mid_p eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpmn mid_n eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* SR LATCH
* the inverters have a low threshold, so the common dip of both sides does not reach them
xsp set low_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xsn set low_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp clear low_p vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xrn clear low_p vss vss sg13_lv_nmos w=0.3u l=0.13u

* state = NOR(clear, state_b, enable_b), state_b = NOR(set, state)
xqp1 state clear qmid1 vdd sg13_lv_pmos w=0.6u l=0.2u
xqp2 qmid1 state_b qmid2 vdd sg13_lv_pmos w=0.6u l=0.2u
xqp3 qmid2 enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xqn1 state clear vss vss sg13_lv_nmos w=0.15u l=0.13u
xqn2 state state_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xqn3 state enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xbp1 state_b set bmid vdd sg13_lv_pmos w=0.45u l=0.2u
xbp2 bmid state vdd vdd sg13_lv_pmos w=0.45u l=0.2u
xbn1 state_b set vss vss sg13_lv_nmos w=0.15u l=0.13u
xbn2 state_b state vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT
xop dout state_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u        ; l=0.2u on every PMOS that is off while disabled, for leakage
xon dout state_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE ESTIMATES
cwlp low_p vss 1f
cwln low_n vss 1f
cwdo dout vss 2f

.ends wur_comparator
