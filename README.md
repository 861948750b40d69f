# devwakereceiver

devwakereceiver is a duty-cycled OOK wake-up receiver macro for an 868 MHz radio on IHP SG13G2.
It decodes 250 kb/s at -40 dBm from 1.08 to 1.32 V and -40 to 85 C. An off-chip series inductor
lifts the carrier onto a subthreshold source-follower detector with a matched replica. The
difference is amplified by two capacitively coupled stages of current-starved inverters, whose
floating gates are reset to their switching points at every wake-up, which cancels offset. A
4-bit capacitor array on the replica side sets the threshold in 0.2 mV steps, and a StrongARM
comparator decides at 1 MHz. A small SystemVerilog sequencer orders the wake-up from its own
switched rail, and every output that it drives into the analog blocks (the resets are active
low) rests at 0 V while it is reset or unpowered. Beside it on that rail, a 16-bit address
correlator compares the decisions with the node's address (`addr`, within `tol` wrong bits) and
raises `match`, so only the node's own address wakes the main radio.

```
 rf 50R --L (Q=15)--+-- rf_in --[wur_detector]-- det_p/det_n --[wur_fgamp + wur_trim]-- amp_p/amp_n --[wur_comparator]-- dout
                 C_pad                ^                                ^                                    ^
 iref --[wur_bias]---------------------+--------------------------------+                                  clk
 en --[wur_seqsupply]-- vdd_seq, en_seq --[wur_sequencer]-- bias_en, rst1_n, rst2_n, trim[3:0], comp_en, valid
 dout, valid, addr[15:0], tol[1:0] --[wur_correlator]-- match              (both in wur_logic, on vdd_seq)
```

## Results

The [datasheet](doc/datasheet.md) holds every row at every corner with its
bench and netlist, the model's parameters and its plots. `make datasheet` writes it from the
value tables of the last CI run (copied into `doc/values/` by `make values`) and from the model.

The amplifier core (`wur_fgamp` with its trim array) is drawn by `layout/wur_fgamp.py` and
extracted with capacitance only. Every bench that contains the core simulates that extracted
netlist, with the other blocks as transistor schematics with estimated wire loads (they are not
drawn), so those figures are marked "extracted core". Each bench also carries an estimate of the
core's well junctions to `vss`, which neither the extraction nor the transistor models give
(Design notes, Well junctions in no netlist). `stability` breaks each loop at its Cf
plate, which the drawn core closes inside, so it runs on the schematic stages. signoff prints
every row of the models configuration "on the schematic" because undrawn blocks are in each
bench. The main rows of the specification, from the clean-clone CI run of bfd5966 (`signoff run
signoff/devwakereceiver.toml`), with the bench that printed each and its netlist:

| Row | Limit | typ | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| Chain bit errors, wake from power-down then 0, 1, 0, 1 at -40 dBm | 0 | 0 | 0 | 0 | `chain` | extracted core |
| Wake-up, `en` to the first decision after which all are right | at most 20 us | 15.0 us | 15.0 us | 15.0 us | `chain` | extracted core |
| Chain's detector level at its first '1' over `detector_loaded` at the same corner | 0.97 to 1.03 | 0.998 | 0.998 | 0.987 | `chain` | extracted core |
| Residual offset, 30 samples, mean plus or minus 3 sigma | within 0.6 mV | -0.100 / 0.100 mV | -0.090 / 0.086 mV | -0.110 / 0.113 mV | `offset` | extracted core |
| Drift over 100 us at code 8, the threshold's movement between trip searches, worst of 10 samples, estimated gate-current imbalance on `fg1p` / on `fg1n` | within 0.4 mV | | | -0.171 / +0.132 mV | `drift`, `drift_replica` | extracted core |
| Active current, with the kit-cell logic's clocked current (sequencer and correlator, `dout` 1010, averaged over two clock periods in its own run) | at most 26 uA | 16.48 uA | | | `current` | extracted core, kit-cell logic |
| Power-down current, average over the 100 us after `en` falls | at most 150 nA | | | 56.7 nA | `standby` | extracted core, kit-cell logic |
| Phase margin, stage 1 / stage 2 | at least 60 deg | 130 / 116 deg | 127 / 115 deg | 133 / 118 deg | `stability` | schematic stages |
| Model trip power minus transistor trip power, code 8 | within 1.0 dB | +0.26 dB | +0.50 dB | | `model` | model against extracted core |
| Model sensitivity at a bit error rate of 1e-3, half-signal code (stretch) | at most -46 dBm | | -50.0 dBm at 85 C | | `model` | model |
| Sequencer bench failures / unknown outputs after reset (sequencer and correlator) | 0 / 0 | 0 / 0 | | | `sequencer` | RTL |
| Correlator bench failures, 27 cases at 10 edge phases on each corner's recorded step response; flip-flops | 0; at most 70 | 0; 69 | | | `correlator` | RTL |
| Own address 0x8002 at -40 dBm, `tol` 0: rises of `match`; bit errors | exactly 1; 0 | 1; 0 | 1; 0 | 1; 0 | `chain_address` | extracted core |
| Wake-up with a '1' as the first bit / `valid` to `match` | at most 20 us / 61.5 to 64.5 us | 16.0 / 63.5 us | 16.0 / 63.5 us | 16.0 / 63.5 us | `chain_address` | extracted core |
| Logic rail dip at the clock edges, every register flop toggling | at most 50 mV | | 32.2 mV | | `logicrail` | kit-cell logic |
| Route violations; worst setup and hold slack, slow and fast Liberty with 5% derate, each corner with its own and the stock flow's wire RC | 0; at least 0 ns | 0; setup 200.1 / 200.0 ns, hold 0.388 / 0.103 ns (slow / fast) | | | `flow` | routed layout |

