"""Tests of the ripple bench's figures and its stimulus."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import replica  # noqa: E402
import ripple  # noqa: E402
from replica import ReplicaError  # noqa: E402

PS = 1e-12
PERIOD = replica.PERIOD
WINDOW = ripple.WINDOW


def edges(amplitude, start=500e-9, base=2.9e-9, spacing=PERIOD / 8, buffer=0.2e-9, cycles=41):
    """Source rises and tap rises of a line whose last tap moves by amplitude * sin(2 pi f t)."""
    sources = start + PERIOD * np.arange(cycles)
    shift = amplitude * np.sin(2 * np.pi * ripple.RIPPLE_HZ * (sources - start))
    taps = [sources + buffer + tap * spacing * (base / PERIOD) + shift * tap / 8 for tap in range(9)]
    return sources, taps


# last tap against the reference

def test_sine_gives_its_peak_to_peak():
    # 40 edges a ripple period put samples on both crests of the sine
    sources, taps = edges(7 * PS)
    delays = ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + WINDOW)
    assert delays.size == 40
    assert ripple.peak_to_peak(delays) == pytest.approx(14 * PS, rel=1e-6)


def test_quiet_line_gives_zero():
    sources, taps = edges(0.0)
    delays = ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + WINDOW)
    assert ripple.peak_to_peak(delays) == pytest.approx(0, abs=1e-18)
    assert np.mean(delays) == pytest.approx(0.2e-9 + 2.9e-9)


def test_edge_is_paired_with_its_own_reference_edge():
    # a line longer than a period must not pair tap8 with the following reference edge
    sources, taps = edges(0.0, base=1.3 * PERIOD)
    delays = ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + 10 * PERIOD)
    assert delays == pytest.approx(np.full(10, 0.2e-9 + 1.3 * PERIOD))


def test_window_with_missing_edges_fails():
    sources, taps = edges(0.0, cycles=30)
    with pytest.raises(ReplicaError, match="expected 40"):
        ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + WINDOW)


def test_swapped_edge_fails():
    sources, taps = edges(0.0)
    taps[2], taps[3] = taps[3], taps[2]
    with pytest.raises(ReplicaError, match="far from T/8"):
        ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + WINDOW)


def test_tap0_long_after_the_reference_fails():
    sources, taps = edges(0.0, buffer=0.7 * PERIOD)
    with pytest.raises(ReplicaError, match="no tap0 edge within"):
        ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + WINDOW)


def test_lost_edge_fails():
    sources, taps = edges(0.0)
    taps[8] = taps[8][:5]
    with pytest.raises(ReplicaError, match="never reached tap8"):
        ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + WINDOW)


@pytest.mark.parametrize("garble", ["nan", "empty", "eight"])
def test_garbled_input_fails(garble):
    sources, taps = edges(0.0)
    if garble == "nan":
        sources = sources.copy()
        sources[3] = math.nan
    elif garble == "empty":
        sources = np.array([])
    else:
        taps = taps[:8]
    with pytest.raises(ReplicaError):
        ripple.last_tap_delays(sources, taps, 500e-9, 500e-9 + WINDOW)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], []])
def test_peak_to_peak_needs_two_numbers(values):
    with pytest.raises(ReplicaError):
        ripple.peak_to_peak(values)


# settling and held codes

def test_drift_reads_the_change_across_the_window():
    time = np.linspace(0, 100e-9, 10001)
    values = 0.5 + 1e-3 * time / 100e-9
    assert ripple.drift(time, values, 0, 100e-9) == pytest.approx(1e-3 * (1 - 4 * PERIOD / 100e-9), rel=1e-3)
    assert ripple.drift(time, values[::-1], 0, 100e-9) < 0


def test_drift_without_samples_fails():
    with pytest.raises(ReplicaError, match="too few samples"):
        ripple.drift(np.array([0.0, 1e-9]), np.array([0.5, 0.5]), 0, 100e-9)


def test_held_errors_name_the_wrong_nets():
    expected = {"q0": 1, "q1": 0, "qb0": 1}
    assert ripple.held_errors({"q0": 1.19, "q1": 0.01, "qb0": 1.2}, expected, 1.2) == []
    assert ripple.held_errors({"q0": 0.6, "q1": 1.2, "qb0": 1.2}, expected, 1.2) == ["q0", "q1"]
    with pytest.raises(ReplicaError, match="q1"):
        ripple.held_errors({"q0": 1.2, "qb0": 1.2}, expected, 1.2)
    with pytest.raises(ReplicaError, match="q0"):
        ripple.held_errors({"q0": math.nan, "q1": 0.0, "qb0": 1.2}, expected, 1.2)


# stimulus

def test_data_nets_of_the_held_codes():
    assert ripple.data_net("q17") == "d17"
    assert ripple.data_net("qb9") == "bd9"
    levels = ripple.code_source_levels(2, 8 * 40 + 1)
    # element 1 takes 41 (101001), element 2 takes 40 (101000)
    assert [levels[f"vs_d{bit}"] for bit in range(12)] == [1, 0, 0, 1, 0, 1, 0, 0, 0, 1, 0, 1]
    assert levels["vs_bd0"] == 0 and levels["vs_bd1"] == 1
    assert sum(levels[f"vmc{bit}"] << bit for bit in range(6)) == 40


def test_logic_edges_follow_falling_reference_edges():
    first = PERIOD / 4 + replica.EDGE / 2 + ripple.LOGIC_DELAY
    assert ripple.logic_edge(0.0) == pytest.approx(first)
    assert ripple.logic_edge(first) == pytest.approx(first + 8 * PERIOD)
    assert ripple.logic_edge(first + 1e-9) == pytest.approx(first + 8 * PERIOD)
    assert ripple.logic_edge(first + 8 * PERIOD + 1e-12) == pytest.approx(first + 16 * PERIOD)


def test_ripple_is_ten_millivolts_at_ten_megahertz_from_a_zero():
    command = ripple.ripple_on(1.14)
    values = [float(value) for value in re.search(r"= \[(.*)\]", command).group(1).split()]
    assert command.startswith("alter @vdd[sin]")
    assert values == pytest.approx([1.14, 5e-3, 10e6, 0, 0, 0])
    text = ripple.deck_text("header.spice", "cells.spice", 1.14)
    source = re.search(r"(?m)^vdd vdd 0 dc (\S+) sin\((\S+) (\S+) (\S+) 0 0 0\)$", text)
    assert source is not None
    assert float(source.group(1)) == float(source.group(2)) == 1.14
    assert float(source.group(3)) == 0
    assert float(source.group(4)) == pytest.approx(10e6)


def test_deck_opens_the_latches_at_the_first_point():
    text = ripple.deck_text("header.spice", "cells.spice", 1.2)
    assert re.search(r"(?m)^vs_rst_n src_rst_n 0 0$", text)
    assert re.search(r"(?m)^vs_upd src_upd 0 0$", text)
    levels = ripple.code_source_levels(*ripple.FIRST_POINT)
    for net in ("d0", "d5", "bd0", "bd1"):
        assert re.search(rf"(?m)^vs_{net} src_{net} 0 {1.2 * levels[f'vs_{net}']:g}$", text)
