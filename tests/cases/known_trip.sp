trip search against a clocked comparator of known trip point

.param trip_true=0.37m polarity=1
vdd vdd 0 1.2

* TEST INPUT AND AMPLIFIER LAG
* 0.3 us, the amplifier's time constant, so the search sees unsettled steps as in the benches
vtrip trip_set 0 dc 0
rlag trip_set lagged 300k
clag lagged 0 1p

* CLOCKED COMPARATOR
vclk clk 0 pulse(0 1.2 1u 1n 1n 0.5u 1u)
bdiff above 0 v = {polarity}*(v(lagged) - {trip_true}) > 0 ? 1.2 : 0
aadc [above clk] [above_d clk_d] threshold
.model threshold adc_bridge in_low=0.6 in_high=0.6
aflop above_d clk_d zero zero flop_q flop_qb flop
.model flop d_dff
azero zero low
.model low d_pulldown
adac [flop_q] [dout] level
.model level dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

.control
save vdd dout
let search_first = 1u
let search_stop = 11u
.endc
.include $ROOT/benches/trip_search.inc
.control
let trip_mv = 1e3*trip
echo "trip_mv = $&trip_mv"
.endc
.end
