import subprocess
from pathlib import Path

import pytest

from tools import bench, spice, wave

CASES = Path(__file__).parent / "cases"
COMMANDS = ["set wr_singlescale", "set wr_vecnames", "set numdgt=16", "tran 10n 10u 0 20n"]


def test_split_sources_blanks_the_title_and_top_level_values():
    deck = (CASES / "rc_divider.sp").read_text()
    template, values = spice.split_sources(deck)
    assert values == {"vin": "1.0", "vref": "0.25"}
    assert "rc divider" not in template
    assert "vin in 0 dc {}" in template
    assert "vpad a 0 dc 0.5" in template

    other, other_values = spice.split_sources(deck.replace("dc 1.0", "dc 1.2").replace("* rc divider", "* another"))
    assert other == template
    assert other_values["vin"] == "1.2"
    assert spice.split_sources(deck.replace("r2 out 0 1k", "r2 out 0 2k"))[0] != template


def test_split_sources_refuses_a_repeated_source():
    with pytest.raises(ValueError):
        spice.split_sources("* title\nvin a 0 dc 1\nVIN b 0 dc 2\n.end\n")


def test_standalone_deck_holds_the_commands_before_end():
    text = spice.standalone("* title\nr1 a 0 1k\n.end\n", ["op", "print v(a)"])
    assert text.splitlines()[-5:] == [".control", "op", "print v(a)", ".endc", ".end"]
    with pytest.raises(ValueError):
        spice.standalone("* title\nr1 a 0 1k\n", ["op"])


def _alone(folder, name):
    """The deck that a held run wrote, run by itself in ngspice -b, writing its data beside."""
    deck = (folder / f"{name}.sp").read_text().replace(str(folder / f"{name}.txt"), str(folder / f"{name}_alone.txt"))
    (folder / f"{name}_alone.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}_alone.sp"], cwd=folder, capture_output=True, timeout=120, check=True)
    return (folder / f"{name}_alone.txt").read_bytes()


def _checker():
    """A run check that fails on a failed log and keeps whether each run read its deck."""
    rereads = []

    def check(text, reread):
        rereads.append(reread)
        bench.check_log(text, 0)

    return check, rereads


def test_held_runs_alter_sources_and_match_a_run_alone(tmp_path):
    deck = (CASES / "rc_divider.sp").read_text()
    held = spice.session(bench.STARTUP)
    check, checked = _checker()

    # the second run only alters vin, and its output reaches half of 1.5 V
    for name, volts in (("first", "1.0"), ("second", "1.5")):
        data = tmp_path / f"{name}.txt"
        held.run(tmp_path, name, deck.replace("dc 1.0", f"dc {volts}"), COMMANDS + [f"wrdata {data} v(out)"], check)
        assert data.read_bytes() == _alone(tmp_path, name)
    assert checked[-1] is False
    assert wave.read_wrdata(tmp_path / "second.txt")["v(out)"][-1] == pytest.approx(0.75, rel=1e-3)
    assert "held from the run before" in (tmp_path / "second.log").read_text()

    # a changed element reads the deck again
    data = tmp_path / "third.txt"
    held.run(tmp_path, "third", deck.replace("r2 out 0 1k", "r2 out 0 3k"), COMMANDS + [f"wrdata {data} v(out)"], check)
    assert checked[-1] is True
    assert wave.read_wrdata(data)["v(out)"][-1] == pytest.approx(0.75, rel=1e-3)


def test_a_failed_held_run_raises_and_the_next_reads_again(tmp_path):
    deck = (CASES / "rc_divider.sp").read_text()
    held = spice.session(bench.STARTUP)
    check, seen = _checker()

    with pytest.raises(RuntimeError):
        held.run(tmp_path, "broken", deck.replace("r1 in out 1k", "r1 in out 1k\nxbad out nosuchcell"), ["op"], check)
    held.run(tmp_path, "after", deck, ["op"], check)
    assert seen[-1] is True
