drift reading against an amplifier of known gain, leak, threshold and common mode

.param gain_true=90 sag=0 leak=2 scale=100 threshold=1.6m level=0.3 top=0.6
vdd vdd 0 1.2

* CAPACITORS
* stand-ins named as the kit's cap_cmim, so the reading finds a ratio of exactly scale
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {1.5e-3*w*l}
.ends cap_cmim
xcin_ref cin_ref 0 cap_cmim w={10u*sqrt(scale)} l={10u*sqrt(scale)}
rcin_ref cin_ref 0 1k

* SEQUENCER AND TEST INPUT
* the plate carries the search's level and the gain pulse, scale times the input
vvalid valid 0 pwl(0 0 16u 0 16.001u 1.2)
vtrip trip_set 0 dc 0
rstep trip_set inj_p 1k
cstep inj_p 0 10p
xinj_p inj_p 0 cap_cmim w=10u l=10u

* AMPLIFIER
* input-referred: the plate, less the threshold, plus a leak ramp from valid on; the gain falls
* by the fraction sag every 100 us from valid on; 0.3 us of lag
braw raw 0 v = {gain_true}*(1 - {sag}*max(time - 16u, 0)/100u)*(v(inj_p)/{scale} - {threshold}
+ + {leak}*max(time - 16u, 0))
rlag raw lagged 300k
clag lagged 0 1p
bp amp_p 0 v = {level} + v(lagged)/2
bn amp_n 0 v = {level} - v(lagged)/2
vtop top 0 {top}

* CLOCKED COMPARATOR
vclk clk 0 pulse(0 1.2 1u 1n 1n 0.5u 1u)
bdiff above 0 v = v(amp_p) > v(amp_n) ? 1.2 : 0
aadc [above clk] [above_d clk_d] threshold
.model threshold adc_bridge in_low=0.6 in_high=0.6
aflop above_d clk_d zero zero flop_q flop_qb flop
.model flop d_dff
azero zero low
.model low d_pulldown
adac [flop_q] [dout] level
.model level dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

.control
set drift_outp = amp_p
set drift_outn = amp_n
set drift_top = top
let search_first = 17u
let search_start = 1.6m
.endc
.include $ROOT/benches/drift_read.inc

.end
