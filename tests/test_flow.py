"""Parsers of the flow bench's reports (flow/run_flow.py) on hand-written excerpts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# worst slack
def test_worst_slack_reads_both_kinds():
    log = text("timing_slow.log")
    assert run_flow.worst_slack(log, "max") == pytest.approx(-4.6495)
    assert run_flow.worst_slack(log, "min") == pytest.approx(0.2473)


def test_worst_slack_missing_or_doubled_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slack("worst slack min 0.2\n", "max")
    with pytest.raises(FlowError):
        run_flow.worst_slack("worst slack max 0.1\nworst slack max 0.3\n", "max")


def test_worst_slack_garbled_or_unconstrained_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slack("worst slack max -4.6.5\n", "max")
    with pytest.raises(FlowError):
        run_flow.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(FlowError):
        run_flow.worst_slack("worst slack max 1e+30\n", "max")


# router and antennas
def test_router_takes_the_last_iteration():
    assert run_flow.router_violations(text("route.log")) == 2


def test_router_without_count_or_with_garbled_count_fails():
    with pytest.raises(FlowError):
        run_flow.router_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        run_flow.router_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_antennas_count_nets():
    assert run_flow.antenna_violations(text("timing_slow.log")) == 3


def test_antennas_missing_fails():
    with pytest.raises(FlowError):
        run_flow.antenna_violations("worst slack max 1.0\n")
    with pytest.raises(FlowError):
        run_flow.antenna_violations("[INFO ANT-0002] Found x net violations.\n")


# derate read back from the timer
def test_derate_both_edges():
    assert run_flow.derate_percent(text("readback.sdc")) == pytest.approx(5.0)


def test_derate_picks_the_smallest_in_either_order():
    # early 3% on net delays is smaller than the late 5%..8%, and cell checks are not delays
    assert run_flow.derate_percent(text("readback_split.sdc")) == pytest.approx(3.0)
    swapped = "set_timing_derate -early 0.9200\nset_timing_derate -late 1.0400\n"
    assert run_flow.derate_percent(swapped) == pytest.approx(4.0)
    swapped = "set_timing_derate -late 1.0400\nset_timing_derate -early 0.9700\n"
    assert run_flow.derate_percent(swapped) == pytest.approx(3.0)


def test_derate_on_one_side_or_one_type_only_is_zero():
    assert run_flow.derate_percent("set_timing_derate -late 1.05\n") == pytest.approx(0.0)
    only_cells = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    assert run_flow.derate_percent(only_cells) == pytest.approx(0.0)


def test_derate_missing_or_garbled_fails():
    with pytest.raises(FlowError):
        run_flow.derate_percent("create_clock -name clk -period 13.333 [get_ports clk]\n")
    with pytest.raises(FlowError):
        run_flow.derate_percent("set_timing_derate -early 0.9x\n")
    with pytest.raises(FlowError):
        run_flow.derate_percent("set_timing_derate -early -sideways 0.95\n")


# power
def test_power_groups():
    groups = run_flow.power_groups(text("power.rpt"))
    assert groups["Total"] == pytest.approx(9.005e-4)
    assert groups["Sequential"] == pytest.approx(4.001e-4)
    assert groups["Combinational"] == pytest.approx(2.004e-4)
    assert groups["Clock"] == pytest.approx(3.0e-4)


def test_power_missing_group_or_garbled_value_fails():
    report = text("power.rpt")
    with pytest.raises(FlowError):
        run_flow.power_groups("\n".join(line for line in report.splitlines() if not line.startswith("Clock")))
    with pytest.raises(FlowError):
        run_flow.power_groups(report.replace("3.000000e-04  33.3%", "3.0O0000e-04  33.3%"))


def test_annotation_share():
    assert run_flow.annotated_share(text("annotation.rpt")) == pytest.approx(100 * 12000 / 12369)


def test_annotation_without_vcd_pins_fails():
    with pytest.raises(FlowError):
        run_flow.annotated_share("vcd             0\nunannotated 12369\n")
    with pytest.raises(FlowError):
        run_flow.annotated_share("Annotated 12369 pin activities.\n")


# reset test
def test_unknown_outputs_takes_the_final_count():
    log = "rtl: unknown output bits = 0\nnetlist_0: unknown output bits = 4\nunknown_outputs = 4\n"
    assert run_flow.unknown_outputs(log) == 4


def test_unknown_outputs_missing_fails():
    with pytest.raises(FlowError):
        run_flow.unknown_outputs("netlist_0: Icarus could not compile the reset test\nreset test failed to run\n")
