import os

import pytest

from tools import profile


def make_job(root, config, bench, corner, start, end, decks=0, words=0, log="command.log"):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    for index in range(decks):
        (folder / f"point{index}.sp").write_text("* deck\n")
    for index in range(words):
        (folder / f"model{index}.words").write_text("1\n")
    (folder / f"{log}.cmd").write_text("command\n")
    (folder / log).write_text("figure = 1\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))
    return folder


def test_job_times_and_counts(tmp_path):
    make_job(tmp_path, "fdsm", "tuning", "ss_cold", 1000.0, 1420.0, decks=20)
    make_job(tmp_path, "fdsm", "model", "tt", 1000.0, 1090.0, decks=3, words=18)
    make_job(tmp_path, "fdsm", "startup", "tt", 500.0, 530.0, decks=1, log="run.log")

    found = {(item.bench, item.corner): item for item in profile.jobs(tmp_path)}

    assert found[("tuning", "ss_cold")].wall == pytest.approx(420.0)
    assert found[("tuning", "ss_cold")].simulations == 20
    assert found[("model", "tt")].simulations == 21
    assert found[("startup", "tt")].wall == pytest.approx(30.0)


def test_table_sums_each_bench_and_keeps_its_longest_job(tmp_path):
    make_job(tmp_path, "fdsm", "trim", "tt", 0.0, 60.0, decks=3)
    make_job(tmp_path, "fdsm", "trim", "ss_cold", 0.0, 200.0, decks=4)
    make_job(tmp_path, "vco", "vco", "ff_hot", 0.0, 10.0, decks=6)
    make_job(tmp_path, "vco", "vco", "tt", 0.0, 50.0, decks=6)

    text = profile.table(profile.jobs(tmp_path))

    # the longer job comes first in one bench and last in the other
    assert "fdsm         trim             2        200      260     7" in text
    assert "vco          vco              2         50       60    12" in text
    assert "all jobs: 4, 320 s of job time, 19 simulator runs" in text


def test_job_without_its_log_fails(tmp_path):
    folder = make_job(tmp_path, "fdsm", "trim", "tt", 0.0, 60.0)
    (folder / "command.log").unlink()
    with pytest.raises(ValueError):
        profile.jobs(tmp_path)


def test_job_without_its_start_file_fails(tmp_path):
    folder = make_job(tmp_path, "fdsm", "trim", "tt", 0.0, 60.0)
    (folder / "command.log.cmd").unlink()
    with pytest.raises(ValueError):
        profile.jobs(tmp_path)


def test_log_older_than_its_start_fails(tmp_path):
    make_job(tmp_path, "fdsm", "trim", "tt", 100.0, 60.0)
    with pytest.raises(ValueError):
        profile.jobs(tmp_path)


def test_no_run_folder_fails(tmp_path):
    (tmp_path / "fdsm").mkdir()
    with pytest.raises(ValueError):
        profile.jobs(tmp_path)
