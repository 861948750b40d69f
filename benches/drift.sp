wur floating-gate drift over the 100 us window at code 8, leak imbalance on fg1p

.param ten=2u code=8 tstep=1 vstep=0 addr=0 tol=0
.include $ROOT/benches/drift_body.inc

* GATE-CURRENT IMBALANCE
* The kit's mismatch never varies the gate current, so the imbalance is stated here as an estimate:
* a bench-only PMOS with a tenth of the stage-1 PMOS's gate area (11.2u/1u) on the signal side's
* first gate, with source, drain and bulk on the stage's top node, so it carries gate current only.
* Its whole channel sees the full gate-to-top voltage, so at the fast stored point it carries
* 2.6 pA against the stage PMOS's 13.0 pA, about 20%, which is conservative.
xleak xana.xamp.st1 xana.xamp.fg1p xana.xamp.st1 xana.xamp.st1 sg13_lv_pmos w=1.12u l=1u

.end
