"""Tests of the spread bench's measurement and summary on synthetic edges and results."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spread  # noqa: E402
from spread import SpreadError  # noqa: E402

PS = 1e-12
PERIOD = 2e-9
CORNER = "ff_1v26_m40C"


def line_rises(prefix, delay, sources):
    return {f"{prefix}{tap}": sources + 0.1e-9 + tap * delay / 8 for tap in range(9)}


def rises_for(master_delay, replica_delay, cycles=8):
    sources = 0.75 * PERIOD + PERIOD * np.arange(cycles)
    return {**line_rises("mt", master_delay, sources), **line_rises("rt", replica_delay, sources)}


# one phase

def test_phase_delays_pair_edges_and_keep_the_sign():
    rises = rises_for(1990 * PS, 2000 * PS)
    master, replica_line = spread.phase_delays(rises, 0.0, 8 * PERIOD, 2, PERIOD)
    assert master.size == spread.MEASURE_EDGES
    assert np.allclose(master, 1990 * PS)
    assert np.allclose(replica_line, 2000 * PS)
    _, _, difference = spread.phase_figures(master, replica_line, PERIOD)
    assert difference == pytest.approx(10 * PS)

    rises = rises_for(2000 * PS, 1990 * PS)
    _, _, difference = spread.phase_figures(*spread.phase_delays(rises, 0.0, 8 * PERIOD, 2, PERIOD), PERIOD)
    assert difference == pytest.approx(-10 * PS)


def test_phase_delays_leave_out_edges_that_cross_the_phase_ends():
    sources = 0.75 * PERIOD + PERIOD * np.arange(8)
    rises = {**line_rises("mt", 1990 * PS, sources), **line_rises("rt", 2000 * PS, sources)}
    # the edges after 5 periods run 20 ps longer, and the phase ends before they reach tap8
    for tap in range(9):
        for prefix in ("mt", "rt"):
            rises[f"{prefix}{tap}"] = np.where(sources > 5 * PERIOD, rises[f"{prefix}{tap}"] + tap * 20 * PS / 8,
                                               rises[f"{prefix}{tap}"])
    master, replica_line = spread.phase_delays(rises, 0.0, 5.5 * PERIOD, 1, PERIOD)
    assert np.allclose(master, 1990 * PS) and np.allclose(replica_line, 2000 * PS)


def test_phase_delays_fail_with_too_few_edges_or_a_missing_tap():
    rises = rises_for(1990 * PS, 2000 * PS, cycles=3)
    with pytest.raises(SpreadError, match="needed"):
        spread.phase_delays(rises, 0.0, 4 * PERIOD, 2, PERIOD)
    rises = rises_for(1990 * PS, 2000 * PS)
    del rises["rt5"]
    with pytest.raises(SpreadError, match="rt5"):
        spread.phase_delays(rises, 0.0, 8 * PERIOD, 2, PERIOD)


def test_phase_figures_fail_on_an_unsettled_or_garbled_phase():
    master = np.full(3, 1990 * PS)
    with pytest.raises(SpreadError, match="moves"):
        spread.phase_figures(master, master + np.array([8, 9, 10.5]) * PS, PERIOD)
    with pytest.raises(SpreadError, match="length"):
        spread.phase_figures(master, master[:2], PERIOD)
    with pytest.raises(SpreadError, match="not a number"):
        spread.phase_figures(master, np.array([1, math.nan, 1]) * 2e-9, PERIOD)
    with pytest.raises(SpreadError, match="not near"):
        spread.phase_figures(master / 4, master / 4, PERIOD)


# cases

CASES = {"lock": (1, 17, PERIOD), "top": (0, 60, PERIOD)}


def test_case_figures_give_the_spread_and_the_replica_lsb():
    # the lines creep 4 ps from one phase to the next, which the reading at the code again takes out
    readings = {
        "lock": (1990 * PS, 2002 * PS, 12 * PS),
        "lock_above": (2012 * PS, 2024 * PS, 12 * PS),
        "lock_again": (1998 * PS, 2010 * PS, 12 * PS),
        "top": (1950 * PS, 1945 * PS, -5 * PS),
        "top_above": (1972 * PS, 1967.4 * PS, -4.6 * PS),
        "top_again": (1958 * PS, 1953 * PS, -5 * PS),
    }
    figures = spread.case_figures(readings, CASES)
    assert figures["spread_lock_ps"] == pytest.approx(12)
    assert figures["spread_top_ps"] == pytest.approx(-5)
    assert figures["lsb_lock_ps"] == pytest.approx(18 / 8)
    assert figures["lsb_top_ps"] == pytest.approx(18.4 / 8)
    assert figures["spread_top_above_ps"] == pytest.approx(-4.6)

    samples = {name: readings[name] for name in ("lock", "top")}
    figures = spread.case_figures(samples, CASES)
    assert "lsb_lock_ps" not in figures and figures["spread_top_ps"] == pytest.approx(-5)


def test_case_figures_fail_on_a_missing_case_a_falling_replica_or_a_far_period():
    readings = {"lock": (1990 * PS, 2002 * PS, 12 * PS)}
    with pytest.raises(SpreadError, match="top was not read"):
        spread.case_figures(readings, CASES)
    readings = {"lock": (1990 * PS, 2002 * PS, 12 * PS), "lock_above": (2008 * PS, 2000 * PS, -8 * PS),
                "lock_again": (1990 * PS, 2002 * PS, 12 * PS), "top": (1950 * PS, 1945 * PS, -5 * PS)}
    with pytest.raises(SpreadError, match="does not grow"):
        spread.case_figures(readings, CASES)
    del readings["lock_again"]
    with pytest.raises(SpreadError, match="both be read"):
        spread.case_figures(readings, CASES)
    with pytest.raises(SpreadError, match="from the"):
        spread.case_figures({"lock": (1600 * PS, 1600 * PS, 0.0), "top": (1950 * PS, 1945 * PS, -5 * PS)}, CASES)


def test_phases_and_code_sources_follow_the_cases():
    groups = spread.phases_for({"lock": (0, 40, 2e-9), "top": (0, 60, 2.45e-9)}, above=True)
    assert groups == {2e-9: [("lock", 0, 40), ("lock_above", 0, 41), ("lock_again", 0, 40)],
                      2.45e-9: [("top", 0, 60), ("top_above", 0, 61), ("top_again", 0, 60)]}
    assert spread.phases_for({"top": (0, 60, 2e-9)}, above=False) == {2e-9: [("top", 0, 60)]}
    with pytest.raises(SpreadError, match="no code above"):
        spread.phases_for({"top": (0, 63, 2e-9)}, above=False)

    bounds = spread.phase_bounds(PERIOD, 2)
    lines = spread.code_sources(1.2, [("lock", 1, 17), ("top", 0, 60)], bounds)
    by_net = {line.split()[0][1:]: line for line in lines}
    # q0 is bit 0 of element 1's code: 17 is odd, 60 even
    assert by_net["q0"].endswith(f"pwl(0 1.2 {bounds[1]:.6g} 1.2 {bounds[1] + spread.CODE_EDGE:.6g} 0)")
    # the master's code goes from 17 (010001) to 60 (111100): bit 2 rises and bit 4 stays
    assert by_net["mc2"].endswith("pwl(0 0 " + f"{bounds[1]:.6g} 0 {bounds[1] + spread.CODE_EDGE:.6g} 1.2)")
    assert by_net["mc4"].endswith("pwl(0 1.2)")
    levels = spread.code_levels(1, 17)
    assert all(levels[f"q{6 * element + bit}"] == (17 >> bit & 1) for element in range(8) for bit in range(6))


# summary

def test_statistics_pick_the_worst_in_either_order():
    mean, sigma, worst = spread.statistics([1.0, -3.0, 2.0])
    assert mean == pytest.approx(0.0) and sigma == pytest.approx(math.sqrt(7))
    assert worst == -3.0
    assert spread.statistics([3.0, -1.0, 2.5])[2] == 3.0
    with pytest.raises(SpreadError):
        spread.statistics([1.0])
    with pytest.raises(SpreadError):
        spread.statistics([1.0, math.nan])


def test_window_figures_known_answers():
    window = spread.WINDOW_LSB * 2.26
    alone = spread.window_figures(0.0, 0.0, 2.26 * PS)
    assert alone["combined_sigma_ps"] == pytest.approx(3.7)
    assert alone["sigmas_centre"] == pytest.approx(window / 3.7)
    assert alone["sigmas_worst"] == pytest.approx((spread.WINDOW_LSB - 4) * 2.26 / 3.7)
    assert alone["needed_lsb"] == 8 + 4
    spread_on = spread.window_figures(-5 * PS, 10 * PS, 2.26 * PS)
    combined = math.hypot(10, 3.7)
    assert spread_on["sigmas_centre"] == pytest.approx((window - 5) / combined)
    assert spread_on["needed_lsb"] == math.ceil((5 + 4.5 * combined) / 2.26) + 4
    assert spread.window_figures(5 * PS, 10 * PS, 2.26 * PS)["needed_lsb"] == spread_on["needed_lsb"]
    # a window of one sigma each side with a negligible placement spread leaves 31.7% outside; the
    # placement spread can only add to it, and a mean offset of the same size either way gives the same share
    lsb = 10 * PS / spread.WINDOW_LSB
    wide = spread.window_figures(0.0, math.sqrt((10 * PS) ** 2 - (3.7 * PS) ** 2), lsb)
    assert wide["combined_sigma_ps"] == pytest.approx(10)
    assert 0.317 < wide["outside_share"] < 0.33
    assert alone["outside_share"] < 1e-9
    lsb = 40 * PS / spread.WINDOW_LSB
    near = spread.window_figures(-5 * PS, 10 * PS, lsb)
    assert spread.window_figures(-20 * PS, 10 * PS, lsb)["outside_share"] == pytest.approx(
        spread.window_figures(20 * PS, 10 * PS, lsb)["outside_share"])
    assert spread.window_figures(20 * PS, 10 * PS, lsb)["outside_share"] > near["outside_share"] > 0
    with pytest.raises(SpreadError):
        spread.window_figures(0.0, 1 * PS, 0.0)


def write_result(folder, corner, seed, nominal, figures):
    path = Path(folder) / f"{corner}_{seed}" / "spread" / "spread.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": corner, "seed": seed, "nominal": nominal, "figures": figures}))
    return path


def results(tmp_path, count=3):
    nominal, samples = tmp_path / "nominal", tmp_path / "samples"
    write_result(nominal, CORNER, None, True, {"spread_lock_ps": 0.3, "spread_top_ps": 0.2, "lsb_lock_ps": 2.0,
                                               "lsb_top_ps": 2.5, "cpu_s": 60})
    for seed, (lock, top) in enumerate([(10.0, -5.0), (-10.0, 5.0), (3.0, 3.0)][:count], start=1):
        write_result(samples, CORNER, str(seed), False, {"spread_lock_ps": lock, "spread_top_ps": top, "cpu_s": 40})
    return nominal, samples


def test_summary_known_answer(tmp_path):
    nominal, samples = results(tmp_path)
    lines = spread.summary(nominal, samples, CORNER, 3)
    lock = next(line for line in lines if line.startswith("| lock"))
    cells = [cell.strip() for cell in lock.split("|")[1:-1]]
    sigma = np.std([10.0, -10.0, 3.0], ddof=1)
    assert cells[3] == "2.000" and cells[4] == "+1.00" and cells[5] == f"{sigma:.2f}" and cells[6] == "+10.00"
    assert cells[8] == f"{sigma / 2:.2f}"
    assert "CPU 120 s" in lines[0]


def test_summary_fails_on_a_garbled_or_missing_run(tmp_path):
    nominal, samples = results(tmp_path)
    with pytest.raises(SpreadError, match="3 samples .* 30 needed"):
        spread.summary(nominal, samples, CORNER, 30)
    with pytest.raises(SpreadError, match="no run without mismatch"):
        spread.summary(samples, samples, CORNER, 3)
    with pytest.raises(SpreadError, match="no cases"):
        spread.summary(nominal, samples, "ff_1v32_m40C", 3)
    (samples / f"{CORNER}_2" / "spread" / "spread.json").write_text("{\"corner\": ")
    with pytest.raises(SpreadError, match="cannot be read"):
        spread.summary(nominal, samples, CORNER, 3)


def test_summary_fails_on_a_repeated_seed_or_a_missing_figure(tmp_path):
    nominal, samples = results(tmp_path, count=2)
    write_result(samples / "again", CORNER, "1", False, {"spread_lock_ps": 1.0, "spread_top_ps": 1.0})
    with pytest.raises(SpreadError, match="2 seeds"):
        spread.summary(nominal, samples, CORNER, 3)
    nominal, samples = results(tmp_path / "other")
    path = next(nominal.glob("**/spread.json"))
    path.write_text(json.dumps({"corner": CORNER, "seed": None, "nominal": True, "figures": {"spread_lock_ps": 0.3}}))
    with pytest.raises(SpreadError, match="missing"):
        spread.summary(nominal, samples, CORNER, 3)
