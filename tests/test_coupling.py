"""Tests of the coupling bench's figures on synthetic edge lists."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import coupling  # noqa: E402
from coupling import CouplingError  # noqa: E402

PS = 1e-12
PERIOD = coupling.PERIOD
LOW = 47
BUFFER = 0.15e-9


def layout(windows=coupling.WINDOWS):
    bounds = np.concatenate([[0.0], coupling.change_times(windows), [coupling.change_times(windows)[-1] + coupling.UPDATE]])
    return bounds, coupling.master_codes(LOW, windows)


def line_edges(sources, delay, shift, spacing_scale=1.0):
    """tap0..tap8 instants of a line of the given delay, its last tap moved by shift(source)."""
    return {f"{tap}": sources + BUFFER + tap * delay / 8 * spacing_scale + shift * tap / 8 for tap in range(9)}


def synthetic(bounds, codes, move_rise=0.3 * PS, move_fall=0.0, drift=0.4 * PS, settle_tau=15e-9, kick=6 * PS,
              master_step=26 * PS, line_share=1.0):
    """Edge instants of both lines.

    The replica's last tap moves by move_* when the master is at LOW + 1, drifts linearly by drift over
    the run, and starts kick away from its final value with time constant settle_tau. line_share of the
    move is in the line (tap0 to tap8); the rest is ahead of tap0.
    """
    end = bounds[-1]
    sources_rise = PERIOD * 0.75 + PERIOD * np.arange(int(end / PERIOD) + 2)
    edges = {"refsrc": {}}
    for kind, move in (("rise", move_rise), ("fall", move_fall)):
        sources = sources_rise if kind == "rise" else sources_rise - PERIOD / 2
        sources = sources[sources > 0]
        index = np.clip(np.searchsorted(bounds, sources, side="right") - 1, 0, len(codes) - 1)
        high = np.array([codes[i] == LOW + 1 for i in index])
        shift = move * high + drift * sources / end + kick * np.exp(-sources / settle_tau)
        ahead = shift * (1 - line_share)
        replica_taps = line_edges(sources + ahead, PERIOD, shift * line_share)
        master_delay = PERIOD - 10 * PS + master_step * high
        master_taps = {f"{tap}": sources + BUFFER + tap * master_delay / 8 for tap in range(9)}
        edges["refsrc"][kind] = sources
        for tap in range(9):
            edges.setdefault(f"rt{tap}", {})[kind] = replica_taps[f"{tap}"]
            edges.setdefault(f"mt{tap}", {})[kind] = master_taps[f"{tap}"]
    return edges


# the move between master codes

def test_move_with_drift_removed_is_the_known_step():
    bounds, codes = layout()
    figures, worst = coupling.coupling_figures(synthetic(bounds, codes, move_rise=0.3 * PS), bounds, codes, LOW)
    assert worst == "rise"
    assert figures["rise"]["move"] == pytest.approx(0.3 * PS, abs=1e-3 * PS)
    assert figures["fall"]["move"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert figures["rise"]["master_step"] == pytest.approx(26 * PS, rel=1e-3)


def test_move_sign_follows_the_code_order():
    bounds, codes = layout()
    up = coupling.code_moves([1.0, 1.4, 1.0, 1.4, 1.0], [LOW, LOW + 1, LOW, LOW + 1, LOW], LOW + 1)
    down = coupling.code_moves([1.0, 1.4, 1.0, 1.4, 1.0], [LOW + 1, LOW, LOW + 1, LOW, LOW + 1], LOW + 1)
    assert up == pytest.approx([0.4, 0.4, 0.4])
    assert down == pytest.approx([-0.4, -0.4, -0.4])
    figures, _ = coupling.coupling_figures(synthetic(bounds, codes, move_rise=-0.2 * PS), bounds, codes, LOW)
    assert figures["rise"]["move"] == pytest.approx(-0.2 * PS, abs=1e-3 * PS)


def test_linear_drift_alone_gives_no_move():
    moves = coupling.code_moves([1.0, 2.0, 3.0, 4.0, 5.0], [LOW, LOW + 1, LOW, LOW + 1, LOW], LOW + 1)
    assert moves == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_worst_edge_is_picked_in_both_orders():
    bounds, codes = layout()
    one, worst_one = coupling.coupling_figures(synthetic(bounds, codes, 0.1 * PS, -0.25 * PS), bounds, codes, LOW)
    other, worst_other = coupling.coupling_figures(synthetic(bounds, codes, 0.25 * PS, -0.1 * PS), bounds, codes, LOW)
    assert worst_one == "fall" and one["fall"]["move"] == pytest.approx(-0.25 * PS, abs=1e-3 * PS)
    assert worst_other == "rise" and other["rise"]["move"] == pytest.approx(0.25 * PS, abs=1e-3 * PS)


def test_move_ahead_of_the_line_shows_at_the_last_tap_only():
    bounds, codes = layout()
    figures, _ = coupling.coupling_figures(synthetic(bounds, codes, 0.4 * PS, line_share=0.0), bounds, codes, LOW)
    assert figures["rise"]["move"] == pytest.approx(0.4 * PS, abs=1e-3 * PS)
    assert figures["rise"]["line_move"] == pytest.approx(0.0, abs=1e-3 * PS)


def test_window_not_between_two_of_the_other_code_fails():
    with pytest.raises(CouplingError, match="not between"):
        coupling.code_moves([1.0, 1.0, 1.0], [LOW, LOW, LOW + 1], LOW + 1)


# settling

def test_settle_time_of_an_exponential():
    instants = np.arange(0, 400e-9, PERIOD)
    values = 2.5e-9 + 6 * PS * np.exp(-instants / 20e-9)
    settled = coupling.settle_time(instants, values, 2.5e-9, 0.5 * PS, 400e-9, 100e-9)
    expected = 20e-9 * math.log(6 / 0.5)
    assert expected <= settled < expected + PERIOD


def test_settle_time_of_the_run_is_the_later_edge():
    bounds, codes = layout()
    figures, _ = coupling.coupling_figures(synthetic(bounds, codes, 0.0, 0.0, drift=0.0, kick=6 * PS, settle_tau=20e-9),
                                          bounds, codes, LOW)
    assert figures["rise"]["settled"] == pytest.approx(20e-9 * math.log(6 / 0.5), abs=1.5 * PERIOD)


def test_settling_not_seen_long_enough_fails():
    instants = np.arange(0, 400e-9, PERIOD)
    values = 2.5e-9 + 6 * PS * np.exp(-instants / 100e-9)
    with pytest.raises(CouplingError, match="stays within"):
        coupling.settle_time(instants, values, 2.5e-9, 0.5 * PS, 400e-9, 200e-9)


def test_move_is_read_over_the_last_six_of_fourteen_windows():
    bounds, codes = layout()
    assert len(codes) == 14
    start = bounds[len(codes) - coupling.MOVE_WINDOWS]
    assert start == pytest.approx(PERIOD / 4 + 25e-12 + coupling.LOGIC_DELAY + 8 * coupling.UPDATE)
    assert bounds[-1] - start >= coupling.STAY_MIN


def settling_at(instant, kick=6 * PS):
    """Time constant of a kick that falls to the settling band at instant."""
    return instant / math.log(kick / coupling.SETTLE_BAND)


def test_settling_just_before_the_move_windows_passes():
    bounds, codes = layout()
    start = bounds[len(codes) - coupling.MOVE_WINDOWS]
    edges = synthetic(bounds, codes, move_rise=0.3 * PS, drift=0.0, settle_tau=settling_at(start - 12e-9))
    figures, _ = coupling.coupling_figures(edges, bounds, codes, LOW)
    assert start - 16e-9 < figures["rise"]["settled"] < start
    assert figures["rise"]["move"] == pytest.approx(0.3 * PS, abs=0.05 * PS)


def test_settling_just_after_the_move_windows_begin_fails():
    bounds, codes = layout()
    start = bounds[len(codes) - coupling.MOVE_WINDOWS]
    edges = synthetic(bounds, codes, drift=0.0, settle_tau=settling_at(start + 12e-9))
    with pytest.raises(CouplingError, match="after the move's windows"):
        coupling.coupling_figures(edges, bounds, codes, LOW)


def test_edges_after_the_last_window_count_nowhere():
    bounds, codes = layout()
    edges = synthetic(bounds, codes, move_rise=0.3 * PS)
    figures, _ = coupling.coupling_figures(edges, bounds, codes, LOW)
    for kind in coupling.EDGES:
        late = edges["refsrc"][kind] >= bounds[-1]
        assert late.any()
        edges["rt8"][kind] = edges["rt8"][kind] + 40 * PS * late
    moved, _ = coupling.coupling_figures(edges, bounds, codes, LOW)
    for kind in coupling.EDGES:
        assert moved[kind]["final"] == pytest.approx(figures[kind]["final"], abs=1e-3 * PS)
        assert moved[kind]["settled"] == pytest.approx(figures[kind]["settled"])


def test_replica_still_moving_when_the_move_is_read_fails():
    bounds, codes = layout()
    with pytest.raises(CouplingError, match="settles|stays within"):
        coupling.coupling_figures(synthetic(bounds, codes, kick=40 * PS, settle_tau=60e-9), bounds, codes, LOW)


# broken runs

@pytest.mark.parametrize("last, message", [(-3, "holds 0 edges"), (-6, "stopped early")])
def test_run_that_stops_early_fails(last, message):
    bounds, codes = layout()
    edges = synthetic(bounds, codes)
    cut = bounds[last]
    for node in edges:
        for kind in edges[node]:
            edges[node][kind] = edges[node][kind][edges[node][kind] < cut]
    with pytest.raises(CouplingError, match=message):
        coupling.coupling_figures(edges, bounds, codes, LOW)


def test_missing_tap_fails():
    bounds, codes = layout()
    edges = synthetic(bounds, codes)
    del edges["rt5"]
    with pytest.raises(CouplingError, match="rt5"):
        coupling.coupling_figures(edges, bounds, codes, LOW)


def test_no_reference_edges_fail():
    bounds, codes = layout()
    edges = synthetic(bounds, codes)
    edges["refsrc"]["rise"] = np.array([])
    with pytest.raises(CouplingError, match="no reference edge"):
        coupling.coupling_figures(edges, bounds, codes, LOW)


def test_too_few_windows_fail():
    bounds, codes = layout(windows=coupling.MOVE_WINDOWS)
    with pytest.raises(CouplingError, match="too few"):
        coupling.coupling_figures(synthetic(bounds, codes), bounds, codes, LOW)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "coupling.dat"
    path.write_text("time v(refsrc)\n0 0\n1e-9 garbage\n")
    with pytest.raises(CouplingError):
        coupling.read_edges(path, 1.2, ["v(refsrc)"])
    with pytest.raises(CouplingError):
        coupling.read_edges(tmp_path / "absent.dat", 1.2, ["v(refsrc)"])


# codes

def test_stale_codes_fail():
    rise = {"master_low": 2.49e-9, "master_high": 2.52e-9, "replica_line": 2.5e-9}
    coupling.check_codes({"rise": rise})
    with pytest.raises(CouplingError, match="bracket"):
        coupling.check_codes({"rise": {**rise, "master_low": 2.505e-9}})
    with pytest.raises(CouplingError, match="outside"):
        coupling.check_codes({"rise": {**rise, "replica_line": 2.521e-9}})
    with pytest.raises(CouplingError, match="outside"):
        coupling.check_codes({"rise": {**rise, "replica_line": 2.489e-9}})


def test_master_steps_every_update_from_the_lower_code():
    codes = coupling.master_codes(LOW, 6)
    assert codes == [LOW, LOW + 1, LOW, LOW + 1, LOW, LOW + 1]
    changes = coupling.change_times(6)
    assert np.diff(changes) == pytest.approx(np.full(4, 8 * PERIOD))


def test_unknown_corner_fails():
    with pytest.raises(CouplingError, match="no codes"):
        coupling.corner_codes("nokit_corner")


def test_deck_keeps_the_whole_master_line_and_solves_with_klu():
    text, _ = coupling.deck_text("header.spice", "cells.spice", 1.2, 1, 142, 17, 300e-9)
    assert "\n.option method=trap klu\n" in text
    assert "\nnoise " not in text and "\n.noise" not in text
    assert any(line.startswith("xmaster ") for line in text.splitlines())
    assert "xmaster1 " not in text
