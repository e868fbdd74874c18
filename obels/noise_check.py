"""Packet charge noise from a seeded transient, against its weighted formula.

benches/packet_noise_transient.sp runs the subtractor through the residue run's 76 packets
(code 12452 over 400 clocks) with a white current of one-sided level S beside M1. Each seed
gives the packets' total charge into IN less that of the run with the source at zero, one
sample of the charge error. Their standard deviation over Cf is set against
obels.noise.charge_variance of a flat S over the estimate's band (12.5 kHz to 1 GHz) and from
0 Hz. The transient's total charge holds every frequency from 0 Hz, so the check holds the
ratio to the latter within 20%. S is the white level that obels.noise takes for
packet_white_uv, the mean of M1's .noise spectrum over 1 to 3 MHz, from the noise bench run in
the same folder.
"""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from obels import noise
from obels.model import CLOCK_S, NOISE_BENCH

DECK = "benches/packet_noise_transient.sp"
READS = "packet_noise_reads.txt"
REQUIRED = ("q_in_fc", "noise_sigma_na", "sample_s", "cf_f")
LEVEL_LINE = ".param s_white=6.76e-27 ts=2n"
SAMPLE_S = 2e-9
SEEDS = tuple(range(101, 201))  # 100 seeds: 1/sqrt(2 x 99) = 7.1%
REPEAT = SEEDS[0]  # run twice; must give the same charge
WORKERS = 2
LIMIT = 0.2
CONFIDENCE_Z = 1.959964  # 95%, two-sided

# edges of the extracted level shifter at tt, as in benches/subtractor.sp
RISE_S, FALL_S = 0.3e-9, 1.4e-9
OFF_DELAY_S, ON_DELAY_S = 0.55e-9, 3.35e-9
WIDTH_S = CLOCK_S


class CheckError(ValueError):
    """Too few samples, equal samples, or a deck that does not fit the pulse train."""


# statistics

def rms(samples):
    """Standard deviation about the samples' mean, n - 1 degrees of freedom."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise CheckError(f"need two or more samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise CheckError("a sample is not finite")
    return float(np.std(values, ddof=1))


def relative_uncertainty(n):
    """Standard error of a standard deviation over its value: 1/sqrt(2(n - 1))."""
    if n < 2:
        raise CheckError(f"need two or more samples, got {n}")
    return 1 / math.sqrt(2 * (n - 1))


def normal_quantile(p):
    """The p quantile of the unit normal, by Newton steps on erfc."""
    if not 0 < p < 1:
        raise CheckError(f"no normal quantile at p = {p}")
    z = 0.0
    for _ in range(100):
        step = (0.5 * math.erfc(-z / math.sqrt(2)) - p) * math.sqrt(2 * math.pi) * math.exp(z * z / 2)
        z -= step
        if abs(step) < 1e-14:
            return z
    raise CheckError(f"normal quantile at p = {p} did not converge")


def chi2_quantile(p, dof):
    """The p quantile of chi-square with dof degrees of freedom (Wilson-Hilferty)."""
    if dof < 1:
        raise CheckError(f"no chi-square with {dof} degrees of freedom")
    a = 2 / (9 * dof)
    return dof * (1 - a + normal_quantile(p) * math.sqrt(a)) ** 3


def rms_bounds(value, n, z=CONFIDENCE_Z):
    """Two-sided chi-square interval of a standard deviation from n samples."""
    tail = 0.5 * math.erfc(z / math.sqrt(2))
    dof = n - 1
    return (value * math.sqrt(dof / chi2_quantile(1 - tail, dof)),
            value * math.sqrt(dof / chi2_quantile(tail, dof)))


# formula

def formula_sigma(level, starts, width=WIDTH_S, f_low=noise.F_LOW_HZ):
    """sigma_Q in C of the windows in a flat one-sided density `level` in A^2/Hz."""
    variance = noise.charge_variance(lambda f: np.full(len(f), level), starts, width, f_low=f_low)
    return math.sqrt(variance)


def white_level(path):
    """The mean of S over obels.noise's white band in a noise_m1.txt, in A^2/Hz."""
    freqs, density = noise.read_spectrum(path)
    low, high = noise.WHITE_BAND_HZ
    white = density[(freqs >= low) & (freqs <= high)]
    if not len(white):
        raise noise.NoiseError(f"{path}: no point from {low:g} to {high:g} Hz")
    return float(np.mean(white))


# the deck's switch gates

def gate_points(starts):
    """PWL corners of PH (M3 off while high) and PHB (M2 on while low), a list a pulse."""
    ph, phb = [], []
    for t in starts:
        ph.append([(t + OFF_DELAY_S, "0"), (t + OFF_DELAY_S + RISE_S, "{vdd}"),
                   (t + WIDTH_S + ON_DELAY_S, "{vdd}"), (t + WIDTH_S + ON_DELAY_S + FALL_S, "0")])
        phb.append([(t + ON_DELAY_S, "{vdd}"), (t + ON_DELAY_S + FALL_S, "0"),
                    (t + WIDTH_S + OFF_DELAY_S, "0"), (t + WIDTH_S + OFF_DELAY_S + RISE_S, "{vdd}")])
    return ph, phb


