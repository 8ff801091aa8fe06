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


# end bins

def end_spacings(first, last, middle=(0.0,) * 6):
    """Spacings with bins 2 to 7 at MEAN times (1 + middle) and bins 1 and 8 off their mean by first and last."""
    inner = [MEAN * (1 + error) for error in middle]
    centre = sum(inner) / 6
    return [centre * (1 + first), *inner, centre * (1 + last)]


def test_end_bins_read_against_the_middle_bins():
    spacings = end_spacings(0.004, -0.002, (0.03, -0.01, 0.02, -0.02, 0.0, -0.02))
    assert taps.end_bin_error(spacings) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("first, last, expected", [
    (0.012, -0.03, -3.0), (-0.03, 0.012, -3.0), (0.03, -0.012, 3.0), (-0.012, 0.03, 3.0),
])
def test_the_end_further_off_wins_with_its_sign(first, last, expected):
    assert taps.end_bin_error(end_spacings(first, last)) == pytest.approx(expected, abs=1e-9)


def test_a_long_middle_bin_moves_the_reference_not_the_ends():
    # bin 4 is 6% long, so the middle's mean is 1% long and equal end bins read 1% short
    spacings = [MEAN] * 8
    spacings[3] = MEAN * 1.06
    assert taps.end_bin_error(spacings) == pytest.approx(-100 * (1 - 1 / 1.01), abs=1e-9)


@pytest.mark.parametrize("spacings", [[MEAN] * 7, [MEAN] * 7 + [math.nan], [MEAN] * 7 + [0.0], [MEAN] * 9, "eight"])
def test_garbled_end_bins_fail(spacings):
    with pytest.raises((ReplicaError, ValueError)):
        taps.end_bin_error(spacings)


