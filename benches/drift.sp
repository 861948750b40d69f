wur floating-gate drift over the 100 us window, input-referred

.param ten=2u code=0 tstep=117u vstep=0.2m
.csparam step_size={vstep}
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/sequencer_cosim.inc

* COMPARATOR
* present as the load but never enabled, so its kickback does not enter the reading
vcmp_clk cmp_clk 0 0
vcmp_en cmp_en 0 0

.include $ROOT/benches/split_receiver.inc

.include $ROOT/benches/drift_read.inc

.end
