import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import values as value_table  # noqa: E402
import wur_model  # noqa: E402
import wur_packet  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "devwakereceiver.toml"
CORNERS = ["typ", "slow", "fast"]

# NETLIST OF EACH BENCH
# Every bench that instantiates wur_analog or wur_fgamp simulates the drawn core's extracted netlist
# beside the other blocks' schematics; stability builds its loops from the schematic stages.
NETLIST = {
    "chain": "extracted core",
    "chain_long": "extracted core",
    "chain_address": "extracted core",
    "current": "extracted core",
    "standby": "extracted core",
    "offset": "extracted core",
    "threshold": "extracted core",
    "drift": "extracted core",
    "drift_replica": "extracted core",
    "noise": "extracted core (estimate)",
    "amplifier": "extracted core",
    "stability": "schematic stages",
    "detector": "extracted core",
    "bias": "extracted core",
    "comparator": "schematic",
    "comparator_offset": "schematic",
    "seqsupply": "schematic",
    "logicrail": "schematic, kit-cell logic",
    "model": "model",
    "sequencer": "RTL",
    "correlator": "RTL, on recorded step responses of the extracted core",
    "flow": "routed layout",
}


class DatasheetError(Exception):
    pass


# ROWS OF THE CONFIGURATION
def load_config(path):
    """Rows, benches and corners of a configuration; the specification's rows (from the limits
    file that it includes) come first, each marked by its source."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    parts = []
    if "include" in config:
        parts.append(("specification", tomllib.loads((ROOT / config["include"]).read_text())))
    parts.append(("project", config))
    merged = {"spec": [], "bench": [], "corner": []}
    for source, part in parts:
        for key in merged:
            for entry in part.get(key, []):
                merged[key].append(dict(entry, source=source))
    return merged


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"within {row['max']:g}" if row["min"] == -row["max"] else f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        return "printed only"
    return text + (" (stretch)" if row.get("stretch") else "")


def format_value(values, condition):
    if len(values) == 2:
        text = f"{min(values):.3g} / {max(values):.3g}"
    elif len(values) == 1:
        text = f"{values[0]:.4g}"
    else:
        text = f"{min(values):.3g} to {max(values):.3g}"
    return f"{text} ({condition})" if condition else text


def results_table(rows, table):
    lines = ["| Row | Limit | Unit | typ | slow | fast | Bench | Netlist |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        if name not in table:
            continue
        cells = []
        for corner in CORNERS:
            found = [(condition, got) for (where, condition), got in table[name].items() if where == corner]
            cells.append("; ".join(format_value(got, condition) for condition, got in found))
        bench = row["figure"].split(".")[0]
        if bench not in NETLIST:
            raise DatasheetError(f"row {name}: bench {bench} has no netlist class in the datasheet")
        about = row.get("about", name.replace("_", " ")).replace("|", "/")
        lines.append(f"| {about} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} "
                     f"| `{bench}` | {NETLIST[bench]} |")
    return "\n".join(lines)


def rows_of(config, source):
    return [row for row in config["spec"] if row["source"] == source]


# FIXED TEXT
DESCRIPTION = """\
devwakereceiver is a duty-cycled OOK wake-up receiver macro for an 868 MHz radio on IHP SG13G2.
It decodes 250 kb/s at -40 dBm from 1.08 to 1.32 V and -40 to 85 C. An off-chip series inductor
lifts the carrier onto a subthreshold NMOS source-follower detector, whose source rises with the
square of the carrier amplitude, and a matched replica follower gives the reference. Two
capacitively coupled stages of current-starved inverters amplify the difference. At every
wake-up each floating gate is reset to its inverter's switching point, which cancels the offset
of everything before it. A 4-bit capacitor array on the replica side then steps the threshold
in 0.2 mV steps, and a StrongARM comparator decides at 1 MHz. A SystemVerilog sequencer on its
own switched rail orders bias enable, reset release, threshold step and output release."""

DIAGRAM = """\
```
 rf 50R --L (Q=15)--+-- rf_in --[wur_detector]-- det_p/det_n --[wur_fgamp + wur_trim]-- amp_p/amp_n --[wur_comparator]-- dout
                 C_pad                ^                                ^                                    ^
 iref --[wur_bias]---------------------+--------------------------------+                                  clk
 en --[wur_seqsupply]-- vdd_seq, en_seq --[wur_sequencer]-- bias_en, rst1_n, rst2_n, trim[3:0], comp_en, valid
```"""

PINS = """\
| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `rf_in` | input | carrier after the off-chip series inductor; the pad capacitance is the match's shunt element |
| `iref` | input | 1 uA reference current; the input opens while `en` is low |
| `clk` | input | 1 MHz, needed only while `en` is high |
| `en` | input | wake-up window, asynchronous; low is power-down |
| `code[3:0]` | input | threshold, 0.2 mV a step referred to the detector output; code 8 gives 1.6 mV |
| `dout` | output | comparator decision, held by the SR latch between clock edges |
| `valid` | output | high once every decision is valid |"""

SEQUENCE = """\
| Rising `clk` edge after `en` | Event |
|---|---|
| 2 | `bias_en` rises, both amplifier stages in reset |
| 10 | `rst1_n` rises, stage 1 holds its floating-gate charge |
| 11 | `rst2_n` rises, stage 2 stores stage 1's settled output |
| 12 | the code's trim plates step from 0 to 50 mV |
| 14 | `comp_en` and `valid` rise |"""


def conditions_table(config):
    lines = ["| Corner | Devices | Supply | Temperature | Resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    return "\n".join(lines)


# MODEL PARAMETERS FROM THE VALUE TABLE
# The model takes each corner's block-bench figures. Drift is simulated at fast only, where
# leakage is highest, so that figure bounds the other corners too.
def corner_parameters(table, corner):
    offset_mean, offset_sigma = value_table.spread(table, "offset_residual", corner)
    drift_samples = table.get("drift", {}).get(("fast", ""))
    if not drift_samples:
        raise value_table.ValuesError("no value of drift at fast")
    drift = max(abs(value) for value in drift_samples)
    return wur_model.Parameters(
        detector_level_mv=value_table.single(table, "detector_level_loaded", corner),
        threshold_trip_mv=value_table.single(table, "threshold_step", corner),
        gain=value_table.single(table, "amp_gain", corner),
        bandwidth_khz=value_table.single(table, "amp_bandwidth", corner),
        noise_band_uv=value_table.single(table, "noise_band", corner),
        noise_frozen_uv=value_table.single(table, "noise_frozen", corner),
        noise_ktc2_uv=value_table.single(table, "noise_ktc2", corner),
        offset_mean_mv=offset_mean,
        offset_sigma_mv=offset_sigma,
        drift_mv=drift,
    )


# PLOTS
COLOURS = {"typ": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_detector(parameters, path):
    plt, figure, axes = new_figure()
    powers = [-60 + 0.5 * k for k in range(61)]
    for corner, p in parameters.items():
        axes.semilogy(powers, [wur_model.detector_level_mv(p, power) for power in powers],
                      color=COLOURS[corner], label=f"{corner} (model)")
        axes.semilogy([wur_model.REFERENCE_DBM], [p.detector_level_mv], "o", color=COLOURS[corner])
    axes.set_xlabel("input power available from 50 ohm (dBm)")
    axes.set_ylabel("det_p - det_n (mV)")
    axes.legend(fontsize=8)
    save(plt, figure, path)


def plot_error_rate(parameters, path, code):
    plt, figure, axes = new_figure()
    powers = [-56 + 0.1 * k for k in range(161)]
    for corner, p in parameters.items():
        rates = [max(wur_model.bit_error_rate(p, power, code), 1e-12) for power in powers]
        axes.semilogy(powers, rates, color=COLOURS[corner], label=f"{corner}, code {code}")
        halves = [max(wur_model.bit_error_rate(p, power, wur_model.half_signal_code(p, power)), 1e-12)
                  for power in powers]
        axes.semilogy(powers, halves, color=COLOURS[corner], linestyle=":", label=f"{corner}, half-signal code")
    axes.axhline(1e-3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-12, 1)
    axes.set_xlabel("input power available from 50 ohm (dBm)")
    axes.set_ylabel("bit error rate (model)")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    save(plt, figure, path)


def plot_threshold(parameters, path):
    plt, figure, axes = new_figure()
    codes = list(range(wur_model.CODES))
    for corner, p in parameters.items():
        axes.plot(codes, [wur_model.threshold_mv(p, code) for code in codes], ".-",
                  color=COLOURS[corner], label=f"{corner} (model)")
        axes.plot([wur_model.BENCH_CODE], [p.threshold_trip_mv], "o", markerfacecolor="none",
                  color=COLOURS[corner])
    axes.set_xlabel("code")
    axes.set_ylabel("threshold, input-referred (mV)")
    axes.legend(fontsize=8)
    save(plt, figure, path)


# MODEL TABLE
def rate_text(rate):
    return "below 1e-15" if rate < 1e-15 else f"{rate:.2g}"


def model_table(parameters):
    lines = ["| Parameter | " + " | ".join(parameters) + " |", "|---" * (len(parameters) + 1) + "|"]
    rows = [
        ("Detector level at -40 dBm (mV)", lambda p: f"{p.detector_level_mv:.3g}"),
        ("Threshold step (mV)", lambda p: f"{p.step_mv:.4g}"),
        ("Mean residual offset (mV)", lambda p: f"{p.offset_mean_mv:+.3f}"),
        ("Offset sigma (mV)", lambda p: f"{p.offset_sigma_mv:.3f}"),
        ("Drift bound (mV)", lambda p: f"{p.drift_mv:.3f}"),
        ("Noise sigma, estimate (uV)", lambda p: f"{1e3 * p.noise_sigma_mv:.1f}"),
        ("Settled share at the bit centre", lambda p: f"{p.settled:.5f}"),
        ("Trip power at code 8 (dBm)", lambda p: f"{wur_model.trip_power_dbm(p, 8):.2f}"),
        ("Margin of a '0' after a '1' at -40 dBm, code 8 (mV)",
         lambda p: f"{wur_model.margins_mv(p, -40.0, 8)[1]:.3f}"),
        ("Bit error rate at -40 dBm, code 8", lambda p: rate_text(wur_model.bit_error_rate(p, -40.0, 8))),
        ("Sensitivity at 1e-3, code nearest half the signal (dBm)", lambda p: f"{wur_model.sensitivity_dbm(p):.2f}"),
    ]
    for label, cell in rows:
        lines.append(f"| {label} | " + " | ".join(cell(p) for p in parameters.values()) + " |")
    return "\n".join(lines)


# CORRELATOR
CORRELATOR_PORTS = """\
| Port | Direction | Description |
|---|---|---|
| `addr[15:0]` | input | address of the node, `addr[15]` sent first; static while `en` is high |
| `tol[1:0]` | input | number of bits that may be wrong, 0 to 3 |
| `match` | output | rises when the last 16 bits match `addr` within `tol`, and stays high until `en` falls |"""

CORRELATOR_TIMING = """\
| Event | Time |
|---|---|
| first decision taken | at `valid`, 14 us after `en` |
| earliest `match` | once 62 decisions have been taken since `valid` |
| latest start of an address that the window sees | 22 us after `valid` (86 us of decisions less 64 us of address) |
| `match` after the sample that completes the address | within two clocks |"""

WAKE_CASES = [(76.0, 0xA5A0), (76.0, 0x5A5F), (80.0, 0xA5A0), (80.0, 0x5A5F), (100.0, 0xA5A0)]
MISS_POWERS = [-52 + 0.2 * k for k in range(61)]


def probability_text(probability):
    return f"below {wur_packet.RESOLVED:.0e}" if probability < wur_packet.RESOLVED else f"{probability:.2g}"


def wake_table():
    lines = ["| Copy period | Address | Worst windows to wake | Mean windows to wake | Phases that never wake |",
             "|---|---|---|---|---|"]
    for period, address in WAKE_CASES:
        wake = wur_packet.wake_over_phase(address, period)
        worst = "never" if math.isinf(wake.worst) else f"{wake.worst:.0f}"
        mean = "never" if math.isinf(wake.mean) else f"{wake.mean:.1f}"
        lines.append(f"| {period:g} us | 0x{address:04X} | {worst} | {mean} | {100 * wake.never:.0f}% |")
    return "\n".join(lines)


def rates_table(parameters):
    corners = list(parameters)
    lines = ["| `tol` | " + " | ".join(f"Miss at -40 dBm, {corner}" for corner in corners) + " | "
             + " | ".join(f"Power for a 1e-3 miss, {corner} (dBm)" for corner in corners)
             + " | False matches a window |",
             "|---" * (2 * len(corners) + 2) + "|"]
    for tol in wur_packet.TOLERANCES:
        misses = [probability_text(wur_packet.worst_legal_miss(p, -40.0, tol)) for p in parameters.values()]
        powers = [f"{wur_packet.address_sensitivity_dbm(p, tol):.2f}" for p in parameters.values()]
        lines.append(f"| {tol} | " + " | ".join(misses + powers)
                     + f" | {wur_packet.false_match_per_window(tol):.2g} |")
    return "\n".join(lines)


def plot_address_miss(parameters, path):
    plt, figure, axes = new_figure()
    styles = ["-", "--", "-.", ":"]
    for corner, p in parameters.items():
        for tol in wur_packet.TOLERANCES:
            misses = [max(wur_packet.worst_legal_miss(p, power, tol), 1e-12) for power in MISS_POWERS]
            axes.semilogy(MISS_POWERS, misses, color=COLOURS[corner], linestyle=styles[tol],
                          label=f"{corner}, tol {tol}")
    axes.set_ylim(1e-12, 2)
    axes.set_xlabel("input power available from 50 ohm (dBm)")
    axes.set_ylabel("address miss, worst legal address (model)")
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    save(plt, figure, path)


def pending_list(path):
    items = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        items.append(f"- `{key}`: {reason.strip()}")
    return "\n".join(items) if items else "None."


# PAGE
def write(values_path, core_values_path, out):
    config = load_config(CONFIG)
    core_config = load_config(ROOT / "signoff" / "wur_fgamp.toml")
    table, _ = value_table.read(values_path)
    core_table, _ = value_table.read(core_values_path)
    parameters = {corner: corner_parameters(table, corner) for corner in CORNERS}

    plots = out / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    plot_detector(parameters, plots / "detector_level.png")
    plot_error_rate(parameters, plots / "bit_error_rate.png", wur_model.BENCH_CODE)
    plot_threshold(parameters, plots / "threshold.png")
    plot_address_miss(parameters, plots / "address_miss.png")

    values_name = Path(values_path).name
    core_name = Path(core_values_path).name
    page = f"""<!-- Generated by `make datasheet` (doc/datasheet.py) from the sign-off value tables in doc/values/ and the model in model/wur_model.py. Edit those, not this file. -->

