"""OBELS datasheet and its plots.

`python3 -m obels.datasheet` writes docs/datasheet.md from the last `signoff run` of each
configuration (build/signoff/NAME/) and the model's frame (build/model/frame.csv). It runs
no simulation. `trim-sweep FOLDER` and `plots FOLDER` turn the runs of `make trim-sweep` and
`make plots` into docs/trim_sweep.csv and small PNGs.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "obels/datasheet.py"
CHANNEL = "obels"
DRAWN = ("subtractor", "trim_dac", "level_shifter", "ctia_bias", "ctia", "sample_hold")
CONFIGS = (CHANNEL, *DRAWN)
COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNERS = ("tt", "ss", "ff")
TYPICAL_TEMP = 27.0
SWEEP_CODES = range(32)
SWEEP_COMMAND = ("signoff sim build/trim_sweep/sweep.toml step_static --corner C --samples 0 "
                 "--at temp=27 --at trim=0,1,...,31 -j 3")

# published figures of the reference design, typed in
REFERENCE_TITLE = ("S. Kavusi, K. Ghosh, A. El Gamal, \"A Per-Pixel Pulse-FM Background Subtraction "
                   "Circuit with 175ppm Accuracy for Imaging Applications\", ISSCC 2006, paper 28.3")


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or cannot be read."""


@dataclass
class Value:
    corner: str
    temp: float | None
    where: str
    value: float


@dataclass
class Row:
    name: str
    unit: str
    netlist: str
    values: list = field(default_factory=list)

    def least(self):
        return min(self.values, key=lambda v: v.value)

    def greatest(self):
        return max(self.values, key=lambda v: v.value)

    def typical(self):
        """The tt value at 27 C (or at tt's own temperature); None if the row has none."""
        found = [v for v in self.values if v.corner == "tt" and v.temp in (None, TYPICAL_TEMP)]
        if len(found) > 1:
            raise DatasheetError(f"row {self.name}: {len(found)} typical values at tt, 27 C")
        return found[0] if found else None


@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    rows: dict


# --- reading ------------------------------------------------------------------------

def parse_where(where):
    """'ss temp=-20, sigma/mean of 30 samples' -> ('ss', -20.0)."""
    words = where.split(",")[0].split()
    if not words or words[0] not in CORNERS:
        raise DatasheetError(f"no corner in where {where!r}")
    temp = None
    for word in words[1:]:
        name, _, text = word.partition("=")
        if name == "temp":
            temp = number(text, f"temperature in {where!r}")
    return words[0], temp


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is not finite: {text!r}")
    return value


def read_values(path):
    """{row name: Row} from a spec/values.csv; a missing file or a garbled row fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values table at {path}")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise DatasheetError(f"{path}: header is {header}, not {','.join(COLUMNS)}")
        for line, cells in enumerate(reader, 2):
            if len(cells) != len(COLUMNS) or not all(cells[i].strip() for i in (0, 1, 3, 4)):
                raise DatasheetError(f"{path}:{line}: garbled row {cells}")
            name, where, text, unit, netlist = cells
            value = number(text, f"{path}:{line}: value of {name}")
            corner, temp = parse_where(where)
            row = rows.setdefault(name, Row(name, unit, netlist))
            if (row.unit, row.netlist) != (unit, netlist):
                raise DatasheetError(f"{path}:{line}: {name} changes unit or netlist")
            row.values.append(Value(corner, temp, where, value))
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off report at {path}: run `signoff run signoff/{path.parent.name}.toml`")
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path} is unreadable: {error}") from None
    missing = [key for key in ("verdict", "figures", "checks") if key not in report]
    if not isinstance(report, dict) or missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing) or 'its fields'}")
    return report


def read_run(root, name):
    folder = Path(root) / name
    if not folder.is_dir():
        raise DatasheetError(f"no sign-off run of {name} at {folder}: run `signoff run signoff/{name}.toml`")
    report = read_report(folder / "report.json")
    rows = read_values(folder / "spec" / "values.csv")
    return Run(name, folder, report, rows)


def read_table(path):
    """Rows of a CSV file as lists of strings; '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.reader(lines))
    if len(table) < 2 or any(len(cells) != len(table[0]) for cells in table):
        raise DatasheetError(f"{path} is not a table with a header and rows")
    return table


