logic rail reading against a known rail, current and register

.param vdd=1.2 fast_dip=0.03 slow_dip=0.04 i_logic=3u count_fast=3 count_end=5 wrong_place=-1
.csparam supply={vdd}

* SUPPLY AND RAIL
* 1 uA before 1.9 us, i_logic after; the rail dips at 2.5 us and at 4.5 us
vdd vdd 0 {vdd}
iload vdd 0 pwl(0 1u 1.9u 1u 1.901u {i_logic})
vrail vdd_seq 0 pwl(0 1.19 2.5u 1.19 2.502u {vdd-fast_dip} 2.51u 1.19 4.5u 1.19 4.52u {vdd-slow_dip} 4.6u 1.19)

vclk clk 0 pulse(0 {vdd} 1u 1n 1n 0.5u 1u)

* LOGIC
* the decision count changes from 0 to count_fast at 2 us and to count_end at 5 us; every odd
* place of the register holds a 1, except wrong_place after 5 us
.subckt known_logic vdd
vtaken0 correlator_taken_0 0 pwl(0 0 2u 0 2.001u {vdd*(floor(count_fast/1) - 2*floor(count_fast/2))} 5u {vdd*(floor(count_fast/1) - 2*floor(count_fast/2))} 5.001u {vdd*(floor(count_end/1) - 2*floor(count_end/2))})
vtaken1 correlator_taken_1 0 pwl(0 0 2u 0 2.001u {vdd*(floor(count_fast/2) - 2*floor(count_fast/4))} 5u {vdd*(floor(count_fast/2) - 2*floor(count_fast/4))} 5.001u {vdd*(floor(count_end/2) - 2*floor(count_end/4))})
vtaken2 correlator_taken_2 0 pwl(0 0 2u 0 2.001u {vdd*(floor(count_fast/4) - 2*floor(count_fast/8))} 5u {vdd*(floor(count_fast/4) - 2*floor(count_fast/8))} 5.001u {vdd*(floor(count_end/4) - 2*floor(count_end/8))})
vtaken3 correlator_taken_3 0 pwl(0 0 2u 0 2.001u {vdd*(floor(count_fast/8) - 2*floor(count_fast/16))} 5u {vdd*(floor(count_fast/8) - 2*floor(count_fast/16))} 5.001u {vdd*(floor(count_end/8) - 2*floor(count_end/16))})
vtaken4 correlator_taken_4 0 pwl(0 0 2u 0 2.001u {vdd*(floor(count_fast/16) - 2*floor(count_fast/32))} 5u {vdd*(floor(count_fast/16) - 2*floor(count_fast/32))} 5.001u {vdd*(floor(count_end/16) - 2*floor(count_end/32))})
vtaken5 correlator_taken_5 0 pwl(0 0 2u 0 2.001u {vdd*(floor(count_fast/32) - 2*floor(count_fast/64))} 5u {vdd*(floor(count_fast/32) - 2*floor(count_fast/64))} 5.001u {vdd*(floor(count_end/32) - 2*floor(count_end/64))})
vhistory0 correlator_history_0 0 pwl(0 0 5u 0 5.001u {(0 == wrong_place) ? vdd : 0})
vhistory1 correlator_history_1 0 pwl(0 {vdd} 5u {vdd} 5.001u {(1 == wrong_place) ? 0 : vdd})
vhistory2 correlator_history_2 0 pwl(0 0 5u 0 5.001u {(2 == wrong_place) ? vdd : 0})
vhistory3 correlator_history_3 0 pwl(0 {vdd} 5u {vdd} 5.001u {(3 == wrong_place) ? 0 : vdd})
vhistory4 correlator_history_4 0 pwl(0 0 5u 0 5.001u {(4 == wrong_place) ? vdd : 0})
vhistory5 correlator_history_5 0 pwl(0 {vdd} 5u {vdd} 5.001u {(5 == wrong_place) ? 0 : vdd})
vhistory6 correlator_history_6 0 pwl(0 0 5u 0 5.001u {(6 == wrong_place) ? vdd : 0})
vhistory7 correlator_history_7 0 pwl(0 {vdd} 5u {vdd} 5.001u {(7 == wrong_place) ? 0 : vdd})
vhistory8 correlator_history_8 0 pwl(0 0 5u 0 5.001u {(8 == wrong_place) ? vdd : 0})
vhistory9 correlator_history_9 0 pwl(0 {vdd} 5u {vdd} 5.001u {(9 == wrong_place) ? 0 : vdd})
vhistory10 correlator_history_10 0 pwl(0 0 5u 0 5.001u {(10 == wrong_place) ? vdd : 0})
vhistory11 correlator_history_11 0 pwl(0 {vdd} 5u {vdd} 5.001u {(11 == wrong_place) ? 0 : vdd})
vhistory12 correlator_history_12 0 pwl(0 0 5u 0 5.001u {(12 == wrong_place) ? vdd : 0})
vhistory13 correlator_history_13 0 pwl(0 {vdd} 5u {vdd} 5.001u {(13 == wrong_place) ? 0 : vdd})
vhistory14 correlator_history_14 0 pwl(0 0 5u 0 5.001u {(14 == wrong_place) ? vdd : 0})
vhistory15 correlator_history_15 0 pwl(0 {vdd} 5u {vdd} 5.001u {(15 == wrong_place) ? 0 : vdd})
vhistory16 correlator_history_16 0 pwl(0 0 5u 0 5.001u {(16 == wrong_place) ? vdd : 0})
vhistory17 correlator_history_17 0 pwl(0 {vdd} 5u {vdd} 5.001u {(17 == wrong_place) ? 0 : vdd})
vhistory18 correlator_history_18 0 pwl(0 0 5u 0 5.001u {(18 == wrong_place) ? vdd : 0})
vhistory19 correlator_history_19 0 pwl(0 {vdd} 5u {vdd} 5.001u {(19 == wrong_place) ? 0 : vdd})
vhistory20 correlator_history_20 0 pwl(0 0 5u 0 5.001u {(20 == wrong_place) ? vdd : 0})
vhistory21 correlator_history_21 0 pwl(0 {vdd} 5u {vdd} 5.001u {(21 == wrong_place) ? 0 : vdd})
vhistory22 correlator_history_22 0 pwl(0 0 5u 0 5.001u {(22 == wrong_place) ? vdd : 0})
vhistory23 correlator_history_23 0 pwl(0 {vdd} 5u {vdd} 5.001u {(23 == wrong_place) ? 0 : vdd})
vhistory24 correlator_history_24 0 pwl(0 0 5u 0 5.001u {(24 == wrong_place) ? vdd : 0})
vhistory25 correlator_history_25 0 pwl(0 {vdd} 5u {vdd} 5.001u {(25 == wrong_place) ? 0 : vdd})
vhistory26 correlator_history_26 0 pwl(0 0 5u 0 5.001u {(26 == wrong_place) ? vdd : 0})
vhistory27 correlator_history_27 0 pwl(0 {vdd} 5u {vdd} 5.001u {(27 == wrong_place) ? 0 : vdd})
vhistory28 correlator_history_28 0 pwl(0 0 5u 0 5.001u {(28 == wrong_place) ? vdd : 0})
vhistory29 correlator_history_29 0 pwl(0 {vdd} 5u {vdd} 5.001u {(29 == wrong_place) ? 0 : vdd})
vhistory30 correlator_history_30 0 pwl(0 0 5u 0 5.001u {(30 == wrong_place) ? vdd : 0})
vhistory31 correlator_history_31 0 pwl(0 {vdd} 5u {vdd} 5.001u {(31 == wrong_place) ? 0 : vdd})
vhistory32 correlator_history_32 0 pwl(0 0 5u 0 5.001u {(32 == wrong_place) ? vdd : 0})
vhistory33 correlator_history_33 0 pwl(0 {vdd} 5u {vdd} 5.001u {(33 == wrong_place) ? 0 : vdd})
vhistory34 correlator_history_34 0 pwl(0 0 5u 0 5.001u {(34 == wrong_place) ? vdd : 0})
vhistory35 correlator_history_35 0 pwl(0 {vdd} 5u {vdd} 5.001u {(35 == wrong_place) ? 0 : vdd})
vhistory36 correlator_history_36 0 pwl(0 0 5u 0 5.001u {(36 == wrong_place) ? vdd : 0})
vhistory37 correlator_history_37 0 pwl(0 {vdd} 5u {vdd} 5.001u {(37 == wrong_place) ? 0 : vdd})
vhistory38 correlator_history_38 0 pwl(0 0 5u 0 5.001u {(38 == wrong_place) ? vdd : 0})
vhistory39 correlator_history_39 0 pwl(0 {vdd} 5u {vdd} 5.001u {(39 == wrong_place) ? 0 : vdd})
vhistory40 correlator_history_40 0 pwl(0 0 5u 0 5.001u {(40 == wrong_place) ? vdd : 0})
vhistory41 correlator_history_41 0 pwl(0 {vdd} 5u {vdd} 5.001u {(41 == wrong_place) ? 0 : vdd})
vhistory42 correlator_history_42 0 pwl(0 0 5u 0 5.001u {(42 == wrong_place) ? vdd : 0})
vhistory43 correlator_history_43 0 pwl(0 {vdd} 5u {vdd} 5.001u {(43 == wrong_place) ? 0 : vdd})
vhistory44 correlator_history_44 0 pwl(0 0 5u 0 5.001u {(44 == wrong_place) ? vdd : 0})
vhistory45 correlator_history_45 0 pwl(0 {vdd} 5u {vdd} 5.001u {(45 == wrong_place) ? 0 : vdd})
vhistory46 correlator_history_46 0 pwl(0 0 5u 0 5.001u {(46 == wrong_place) ? vdd : 0})
vhistory47 correlator_history_47 0 pwl(0 {vdd} 5u {vdd} 5.001u {(47 == wrong_place) ? 0 : vdd})
vhistory48 correlator_history_48 0 pwl(0 0 5u 0 5.001u {(48 == wrong_place) ? vdd : 0})
vhistory49 correlator_history_49 0 pwl(0 {vdd} 5u {vdd} 5.001u {(49 == wrong_place) ? 0 : vdd})
vhistory50 correlator_history_50 0 pwl(0 0 5u 0 5.001u {(50 == wrong_place) ? vdd : 0})
vhistory51 correlator_history_51 0 pwl(0 {vdd} 5u {vdd} 5.001u {(51 == wrong_place) ? 0 : vdd})
vhistory52 correlator_history_52 0 pwl(0 0 5u 0 5.001u {(52 == wrong_place) ? vdd : 0})
vhistory53 correlator_history_53 0 pwl(0 {vdd} 5u {vdd} 5.001u {(53 == wrong_place) ? 0 : vdd})
vhistory54 correlator_history_54 0 pwl(0 0 5u 0 5.001u {(54 == wrong_place) ? vdd : 0})
vhistory55 correlator_history_55 0 pwl(0 {vdd} 5u {vdd} 5.001u {(55 == wrong_place) ? 0 : vdd})
vhistory56 correlator_history_56 0 pwl(0 0 5u 0 5.001u {(56 == wrong_place) ? vdd : 0})
vhistory57 correlator_history_57 0 pwl(0 {vdd} 5u {vdd} 5.001u {(57 == wrong_place) ? 0 : vdd})
vhistory58 correlator_history_58 0 pwl(0 0 5u 0 5.001u {(58 == wrong_place) ? vdd : 0})
vhistory59 correlator_history_59 0 pwl(0 {vdd} 5u {vdd} 5.001u {(59 == wrong_place) ? 0 : vdd})
vhistory60 correlator_history_60 0 pwl(0 0 5u 0 5.001u {(60 == wrong_place) ? vdd : 0})
vhistory61 correlator_history_61 0 pwl(0 {vdd} 5u {vdd} 5.001u {(61 == wrong_place) ? 0 : vdd})
.ends
xcells vdd known_logic

.end
