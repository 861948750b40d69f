# Design notes

These notes keep the design failures met so far, each with its cause, its fix and the figure that decided it. Every figure is from a `signoff sim` run of the bench that the note names, at the corner it gives. Until the amplifier core was drawn every block was its schematic; since then `wur_fgamp` is its extracted netlist (capacitance only) in every bench that contains it, and the other blocks stay schematics. A figure from before a fix was taken on the earlier circuit. The present circuit's figures are in the datasheet (Results), and the corner crossings in Corner crossings (Results).

## Bias

**Mirror error from drain voltage.** The first NMOS mirrors were 2u/8u in weak inversion. The reference diode sat at 0.35 V while `ib_amp` drove a node near 0.72 V, so `ib_amp` and `ib_det` came out 5 to 8% high at typ in `bias`. The NMOS mirrors are now 1u/30u in moderate inversion, with a diode near 0.6 V at every corner, which leaves under 1% of drain-voltage error. The PMOS mirrors keep 8 um lengths, where a 0.6 V drain step costs under 1%.

**Reference switch drop at slow.** An NMOS series switch on `iref` had only about 0.45 V of gate drive above the 0.6 V diode at slow. It dropped 0.22 V and pushed the bench's reference mirror out of saturation (2.5% low in `bias`). It is now a pass gate whose PMOS carries the current.

**Pass-gate leakage.** A pass gate of 1u/1u devices leaked 12 nA into the open `iref` pin at fast in `bias`, almost all in the NMOS. Short devices (0.3u/0.13u NMOS, 2u/0.3u PMOS) leak 1.4 nA.

## Detector

**Follower leakage in power-down.** With both gates pulled to `vss`, the 8u/0.5u followers still passed 180 nA each at fast, because the low-threshold NMOS is far from off at zero gate-source voltage. A PMOS switch in each follower drain now opens in power-down, and the detector takes 2.7 nA at fast in `bias`.

**Gate settling.** With 1 pF blocking capacitors the gates were still 11 mV below their bias 2 us after `bias_en` at typ in `detector`, because the 1 uA of `ib_det` must charge both capacitors before the diode stack takes over. At 0.7 pF the error is 1.7 mV at typ and 8 mV at slow, 2% of signal.

**Gate resistor noise.** The 120 kohm rppd gate resistors on 0.7 pF have their corner near 1.8 MHz, above the band, so each gate carried its full 4kTR into the amplifier. In the first `noise` run at fast they gave 46 uV of an 82 uV band term, and sigma was 115.6 uV against 80 uV (estimate, schematic). The resistors are now 20 kohm, with the sinks and their diode 1u/4u in strong inversion, which puts their share near 20 uV. The lower resistance shunts the carrier on `rf_in` and costs about a sixth of the tuned level.

## Amplifier

**Floating gate off its switching point in AC benches.** The first `stability` and `amplifier` benches gave each floating gate 1 Tohm to its output. About 0.35 pA of junction leakage across 1 Tohm moved the gate 80 mV and railed the output (typ), so the loop gain was that of a saturated stage. A bench-only 1e9 H inductor from each output to its gate now sets the DC point exactly, and is above 1 Tohm from 1 kHz up.

**Operating point at slow in power-down.** With every block off at -40 C, the stage outputs, the bottom starve nodes and the T-switch clamp level had no DC path but off currents, and through the closed resets neither had the floating gates. The first `threshold` run at slow stopped with a singular matrix at `fg2p`, and once the outputs were clamped any small change elsewhere still stopped it. Each of these nodes now has a minimum NMOS to `vss` that is on only in power-down.

**Stage-1 noise.** With 20 kohm gate resistors, sigma was still 86.9 uV at typ and 98.2 uV at fast in `noise` on the extracted core, and the stage-1 inverter pairs gave about 56 uV of the band term at fast, with the same noise frozen into stage 2 at `rst2`. Stage 1 got a wider top device (now seven 2u/4u units) at l=2u, stage 2 runs 0.5 uA at l=2u with Cin2 of 1 pF, and every corner and crossing is under 80 uV. The change costs about 3 uA of active current.

**Inverter gain below its estimate.** The first netlist claimed an inverter gain near 80 at l=1u. `amplifier` measured 44, 53 and 37.5 in stage 1 at typ, slow and fast (extracted), so the stage-1 loop gain was only about 2.5 and the total gain followed the inverters: 82.2 at fast and 81.9 at ff, 1.08 V, 85 C. At l=2u the stage-1 inverter gain is 44.6 to 60 over the corners and crossings.

**Stage current and mirror units.** The stage-1 top device was one 16u/4u device against a diode of four 1u/4u units. The 1 um units conduct more per width, so each stage-1 inverter carried 1.64 to 1.67 uA instead of the 2 uA that its comment claimed, and stage 2 carried 0.445 uA. The diode is now two 2u/4u units, and every top device is built from that unit as separate instances (seven for stage 1, two for stage 2, one for each clamp replica). `bias` loads `ib_amp` with the core's own diode, both stages in reset, and prints the sum of the top units' currents (`tops_ua`, 5.53 uA at typ for eleven units), because each inverter's current stays inside the drawn core. The extra current raised `active_ua` at typ (datasheet, Results).