def spec_rows(config):
    """[[spec]] rows of a configuration and its includes, in the order signoff prints them."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"no configuration at {config}")
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += spec_rows(other)
    return rows + data.get("spec", [])


def corners(config):
    config = Path(config)
    data = tomllib.loads(config.read_text())
    found = data.get("corner", [])
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        found = found or corners(other)
    return found


def readme_section(readme, title):
    """Text of a '## title' section of the README."""
    text = Path(readme).read_text()
    match = re.search(rf"(?ms)^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text)
    if not match:
        raise DatasheetError(f"{readme} has no section {title!r}")
    return match.group(1).strip()


# --- writing ------------------------------------------------------------------------

def show(value, unit):
    """A figure to five significant digits; sigma/mean is shown in percent."""
    if unit == "sigma/mean":
        value *= 100
    return f"{value:.5g}"


def span(values, form="g"):
    values = sorted(values)
    return f"{values[0]:{form}} to {values[-1]:{form}}"


def listed(values):
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def show_unit(unit):
    return "% (sigma/mean)" if unit == "sigma/mean" else unit


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {show(spec['min'], spec.get('unit'))}")
    if "max" in spec:
        parts.append(f"at most {show(spec['max'], spec.get('unit'))}")
    return ", ".join(parts)


def place(value):
    """Where a value was run, as "(ss, 85 C)"."""
    if not value:
        return ""
    return f" ({value.corner})" if value.temp is None else f" ({value.corner}, {value.temp:g} C)"


DRAWN_SUBCIRCUIT = re.compile(rf"(?im)^\.subckt\s+({'|'.join(DRAWN)})\s")


def source_of(run, row, bench):
    """Which netlists made a row: a drawn cell's own run is extracted; the channel's benches
    are "extracted channel" when they simulate the drawn cells' extracted netlists."""
    if row.netlist == "layout":
        return "extracted"
    cells = sorted((run.folder / "spec" / bench).glob("*/cells.spice"))
    if row.netlist == "configured":
        # a deck whose every cell is a drawn one's extracted netlist, or a command with no cells
        if cells and any(DRAWN_SUBCIRCUIT.search(path.read_text()) for path in cells):
            return "extracted"
        return "RTL and routed netlist"
    if not cells:
        raise DatasheetError(f"no cells.spice under {run.folder}/spec/{bench}")
    extracted = any(key.startswith("build/extracted/") for key in run.report.get("inputs", {}))
    drawn = any(DRAWN_SUBCIRCUIT.search(path.read_text()) for path in cells)
    return "extracted channel" if extracted and drawn else "schematic"


def characteristic_lines(runs):
    lines = ["| parameter | min | typ (tt) | max | unit | limit | from | run |",
             "|---|---|---|---|---|---|---|---|"]
    for name in CONFIGS:
        run = runs[name]
        for spec in spec_rows(f"signoff/{name}.toml"):
            key, about = spec["name"], spec.get("about", spec["name"])
            bench = spec["figure"].split(".")[0]
            command = f"`signoff run signoff/{name}.toml`, bench `{bench}`"
            row = run.rows.get(key)
            if row is None:
                lines.append(f"| {about} | not measured in the last run | | | {spec.get('unit', '')} "
                             f"| {limit_text(spec)} | | {command} |")
                continue
            low, typical, high = row.least(), row.typical(), row.greatest()
            unit = row.unit
            typ = show(typical.value, unit) if typical else "not run at tt"
            lines.append(f"| {about} | {show(low.value, unit)}{place(low)} | {typ} | "
                         f"{show(high.value, unit)}{place(high)} | {show_unit(unit)} | {limit_text(spec)} | "
                         f"{source_of(run, row, bench)} | {command} |")
    return lines


def area_lines(runs):
    lines = ["| cell | area | extracted wiring | DRC | LVS |", "|---|---|---|---|---|"]
    for name in DRAWN:
        report = runs[name].report
        area = report["figures"].get(f"{name}.area_um2")
        if area is None:
            raise DatasheetError(f"the report of {name} has no {name}.area_um2")
        wiring = report["figures"].get(f"{name}.wiring_fF")
        checks = report["checks"]
        lines.append(f"| {name} | {area:.0f} um2 | {'' if wiring is None else f'{wiring:.0f} fF'} | "
                     f"{checks.get('drc', {}).get('status', 'not run')} | {checks.get('lvs', {}).get('status', 'not run')} |")
    return lines


