"""Output noise of the 40 us run.

Each packet takes M1's current for a window of width T from its start t_k, so the packets'
charge noise is

    sigma_Q^2 = integral of S_I(f) |sum_k W_k(f)|^2 df,   W_k(f) = T sinc(pi f T) exp(-j 2 pi f t_k)

with S_I the one-sided spectrum of M1's drain current, the noise of the diode and DAC that it
mirrors included. The band starts at 12.5 kHz, half of 1/(40 us): the run's window, and the
lower edge that the CTIA's .noise takes too. It ends at 1 GHz, where both spectra of the deck
end. The output noise adds sigma_Q / Cf in root-sum-square to the CTIA's .noise at VOUT and the
kT/C of the reset on Cf and of the S/H on its hold capacitor.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from obels.model import CLOCK_S, pulse_edges
from obels.reads import ReadError, load

READS = "noise_reads.txt"
SPECTRUM = "noise_m1.txt"
REQUIRED = ("ctia_noise_uv", "reset_ktc_uv", "sh_ktc_uv", "m1_current_na", "packets", "width_s", "cf_f")
COLUMNS = ("frequency", "onoise_spectrum")
SENSE_OHM = 1.0  # HM1's transresistance

# the channel bench's residue run
RUN_CODE = 12452
RUN_CLOCKS = 400

F_LOW_HZ = 12.5e3
F_HIGH_HZ = 1e9
FINE_STEP_HZ = 1e3  # 1/25 of the comb's peak width, 1/(40 us)
FINE_WIDTHS = 10  # fine grid to 10/T; the comb's mean N above
TAIL_STEPS = 50  # points a sinc lobe, 1/T, above the fine grid
WHITE_BAND_HZ = (1e6, 3e6)


class NoiseError(ReadError):
    """The noise bench's files are missing or garbled, or do not cover the band."""


def run_starts(code=RUN_CODE, clocks=RUN_CLOCKS):
    """Packet start times: half a clock after each carry's rising edge."""
    return [(edge + 0.5) * CLOCK_S for edge in pulse_edges(code, clocks)]


# weighting

def comb(freqs, starts):
    """|sum_k exp(-j 2 pi f t_k)|^2."""
    real, imaginary = np.zeros(len(freqs)), np.zeros(len(freqs))
    for start in starts:
        phase = 2 * np.pi * freqs * start
        real += np.cos(phase)
        imaginary -= np.sin(phase)
    return real ** 2 + imaginary ** 2


def window(freqs, width):
    """|W_1(f)|^2 = (T sinc(pi f T))^2."""
    return (width * np.sinc(freqs * width)) ** 2


def charge_variance(density, starts, width, f_low=F_LOW_HZ, f_high=F_HIGH_HZ, step=FINE_STEP_HZ):
    """sigma_Q^2 in C^2 of windows at `starts` in a current of one-sided density(f) A^2/Hz.

    The comb is resolved on a linear grid up to FINE_WIDTHS / T; above, it is taken at its
    mean, N, which holds where S_I changes little over 1/T and no two windows touch.
    """
    if not 0 <= f_low < f_high or step <= 0 or width <= 0 or not starts:
        raise NoiseError(f"no band or no windows: {f_low:g} to {f_high:g} Hz, T = {width:g} s")
    top = min(f_high, FINE_WIDTHS / width)
    freqs = np.linspace(f_low, top, math.ceil((top - f_low) / step) + 1)
    fine = np.trapezoid(density(freqs) * window(freqs, width) * comb(freqs, starts), freqs)
    if top >= f_high:
        return fine
    freqs = np.linspace(top, f_high, math.ceil((f_high - top) * width * TAIL_STEPS) + 1)
    tail = np.trapezoid(density(freqs) * window(freqs, width) * len(starts), freqs)
    return fine + tail


def white_variance(level, packets, width):
    """N x S/2 x T: the variance of N windows apart in white noise of level S."""
    return packets * level / 2 * width


# files

