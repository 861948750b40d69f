# Corner crossings

The three locked corners pair slow devices with cold, wcs passives and the low supply, and fast devices with hot, bcs passives and the high supply. The crossings below take the other pairings that the specification's ranges allow. We run each block's shortest bench once at each of them, outside CI, with

    make crossings

which calls `signoff sim crossings/devwakereceiver.toml` on the benches `bias`, `detector`, `amplifier`, `stability`, `threshold`, `comparator` and `noise`. The configuration `crossings/devwakereceiver.toml` includes the project's own and adds only the corners.

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| `ff_lv_hot` | ff | 1.08 V | 85 C | bcs |
| `ss_lv_hot` | ss | 1.08 V | 85 C | wcs |
| `ff_hv_cold` | ff | 1.32 V | -40 C | bcs |
| `ss_bcs_cold` | ss | 1.08 V | -40 C | bcs |
| `ff_wcs_hot` | ff | 1.32 V | 85 C | wcs |

## Results

Every figure below is from one `make crossings` run, made after the stage-1 current of the amplifier was raised for noise and the trim units were drawn 6% smaller. `wur_fgamp` is its extracted netlist (capacitance only), and every other block is its schematic. Figures that miss their row are marked **miss**. The target exits non-zero while any row misses.

| Bench | Figure | Row | ff_lv_hot | ss_lv_hot | ff_hv_cold | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| `bias` | `ib_det_ua` | 0.98 to 1.02 at typ only | 0.996 | 0.976 | 1.023 | 0.976 | 1.015 |
| `bias` | `ib_trim_ua` | 0.98 to 1.02 at typ only | 1.000 | 0.983 | 1.030 | 0.991 | 1.018 |
| `bias` | `ib_amp_ua` | 0.98 to 1.02 at typ only | 0.999 | 0.985 | 1.023 | 0.991 | 1.014 |
| `detector` | `level_mv` | at least 3 | 6.84 | 7.30 | 9.93 | 9.81 | 7.43 |
| `detector` | `level_hi_mv` | at least 3 | 4.79 | 5.15 | 7.09 | 7.05 | 5.20 |
| `detector` | `level_lo_mv` | at least 3 | 5.23 | 5.42 | 7.62 | 7.52 | 5.54 |
| `detector` | `settle_uv` | at most 10 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 |
| `amplifier` | `gain` | 80 to 120 | 87.5 | 92.3 | 98.5 | 101.6 | 88.8 |
| `amplifier` | `bw_khz` | 400 to 800 | 516 | 439 | 624 | 618 | 449 |
| `amplifier` | `inv1_gain` | none | 44.6 | 48.1 | 56.3 | 60.0 | 44.8 |
| `amplifier` | `inv2_gain` | none | 47.6 | 51.9 | 61.4 | 66.1 | 47.7 |
| `stability` | `pm1_deg` | at least 60 | 133.0 | 130.9 | 128.3 | 127.5 | 132.1 |
| `stability` | `pm2_deg` | at least 60 | 118.2 | 117.0 | 115.4 | 115.0 | 117.6 |
| `threshold` | `step_mv` | 1.4 to 1.8 | 1.478 | 1.736 | 1.495 | 1.431 | **1.805 miss** |
| `threshold` | `dout_14` | 0 | 0 | 0 | 0 | 0 | 0 |
| `threshold` | `dout_18` | 1 | 1 | 1 | 1 | 1 | **0 miss** |
| `threshold` | `settle1_uv` | at most 20 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 |
| `threshold` | `settle2_uv` | at most 200 | 0.51 | 0.05 | 0.55 | 0.01 | 0.92 |
| `threshold` | `overshoot1_pct`, `overshoot2_pct` | none | 0.20, 0.29 | 0.44, 0.61 | 0.06, 0.08 | 0.06, 0.09 | 0.38, 0.55 |
| `comparator` | `decide_ns` | at most 200 | 6.8 | 10.0 | 3.7 | 8.7 | 4.8 |
| `comparator` | `errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| `noise` | `sigma_uv` (estimate) | at most 80 | 78.1 | 72.6 | 61.5 | 61.1 | 73.3 |
| `noise` | `band_uv`, `frozen_uv`, `ktc2_uv` | none | 55.3, 54.0, 11.3 | 51.6, 50.1, 9.9 | 43.3, 42.8, 8.5 | 43.0, 42.6, 8.4 | 52.2, 50.5, 10.1 |

## Findings

- The first crossing run, with stage 1 at 0.75 uA an inverter and l=1u inverters, missed the noise row at the three hot crossings (98.4 uV at `ff_lv_hot`, 95.8 at `ss_lv_hot`, 93.7 at `ff_wcs_hot`). Stage 1 now runs 2 uA an inverter at l=2u, and the worst crossing gives 78.1 uV. The case stays as the row `noise_sigma_fast_low_supply` (fast devices and passives, 1.08 V, 85 C).
- The code-8 threshold spans 1.43 to 1.81 mV over the crossings, almost the whole 1.4 to 1.8 mV window, because the rppd step resistor and the unit capacitors move together at 85 C with wcs passives. Only `ff_wcs_hot` misses, by 5 uV, and +1.8 mV then reads `dout` low. No locked corner pairs fast devices with wcs passives, so this case is listed as open. The first run, before the trim units were drawn 6% smaller, missed at `ss_lv_hot` too (1.825 mV), which stays as the row `threshold_above_slow_hot`.
- The amplifier's gain is lowest at `ff_lv_hot` (87.5) and its bandwidth at `ss_lv_hot` (439 kHz). They are kept as the rows `amp_gain_fast_low_supply` and `amp_bandwidth_slow_hot`.
- The bias currents stay within 3% at every crossing. Their 2% target applies at typ only.
- Both stages keep more than 110 degrees of phase margin, and the trim step overshoots its settled value by less than 1% at every crossing, as the margins predict.
