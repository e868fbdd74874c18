"""Model of the channel's errors and noise.

The output after an integration that starts when RST opens is

    VOUT - VREF = pedestal + u - droop u^2 / 2,   u = I t / Cf - N(code, t) step(f)
    step(f) = step (1 + rate (f - 1 MHz))

where N is the accumulator's exact pulse count from its code and starting phase, Cf and step
are the feedback capacitance and the packet at the integrator's gain of VREF, and the gain
changes by -droop per volt of output (dv/du = 1 - droop v). A slope or a step read at an
output level v is divided by 1 - droop v to bring it to VREF. SHOUT = sh_gain VOUT + sh_offset.
The noise of one read adds the reset kT/C, the CTIA's .noise, the S/H's kT/C on each of the
two reads and each packet's own charge noise; the packet mismatch is a per-pixel spread.
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from obels.reads import ReadError, parse

CLOCK_HZ = 10e6
CLOCK_S = 1 / CLOCK_HZ
PHASE_BITS = 16
MAX_STEP = 1 << (PHASE_BITS - 1)
RATE_REFERENCE_HZ = 1e6
SWING_BENCH = "benches/ctia_swing.sp"
SWING_CURRENT_A = 20e-9
BENCH_VREF_V = 1.0
CHANNEL_BENCH = "benches/channel.sp"
GAIN_BENCH = "benches/sh_gain.sp"
NOISE_BENCH = "benches/noise.sp"
FAST_CODE, FAST_PERIOD, FAST_PRE = 16384, 4, 25
MISMATCH_SAMPLES = 30


class ModelError(ValueError):
    """A parameter is missing or garbled, or a frame cannot be predicted."""


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    bench: str
    meaning: str
    low: float
    high: float


PARAMETERS = (
    Parameter("pedestal_v", "V", "ctia_swing", "VOUT step when RST opens", -0.05, 0.05),
    Parameter("cf_f", "F", "ctia_swing", "20 nA over the VOUT slope at VREF", 100e-15, 400e-15),
    Parameter("droop_per_v", "1/V", "ctia_swing", "fall of incremental gain per volt above VREF", -0.2, 0.2),
    Parameter("swing_v", "V", "ctia_swing", "linear swing above VREF", 0.2, 3.0),
    Parameter("room_below_v", "V", "ctia_swing", "linear room below VREF", 0.05, 1.0),
    Parameter("step_v", "V", "step", "dark packet step at 1 MHz and VREF, trim code 16", 0.03, 0.07),
    Parameter("rate_per_hz", "1/Hz", "step at 1 and 2.5 MHz", "relative packet change per Hz of pulse rate", -1e-8, 1e-8),
    Parameter("sh_gain", "V/V", "sh_gain", "SHOUT over VOUT at the dark read levels", 0.5, 1.5),
    Parameter("sh_offset_v", "V", "sh_gain", "SHOUT less sh_gain x VOUT", -1.5, 1.5),
    Parameter("ctia_noise_v", "V rms", "noise", "CTIA .noise at VOUT, 12.5 kHz to 1 GHz", 0, 5e-3),
    Parameter("reset_ktc_v", "V rms", "noise", "kT/C of the reset on Cf", 0, 1e-3),
    Parameter("sh_ktc_v", "V rms", "noise", "kT/C of one S/H sample", 0, 1e-3),
    Parameter("packet_noise_v", "V rms", "noise",
              "charge noise of the 40 us run's 76 packets over sqrt(76), 1/f included", 0, 1e-3),
)

MISMATCH = Parameter("packet_sigma", "sigma/mean", "step, 30 mismatch samples",
                     "pixel-to-pixel spread of the packet before trim", 0, 0.05)


def load_parameters(text, names=PARAMETERS):
    """Parameters from `name = value` lines; a missing, garbled or implausible one fails."""
    try:
        values = parse(text, [p.name for p in names])
    except ReadError as error:
        raise ModelError(f"parameters: {error}") from None
    for p in names:
        if not p.low <= values[p.name] <= p.high:
            raise ModelError(f"parameter {p.name} = {values[p.name]:g} {p.unit} is outside "
                             f"{p.low:g} to {p.high:g} ({p.bench})")
    return {p.name: values[p.name] for p in names}


def format_parameters(values):
    return "".join(f"{p.name} = {values[p.name]:.10e}\n" for p in PARAMETERS)


# accumulator

def pulse_edges(code, edges, phase=0):
    """Indices of the rising edges (0 = first after release) whose carry fires a pulse."""
    step = min(int(code), MAX_STEP)
    if step < 0 or not 0 <= phase < (1 << PHASE_BITS):
        raise ModelError(f"code {code} or phase {phase} is out of range")
    fired = []
    for edge in range(edges):
        total = phase + step
        if total >> PHASE_BITS:
            fired.append(edge)
        phase = total & ((1 << PHASE_BITS) - 1)
    return fired


def pulse_count(code, edges, phase=0):
    return len(pulse_edges(code, edges, phase))


def pulse_rate(code):
    return min(int(code), MAX_STEP) / (1 << PHASE_BITS) * CLOCK_HZ


# integrator

def packet_step(params, rate_hz):
    return params["step_v"] * (1 + params["rate_per_hz"] * (rate_hz - RATE_REFERENCE_HZ))


def compress(params, excursion):
    """Output above VREF for an excursion at the gain of VREF: dv/du = 1 - droop v."""
    return excursion - params["droop_per_v"] * excursion ** 2 / 2


@dataclass
class Integration:
    """One integration from RST release to its read, CODE stopped on a falling edge."""
    current_a: float
    code: int
    stop_s: float
    read_s: float

    def run(self, params):
        """Output at the read above VREF, its pulse count and its excursions."""
        edges = round(self.stop_s / CLOCK_S)
        fired = pulse_edges(self.code, edges)
        last_end = (fired[-1] + 1.5) * CLOCK_S if fired else 0.0
        if fired and self.read_s - last_end < 0.2e-6 - 1e-12:
            raise ModelError(f"read at {self.read_s * 1e6:.2f} us is within 0.2 us of the last pulse")
        slope = self.current_a / params["cf_f"]
        step = packet_step(params, pulse_rate(self.code))
        top = bottom = 0.0
        for n, edge in enumerate(fired):
            before = slope * (edge + 0.5) * CLOCK_S - n * step
            top = max(top, before)
            bottom = min(bottom, before + slope * CLOCK_S - step)
        linear = slope * self.read_s - len(fired) * step
        top = max(top, linear)
        bottom = min(bottom, linear)
        pedestal = params["pedestal_v"]
        return (pedestal + compress(params, linear), len(fired),
                pedestal + compress(params, top), pedestal + compress(params, bottom))


def read_noise(params, packets):
    """Noise of one residue read: reset kT/C, CTIA, two S/H samples and the packets."""
    return math.sqrt(params["reset_ktc_v"] ** 2 + params["ctia_noise_v"] ** 2
                     + 2 * params["sh_ktc_v"] ** 2 + packets * params["packet_noise_v"] ** 2)


# the channel deck's schedule

def deck_parameters(path):
    """The `.param name=value` settings of a deck, SPICE suffixes read."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    values = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        if not re.match(r"^\s*(\.param|\+)\s", line, re.IGNORECASE):
            continue
        for name, number, suffix in re.findall(r"(\w+)=([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\b", line):
            values[name.lower()] = float(number) * scale.get(suffix.lower(), 1)
    return values


