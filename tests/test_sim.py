import pytest

from obels import sim


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project with one bench that includes a block, and a kit with its OSDI files."""
    (tmp_path / "analog").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "analog" / "top.sp").write_text("* top\nA1 [a] [b] null m\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "benches" / "bench.sp").write_text(
        "* bench\n.include analog/top.sp\n.include $PDK_ROOT/cells.spice\n.param trim=16\n")
    kit = tmp_path / "kit"
    osdi = kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in sim.OSDI:
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* corner\n")
    return tmp_path


def test_inline_puts_project_files_in_place(tree):
    text = sim.inline("benches/bench.sp", root=tree)
    assert f'sim_args=["{tree}/x.vvp"]' in text
    assert f".include {tree}/kit/cells.spice" in text
    assert ".include analog/top.sp" not in text


def test_inline_fails_on_a_missing_file(tree):
    with pytest.raises(sim.SimError):
        sim.inline("benches/none.sp", root=tree)


def test_deck_replaces_exactly_one_line(tree):
    session = sim.Session(tree / "run", tree / "header.spice", tree / "cells.spice", root=tree)
    text = session.deck("benches/bench.sp", {".param trim=16": ".param trim=24"}, temp=27)
    assert ".param trim=24" in text and ".param trim=16" not in text
    assert text.index(".temp 27") < text.index("cells.spice")
    with pytest.raises(sim.SimError):
        session.deck("benches/bench.sp", {".param trim=8": ".param trim=24"})
    assert "osdi" in (tree / "run" / ".spiceinit").read_text()


def test_session_needs_the_corner_files(tree, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(sim.SimError):
        sim.Session(tree / "run")
    with pytest.raises(sim.SimError):
        sim.Session(tree / "run", tree / "none.spice", tree / "cells.spice")
