# devwakereceiver

devwakereceiver is a duty-cycled OOK wake-up receiver macro for an 868 MHz radio on IHP SG13G2.
It decodes 250 kb/s at -40 dBm from 1.08 to 1.32 V and -40 to 85 C. An off-chip series inductor
lifts the carrier onto a subthreshold source-follower detector with a matched replica. The
difference is amplified by two capacitively coupled stages of current-starved inverters, whose
floating gates are reset to their switching points at every wake-up, which cancels offset. A
4-bit capacitor array on the replica side sets the threshold in 0.2 mV steps, and a StrongARM
comparator decides at 1 MHz. A small SystemVerilog sequencer orders the wake-up.

```
 rf 50R --L (Q=15)--+-- rf_in --[wur_detector]-- det_p/det_n --[wur_fgamp + wur_trim]-- amp_p/amp_n --[wur_comparator]-- dout
                 C_pad                ^                                ^                                    ^
 iref --[wur_bias]---------------------+--------------------------------+                                  clk
 en --[wur_seqsupply]-- vdd_seq, en_seq --[wur_sequencer]-- bias_en, rst1, rst2, trim[3:0], comp_en, valid
```

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads); no
block is drawn yet, so there is no extracted figure. Each names the `signoff sim` bench that
printed it. RESULTS_TABLE

The rows still open, with their reasons, are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` tool on the PATH (`signoff help`). It runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

## Set-up

On a fresh machine with the tools of the chip machine (ngspice 45, Icarus Verilog, Yosys, the
IHP SG13G2 kit under `PDK_ROOT` and `signoff`), two commands are enough:

```
make chain CORNER=typ     # the whole receiver on transistors at one corner, prints bit_errors and wakeup_us
.ci/run                   # installs pytest, builds from source, runs the tests and signoff run
```

The test command is `make check`.

| Target | Job |
|---|---|
| `make chain CORNER=typ` | chain at one corner (typ, slow or fast) |
| `make chain-long CORNER=typ` | chain with 16 bits |
| `make mismatch CORNER=typ` | 30 offset samples |
| `make check` | builds the sequencer image and kit-cell netlist, runs the tests and `signoff run` |
| `make rtl`, `make synth` | the Icarus image for d_cosim and the kit-cell netlist |
| `make layout`, `extract`, `predict`, `datasheet` | not built yet; they stop with a message |

## Bench run times

Wall time of one run at typ on this machine, one ngspice thread a run. RUN_TIMES

## Documents

- `doc/design_review.rst`: the review's findings and the run that covers each.
- `doc/design_notes.md`: design failures met so far, with cause and fix.
