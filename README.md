# devwakereceiver

devwakereceiver is a duty-cycled OOK wake-up receiver macro for an 868 MHz radio on IHP SG13G2.
It decodes 250 kb/s at -40 dBm from 1.08 to 1.32 V and -40 to 85 C. An off-chip series inductor
lifts the carrier onto a subthreshold source-follower detector with a matched replica. The
difference is amplified by two capacitively coupled stages of current-starved inverters, whose
floating gates are reset to their switching points at every wake-up, which cancels offset. A
4-bit capacitor array on the replica side sets the threshold in 0.2 mV steps, and a StrongARM
comparator decides at 1 MHz. A small SystemVerilog sequencer orders the wake-up from its own
switched rail, and every output that it drives into the analog blocks (the resets are active
low) rests at 0 V while it is reset or unpowered.

```
 rf 50R --L (Q=15)--+-- rf_in --[wur_detector]-- det_p/det_n --[wur_fgamp + wur_trim]-- amp_p/amp_n --[wur_comparator]-- dout
                 C_pad                ^                                ^                                    ^
 iref --[wur_bias]---------------------+--------------------------------+                                  clk
 en --[wur_seqsupply]-- vdd_seq, en_seq --[wur_sequencer]-- bias_en, rst1_n, rst2_n, trim[3:0], comp_en, valid
```

## Results

The amplifier core (`wur_fgamp` with its trim array) is drawn by `layout/wur_fgamp.py` and
extracted with capacitance only. Every bench that contains the core simulates that extracted
netlist, with the other blocks as transistor schematics with estimated wire loads (they are not
drawn), so those figures are marked "extracted core". `stability` breaks each loop at its Cf
plate, which the drawn core closes inside, so it runs on the schematic stages. signoff prints
every row of the models configuration "on the schematic" because undrawn blocks are in each
bench. Each figure names the `signoff sim` bench that printed it.

| Row | Limit | typ | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| Chain bit errors, wake from power-down then 0, 1, 0, 1 at -40 dBm | 0 | 0 | 0 | 0 | `chain` | extracted core |
| Wake-up, `en` to the first decision after which all are right | at most 20 us | 15.0 us | 15.0 us | 15.0 us | `chain` | extracted core |
| Residual offset, 30 samples, mean plus or minus 3 sigma | within 0.6 mV | -0.083 / 0.099 mV | -0.074 / 0.086 mV | -0.094 / 0.114 mV | `offset` | extracted core |
| Offset before auto-zero, 30 samples (printed only) | none | -10.1 / 9.6 mV | -10.2 / 9.6 mV | -10.0 / 9.5 mV | `offset` | extracted core |
| Drift over 100 us, worst of 10 samples | within 0.4 mV | | | -0.058 mV | `drift` | extracted core |
| Active current, with the kit-cell sequencer's clocked current | at most 26 uA | 12.17 uA | | | `current` | extracted core |
| Power-down current, average over the 100 us after `en` falls (settled) | at most 150 nA | | | 56.1 nA (38.1 nA) | `standby` | extracted core |
| Noise sigma at a decision (estimate from .noise and kT/C) | at most 80 uV | 67.6 uV | 57.9 uV | 78.2 uV | `noise` | extracted core |
| Phase margin, stage 1 / stage 2 | at least 60 deg | 130 / 116 deg | 127 / 115 deg | 133 / 118 deg | `stability` | schematic stages |
| Detector level at -40 dBm, tuned / +10% / -10% node capacitance | at least 3 mV | 8.3 / 5.9 / 6.3 mV | 10.4 / 7.4 / 7.8 mV | 7.0 / 4.9 / 5.3 mV | `detector` | schematic |
| Amplifier gain at 125 kHz | 80 to 120 | 95.4 | 103.1 | 87.7 | `amplifier` | extracted core |
| Amplifier bandwidth | 400 to 800 kHz | 517 kHz | 527 kHz | 521 kHz | `amplifier` | extracted core |
| Threshold at code 8 (input-referred trip point) | 1.4 to 1.8 mV | 1.618 mV | 1.705 mV | 1.509 mV | `threshold` | extracted core |
| `dout` at +1.4 mV / +1.8 mV, code 8 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | `threshold` | extracted core |
| Comparator decision time, 1 mV input | at most 200 ns | 5.9 ns | 8.7 ns | 4.8 ns | `comparator` | schematic |
| Comparator offset, 30 samples, 0.12 V / 0.45 V common mode | within 15 mV | 6.2 / 9.0 mV | | | `comparator_offset` | schematic |

