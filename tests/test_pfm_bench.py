import pytest

from obels.pfm_bench import BENCHES, COLUMN_BENCHES, RTL, BenchError, compile_args, main, total_failures


def test_counts_of_both_benches_add_up():
    output = ("alone                  code  6554,    200 clocks:   20 pulses (expected 20)\n"
              "failures = 2\n"
              "after      code     1,   20 clocks:    0 pulses, 0 unknown\n"
              "failures = 3\n"
              "pfm_reset_tb.sv:79: $finish called at 11525000 (1ps)\n")
    assert total_failures(output) == 5


def test_output_without_a_count_fails():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        total_failures("alone code 6554, 200 clocks: 20 pulses\n$finish called at 10 (1ps)\n")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 3 4",
                                  "failures: 0", "failures = 0failures = 0"])
def test_garbled_count_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        total_failures(f"failures = 0\n{line}\n")


def test_each_bench_has_its_own_sources():
    rtl = RTL.parent
    column = [RTL, rtl / "pixel_logic.sv", rtl / "column_logic.sv"]
    assert BENCHES == {
        "pfm_accumulator_tb": [RTL, rtl / "tb" / "pfm_accumulator_tb.sv"],
        "pfm_reset_tb": [RTL, rtl / "tb" / "pfm_reset_tb.sv"],
    }
    assert COLUMN_BENCHES == {
        "column_logic_tb": column + [rtl / "tb" / "column_logic_tb.sv"],
        "column_reset_tb": column + [rtl / "tb" / "column_reset_tb.sv"],
    }
    for sources in [*BENCHES.values(), *COLUMN_BENCHES.values()]:
        assert all(source.is_file() for source in sources)


def test_bench_compiles_with_its_top_and_sources():
    args = compile_args("column_reset_tb", COLUMN_BENCHES["column_reset_tb"])
    assert args[:6] == ["iverilog", "-g2012", "-o", "column_reset_tb.vvp", "-s", "column_reset_tb"]
    assert args[6:] == [str(source) for source in COLUMN_BENCHES["column_reset_tb"]]


def test_unknown_argument_fails():
    assert main(["--columns"]) == 2
