import json
import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402
from crossings import CrossingsError  # noqa: E402

CORNERS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs"},
]
OFFSET = {"name": "pd_offset", "figure": "pd.offset_ps", "min": -5, "max": 5, "unit": "ps"}
MARGIN = {"name": "pd_settle_margin", "figure": "pd.settle_margin_ps", "min": 0, "unit": "ps"}
SIGNOFF_CORNERS = ["tt", "ss", "ff"]


def record(figures=None, failure=None, cpu=12.3):
    return {"figures": figures, "failure": failure, "out": "build/crossings/pd-x", "netlist": "schematic",
            "cpu_s": cpu}


# summary lines
def test_figures_from_the_summary_line():
    text = ("pd ff_hot: offset_ps=1.0\n"
            "pd ss_cold: offset_ps=-14.2, settle_margin_ps=215.5, cpu_s=3e+01\n"
            "Not a sign-off. Schematic of pd_msff; runs in build/x/spec\n")
    figures, failure = crossings.parse_output(text, "pd", "ss_cold")
    assert failure is None
    assert figures == {"offset_ps": "-14.2", "settle_margin_ps": "215.5", "cpu_s": "3e+01"}


def test_summary_of_another_bench_is_not_read():
    assert crossings.parse_output("pd_mon ss_cold: offset_ps=1\n", "pd", "ss_cold") == (None, None)


def test_failure_line_gives_the_reason():
    text = "line ss_cold: the command of bench line exited with 1: line bench failed: no tap8 edge; see x.log\n"
    figures, failure = crossings.parse_output(text, "line", "ss_cold")
    assert figures is None
    assert failure.startswith("the command of bench line exited with 1: line bench failed: no tap8 edge")


@pytest.mark.parametrize("body", ["offset_ps=abc", "offset_ps=1.0, margin", ""])
def test_garbled_summary_is_a_failure(body):
    figures, failure = crossings.outcome(0, f"pd ss_cold: {body}\n", "pd", "ss_cold")
    assert figures is None and failure


def test_exit_without_summary_fails_with_the_last_output():
    figures, failure = crossings.outcome(2, "config error\nno such bench: pd\n", "pd", "ss_cold")
    assert figures is None
    assert "exited with 2" in failure and "no such bench: pd" in failure


def test_figures_with_a_non_zero_exit_still_fail():
    figures, failure = crossings.outcome(1, "pd ss_cold: offset_ps=1\n", "pd", "ss_cold")
    assert figures is None and "exited with 1" in failure


def test_silent_success_is_a_failure():
    figures, failure = crossings.outcome(0, "", "pd", "ss_cold")
    assert figures is None and "no figures" in failure


# verdicts
@pytest.mark.parametrize("value, verdict", [
    ("4.9", "met"), ("-5", "met"), ("5", "met"), ("-5.1", "missed"), ("5.1", "missed"), ("-10", "missed"),
    ("nan", "missed"), ("inf", "missed"), (None, "missing"),
])
def test_judge_against_min_and_max(value, verdict):
    assert crossings.judge(value, OFFSET) == verdict


def test_judge_a_lone_bound():
    assert crossings.judge("215", MARGIN) == "met"
    assert crossings.judge("-0.1", MARGIN) == "missed"
    assert crossings.judge("1.7", {"max": 1.67}) == "missed"
    assert crossings.judge("0.835", {"max": 1.67}) == "met"


def test_rows_for_some_corners_only_are_not_judged():
    assert crossings.applies(OFFSET, SIGNOFF_CORNERS)
    assert crossings.applies({**OFFSET, "corners": ["ff", "tt", "ss"]}, SIGNOFF_CORNERS)
    assert not crossings.applies({**OFFSET, "corners": ["tt"]}, SIGNOFF_CORNERS)


def test_limit_text():
    assert crossings.limit_text(OFFSET) == "-5 to 5 ps"
    assert crossings.limit_text(MARGIN) == "at least 0 ps"
    assert crossings.limit_text({"max": 0}) == "at most 0"


# tables
@pytest.mark.parametrize("cold, hot, missed_at", [("-14.2", "2.1", "ss_cold"), ("2.1", "-14.2", "ff_hot")])
def test_each_crossing_is_judged_on_its_own_value(cold, hot, missed_at):
    records = {"ss_cold": record({"offset_ps": cold, "settle_margin_ps": "300"}),
               "ff_hot": record({"offset_ps": hot, "settle_margin_ps": "300"})}
    text, misses = crossings.block_section("pd", CORNERS, records, [OFFSET, MARGIN], SIGNOFF_CORNERS)
    assert misses == [f"pd_offset (pd bench) at {missed_at}: -14.2 against -5 to 5 ps"]
    table = "\n".join(text)
    assert "| -14.2 missed |" in table and "| 2.1 met |" in table
    assert "pd_offset: offset_ps, -5 to 5 ps" in table


def test_failed_and_missing_runs_are_listed():
    records = {"ss_cold": record(failure="the command of bench pd exited with 1: no decision point")}
    text, misses = crossings.block_section("pd", CORNERS, records, [OFFSET], SIGNOFF_CORNERS)
    assert misses == ["pd bench at ss_cold: failed, the command of bench pd exited with 1: no decision point",
                      "pd bench at ff_hot: not run"]
    assert "| ss_cold | failed | schematic | 12 |" in "\n".join(text)