def figure(runs, name, pick):
    """One value of a channel row, picked from its corners, and where its figure came from."""
    run = runs[CHANNEL]
    row = run.rows.get(name)
    if row is None:
        raise DatasheetError(f"the run of {CHANNEL} has no row {name}")
    value = pick(row)
    if value is None:
        raise DatasheetError(f"the run of {CHANNEL} has no value of {name} to pick")
    bench = next(spec["figure"].split(".")[0] for spec in spec_rows(f"signoff/{CHANNEL}.toml") if spec["name"] == name)
    return value, source_of(run, row, bench)


def worst(row):
    return max(row.values, key=lambda v: abs(v.value))


def flow_cell_area(run):
    """The accumulator's standard-cell area that the routed flow printed in the channel's run."""
    logs = sorted((run.folder / "spec" / "pfm_flow").glob("*/command.log"))
    areas = [float(m.group(1)) for log in logs
             for m in re.finditer(r"(?m)^cell_area_um2 = ([0-9.]+)$", log.read_text())]
    if len(areas) != 1:
        raise DatasheetError(f"{len(areas)} lines cell_area_um2 in the pfm_flow logs of {run.folder}, not one")
    return areas[0]


def reference_lines(runs):
    gain, gain_from = figure(runs, "ctia_dc_gain", Row.least)
    swing, swing_from = figure(runs, "ctia_swing", Row.least)
    power, power_from = figure(runs, "analog_power", Row.typical)
    rate, rate_from = figure(runs, "rate_change", worst)
    residue, residue_from = figure(runs, "residue", worst)
    mismatch, mismatch_from = figure(runs, "packet_mismatch", Row.greatest)
    area = sum(runs[name].report["figures"][f"{name}.area_um2"] for name in DRAWN)
    logic = flow_cell_area(runs[CHANNEL])
    logic_from = "routed netlist (`pfm_flow`)"

    # effective well: packets at the 5 MHz ceiling over a 10 ms frame, plus Cf's own swing
    well_charge = 200e-15 * swing.value
    well = (32768 / 65536 * 10e6 * 10e-3 * 10e-15 + well_charge) / well_charge
    return [
        "| figure | reference design | OBELS | OBELS from |",
        "|---|---|---|---|",
        "| process | 0.18 um CMOS, 3.3 V devices | IHP SG13G2, 3.3 V sg13_hv devices | |",
        "| integrator capacitor | 100 fF | 200 fF | design value |",
        f"| integrator output swing | 1.5 V | {swing.value:.2f} V{place(swing)} | {swing_from} |",
        f"| CTIA DC gain | 69 dB | {gain.value:.1f} dB, least over the corners{place(gain)} | {gain_from} |",
        f"| power a pixel | 19 uW | {power.value:.1f} uW from the 3.3 V supply{place(power)}, the accumulator's "
        f"1.2 V logic not included | {power_from} |",
        f"| pixel circuit area | 900 um2 | {area:.0f} um2 for the six analog cells, and {logic:.0f} um2 of "
        f"standard cells for the accumulator | extracted, {logic_from} |",
        f"| accuracy | 175 ppm | packet change from 1 to 5 MHz of {abs(rate.value) * 1e4:.0f} ppm at worst{place(rate)}, "
        f"whole-channel residue error of {residue.value:+.2f} mV at worst{place(residue)} | {', '.join(dict.fromkeys((rate_from, residue_from)))} |",
        f"| spatial variation of the subtracted current | 3% peak | packet mismatch before trim of {mismatch.value * 100:.2f}% "
        f"sigma over 30 samples{place(mismatch)}, and every trimmed step within 3% of 50 mV | {mismatch_from} |",
        f"| effective well capacity | 30-fold | {well:.0f}-fold at the 5 MHz pulse ceiling over a 10 ms frame "
        f"(10 fC packets against 200 fF x {swing.value:.2f} V) | calculated from the swing above |",
    ]


def log_figure(log, name):
    """One figure printed as `name = value` in a run's log; missing or twice fails."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", Path(log).read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} values of {name}, not one")
    return number(found[0], f"{log}: {name}")


def bench_figure(run, bench, corner, name):
    """One figure that a bench printed in a run's log at one corner."""
    log = run.folder / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise DatasheetError(f"no log of bench {bench} at {corner}: {log}")
    return log_figure(log, name)


