* SEQUENCER
* the d_cosim view on vdd with its reset from en; the chain wakes the supply switch
xseq vdd 0 clk en code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cosim

* ANTENNA
rrf rf_in 0 50
cload dout 0 5f

* TEST INPUT
* Charge enters each first floating gate through a bench-only plate of about 1/100 of Cin, so
* the detector drives the amplifier directly. vtrip (moved by the trip search) and vstep (a
* fixed step) drive the signal side's plate, and the replica side's plate rests at 0 V behind an
* equal network. 1 kohm into 10 pF gives both plates 10 ns edges.
vtrip trip_set 0 dc 0
vstep step_set trip_set pwl(0 0 {tstep} 0 {tstep+10n} {vstep})
rinj_p step_set inj_p 1k
cinj_p inj_p 0 10p
rinj_n 0 inj_n 1k
cinj_n inj_n 0 10p
xinj_p xana.xamp.fg1p inj_p cap_cmim w=3.65u l=3.65u
xinj_n xana.xamp.fg1n inj_n cap_cmim w=3.65u l=3.65u

* CIN REFERENCE
* unconnected, drawn as Cin is in wur_fgstage1 (36.47 um square), read for the plate ratio
xcin_ref cin_ref 0 cap_cmim w=36.47u l=36.47u
rcin_ref cin_ref 0 1k