For sampled rows the two ends of mean plus or minus 3 sigma are given. The project's own rows
(detector, noise, gain and bandwidth, threshold, reset settling, comparator) and the crossings'
rows are in the datasheet, and the crossings in Corner crossings.

The model's trip power comes from the block benches at the same corner, and the transistors'
from single-bit chain runs at -40 and -46 dBm, interpolated by square law. Those runs are held
to the level of the detector driving the amplifier in hold (`trip_detector_level`), because the
detector bench's own 2 pF load reads about 6% higher. Both runs must decide '1'
(`trip_decision_high`, `trip_decision_low`), since code 8 trips 1 to 2 dB below -46 dBm on
transistors at typ and slow. The model's margin of a '0' after a '1' at -40 dBm and code 8
must hold the 1 mV that the offset and noise shares take (`model_zero_margin`, at slow and
85 C, where the model bench runs its block benches alone in 1.5 to 2.5 minutes). The stretch
sensitivity search runs after these figures are printed, and a search that fails voids none of
them. The model's packet figures (address miss, false matches and windows to wake) are in the
datasheet's Address correlator section and in `make predict`.

The drawn core alone is signed off by `signoff run signoff/wur_fgamp.toml` (kind analog): zero
DRC errors, an LVS match of 137 devices and 15 ports, and 28,593 um2. Its planted fault (a trim bus on the wrong floating gate) fails LVS.

![Drawn amplifier core](doc/wur_fgamp_layout.png)

Five faults are planted, each a patch that signoff applies to a copy: the supply header driven
by the wrong polarity (fails `powerdown_current`), the trim mirror at half its width, the trim
bus drawn onto the wrong floating gate (fails LVS), `valid` a cycle early in the RTL (fails
`sequencer_bench`), and a correlator that reads each address bit from one decision instead of
two (fails `correlator_bench`). The trim mirror fault is the one that moves a figure of the model. It
halves the code-8 threshold, so at slow and 85 C the model's trip power falls from -45.86 to
-48.69 dBm and its margin of a '0' from 1.69 to 0.87 mV, which fails `model_zero_margin` (at
least 1 mV). Those figures come from `signoff sim` of the `model` bench on a patched copy; the
other four faults were caught in the CI run.

`make chain-long` and `make sequencer-wake` run long records outside CI from
`long/devwakereceiver.toml`, which includes the models configuration. `make chain-long`
sends 16 bits (0101100111010010 from `valid`) at -40 dBm through the chain's own deck body and
step. On 2026-12-23, on the circuit of commit 4e4b747 with the extracted core, it decoded every
bit at typ, slow and fast, with `wakeup_us` 15.0 and a detector level at the first '1' of 7.85,
9.82 and 6.53 mV.

The rows still open, with their reasons and figures, are listed in `signoff/pending`, which CI
prints.

## Sign-off

The project needs the `signoff` tool on the PATH (`signoff help`). It runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

## Set-up

On a fresh machine with the tools of the chip machine (ngspice 45, Icarus Verilog, Yosys,
OpenROAD with its flow scripts in `FLOW_HOME`, KLayout, the IHP SG13G2 kit under `PDK_ROOT` and
`signoff`), two commands are enough:

```
make chain CORNER=typ     # the whole receiver on transistors at one corner, prints bit_errors and wakeup_us
.ci/run                   # installs pytest, cocotb and matplotlib, builds from source and the layout, runs the tests, signoff run and the datasheet
```

The checkout path must have no capital letters, because ngspice lowercases the d_cosim image
path in every deck; `make rtl` stops in such a checkout. The test command is `make check`.