def link(path, text):
    """A picture line, or a plain sentence when the picture is not in this copy."""
    if Path(path).is_file():
        return f"![{text}]({Path(path).name})"
    print(f"datasheet: {path} is missing; its own make target writes it", file=sys.stderr)
    return f"The plot of {text} ({Path(path).name}) is not in this copy."


def sweep_lines(path):
    table = read_table(path)
    header, rows = table[0], table[1:]
    picked = [cells for cells in rows if cells[0] in ("0", "16", "31")]
    lines = ["| trim code | " + " | ".join(name.replace("_step_mv", "") + " step (mV)" for name in header[1:]) + " |",
             "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in picked]

    # mean step of one trim code over the whole range, per corner
    codes = [number(cells[0], f"{path}: a code") for cells in rows]
    if len(set(codes)) < 2:
        raise DatasheetError(f"{path} holds fewer than two codes")
    slopes = []
    for column, name in enumerate(header[1:], 1):
        low, high = (number(rows[i][column], f"{path}: {name}") for i in (codes.index(min(codes)), codes.index(max(codes))))
        slopes.append(f"{(high - low) / (max(codes) - min(codes)):.3f} mV at {name.replace('_step_mv', '')}")
    lines += ["", "One trim code moves the step by " + ", ".join(slopes) + " on average."]
    return lines


def frame_lines(path):
    table = read_table(path)
    lines = ["| " + " | ".join(table[0]) + " |", "|---" * len(table[0]) + "|"]
    return lines + ["| " + " | ".join(tidy(cell) for cell in cells) + " |" for cells in table[1:]]


def tidy(cell):
    """A number to six significant digits; any other text as it is."""
    try:
        return f"{float(cell):.6g}"
    except ValueError:
        return cell


def write(root, model_frame, output, sweep_csv="docs/trim_sweep.csv", readme="README.md"):
    runs = {name: read_run(root, name) for name in CONFIGS}
    frame = frame_lines(model_frame)
    sweep = sweep_lines(sweep_csv)
    diagram = re.search(r"(?s)```\n(.*?)```", Path(readme).read_text())
    if not diagram:
        raise DatasheetError(f"{readme} has no block diagram")
    ports = readme_section(readme, "Ports")
    operation = readme_section(readme, "Operation")
    corner_rows = corners(f"signoff/{CHANNEL}.toml")
    if not corner_rows or any("vddl" not in c.get("params", {}) for c in corner_rows):
        raise DatasheetError("signoff/obels.toml names no corners with VDD and VDDL")
    temps = sorted({float(c["temp"]) for c in corner_rows} | {
        float(t) for spec in spec_rows(f"signoff/{CHANNEL}.toml") for t in spec.get("at", {}).get("temp", [])})

    unity = listed(round(bench_figure(runs[CHANNEL], "ctia_loop", c, "unity_gain_mhz"), 2) for c in CORNERS)

    out = [f"<!-- generated by {GENERATOR} (`make datasheet`); edit the generator, not this file -->",
           "# OBELS pixel channel datasheet", "",
           "OBELS is a pixel-channel macro for a short-wave infrared focal-plane readout on IHP SG13G2. "
           "A capacitive transimpedance integrator (CTIA) integrates the detector current on a 200 fF "
           "feedback capacitor. A phase accumulator fires pulses at CODE / 65536 x 10 MHz, and each pulse "
           "takes a 10 fC packet (a 50 mV step at the integrator output) off the integrator, so the scene "
           "background is removed during integration. A 5-bit current DAC trims the packet in production "
           "at 27 C, and a sample-and-hold buffers VOUT onto the column line.", "",
           "```", diagram.group(1).rstrip(), "```", "",
           "All six analog cells (the CTIA, its bias, the subtractor, the trim DAC, the level shifter and "
           "the sample-and-hold) are drawn and simulated on their extracted netlists, and the accumulator "
           "is synthesisable SystemVerilog, co-simulated in ngspice.", "",
           "## Ports", "", ports, "",
           "## Operating conditions", "",
           f"You run the channel from a {span((c['vdd'] for c in corner_rows), '.1f')} V analog supply and a "
           f"{span(c['params']['vddl'] for c in corner_rows)} V logic supply, from {span(temps)} C. Every "
           "figure below is simulated at the corners in this table, and a row whose place names a "
           f"temperature was also run at {listed(temps)} C within a corner.", "",
           "| corner | process | VDDA | VDDL | temperature | resistors and capacitors |",
           "|---|---|---|---|---|---|"]
    for corner in corner_rows:
        params = corner.get("params", {})
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {params.get('vddl', '')} V | "
                   f"{corner['temp']:g} C | {corner.get('res', 'typical')} |")
    out += ["", operation, "",
            "## Electrical characteristics", "",
            "Min and max are taken over every corner and temperature that the row was run at, with the "
            "place of each in parentheses, and typ is the tt corner at 27 C. The column \"from\" says "
            "which netlists made the figure: \"extracted\" is a drawn cell's own extracted layout, "
            "\"extracted channel\" is the whole channel with its six analog cells extracted. The run is the command that made the figure; "
            "`signoff sim CONFIG BENCH --corner C` runs one bench alone.", ""]
    out += characteristic_lines(runs)
    out += ["", "Verdicts of these runs: " + ", ".join(
        f"`signoff run signoff/{name}.toml` {runs[name].report['verdict']}" for name in CONFIGS) + ". "
        "OPEN means that every failed or unmeasured row is on the project's pending list.", ""]
    out += ["## Layout", "",
            "Each drawn cell's area is reported only and has no limit. The figures come from the LVS "
            "and extraction of `signoff run signoff/CELL.toml`.", ""]
    out += area_lines(runs)
    out += [""] + [link(f"docs/layout_{name}.png", f"{name} layout") for name in DRAWN]
    out += ["", "## Packet step against trim code", "",
            "The dark packet step at 27 C for every trim code, with the code static from the start of "
            "the run, on the netlists that the CSV's first line names. `make trim-sweep` runs it outside CI "
            f"(`{SWEEP_COMMAND}` at tt, ss and ff) and records every code in trim_sweep.csv.", ""]
    out += sweep
    out += ["", link("docs/trim_sweep.png", "the packet step against trim code"), "",
            "## CTIA loop and whole-channel run", "",
            "`make plots` runs copies of the CTIA loop bench and the whole-channel bench at tt that "
            "write their waveforms. The loop gain is the return ratio of the CTIA with the detector and "
            "feedback load, and VOUT loaded by the tracking S/H and its wire as in the channel; it "
            f"crosses unity at {unity} MHz at tt, ss and ff (`signoff run signoff/{CHANNEL}.toml`, "
            "bench `ctia_loop`). "
            "The channel run integrates 20 nA, then takes "
            "16 packets at 1.9 MHz, then integrates 20 nA against 1.9 MHz of packets for 40 us.", "",
            link("docs/ctia_loop.png", "the CTIA loop gain and phase at tt"), "",
            link("docs/channel_vout.png", "VOUT and PULSE over the whole-channel run at tt"), "",
            "## Frame model", "",
            "The model (`make model`) predicts a 10 ms frame with twenty signal steps riding on the "
            "background, with parameters from the corner runs. These figures come from the model.", ""]
    out += frame
    out += ["", link("docs/model_frame.png", "the model's 10 ms frame"), "",
            "## Against the reference design", "",
            f"The reference design is {REFERENCE_TITLE}; its figures are the ones published in that paper. "
            "The two designs are measured differently, so read each pair as a comparison of scale.", ""]
    out += reference_lines(runs)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(out) + "\n")
    print(f"datasheet: wrote {output} from {root} and {model_frame}")


