import re
import statistics

import pytest

from obels import column_trim, trim


class FakeSession:
    """Decks answered from a step table: each pixel's charge is the code's step over a scale."""

    def __init__(self, steps, scale=5.0, offsets=None, full_step=None):
        self.steps = steps
        self.scale = scale
        self.offsets = offsets or [0.0] * column_trim.PIXELS
        self.full_step = full_step
        self.decks = []

    def deck(self, bench, replace, temp):
        (line,) = replace.values()
        self.decks.append((bench, line, temp))
        return line

    def run(self, name, text, reads, required):
        code = int(re.search(r"trim=(\d+)", text).group(1))
        if reads == "source_reads.txt":
            base = self.steps[code] / self.scale
            return {f"q_{k}": base + self.offsets[k] for k in range(column_trim.PIXELS)}
        step = self.full_step if self.full_step is not None else self.steps[code]
        return {"read_gain": 0.99, "step_mv": step, "vout_step_mv": step}


def linear_steps(per_code=0.7, at_zero=39.0):
    return {code: at_zero + per_code * code for code in range(32)}


def test_spread_of_a_known_column():
    charges = [10.0, 10.1, 9.9, 10.0]
    assert column_trim.spread_pct(charges) == pytest.approx(statistics.stdev(charges) / 10.0 * 100)
    assert column_trim.spread_pct([10.0, 10.0, 10.0]) == 0.0


def test_spread_needs_two_pixels_and_a_positive_mean():
    with pytest.raises(trim.TrimError):
        column_trim.spread_pct([10.0])
    with pytest.raises(trim.TrimError):
        column_trim.spread_pct([0.0, 0.0])


def test_steps_scale_each_charge():
    assert column_trim.steps_mv([10.0, 12.0], 4.95) == pytest.approx([49.5, 59.4])


def test_search_finds_the_code_nearest_50_mv_from_the_scale():
    steps = linear_steps()
    session = FakeSession(steps)
    column = column_trim.ColumnTrim(session)
    result = column.search()
    assert column.scale == pytest.approx(5.0)
    assert result.code == 16
    assert result.step_mv == pytest.approx(steps[16])


def test_scale_comes_from_the_full_pixel_over_its_own_charge():
    # a full pixel reading 10% high at code 16 scales every pixel's step by the same 10%
    steps = linear_steps()
    session = FakeSession(steps, full_step=steps[16] * 1.1)
    column = column_trim.ColumnTrim(session)
    column.search()
    assert column.scale == pytest.approx(5.5)


def test_wait_only_after_a_trim_change():
    session = FakeSession(linear_steps())
    column = column_trim.ColumnTrim(session)
    column.charges(16, 16, 27)
    column.charges(24, 16, 27)
    lines = [line for bench, line, _ in session.decks if bench == column_trim.SOURCE_BENCH]
    assert f"nidle={column_trim.STATIC_CLOCKS} " in lines[0]
    assert f"nidle={column_trim.SETTLE_CLOCKS} " in lines[1]


def test_a_read_is_run_once():
    session = FakeSession(linear_steps())
    column = column_trim.ColumnTrim(session)
    column.charges(16, 16, 27)
    column.charges(16, 16, 27)
    assert len(session.decks) == 1


def test_out_of_range_column_fails():
    session = FakeSession({code: 60.0 + code for code in range(32)})
    with pytest.raises(trim.OutOfRange):
        column_trim.ColumnTrim(session).search()


def test_wait_is_seven_time_constants_of_the_row():
    assert column_trim.SETTLE_CLOCKS * 0.1 / 7 >= 4.28


def test_trim_code_goes_into_each_bench_line():
    assert column_trim.with_trim(column_trim.PIXEL_LINE, 23).startswith(".param trim=23 code=6554 ")
    assert column_trim.with_trim(column_trim.COLUMN_LINE, 9).startswith(".param trim=9 code=6554 ")
    session = FakeSession(linear_steps())
    column_trim.ColumnTrim(session).charges(24, 16, 27)
    assert session.decks[0][1].startswith(".param trim=24 trim_prev=16 nidle=300 npk=6 ")
