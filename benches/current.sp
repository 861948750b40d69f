wur active supply current, awake without carrier

.param ten=2u code=8
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/ip/wur_analog.sp

* RECEIVER
* The d_cosim sequencer drives the blocks, so the sequencer's own clocked current is not in the
* figure. With the kit-cell sequencer in this deck, driving the blocks or beside them on its own
* supply, ngspice stops with 'timestep too small' at its first reset edge.
rrf rf_in 0 50
xseq vdd 0 clk en code0 code1 code2 code3 bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid wur_sequencer_cosim
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

.control
set xtrtol=7
save vdd#branch viref#branch valid
tran 10n 25u

* SUPPLY CURRENT
* the macro's supply and the reference pin, over 8 us from the first edge after valid
meas tran valid_at find v(valid) at=16.5u
meas tran i_supply avg vdd#branch from=16.9u to=24.9u
meas tran i_ref avg viref#branch from=16.9u to=24.9u
let active_ua = 1e6*(i_ref - i_supply)
if valid_at gt 0.5
  echo "active_ua = $&active_ua"
end
.endc

.end
