short co-simulated receiver logic: valid rises 14 clock cycles after en

.param vdd=1.2
.include $ROOT/benches/logic_cosim.inc

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 20n 0 21n {vdd})
vclk clk 0 pulse(0 {vdd} 25n 1n 1n 9n 20n)
xseq vdd 0 clk en 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cosim

.control
tran 1n 500n
meas tran valid_max max v(valid)
meas tran valid_rise when v(valid)=0.6 rise=1
.endc

.end
