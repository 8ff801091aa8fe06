import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bench_times  # noqa: E402
from bench_times import TimesError  # noqa: E402


def make_run(folder, files, folder_time):
    """Files {relative path: mtime} in a run folder, then the folder's own time, as signoff leaves them."""
    for name, when in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x\n")
        os.utime(path, (when, when))
    os.utime(folder, (folder_time, folder_time))
    return folder


@pytest.fixture
def output(tmp_path):
    line = tmp_path / "spec" / "line" / "ss_1v14_125C_temp_-40.0"
    line.mkdir(parents=True)
    make_run(line, {"header.spice": 1000, "cells.spice": 1000, "command.log.cmd": 1000,
                    "line/ends.sp": 1062, "line/ends.log": 1300, "command.log": 1310}, 1060)
    deck = tmp_path / "spec" / "refloss" / "tt_1v20_27C_temp_27"
    deck.mkdir(parents=True)
    make_run(deck, {"cells.spice": 2000, "run.sp": 2000, "run.log.cmd": 2000, "run.log": 2040}, 2015)
    return tmp_path


def test_command_bench_wall_starts_after_the_queue(output):
    queued, wall = bench_times.run_times(output / "spec" / "line" / "ss_1v14_125C_temp_-40.0")
    assert queued == pytest.approx(60)
    assert wall == pytest.approx(250)


def test_deck_bench_starts_with_its_log(output):
    queued, wall = bench_times.run_times(output / "spec" / "refloss" / "tt_1v20_27C_temp_27")
    assert queued == pytest.approx(15)
    assert wall == pytest.approx(25)


@pytest.mark.parametrize("folder_time, start", [(1060, 1060), (1080, 1062)])
def test_start_is_the_earlier_of_folder_and_first_file(tmp_path, folder_time, start):
    run = make_run(tmp_path, {"header.spice": 1000, "line/ends.sp": 1062, "command.log": 1310}, folder_time)
    queued, wall = bench_times.run_times(run)
    assert queued == pytest.approx(start - 1000)
    assert wall == pytest.approx(1310 - start)


def test_run_without_its_own_files_is_unknown(tmp_path):
    run = make_run(tmp_path, {"header.spice": 1000, "cells.spice": 1000, "command.log.cmd": 1000}, 1000)
    assert bench_times.run_times(run) is None


def test_lines_name_every_run_and_the_report_checks(output):
    (output / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 2632.4, "status": "open"}}}))
    text = "\n".join(bench_times.lines(output))
    assert "line" in text and "ss_1v14_125C_temp_-40.0" in text and "250 s, queued    60 s" in text
    assert "refloss" in text and "25 s, queued    15 s" in text
    assert "spec" in text and "2632 s" in text


def test_no_report_gives_no_check_times(output):
    assert bench_times.check_seconds(output) is None
    assert "report.json" not in "\n".join(bench_times.lines(output))


@pytest.mark.parametrize("content", ["{not json", json.dumps({"verdict": "OPEN"}),
                                     json.dumps({"checks": {"spec": {"status": "open"}}})])
def test_garbled_report_fails(output, content):
    (output / "report.json").write_text(content)
    with pytest.raises(TimesError, match="report.json"):
        bench_times.check_seconds(output)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(TimesError, match="no bench runs"):
        list(bench_times.run_folders(tmp_path))
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1
