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
    figures, failure, hidden = crossings.parse_output(text, "pd", "ss_cold")
    assert failure is None and hidden == 0
    assert figures == {"offset_ps": "-14.2", "settle_margin_ps": "215.5", "cpu_s": "3e+01"}


def test_summary_of_another_bench_is_not_read():
    assert crossings.parse_output("pd_mon ss_cold: offset_ps=1\n", "pd", "ss_cold") == (None, None, 0)


def test_failure_line_gives_the_reason():
    text = "line ss_cold: the command of bench line exited with 1: line bench failed: no tap8 edge; see x.log\n"
    figures, failure, _ = crossings.parse_output(text, "line", "ss_cold")
    assert figures is None
    assert failure.startswith("the command of bench line exited with 1: line bench failed: no tap8 edge")


@pytest.mark.parametrize("body", ["offset_ps=abc", "offset_ps=1.0, margin", ""])
def test_garbled_summary_is_a_failure(body):
    figures, failure = crossings.outcome(0, f"pd ss_cold: {body}\n", "pd", "ss_cold")
    assert figures is None and failure


# a summary that signoff shortened
SHORTENED = "bias ss_cold: headroom_mv=151.27, supply_ua=293.94 and 2 more\n"
RUN_LOG = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "headroom_mv = 1.5127219257e+02\nsupply_ua           =  2.9394e+02\n"
           "startup_ns = 1.6924725043e+02\nref_ua = 8.4257e+00\n")


def bias_run(tmp_path, log=RUN_LOG, name="run.log"):
    folder = tmp_path / "spec" / "bias" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / name).write_text(log)
    return tmp_path


def test_the_hidden_figures_come_from_the_log(tmp_path):
    figures, failure = crossings.outcome(0, SHORTENED, "bias", "ss_cold", bias_run(tmp_path))
    assert failure is None
    assert figures["startup_ns"] == "169.25" and figures["headroom_mv"] == "151.27"
    assert "temp" not in figures and "doing" not in figures


def test_a_log_that_disagrees_with_the_summary_fails(tmp_path):
    out = bias_run(tmp_path, RUN_LOG.replace("1.5127219257e+02", "1.6127219257e+02"))
    figures, failure = crossings.outcome(0, SHORTENED, "bias", "ss_cold", out)
    assert figures is None and "headroom_mv" in failure


def test_a_log_short_of_the_hidden_figures_fails(tmp_path):
    out = bias_run(tmp_path, RUN_LOG.replace("ref_ua = 8.4257e+00\n", ""))
    figures, failure = crossings.outcome(0, SHORTENED, "bias", "ss_cold", out)
    assert figures is None and "holds 3 figures" in failure


def test_a_shortened_summary_without_a_log_fails(tmp_path):
    figures, failure = crossings.outcome(0, SHORTENED, "bias", "ss_cold", tmp_path)
    assert figures is None and "no log" in failure


def test_a_figure_that_failed_once_in_the_log_is_left_out():
    logged = crossings.logged_values("startup_ns = 1.2e+02\nstartup_ns = failed\nref_ua = 8.4\nref_ua = 8.5\n")
    assert logged == {"ref_ua": "8.5"}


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


# netlists and the tree
def netlists(folder, files):
    for name, first in files.items():
        write(folder / "netlists" / name, first + "\n.subckt x a\n.ends\n")
    return folder


def test_an_extracted_cell_is_named_beside_the_schematics(tmp_path):
    out = netlists(tmp_path, {"dly_elem.spice": "* dly_elem, extracted by the project",
                              "bias_gen.schematic.spice": "* bias_gen", "tap_buf.schematic.spice": "* tap_buf"})
    assert crossings.netlist_kinds(out) == "dly_elem extracted, others schematic"


def test_one_kind_is_named_once(tmp_path):
    out = netlists(tmp_path, {"bias_gen.schematic.spice": "* bias_gen", "tap_buf.schematic.spice": "* tap_buf"})
    assert crossings.netlist_kinds(out) == "schematic"
    assert crossings.netlist_kinds(tmp_path / "gone") == "unknown"


def test_a_netlist_of_no_known_kind_is_unknown(tmp_path):
    out = netlists(tmp_path, {"dly_elem.spice": "* dly_elem", "bias_gen.schematic.spice": "* bias_gen"})
    assert crossings.netlist_kinds(out) == "dly_elem unknown, others schematic"


def test_tree_with_its_changed_files(tmp_path):
    identity = {"GIT_AUTHOR_NAME": "bench", "GIT_AUTHOR_EMAIL": "bench@localhost",
                "GIT_COMMITTER_NAME": "bench", "GIT_COMMITTER_EMAIL": "bench@localhost"}

    def run(*arguments):
        crossings.subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True,
                                 env={**os.environ, **identity})

    run("init", "-q")
    write(tmp_path / "benches/pd.py", "a\n")
    run("add", "benches/pd.py")
    run("commit", "-q", "-m", "first")
    write(tmp_path / "benches/pd.py", "b\n")
    write(tmp_path / "benches/oppoint.py", "c\n")
    tree = crossings.tree_state(tmp_path)
    assert len(tree["commit"]) >= 7
    assert tree["changed"] == ["benches/oppoint.py", "benches/pd.py"]
    assert crossings.tree_text(tree) == f"commit {tree['commit']} with changes to benches/oppoint.py and benches/pd.py"


def test_a_folder_outside_git_fails(tmp_path):
    with pytest.raises(CrossingsError, match="commit"):
        crossings.tree_state(tmp_path)


def test_run_text_names_each_tree_and_the_full_run():
    one = {"commit": "e7b95e9", "changed": ["benches/pd.py"]}
    other = {"commit": "e7b95e9", "changed": []}
    records = {"pd": {"ss_cold": {**record(), "tree": one}, "ff_hot": {**record(), "tree": one}}}
    summary = {"runs": 24, "jobs": 2, "wall_s": 2400, "cpu_s": 4500, "longest_s": 330}
    text = crossings.run_text(records, summary)
    assert text.startswith("The runs were made on commit e7b95e9 with changes to benches/pd.py. ")
    assert "24 runs, 2 at a time, in 40 min of wall time and 75 CPU-minutes" in text
    assert text.endswith("the longest run, 6 min here.")
    records["pd"]["ff_hot"]["tree"] = other
    assert crossings.run_text(records, None) == (
        "The runs were made on more than one tree: commit e7b95e9 with changes to benches/pd.py (1 run); "
        "commit e7b95e9 (1 run).")


@pytest.mark.parametrize("text", [json.dumps({"runs": 3}), "{"])
def test_garbled_summary_fails(tmp_path, text):
    (tmp_path / crossings.SUMMARY).write_text(text)
    with pytest.raises(CrossingsError, match="not a run summary"):
        crossings.read_summary(tmp_path)


def test_no_full_run_gives_no_summary(tmp_path):
    assert crossings.read_summary(tmp_path) is None
