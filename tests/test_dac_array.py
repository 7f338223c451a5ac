import re
import subprocess
import tempfile
from pathlib import Path

import pytest

from tools import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
ARRAY = ROOT / "layout" / "dac_array.tcl"
SCHEMATIC = ROOT / "xschem" / "fdsm_dac.sch"

# groups of the small maps in tests/cases: name, count and three nets that the checker does not read
SMALL_GROUPS = "MREF 6 - - - MBASE 3 - - - MG4 3 - - -"


def tcl(script):
    # a script read from standard input goes on after an error, so it runs from a file
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "check.tcl"
        path.write_text(f"source {{{ARRAY}}}\n{script}\n")
        done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    if done.returncode:
        raise RuntimeError(done.stderr.strip() or f"tclsh exited with {done.returncode}")
    return done.stdout


def drawn_map():
    text = tcl("""set slots [dac_assign $dac_groups $dac_rows $dac_columns]
puts "groups [join $dac_groups]"
for {set r 0} {$r < $dac_rows} {incr r} {
    set names {}
    for {set c 0} {$c < $dac_columns} {incr c} {
        lappend names [dict get $slots $r,$c]
    }
    puts "row $names"
}""")
    groups = text.splitlines()[0].split()[1:]
    counts = {groups[i]: int(groups[i + 1]) for i in range(0, len(groups), 5)}
    rows = [line.split()[1:] for line in text.splitlines()[1:]]
    return counts, rows


def share_errors(path, groups=SMALL_GROUPS):
    text = tcl(f"""lassign [dac_read_map [read [open {{{path}}}]]] slots rows columns
foreach error [dac_share_errors $slots {{{groups}}} $rows $columns] {{
    puts $error
}}""")
    return text.splitlines()


def test_drawn_map_gives_every_group_its_share_of_each_row():
    counts, rows = drawn_map()
    assert len(rows) == 7 and {len(row) for row in rows} == {30}
    for group, count in counts.items():
        per_row = [row.count(group) for row in rows]
        assert sum(per_row) == count
        assert min(per_row) >= count // len(rows)
        assert max(per_row) <= -(-count // len(rows))
    assert [row.count("MREF") for row in rows] == [15] * 7
    assert [row.count("MBASE") for row in rows] == [6] * 7
    assert [row.count("MG3") for row in rows] == [1, 1, 1, 2, 1, 1, 1]
    assert sum(row.count("DUMMY") for row in rows) == 0


def test_drawn_map_pairs_units_through_the_centre():
    counts, rows = drawn_map()
    unpaired = {}
    for r, row in enumerate(rows):
        for c, group in enumerate(row):
            if rows[len(rows) - 1 - r][len(row) - 1 - c] != group:
                unpaired[group] = unpaired.get(group, 0) + 1
    assert unpaired == {"MREF": 1, "MG0": 1}
    assert counts["MREF"] % 2 == 1 and counts["MG0"] % 2 == 1


def test_drawn_map_passes_the_checker():
    assert tcl("puts [llength [dac_share_errors [dac_assign $dac_groups $dac_rows $dac_columns] $dac_groups "
               "$dac_rows $dac_columns]]").strip() == "0"


def test_even_map_passes():
    assert share_errors(CASES / "dac_array_even.txt") == []


def test_uneven_map_fails_on_its_rows():
    errors = share_errors(CASES / "dac_array_uneven.txt")
    assert "MREF has 3 units in row 0, needs 2 to 2" in errors
    assert "MREF has 0 units in row 1, needs 2 to 2" in errors
    assert "MBASE has 3 units in row 1, needs 1 to 1" in errors
    assert not [error for error in errors if "MG4" in error]


def test_asymmetric_map_fails_on_its_mirror_units():
    assert share_errors(CASES / "dac_array_asymmetric.txt") == [
        "MBASE has 3 units without a mirror unit", "MG4 has 3 units without a mirror unit"]


def test_unknown_group_fails():
    errors = share_errors(CASES / "dac_array_unknown.txt")
    assert "slot 1,2 holds unknown group MG5" in errors
    assert "MG4 has 2 units, needs 3" in errors


def test_short_row_is_refused():
    with pytest.raises(RuntimeError, match="row 1 has 3 slots, row 0 has 4"):
        share_errors(CASES / "dac_array_short_row.txt")


def test_missing_map_is_refused():
    with pytest.raises(RuntimeError):
        share_errors(CASES / "no_such_map.txt")


def test_array_too_small_is_refused():
    with pytest.raises(RuntimeError, match="holds 200 units, needs 210"):
        tcl("dac_assign $dac_groups 5 40")


def test_law_agrees_in_layout_schematic_and_trim_search():
    counts, _ = drawn_map()
    assert (counts["MBASE"], counts["MREF"]) == (trim.DAC_BASE, trim.DAC_REFERENCE)
    units = {}
    for name, width in re.findall(r"\{name=(M\w+?)(?:\[(\d+):0\])? W=4 L=16 ", SCHEMATIC.read_text()):
        units[name] = int(width) + 1 if width else 1
    assert units == counts