def test_nominal_figures_take_the_bins_at_the_word_and_the_ends_on_one_code():
    at_word = spacings_with([0.0, 0.0, 0.02, 0.0, 0.0, 0.0, 0.0, -0.02])
    figures = taps.nominal_figures(at_word, end_spacings(-0.01, 0.005))
    assert figures["end_bin_error_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["bin3_error_pct"] == pytest.approx(2, abs=1e-9)
    assert figures["bin8_error_pct"] == pytest.approx(-2, abs=1e-9)
    assert sorted(figures) == sorted([f"bin{index}_error_pct" for index in range(1, 9)] + ["end_bin_error_pct"])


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


def instances(text):
    """{name: words} of the deck's subcircuit instances, continuation lines joined."""
    joined = text.replace("\n+", " ")
    return {line.split()[0]: line.split() for line in joined.splitlines() if line.startswith("x")}


def test_master_stub_is_the_line_input_end_on_the_master_pair():
    deck = instances("\n".join(replica.master_stub_lines()))
    master_pair = replica.line_bias("master").split()
    first, second = deck["xmaster1"], deck["xmaster2"]
    assert first[1:3] == ["m_in", "mn1"] and second[1:3] == ["mn1", "mn2"]
    for element in (first, second):
        assert element[-1] == "dly_elem"
        assert element[3:11] == [f"mc{bit}" for bit in range(6)] + ["mb0", "mb1"]
        assert element[11:13] == master_pair
    buffers = [deck[f"xmastertap{tap}"][1:3] for tap in range(3)]
    assert buffers == [["m_in", "mt0"], ["mn1", "mt1"], ["mn2", "mt2"]]
    assert deck["xpinm0"][1:5] == ["mt0"] * 4


def test_taps_deck_draws_the_replica_before_the_master_stub():
    text = taps.deck_text("header.spice", "cells.spice", 1.2)
    deck = instances(text)
    assert [name for name, words in deck.items() if words[-1] == "dly_line"] == ["xreplica"]
    names = list(deck)
    assert names.index("xbias") < names.index("xreplica") < names.index("xmaster1")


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


# seeded search

@pytest.mark.parametrize("seed", [(0, 380), (0, 200), (0, 0), (0, 488)])
@pytest.mark.parametrize("bend", [0.0, 2e-15])
def test_seeded_search_finds_the_nearest_word_from_any_seed(seed, bend):
    delay = fake_line(bend=bend)
    band, r, measured = replica.seeded_codes(delay, seed, 3.2e-12)
    assert (band, r) == (0, nearest(delay, 0))
    assert len(measured) <= 6


def test_seeded_search_measures_fewer_words_than_the_plain_one():
    delay = fake_line(bend=2e-15)
    seeded, plain = [], []
    replica.seeded_codes(delay, (0, 260), 3.2e-12, log=lambda *point: seeded.append(point[1]))
    replica.find_codes(delay, log=lambda *point: plain.append(point[1]))
    assert seeded == [260, 218, 237, 238]
    assert plain == [488, 0, 218, 236, 237, 238]


def test_seeded_search_checks_the_band_below_last():
    # band 0 tops out at 1.69 ns, so band 1 is the sequencer's
    delay = fake_line(steps=(1e-12,) * 4)
    measured = []
    band, r, _ = replica.seeded_codes(delay, (1, 380), 1e-12, log=lambda *point: measured.append(point[:2]))
    assert (band, r) == (1, nearest(delay, 1)) == (1, 400)
    assert measured[0] == replica.seeded_first((1, 380)) == (1, 380)
    assert measured[-1] == (0, 488)


@pytest.mark.parametrize("share, read", [(0.68, False), (0.96, False), (0.97, True)])
def test_seeded_search_skips_a_band_below_that_the_seed_puts_far_under_the_period(share, read):
    # the seed reads 2.48 ns, so band 0's top is put at 1.69, 2.38 and 2.41 ns against T less 100 ps
    delay = fake_line(steps=(1e-12,) * 4)
    band, r, measured = replica.seeded_codes(delay, (1, 380), 1e-12, below_share=share)
    assert (band, r) == (1, 400)
    assert ((0, 488) in measured) == read


@pytest.mark.parametrize("share", [0.0, 1.0, -0.5, math.nan])
def test_seeded_search_refuses_a_garbled_band_below_share(share):
    with pytest.raises(ReplicaError, match="share"):
        replica.seeded_codes(fake_line(steps=(1e-12,) * 4), (1, 380), 1e-12, below_share=share)


def test_seeded_search_still_falls_back_when_a_band_below_share_is_given():
    delay = fake_line(steps=(1e-12,) * 4)
    band, r, measured = replica.seeded_codes(delay, (0, 380), 3.2e-12, below_share=0.5)
    assert (band, r) == (1, 400)


def test_seeded_search_falls_back_when_the_band_below_reaches_the_period():
    delay = fake_line()
    band, r, measured = replica.seeded_codes(delay, (1, 100), 3.2e-12)
    assert (band, r) == (0, nearest(delay, 0)) == (0, 260)
    assert (0, 488) in measured


def test_seeded_search_falls_back_when_the_seed_band_ends_below_the_period():
    delay = fake_line(steps=(1e-12,) * 4)
    band, r, measured = replica.seeded_codes(delay, (0, 380), 3.2e-12)
    assert (band, r) == (1, 400)
    assert (0, 380) in measured and (0, 488) in measured


def test_seeded_search_halves_when_two_words_read_out_of_order():
    # r 237 reads 120 ps short, below r 218: the bracket 237..260 is halved, not followed by the secant
    line = fake_line(bend=2e-15)
    def delay(band, r):
        return line(band, r) - (120e-12 if r == 237 else 0.0)
    measured = []
    band, r, _ = replica.seeded_codes(delay, (0, 260), 3.2e-12, log=lambda *point: measured.append(point[1]))
    assert measured == [260, 218, 237, 248, 244, 238]
    assert (band, r) == (0, 238)


@pytest.mark.parametrize("seed, step", [((0, 489), 3e-12), ((2, 1), 3e-12), ((0, 300), 0.0), ((0, 300), math.nan)])
def test_seeded_search_refuses_a_bad_seed(seed, step):
    with pytest.raises(ReplicaError):
        replica.seeded_codes(fake_line(), seed, step)


@pytest.mark.parametrize("value", [math.nan, -1e-9, None])
def test_seeded_search_fails_on_a_garbled_measure(value):
    with pytest.raises(ReplicaError, match="not a positive number"):
        replica.seeded_codes(lambda band, r: value, (0, 300), 3e-12)


def test_each_edge_gives_its_own_errors():
    first = spacings_with([0.04, -0.04, 0, 0, 0, 0, 0, 0])
    second = spacings_with([0.0, 0.0, 0, 0, 0, 0, 0.02, -0.02])
    rows = np.vstack([line_rows(first, 1), line_rows(second, 1, 1e-9 + PERIOD)])
    found = taps.edge_errors(rows)
    assert found[0] == pytest.approx([4, -4, 0, 0, 0, 0, 0, 0], abs=1e-9)
    assert found[1] == pytest.approx([0, 0, 0, 0, 0, 0, 2, -2], abs=1e-9)


def test_seed_follows_the_corner():
    assert taps.seed_for("ss_1v14_125C") == taps.SEEDS["ss_1v14_125C"]
    assert taps.seed_for("nokit_corner")[:2] == taps.FIRST_POINT


class FakeProbe:
    """Stands in for replica.Probe: records code changes and hands out rows of a fixed line."""

    def __init__(self, point, spacings):
        self.point = point
        self.spacings = spacings
        self.sets = []

    def set(self, band, r):
        self.sets.append((band, r))
        self.point = (band, r)

    def rows(self, count):
        return line_rows(self.spacings, count, 20e-9)


def test_the_search_edge_at_the_chosen_word_serves_as_the_measurement():
    searched = line_rows(spacings_with([0.03, -0.03, 0, 0, 0, 0, 0, 0]), 1)
    probe = FakeProbe((0, 375), spacings_with([0.0] * 8))
    rows = taps.measured_rows(probe, {(0, 376): searched, (0, 375): searched}, 0, 376)
    assert probe.sets == []
    assert taps.spacing_errors(taps.spacings_of(rows))[0] == pytest.approx(3, abs=1e-9)


def test_a_word_without_its_own_edge_is_set_and_measured():
    probe = FakeProbe((0, 375), spacings_with([0.0, 0.0, 0.05, -0.05, 0, 0, 0, 0]))
    rows = taps.measured_rows(probe, {(0, 375): line_rows(spacings_with([0.0] * 8), 1)}, 0, 376)
    assert probe.sets == [(0, 376)]
    assert taps.spacing_errors(taps.spacings_of(rows))[2:4] == pytest.approx([5, -5], abs=1e-9)


def test_a_measured_edge_far_from_t_over_8_fails():
    probe = FakeProbe((0, 375), [PERIOD / 4] + [PERIOD * 0.75 / 7] * 7)
    with pytest.raises(ReplicaError, match="far from T/8"):
        taps.measured_rows(probe, {}, 0, 376)


def test_end_bins_are_read_at_the_word_with_one_code_on_every_element():
    probe = FakeProbe((0, 380), end_spacings(0.004, 0.0))
    word, rows = taps.whole_code_rows(probe, {(0, 380): line_rows(spacings_with([0.0] * 8), 1)}, 0, 380)
    assert (word, probe.sets) == (376, [(0, 376)])
    assert len(rows) == taps.END_EDGES
    assert taps.end_bin_error(taps.spacings_of(rows)) == pytest.approx(0.4, abs=1e-9)


def test_end_bins_reuse_the_edges_of_a_searched_whole_code_word():
    probe = FakeProbe((0, 381), spacings_with([0.0] * 8))
    kept = {(0, 376): line_rows(end_spacings(0.0, -0.003), taps.END_EDGES)}
    word, rows = taps.whole_code_rows(probe, kept, 0, 376)
    assert (word, probe.sets) == (376, [])
    assert taps.end_bin_error(taps.spacings_of(rows)) == pytest.approx(-0.3, abs=1e-9)


def test_end_bins_far_from_t_over_8_fail():
    probe = FakeProbe((0, 380), [PERIOD / 4] + [PERIOD * 0.75 / 7] * 7)
    with pytest.raises(ReplicaError, match="far from T/8"):
        taps.whole_code_rows(probe, {}, 0, 380)


# bias creep

def creeping(settled, first, ratio, spacing=5e-9, start=4e-9):
    """Three readings of a word whose delay closes on settled by ratio every spacing."""
    times = start + spacing * np.arange(3)
    return times, settled - (settled - first) * ratio ** np.arange(3)


def test_creep_of_a_decaying_line_extrapolates_to_its_settled_delay():
    times, delays = creeping(2510e-12, 2494e-12, 0.8)
    fit = taps.creep_fit(times, delays)
    assert fit[0] == pytest.approx(2510e-12, abs=1e-16)
    # 10.24 ps still to go at the last reading, 8.192 ps one spacing later
    assert taps.creep_at(fit, times[2]) == pytest.approx(10.24e-12, abs=1e-16)
    assert taps.creep_at(fit, times[2] + 5e-9) == pytest.approx(8.192e-12, abs=1e-16)


def test_a_shrinking_line_gets_a_negative_correction():
    times, delays = creeping(2490e-12, 2500e-12, 0.5)
    fit = taps.creep_fit(times, delays)
    assert taps.creep_at(fit, times[2]) == pytest.approx(-2.5e-12, abs=1e-16)


def test_a_settled_line_needs_no_correction():
    times = np.array([4e-9, 9e-9, 14e-9])
    fit = taps.creep_fit(times, [2500e-12, 2500.01e-12, 2500.02e-12])
    assert taps.creep_at(fit, 30e-9) == 0.0


@pytest.mark.parametrize("delays", [[2494e-12, 2497e-12, 2501e-12], [2494e-12, 2497e-12, 2496e-12]])
def test_a_line_that_does_not_settle_fails(delays):
    with pytest.raises(ReplicaError, match="does not settle"):
        taps.creep_fit([4e-9, 9e-9, 14e-9], delays)


@pytest.mark.parametrize("times, delays", [
    ([4e-9, 9e-9, 15e-9], [2494e-12, 2497e-12, 2499e-12]),
    ([4e-9, 9e-9], [2494e-12, 2497e-12]),
    ([4e-9, 9e-9, 14e-9], [2494e-12, math.nan, 2499e-12]),
    ([9e-9, 4e-9, -1e-9], [2494e-12, 2497e-12, 2499e-12]),
])
def test_garbled_creep_readings_fail(times, delays):
    with pytest.raises(ReplicaError):
        taps.creep_fit(times, delays)