def channel_integration(path=None):
    """The channel deck's residue run (b): current, code, CODE stop and read after release."""
    values = deck_parameters(Path(path) if path else Path(__file__).resolve().parent.parent / CHANNEL_BENCH)
    missing = [n for n in ("iph", "code", "trel", "tstop", "tread") if n not in values]
    if missing:
        raise ModelError(f"channel deck lacks {', '.join(missing)}")
    return Integration(values["iph"], int(values["code"]),
                       values["tstop"] - values["trel"], values["tread"] - values["trel"])


# frame

FRAME_S = 10e-3
SIGNAL_STEPS = 20
STEP_SHARE = 0.002
BACKGROUND_A = 20e-9
WINDOWS_PER_STEP = 4
WINDOW_CLOCKS = 1250
RESET_CLOCKS = 20
READ_GAP_CLOCKS = 3
HOLD_CLOCKS = 1


def background_code(params, current_a):
    """The code whose packets carry the background away."""
    code = round(current_a / params["cf_f"] / params["step_v"] / CLOCK_HZ * (1 << PHASE_BITS))
    for _ in range(3):
        step = packet_step(params, pulse_rate(code))
        code = round(current_a / params["cf_f"] / step / CLOCK_HZ * (1 << PHASE_BITS))
    return min(code, MAX_STEP)


