# Corner crossings

The three locked corners pair slow devices with cold, wcs passives and the low supply, and fast devices with hot, bcs passives and the high supply. The crossings take the other pairings that the specification's ranges allow, and each block's shortest bench runs once at each of them, outside CI:

    make crossings JOBS=4

The target runs `signoff sim` on `crossings/devwakereceiver.toml`, which includes the models configuration and adds only these corners. It prints one line of figures for every bench and crossing (also kept in `build/signoff/crossings.log`), and signoff's own table of rows in `build/signoff/crossings/spec/table.md` marks each row met or missed. The target exits non-zero while any row misses. A row that names a supply or temperature of its own also runs at every crossing with that value moved; those runs gave no miss beyond the ones below.

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| `ff_lv_hot` | ff | 1.08 V | 85 C | bcs |
| `ss_lv_hot` | ss | 1.08 V | 85 C | wcs |
| `ff_hv_cold` | ff | 1.32 V | -40 C | bcs |
| `ss_bcs_cold` | ss | 1.08 V | -40 C | bcs |
| `ff_wcs_hot` | ff | 1.32 V | 85 C | wcs |

## Results

Run on 2026-12-23 with `make crossings JOBS=4` on the circuit of commit 7713685, in 17 minutes. `wur_fgamp` is its extracted netlist (capacitance only) with the estimate of its wells' junctions, and every other block is its schematic, with the kit-cell sequencer from `make synth`. A miss is marked **miss**, and a row limited to typ is only printed here.

