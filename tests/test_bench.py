from pathlib import Path

import numpy as np
import pytest

from tools import bench, trim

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


def test_deck_keeps_the_shunt_and_the_plain_core_by_default(tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    text = bench.deck(setup, "check", code=12, temp=27.0)
    assert "ribias ibias 0 10meg" in text
    assert f'.include "{bench.CORE}"' in text
    assert "trim0 y fdsm_core" in text


def test_deck_drives_further_supplies_and_leaves_out_the_shunt(tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    text = bench.deck(setup, "check", code=12, temp=27.0, shunt=False, supplies={"vdda_gm": 1.71, "vdda_ring": 1.89},
                      core=tmp_path / "split.spice")
    assert "ribias" not in text
    assert "vdda_gm vdda_gm 0 dc 1.71" in text
    assert "vdda_ring vdda_ring 0 dc 1.89" in text
    assert "vdda vdda 0 dc 1.8" in text
    assert "trim0 y vdda_gm vdda_ring fdsm_core" in text
    assert f'.include "{tmp_path / "split.spice"}"' in text
    assert str(bench.CORE) not in text


@pytest.mark.parametrize("supplies", [{"vdda": 1.71}, {"vinp": 1.71}, {"gm": 1.71}, {"vdda gm": 1.71},
                                      {"vdda_gm": 0.0}, {"vdda_gm": float("nan")}, {"vdda_gm": "1.71"}])
def test_deck_refuses_a_bad_supply(tmp_path, supplies):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    with pytest.raises(ValueError):
        bench.deck(setup, "check", code=12, temp=27.0, supplies=supplies)


BLOCK = """.subckt pair VDD VSS IN OUT
X1 VDD VSS IN MID half
X2 VDD VSS MID OUT half w=2
.ends"""


def test_rewired_changes_one_instance_and_adds_pins_and_lines():
    text = bench.rewired(BLOCK, ["VDD2"], {"x2": ("vdd vss mid out", "VDD2 VSS MID_OUT OUT")}, ["vmid MID MID_OUT dc 0"])
    assert text.splitlines() == [".subckt pair VDD VSS IN OUT VDD2", "X1 VDD VSS IN MID half",
                                 "X2 VDD2 VSS MID_OUT OUT half w=2", "vmid MID MID_OUT dc 0", ".ends"]


@pytest.mark.parametrize("instances", [{"X3": ("VDD VSS MID OUT", "VDD2 VSS MID OUT")},
                                       {"X2": ("VDD VSS MID", "VDD2 VSS MID")},
                                       {"X2": ("VSS VDD MID OUT", "VSS VDD2 MID OUT")}])
def test_rewired_refuses_an_instance_it_does_not_find_as_given(instances):
    with pytest.raises(ValueError):
        bench.rewired(BLOCK, [], instances, [])


def test_rewired_refuses_a_continued_instance_and_a_broken_block():
    continued = BLOCK.replace("X2 VDD VSS MID OUT half w=2", "X2 VDD VSS MID OUT half\n+ w=2")
    with pytest.raises(ValueError):
        bench.rewired(continued, [], {"X2": ("VDD VSS MID OUT", "VDD2 VSS MID OUT")}, [])
    with pytest.raises(ValueError):
        bench.rewired(BLOCK.rsplit("\n", 1)[0], ["VDD2"], {}, [])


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
    assert setup.tmax == 1.5e-9
    assert setup.settle == pytest.approx(0.15e-6)
    assert (setup.vdd, setup.temp) == (1.71, 0.0)


def test_setup_takes_a_halved_step(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path, SIGNOFF_TMAX="0.5e-9")
    assert bench.Setup.from_environment().tmax == 0.5e-9


@pytest.mark.parametrize("tmax", ["10e-9", "0", "-1e-9", "1n"])
def test_setup_rejects_a_coarse_or_garbled_step(monkeypatch, tmp_path, tmax):
    _signoff_environment(monkeypatch, tmp_path, SIGNOFF_TMAX=tmax)
    with pytest.raises(ValueError):
        bench.Setup.from_environment()


def test_setup_takes_the_ring_periods(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path)
    assert bench.Setup.from_environment().periods == 2
    _signoff_environment(monkeypatch, tmp_path, SIGNOFF_PERIODS="10.0")
    assert bench.Setup.from_environment().periods == 10


@pytest.mark.parametrize("periods", ["5.5", "1", "0", "-5", "ten", "100"])
def test_setup_refuses_bad_ring_periods(monkeypatch, tmp_path, periods):
    _signoff_environment(monkeypatch, tmp_path, SIGNOFF_PERIODS=periods)
    with pytest.raises(ValueError):
        bench.Setup.from_environment()


def test_deck_drives_ac_only_when_asked(tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    assert "vinp inp_drive 0 dc 1.0 ac 1\n" in bench.deck(setup, "check", code=12, temp=27.0, ac=True)
    assert "vinp inp_drive 0 dc 1.0\n" in bench.deck(setup, "check", code=12, temp=27.0)


def test_live_subcircuit_uncomments_the_subckt_and_drops_the_end(tmp_path):
    target = bench.live_subcircuit(CASES / "xschem_top.spice", tmp_path / "quant.spice")
    lines = target.read_text().splitlines()
    assert ".subckt fdsm_quant VDDD VSS CLK D Y" in lines
    assert lines.index(".ends") > lines.index(".subckt fdsm_quant VDDD VSS CLK D Y")
    assert ".end" not in lines
    assert "X1 CLK D VSS VSS VDDD VDDD Q1 sky130_fd_sc_hd__dfxtp_1" in lines


@pytest.mark.parametrize("name", ["xschem_no_subckt.spice", "missing.spice", "empty.txt"])
def test_live_subcircuit_refuses_a_netlist_without_one_subcircuit(tmp_path, name):
    with pytest.raises(ValueError):
        bench.live_subcircuit(CASES / name, tmp_path / "out.spice")


def _netlist_setup(tmp_path, name):
    return bench.Setup(tmp_path / "header.spice", CASES / name, tmp_path, 1.8, 27.0)


def test_inner_net_of_a_schematic_keeps_the_hierarchy(tmp_path):
    setup = _netlist_setup(tmp_path, "vco_schematic.spice")
    assert bench.inner_net(setup, "xdut.xvco", "fdsm_vco", "x2.vbn") == "xdut.xvco.x2.vbn"
    assert bench.inner_net(setup, "xdut.xvco", "fdsm_vco", "idac") == "xdut.xvco.idac"


def test_inner_net_of_an_extraction_is_flattened(tmp_path):
    setup = _netlist_setup(tmp_path, "vco_extracted.spice")
    assert bench.inner_net(setup, "xdut.xvco", "fdsm_vco", "x2.vbn") == "xdut.xvco.x2_vbn"
    assert bench.inner_net(setup, "xdut.xvco", "fdsm_vco", "idac") == "xdut.xvco.idac"


def test_inner_net_of_a_missing_block_fails(tmp_path):
    with pytest.raises(ValueError):
        bench.inner_net(_netlist_setup(tmp_path, "vco_extracted.spice"), "xdut.xgm", "fdsm_gm", "x1.n")


def test_with_schematic_swaps_the_drawn_block_alone(tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", CASES / "quant_extracted.spice", tmp_path, 1.71, 0.0)
    swapped = bench.with_schematic(setup, "fdsm_quant", tmp_path / "cells.spice", CASES / "xschem_top.spice")
    text = swapped.netlist.read_text()
    assert swapped.netlist == tmp_path / "cells.spice"
    assert (swapped.vdd, swapped.temp, swapped.header) == (1.71, 0.0, setup.header)
    assert "X0 x1_q VSS VSS VSS" not in text
    assert "X3 Q1 Q2 VSS VSS VDDD VDDD Y sky130_fd_sc_hd__xor2_1" in text
    assert "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15" in text
    assert bench.subcircuit(text, "fdsm_quant").splitlines()[0] == ".subckt fdsm_quant VDDD VSS CLK D Y"


def test_with_schematic_of_a_missing_block_fails(tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", CASES / "quant_extracted.spice", tmp_path, 1.71, 0.0)
    with pytest.raises(ValueError):
        bench.with_schematic(setup, "fdsm_vco", tmp_path / "cells.spice", CASES / "xschem_top.spice")


def test_transient_writes_time_at_full_precision(monkeypatch, tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    decks = []
    timeouts = []

    def fake_run(setup, name, text, timeout=1800):
        decks.append(text)
        timeouts.append(timeout)
        (setup.folder / f"{name}.txt").write_text(" time v(xdut.d)\n 0 0\n 1e-9 1.8\n")

    monkeypatch.setattr(bench, "run", fake_run)
    trace = bench.transient(setup, "check", 1e-6, ["v(xdut.d)"], code=12, temp=27.0)
    control = decks[0].split(".control")[1]
    assert control.index("set numdgt=16") < control.index("wrdata")
    assert list(trace["v(xdut.d)"]) == [0.0, 1.8]

    bench.transient(setup, "long", 1e-6, ["v(xdut.d)"], timeout=7200, code=12, temp=27.0)
    assert timeouts == [1800, 7200]


def test_record_stop_holds_the_periods_of_its_guess():
    assert bench.record_stop(0.5e-6, 5e6) == pytest.approx(0.5e-6 + 0.62e-6 + 6e-9)
    assert bench.record_stop(0.0, 2.5e6) == pytest.approx(1.24e-6 + 6e-9)
    assert bench.record_stop(0.5e-6, 5e6, periods=10) == pytest.approx(0.5e-6 + 2.22e-6 + 6e-9)


@pytest.mark.parametrize("guess", [0.0, -5e6, float("nan"), float("inf"), "fast", None])
def test_record_stop_refuses_a_bad_guess(guess):
    with pytest.raises(ValueError):
        bench.record_stop(0.5e-6, guess)


def _fake_ring(monkeypatch, frequency):
    """A transient that returns a square wave of the given frequency up to each requested stop."""
    stops = []

    def fake_record(setup, name, stop, vectors, deck_text):
        stops.append(stop)
        time = np.arange(0.0, stop - bench.END_GUARD, 1e-9)
        volts = np.where(np.sin(2 * np.pi * frequency * time + 0.3) > 0, 1.8, 0.0)
        return {"time": time, vectors[0]: volts}

    monkeypatch.setattr(bench, "ring_record", fake_record)
    return stops


def test_ring_frequency_runs_once_when_the_guess_holds(monkeypatch, tmp_path):
    stops = _fake_ring(monkeypatch, 5e6)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    assert bench.ring_frequency(setup, "check", guess=4.5e6, code=12, temp=27.0) == pytest.approx(5e6, rel=1e-3)
    assert stops == [pytest.approx(bench.RING_SETTLE + 3.1 / 4.5e6 + 6e-9)]


def test_ring_frequency_doubles_a_short_record(monkeypatch, tmp_path):
    stops = _fake_ring(monkeypatch, 3e6)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    assert bench.ring_frequency(setup, "check", guess=6e6, code=12, temp=27.0) == pytest.approx(3e6, rel=1e-3)
    first = 3.1 / 6e6 + 6e-9
    assert stops == [pytest.approx(bench.RING_SETTLE + first), pytest.approx(bench.RING_SETTLE + 2 * first)]


def test_ring_frequency_gives_up_after_two_retries(monkeypatch, tmp_path):
    stops = _fake_ring(monkeypatch, 0.2e6)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    with pytest.raises(ValueError):
        bench.ring_frequency(setup, "check", guess=5e6, code=12, temp=27.0)
    assert len(stops) == 3


def test_ring_frequency_keeps_an_explicit_stop(monkeypatch, tmp_path):
    stops = _fake_ring(monkeypatch, 3e6)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    with pytest.raises(ValueError):
        bench.ring_frequency(setup, "check", stop=0.8e-6, code=12, temp=27.0)
    assert stops == [0.8e-6]


def test_ring_frequency_without_a_guess_keeps_the_long_record(monkeypatch, tmp_path):
    stops = _fake_ring(monkeypatch, 5e6)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    bench.ring_frequency(setup, "check", code=12, temp=27.0)
    assert stops == [pytest.approx(bench.RING_SETTLE + 4.5e-6)]


def test_ring_averages_take_the_currents_over_the_timed_periods(monkeypatch, tmp_path):
    decks = []

    def fake_record(setup, name, stop, vectors, deck_text):
        decks.append(deck_text)
        time = np.arange(0.0, stop - bench.END_GUARD, 1e-9)
        ring = np.where(np.sin(2 * np.pi * 5e6 * time + 0.3) > 0, 1.8, 0.0)

        # 4 uA before the settle time, then 2 uA with a ripple at the ring frequency
        current = np.where(time < bench.RING_SETTLE, 4e-6, 2e-6 + 0.5e-6 * np.sin(2 * np.pi * 5e6 * time))
        return {"time": time, vectors[0]: ring, "i(vsum)": current, "i(vdac)": -current}

    monkeypatch.setattr(bench, "ring_record", fake_record)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    frequency, currents = bench.ring_averages(setup, "check", ("i(vsum)", "i(vdac)"), guess=4.5e6, code=12, temp=27.0)
    assert frequency == pytest.approx(5e6, rel=1e-3)
    assert currents["i(vsum)"] == pytest.approx(2e-6, rel=1e-3)
    assert currents["i(vdac)"] == pytest.approx(-2e-6, rel=1e-3)
    assert ".save v(xdut.ring) i(vsum) i(vdac)" in decks[0]


def test_ring_averages_refuse_a_vector_the_record_lacks(monkeypatch, tmp_path):
    _fake_ring(monkeypatch, 5e6)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    with pytest.raises(ValueError, match="i\\(vsum\\)"):
        bench.ring_averages(setup, "check", ("i(vsum)",), guess=4.5e6, code=12, temp=27.0)


def test_window_averages_keep_the_window():
    time = np.linspace(0.0, 4.0, 401)
    trace = {"time": time, "i(vsum)": np.where(time < 1.0, 10.0, 3.0)}
    assert bench.window_averages(trace, ["I(vsum)"], 1.5, 3.5) == {"I(vsum)": pytest.approx(3.0)}
    with pytest.raises(ValueError):
        bench.window_averages({"i(vsum)": time}, ["i(vsum)"], 1.5, 3.5)


def test_centre_trim_sizes_each_record_from_the_last(monkeypatch, tmp_path):
    guesses = []

    def fake_ring(setup, name, *, guess=None, code, **conditions):
        guesses.append((code, guess))
        return 5e6 * (trim.DAC_BASE + code) / (trim.DAC_BASE + 12)

    monkeypatch.setattr(bench, "ring_frequency", fake_ring)
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    result = bench.centre_trim(setup)
    assert result.code == 12
    assert guesses[0] == (16, bench.FIRST_TRIAL_GUESS)
    for (last_code, _), (code, guess) in zip(guesses, guesses[1:]):
        assert guess == pytest.approx(0.9 * 5e6 * (trim.DAC_BASE + code) / (trim.DAC_BASE + 12))



def test_run_with_the_kit_mode_passes():
    bench.check_mode((CASES / "ngspice_clean.log").read_text())


@pytest.mark.parametrize("name", ["ngspice_no_mode.log", "ngspice_subckt.log"])
def test_run_without_the_kit_mode_is_caught(name):
    with pytest.raises(RuntimeError):
        bench.check_mode((CASES / name).read_text())


def test_startup_sets_one_thread_and_the_kit_mode():
    lines = bench.STARTUP.splitlines()
    assert "set num_threads=1" in lines
    assert "set ngbehavior=hsa" in lines
    assert "set ng_nomodcheck" in lines


def test_transients_take_klu_and_noise_keeps_the_default_solver(monkeypatch, tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    decks = []

    def fake_run(setup, name, text, timeout=1800):
        decks.append(text)
        (setup.folder / f"{name}.txt").write_text(" time v(xdut.d)\n 0 0\n 1e-9 1.8\n")
        (setup.folder / f"{name}_total.txt").write_text("vn_volts = 3.4e-05\n")
        (setup.folder / f"{name}_devices.txt").write_text("inoise_total = 3.4e-05\n")

    monkeypatch.setattr(bench, "run", fake_run)
    bench.transient(setup, "check", 1e-6, ["v(xdut.d)"], code=12, temp=27.0)
    monkeypatch.setattr(bench, "inner_net", lambda *args: "xdut.xvco.x2.vbn")
    bench.input_noise(setup, "noise", 12)
    assert ".option klu" in decks[0]
    assert ".option klu" not in decks[1]


def test_clocked_transient_runs_the_clock_with_the_fine_charge_tolerance(monkeypatch, tmp_path):
    setup = bench.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0)
    decks = []

    def fake_run(setup, name, text, timeout=1800):
        decks.append(text)
        (setup.folder / f"{name}.txt").write_text(" time v(y)\n 0 0\n 1e-9 1.8\n")

    monkeypatch.setattr(bench, "run", fake_run)
    bench.clocked_transient(setup, "check", 1e-6, ["v(y)"], code=12, temp=27.0, vid=0.3)
    bench.transient(setup, "check", 1e-6, ["v(y)"], step="5n", options=".option chgtol=1e-16 method=gear", tmax=1e-9,
                    clock=True, code=12, temp=27.0, vid=0.3)
    assert decks[0] == decks[1]
    assert "pulse(0 1.8 10n 1n 1n 24n 50n)" in decks[0]
    assert ".option chgtol=1e-16 method=gear" in decks[0]
    assert "tran 5n 1e-06" in decks[0]


def test_whole_setting_reads_signoffs_real_numbers(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CLOCKS", raising=False)
    assert bench.whole_setting("clocks", 100, 50, 2000) == 100
    monkeypatch.setenv("SIGNOFF_CLOCKS", "300.0")
    assert bench.whole_setting("clocks", 100, 50, 2000) == 300
    monkeypatch.setenv("SIGNOFF_CLOCKS", "50")
    assert bench.whole_setting("clocks", 100, 50, 2000) == 50
    monkeypatch.setenv("SIGNOFF_CLOCKS", "5000")
    assert bench.whole_setting("clocks", 100, 50) == 5000


@pytest.mark.parametrize("text", ["49", "2001", "150.5", "clocks", "", "nan", "inf", "-inf"])
def test_whole_setting_refuses_a_bad_setting(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CLOCKS", text)
    with pytest.raises(ValueError):
        bench.whole_setting("clocks", 100, 50, 2000)