@dataclass
class FrameResult:
    code: int
    rows: list
    clipped: list
    noise_share: float
    spread_v: float


def predict_frame(params, background_a=BACKGROUND_A, code=None, window_clocks=WINDOW_CLOCKS):
    """Twenty steps of 0.2% of the background, four reset-integrate-read windows a step.

    Each window, in falling clock edges: RST high and RST_N low from edge 0 with a reset read
    at RESET_CLOCKS - 3, release at RESET_CLOCKS, CODE to 0 READ_GAP_CLOCKS before the read,
    and the read HOLD_CLOCKS before the next window. A background window before the frame is
    the recovery's reference. Recovery knows the code, the packet and the S/H gain, and finds
    each window's current as (residue + N step) Cf / t.
    """
    if window_clocks * WINDOWS_PER_STEP * SIGNAL_STEPS != round(FRAME_S / CLOCK_S):
        raise ModelError(f"{window_clocks}-clock windows do not fill the {FRAME_S * 1e3:g} ms frame")
    code = background_code(params, background_a) if code is None else code
    stop = (window_clocks - RESET_CLOCKS - READ_GAP_CLOCKS - HOLD_CLOCKS) * CLOCK_S
    read = stop + READ_GAP_CLOCKS * CLOCK_S
    gain, step = params["sh_gain"], packet_step(params, pulse_rate(code))

    def window(current):
        vout, packets, top, bottom = Integration(current, code, stop, read).run(params)
        shout_residue = gain * vout  # the reset read's S/H offset cancels
        recovered = (shout_residue / gain + packets * step) / read
        out = top > params["swing_v"] or -bottom > params["room_below_v"]
        return recovered, packets, vout, top, bottom, out

    reference, _, _, _, _, out = window(background_a)
    unit = STEP_SHARE * background_a / params["cf_f"]
    rows, clipped = [], []
    if out:
        clipped.append("background")
    for k in range(SIGNAL_STEPS):
        current = background_a * (1 + STEP_SHARE * (k + 1))
        results = [window(current) for _ in range(WINDOWS_PER_STEP)]
        recovered = sum(r[0] for r in results) / WINDOWS_PER_STEP
        packets, vout, top, bottom = results[-1][1:5]
        if any(r[5] for r in results):
            clipped.append(f"step {k + 1}")
        signal = (recovered - reference) / unit
        rows.append({"step": k + 1, "current_na": current * 1e9, "packets": packets,
                     "vout_read_v": vout, "vout_top_v": top, "vout_bottom_v": bottom,
                     "recovered_steps": signal, "error_share": signal - (k + 1)})
    packets = rows[-1]["packets"]
    unit_v = unit * read
    noise = read_noise(params, packets) / math.sqrt(WINDOWS_PER_STEP) / unit_v
    spread = packets * params.get("packet_sigma", 0.0) * step
    return FrameResult(code, rows, clipped, noise, spread)


def frame_report(result, params):
    lines = [f"frame: code {result.code} ({pulse_rate(result.code) / 1e6:.4f} MHz), "
             f"{SIGNAL_STEPS} steps of {STEP_SHARE * 100:g}% of {BACKGROUND_A * 1e9:g} nA, "
             f"{WINDOWS_PER_STEP} windows of {WINDOW_CLOCKS * CLOCK_S * 1e6:g} us a step"]
    if result.clipped:
        lines.append("frame: CLIPPED at " + ", ".join(result.clipped) + " (outside the measured limits)")
        return lines
    for row in result.rows:
        lines.append(f"step {row['step']:2d}: recovered {row['recovered_steps']:.4f} steps, "
                     f"error {row['error_share'] * 100:+.3f}% of a step, "
                     f"VOUT {row['vout_read_v'] * 1e3:+.1f} mV ({row['packets']} packets)")
    worst = max(abs(r["error_share"]) for r in result.rows)
    lines.append(f"frame_worst_error_share = {worst:.5f}")
    lines.append(f"frame_noise_share = {result.noise_share:.5f}")
    if "packet_sigma" in params:
        # a fixed pattern in each window's level; each pixel's own background window removes it
        lines.append(f"frame_pixel_spread_mv = {result.spread_v * 1e3:.3f}")
    return lines