# devwakereceiver

{DESCRIPTION}

{DIAGRAM}

## Pins

{PINS}

## Operating conditions

The macro runs from 1.08 to 1.32 V and -40 to 85 C, at 250 kb/s OOK on an 868 MHz carrier, with a
1 MHz clock and a 1 uA reference. Every figure below is judged at three corners.

{conditions_table(config)}

## Wake-up

`en` low is power-down: the reference input opens, every bias mirror is off and the sequencer's
rail is switched off and discharged. After `en` rises the sequencer counts clock edges.

{SEQUENCE}

The stored charge of each floating gate then holds for the 100 us window, and `dout` is read at
the bit centres from `valid` on.

## Results

These figures are the rows of `signoff run signoff/devwakereceiver.toml` from its value table
(`{values_name}`). Benches that contain the amplifier core simulate its capacitance-extracted
layout beside the other blocks' schematics (extracted core), with an estimate of the junction of
each of its drawn n-wells to `vss`, which neither the transistor models nor the extraction give
(the kit's deep n-well diode `ddnwpsub` at the well's drawn area and perimeter). The model rows
compare the Python model with single-bit chain runs on transistors. For rows with mismatch
samples the two ends of mean plus and minus three sigma are given. A condition in parentheses is
a run at that corner with its supply or temperature moved.

