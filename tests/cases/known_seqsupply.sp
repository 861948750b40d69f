supply switch reading against a known wake-up

.param vdd=1.2 ten=1u toff=18u tstop=28u q_wake=50p
.csparam ten={ten} toff={toff} tstop={tstop} supply={vdd}

* SUPPLY
* q_wake drawn evenly over the 200 ns after en rises, then 1 uA
vdd vdd 0 {vdd}
iload vdd 0 pwl(0 0 {ten} 0 {ten+1n} {q_wake/200n} {ten+200n} {q_wake/200n} {ten+201n} 1u)

* PINS AND RAIL
ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
vclk clk 0 0
vrail vdd_seq 0 pwl(0 0 {ten} 0 {ten+100n} {vdd} {toff} {vdd} {toff+1u} 0)
ven_seq en_seq 0 pwl(0 0 {ten+300n} 0 {ten+301n} {vdd} {toff} {vdd} {toff+5n} 0)
vvalid valid 0 pwl(0 0 {ten+14u} 0 {ten+14.001u} {vdd} {toff} {vdd} {toff+5n} 0)
vbias_en bias_en 0 0
vrst1_n rst1_n 0 0
vrst2_n rst2_n 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vcomp_en comp_en 0 0

.end
