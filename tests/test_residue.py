import pytest

from obels import residue
from obels.reads import ReadError

CF = 200e-15
IPH = 20e-9
PACKET = 10e-15
SLOPE_WINDOW = 8e-6
STEP_WINDOW = 9.1e-6
RUN = 40.3e-6
PACKETS = 76
GAIN = 0.99


def synthetic_reads(leak=0.0, packet_b=PACKET, packets_b=PACKETS, pulses_b=None):
    """Reads of an ideal integrator; leak flows out of IN in every phase, as a shunt does."""
    reset = 1.0
    va0 = reset + 0.05
    va1 = va0 + (IPH + leak) * SLOPE_WINDOW / CF
    vb0 = va1
    vb1 = vb0 - (16 * PACKET - leak * STEP_WINDOW) / CF
    vres1 = reset + ((IPH + leak) * RUN - packets_b * packet_b) / CF
    return {
        "va0": va0, "va1": va1, "vb0": vb0, "vb1": vb1,
        "vres0": reset, "vres1": vres1,
        "sb0": 0.96 + GAIN * (vb0 - 1.0), "sb1": 0.96 + GAIN * (vb1 - 1.0),
        "sres0": 0.96, "sres1": 0.96 + GAIN * (vres1 - reset),
        "pulses_a": 16.0, "pulses_b": float(packets_b if pulses_b is None else pulses_b),
        "t_slope0": 3.5e-6, "t_slope1": 3.5e-6 + SLOPE_WINDOW,
        "t_release": 24e-6, "t_read": 24e-6 + RUN,
    }


def test_ideal_integrator_has_no_error():
    result = residue.compute(synthetic_reads())
    assert result.step_v == pytest.approx(0.05)
    assert result.slope_v_per_s == pytest.approx(0.1e6)
    assert result.packets == PACKETS
    assert result.residue_v == pytest.approx(0.23, abs=1e-9)
    assert result.error_v == pytest.approx(0.0, abs=1e-9)
    assert result.sh_gain == pytest.approx(GAIN)
    assert result.sh_error_v == pytest.approx(0.0, abs=1e-9)


def test_shunt_leakage_gives_its_known_error():
    # A shunt current I_L in the dark step window shrinks each measured packet by
    # I_L * window / 16 / Cf, so the expected residue is high and the error is negative.
    leak = 50e-12
    result = residue.compute(synthetic_reads(leak=leak))
    known = PACKETS * leak * STEP_WINDOW / 16 / CF
    assert result.error_v == pytest.approx(-known, rel=1e-6)
    assert result.error_v * 1e3 == pytest.approx(-10.8, abs=0.1)


def test_larger_packets_in_the_run_read_negative():
    result = residue.compute(synthetic_reads(packet_b=PACKET * 1.01))
    assert result.error_v == pytest.approx(-PACKETS * PACKET * 0.01 / CF)


def test_missing_packet_count_is_caught():
    result = residue.compute(synthetic_reads(packets_b=PACKETS, pulses_b=PACKETS - 1))
    assert result.error_v * 1e3 == pytest.approx(-50.0, rel=1e-6)


def test_cut_pulse_fails():
    with pytest.raises(ReadError, match="whole number"):
        residue.compute(synthetic_reads(pulses_b=75.5))


def test_wrong_slope_window_count_fails():
    reads = synthetic_reads()
    reads["pulses_a"] = 15.0
    with pytest.raises(ReadError, match="15 packets"):
        residue.compute(reads)


def test_main_reports_and_fails_on_garbled_reads(tmp_path, capsys):
    reads = synthetic_reads()
    text = "\n".join(f"{name} = {value!r}" for name, value in reads.items())
    (tmp_path / "channel_reads.txt").write_text(text)
    assert residue.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "residue_error_mv = 0.0000" in out or "residue_error_mv = -0.0000" in out
    (tmp_path / "channel_reads.txt").write_text(text.replace("va1 =", "va1 :"))
    assert residue.main([str(tmp_path)]) == 1


def test_main_fails_when_shout_misses_the_residue(tmp_path):
    reads = synthetic_reads()
    reads["sres1"] -= 0.01
    text = "\n".join(f"{name} = {value!r}" for name, value in reads.items())
    (tmp_path / "channel_reads.txt").write_text(text)
    assert residue.main([str(tmp_path)]) == 1


def test_shout_miss_is_printed_without_failing_where_asked(tmp_path, capsys):
    reads = synthetic_reads()
    reads["sres1"] -= 0.01
    text = "\n".join(f"{name} = {value!r}" for name, value in reads.items())
    (tmp_path / "channel_reads.txt").write_text(text)
    assert residue.main([str(tmp_path), "--no-sh-limit"]) == 0
    assert "sh_error_mv = -10.1010" in capsys.readouterr().out