**Clamp level above the stored gate.** The clamp replica (1u/4u top, 0.4u NMOS) ran at a higher current density than the inverters and sat 17 mV (typ) and 31 mV (slow) above the stored gate, so the gate-side switch saw up to 1.5 thermal voltages in hold. Each clamp replica is now a slice of its stage on one top unit, at the stage's lengths and current density. Stage 2's slice is a whole inverter and sits within 0.05 mV of `fg2p`. Stage 1's slice needs 0.91u and 0.77u devices against 3.2u and 5.4u, and narrow-width effects leave it 3.6 to 16.5 mV above `fg1p` over the corners (`amplifier`, extracted core). A slice on two units gave 6.5 mV at typ and 8.5 mV at slow on the schematic but costs 0.5 uA, and was not adopted. The rows `clamp_level_stage1` and `clamp_level_stage2` hold both within 20 mV.

**Floating-gate leakage and drift.** The kit's tunnelling model takes about 46 pA from each first floating gate at fast, but its mismatch never varies gate current, so the drift row could not see a leak imbalance. `drift` and `drift_replica` now run at code 8 with a bench PMOS of a tenth of the stage-1 PMOS's gate area on one first gate, with its source, drain and bulk on the stage's top node. Both its source and drain sit a full gate-source voltage from the gate, while the stage PMOS's drain sits near it, so this device carried about 13 pA, nearly three times the 10% share that the budget assumed. That is the estimate the rows carry. Three attempts at fast, all with 10 samples unless noted:

