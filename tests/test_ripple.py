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


def test_ripple_is_ten_millivolts_at_ten_megahertz_from_its_start():
    command = ripple.ripple_on(1.14, 287.95e-9)
    values = [float(value) for value in re.search(r"= \[(.*)\]", command).group(1).split()]
    assert command.startswith("alter @vdd[sin]")
    assert values == pytest.approx([1.14, 5e-3, 10e6, 287.95e-9, 0, 0], rel=1e-9)
    text = ripple.deck_text("header.spice", "cells.spice", 1.14)
    source = re.search(r"(?m)^vdd vdd 0 dc (\S+) sin\((\S+) (\S+) (\S+) 0 0 0\)$", text)
    assert source is not None
    assert float(source.group(1)) == float(source.group(2)) == 1.14
    assert float(source.group(3)) == 0
    assert float(source.group(4)) == pytest.approx(10e6)


def test_windows_put_the_quiet_edges_out_of_the_line_before_the_ripple():
    quiet, rippled = ripple.windows(300e-9)
    assert rippled == pytest.approx((300e-9, 400e-9))
    assert quiet[1] == pytest.approx(300e-9 - replica.LONGEST)
    assert quiet[1] - quiet[0] == pytest.approx(ripple.QUIET)
    assert ripple.SETTLED_FLOOR == pytest.approx(1.35e-12)


def test_deck_opens_the_latches_at_the_first_point():
    text = ripple.deck_text("header.spice", "cells.spice", 1.2)
    assert re.search(r"(?m)^vs_rst_n src_rst_n 0 0$", text)
    assert re.search(r"(?m)^vs_upd src_upd 0 0$", text)
    levels = ripple.code_source_levels(*ripple.FIRST_POINT)
    for net in ("d0", "d5", "bd0", "bd1"):
        assert re.search(rf"(?m)^vs_{net} src_{net} 0 {1.2 * levels[f'vs_{net}']:g}$", text)


# quiet window and the end of the run

def drifting(rate, start=100e-9, cycles=40):
    """Source and tap rises of a line whose last tap grows by `rate` seconds a second."""
    sources = start + PERIOD * np.arange(cycles)
    shift = rate * (sources - start)
    taps = [sources + 0.2e-9 + tap * PERIOD / 8 + shift * tap / 8 for tap in range(9)]
    return {"refsrc": sources, **{name: rises for name, rises in zip(replica.TAPS, taps)}}


def test_quiet_floor_reads_the_drift_across_its_window():
    rises = drifting(1e-12 / 10e-9)
    start = 100e-9 + 55e-9
    # 18 edges, 45 ns apart at the ends less one period
    assert ripple.quiet_floor(rises, 100e-9, start) == pytest.approx(4.25e-12, rel=1e-6)
    assert ripple.quiet_floor(drifting(-1e-12 / 10e-9), 100e-9, start) == pytest.approx(4.25e-12, rel=1e-6)


def test_quiet_floor_waits_for_a_window_after_the_load():
    rises = drifting(0.0)
    assert ripple.quiet_floor(rises, 100e-9, 100e-9 + 49e-9) is None
    assert ripple.quiet_floor(rises, 100e-9, 100e-9 + 50e-9) == pytest.approx(0, abs=1e-18)


def test_passed_needs_the_last_edge_at_tap8():
    rises = drifting(0.0)
    window = (100e-9, 100e-9 + 20 * PERIOD)
    assert ripple.passed(rises, window)
    cut = dict(rises)
    last = 100e-9 + 19 * PERIOD
    cut["rt8"] = rises["rt8"][rises["rt8"] < last + 0.2e-9 + PERIOD / 2]
    assert not ripple.passed(cut, window)
    with pytest.raises(ReplicaError, match="no reference edge"):
        ripple.passed(rises, (10e-9, 20e-9))


# code search

BANDS = ((2.0e-9, 1.4e-12), (1.7e-9, 3.1e-12), (1.9e-9, 4.0e-12), (2.2e-9, 5e-12))


def linear_line(bands=BANDS):
    """measure(band, r) for bands that rise by a fixed step a word, and the words it was asked for."""
    asked = []

    def measure(band, r):
        asked.append((band, r))
        return float(bands[band][0] + bands[band][1] * r)

    return measure, asked


