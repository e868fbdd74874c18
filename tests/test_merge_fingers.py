"""Tests of the finger merge of extracted netlists."""

import pytest

from layout.merge_fingers import MergeError, add_wells, merge, number

FINGERS = """\
* pair, extracted by Magic
.subckt pair D G S
X0 D G S S sg13_hv_nmos ad=0.17p pd=1.68u as=0.2p ps=1.7u w=0.5u l=10u pre_layout=0
X1 S G D S sg13_hv_nmos ad=0.3p pd=2u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X2 D G N1 S sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X3 D G S S sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=5u pre_layout=0
X4 S S S S sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
Cw0 D G 1.0885e-16
.ends pair
""".splitlines()


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(fields):
    return dict(item.split("=") for item in fields[6:])


def test_parallel_fingers_become_one_device():
    merged, count = merge(FINGERS)
    assert count == 3
    first = devices(merged)[0]
    assert first[:6] == ["X0", "D", "G", "S", "S", "sg13_hv_nmos"]
    values = params(first)
    assert number(values["w"]) == pytest.approx(1e-6)
    assert values["ng"] == "2"
    assert values["l"] == "10u"


def test_swapped_finger_adds_its_areas_to_the_right_end():
    merged, _ = merge(FINGERS)
    values = params(devices(merged)[0])
    # X1 is drawn source-first: its as belongs to the group's drain
    assert number(values["ad"]) == pytest.approx(0.17e-12 + 0.17e-12)
    assert number(values["as"]) == pytest.approx(0.2e-12 + 0.3e-12)
    assert number(values["ps"]) == pytest.approx(1.7e-6 + 2e-6)


def test_other_nodes_and_lengths_stay_apart():
    merged, _ = merge(FINGERS)
    names = [fields[0] for fields in devices(merged)]
    assert names == ["X0", "X2", "X3"]


def test_dummy_is_dropped():
    merged, count = merge(FINGERS)
    assert not any(line.startswith("X4") for line in merged)
    assert count == 3


def test_capacitors_are_kept():
    merged, _ = merge(FINGERS)
    assert "Cw0 D G 1.0885e-16" in merged


def test_garbled_device_fails():
    with pytest.raises(MergeError):
        merge(["X0 D G S sg13_hv_nmos w=0.5u"])


def test_device_with_m_fails():
    with pytest.raises(MergeError):
        merge(["X0 D G S S sg13_hv_nmos w=0.5u l=10u m=2"])


def test_continuation_line_fails():
    with pytest.raises(MergeError):
        merge(["X0 D G S S sg13_hv_nmos w=0.5u", "+ l=10u"])


def test_bad_number_fails():
    with pytest.raises(MergeError):
        number("0.5x")


def test_mim_capacitor_is_kept_and_counted():
    lines = FINGERS[:-1] + ["X9 D S cap_cmim w=1.14u l=1.145u", ".ends pair"]
    merged, count = merge(lines)
    assert count == 4
    assert "X9 D S cap_cmim w=1.14u l=1.145u" in merged
    assert sum(line.startswith("X9") for line in merged) == 1


def test_resistor_is_kept_and_its_dummy_dropped():
    lines = [".subckt res A B VSS",
             "X0 A B VSS rppd w=0.5e-6 l=133e-6",
             "X1 VSS VSS VSS rppd w=0.5e-6 l=133e-6",
             ".ends res"]
    merged, count = merge(lines)
    assert count == 1
    assert devices(merged) == [["X0", "A", "B", "VSS", "rppd", "w=0.5e-6", "l=133e-6"]]


def test_well_junctions_go_before_ends():
    merged, _ = merge(FINGERS)
    wells = ["* junctions of the wells of pair", "Xwell_S S S VSS isolbox w=6.100u l=11.240u"]
    lines, count = add_wells(merged, wells)
    assert count == 1
    assert lines[-2] == "Xwell_S S S VSS isolbox w=6.100u l=11.240u"
    assert lines[-1] == ".ends pair"


def test_no_well_junction_adds_nothing():
    merged, _ = merge(FINGERS)
    assert add_wells(merged, ["* junctions of the wells of pair"]) == (merged, 0)


def test_garbled_well_junction_fails():
    merged, _ = merge(FINGERS)
    with pytest.raises(MergeError):
        add_wells(merged, ["Xwell_S S S VSS ddnwpsub w=6u"])