Rows of the specification:

{results_table(rows_of(config, "specification"), table)}

Rows of the project, each block's own figures:

{results_table(rows_of(config, "project"), table)}

The drawn core alone, from `signoff run signoff/wur_fgamp.toml` (`{core_name}`), with zero DRC
errors and an LVS match:

{results_table(core_config["spec"], core_table)}

![Drawn amplifier core](wur_fgamp_layout.png)

## Model

The model in `model/wur_model.py` takes each corner's block-bench figures from the same value
table. The detector level follows the square law from the level at -40 dBm of the detector
driving the amplifier in hold (`detector_loaded`). The `detector` bench drives the amplifier
too, with the receiver's wire estimates, and reads about 3% lower. The threshold is the code times the step of the
`threshold` bench, and the noise is the `noise` bench's estimate from .noise and kT/C. Drift
is simulated at fast only, and that bound is used at every corner. The bit error rate takes
the worse neighbour for each bit, mean offset, and the drift against both margins. The
`model` bench runs the same model at typ and slow from its own block runs, beside single-bit
chain runs on transistors, and its rows are in the results above.

{model_table(parameters)}

![Detector level against input power](plots/detector_level.png)

![Bit error rate against input power](plots/bit_error_rate.png)

![Threshold against code](plots/threshold.png)