def write_frame(result, csv_path, png_path=None):
    csv_path = Path(csv_path)
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    with open(csv_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(result.rows[0]))
        writer.writeheader()
        writer.writerows(result.rows)
    if png_path is None:
        return None
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return "python3 has no matplotlib (pip package matplotlib)"
    steps = [r["step"] for r in result.rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    upper.plot(steps, [r["recovered_steps"] for r in result.rows], "o-")
    upper.set_ylabel("recovered signal (steps)")
    lower.errorbar(steps, [r["error_share"] * 100 for r in result.rows],
                   yerr=result.noise_share * 100, fmt="o", capsize=2)
    lower.set_ylabel("error (% of a step)")
    lower.set_title("bars: rms noise of the step", fontsize=8)
    lower.set_xlabel("signal step (0.2% of 20 nA)")
    upper.set_title("Model at tt: 10 ms frame")
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)
    return None


# command bench

def swing_deck(session):
    """The CTIA swing bench without its own models and cells, with slope reads added."""
    lines = []
    for line in (session.root / SWING_BENCH).read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".lib") or low.startswith(".include ../") or low.startswith(".param vdd"):
            continue
        if low == ".endc":
            lines += [
                "meas tran vr0 find v(vout) at=5.5u",
                "meas tran vr1 find v(vout) at=8u",
                "meas tran vr2 find v(vout) at=12u",
                "let pedestal_v = $pedestal * 1e-3",
                "print pedestal_v swing_v room_below_v vr0 vr1 vr2 > swing_reads.txt",
            ]
        lines.append(line)
    copy = session.folder / "ctia_swing_model.sp"
    copy.write_text("\n".join(lines) + "\n")
    return session.deck(copy)


def at_vref(figure, level, droop):
    """A slope or a step read at an output level, at the integrator's gain of VREF."""
    return figure / (1 - droop * (level - BENCH_VREF_V))


def packet_at_vref(reads, droop):
    """The dark packet step of four groups at VREF; the groups sit below VREF."""
    from obels import packet

    level = sum(reads[f"v0_{g}"] + reads[f"v1_{g}"] for g in range(packet.GROUPS)) / (2 * packet.GROUPS)
    return at_vref(packet.step_from_reads(reads) * 1e-3, level, droop)


def measure(session):
    """Every parameter of the model at the session's corner."""
    from obels import noise, packet

    p = {}
    reads = session.run("ctia_swing", swing_deck(session), "swing_reads.txt",
                        ("pedestal_v", "swing_v", "room_below_v", "vr0", "vr1", "vr2"))
    near = (reads["vr1"] - reads["vr0"]) / 2.5e-6
    far = (reads["vr2"] - reads["vr1"]) / 4e-6
    droop = (1 - far / near) / ((reads["vr2"] - reads["vr0"]) / 2)
    p["pedestal_v"] = reads["pedestal_v"]
    p["droop_per_v"] = droop
    p["cf_f"] = SWING_CURRENT_A / at_vref(near, (reads["vr0"] + reads["vr1"]) / 2, droop)
    p["swing_v"], p["room_below_v"] = reads["swing_v"], reads["room_below_v"]

    reads = session.run("sh_gain", session.deck(GAIN_BENCH), "sh_reads.txt",
                        ("vin0", "vin2", "sh0", "sh2"))
    p["sh_gain"] = (reads["sh0"] - reads["sh2"]) / (reads["vin0"] - reads["vin2"])
    p["sh_offset_v"] = reads["sh0"] - p["sh_gain"] * reads["vin0"]

    (session.folder / noise.SPECTRUM).unlink(missing_ok=True)
    session.run("noise", session.deck(NOISE_BENCH), noise.READS, noise.REQUIRED)
    terms = noise.estimate(session.folder)
    p["ctia_noise_v"] = terms.ctia_v
    p["reset_ktc_v"] = terms.reset_ktc_v
    p["sh_ktc_v"] = terms.sh_ktc_v
    p["packet_noise_v"] = terms.packet_v / math.sqrt(terms.packets)

    slow = packet_at_vref(packet.read(session, "step_1mhz", pre=1, between=1), droop)
    fast = packet_at_vref(packet.read(
        session, "step_2p5mhz", code=FAST_CODE, period=FAST_PERIOD, pre=FAST_PRE, between=1), droop)
    p["step_v"] = slow
    p["rate_per_hz"] = (fast / slow - 1) / (pulse_rate(FAST_CODE) - RATE_REFERENCE_HZ)
    return load_parameters(format_parameters(p))


