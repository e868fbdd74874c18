import math

import numpy as np
import pytest

from noise_inputs import spectrum_text
from obels import noise

T = 100e-9
S0 = 1e-26  # A^2/Hz, near M1's white level
STARTS = noise.run_starts()
N = len(STARTS)


def white(f):
    return np.full(len(f), S0)


def flicker(f):
    return S0 * 1e6 / f


def reads_text(**change):
    values = {"ctia_noise_uv": 585.0, "reset_ktc_uv": 143.9, "sh_ktc_uv": 143.9,
              "m1_current_na": 100.6, "packets": 76, "width_s": T, "cf_f": 200e-15}
    values.update(change)
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


def bench_folder(tmp_path, reads=None, spectrum=None):
    (tmp_path / noise.READS).write_text(reads_text() if reads is None else reads)
    (tmp_path / noise.SPECTRUM).write_text(spectrum_text() if spectrum is None else spectrum)
    return tmp_path


def test_run_has_76_packets_in_40_us():
    assert N == 76
    assert STARTS[0] == pytest.approx(5.5e-7)
    assert STARTS[-1] < 40e-6


def test_white_noise_gives_n_times_half_s_t():
    # from 0 Hz the windows, none touching, add as N independent ones
    variance = noise.charge_variance(white, STARTS, T, f_low=0)
    assert variance == pytest.approx(S0 / 2 * N * T, rel=0.01)
    assert noise.white_variance(S0, N, T) == pytest.approx(S0 / 2 * N * T)


def test_white_noise_windows_add_in_power():
    many = noise.charge_variance(white, STARTS, T, f_low=0)
    one = noise.charge_variance(white, STARTS[:1], T, f_low=0)
    assert many / one == pytest.approx(N, rel=0.01)


def test_band_edge_drops_the_runs_mean():
    # below 12.5 kHz lies most of the comb's peak at 0 Hz, the run's mean current
    full = noise.charge_variance(white, STARTS, T, f_low=0)
    band = noise.charge_variance(white, STARTS, T)
    assert 0.8 < band / full < 0.9


def test_flicker_noise_adds_coherently():
    many = noise.charge_variance(flicker, STARTS, T)
    one = noise.charge_variance(flicker, STARTS[:1], T)
    assert many / one > 1.5 * N


def test_bench_figures(tmp_path):
    result = noise.estimate(bench_folder(tmp_path))
    assert result.packets == N
    assert result.packet_white_v == pytest.approx(math.sqrt(N * 1e-26 / 2 * T) / 200e-15, rel=1e-9)
    assert 0.9 * result.packet_white_v < result.packet_v < result.packet_white_v
    total = math.sqrt(585e-6 ** 2 + 2 * 143.9e-6 ** 2 + result.packet_v ** 2)
    assert result.output_v == pytest.approx(total, rel=1e-9)


def test_main_prints_every_term(tmp_path, capsys):
    assert noise.main([str(bench_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    for name in ("ctia_noise_uv", "reset_ktc_uv", "sh_ktc_uv", "packet_noise_uv",
                 "packet_white_uv", "output_noise_uv"):
        assert f"\n{name} = " in "\n" + out


@pytest.mark.parametrize("spectrum, message", [
    (spectrum_text().replace("onoise_spectrum", "inoise_spectrum"), "header"),
    (spectrum_text().replace("1.0000000000e-13", "1.0000000000e-13 3", 1), "two numbers"),
    (spectrum_text().replace("1.0000000000e-13", "1.0O00000000e-13", 1), "two numbers"),
    (spectrum_text().replace("1.0000000000e-13", "nan", 1), "finite"),
    (spectrum_text().replace("1.0000000000e-13", "-1.0000000000e-13", 1), "positive"),
    (spectrum_text().replace("1.0000000000e-13", "0.0000000000e+00", 1), "positive"),
    (spectrum_text(high=5e8), "cover"),
    (spectrum_text(low=20e3), "cover"),
    ("", "header"),
])
def test_bad_spectrum_fails(tmp_path, spectrum, message):
    folder = bench_folder(tmp_path, spectrum=spectrum)
    with pytest.raises(noise.NoiseError, match=message):
        noise.estimate(folder)
    assert noise.main([str(folder)]) == 1


def test_missing_files_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="no reads file"):
        noise.estimate(tmp_path)
    (tmp_path / noise.READS).write_text(reads_text())
    with pytest.raises(noise.NoiseError, match="no spectrum"):
        noise.estimate(tmp_path)
    assert noise.main([str(tmp_path)]) == 1


def test_garbled_or_wrong_reads_fail(tmp_path):
    folder = bench_folder(tmp_path, reads=reads_text().replace("cf_f =", "cf_f :"))
    with pytest.raises(noise.NoiseError, match="cf_f"):
        noise.estimate(folder)
    folder = bench_folder(tmp_path, reads=reads_text(packets=75))
    with pytest.raises(noise.NoiseError, match="76 packets"):
        noise.estimate(folder)
