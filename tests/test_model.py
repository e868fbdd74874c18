import math

import pytest

from obels import model

# round figures: 200 fF, 50 mV packets, no droop, no rate change, unit S/H
PLAIN = {
    "pedestal_v": 1e-3, "cf_f": 200e-15, "droop_per_v": 0.0, "swing_v": 1.7,
    "room_below_v": 0.3, "step_v": 0.05, "rate_per_hz": 0.0, "sh_gain": 1.0,
    "sh_offset_v": 0.0, "ctia_noise_v": 300e-6, "reset_ktc_v": 144e-6, "sh_ktc_v": 144e-6,
    "packet_noise_v": 70e-6,
}


def text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_hand_counted_pulses():
    # 16384 carries on every fourth edge
    assert model.pulse_edges(16384, 10) == [3, 7]
    # a code above 32768 is held there: every other edge
    assert model.pulse_edges(40000, 6) == [1, 3, 5]
    # 12452 over the channel deck's 400 edges: the 76th carry lands on the last edge
    assert model.pulse_count(12452, 400) == 76
    assert model.pulse_count(12452, 399) == 75
    # a starting phase moves the first carry
    assert model.pulse_edges(16384, 4, phase=65535 - 16383) == [0]


def test_integration_has_the_exact_output():
    # 10 nA on 200 fF for 40.3 us is 2.015 V, less 40 packets of 50 mV, plus 1 mV of pedestal
    vout, packets, top, bottom = model.Integration(10e-9, 6554, 40e-6, 40.3e-6).run(PLAIN)
    assert packets == 40
    assert vout == pytest.approx(0.016, abs=1e-9)
    assert top > vout and bottom < vout


def test_read_too_near_the_last_pulse_fails():
    with pytest.raises(model.ModelError):
        model.Integration(10e-9, 16384, 40e-6, 40.1e-6).run(PLAIN)


def test_channel_schedule_is_read_from_its_deck():
    run = model.channel_integration()
    assert run.code == 12452
    assert run.current_a == pytest.approx(20e-9)
    assert run.stop_s == pytest.approx(40e-6)
    assert run.read_s == pytest.approx(40.3e-6)


READ_S = 122.9e-6
UNIT_V = 0.002 * 20e-9 / 200e-15 * READ_S


def linear_read(current):
    return current / 200e-15 * READ_S - model.pulse_count(13107, 1226) * 0.05


def test_plain_frame_recovers_every_step_exactly():
    result = model.predict_frame(PLAIN)
    assert not result.clipped
    assert result.code == 13107
    for row in result.rows:
        assert row["recovered_steps"] == pytest.approx(row["step"], abs=1e-9)
    # the last step rides 4% above the background for 122.9 us, 245 packets
    last = result.rows[-1]
    assert last["packets"] == 245
    assert last["vout_read_v"] == pytest.approx(1e-3 + linear_read(20.8e-9), abs=1e-9)
    noise = math.sqrt(144e-6 ** 2 + 300e-6 ** 2 + 2 * 144e-6 ** 2 + 245 * 70e-6 ** 2)
    assert result.noise_share == pytest.approx(noise / math.sqrt(4) / UNIT_V, rel=1e-9)


def test_droop_gives_a_known_error():
    result = model.predict_frame(dict(PLAIN, droop_per_v=0.01))
    background = linear_read(20e-9)
    for row in result.rows:
        linear = linear_read(20e-9 * (1 + 0.002 * row["step"]))
        expected = -0.01 * (linear ** 2 - background ** 2) / 2 / UNIT_V
        assert row["error_share"] == pytest.approx(expected, rel=1e-6)
    assert result.rows[-1]["error_share"] < -0.02


def test_narrow_swing_frame_is_clipped():
    narrow = dict(PLAIN, swing_v=0.3)
    result = model.predict_frame(narrow)
    assert result.clipped
    assert "CLIPPED" in model.frame_report(result, narrow)[-1]


def test_wrong_background_code_clips_below():
    result = model.predict_frame(PLAIN, code=20000)
    assert result.clipped and result.clipped[0] == "background"


def test_parameters_round_trip():
    assert model.load_parameters(text(PLAIN)) == PLAIN


def test_missing_parameter_fails():
    values = dict(PLAIN)
    del values["step_v"]
    with pytest.raises(model.ModelError, match="step_v"):
        model.load_parameters(text(values))


@pytest.mark.parametrize("line", ["step_v = 50m", "step_v = nan", "step_v 0.05", "step_v = 0.5"])
def test_garbled_parameter_fails(line):
    values = text(dict(PLAIN, step_v=0.05)).replace("step_v = 0.05", line)
    with pytest.raises(model.ModelError):
        model.load_parameters(values)


def test_every_parameter_names_its_unit_and_bench():
    for parameter in model.PARAMETERS:
        assert parameter.unit and parameter.bench and parameter.low < parameter.high


def test_clipped_frame_writes_no_result(tmp_path, capsys):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(text(dict(PLAIN, swing_v=0.3)))
    status = model.run_frame(parameters, None, tmp_path / "frame.csv", None)
    assert status == 1
    assert not (tmp_path / "frame.csv").exists()
    assert "CLIPPED" in capsys.readouterr().out


def test_missing_parameter_file_fails(tmp_path):
    assert model.run_frame(tmp_path / "none.txt", None, tmp_path / "frame.csv", None) == 1


def test_mismatch_needs_its_thirty_samples(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      'packet_mismatch,"tt temp=27.0, sigma/mean of 30 samples",0.0035,sigma/mean,schematic\n')
    assert model.load_mismatch(values) == pytest.approx(0.0035)
    values.write_text(values.read_text().replace("of 30 samples", "of 2 samples"))
    with pytest.raises(model.ModelError):
        model.load_mismatch(values)
