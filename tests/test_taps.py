"""Tests of the taps bench's figures, its code search and the replica deck's pin sets."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import replica  # noqa: E402
import taps  # noqa: E402
from replica import ReplicaError  # noqa: E402

PS = 1e-12
PERIOD = replica.PERIOD
MEAN = PERIOD / 8


def spacings_with(errors):
    """Eight spacings whose errors against their own mean are the given fractions (they must sum to zero)."""
    assert abs(sum(errors)) < 1e-12
    return [MEAN * (1 + error) for error in errors]


def line_rows(spacings, edges=3, start=1e-9):
    """Tap0..tap8 rise times of a line with the given spacings, one row an edge, one period apart."""
    offsets = np.concatenate([[0.0], np.cumsum(spacings)])
    return np.array([start + edge * PERIOD + offsets for edge in range(edges)])


# spacing error

@pytest.mark.parametrize("long_bin", [0, 7])
def test_one_bin_ten_percent_long_reads_ten(long_bin):
    errors = [-0.1 / 7] * 8
    errors[long_bin] = 0.1
    found = taps.spacing_errors(spacings_with(errors))
    assert taps.worst_error(found) == pytest.approx(10, abs=1e-9)
    assert found[long_bin] == pytest.approx(10, abs=1e-9)
    assert found[7 - long_bin] == pytest.approx(-10 / 7, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_worst_bin_wins_in_either_order(order):
    long_bin, short_bin = order
    errors = [0.0] * 8
    errors[long_bin], errors[short_bin] = 0.06, -0.06
    errors[3], errors[4] = 0.01, -0.01
    found = taps.spacing_errors(spacings_with(errors))
    assert found[long_bin] == pytest.approx(6, abs=1e-9)
    assert found[short_bin] == pytest.approx(-6, abs=1e-9)
    assert taps.worst_error(found) == pytest.approx(6, abs=1e-9)


def test_short_bin_reads_negative():
    errors = [0.08 / 7] * 8
    errors[2] = -0.08
    found = taps.spacing_errors(spacings_with(errors))
    assert found[2] == pytest.approx(-8, abs=1e-9)
    assert taps.worst_error(found) == pytest.approx(8, abs=1e-9)


@pytest.mark.parametrize("spacings", [[MEAN] * 7, [MEAN] * 7 + [math.nan], [MEAN] * 7 + [-MEAN], [MEAN] * 9])
def test_garbled_spacings_fail(spacings):
    with pytest.raises(ReplicaError):
        taps.spacing_errors(spacings)


def test_spacings_are_averaged_over_edges():
    first = spacings_with([0.04, -0.04, 0, 0, 0, 0, 0, 0])
    second = spacings_with([0.0, 0.0, 0, 0, 0, 0, 0.02, -0.02])
    rows = np.vstack([line_rows(first, 1), line_rows(second, 1, 1e-9 + PERIOD)])
    found = taps.spacing_errors(taps.spacings_of(rows))
    assert found == pytest.approx([2, -2, 0, 0, 0, 0, 1, -1], abs=1e-9)


# edges through the line

def tap_rises(rows):
    return [rows[:, tap] for tap in range(9)]


def test_edges_are_followed_tap_by_tap():
    spacings = spacings_with([0.05, -0.05, 0, 0, 0, 0, 0, 0])
    rows = line_rows(spacings)
    followed = replica.followed_edges(rows[:, 0], tap_rises(rows))
    assert followed == pytest.approx(rows)
    assert replica.line_delay(replica.check_rows(followed, PERIOD)) == pytest.approx(PERIOD)


def test_swapped_taps_fail():
    rows = line_rows(spacings_with([0.0] * 8), edges=4)
    rises = tap_rises(rows)
    rises[3], rises[4] = rises[4], rises[3]
    followed = replica.followed_edges(rows[:, 0], rises)
    with pytest.raises(ReplicaError, match="far from T/8"):
        replica.check_rows(followed, PERIOD)


def test_falling_edges_in_place_of_rising_fail():
    rows = line_rows(spacings_with([0.0] * 8), edges=4)
    rises = tap_rises(rows)
    rises[8] = rises[8] - PERIOD / 2
    followed = replica.followed_edges(rows[:, 0], rises)
    with pytest.raises(ReplicaError, match="far from T/8"):
        replica.check_rows(followed, PERIOD)


def test_missing_tap_fails():
    rows = line_rows(spacings_with([0.0] * 8))
    with pytest.raises(ReplicaError, match="nine taps"):
        replica.followed_edges(rows[:, 0], tap_rises(rows)[:8])


def test_edge_that_never_arrives_gives_no_row():
    rows = line_rows(spacings_with([0.0] * 8))
    rises = tap_rises(rows)
    rises[6] = np.array([])
    followed = replica.followed_edges(rows[:, 0], rises)
    assert followed.shape == (0, 9)
    with pytest.raises(ReplicaError, match="no edge passed"):
        replica.check_rows(followed, PERIOD)


def test_unordered_row_fails():
    rows = line_rows(spacings_with([0.0] * 8), edges=1)
    rows[0, 5] = rows[0, 4] - PS
    with pytest.raises(ReplicaError, match="before the tap ahead"):
        replica.check_rows(rows)


def test_not_a_number_fails():
    rows = line_rows(spacings_with([0.0] * 8), edges=1)
    rows[0, 2] = math.nan
    with pytest.raises(ReplicaError, match="not a number"):
        replica.check_rows(rows)


# code search

def fake_line(d0=1.2e-9, steps=(5e-12, 4e-12, 3e-12, 2e-12), band_step=0.9e-9, bend=0.0):
    """Line delay against (band, r): a straight line a band, or bent upwards by `bend` per r squared."""
    def delay(band, r):
        return d0 + band * band_step + r * steps[band] + bend * r * r
    return delay


def nearest(delay, band, period=PERIOD):
    return min(range(505), key=lambda r: abs(delay(band, r) - period))


def test_search_finds_nearest_word_in_band_zero():
    delay = fake_line()
    band, r, measured = replica.find_codes(delay)
    assert band == 0
    assert r == nearest(delay, 0) == 260
    assert len(measured) <= 5


def test_search_finds_nearest_word_on_a_bent_line():
    delay = fake_line(bend=2e-15)
    band, r, measured = replica.find_codes(delay)
    assert band == 0
    assert r == nearest(delay, 0)
    assert len(measured) <= 7


def test_search_takes_the_lowest_band_that_reaches_the_period():
    # band 0 tops out at 1.2 + 488 * 1 ps = 1.69 ns, band 1 at 2.1 + 488 * 1 ps
    delay = fake_line(steps=(1e-12, 1e-12, 1e-12, 1e-12))
    band, r, _ = replica.find_codes(delay)
    assert band == 1
    assert r == nearest(delay, 1) == 400


def test_search_fails_when_no_band_reaches_the_period():
    with pytest.raises(ReplicaError, match="no band reaches"):
        replica.find_codes(fake_line(steps=(0.1e-12,) * 4, band_step=0.1e-9))


def test_search_fails_on_a_band_gap():
    # band 0 ends at 2.18 ns, band 1 starts at 2.6 ns
    delay = fake_line(steps=(2e-12, 5e-12, 5e-12, 5e-12), band_step=1.4e-9)
    with pytest.raises(ReplicaError, match="band 1 starts"):
        replica.find_codes(delay)


def test_search_fails_on_a_band_that_does_not_grow():
    # band 0's ceiling reaches the period, but its floor lies above the ceiling
    def delay(band, r):
        return {0: 2.6e-9, 488: 2.55e-9}.get(r, 2.55e-9) if band == 0 else 5e-9
    with pytest.raises(ReplicaError, match="starts at"):
        replica.find_codes(delay)


def test_search_halves_when_two_words_read_out_of_order():
    # a kicked bias makes r 236 read 120 ps short once, below the word before it
    line = fake_line(bend=2e-15)
    def delay(band, r):
        return line(band, r) - (120e-12 if r == 236 else 0.0)
    measured = []
    band, r, _ = replica.find_codes(delay, log=lambda *point: measured.append(point[1]))
    assert measured[:4] == [488, 0, 218, 236]
    assert (band, r) == (0, nearest(line, 0)) == (0, 237)


def test_search_settles_for_the_nearest_word_seen_after_its_points(monkeypatch):
    # on the bent line the first guess (218) lands 115 ps short, and two points are all it may take
    monkeypatch.setattr(replica, "SEARCH_POINTS", 2)
    measured = []
    band, r, delays = replica.find_codes(fake_line(bend=2e-15), log=lambda *point: measured.append(point[1]))
    assert measured == [488, 0, 218, 236]
    assert (band, r) == (0, 236)


@pytest.mark.parametrize("value", [math.nan, -1e-9, None])
def test_search_fails_on_a_garbled_measure(value):
    with pytest.raises(ReplicaError, match="not a positive number"):
        replica.find_codes(lambda band, r: value)


def test_word_step_from_the_nearest_word_a_coarse_step_away():
    # r 245 lies within a coarse step of 244 and reads 1 ps longer, which the step must not take
    delays = {(0, 488): 3.6e-9, (0, 0): 1.2e-9, (0, 230): 2.43e-9, (0, 243): 2.495e-9, (0, 244): 2.5e-9,
              (0, 245): 2.501e-9, (1, 243): 4e-9}
    assert taps.word_step(delays, 0, 244) == pytest.approx(5e-12)
    assert taps.word_step(delays, 0, 230) == pytest.approx(5e-12)
    with pytest.raises(ReplicaError, match="no word of band 1"):
        taps.word_step(delays, 1, 243)
    delays[(0, 230)] = 2.6e-9
    with pytest.raises(ReplicaError, match="does not grow"):
        taps.word_step(delays, 0, 244)


# codes and pins

def test_replica_word_spreads_over_the_elements():
    levels = replica.code_levels(1, 8 * 29 + 3)
    codes = [sum(levels[f"q{6 * element + bit}"] << bit for bit in range(6)) for element in range(8)]
    bands = [levels[f"qb{2 * element}"] + 2 * levels[f"qb{2 * element + 1}"] for element in range(8)]
    assert codes == [30, 29, 30, 29, 30, 29, 29, 29]
    assert bands == [1] * 8
    master = replica.master_levels(1, 8 * 29 + 3)
    assert sum(master[f"mc{bit}"] << bit for bit in range(6)) == 29
    assert (master["mb0"], master["mb1"]) == (1, 0)


@pytest.mark.parametrize("band, r", [(4, 0), (0, 505), (0, -1), (0, 3.0)])
def test_codes_out_of_range_fail(band, r):
    with pytest.raises(ReplicaError):
        replica.code_levels(band, r)


def test_pin_sets_with_retime_match_dabtap_top():
    top = (ROOT / "circuits" / "dabtap_top.spice").read_text().splitlines()
    expected = [line.split() for line in top if line.startswith("xpinr")]
    assert [line.split() for line in replica.pin_sets("vss", retime=True)] == expected


def test_pin_sets_without_retime_put_the_window_on_every_tap():
    lines = [line.split() for line in replica.pin_sets("0", retime=False)]
    assert [words[4] for words in lines] == [f"rt{tap}" for tap in range(9)]
    assert lines[0][1] == "0" and lines[8][3] == "0"


def test_mismatch_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerCAP.lib cap_wcs_mismatch\n")
    assert replica.has_mismatch(header)
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n")
    assert not replica.has_mismatch(header)
    header.write_text(".temp 27\n")
    with pytest.raises(ReplicaError, match="no model library"):
        replica.has_mismatch(header)


# inputs

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ReplicaError, match="no waveform file"):
        replica.read_rises(tmp_path / "edges.dat", replica.TAPS, 0.6)


def test_waveform_with_other_vectors_fails(tmp_path):
    path = tmp_path / "edges.dat"
    path.write_text(" time v(rt0) v(rt1)\n 0 0 0\n 1e-9 1.2 1.2\n")
    with pytest.raises(ReplicaError, match="expected"):
        replica.read_rises(path, replica.TAPS, 0.6)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ReplicaError, match="SIGNOFF_HEADER"):
        replica.environment()


def test_bias_nets_follow_the_cells():
    ports = replica.subckt_ports(replica.BIAS, "bias_gen")
    assert replica.bias_nets().split() == ports[:-2]
    with pytest.raises(ReplicaError, match="no .subckt"):
        replica.subckt_ports(replica.BIAS, "dly_elem")


def test_cpu_line_splits_running_totals_into_phases():
    line = replica.cpu_line({"parse": 1.5, "search": 34.3, "measure": 39.8})
    assert line == "ngspice cpu_s: parse 1.5, search 32.8, measure 5.5, total 39.8\n"