def run_bench():
    from obels import residue
    from obels.sim import Session, SimError

    try:
        session = Session()
        params = measure(session)
        (session.folder / "model_parameters.txt").write_text(format_parameters(params))
        for p in PARAMETERS:
            print(f"{p.name} = {params[p.name]:.6e}  # {p.unit}, {p.bench}", flush=True)

        run = channel_integration(session.root / CHANNEL_BENCH)
        model_v, packets, _, _ = run.run(params)
        reads = session.run("channel", session.deck(CHANNEL_BENCH), "channel_reads.txt",
                            residue.REQUIRED)
        transistors = residue.compute(reads)
    except (SimError, ModelError, ReadError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model_packets = {packets}")
    print(f"transistor_packets = {transistors.packets}")
    print(f"model_residue_mv = {model_v * 1e3:.4f}")
    print(f"transistor_residue_mv = {transistors.residue_v * 1e3:.4f}")
    print(f"residue_match_mv = {(model_v - transistors.residue_v) * 1e3:.4f}")
    return 0


def load_mismatch(path):
    """sigma/mean of the packet_mismatch row at 27 C from a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no mismatch values at {path}")
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            where = row.get("where", "")
            if row.get("row") != "packet_mismatch" or "temp=27" not in where:
                continue
            samples = re.search(r"of (\d+) samples", where)
            if not samples or int(samples.group(1)) < MISMATCH_SAMPLES:
                raise ModelError(f"{path}: the mismatch row needs {MISMATCH_SAMPLES} samples: {where}")
            try:
                return float(row["value"])
            except ValueError:
                raise ModelError(f"{path}: mismatch value {row['value']!r} is not a number") from None
    raise ModelError(f"{path} holds no packet_mismatch row at 27 C")


def run_frame(parameter_file, mismatch, csv_path, png_path):
    try:
        if not Path(parameter_file).is_file():
            raise ModelError(f"no parameters at {parameter_file}")
        params = load_parameters(Path(parameter_file).read_text())
        if mismatch:
            params["packet_sigma"] = load_parameters(
                f"packet_sigma = {load_mismatch(mismatch)}", (MISMATCH,))["packet_sigma"]
        result = predict_frame(params)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(frame_report(result, params)))
    if result.clipped:
        return 1
    missing = write_frame(result, csv_path, png_path)
    print(f"wrote {csv_path}" + (f" and {png_path}" if not missing else f"; {png_path} not written: {missing}"))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obels.model", description=__doc__.split("\n")[0])
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--bench", action="store_true", help="run as signoff's command bench")
    mode.add_argument("--frame", metavar="PARAMETERS", help="predict the 10 ms frame")
    parser.add_argument("--mismatch", metavar="VALUES_CSV", help="signoff values.csv of the step mismatch run")
    parser.add_argument("--csv", default="build/model/frame.csv")
    parser.add_argument("--png", default="docs/model_frame.png")
    args = parser.parse_args(argv)
    if args.bench:
        return run_bench()
    return run_frame(args.frame, args.mismatch, args.csv, args.png)


if __name__ == "__main__":
    sys.exit(main())