| Target | Job |
|---|---|
| `make chain CORNER=typ` | chain at one corner (typ, slow or fast) |
| `make address CORNER=typ` | the chain receiving its own address 0x8002 through the correlator at one corner (`chain_address`) |
| `make chain-long CORNER=typ` | chain with 16 bits, outside CI |
| `make step-response CORNER=typ` | records the amplifier's response to a carrier step into `tests/cases/`, which the correlator bench reads, outside CI |
| `make sequencer-wake CORNER=typ` | the kit-cell sequencer clocked on its switched rail, outside CI |
| `make mismatch CORNER=typ` | 30 offset samples |
| `make layout` | draws the amplifier core into `build/layout/wur_fgamp.gds` (`$PYTHON_EXE` with the klayout module) |
| `make extract CORNER=typ` | extracts the core and reruns `offset` and `drift` on it at that corner |
| `make crossings JOBS=4` | each block's shortest bench, the supply switch and power-down at the five corner crossings, outside CI, about 17 minutes on four processes |
| `make check` | builds the logic's image, its kit-cell netlist and the core's layout, runs the tests and `signoff run` on both configurations |
| `make rtl`, `make synth` | the Icarus image of the logic (sequencer and correlator) for d_cosim, and its kit-cell netlist |
| `make predict PIN=-44 CORNER=slow` | the model's bit error rate and trip power at that input, from fresh runs of the block benches at the corner (about 4 minutes) |
| `make predict-packet PIN=-44 CORNER=slow` | the same figures from `doc/values/devwakereceiver.csv` without simulating; both take `ADDRESS=0x5A5F` and `PERIOD=76` for the packet figures (address miss at each `tol`, false matches, windows to wake) |
| `make flow` | the logic (sequencer and correlator) through the stock OpenROAD flow for ihp-sg13g2 in `build/flow`, then its route violations and worst setup and hold slack at the slow and fast Liberty corners, each timed alone with a 5% derate and extracted again with the kit's wire RC of that corner and with the stock flow's (needs `FLOW_HOME`; about 2 minutes on two threads) |
| `make values` | copies the value tables of the last `make check` into `doc/values/` |
| `make datasheet` | writes `doc/datasheet.md` and `doc/plots/` from `doc/values/` and the model (needs matplotlib) |

## Bench run times

The times of the correlator's benches and of the kit-cell benches below come from the clean-clone CI run of bfd5966, whose first 30 minutes shared the cores with other ngspice runs, so they read high; the rest come from the run of 41892d2.

| Bench | One run | Note |
|---|---|---|
| `model` | 7.0 to 7.2 min | typ and slow, its block benches and two single-bit chain runs on two processes; 143 s at slow and 85 C, which runs no chain |
| `chain` | 8.6 to 8.8 min | one run a corner, the chain deck at `xtrtol` 12 and `detector_loaded` side by side |
| `current` | 10.4 min | typ; the receiver with the d_cosim logic (54 s) beside the kit-cell logic clocked on its switched rail (626 s) |
| `chain_address` | 16.7 to 18.3 min | one run a corner, at the chain's step |
| `logicrail` | 8.6 min | slow; the kit-cell logic clocked on its decoupled rail, 1 ns and 20 ns clock edges |
| `correlator` | 14 s | the cocotb bench on the recorded step responses of three corners |
| `detector_loaded` | 94 to 144 s | the detector driving the amplifier in hold, run inside `chain` and `model`; a bench of its own only for `make predict` |
| `standby` | 3.8 to 5.8 min | one run a corner; the receiver and the kit-cell logic on the switch side by side |
| `seqsupply` | 7 to 9 s | one run a corner, without the kit cells (Design notes, Logic left off the switch bench's rail) |
| `flow` | 85 s | the stock OpenROAD flow and its timing at the slow and fast Liberty corners |
| `detector` | 105 to 130 s | one run for each match (tuned, 10% high, 10% low) at each corner, driving the amplifier in hold |
| `drift`, `drift_replica` | 42 to 72 s a sample | 10 samples at fast |
| `comparator_offset` | 21 to 22 s a sample | 30 samples at typ |
| `offset` | 29 to 53 s a sample | 30 samples a corner |
| `threshold` | 23 to 29 s | |
| `comparator` | 18 to 19 s | |
| `noise`, `bias`, `amplifier`, `stability`, `sequencer` | 2 s or less | |
| `sequencer_wake` | about 15 min | `make sequencer-wake`, outside CI; steps held to 0.25 ns; stops at slow |
| `chain_long` | 31 to 32 min | `make chain-long` at each corner, outside CI, three corners and the crossings on 5 cores |

The whole `.ci/run` took 21.4 minutes on 8 cores (`signoff run` with one job a core) in a clean
clone of commit 41892d2, with 20.1 minutes for the rows of `signoff/devwakereceiver.toml` and 61 s
for its three planted faults. The figures in this README and the datasheet and the run times in
the table above come from that run, unless a row says otherwise. Run times are wall times with
every core busy, so a run alone is faster.

## Documents

- [Datasheet](doc/datasheet.md): every row at every corner, the model and the open items.
- [Design review](doc/design_review.rst): the findings and the run that covers each.
- [Design notes](doc/design_notes.md): design failures met so far, with cause, fix and the figure that decided it.
- [Corner crossings](doc/crossings.md): each block's shortest bench at the crossings, with its misses.