def pwl_lines(starts=None):
    """The deck's two gate sources, one line a pulse."""
    starts = noise.run_starts() if starts is None else starts
    ph, phb = gate_points(starts)
    lines = []
    for name, nodes, first, pulses in (("VPH", "PHS 0", "0", ph), ("VPHB", "PHBS 0", "{vdd}", phb)):
        lines.append(f"{name} {nodes} PWL(0 {first}")
        lines += ["+ " + " ".join(f"{t * 1e9:.2f}n {v}" for t, v in points) for points in pulses]
        lines.append("+ )")
    return lines


def check_deck(text, starts=None):
    """The deck's gate sources must be those of the pulse train, line for line."""
    lines = text.splitlines()
    for line in pwl_lines(starts):
        if line not in lines:
            raise CheckError(f"{DECK} lacks the line {line!r} of the pulse train; "
                             f"write its sources with python3 -m obels.noise_check --pwl")


# runs

def seeded(text, seed):
    """The deck with its seed after the title: ngspice keeps the first .option seed it reads."""
    title, newline, rest = text.partition("\n")
    if not newline:
        raise CheckError("a deck without a title line")
    return f"{title}\n.option seed={int(seed)}\n{rest}"


def transient(session, name, level, seed):
    """One run of the deck: the total charge into IN in fC, and the reads."""
    line = f".param s_white={level!r} ts={SAMPLE_S!r}"
    text = seeded(session.deck(DECK, {LEVEL_LINE: line}), seed)
    return session.run(name, text, READS, REQUIRED)


def errors_of(charges, quiet):
    """Charge errors in C from totals in fC; two equal ones mean the seed was not taken."""
    values = [charges[seed] for seed in sorted(charges)]
    if len(set(values)) != len(values):
        raise CheckError("two seeds gave the same charge: the seed did not reach TRRANDOM")
    return [(value - quiet) * 1e-15 for value in values]


def bench(seeds=SEEDS):
    from obels.sim import Session, SimError

    try:
        main_session = Session()
        check_deck((main_session.root / DECK).read_text())
        main_session.run("noise", main_session.deck(NOISE_BENCH), noise.READS, noise.REQUIRED)
        estimate = noise.estimate(main_session.folder)
        level = white_level(main_session.folder / noise.SPECTRUM)
        quiet = transient(main_session, "transient_quiet", 0.0, REPEAT)
        sessions = [Session(main_session.folder / f"worker{k}") for k in range(WORKERS)]

        def work(k):
            charges = {}
            for seed in seeds[k::WORKERS]:
                reads = transient(sessions[k], f"transient_{seed}", level, seed)
                charges[seed] = reads["q_in_fc"]
            return charges

        charges = {}
        with ThreadPoolExecutor(WORKERS) as pool:
            for part in pool.map(work, range(WORKERS)):
                charges.update(part)
        errors = errors_of(charges, quiet["q_in_fc"])
        again = transient(main_session, f"transient_{REPEAT}_again", level, REPEAT)["q_in_fc"]
        if REPEAT in charges and again != charges[REPEAT]:
            raise CheckError(f"seed {REPEAT} gave {charges[REPEAT]!r} fC, then {again!r} fC")
        lines, ratio = report(errors, level, quiet["cf_f"], estimate)
    except (SimError, noise.NoiseError, CheckError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if abs(ratio - 1) > LIMIT:
        print(f"noise_check: the transient is {ratio:.3f} of the formula from 0 Hz, "
              f"outside 1 +- {LIMIT:g}", file=sys.stderr)
        return 1
    return 0


def report(errors, level, cf, estimate=None, starts=None):
    """The figures as the bench prints them, charges over Cf in uV; and the ratio from 0 Hz."""
    starts = noise.run_starts() if starts is None else starts
    n = len(errors)
    spread = rms(errors)
    low, high = rms_bounds(spread, n)
    band = formula_sigma(level, starts)
    full = formula_sigma(level, starts, f_low=0)
    uv = 1e6 / cf
    lines = [
        f"seeds = {n}",
        f"white_level_a2_per_hz = {level:.6e}",
        f"transient_rms_uv = {spread * uv:.3f}",
        f"transient_uncertainty_pct = {relative_uncertainty(n) * 100:.2f}",
        f"transient_low95_uv = {low * uv:.3f}",
        f"transient_high95_uv = {high * uv:.3f}",
        f"transient_mean_uv = {float(np.mean(errors)) * uv:.3f}",
        f"formula_band_uv = {band * uv:.3f}",
        f"formula_from_0hz_uv = {full * uv:.3f}",
        f"ratio_band = {spread / band:.4f}",
        f"ratio_from_0hz = {spread / full:.4f}",
    ]
    if estimate is not None:
        lines += [f"packet_noise_uv = {estimate.packet_v * 1e6:.3f}",
                  f"packet_white_uv = {estimate.packet_white_v * 1e6:.3f}"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return lines, spread / full


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="store_true", help="run the seeds in $SIGNOFF_DIR")
    parser.add_argument("--pwl", action="store_true", help="print the deck's PH and PHB sources")
    parser.add_argument("--seeds", type=int, help="the first N seeds only")
    args = parser.parse_args(argv)
    if args.pwl:
        print("\n".join(pwl_lines()))
        return 0
    if args.bench:
        return bench(SEEDS[:args.seeds] if args.seeds else SEEDS)
    parser.print_usage(sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
