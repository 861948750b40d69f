drift reading against an amplifier of known gain and leak

.param tstep=117u vstep=20m gain_true=90 leak=2 scale=100
.csparam plate_step={vstep}

* CAPACITORS
* stand-ins named as the kit's cap_cmim, so the reading finds a ratio of exactly scale
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {1.5e-3*w*l}
.ends cap_cmim
xcin_ref cin_ref 0 cap_cmim w={10u*sqrt(scale)} l={10u*sqrt(scale)}
rcin_ref cin_ref 0 1k

* SEQUENCER AND TEST STEP
* the plate's step is vstep, vstep/scale at the input
vvalid valid 0 pwl(0 0 16u 0 16.001u 1.2)
vstep step_set 0 pwl(0 0 {tstep} 0 {tstep+10n} {vstep})
rstep step_set inj_p 1k
cstep inj_p 0 10p
xinj_p inj_p 0 cap_cmim w=10u l=10u

* AMPLIFIER
* the input-referred leak ramps from valid on; 0.3 us of lag as in the stage-2 output
braw raw 0 v = {gain_true}*(v(inj_p)/{scale} + {leak}*max(time - 16u, 0))
rlag raw lagged 300k
clag lagged 0 1p
bp amp_p 0 v = 0.3 + v(lagged)/2
bn amp_n 0 v = 0.3 - v(lagged)/2

.control
set drift_outp = amp_p
set drift_outn = amp_n
.endc
.include $ROOT/benches/drift_read.inc

.end
