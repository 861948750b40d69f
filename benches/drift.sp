wur floating-gate drift over the 100 us window, input-referred

* vstep is the plate's step, about 0.2 mV referred to the input
.param ten=2u code=0 tstep=117u vstep=20m
.csparam plate_step={vstep}
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/ip/wur_analog.sp

* COMPARATOR
* present as the load but never clocked or enabled, so its kickback does not enter the reading
xana vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 0 0 dout wur_analog

.include $ROOT/benches/split_receiver.inc

.control
set drift_outp = xana.amp_p
set drift_outn = xana.amp_n
.endc
.include $ROOT/benches/drift_read.inc

.end
