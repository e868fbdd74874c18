from pathlib import Path

import pytest

from obels import trim

CASES = Path(__file__).parent / "cases"


def table_search(name):
    table = trim.load_table(CASES / name)
    return trim.search(lambda code: table[code])


def test_nearer_code_below_50mv_is_kept():
    result = table_search("trim_nearer_below.csv")
    assert result.code == 16
    assert result.step_mv == pytest.approx(49.85)


def test_nearer_code_above_50mv_is_taken():
    result = table_search("trim_nearer_above.csv")
    assert result.code == 17
    assert result.step_mv == pytest.approx(50.25)


def test_search_reads_at_most_seven_codes():
    result = table_search("trim_nearer_above.csv")
    assert len(result.reads) <= 7
    assert 17 in result.reads and 16 in result.reads


def test_non_monotonic_table_fails():
    with pytest.raises(trim.NonMonotonic):
        table_search("trim_nonmonotonic.csv")


@pytest.mark.parametrize("name, code", [("trim_all_low.csv", 31), ("trim_all_high.csv", 0)])
def test_end_codes_are_out_of_range(name, code):
    with pytest.raises(trim.OutOfRange) as caught:
        table_search(name)
    assert caught.value.code == code


@pytest.mark.parametrize("name", ["trim_garbled.csv", "trim_missing_code.csv", "no_such_table.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(trim.TrimError):
        trim.load_table(CASES / name)


def test_table_command_exit_codes(capsys):
    assert trim.main(["--table", str(CASES / "trim_nearer_above.csv")]) == 0
    assert "trim_code = 17" in capsys.readouterr().out
    assert trim.main(["--table", str(CASES / "trim_all_low.csv")]) == 1
    assert trim.main(["--table", str(CASES / "trim_garbled.csv")]) == 1


def test_lsb_from_the_neighbouring_reads():
    result = table_search("trim_nearer_above.csv")
    assert trim.lsb(result) == pytest.approx(0.65)
