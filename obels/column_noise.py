"""Noise common to a column."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from obels.noise import NoiseError, charge_variance, read_spectrum, run_starts
from obels.reads import ReadError, load

READS = "column_noise_reads.txt"
SPECTRUM_A = "column_noise_a.txt"
SPECTRUM_AB = "column_noise_ab.txt"
REQUIRED = ("ctia_noise_uv", "reset_ktc_uv", "sh_ktc_uv", "packets", "width_s", "cf_f")

# a frame's reference window is up to 10 ms away
F_LOW_HZ = 100.0
F_HIGH_HZ = 1e9
STEP_HZ = 100.0  # the band's first octave in several points


def common_density(s_a, s_ab):
    """S_a - S_(a-b)/2, where rounding leaves a small negative, zero."""
    # Each pixel's own part adds in the difference, the common part cancels.
    return np.maximum(np.asarray(s_a) - np.asarray(s_ab) / 2, 0.0)


def log_interp(freqs, values):
    """A density interpolated linearly in log f, which keeps zeros."""
    x = np.log(freqs)
    return lambda f: np.interp(np.log(f), x, values)


def pulse_train_sigma(freqs, density, width, starts, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    """Charge sigma in C of the pulse train's windows in a current spectrum."""
    if freqs[0] > f_low * (1 + 1e-9) or freqs[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"the spectrum, {freqs[0]:g} to {freqs[-1]:g} Hz, does not cover "
                         f"{f_low:g} to {f_high:g} Hz")
    return math.sqrt(charge_variance(log_interp(freqs, density), starts, width, f_low, f_high, STEP_HZ))


def estimate(folder):
    """Common and whole output noise of a pixel, in V, from a run folder."""
    folder = Path(folder)
    try:
        reads = load(folder / READS, REQUIRED)
    except ReadError as error:
        raise NoiseError(f"{READS}: {error}") from None
    starts = run_starts()
    if len(starts) != reads["packets"]:
        raise NoiseError(f"the run fires {len(starts)} packets, the deck counts {reads['packets']:g}")
    freqs, s_a = read_spectrum(folder / SPECTRUM_A)
    freqs_ab, s_ab = read_spectrum(folder / SPECTRUM_AB)
    if len(freqs) != len(freqs_ab) or not np.allclose(freqs, freqs_ab, rtol=1e-9):
        raise NoiseError("the two spectra are not on one frequency grid")
    width, cf = reads["width_s"], reads["cf_f"]
    common = pulse_train_sigma(freqs, common_density(s_a, s_ab), width, starts) / cf
    packet = pulse_train_sigma(freqs, s_a, width, starts) / cf
    pixel = math.sqrt((reads["ctia_noise_uv"] * 1e-6) ** 2 + (reads["reset_ktc_uv"] * 1e-6) ** 2
                      + (reads["sh_ktc_uv"] * 1e-6) ** 2 + packet ** 2)
    return common, packet, pixel


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        common, packet, pixel = estimate(folder)
    except ReadError as error:
        print(f"column_noise: {error}", file=sys.stderr)
        return 1
    print(f"common_noise_uv = {common * 1e6:.3f}")
    print(f"frame_packet_noise_uv = {packet * 1e6:.3f}")
    print(f"frame_pixel_noise_uv = {pixel * 1e6:.3f}")
    print(f"common_pct = {100 * common / pixel:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
