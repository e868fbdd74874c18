import json

import pytest

from obels.datasheet import DatasheetError, Run, bench_figure, read_report, read_run, read_table, read_values

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, text):
    path = folder / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_min_typical_max_rising(tmp_path):
    path = write_values(tmp_path, "gain,tt,79.2,dB,schematic\ngain,ss,82.0,dB,schematic\ngain,ff,77.9,dB,schematic\n")
    row = read_values(path)["gain"]
    assert (row.least().value, row.typical().value, row.greatest().value) == (77.9, 79.2, 82.0)
    assert (row.least().corner, row.greatest().corner) == ("ff", "ss")


def test_min_typical_max_falling(tmp_path):
    path = write_values(tmp_path, "gain,ss,77.9,dB,schematic\ngain,ff,82.0,dB,schematic\ngain,tt,79.2,dB,schematic\n")
    row = read_values(path)["gain"]
    assert (row.least().value, row.typical().value, row.greatest().value) == (77.9, 79.2, 82.0)
    assert (row.least().corner, row.greatest().corner) == ("ss", "ff")


def test_typical_is_tt_at_27_among_temperatures(tmp_path):
    path = write_values(tmp_path, 'step,tt temp=-20,50.25,mV,schematic\nstep,tt temp=27,50.22,mV,schematic\n'
                                  'step,"tt temp=85, sigma/mean of 30 samples",50.18,mV,schematic\n'
                                  'step,ss temp=85,50.15,mV,schematic\n')
    row = read_values(path)["step"]
    assert row.typical().value == 50.22
    assert (row.least().corner, row.least().temp) == ("ss", 85.0)
    assert (row.greatest().corner, row.greatest().temp) == ("tt", -20.0)


def test_row_without_tt_has_no_typical(tmp_path):
    row = read_values(write_values(tmp_path, "swing,ss,1.7,V,schematic\n"))["swing"]
    assert row.typical() is None


@pytest.mark.parametrize("line", [
    "gain,tt,seventy,dB,schematic",
    "gain,tt,nan,dB,schematic",
    "gain,tt,79.2,dB",
    "gain,,79.2,dB,schematic",
    "gain,xx,79.2,dB,schematic",
    "gain,tt,,dB,schematic",
])
def test_garbled_row_fails(tmp_path, line):
    with pytest.raises(DatasheetError):
        read_values(write_values(tmp_path, line + "\n"))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,79.2\n")
    with pytest.raises(DatasheetError, match="header"):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no values table"):
        read_values(tmp_path / "values.csv")


def test_missing_report_fails(tmp_path):
    (tmp_path / "obels" / "spec").mkdir(parents=True)
    write_values(tmp_path / "obels" / "spec", "gain,tt,79.2,dB,schematic\n")
    with pytest.raises(DatasheetError, match="no sign-off report"):
        read_run(tmp_path, "obels")


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no sign-off run of trim_dac"):
        read_run(tmp_path, "trim_dac")


def test_unreadable_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "figures": ')
    with pytest.raises(DatasheetError, match="unreadable"):
        read_report(path)
    path.write_text(json.dumps({"verdict": "PASS"}))
    with pytest.raises(DatasheetError, match="figures"):
        read_report(path)


def test_run_reads_report_and_values(tmp_path):
    folder = tmp_path / "subtractor"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"subtractor.area_um2": 2934.8}, "checks": {}}))
    write_values(folder / "spec", "rate,tt,0.016,%,layout\nrate,ss,0.052,%,layout\n")
    run = read_run(tmp_path, "subtractor")
    assert run.report["verdict"] == "PASS"
    assert run.rows["rate"].greatest().value == 0.052


def test_frame_table_missing_or_ragged_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_table(tmp_path / "frame.csv")
    path = tmp_path / "frame.csv"
    path.write_text("step,error_mv\n1,0.01,7\n")
    with pytest.raises(DatasheetError):
        read_table(path)


def test_bench_figure_read_once_from_its_log(tmp_path):
    log = tmp_path / "obels" / "spec" / "ctia_loop" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("fu = 1.0689e+07\nunity_gain_mhz = 10.6894\nphase_margin_deg = 71.51\n")
    run = Run("obels", tmp_path / "obels", {}, {})
    assert bench_figure(run, "ctia_loop", "tt", "unity_gain_mhz") == pytest.approx(10.6894)
    with pytest.raises(DatasheetError, match="no log"):
        bench_figure(run, "ctia_loop", "ss", "unity_gain_mhz")
    log.write_text("unity_gain_mhz = 10.6\nunity_gain_mhz = 10.7\n")
    with pytest.raises(DatasheetError, match="2 values"):
        bench_figure(run, "ctia_loop", "tt", "unity_gain_mhz")