- Attempt 1, mirror units and the PMOS bulk on `vdd`: drift read 0.66 to 0.73 mV with the leak on `fg1p` (9 samples) and -0.54 and -0.56 mV on `fg1n` (2 samples); gate leak 44.9 pA on the schematic.
- Attempt 2, stage-1 PMOS at 5.6u/2u: the gate leak fell only to 33.2 pA, because the narrower device needs more gate-source voltage, and noise sigma rose to 80.4 uV. Rejected before a drift run.
- Attempt 3, the inverter PMOS bulk on the starve node `st` (and the replica's on `str`): the body effect lowers the gate-source voltage, and the first-gate leak fell to 18.3 pA (`amplifier`, extracted). Both drift rows and `stage2_common_mode_end` were met as then read, but the reading was about 10% low (Drift read across a drifting step, below). Read by trip searches, the nominal run gave -0.306 mV on `fg1p` and +0.251 mV on `fg1n` (`drift`, `drift_replica`, fast, extracted core).

The next three attempts cut the thin oxide on the first gates. The bench device stays a tenth of the stage-1 PMOS's gate area, with its length. Figures are at fast, from `amplifier` and `noise` on the schematic core unless noted, and drift is the nominal trip-search reading with the device on `fg1p` and on `fg1n`:

- Attempt 4, smaller stage-1 devices at the same current. Both devices at 5.6u/1u and 1.6u/1u gave a first-gate leak of 7.6 pA and a noise sigma of 88.3 uV, from the flicker noise of the smaller gates. At 8u/1.43u and 2.29u/1.43u they gave 12.8 pA and 81.7 uV. The PMOS alone at 11.2u/1u, with the NMOS kept at 3.2u/2u, gave 9.3 pA and 79.8 uV with the gain up to 90.9, and at 14u/1u 11.1 pA and 79.3 uV. An eighth top unit (2 uA an inverter) with the 14u/1u PMOS raised sigma to 80.1 uV, because the band widens with gm and the integrated noise stays near kT/C. Each PMOS met the drift target but not the noise row.
- Attempt 5, the noise bandwidth. A 0.29 pF cap_cmim from each stage-1 output to `vss` with the 14u/1u PMOS gave 75.5 uV at a bandwidth of 443 kHz at ss and 85 C, and drift read -0.196 and +0.121 mV (old core -0.317 and +0.241 mV the same way). Cin2 at 30u with Cf2 at 8.35u, the same area ratio, gave 74.3 uV but 419 kHz at ss and 85 C, too close to 400 kHz once the wiring is extracted.
- Attempt 6, kept: the 11.2u/1u PMOS with Cin2 at 28u and Cf2 at 7.8u, which load stage 1 instead of a new capacitor. On the schematic sigma was 76.9 uV and drift -0.177 and +0.107 mV. Extracted, Cin2's slower common-mode reset left stage 2's gates moving 190.3 uV over the last 0.4 us of their reset against the 200 uV row, from the common step that `rst1` puts on both stage-1 outputs. The stage-1 reset switches went from 0.5u to 0.3u, which cuts that step, and the row read 117.9 uV (`threshold`, fast, extracted core). The first-gate leak is 6.3 pA and, with ten samples, drift reads -0.160 to -0.171 mV on `fg1p` and +0.107 to +0.124 mV on `fg1n` (`drift`, `drift_replica`, fast, extracted core). The datasheet (Results) holds the CI figures.

**Code-8 term.** Read across its drifting gain step, the old drift bench gave about 0.14 mV at code 8 that the stated imbalance did not explain. Read by trip searches without an imbalance device, the threshold moves -0.030 mV at code 8 and +0.003 mV at code 0 (old core, fast, nominal, extracted core), so most of that figure was the reading. What stays is real. With the nodes saved, stage 1 and stage 2 each gave about half of it, the trim level stayed at 46.14 mV and both first gates rose alike, so it is gate current that depends on the outputs, which code 8 holds 14 mV apart at stage 1 and 134 mV apart at stage 2. It did not follow the device areas: -0.039 mV with the 11.2u/1u PMOS, -0.037 mV with the stage-2 PMOS at 1 um as well (its gate leak 2.7 pA against 6.2 pA), and -0.033 mV with the stage-1 NMOS at 1.6u/1u (schematic, fast). We therefore did not remove it. On the kept core it reads -0.026 mV at code 8 and -0.0005 mV at code 0 (fast, nominal, extracted core), about a fifth of the stated imbalance's share, and the drift rows carry it.

**Selecting the leaking gate in one deck.** `m=0` on the bench device stopped every mismatch sample with an unknown parameter. A multiplier of 1e-6 gave 'Parameter FACTUO is out of bounds' and a segmentation fault in 3 of 20 samples at fast. `alterparam` with `reset` breaks the d_cosim sequencer ('mismatched co-simulator input counts'), and B sources driving the device's terminals railed stage 2. The two sides are therefore two decks on one shared body (`drift_body.inc`).

## Layout of the core

**Buried-layer slivers from the kit's well tie.** The kit's ntap1 PCell draws an nBuLay of its own. Beside the wide well of a transistor row, from which the DRC deck derives its own buried layer, this left slivers that failed NBL.a and NBL.b in the first DRC run. The well ties are now drawn from Activ, Cont and Metal1 inside the row's well.

**rst2 coupling above the trim array.** The first extraction put 0.135 fF from `r2` onto `fg1p` and 0.055 fF onto `fg1n`, because the lowest gate track of the logic block ran `r2` about 5 um above the trim array's signal bus, which has no twin near `fg1n`. The nominal `offset` run (typ, no mismatch) read +0.054 mV extracted against -0.0025 mV on the schematic. The supplies and `ib_trim` now take the tracks nearest the array with 4 um more gap, every full-height line comes down both sides, and `r2` couples 13.3 aF onto each gate alike (-0.0033 mV).

**Open end of the step resistor.** LVS found one end of the rppd step resistor unconnected, because the `ib_trim` trunk of the decoupling capacitor joined the drain channel and not the gate channel. It was joined before the first matching LVS.

**TopMetal1 spacing after a Cf change.** A trial with Cf1 at 12.5 um left 1.45 um of TopMetal1 between the Cf1 plate and the floating-gate strip (TM1.b), since the PCell's plate reaches past its MIM. The Cf1 column now sits 2.7 um from the strip.

**Threshold raised by the array wiring.** On the extracted core the code-8 threshold read 1.697, 1.773 and 1.582 mV at typ, slow and fast against 1.603, 1.705 and 1.489 mV on the schematic (`threshold`), and +1.8 mV read `dout` low at slow. The straps and plate lines add about 4 fF onto each gate beside each bit-3 plate, about 6% of the units. The units are now drawn at 2.2 um (7.6 fF).

**Latch-up ties after the units.** The row of top units widened stage 1, and DRC found P+ and N+ active more than 20 um from a well or substrate tie (LU.a, LU.b); splitting the inverter PMOS into wells on `st` gave one more LU.a. Well ties now sit at both ends and in the middle of each unit group, with substrate ties beside each bottom device.

**Well junctions in no netlist.** The inverter PMOS sit in wells on `st1` and `st2`, and the clamp replicas' PMOS in wells on `str1` and `str2`, but PSP has no well diode and the extraction is capacitance only, so no bench simulated the wells' junctions to `vss` (Design review, F5). `make layout` now writes every drawn well's area and perimeter into `build/layout/wur_fgamp_wells.inc`, and every bench that holds the core joins it to the top nodes by name, as `stability` does on its schematic stages. This is an estimate. It first used the kit's deep n-well to substrate diode `ddnwpsub`, the nearest model that the kit has, which put about 39 fF on `st1` (two wells of 55.6 um2) and 25 fF on `st2` (two of 21.7 um2) at typ. On the old core, at fast on the extracted core, it moved `reset_settling_stage2` from 178.2 to 177.4 uV, drift from 0.3464 to 0.3465 mV (sample 1), `stage2_common_mode_end` from 0.32996 to 0.33000 V and noise sigma from 78.48 to 78.49 uV, and left the gain, bandwidth, threshold and phase margins unchanged. At typ it raised the detector level by 0.25% (`detector_loaded` 7.831 to 7.850 mV, `detector_level` 7.609 to 7.627 mV), because the wells hold `st1`, and with it each first floating gate, steadier at the carrier, so less ripple stays on `det_p`. A top-node name that the netlist does not carry leaves the estimate alone on a new node at 0 V with no error, as the first version did in the benches that hold `wur_analog` as `xrx`. A test now checks that every bench names the top nodes of each of its own cores, and `amplifier` prints the lowest of the four nodes (`well_estimate_nets`) against a renamed extraction.

## Comparator

**NMOS input pair.** The first comparator had an NMOS pair biased for a 0.55 V common mode. The stage-2 outputs sit at 0.16 V at fast and 0.35 V at slow, so the pair is now PMOS.

**StrongARM headroom at low common mode.** A single PMOS StrongARM had a 7 to 12 mV offset sigma at a 0.12 V input common mode and typ, against 2.8 mV at 0.45 V, in 10-sample runs of `comparator_offset`. The pair's source sits only about 0.5 V above the gates, so its drains cannot pass the thresholds of the two latch devices above them before the pair leaves saturation, and the latch decides with almost no preamplifier gain. The comparator is now a double tail: the PMOS pair charges its drains from `vss`, and they drive the NMOS pair of a second, NMOS StrongARM while the PMOS pair is still in saturation.

**Kickback at the clock edges.** The pair's gate charge comes and goes with the tail, and with 300 kohm and 50 fF at each input the inputs jumped by up to 320 mV at fast in `comparator`. Each input now also carries a copy of its pair device whose source and drain move opposite to the tail. With a 1 mV input the remaining spike is under 100 mV (155 mV at fast with one input at a rail), lasts a few nanoseconds and leaves under 6 uV of differential error at the next decision.

**Leakage while disabled.** With minimum-length logic the disabled cell took 15 nA at fast (`comparator`, `idle_na`). Every PMOS that is off while disabled went to 0.2 um length, and the long pull-down of the cancel node got a stacked enable device, for 7 nA. A long NMOS leaks more than a short one in this kit, so the NMOS stay at minimum length.

## Sequencer and its supply switch

**Library leakage in power-down.** The synthesised sequencer leaked 321 nA at fast in a power-down bench of its own against its 50 nA share, because each of its ten `sg13g2_dfrbpq_1` leaks about 20 nA there. The kit has no low-leakage flip-flop and the sequence needs ten. We moved the sequencer onto its own rail behind a PMOS header (`wur_seqsupply`, 4u/0.5u) that `en` turns off through an always-on inverter, and the switch with the sequencer then took 1.4 nA at fast. The always-on pull-down is a stack of two minimum-length NMOS, because the longer NMOS leaks more at fast in this kit.

**Resets at mid-rail after en fell.** The first `wur_seqsupply` left its rail to decay through the sequencer's own leakage into 1.35 pF, and `rst1` and `rst2`, which reset high, followed it. At fast the amplifier's reset inverters on `vdd` drew 10.8 uA at mid-rail, and the macro took 884 nA averaged over the 100 us after `en` fell, while the old `standby`, which started in power-down, read 34.5 nA. The resets are now active low (`rst1_n`, `rst2_n`), so every sequencer output resets to 0 V, and an NMOS discharges `vdd_seq` while `en` is low. `standby` now starts awake and averages the 100 us after the fall, and settles at 38.1 nA at fast.

**Rail discharge racing the reset.** With a minimum NMOS (0.3u/0.13u) as the discharge, the rail emptied at slow before the flops had cleared, so one output stayed at 170 mV in power-down (`standby`, slow) and every output glitched above half supply 8 ns into the next wake-up (`sequencer_wake`, slow). The discharge became a weak 0.15u/2u device, so the reset (about 15 ns at slow) finished first. Since the rail carries 45 pF of decoupling (Clock-edge dip on the logic rail, below) the reset is no longer at risk, and the rail's slow fall became the problem. With a 0.3u/0.5u discharge the rail still held 22 to 29 mV 1 us after `en` fell at fast, and the outputs of both sequencer views followed it through their leakage to 14.3 and 17.2 mV against the 10 mV of `sequencer_outputs_after_fall` (`standby`, fast). The discharge is now 0.6u/0.5u, which leaves the switch alone at 0.05 mV 1 us after the fall at fast and still lets the rail drop only 32 mV in the first 20 ns at slow. The rows `sequencer_outputs_after_fall` and `seqsupply_outputs_off` hold it.

**Outputs during the rail's rise.** In `seqsupply` every output into the blocks rises for a few nanoseconds as `vdd_seq` comes up, to 148 mV at typ and 308 mV at slow (schematic), although the d_cosim view drives each buffer's input low. Each kit buffer's inner node has not yet switched while the rail is below a threshold, so its output PMOS couples the rail onto the output. The blip stays under the switching point of the blocks' input inverters and comes before `bias_en`, so it is printed (`outputs_wake_mv`) with no row.

**ngspice stops with the kit-cell sequencer switching.** With the kit-cell sequencer on a rail that ngspice must solve (behind the header, or a plain 1 kohm), the transient stops with a NaN node at every retry soon after the reset releases (`tests/cases/sequencer_soft_rail.sp` stops at 324 ns). Bisection found no single culprit: the deck passes with only the flip-flops or only the gates on the soft rail, and every transistor replayed alone over the last accepted step is finite. Tolerances, integration order, solver, shunts and wire loads made no difference, and a step held to 1 ns passes the small deck only. The benches therefore kept the kit cells away from clock edges on a solved rail until the options of Kit cells clocked on the switched rail (below):

- `standby` started them awake on `vdd_seq` from `.ic` with their clock held, beside the d_cosim view that wakes the blocks;
- `seqsupply` held them in reset as the rail's load while the d_cosim view sequenced, until the decoupling (below);
- `current` clocked them on an ideal supply of their own with `en_seq` from the real switch and a step held to 1 ns, which adds 0.17 uA of clocked current at typ. With 10 ns, 0.5 ns or a clock shared with the comparator the same deck stopped at 16.0, 5.0 and 5.5 us, so a later change to the blocks can stop it again;
- `sequencer_wake` (outside CI) completes with steps held to 0.25 ns at typ and fast and still stops at slow.

**Clock-edge dip on the logic rail.** With the address correlator the logic holds 79 flip-flops on `vdd_seq`, and at every clock edge it draws its charge within a few nanoseconds, far faster than the header can follow. We clocked the kit cells on an ideal rail with every register flop toggling (`dout` 1010) and integrated the supply current over 50 ns from each edge:

| Corner | Rising edge pC | Falling edge pC | Within |
|---|---|---|---|
| slow | 1.00 | 1.57 | 5 ns |
| typ | 1.39 | 2.20 | 2 ns |
| fast | 2.75 | 3.85 | 2 ns |

At slow the falling edge drew 1.65 pC with `dout` 1100, which moves half the register and the whole compare logic, and 1.42 pC with a fixed-seed random pattern, against 1.66 pC for 1010 at the same first edge. The old 1.35 pF would have dipped by more than 1 V. The rail now carries 33 pF of thick-oxide NMOS in inversion with a 12 pF MIM over it, about 8000 um2 in all. The thin-oxide devices are three times denser (12.2 fF/um2 against 4.2) but leak through the gate while the rail is up, 0.41 nA/um2 for the PMOS and 3.8 nA/um2 for the NMOS at fast (ngspice, 1.32 V, 85 C), while the thick oxide leaks nothing measurable. The header went to 8u/0.5u so that the rail reaches 90% in 138 ns at typ, and the reset RC to 200 ns (2 pF) so that `en_seq` still follows the slower rail. `logicrail` holds the dip to 50 mV at slow, where it reads 32.2 mV, and 45.8 mV at typ. The synthesised netlist has no wire loads, and the routed clock tree and nets add to the charge, which the margin at slow has to cover. The wake-up draws 48.0 pC from `vdd` at typ (`seqsupply`), 240 nA over the 200 us window period.

**Decoupling as one wide device.** The first decoupling was one `sg13_hv_nmos` of w=4000u, l=2u, ng=200, and `logicrail` read a dip of 60.4 mV at slow instead of about 34 mV. An AC run of the switch showed the rail's capacitance falling from 47 pF at 1 MHz to 35 pF at 100 MHz and 13.7 pF at 1 GHz, and neither a shorter length nor narrower fingers moved that corner. The model lumps a resistance per instance whose time constant grows with the instance's total width, so the array is now 100 units of 40u/2u with m, which hold 46.8 pF to 1 GHz, as the drawn array of unit cells would.

**Logic left off the switch bench's rail.** With the 45 pF decoupling and the 295 kit cells of the logic held in reset on `vdd_seq`, `seqsupply` found no operating point at slow ('timestep too small' at the initial timepoint, and at 26 ns with `gmin=1e-15` and `chgtol=1e-15`), and took 6 to 7 minutes at typ and fast. The cells' capacitance is a few pF against the rail's 45 pF, so `seqsupply` now runs the switch with the d_cosim view and the blocks' input inverters only, in about 7 s at slow, where every row holds (rail at 90% in 130 ns, `en_seq` at 262 ns, rail at 0.2 uV 10 us after `en` falls). Its wake charge (37.1 pC at slow) therefore leaves out the logic's own; `logicrail` and `standby` run the kit cells on the rail.

**Kit cells clocked on the switched rail.** With `gmin=1e-15` and `chgtol=1e-15` ngspice runs the kit cells clocked on the real header with its decoupling, which stopped with a NaN node before. With the same options `tests/cases/sequencer_soft_rail.sp` (a plain 1 kohm, no decoupling) found no operating point within 20 minutes at typ and was stopped. On an ideal rail at a 10 ns largest step the clocked cells still stopped with 'timestep too small' at the third clock edge (slow, and typ with only one of the two options), and on the real rail at the first slow (20 ns) edge. `logicrail` therefore runs at a 10 ns largest step with a breakpoint every nanosecond across each slow edge. Trap integration ran as well but read the charge per edge up to 50% off.

**Benches too slow with the correlator's kit cells.** With 295 kit cells in the deck every Newton iteration took about 20 ms, so `current` did not finish within 20 minutes at typ and `standby` took 15.3 minutes. Each is now a command bench (`benches/split_bench.py`) that runs the receiver with the d_cosim view and the kit cells on the switch as two decks side by side and adds their currents. The switch is counted once, in the kit cells' run. `current` takes the kit cells' clocked current from `logicrail`, awake from `.ic` with the register full and `dout` 1010, averaged over two clock periods with 1 ns edges. `standby` takes it from `standby_logic`, which starts awake from `.ic`, lets `en` fall after 1 us and averages the 100 us after. At typ `standby` read 19.75 nA against 19.93 nA from the single deck, and its two runs took 24 s and 91 s.

**Measures over a window that was never reached.** `meas ... max from= to=` over a window past the last point of a stopped run returned 0 instead of failing, so `sequencer_wake` printed a collapsed rail of 0 mV from a run that had stopped at 12.5 us. Every figure over a late window now needs the run's last point past that window, and the supply readings have tests for it.

## Benches

**Carrier step.** In `detector` the default step gave about 7 points a carrier cycle and read the match 33% low (typ). With gear, even at about 90 points a cycle, the level read 3% low from numerical damping of the match. The detector deck uses trap and a breakpoint tick that is active only while the carrier is on.

**Carrier step in the chain.** With XSPICE devices in the deck ngspice lowers trtol to 1, about 55 points a carrier cycle, and the first `chain` run at typ did not finish within 12 minutes. At `xtrtol` 30 a run at typ takes about 5.5 minutes, but a copy of the deck read the detector level 7.4 mV against 10.1 mV in `detector` at typ. Loosening reltol to 2e-4 as well cut the run to 4 minutes but halved the level read, so reltol stays at 1e-4. That step read the level 8% low, and the chain now runs at 12 (Chain step, below).

**Control variable named like a node.** In the trip search's own test the stand-in comparator's output node was named `decided`, like the search's variable, and the search read that node's whole vector as its decision. It converged to -0.17 mV for a comparator that trips at +0.37 mV. No bench names a node like a variable of the search.

**Spaces inside a measured expression.** `meas tran ... find v(xamp.fg1p, xamp.fg1n)` failed in the first `threshold` run with 'bad syntax', because meas splits its line at spaces, so the settling rows printed nothing. The benches form the difference as a vector with `let` and measure that.

**Control blocks in included files.** Run by plain ngspice, a `.control` block in an `.include`d file ran before the circuit was loaded, so the trip search's test had no circuit to run. signoff inlines `$ROOT` includes, so the benches were not affected; the tests inline the shared control files the same way.

**Frozen noise overstated in hold.** Stage-1 output noise integrated in hold gave 95 uV at fast, because `out1` carries feedthrough from the input up to 100 MHz. Stage 2 stores only the voltage across Cin2, and above its reset loop's band `fg2` follows `out1`. `noise` now reads that voltage with stage 2 in reset, which gave 79.6 uV instead of 95 uV on the earlier circuit.

**The d_cosim image runs once.** An `ac` analysis ahead of the transient in `offset` left the sequencer dead ('This VVP simulation has already run and can not be reused'), and none of 30 samples at typ gave a figure. The plate ratio of the charge input is now read from the instances' capacitances at the first stop of the transient; before any analysis they read 0.

**Trip search range.** The threshold search's steps added up to 1.77 mV, so on the extracted core at slow it stopped at 1.773 mV, which met the step row while +1.8 mV read low. The search now starts at 1.6 mV.

**Offset samples lost to 'timestep too small'.** Each of three CI runs lost one of its 90 `offset` samples a few nanoseconds after a clock edge, at a comparator decision (slow samples 20 and 14, fast sample 4), and `set ngdebug` showed a NaN node at every retry. The first came at a resume on the edge at which `valid` rises, so the search now resumes in the clock's high phase like every other stop. Moving the d_cosim view's buffers from the switched rail to `vdd` did not cure it. The offset and threshold decks now take gmin=1e-15, as the comparator benches did, and 180 offset samples (two seeds, three corners) and the threshold bench at every corner then ran without a stop.

**Stability bench after the core was drawn.** Once `wur_trim` was drawn inside `wur_fgamp` and no longer a cell of its own, `stability` stopped with 'unknown subckt wur_trim', because the bench builds the stages from their subcircuits to break the loop at the Cf plates. It now includes the trim array's schematic and runs on the schematic stages without wire estimates.

**Benches that never ran.** `sequencer_cosim` and `sequencer_leak` stood in the models configuration with no row, so signoff never ran them, and the review table named `sequencer_leak` as a cover. `seqsupply` took the place of the first, with rows at every corner, and the second was removed because `standby` runs the same kit cells behind the switch. The long records `chain_long` and `sequencer_wake` moved to `long/devwakereceiver.toml`, outside CI.

**Settling rows that could not fail.** `detector_gate_settling`, `reset_settling_stage1` and `reset_settling_stage2` read the change of the difference of two matched halves in runs without mismatch, so a gate bias or reset loop a hundred times slower read the same. Each row now reads the larger change of either node, and of their difference, against the node's own value at the end of the window (`settle_read.inc`). In its test an RC node with a time constant a hundred times longer reads 295.9 uV and the settled node reads 0. Stage 2's gates then moved up to 178.2 uV at fast over the last 0.4 us of their reset against the 200 uV row (`threshold`, extracted core): the common step that `rst1` puts on both stage-1 outputs settles slowly through stage 2's common-mode reset loop, whose inverters share their starve devices. This is common mode only. Smaller stage-1 reset switches brought it to 116.2 uV (Floating-gate leakage and drift, attempt 6).

**Offset sample stopped by the well estimate.** In the clean-clone CI run of the kept core, offset sample 9 at fast stopped with 'timestep too small' 3 ns after the clock edge at 24 us, with the blame on the area diode of `ddnwpsub` on `st1`. With the diode's capacitance alone, or as linear capacitors of other values, it still stopped at the same instant and blamed `clk`, while without the wells it ran, so the wells only moved a decision onto a bad step. The same deck ran with trap integration or with `chgtol=1e-16`. The estimate is now the zero-bias capacitance of `ddnwpsub` as a linear capacitor on each well, the largest that the wells reach under their reverse bias (their reverse current is a few fA), and the offset deck takes `chgtol=1e-16` beside its `gmin=1e-15`. The 90 offset samples then ran without a stop.

**Drift read across a drifting step.** The drift row took its gain from the output's change across a plate step at 117 us, read from 116 to 116.5 us and from 121 to 121.5 us. The outputs kept drifting through those 5 us, so the gain read about 10% high and the drift about 10% low. At code 8 the differential reading also sits 134 mV from balance, where the stages' transfer sags as their common mode climbs. On the old core the replica side's differential reading gave +0.107 mV while trip searches found the threshold 0.251 mV higher at the end (`drift_replica`, fast, nominal, extracted core). `drift` and `drift_replica` now find the threshold by an 11-decision trip search at the start and at the end of the window, with decisions 100 us apart, and `drift_mv` is their difference. The differential reading stays beside it as `drift_diff_mv`, with the gain of small pulses on the bench plate read against the drift line and taken at each end. On the old core that gain fell from 88.5 to 85.5 over the window, and the reading moved to +0.187 mV. The remaining 0.064 mV is probably the transfer's curvature so far from balance, which a 0.2 mV pulse cannot see, but no run separated it. On the new core the two readings agree within 0.015 mV in every sample, and the known-answer tests hold both within 2% at 0.4 mV.

**Chain step.** The chain first ran at `xtrtol` 10, which read the detector level at its first '1' within 0.8% of `detector_loaded` at every corner. We ran copies of the chain deck at 10, 12, 14 and 20 at typ, slow and fast (extracted core, three runs at a time on this machine) against `detector_loaded` at the same corner (7.831, 9.792 and 6.584 mV):

| `xtrtol` | typ mV | typ ratio | typ s | slow mV | slow ratio | slow s | fast mV | fast ratio | fast s |
|---|---|---|---|---|---|---|---|---|---|
| 10 | 7.846 | 1.002 | 585 | 9.817 | 1.003 | 555 | 6.529 | 0.992 | 570 |
| 12 | 7.802 | 0.996 | 515 | 9.766 | 0.997 | 530 | 6.491 | 0.986 | 526 |
| 14 | 7.744 | 0.989 | 470 | 9.705 | 0.991 | 495 | 6.443 | 0.979 | 455 |
| 20 | 7.562 | 0.966 | 395 | 9.477 | 0.968 | 400 | 6.275 | 0.953 | 380 |

Every run decoded 0101 with no bit errors and woke in 15.0 us. At 20 the level falls out of the 0.97 to 1.03 of `chain_detector_level` at every corner, and at 14 fast keeps only 0.9% of margin. The chain decks now run at 12, whose worst ratio (0.986 at fast) stays 1.4% inside the band, and which saves about 8% of the run time against 10.

**Detector rows loaded with 2 pF.** The detector bench loaded each output with 2 pF to `vss`, which read 6 to 7% above the receiver's own level. Every copy in `detector` now drives the amplifier in hold with the disabled comparator and `wur_analog`'s wire estimates, and the resets open 8 and 9 us after `bias_en`. The run takes about 6 minutes at typ and fast and 10 at slow, against about 1 minute before.

**Wire estimate on the gate bias node.** The loaded `detector` reads about 3% below `detector_loaded` at typ (7.60 against 7.83 mV). The cause is the 10 fF wire estimate that `wur_analog` puts on `ib_det`, which `model_detector.sp` leaves out: the same deck with that estimate read 7.574 mV, and 7.718 mV at trtol 1 (typ, extracted core). `detector_loaded` is left as it is, because the model's `trip_detector_level` reads it; it belongs with the model's next revision.

**Benches that named the inside of blocks.** `noise` read the gate resistors' share from the devices `xrbs` and `xrbr` inside the detector, and `bias` loaded the top units through the core's schematic subcircuits, and neither exists once the block is drawn (Design review, F4). `noise` now takes the share as the difference of two `.noise` runs, the second with a noiseless 1 ohm for AC only from each detector gate to `ib_det`, which read 20.010 uV against 20.003 uV from the device names at typ and 20.911 against 20.903 uV at fast. `bias` loads `ib_amp` and `ib_trim` through the core's own ports.

**Parameters given to the chain bench.** `signoff sim ... chain --corner typ --at emf=0.00317` ran the -40 dBm case and printed its 7.85 mV level. The chain bench wrote its deck through the model bench's writer, and the deck's own `.param ten=2u code=8 emf=6.325m` came after the header's `.param emf=0.00317`. ngspice takes the last `.param` of a name for every line that uses it, earlier lines and `.csparam` included. The chain bench now writes its own decks (`chain_bench.py`) and repeats the header's `.param` lines after the deck, and it refuses a parameter that none of its decks names. The same run then printed 2.042 mV in the chain and 2.063 mV in `detector_loaded` (typ, extracted core), 0.26 of the -40 dBm levels, as the square law gives for -46 dBm, with no bit errors.

**Checkout paths with capitals.** ngspice lowercases every deck line, double-quoted strings too, so the d_cosim image path `$ROOT/build/rtl/wur_sequencer.vvp` named a file that did not exist in a checkout under a folder with capitals. Icarus printed 'Unable to open input file', d_cosim ran with no ports and only warnings, and the chain read 'valid never rises'. Only a `.model` line's `file="..."` keeps its case, and a string parameter in `sim_args` is lowercased as well. signoff runs the plain decks in folders of its own, so a path relative to the run folder is no fix either. `make rtl` therefore stops in such a checkout with a message that names the cause, both bench runners refuse a co-simulated deck there, and 'Unable to open input file' voids a run.

**The detector into the amplifier in hold ran three times a corner.** `detector_loaded` ran as its own bench, again inside `chain` and again inside `model` at typ and slow. `detector_level_loaded` now reads the level that `chain` prints from its own run of the deck, and the stand-alone bench moved to `long/devwakereceiver.toml`, where `make predict` runs it. This saves one run of 80 to 101 s a corner in CI.

**CI over its 30 minutes.** The clean-clone CI run of commit aa3ea74 took 36.5 minutes: 35.0 minutes of rows with six signoff jobs. Summed over its runs, `offset` took 63.5 minutes (90 samples), `model` 39, `chain` 32 (two processes a run), `detector` 30, `drift` and `drift_replica` 21 and `comparator_offset` 13.5, about 190 core-minutes on 8 cores. Three things kept the run long:
- Six jobs left two cores idle for most of the run, to give the model's own second process room. `make check` now runs signoff with one job a core, and the chain and model commands' second processes share the cores for their first minutes.
- Every transient that held a trip search took a largest step of 10 ns, also between decisions where nothing moves. At 50 ns four `offset` samples (typ 3, slow 7, fast 1 and 9, rerun from the run folders of the aa3ea74 CI run, extracted core) gave the same residual and raw offset to 1 nV, with 21% fewer accepted steps and 13% less time. `threshold` keeps 10 ns, because at 50 ns its settling figures read 1 to 3 uV higher.
- `detector` ran its three copies of the match (tuned, 10% high, 10% low) in one deck, about 10 minutes at slow, and its runs were queued after the model's, so the slow run ended 4 minutes after every other run. Each copy is now a run of its own (`detune` 1, 1.1 and 0.9 in the rows' conditions), which took 1.9 minutes for all three at typ side by side (`signoff sim ... detector --corner typ`, extracted core), and the deck's largest step before the carrier is 20 ns, where the tick sets it under the carrier. The levels moved by at most 0.9% (typ: 7.545, 5.371 and 5.727 mV against 7.585, 5.419 and 5.712 mV), now that each copy sets its own steps.