# --- trim sweep and plots -----------------------------------------------------------

def sweep_steps(folder, corner):
    """{code: step_mv} from the run logs of one corner's sweep; every code must be there."""
    runs = Path(folder) / corner / "spec" / "step_static"
    steps = {}
    for log in sorted(runs.glob("*/run.log")):
        match = re.search(r"trim_(\d+)(?:\.0)?$", log.parent.name)
        if not match:
            raise DatasheetError(f"{log}: no trim code in the run's folder name")
        steps[int(match.group(1))] = log_figure(log, "step_mv")
    missing = [code for code in SWEEP_CODES if code not in steps]
    if missing:
        raise DatasheetError(f"{runs}: no run for trim codes {missing}")
    return steps


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("the plots need matplotlib (pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def trim_sweep(folder, csv_path="docs/trim_sweep.csv", png_path="docs/trim_sweep.png"):
    steps = {corner: sweep_steps(folder, corner) for corner in CORNERS}
    lines = [f"# generated by {GENERATOR} (make trim-sweep): dark packet step at 27 C on the channel with its drawn cells extracted, from "
             f"`{SWEEP_COMMAND}` for C in tt, ss, ff, where step_static is benches/step.sp with trim_prev tied to trim",
             "code," + ",".join(f"{corner}_step_mv" for corner in CORNERS)]
    lines += [f"{code}," + ",".join(f"{steps[c][code]:.4f}" for c in CORNERS) for code in SWEEP_CODES]
    Path(csv_path).write_text("\n".join(lines) + "\n")
    print(f"trim-sweep: wrote {csv_path}")
    for corner in CORNERS:
        print(f"trim-sweep: {corner}: " + ", ".join(f"code {c} {steps[corner][c]:.3f} mV" for c in (0, 16, 31)))

    plt = pyplot()
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        axis.plot(list(SWEEP_CODES), [steps[corner][c] for c in SWEEP_CODES], marker=".", label=corner)
    axis.axhspan(48.5, 51.5, color="0.9", label="50 mV +-3%")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("packet step (mV)")
    axis.set_title("Dark packet step at 27 C, drawn cells extracted", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png_path)
    print(f"trim-sweep: wrote {png_path}")


def columns(path, count):
    """Numeric columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no waveform at {path}")
    data = []
    for line in path.read_text().split("\n"):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != count:
            raise DatasheetError(f"{path}: {len(cells)} columns, not {count}")
        data.append([number(cell, f"{path}: a cell") for cell in cells])
    if not data:
        raise DatasheetError(f"{path} is empty")
    return list(zip(*data))


def waveform(folder, bench, name):
    """The one file NAME that a bench's tt run wrote."""
    found = sorted((Path(folder) / "spec" / bench).glob(f"tt*/{name}"))
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} files {name} under {folder}/spec/{bench}, not one")
    return found[0]


