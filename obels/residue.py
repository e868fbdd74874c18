"""Whole-channel residue error from the channel bench's reads.

The slope and the packet step are taken in one shared output window (the photocurrent walks
VOUT up, then 16 packets walk it back down), so the CTIA's gain error cancels. The expected
residue uses these measured values, never the nominal 200 fF and 50 mV:

    expected = slope * (t_read - t_release) - packets * step
"""

import argparse
import os
import sys
from dataclasses import dataclass

from obels.reads import ReadError, load

REQUIRED = (
    "va0", "va1", "vb0", "vb1", "vres0", "vres1",
    "sb0", "sb1", "sres0", "sres1",
    "pulses_a", "pulses_b", "t_slope0", "t_slope1", "t_release", "t_read",
)

SLOPE_PACKETS = 16
PULSE_TOLERANCE = 0.05
SH_LIMIT_MV = 2.0


@dataclass
class Residue:
    slope_v_per_s: float
    step_v: float
    packets: int
    residue_v: float
    expected_v: float
    sh_gain: float
    sh_residue_v: float

    @property
    def error_v(self):
        return self.residue_v - self.expected_v

    @property
    def sh_error_v(self):
        return self.sh_residue_v - self.residue_v


def whole_pulses(clocks, name):
    """Round a pulse count measured in clocks; a pulse cut short is an error."""
    count = round(clocks)
    if abs(clocks - count) > PULSE_TOLERANCE:
        raise ReadError(f"{name}: {clocks:.3f} pulse-clocks is not a whole number of pulses")
    return count


def compute(reads):
    """Slope, step, packets, residue and its expected value from one run's reads."""
    if reads["t_slope1"] <= reads["t_slope0"] or reads["t_read"] <= reads["t_release"]:
        raise ReadError("read times are out of order")
    slope = (reads["va1"] - reads["va0"]) / (reads["t_slope1"] - reads["t_slope0"])

    packets_a = whole_pulses(reads["pulses_a"], "slope window")
    if packets_a != SLOPE_PACKETS:
        raise ReadError(f"slope window holds {packets_a} packets, not {SLOPE_PACKETS}")
    step = (reads["vb0"] - reads["vb1"]) / packets_a

    packets = whole_pulses(reads["pulses_b"], "residue run")
    residue = reads["vres1"] - reads["vres0"]
    expected = slope * (reads["t_read"] - reads["t_release"]) - packets * step

    span = reads["vb0"] - reads["vb1"]
    if abs(span) < 1e-3:
        raise ReadError("the step window is too small to calibrate the sample-and-hold")
    sh_gain = (reads["sb0"] - reads["sb1"]) / span
    if sh_gain <= 0:
        raise ReadError(f"sample-and-hold gain {sh_gain:.4f} is not positive")
    sh_residue = (reads["sres1"] - reads["sres0"]) / sh_gain
    return Residue(slope, step, packets, residue, expected, sh_gain, sh_residue)


def report(result):
    """Figures as the bench prints them."""
    return [
        f"slope_v_per_us = {result.slope_v_per_s * 1e-6:.6f}",
        f"step_mv = {result.step_v * 1e3:.4f}",
        f"packets = {result.packets}",
        f"residue_mv = {result.residue_v * 1e3:.4f}",
        f"expected_mv = {result.expected_v * 1e3:.4f}",
        f"residue_error_mv = {result.error_v * 1e3:.4f}",
        f"sh_gain = {result.sh_gain:.5f}",
        f"sh_residue_mv = {result.sh_residue_v * 1e3:.4f}",
        f"sh_error_mv = {result.sh_error_v * 1e3:.4f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m obels.residue", description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--no-sh-limit", action="store_true",
                        help="print SHOUT's miss without failing on it (runs whose read falls on a steep ramp)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = args.folder
    try:
        result = compute(load(os.path.join(folder, "channel_reads.txt"), REQUIRED))
    except ReadError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    if not args.no_sh_limit and abs(result.sh_error_v) * 1e3 > SH_LIMIT_MV:
        print(f"channel: SHOUT misses the residue by more than {SH_LIMIT_MV} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