`comparator_offset` (schematic comparator) at a 5 ns largest step instead of 1 ns took a third of the time, but in a `make check` in the working tree typ sample 10 stopped with 'timestep too small' at its first clock edge, and a 1 ns tick from 10 ns before the edge was slower than 1 ns throughout, so the bench keeps 1 ns. Its low-common-mode figure moves by up to 0.3 mV with the step (typ sample 1: -1.199, -1.111, -1.218 and -1.394 mV at 0.5, 1, 5 and 20 ns), against limits of 15 mV. With the first two changes and the detector in one deck, `make check` in the working tree took 25.6 minutes (rows 24.3 minutes, the slow `detector` run last). The clean-clone CI run of commit 41892d2, with all three changes, took 21.4 minutes (rows 20.1 minutes).

## Model

**Trip runs at the XSPICE trtol.** The first single-bit trip runs of `model` (typ) set no `xtrtol`, so ngspice took trtol 1 because of the d_cosim sequencer, and each had run 7 minutes without finishing when it was stopped. The trip deck now sets `xtrtol` to 7, the trtol at which `detector` runs. At -40 dBm and typ (extracted core) a 58 ps tick read the level 0.1% higher than 115 ps (7.760 against 7.750 mV) and trtol 1 read it 1.9% higher (7.897 mV, in 16 minutes).

