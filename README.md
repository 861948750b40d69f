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
printed it.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Chain bit errors, wake from power-down then 0, 1, 0, 1 at -40 dBm | 0 | 0 | 0 | 0 | `chain` |
| Wake-up, `en` to the first decision after which all are right | at most 20 us | 15.0 us | 15.0 us | 15.0 us | `chain` |
| Residual offset, 30 samples | within 0.6 mV | 0.134 mV | 0.124 mV | 0.152 mV | `offset` |
| Offset before auto-zero, 30 samples (printed only) | none | 11.5 mV | 11.6 mV | 11.4 mV | `offset` |
| Drift over 100 us, worst of 10 samples | within 0.4 mV | | | -0.050 mV | `drift` |
| Active current | at most 26 uA | 9.57 uA | | | `current` |
| Power-down current | at most 150 nA | | | 34.5 nA | `standby` |
| Phase margin, stage 1 / stage 2 | at least 60 deg | 128 / 114 deg | 125 / 111 deg | 132 / 117 deg | `stability` |
| Detector level at -40 dBm, tuned / +10% / -10% node capacitance | at least 3 mV | 10.1 / 5.6 / 8.8 mV | 12.4 / 7.0 / 11.0 mV | 8.5 / 4.7 / 7.5 mV | `detector` |
| Amplifier gain at 125 kHz | 80 to 120 | 94.0 | 103.2 | 84.9 | `amplifier` |
| Amplifier bandwidth | 400 to 800 kHz | 507 kHz | 513 kHz | 519 kHz | `amplifier` |
| Threshold at code 8 (input-referred trip point) | 1.4 to 1.8 mV | 1.60 mV | 1.71 mV | 1.49 mV | `threshold` |
| `dout` at +1.4 mV / +1.8 mV, code 8 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | `threshold` |
| Comparator decision time, 1 mV input | at most 200 ns | 5.9 ns | 8.7 ns | 4.8 ns | `comparator` |
| Comparator offset, 30 samples, 0.12 V / 0.45 V common mode | within 15 mV | 6.2 / 9.0 mV | | | `comparator_offset` |

All figures come from one CI run of `signoff run signoff/devwakereceiver.toml` (its value
table), on the schematic. For sampled rows the worse end of mean plus or minus 3 sigma is given. The active
current leaves out the sequencer's own clocked current, because the `current` bench drives the
blocks from the d_cosim sequencer (see the design notes). The chain reads the detector level
about a quarter low, because its time step is coarser than the detector bench's. The model,
the sequencer's own bench and flow, and the layout are not built yet, so offset and drift are
judged on the schematic only.

`make chain-long CORNER=typ` (16 bits, 0101100111010010 from `valid`) decoded every bit, with
`wakeup_us` 15.0; it has not been run at slow or fast.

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

Wall time of one run on this machine, one ngspice thread a run, taken from the run folders of the CI run unless the note says otherwise.

| Bench | One run | Note |
|---|---|---|
| `chain` | 5.6 min | a `signoff sim` run at typ of a copy of the deck that also printed the detector level; 6.4 to 6.5 min at each corner inside the full parallel CI run |
| `offset` | 33 s a sample at most | 30 samples a corner |
| `drift` | 39 s a sample at most | 10 samples at fast |
| `detector` | 78 to 86 s | three copies of the match in one run |
| `comparator_offset` | 39 s a sample at most | 30 samples at typ |
| `comparator` | 25 to 32 s | |
| `threshold` | 27 to 32 s | |
| `current` | 18 s | |
| `standby` | 5 s | |
| `bias`, `amplifier`, `stability` | 3 s or less | |
| `chain_long` | 22 min | typ, 16 bits, a make target outside CI |

The whole `.ci/run` took 10.5 minutes on 8 cores.

## Documents

- `doc/design_review.rst`: the review's findings and the run that covers each.
- `doc/design_notes.md`: design failures met so far, with cause and fix.