Dots mark the bench figures that the model curves start from.

## Address correlator

The correlator (`wur_correlator`) sits on `vdd_seq` beside the sequencer. From `valid` on it
takes the comparator's decision once a clock into a register of 62 decisions. Bit k of the
address counts as right only when decisions 4k and 4k+1, 1 us apart inside the 4 us bit, both
equal it, because a decision just after a falling edge can still read the bit before. `match`
rises when `tol` or fewer of the 16 bits are wrong, once 62 decisions have been taken since
`valid`.

{CORRELATOR_PORTS}

{CORRELATOR_TIMING}

### Rules of use

- An address is legal at a given `tol` when it holds at least 2 `tol` + 3 transitions between
  neighbouring bits. A carrier that starts, stops or bursts has two transitions and a wrong bit
  moves the count by two at most, so `match` stays low for any other address.
- The reset stores whatever the detector sees, so a window misses if a carrier bit of any copy
  covers `rst1` or `rst2` (10 and 11 us after `en`).
- The correlator has no frame mark, so it also compares the windows that span two copies of
  another node's address with the silence between them. An address must differ in more than
  `tol` bits from every such window of every other node's copies.
- `match` changes on falling clock edges and clears within nanoseconds of `en` falling. The chip
  must sample it while `en` is high, at the latest on the next rising clock edge, or keep `en`
  high once it has risen.