**Detector level below the detector bench.** The -40 dBm trip run at typ read 7.750 mV against 8.348 mV in `detector` (0.928), and finer steps moved it by at most 2%, so the step was not the cause. `detector` loads each output with 2 pF to `vss`, which holds `det_p` still at the carrier. In the receiver `det_p` drives Cin into a floating gate of only a few hundred femtofarads at 868 MHz, so more carrier stays on the follower's source. A copy of `detector` with 2 pF in series with 0.45 pF read 8.02 mV (typ, schematic detector), and the detector driving the extracted amplifier in hold (`detector_loaded`) read 7.830 mV, 6.2% below the bench. The model therefore takes its level from `detector_loaded`, and the trip runs are held to that level (`trip_detector_level`). The `detector` rows now drive the amplifier in hold too (Detector rows loaded with 2 pF, above).

**Hold paths of 1e9 H in a transient.** The first `detector_loaded` deck held the amplifier in hold as the AC benches do, with 1e9 H from each output to its floating gate. At slow it stopped with 'timestep too small' at `ib_amp` on the carrier's first steps, and a measure past the stop read 0, so the deck printed a level of 6e-8 mV. The stages are now held by their own resets, opened in the receiver's order before the carrier starts, and the level needs the run's last point past its window. At typ both forms read 7.830 mV.

**Trip runs and CI time.** In the first whole CI run the two trip runs of each `model` run took 15 minutes beside the other benches, `current` ran past its 10-minute limit at typ, and CI took 36 minutes. Without the carrier the trip deck reaches the bit in 21 s, so almost all of its time is the 115 ps tick. At 230 ps one trip run took 364 s alone at typ and read 7.841 mV against 7.750 mV, so the trip deck takes that tick, `make check` leaves two cores free for the model's own processes, and `current` may run 20 minutes.