def test_a_figure_missing_from_a_run_is_a_miss():
    records = {name: record({"settle_margin_ps": "300"}) for name in ("ss_cold", "ff_hot")}
    _, misses = crossings.block_section("pd", CORNERS, records, [OFFSET], SIGNOFF_CORNERS)
    assert misses == [f"pd_offset (pd bench) at {name}: no figure against -5 to 5 ps" for name in ("ss_cold", "ff_hot")]


def test_rows_for_fewer_corners_are_named_but_not_judged():
    typical = {**OFFSET, "name": "pd_offset_typical", "max": 1, "corners": ["tt"], "reason": "typical only"}
    records = {name: record({"offset_ps": "3"}) for name in ("ss_cold", "ff_hot")}
    text, misses = crossings.block_section("pd", CORNERS, records, [OFFSET, typical], SIGNOFF_CORNERS)
    table = "\n".join(text)
    assert misses == []
    assert "pd_offset_typical:" not in table
    assert "Not judged here, because the row holds at fewer corners: pd_offset_typical (tt)." in table


def test_stretch_rows_are_printed_but_not_listed():
    stretch = {**OFFSET, "name": "pd_offset_stretch", "max": 1, "stretch": True}
    records = {name: record({"offset_ps": "3"}) for name in ("ss_cold", "ff_hot")}
    text, misses = crossings.block_section("pd", CORNERS, records, [stretch], SIGNOFF_CORNERS)
    assert misses == []
    assert "| 3 missed |" in "\n".join(text)


# configurations
def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_rows_follow_includes(tmp_path):
    write(tmp_path / "signoff/limits.toml",
          '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
          '[[spec]]\nname = "a"\nfigure = "line.delay_min_ns"\nmax = 1.67\n')
    write(tmp_path / "signoff/top.toml",
          'include = "signoff/limits.toml"\n[[spec]]\nname = "b"\nfigure = "pd.offset_ps"\nmin = -5\n')
    assert [row["name"] for row in crossings.rows("signoff/top.toml", tmp_path)] == ["b", "a"]
    assert crossings.corner_names("signoff/top.toml", tmp_path) == ["tt"]


def test_missing_include_fails(tmp_path):
    write(tmp_path / "top.toml", 'include = "gone.toml"\n')
    with pytest.raises(CrossingsError, match="no such configuration"):
        crossings.rows("top.toml", tmp_path)


def test_garbled_configuration_fails(tmp_path):
    write(tmp_path / "top.toml", "[[spec]\nname = \n")
    with pytest.raises(CrossingsError, match="not valid TOML"):
        crossings.rows("top.toml", tmp_path)


def test_row_without_figure_fails(tmp_path):
    write(tmp_path / "top.toml", '[[spec]]\nname = "a"\nmax = 1\n')
    with pytest.raises(CrossingsError, match="BENCH.NAME"):
        crossings.rows("top.toml", tmp_path)


def test_copies_must_match():
    pd = {"name": "pd", "command": "python3 benches/pd.py", "cell": ["pd_msff"], "minutes": 20}
    signoff = {"library": {"cells": ["pd_msff"]}, "spice": {}, "bench": [pd]}
    ours = {"library": {"cells": ["pd_msff"]}, "spice": {}, "bench": [dict(pd)], "corner": CORNERS}
    assert crossings.check_copies(ours, signoff) == []
    assert crossings.check_copies({**ours, "bench": [{**pd, "minutes": 5}]}, signoff) == [
        "bench pd is not an exact copy of the sign-off configuration's"]
    assert crossings.check_copies({**ours, "bench": []}, signoff) == [
        "bench pd is in the sign-off configuration but not copied here"]
    assert crossings.check_copies({**ours, "library": {"cells": []}}, signoff) == [
        "[library] differs from the sign-off configuration's"]


@pytest.mark.parametrize("text", [json.dumps({"figures": {}}), "{\"figures\": "])
def test_garbled_record_fails(tmp_path, text):
    config = {"bench": [{"name": "pd"}], "corner": CORNERS}
    (tmp_path / "pd-ss_cold.json").write_text(text)
    with pytest.raises(CrossingsError, match="not a run record"):
        crossings.read_records(tmp_path, config)


# runner, with a stand-in for signoff that spends CPU in a grandchild
def test_run_records_figures_and_cpu_of_the_whole_tree(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text("#!/bin/bash\n"
                    "python3 -c 'import time\nwhile time.process_time() < 0.4: pass'\n"
                    'mkdir -p "$7/netlists" && touch "$7/netlists/pd_msff.schematic.spice"\n'
                    'echo "$3 $5: offset_ps=-1.5, sweep=${LINE_SWEEP:-0}"\n')
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("LINE_SWEEP", "1")

    result = crossings.run_one("pd", "ss_cold", "benches/crossings.toml", tmp_path)
    assert result["failure"] is None
    assert result["figures"] == {"offset_ps": "-1.5", "sweep": "0"}
    assert 0.4 <= result["cpu_s"] < 2
    assert result["netlist"] == "schematic"
    assert json.loads((tmp_path / "pd-ss_cold.json").read_text())["figures"]["offset_ps"] == "-1.5"


def test_run_that_signoff_fails_is_recorded_as_failed(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text('#!/bin/bash\necho "$3 $5: the command of bench $3 exited with 1: no tap8 edge"\nexit 1\n')
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    result = crossings.run_one("line", "ss_cold", "benches/crossings.toml", tmp_path)
    assert result["figures"] is None
    assert result["failure"] == "the command of bench line exited with 1: no tap8 edge"
    assert result["exit"] == 1