- The pairs stay inside their bits only while the transmitter's bit clock and `clk` agree to
  about 2%. Over the 64 us of an address the pairs then move by at most 1.3 us, which leaves one
  clock of the bit's settled part for them (a hand calculation from the recorded step responses).
- Each accepted error raises the false-match rate about tenfold (Rates), so `tol` 0 or 1 suits
  most networks.
- A transmitter repeats its address with a fixed copy period P. From one window to the next the
  copies move by 200 us mod P against the window, so a period that leaves few such steps
  (100 us, or 80 us with its 40 us step) keeps some transmitter phases out of every window. A
  76 us period (12 us of silence between copies) steps by 48 us and visits every 4 us of phase
  within 19 windows, so every phase wakes. Its worst case is 11 windows when the last four bits
  of the address are ones, whose carrier covers the reset for every start later than 8 us after
  `valid`, and 5 windows when they are zeros.

The windows to wake below come from the model (`model/wur_packet.py`) over the transmitter's phase
in 0.1 us steps, with the copies repeated without end. They follow from the timing alone and take
no block figure.

{wake_table()}

### Rates

The rates come from the model with each corner's block figures from `{values_name}`, at code 8,
mean offset and the drift bound against both margins. Band noise is drawn at each decision, and
the noise frozen at `rst2` (stage 1's output and stage 2's kT/C, estimates) once a window. A miss
is more than `tol` wrong bits, for the worse of the two legal extremes at that `tol` (the most ones
and the most zeros that a legal address can hold). The false-match rate is the chance of a
`match` in a window on random OOK traffic, taken as about 6.5 independent alignments of 16
random bits a window.

{rates_table(parameters)}

![Address miss against input power](plots/address_miss.png)

Line styles mark `tol` 0 (solid) to 3 (dotted), colours the corner.

## Open items

These rows of `signoff/pending` are not met or not built, with their reasons:

{pending_list(ROOT / "signoff" / "pending")}
"""
    (out / "datasheet.md").write_text(page)


def main(argv):
    parser = argparse.ArgumentParser(description="write the datasheet and its plots")
    parser.add_argument("--values", type=Path, default=ROOT / "doc" / "values" / "devwakereceiver.csv")
    parser.add_argument("--core-values", type=Path, default=ROOT / "doc" / "values" / "wur_fgamp.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv[1:])
    try:
        write(args.values, args.core_values, args.out)
    except (value_table.ValuesError, DatasheetError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out / 'datasheet.md'} and {args.out / 'plots'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