| Bench | Figure | Row | ff_lv_hot | ss_lv_hot | ff_hv_cold | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| `bias` | `ib_det_ua` | 0.98 to 1.02 at typ | 0.996 | 0.976 | 1.023 | 0.976 | 1.015 |
| `bias` | `ib_trim_ua` | 0.98 to 1.02 at typ | 1.000 | 0.983 | 1.030 | 0.991 | 1.018 |
| `bias` | `ib_amp_ua` | 0.98 to 1.02 at typ | 0.998 | 0.985 | 1.023 | 0.990 | 1.014 |
| `bias` | `tops_ua` | none | 5.539 | 5.395 | 5.682 | 5.354 | 5.669 |
| `bias` | `pd_na` | none | 22.8 | 1.24 | 1.15 | 0.131 | 26.8 |
| `detector` | `level_mv` | at least 3 | 6.17 | 6.54 | 9.16 | 8.98 | 6.73 |
| `detector` | `level_hi_mv` | at least 3 | 4.37 | 4.70 | 6.58 | 6.46 | 4.75 |
| `detector` | `level_lo_mv` | at least 3 | 4.73 | 4.89 | 7.05 | 6.88 | 5.01 |
| `detector` | `settle_uv` | at most 10 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 |
| `amplifier` | `gain` | 80 to 120 | 89.5 | 94.5 | 100.8 | 104.3 | 90.5 |
| `amplifier` | `bw_khz` | 400 to 800 | 542 | 440 | 678 | 634 | 469 |
| `amplifier` | `leak1_pa` | at most 50 at fast | 6.3 | 1.0 | 3.9 | 0.9 | 6.3 |
| `amplifier` | `leak2_pa` | none | 5.02 | 0.92 | 3.03 | 0.88 | 5.09 |
| `amplifier` | `clamp1_mv` | within 20 | 3.6 | 15.0 | 5.2 | 16.5 | 3.6 |
| `amplifier` | `clamp2_mv` | within 20 | -0.01 | 0.03 | -0.00 | 0.03 | -0.04 |
| `amplifier` | `wells_low_v` | at least 0.2 | 0.503 | 0.676 | 0.647 | 0.815 | 0.505 |
| `stability` | `pm1_deg` | at least 60 | 133.7 | 130.9 | 129.7 | 128.2 | 132.9 |
| `stability` | `pm2_deg` | at least 60 | 118.3 | 116.8 | 115.8 | 115.0 | 117.9 |
| `threshold` | `step_mv` | 1.4 to 1.8 | 1.478 | 1.736 | 1.495 | 1.425 | **1.805 miss** |
| `threshold` | `dout_14` | 0 | 0 | 0 | 0 | 0 | 0 |
| `threshold` | `dout_18` | 1 | 1 | 1 | 1 | 1 | **0 miss** |
| `threshold` | `settle1_uv` | at most 20 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 |
| `threshold` | `settle2_uv` | at most 200 | 83.2 | 45.6 | 95.8 | 47.6 | 95.6 |
| `threshold` | `overshoot2_pct` | none | 0.20 | 0.60 | 0.04 | 0.07 | 0.36 |
| `comparator` | `decide_ns` | at most 200 | 6.8 | 10.0 | 3.7 | 8.7 | 4.8 |
| `comparator` | `errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| `comparator` | `kick_mv` | none | 101 | 81 | 143 | 78 | 155 |
| `noise` | `sigma_uv` | at most 80 | 76.6 | 72.5 | 60.7 | 60.8 | 72.3 |
| `noise` | `band_uv` | none | 54.6 | 51.8 | 43.0 | 43.0 | 51.7 |
| `noise` | `frozen_uv` | none | 52.8 | 49.9 | 42.1 | 42.2 | 49.6 |
| `noise` | `ktc2_uv` | none | 10.3 | 9.0 | 7.7 | 7.6 | 9.2 |
| `noise` | `band_gate_uv` | at least 10 | 20.3 | 20.2 | 19.1 | 18.3 | 21.0 |
| `seqsupply` | `vdd_seq_up_ns` | at most 1000 | 13.7 | 19.6 | 8.3 | 13.3 | 12.3 |
| `seqsupply` | `en_seq_ns` | at most 1000 | 37.2 | 59.4 | 32.3 | 43.6 | 46.6 |
| `seqsupply` | `reset_after_rail_ns` | at least 0 | 23.6 | 39.8 | 24.0 | 30.4 | 34.3 |
| `seqsupply` | `awake` | 1 | 1 | 1 | 1 | 1 | 1 |
| `seqsupply` | `outputs_wake_mv` | none | 90 | 135 | 188 | 308 | 95 |
| `seqsupply` | `outputs_off_mv` | -300 to 50 | 1.1 | -5.9 | **56.1 miss** | -36.7 | 2.2 |
| `seqsupply` | `vdd_seq_off_mv` | -50 to 50 | 0.10 | 0.03 | 0.03 | 0.02 | 0.14 |
| `standby` | `powerdown_na` | at most 150 at fast | 45.8 | 18.9 | 20.6 | 17.1 | 55.5 |
| `standby` | `settled_na` | none | 30.05 | 1.54 | 3.22 | 0.14 | 37.62 |
| `standby` | `awake` | 1 | 1 | 1 | 1 | 1 | 1 |
| `standby` | `outputs_1us_mv` | -300 to 10 | 1.2 | -26.8 | -29.2 | -36.0 | 2.3 |


## Findings

- The code-8 threshold spans 1.43 to 1.81 mV over the crossings, almost the whole 1.4 to 1.8 mV window, because the rppd step resistor and the unit capacitors move together at 85 C with wcs passives. `ff_wcs_hot` misses by 5 uV, and +1.8 mV then reads `dout` low. No locked corner pairs fast devices with wcs passives, so the case is listed in pending. Before the trim units were drawn 6% smaller, `ss_lv_hot` missed too (1.825 mV), which stays as the row `threshold_above_slow_hot`.
- At `ff_hv_cold` the sequencer's outputs into the blocks climb to 56.1 mV by 10 us after `en` falls, while the rail is discharged to 0.03 mV. A single `seqsupply` run there with `tstop` moved to 118 us (`--at tstop=118u`) peaked at 76.1 mV 17 us after the fall, within the 100 us that it ran. Once the rail is down the buffers no longer hold their outputs low. The likely source is the gate leakage of the receiving inverters on `vdd` at 1.32 V, against junction leakage to `vss` that is smallest cold, but this was not separated in a run. The level stays far below the input inverters' switching point, and `standby` settles at 3.3 nA there, but the row misses and is listed in pending.
- While the rail rises, every output blips for a few nanoseconds, to 308 mV at `ss_bcs_cold`, although the sequencer drives each buffer's input low. The blip comes before `bias_en` and stays under the switching point of the blocks' input inverters.
- The rail is up within 20 ns and `en_seq` is released within 60 ns of `en` at every crossing, after the rail and long before the first clock edge 1 us later. The reset still clears every flop before the rail goes (`standby`, `outputs_1us_mv`).
- Noise is highest at `ff_lv_hot` (76.6 uV), the amplifier's gain lowest there (89.5) and its bandwidth lowest at `ss_lv_hot` (440 kHz). These cases are kept as the rows `noise_sigma_fast_low_supply`, `amp_gain_fast_low_supply` and `amp_bandwidth_slow_hot`. The first crossing run, with stage 1 at 0.75 uA an inverter and l=1u, missed the noise row at the three hot crossings (98.4 uV at `ff_lv_hot`).
- The bias currents stay within 3% at every crossing; their 2% target applies at typ only. Both stages keep more than 110 degrees of phase margin, and the trim step overshoots by less than 1%.
- The first floating gates leak at most 6.3 pA (`ff_wcs_hot`), and the stage-1 clamp sits 3.6 to 16.5 mV above its gate, highest cold with slow devices. Stage 2's gates move at most 95.8 uV over the end of their reset. The detector, loaded by the amplifier in hold, gives at least 4.37 mV (`ff_lv_hot`, node capacitance 10% high).
