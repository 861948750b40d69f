trip search against a clocked comparator of known trip point

.param trip_true=0.37m polarity=1 scale=100
vdd vdd 0 1.2

* CAPACITORS
* stand-ins named as the kit's cap_cmim; the plate is 1/scale of the input capacitor
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {1.5e-3*w*l}
.ends cap_cmim
xcin_ref cin_ref 0 cap_cmim w={10u*sqrt(scale)} l={10u*sqrt(scale)}
rcin_ref cin_ref 0 1k

* TEST INPUT AND AMPLIFIER LAG
* 0.3 us, the amplifier's time constant, so the search sees unsettled steps as in the benches
vtrip trip_set 0 dc 0
rlag trip_set lagged 300k
clag lagged 0 1p
xinj_p lagged fg cap_cmim w=10u l=10u

* PLANTED INPUT
* -trip_true through the input capacitor, so the plate must bring +trip_true to balance it
vdet det 0 pwl(0 0 0.5u 0 0.51u {-trip_true})
xcin det fg cap_cmim w={10u*sqrt(scale)} l={10u*sqrt(scale)}
rfg fg 0 1e13

* CLOCKED COMPARATOR
vclk clk 0 pulse(0 1.2 1u 1n 1n 0.5u 1u)
bdiff above 0 v = {polarity}*v(fg) > 0 ? 1.2 : 0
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
let search_first = 3u
let search_stop = 13u
let search_tmax = 10n
let search_start = 0
.endc
.include $ROOT/benches/trip_search.inc
.control
let trip_mv = 1e3*trip
echo "trip_mv = $&trip_mv"
.endc
.end
