"""The logic bench's result parsing, summary and figure printing, and the reset test's own failure."""

import importlib.util
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.cosim import read_results  # noqa: E402
from model.lock_time import figure_lines  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tests" / "logic" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RESULTS = """<testsuites><testsuite name="all">
<testcase name="cold_start_400" classname="loop_cases"/>
<testcase name="refloss_400_to_600" classname="loop_cases"><failure message="no lock"/></testcase>
<testcase name="cal_fail_at_1p1_period" classname="loop_cases"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_results_are_read_per_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == [("cold_start_400", True), ("refloss_400_to_600", False),
                                  ("cal_fail_at_1p1_period", False)]


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(RuntimeError, match="no results file"):
        read_results(tmp_path / "results.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(RuntimeError, match="cannot be read"):
        read_results(garbled)


def test_summary_counts_and_last_line():
    run_logic = load_script("run_logic")
    lines, failures = run_logic.summary([("a", True), ("b", False), ("c", True)])
    assert failures == 1
    assert lines[-3:] == ["cases = 3", "failures = 1", "2 passed, 1 failed"]
    lines, failures = run_logic.summary([("b", False), ("a", True)])
    assert (failures, lines[-1]) == (1, "1 passed, 1 failed")


def test_figures_print_and_missing_figure_fails():
    lines = figure_lines({"lock_time_us": 2.2599, "settle_ns": 144.0, "replica_error_ps": -2.6})
    assert lines == ["lock_time_us = 2.260", "settle_time_ns = 144.0", "replica_error_ps = -2.60"]
    with pytest.raises(ValueError, match="lock_time_us"):
        figure_lines({"settle_ns": 144.0, "replica_error_ps": -2.6})
    with pytest.raises(ValueError, match="replica_error_ps"):
        figure_lines({"lock_time_us": 1.0, "settle_ns": 1.0})
    with pytest.raises(ValueError, match="lock_time_us"):
        figure_lines({"lock_time_us": None, "settle_ns": 1.0, "replica_error_ps": 0.0})


def test_reset_count_is_parsed():
    run_reset = load_script("run_reset")
    assert run_reset.parse_unknown("x\nunknown_outputs = 3\n") == 3
    assert run_reset.parse_unknown("unknown_outputs = 0\nunknown_outputs = 7\n") == 7
    assert run_reset.parse_unknown("nothing here") is None


STUB = """`timescale 1ns/1ps
module dabtap_ctrl (
    input logic clk, rst_n, pd_q, hc_q, mon_q, refloss,
    output logic [5:0] cm, output logic [1:0] bm, output logic [47:0] rd, output logic [15:0] rbd,
    output logic upd, lock, lol, rep_valid, cal_fail,
    input logic reg_we, input logic [3:0] reg_addr, input logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {cm, bm, rd, rbd, upd, lock, lol, rep_valid, reg_rdata} <= '0;
        else cm <= cm + 6'd1;
    // cal_fail is never reset, so it stays unknown
    always_ff @(posedge clk) if (pd_q && hc_q && mon_q && !rst_n) cal_fail <= 1'b1;
endmodule
"""


def test_reset_test_fails_on_an_unknown_output(tmp_path):
    run_reset = load_script("run_reset")
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB)
    assert run_reset.reset_test([stub], tmp_path, "stub") == 1
    assert run_reset.reset_test(sorted((ROOT / "rtl").glob("*.sv")), tmp_path, "rtl") == 0


def test_warm_preset_is_eight_codes_below_the_500_mhz_lock():
    from model import load_params
    from model.cosim import warm_parameters
    from model.params import params_from_dict

    synthetic = load_params(ROOT / "tests" / "cases" / "params_synthetic.json")
    assert warm_parameters(synthetic) == {"WARM_START": 1, "PRESET_BAND": 0, "PRESET_CODE": 32}

    # band 0 too short for 2 ns: the preset goes to band 1
    bands = [{"d0_s": d0 * 1e-9, "w_s": [w * 1e-12 for w in (5, 10, 20, 40, 80, 160)]}
             for d0 in (1.2, 1.8, 2.4, 3.0)]
    short = params_from_dict({"bands": bands, "element_lsb_s": 0.6e-12, "off_pd_s": 0.0,
                              "off_mon_s": 0.0, "noise_sigma_s": 0.0})
    assert warm_parameters(short) == {"WARM_START": 1, "PRESET_BAND": 1, "PRESET_CODE": 32}

    # no band reaches 2 ns at all
    for band in bands:
        band["d0_s"] = 0.5e-9
    with pytest.raises(RuntimeError, match="no band"):
        warm_parameters(params_from_dict({"bands": bands, "element_lsb_s": 0.6e-12, "off_pd_s": 0.0,
                                          "off_mon_s": 0.0, "noise_sigma_s": 0.0}))


def test_warm_preset_follows_the_offset():
    from model import load_params, lock_code
    from model.cosim import warm_parameters

    synthetic = load_params(ROOT / "tests" / "cases" / "params_synthetic.json")
    lock = lock_code(synthetic, 0, 2e-9)
    assert warm_parameters(synthetic, 6) == {"WARM_START": 1, "PRESET_BAND": 0, "PRESET_CODE": lock - 6}
    assert warm_parameters(synthetic, lock) == {"WARM_START": 1, "PRESET_BAND": 0, "PRESET_CODE": 0}
    for bad in (0, -6, 6.0, True):
        with pytest.raises(ValueError, match="offset"):
            warm_parameters(synthetic, bad)


class FakeRunner:
    """Stands in for cocotb's Icarus runner and reports every requested case as passed."""

    def __init__(self):
        self.builds = []
        self.tests = []

    def build(self, **settings):
        self.builds.append(settings)

    def test(self, testcase, build_dir, extra_env, **settings):
        self.tests.append((list(testcase), dict(extra_env)))
        cases = "".join(f'<testcase name="{name}" classname="loop_cases"/>' for name in testcase)
        path = Path(build_dir) / "results.xml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"<testsuites><testsuite>{cases}</testsuite></testsuites>")
        return path


def test_run_cases_passes_the_warm_offset(tmp_path, monkeypatch):
    import cocotb_tools.runner
    from model.cosim import run_cases

    runner = FakeRunner()
    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda simulator: runner)
    params = ROOT / "tests" / "cases" / "params_synthetic.json"
    results = run_cases(tmp_path, params, ("cold_start_400", "warm_start_500"), warm_offset=6)

    assert sorted(results) == [("cold_start_400", True), ("warm_start_500", True)]
    presets = [build["parameters"] for build in runner.builds]
    assert presets == [{}, {"WARM_START": 1, "PRESET_BAND": 0, "PRESET_CODE": 34}]
    assert all(env["DABTAP_WARM_OFFSET"] == "6" for _, env in runner.tests)

    runner.builds.clear()
    runner.tests.clear()
    run_cases(tmp_path, params, ("warm_start_500",))
    assert runner.builds[0]["parameters"]["PRESET_CODE"] == 32
    assert runner.tests[0][1]["DABTAP_WARM_OFFSET"] == "8"
