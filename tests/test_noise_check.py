import math

import pytest

from noise_inputs import spectrum_text
from obels import noise, noise_check
from obels.sim import ROOT

S0 = 1e-26  # A^2/Hz, near M1's white level
STARTS = noise.run_starts()


def test_rms_of_written_samples():
    # mean 5, squares about it sum to 32 over 7 degrees of freedom
    samples = [2, 4, 4, 4, 5, 5, 7, 9]
    assert noise_check.rms(samples) == pytest.approx(math.sqrt(32 / 7))


def test_uncertainty_of_81_samples():
    assert noise_check.relative_uncertainty(81) == pytest.approx(1 / math.sqrt(160))
    assert noise_check.relative_uncertainty(100) < 0.08


def test_chi_square_quantiles_match_the_table():
    # 80 degrees of freedom: 57.153 and 106.629 at 2.5% and 97.5%
    assert noise_check.chi2_quantile(0.025, 80) == pytest.approx(57.153, rel=2e-4)
    assert noise_check.chi2_quantile(0.975, 80) == pytest.approx(106.629, rel=2e-4)
    assert noise_check.normal_quantile(0.975) == pytest.approx(1.959964, abs=1e-6)


def test_rms_bounds_of_81_samples():
    low, high = noise_check.rms_bounds(1.0, 81)
    assert low == pytest.approx(math.sqrt(80 / 106.629), rel=2e-4)
    assert high == pytest.approx(math.sqrt(80 / 57.153), rel=2e-4)


def test_too_few_or_broken_samples_fail():
    with pytest.raises(noise_check.CheckError):
        noise_check.rms([1.0])
    with pytest.raises(noise_check.CheckError):
        noise_check.rms([1.0, float("nan"), 2.0])
    with pytest.raises(noise_check.CheckError):
        noise_check.relative_uncertainty(1)


def test_equal_seeds_fail():
    with pytest.raises(noise_check.CheckError):
        noise_check.errors_of({1: 760.1, 2: 760.1, 3: 760.3}, 760.0)
    errors = noise_check.errors_of({2: 760.5, 1: 759.5}, 760.0)
    assert errors == pytest.approx([-0.5e-15, 0.5e-15])


def test_flat_formula_from_0_hz_is_n_half_s_t():
    sigma = noise_check.formula_sigma(S0, STARTS, f_low=0)
    assert sigma ** 2 == pytest.approx(len(STARTS) * S0 / 2 * 100e-9, rel=0.01)
    # the band loses the comb's peak below 12.5 kHz
    assert noise_check.formula_sigma(S0, STARTS) < sigma


def test_white_level_is_the_band_mean(tmp_path):
    path = tmp_path / noise.SPECTRUM
    path.write_text(spectrum_text(amplitude=1e-13))
    assert noise_check.white_level(path) == pytest.approx(1e-26)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise_check.white_level(tmp_path / noise.SPECTRUM)
    path = tmp_path / noise.SPECTRUM
    path.write_text(spectrum_text().replace("1.0000000000e-13", "x", 1))
    with pytest.raises(noise.NoiseError):
        noise_check.white_level(path)
    path.write_text(spectrum_text(low=5e6, high=1e9))
    with pytest.raises(noise.NoiseError):
        noise_check.white_level(path)


def test_pwl_has_76_pulses_half_a_clock_after_the_edges():
    lines = noise_check.pwl_lines()
    assert len(lines) == 2 * (76 + 2)
    assert lines[0] == "VPH PHS 0 PWL(0 0"
    assert lines[1] == "+ 550.55n 0 550.85n {vdd} 653.35n {vdd} 654.75n 0"
    assert lines[78] == "VPHB PHBS 0 PWL(0 {vdd}"
    assert lines[79] == "+ 553.35n {vdd} 554.75n 0 650.55n 0 650.85n {vdd}"


def test_deck_holds_the_pulse_train():
    text = (ROOT / noise_check.DECK).read_text()
    noise_check.check_deck(text)
    assert text.count(noise_check.LEVEL_LINE) == 1
    with pytest.raises(noise_check.CheckError):
        noise_check.check_deck(text.replace("+ 550.55n 0 550.85n", "+ 550.55n 0 551.85n"))


def test_seed_goes_before_the_header():
    text = noise_check.seeded("* title\n.include header.spice\nR1 a 0 1\n", 7)
    assert text.splitlines()[:2] == ["* title", ".option seed=7"]
    with pytest.raises(noise_check.CheckError):
        noise_check.seeded("* only a title", 7)


def test_bench_without_signoff_files_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert noise_check.main(["--bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
