kit-cell sequencer behind a plain 1 kohm, stops with NaN as its reset is released

.option method=gear reltol=1e-4
.include $ROOT/build/rtl/wur_logic_cells.sp

* SOFT RAIL
vsupply supply 0 {vdd}
rrail supply vdd_seq 1k

* PINS
* clean sources; the reset rises from 0.3 to 0.35 us and the first clock edge is at 0.5 us
vreset en_seq 0 pwl(0 0 0.3u 0 0.35u {vdd})
vclock clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}

xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cells

.control
save vdd_seq bias_en
tran 10n 3u
let reached = 0
meas tran reached find v(bias_en) at=2.9u
let completed = reached gt 0.5
echo "completed = $&completed"
.endc

.end
