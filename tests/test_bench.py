from pathlib import Path

import pytest

from tools import bench

CASES = Path(__file__).parent / "cases"


def test_trim_levels_put_the_msb_first():
    assert bench.trim_levels(12, 1.8) == [0.0, 1.8, 1.8, 0.0, 0.0]
    assert bench.trim_levels(1, 1.8) == [0.0, 0.0, 0.0, 0.0, 1.8]
    assert bench.trim_levels(16, 1.71) == [1.71, 0.0, 0.0, 0.0, 0.0]
    assert bench.trim_levels(31, 1.89) == [1.89] * 5


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_trim_levels_reject_codes_outside_the_range(code):
    with pytest.raises(ValueError):
        bench.trim_levels(code, 1.8)


def test_clean_log_passes():
    bench.check_log((CASES / "ngspice_clean.log").read_text(), 0)


@pytest.mark.parametrize("name", ["ngspice_timestep.log", "ngspice_subckt.log", "ngspice_ic.log"])
def test_failed_run_is_caught(name):
    with pytest.raises(RuntimeError):
        bench.check_log((CASES / name).read_text(), 0)


def test_nonzero_exit_is_caught():
    with pytest.raises(RuntimeError):
        bench.check_log((CASES / "ngspice_clean.log").read_text(), 1)


def test_setup_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ValueError):
        bench.Setup.from_environment()


def test_deck_drives_code_and_inputs(tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    text = bench.deck(setup, "check", code=12, temp=27.0, vid=0.3)
    assert "vtrim3 trim3_drive 0 dc 1.8" in text
    assert "vtrim4 trim4_drive 0 dc 0.0" in text
    assert "vinp inp_drive 0 dc 1.15" in text
    assert "vinn inn_drive 0 dc 0.85" in text
    assert "iibias ibias 0 dc 5e-06" in text
    assert ".temp 27.0" in text


def _signoff_environment(monkeypatch, tmp_path, **extra):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    for name, value in extra.items():
        monkeypatch.setenv(name, value)


def test_setup_takes_a_fine_step_by_default(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path)
    setup = bench.Setup.from_environment()
    assert setup.tmax == 1e-9
    assert (setup.vdd, setup.temp) == (1.71, 0.0)


def test_setup_takes_a_halved_step(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path, SIGNOFF_TMAX="0.5e-9")
    assert bench.Setup.from_environment().tmax == 0.5e-9


@pytest.mark.parametrize("tmax", ["10e-9", "0", "-1e-9", "1n"])
def test_setup_rejects_a_coarse_or_garbled_step(monkeypatch, tmp_path, tmax):
    _signoff_environment(monkeypatch, tmp_path, SIGNOFF_TMAX=tmax)
    with pytest.raises(ValueError):
        bench.Setup.from_environment()


def test_transient_writes_time_at_full_precision(monkeypatch, tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    decks = []

    def fake_run(setup, name, text):
        decks.append(text)
        (setup.folder / f"{name}.txt").write_text(" time v(xdut.d)\n 0 0\n 1e-9 1.8\n")

    monkeypatch.setattr(bench, "run", fake_run)
    trace = bench.transient(setup, "check", 1e-6, ["v(xdut.d)"], code=12, temp=27.0)
    control = decks[0].split(".control")[1]
    assert control.index("set numdgt=16") < control.index("wrdata")
    assert list(trace["v(xdut.d)"]) == [0.0, 1.8]