def read_spectrum(path):
    """Frequencies and S_I in A^2/Hz from the deck's wrdata of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no spectrum at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != COLUMNS:
        raise NoiseError(f"{path}: the header is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise NoiseError(f"{path}: line {number} is not two numbers: {' '.join(words)!r}") from None
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    freqs = np.array([row[0] for row in rows])
    amplitude = np.array([row[1] for row in rows])
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(amplitude))):
        raise NoiseError(f"{path}: the spectrum is not finite")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if np.any(amplitude <= 0):
        raise NoiseError(f"{path}: the spectrum is not positive")
    return freqs, (amplitude / SENSE_OHM) ** 2


def loglog(freqs, values):
    """A density interpolated log-log between the given points."""
    x, y = np.log(freqs), np.log(values)
    return lambda f: np.exp(np.interp(np.log(f), x, y))


def covers(freqs, f_low=F_LOW_HZ, f_high=F_HIGH_HZ):
    slack = 1e-9
    return freqs[0] <= f_low * (1 + slack) and freqs[-1] >= f_high * (1 - slack)


@dataclass
class Estimate:
    ctia_v: float
    reset_ktc_v: float
    sh_ktc_v: float
    packet_v: float
    packet_white_v: float
    m1_current_a: float
    packets: int

    @property
    def output_v(self):
        return math.sqrt(self.ctia_v ** 2 + self.reset_ktc_v ** 2 + self.sh_ktc_v ** 2 + self.packet_v ** 2)


def estimate(folder):
    """Every term of the output noise from the deck's reads and M1's spectrum in a run folder."""
    folder = Path(folder)
    try:
        reads = load(folder / READS, REQUIRED)
    except NoiseError:
        raise
    except ReadError as error:
        raise NoiseError(f"{READS}: {error}") from None
    packets, width, cf = reads["packets"], reads["width_s"], reads["cf_f"]
    if width <= 0 or cf <= 0 or reads["m1_current_na"] <= 0:
        raise NoiseError(f"{READS}: width, Cf and M1's current must be positive")
    starts = run_starts()
    if len(starts) != packets:
        raise NoiseError(f"code {RUN_CODE} over {RUN_CLOCKS} clocks fires {len(starts)} packets, "
                         f"the deck counts {packets:g}")
    freqs, density = read_spectrum(folder / SPECTRUM)
    if not covers(freqs):
        raise NoiseError(f"{SPECTRUM}: {freqs[0]:g} to {freqs[-1]:g} Hz does not cover "
                         f"{F_LOW_HZ:g} to {F_HIGH_HZ:g} Hz")
    white = density[(freqs >= WHITE_BAND_HZ[0]) & (freqs <= WHITE_BAND_HZ[1])]
    if not len(white):
        raise NoiseError(f"{SPECTRUM}: no point from {WHITE_BAND_HZ[0]:g} to {WHITE_BAND_HZ[1]:g} Hz")
    sigma_q = math.sqrt(charge_variance(loglog(freqs, density), starts, width))
    white_q = math.sqrt(white_variance(float(np.mean(white)), len(starts), width))
    return Estimate(reads["ctia_noise_uv"] * 1e-6, reads["reset_ktc_uv"] * 1e-6, reads["sh_ktc_uv"] * 1e-6,
                    sigma_q / cf, white_q / cf, reads["m1_current_na"] * 1e-9, len(starts))


def report(result):
    """Figures as the bench prints them."""
    return [
        f"ctia_noise_uv = {result.ctia_v * 1e6:.3f}",
        f"reset_ktc_uv = {result.reset_ktc_v * 1e6:.3f}",
        f"sh_ktc_uv = {result.sh_ktc_v * 1e6:.3f}",
        f"packet_noise_uv = {result.packet_v * 1e6:.3f}",
        f"packet_white_uv = {result.packet_white_v * 1e6:.3f}",
        f"output_noise_uv = {result.output_v * 1e6:.3f}",
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = estimate(folder)
    except ReadError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