All figures come from one CI run of `signoff run signoff/devwakereceiver.toml` (its value table)
on a clean clone. For sampled rows the two ends of mean plus or minus 3 sigma are given. The
crossings, rows of their own at the locked corners
(`noise_sigma_fast_low_supply` 78.1 uV, `amp_gain_fast_low_supply` 87.5,
`amp_bandwidth_slow_hot` 439 kHz, `threshold_above_slow_hot`), are in `doc/crossings.md`.

The drawn core alone is signed off by `signoff run signoff/wur_fgamp.toml` (kind analog): zero
DRC errors, an LVS match of 132 devices and 15 ports, 1.56 pF of extracted wiring and
28,883 um2. On the extracted core, with its bias mirrors and the comparator's input devices as
plain kit devices in `benches/amplifier_core.sp`, the bandwidth is 531, 541 and 537 kHz and the
gain 95.5, 103.2 and 87.9 at typ, slow and fast. Its planted fault (a trim bus on the wrong
floating gate) fails LVS.

![Drawn amplifier core](doc/wur_fgamp_layout.png)

`make chain-long CORNER=typ` (16 bits, 0101100111010010 from `valid`) decoded every bit with
`wakeup_us` 15.0 on the earlier, fully schematic circuit. It has not been run since the core was
drawn, nor at slow or fast.

The model, the sequencer's own bench and flow, and the datasheet are not built yet. The rows
still open, with their reasons, are listed in `signoff/pending`, which CI prints.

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
.ci/run                   # installs pytest, builds from source and the layout, runs the tests and signoff run
```

The test command is `make check`.

| Target | Job |
|---|---|
| `make chain CORNER=typ` | chain at one corner (typ, slow or fast) |
| `make chain-long CORNER=typ` | chain with 16 bits |
| `make mismatch CORNER=typ` | 30 offset samples |
| `make layout` | draws the amplifier core into `build/layout/wur_fgamp.gds` (`$PYTHON_EXE` with the klayout module) |
| `make extract CORNER=typ` | extracts the core and reruns `offset` and `drift` on it at that corner |
| `make crossings` | each block's shortest bench at the five corner crossings, outside CI (`doc/crossings.md`) |
| `make check` | builds the sequencer image, the kit-cell netlist and the core's layout, runs the tests and `signoff run` on both configurations |
| `make rtl`, `make synth` | the Icarus image for d_cosim and the kit-cell netlist |
| `make predict`, `datasheet` | not built yet; they stop with a message |

## Bench run times

Wall time of one run on this machine, one ngspice thread a run, taken from the run folders of the CI run unless the note says otherwise.

| Bench | One run | Note |
|---|---|---|
| `chain` | 5.8 to 6.0 min | one run a corner |
| `current` | 4.1 min | typ; the step is held to 1 ns for the kit-cell sequencer beside the blocks |
| `standby` | 100 to 114 s | one run a corner |
| `detector` | 70 to 85 s | three copies of the match in one run |
| `drift` | 29 to 41 s a sample | 10 samples at fast |
| `comparator_offset` | 21 to 26 s a sample | 30 samples at typ |
| `offset` | 17 to 27 s a sample | 30 samples a corner |
| `threshold` | 23 to 25 s | |
| `comparator` | 20 to 21 s | |
| `noise`, `bias`, `amplifier`, `stability` | 3 s or less | |
| `sequencer_wake` | about 15 min | outside CI (no row uses it); steps held to 0.25 ns; stops at slow |
| `chain_long` | 22 min | typ, 16 bits, a make target outside CI, run before the core was drawn |

The whole `.ci/run` took 12.1 minutes on 8 cores, of which 20 s for the drawn core's own configuration.

## Documents

- `doc/design_review.rst`: the review's findings and the run that covers each.
- `doc/design_notes.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: each block's shortest bench at the corner crossings.
