import pytest

from obels.reads import ReadError, load, parse


def test_parse_known_values():
    values = parse("va0 = 1.049549e+00\nPULSES_B = 76.0\n\n", ("va0", "pulses_b"))
    assert values == {"va0": pytest.approx(1.049549), "pulses_b": 76.0}


@pytest.mark.parametrize("text", ["va0 1.0", "va0 = one", "va0 = 1.0 V", "va0 = nan"])
def test_garbled_lines_fail(text):
    with pytest.raises(ReadError):
        parse(text)


def test_missing_read_fails():
    with pytest.raises(ReadError, match="va1"):
        parse("va0 = 1.0", ("va0", "va1"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadError):
        load(tmp_path / "none.txt")
