import pytest

from obels import packet, rate


def group_reads(before, after, channel):
    return {f"{channel}{i}_{g}": (before if i == 0 else after) for i in (0, 1) for g in range(4)}


def test_step_is_four_groups_over_sixteen_packets():
    reads = group_reads(1.0, 0.8, "v")
    assert packet.step_from_reads(reads) == pytest.approx(50.0)


def test_step_divides_by_the_read_gain():
    reads = group_reads(1.0, 0.9, "s")
    assert packet.step_from_reads(reads, 0.5, channel="s") == pytest.approx(50.0)


def test_step_keeps_its_sign():
    reads = group_reads(0.8, 1.0, "v")
    assert packet.step_from_reads(reads) == pytest.approx(-50.0)


def test_missing_group_fails():
    reads = group_reads(1.0, 0.8, "v")
    del reads["v1_3"]
    with pytest.raises(KeyError):
        packet.step_from_reads(reads)


def test_rate_line_replaces_the_bench_line():
    assert packet.rate_line(32768, 2, 50, 50) == ".param vref=1.0 code=32768 p=2 npre=50 nb=50 nidle=0"
    assert packet.rate_line(6554, 10, 1, 1, 200) == ".param vref=1.0 code=6554 p=10 npre=1 nb=1 nidle=200"
    assert packet.RATE_LINE == packet.rate_line(6554, 10, 1, 1)


@pytest.mark.parametrize("p1, p5", [(50.0, 50.1), (50.1, 50.0)])
def test_rate_change_is_a_magnitude_in_percent(p1, p5):
    assert rate.change_pct(p1, p5) == pytest.approx(0.1 / p1 * 100)


def test_rate_change_against_the_1mhz_step():
    assert rate.change_pct(40.0, 50.0) == pytest.approx(25.0)
    assert rate.change_pct(50.0, 40.0) == pytest.approx(20.0)


def test_rate_change_refuses_a_dead_step():
    with pytest.raises(ValueError):
        rate.change_pct(0.0, 50.0)
