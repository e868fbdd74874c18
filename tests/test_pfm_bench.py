import pytest

from obels.pfm_bench import BenchError, total_failures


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