def test_search_takes_the_sequencers_band_and_the_nearest_word():
    measure, asked = linear_line()
    band, r, _ = ripple.find_codes(measure)
    # band 0 ends at 2.68 ns and reaches the period at word 357.1
    assert (band, r) == (0, 357)
    assert len(asked) == 3


def test_search_moves_to_a_higher_band():
    measure, asked = linear_line(((1.6e-9, 1.4e-12),) + BANDS[1:])
    band, r, _ = ripple.find_codes(measure)
    # band 1 reaches the period at word 258.1
    assert (band, r) == (1, 258)
    assert asked[:3] == [(0, 488), (1, 488), (1, 16)]


@pytest.mark.parametrize("offset, nearest", [(0.3, 200), (0.7, 201), (-0.3, 200), (-0.7, 199)])
def test_search_steps_along_a_bowed_band_to_the_nearest_word(offset, nearest):
    # a bow of five steps at mid-band puts the first guess several words off
    step = 3e-12
    bow = 5 * step / 244 ** 2
    base = PERIOD - (200 + offset) * step - bow * 200 * (200 - 488)
    asked = []

    def measure(band, r):
        asked.append(r)
        return float(base + step * r + bow * r * (r - 488)) if band == 0 else float(base + 1e-9)

    band, r, _ = ripple.find_codes(measure)
    assert (band, r) == (0, nearest)
    assert abs(asked[2] - nearest) > 1
    assert len(asked) <= 5


@pytest.mark.parametrize("crossing, nearest", [(361.3, 361), (361.7, 362)])
def test_search_finds_the_nearest_word_where_the_local_step_is_half_the_band_mean(crossing, nearest):
    # as at ff near the top of band 1: 1.2 ps a word there, about 2 ps across the band
    local = 1.2e-12
    knee = PERIOD + local * (300 - crossing)

    def measure(band, r):
        if band != 0:
            return float(PERIOD + 1e-9)
        if r >= 300:
            return float(PERIOD + local * (r - crossing))
        return float(1.7e-9 + (knee - 1.7e-9) * r / 300)

    band, r, delays = ripple.find_codes(measure)
    assert (band, r) == (0, nearest)
    assert {(0, nearest - 1), (0, nearest + 1)} & set(delays)


def test_search_fails_when_no_band_reaches_the_period():
    with pytest.raises(ReplicaError, match="no band reaches"):
        ripple.find_codes(lambda band, r: 1.0e-9)


def test_search_fails_on_a_band_that_starts_above_the_period():
    with pytest.raises(ReplicaError, match="starts at"):
        ripple.find_codes(lambda band, r: 2.0e-9 if band == 0 else 2.6e-9)


def test_search_fails_on_a_garbled_delay():
    with pytest.raises(ReplicaError, match="not a positive number"):
        ripple.find_codes(lambda band, r: math.nan)


# deck

def test_deck_solves_with_klu():
    text = ripple.deck_text("header.spice", "cells.spice", 1.2)
    assert re.search(r"(?m)^\.option method=trap klu$", text)
    assert not re.search(r"(?mi)^\s*\.?noise\b", text)


def test_deck_puts_each_line_on_its_own_bias_pair_and_saves_all_four():
    text = ripple.deck_text("header.spice", "cells.spice", 1.2)
    nets = replica.bias_nets().split()
    assert len(nets) == 4
    assert re.search(rf"(?m)^xbias {' '.join(nets)} vdd 0 bias_gen$", text)
    master = re.search(r"(?m)^xmaster1 .*dly_elem$", text).group(0)
    replica_line = re.search(r"(?ms)^xreplica .*?dly_line$", text).group(0)
    assert master.split()[-5:-3] == nets[:2]
    assert not re.search(r"(?m)^xmaster ", text)
    assert text.index("xreplica ") < text.index("xretime ") < text.index("xmaster1 ")
    assert replica_line.split()[-5:-3] == nets[2:]
    saved = re.search(r"(?m)^\.save (.*)$", text).group(1).split()
    assert all(f"v({net})" in saved for net in nets)
    assert "v(rt8)" in saved and "v(refsrc)" in saved
