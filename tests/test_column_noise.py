"""Column common noise tests."""

import math

import numpy as np
import pytest

from noise_inputs import spectrum_text
from obels import column_noise, noise

T = 100e-9
STARTS = noise.run_starts()


def reads_text(**change):
    values = {"ctia_noise_uv": 600.0, "reset_ktc_uv": 143.9, "sh_ktc_uv": 143.9,
              "m1_current_na": 100.0, "packets": 76, "width_s": T, "cf_f": 200e-15}
    values.update(change)
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


def folder(tmp_path, a=1e-13, ab=1e-13, low=100, reads=None):
    (tmp_path / column_noise.READS).write_text(reads_text() if reads is None else reads)
    (tmp_path / column_noise.SPECTRUM_A).write_text(spectrum_text(low=low, amplitude=a))
    (tmp_path / column_noise.SPECTRUM_AB).write_text(spectrum_text(low=low, amplitude=ab))
    return tmp_path


def test_common_part_is_a_less_half_the_difference():
    assert column_noise.common_density([4.0, 3.0], [2.0, 6.0]) == pytest.approx([3.0, 0.0])


def test_white_train_matches_the_packets_white_term():
    freqs = np.geomspace(100, 1e9, 200)
    level = 1e-26
    sigma = column_noise.pulse_train_sigma(freqs, np.full(len(freqs), level), T, STARTS)
    assert sigma ** 2 == pytest.approx(noise.white_variance(level, len(STARTS), T), rel=0.02)


def test_low_common_noise_adds_up_coherently():
    # a common 1/f spectrum below 1 kHz weighs the windows together: N^2, not N
    freqs = np.geomspace(100, 1e9, 400)
    density = np.where(freqs < 1e3, 1e-26, 0.0)
    sigma = column_noise.pulse_train_sigma(freqs, density, T, STARTS)
    coherent = math.sqrt(1e-26 * 900) * len(STARTS) * T
    assert sigma == pytest.approx(coherent, rel=0.1)


def test_uncorrelated_pixels_have_no_common_noise(tmp_path):
    # the difference of two uncorrelated currents carries twice each one's density
    common, packet, pixel = column_noise.estimate(folder(tmp_path, a=1e-13, ab=math.sqrt(2) * 1e-13))
    assert common == pytest.approx(0, abs=1e-9)
    assert packet > 0 and pixel > packet


def test_fully_common_pixels(tmp_path):
    common, packet, _ = column_noise.estimate(folder(tmp_path, a=1e-13, ab=1e-20))
    assert common == pytest.approx(packet, rel=1e-6)


def test_a_spectrum_from_the_old_band_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="does not cover"):
        column_noise.estimate(folder(tmp_path, low=1e3))


def test_a_missing_read_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing"):
        column_noise.estimate(folder(tmp_path, reads="packets = 76\n"))


def test_main_prints_the_ratio(tmp_path, capsys):
    assert column_noise.main([str(folder(tmp_path, ab=1e-20))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("common_pct = ")