def plots(folder):
    frequency, loop_db, _, loop_phase = columns(waveform(folder, "ctia_loop_plot", "ctia_loop_ac.txt"), 4)
    time, vout, _, pulse = columns(waveform(folder, "channel_plot", "channel_wave.txt"), 4)
    plt = pyplot()

    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    gain.semilogx(frequency, loop_db)
    gain.axhline(0, color="0.5", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("CTIA loop at tt, drawn cells extracted", fontsize=10)
    phase.semilogx(frequency, loop_phase)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig("docs/ctia_loop.png")
    print("plots: wrote docs/ctia_loop.png")

    fig, (out, pulses) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    micro = [t * 1e6 for t in time]
    out.plot(micro, vout, linewidth=0.7)
    out.set_ylabel("VOUT (V)")
    out.set_title("Whole-channel run at tt, drawn cells extracted", fontsize=10)
    pulses.plot(micro, pulse, linewidth=0.5)
    pulses.set_ylabel("PULSE (V)")
    pulses.set_xlabel("time (us)")
    for axis in (out, pulses):
        axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig("docs/channel_vout.png")
    print("plots: wrote docs/channel_vout.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obels.datasheet", description="Write docs/datasheet.md.")
    parser.add_argument("action", nargs="?", default="datasheet", choices=("datasheet", "trim-sweep", "plots"))
    parser.add_argument("folder", nargs="?", help="the runs of make trim-sweep or make plots")
    parser.add_argument("--root", default="build/signoff", help="folder of the sign-off runs (build/signoff)")
    parser.add_argument("--frame", default="build/model/frame.csv", help="the model's frame")
    parser.add_argument("--sweep", default="docs/trim_sweep.csv", help="the recorded trim sweep")
    parser.add_argument("--out", default="docs/datasheet.md")
    args = parser.parse_args(argv)
    try:
        if args.action == "datasheet":
            write(args.root, args.frame, args.out, args.sweep)
        elif not args.folder:
            parser.error(f"{args.action} needs the folder of its runs")
        elif args.action == "trim-sweep":
            trim_sweep(args.folder)
        else:
            plots(args.folder)
    except DatasheetError as error:
        print(f"{args.action}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
