drift reading against an amplifier of known gain and leak

.param tstep=117u vstep=0.2m gain_true=90 leak=2
.csparam step_size={vstep}

* SEQUENCER AND TEST STEP
vvalid valid 0 pwl(0 0 16u 0 16.001u 1.2)
vstep step_set 0 pwl(0 0 {tstep} 0 {tstep+10n} {vstep})
rstep step_set step_rc 1k
cstep step_rc 0 10p

* AMPLIFIER
* the input-referred leak ramps from valid on; 0.3 us of lag as in the stage-2 output
braw raw 0 v = {gain_true}*(v(step_rc) + {leak}*max(time - 16u, 0))
rlag raw lagged 300k
clag lagged 0 1p
bp amp_p 0 v = 0.3 + v(lagged)/2
bn amp_n 0 v = 0.3 - v(lagged)/2

.include $ROOT/benches/drift_read.inc

.end
