"""Known answers for the line fit: the codes it measures, the crossing it finds and the replica error."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import linechar  # noqa: E402
import linefit  # noqa: E402
from linechar import LineBenchError  # noqa: E402
from linefit import LineFitError  # noqa: E402
from model.loop import UnsweptBand  # noqa: E402
from model import lock_band, lock_code, master_delay  # noqa: E402
from model.params import params_from_dict  # noqa: E402

PS = 1e-12
NS = 1e-9
LSB = 20 * PS
D0 = (1.2 * NS, 1.88 * NS, 2.56 * NS, 3.24 * NS)
OFFSETS = {"off_pd_s": 3 * PS, "off_mon_s": 1 * PS}


def line(bump):
    """A straight line with a bump between codes 32 and 63, where only the band ends are measured at first."""
    def delay(band, code):
        extra = bump * math.sin(math.pi * (code - 32) / 31) if code > 32 else 0.0
        return D0[band] + LSB * code + extra
    return delay


class FakeLine:
    def __init__(self, delay):
        self.delay = delay
        self.calls = []
        self.periods = []
        self.steps = []
        self.first_edges = []

    def __call__(self, header, netlist, workdir, vdd, points, period=10 * NS, longest=9 * NS, name="line",
                 max_step=linechar.MAX_STEP, first_edge=linechar.FIRST_EDGE):
        points = [tuple(point) for point in points]
        self.calls.append(points)
        self.periods.append(period)
        self.steps.append(max_step)
        self.first_edges.append(first_edge)
        assert all(self.delay(*point) < longest for point in points), "stop too early for the longest point"
        return {point: self.delay(*point) for point in points}

    def windows(self):
        """Points of the window runs, per period in MHz."""
        found = {}
        for points, period in zip(self.calls[5:], self.periods[5:]):
            found.setdefault(round(1e-6 / period), []).extend(points)
        return found


def crossing(delay, band, period, offset=OFFSETS["off_pd_s"]):
    return next(code for code in range(64) if delay(band, code) >= period - offset)


@pytest.fixture
def fake(monkeypatch):
    def install(delay):
        fake_line = FakeLine(delay)
        monkeypatch.setattr(linefit.linechar, "line_delays", fake_line)
        return fake_line
    return install


def fit():
    return linefit.fit_line("header.spice", "cells.spice", "work", 1.2, "tt_1v20_27C", OFFSETS)


# choice of codes
def test_bits_first_then_one_window_around_each_lock(fake):
    delay = line(60 * PS)
    fake_line = fake(delay)
    table = fit()

    assert fake_line.calls[0] == [(b, 63) for b in range(4)] and fake_line.periods[0] == 10 * NS
    # 400 MHz locks in band 1, so bands 2 and 3 are read for the element LSB alone
    for band in range(4):
        codes = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63) if band < 2 else (0, 1)
        assert fake_line.calls[1 + band] == [(band, c) for c in codes]
        # each band's deck is sized from its own top code, so a lower band runs a shorter deck
        assert 2 * delay(band, 63) < fake_line.periods[1 + band] < 2.3 * delay(band, 63) + 0.5 * NS
    windows = fake_line.windows()
    assert len(fake_line.calls) == 8 and sorted(windows) == [400, 500, 600]
    assert set(windows[500]) == {(0, code) for code in range(38, 43)}
    assert set(windows[600]) == {(0, code) for code in range(22, 27)}
    # band 1's code 32 is measured again at 400 MHz
    assert set(windows[400]) == {(1, code) for code in range(29, 34)}

    # 400 MHz is past band 0's top (2.46 ns), so its lock is in band 1
    params = params_from_dict(table)
    assert lock_band(params, 2.5 * NS) == (1, crossing(delay, 1, 2.5 * NS)) == (1, 31)
    # the bump moves the 500 MHz crossing one code below the straight line's
    assert lock_band(params, 2 * NS) == (0, crossing(delay, 0, 2 * NS)) == (0, 39)
    assert lock_band(params, 1 / 600e6) == (0, crossing(delay, 0, 1 / 600e6))


def test_only_the_tops_run_at_the_coarse_step(fake):
    fake_line = fake(line(60 * PS))
    fit()
    assert fake_line.steps[0] == linefit.TOPS_STEP > linechar.MAX_STEP
    assert fake_line.steps[1:] == [linechar.MAX_STEP] * (len(fake_line.calls) - 1)


def test_tops_read_long_only_lengthen_the_bit_decks(fake, monkeypatch):
    # the model's points come from the fine decks alone, whatever the coarse tops read
    plain = fake(line(60 * PS))
    table = fit()
    sizes = plain.periods[1:5]
    first = len(plain.calls)

    def coarse(header, netlist, workdir, vdd, points, period=10 * NS, longest=9 * NS, name="line", max_step=8 * PS,
               first_edge=linechar.FIRST_EDGE):
        found = FakeLine.__call__(plain, header, netlist, workdir, vdd, points, period, longest, name, max_step,
                                  first_edge)
        return {point: value + (8 * PS if max_step > 8 * PS else 0.0) for point, value in found.items()}
    monkeypatch.setattr(linefit.linechar, "line_delays", coarse)
    moved = fit()
    assert moved["measured"] == table["measured"]
    for before, after in zip(sizes, plain.periods[first + 1:first + 5]):
        assert after - before == pytest.approx(2 * 1.1 * 8 * PS)


def test_crossing_below_the_window_is_measured_again(fake):
    delay = line(-100 * PS)
    fake_line = fake(delay)
    table = fit()

    true_code = crossing(delay, 0, 2 * NS)
    assert true_code == 45
    assert len(fake_line.calls) == 9 and fake_line.periods[-1] == 2 * NS
    assert max(code for band, code in fake_line.calls[6]) == 42
    assert {(0, true_code - 1), (0, true_code)} <= set(fake_line.calls[8])
    assert lock_band(params_from_dict(table), 2 * NS) == (0, true_code)
    assert linefit.line_crossing(table, 0, 2 * NS - OFFSETS["off_pd_s"]) == true_code


def test_window_codes_replace_the_bit_runs(fake, monkeypatch):
    straight = line(0.0)
    fake_line = fake(straight)

    # a short low pulse makes the line 4 ps faster, so band 1's code 32 must come from the 400 MHz run
    def measured(header, netlist, workdir, vdd, points, period=10 * NS, longest=9 * NS, name="line", max_step=8 * PS,
                 first_edge=linechar.FIRST_EDGE):
        found = FakeLine.__call__(fake_line, header, netlist, workdir, vdd, points, period, longest, name, max_step,
                                  first_edge)
        return {point: value - (4 * PS if period < 5 * NS else 0.0) for point, value in found.items()}
    monkeypatch.setattr(linefit.linechar, "line_delays", measured)

    table = fit()
    entries = {(band, code): value for band, code, value in table["measured"]}
    assert entries[(1, 32)] == pytest.approx(straight(1, 32) - 4 * PS)
    assert entries[(1, 16)] == pytest.approx(straight(1, 16))
    assert table["bands"][1]["w_s"][5] == pytest.approx(32 * LSB)
    assert master_delay(params_from_dict(table), 1, 32) == pytest.approx(straight(1, 32) - 4 * PS)


def test_a_lock_above_the_ceiling_is_checked_at_the_ceiling(fake):
    # band 0 crosses 2.497 ns at code 62, where the sweep has already left for band 1
    fake_line = fake(lambda band, code: (1.26 * NS if band == 0 else D0[band]) + LSB * code)
    table = fit()
    assert (0, 61) in fake_line.windows()[400]
    assert lock_band(params_from_dict(table), 2.5 * NS)[0] == 1


def test_crossing_outside_two_windows_fails(fake):
    fake(line(-190 * PS))
    with pytest.raises(LineFitError, match="500 MHz.*after two windows"):
        fit()


def test_lock_uses_the_phase_detector_offset(fake):
    delay = line(0.0)
    fake(delay)
    table = fit()
    # band 0 code 40 is exactly 2 ns; 3 ps of offset lets code 40 lock, 25 ps moves the lock to code 39
    assert lock_code(params_from_dict(table), 0, 2 * NS) == 40
    table["off_pd_s"] = 25 * PS
    assert lock_code(params_from_dict(table), 0, 2 * NS) == 39


def test_fit_carries_offsets_source_and_measured_points(fake):
    fake(line(60 * PS))
    table = fit()
    assert table["off_pd_s"] == OFFSETS["off_pd_s"] and table["off_mon_s"] == OFFSETS["off_mon_s"]
    assert "tt_1v20_27C" in table["source"] and "schematic" in table["source"]
    params = params_from_dict(table)
    for band, code, delay in table["measured"]:
        if band in params.unswept:
            assert code in (0, 1)
            continue
        assert master_delay(params, band, code) == pytest.approx(delay, abs=1e-18)


# garbled input
@pytest.mark.parametrize("offsets, message", [
    ({"off_mon_s": 0.0}, "off_pd_s"),
    ({"off_pd_s": "2 ps", "off_mon_s": 0.0}, "off_pd_s"),
    ({"off_pd_s": 0.0, "off_mon_s": math.nan}, "off_mon_s"),
    (None, "dict"),
])
def test_bad_offsets_fail(fake, offsets, message):
    fake(line(0.0))
    with pytest.raises(LineFitError, match=message):
        linefit.fit_line("h", "n", "work", 1.2, "tt_1v20_27C", offsets)


def test_dead_bit_fails(fake):
    straight = line(0.0)
    fake(lambda band, code: straight(band, 0) if (band, code) == (1, 8) else straight(band, code))
    with pytest.raises(LineFitError, match="band 1"):
        fit()


def test_dead_lsb_of_an_unswept_band_fails(fake):
    straight = line(0.0)
    fake(lambda band, code: straight(band, 0) if (band, code) == (3, 1) else straight(band, code))
    with pytest.raises(LineFitError, match="band 3: the LSB"):
        fit()


def test_a_failed_simulation_stops_the_fit(monkeypatch):
    def broken(*args, **kwargs):
        raise LineBenchError("ngspice exited with 1")
    monkeypatch.setattr(linefit.linechar, "line_delays", broken)
    with pytest.raises(LineBenchError):
        fit()


def test_a_period_that_no_band_reaches_is_named_and_not_windowed(fake):
    # the line tops out near 2.1 ns: 500 and 600 MHz are held, 400 MHz is not
    delay = lambda band, code: 1.0 * NS + band * 0.2 * NS + code * 8 * PS
    fake_line = fake(delay)
    table = fit()
    assert "No band holds 400 MHz" in table["description"]
    assert sorted(fake_line.windows()) == [500, 600]
    params = params_from_dict(table)
    assert lock_band(params, 2.5 * NS) is None
    assert lock_band(params, 2 * NS) is not None


def test_a_line_that_holds_no_period_still_fits(fake):
    fake(lambda band, code: 0.3 * NS + band * 0.1 * NS + code * 2 * PS)
    table = fit()
    assert "No band holds 400, 500, 600 MHz" in table["description"]


# replica error
def test_replica_error_sign_and_size(fake):
    fake(line(0.0))
    params = params_from_dict(fit())
    # r = 8c puts every element at code c: the whole line at code 40 is 2.000 ns
    assert linefit.replica_error_ps(params, 0, 8 * 40, 2 * NS) == pytest.approx(0.0, abs=1e-6)
    assert linefit.replica_error_ps(params, 0, 8 * 40 + 4, 2 * NS) == pytest.approx(10.0)
    assert linefit.replica_error_ps(params, 0, 8 * 40 - 4, 2 * NS) == pytest.approx(-10.0)
    assert linefit.replica_error_ps(params, 0, 8 * 40, 2.1 * NS) == pytest.approx(-100.0)


def test_replica_error_rejects_a_bad_word(fake):
    fake(line(0.0))
    table = fit()
    assert linefit.replica_error_ps(table, 0, 320, 2 * NS) == pytest.approx(0.0, abs=1e-6)
    assert linefit.replica_error_ps(table, 0, np.int64(324), 2 * NS) == pytest.approx(10.0)
    with pytest.raises(LineFitError, match="r must be"):
        linefit.replica_error_ps(table, 0, 320.0, 2 * NS)
    with pytest.raises(LineFitError, match="r must be"):
        linefit.replica_error_ps(table, 0, 505, 2 * NS)
    with pytest.raises(LineFitError, match="line parameters"):
        linefit.replica_error_ps("params.json", 0, 320, 2 * NS)


# line crossing read from the table
def test_line_crossing_needs_the_code_below():
    table = {"measured": [[0, 30, 1.9 * NS], [0, 31, 1.99 * NS], [0, 32, 2.01 * NS], [1, 5, 2.2 * NS]]}
    assert linefit.line_crossing(table, 0, 2 * NS) == 32
    assert linefit.line_crossing(table, 0, 1.95 * NS) == 31
    # code 29 is not measured, so a crossing at 30 cannot be told from one further down
    assert linefit.line_crossing(table, 0, 1.8 * NS) is None
    assert linefit.line_crossing(table, 1, 2 * NS) is None
    assert linefit.line_crossing(table, 0, 3 * NS) is None


def test_lock_table_puts_the_line_beside_the_model(fake):
    delay = line(-100 * PS)
    fake(delay)
    rows = linefit.lock_table(fit())
    assert [row["frequency_mhz"] for row in rows] == [400, 500, 600]
    row = rows[1]
    assert (row["band"], row["line_code"], row["model_code"]) == (0, 45, 45)
    # the bit model alone, with the bump unseen, locks at the straight line's code
    assert row["bit_model_code"] == 40
    assert abs(row["replica_error_ps"]) <= 20 / 8 / 2 + 1e-6
    assert row["r"] in range(8 * 44, 8 * 45 + 1)


def test_monitor_offset_moves_the_held_replica_long(fake):
    fake(line(0.0))
    table = fit()
    table["off_mon_s"] = -10 * PS
    row = linefit.lock_table(table)[1]
    # a negative offset turns the monitor only once the replica is 10 ps longer than T
    assert row["r_monitor"] == row["r"] + 4
    assert row["monitor_error_ps"] == pytest.approx(10.0, abs=1.25)
    assert abs(row["replica_error_ps"]) <= 1.25 + 1e-6


# the fit moved onto the loop's taps
def test_in_loop_moves_every_delay_and_takes_the_pin_offsets(fake):
    delay = line(0)
    fake(delay)
    table = fit()
    pins = dict(OFFSETS, off_pd_pin_s=-2 * PS, off_mon_pin_s=-4 * PS)
    moved = linefit.in_loop(table, -5 * PS, pins)
    before, after = params_from_dict(table), params_from_dict(moved)
    for band, code in ((0, 0), (0, 40), (1, 31), (1, 63)):
        assert master_delay(after, band, code) == pytest.approx(master_delay(before, band, code) - 5 * PS, abs=1e-15)
    assert after.off_pd_s == -2 * PS and after.off_mon_s == -4 * PS
    # a longer threshold (pin offset below the line one) and a shorter line move the lock up, never down
    assert lock_band(after, 2 * NS)[1] >= lock_band(before, 2 * NS)[1]
    assert table["off_pd_s"] == OFFSETS["off_pd_s"]


def test_in_loop_rejects_a_wild_shift_or_missing_pin_offsets(fake):
    fake(line(0))
    table = fit()
    with pytest.raises(linefit.LineFitError):
        linefit.in_loop(table, 3e-9, dict(OFFSETS, off_pd_pin_s=0.0, off_mon_pin_s=0.0))
    with pytest.raises(linefit.LineFitError):
        linefit.in_loop(table, 1 * PS, OFFSETS)


def test_only_the_frequencies_asked_get_a_window(fake):
    fake_line = fake(line(0))
    linefit.fit_line("header.spice", "cells.spice", "work", 1.2, "tt_1v20_27C", OFFSETS, frequencies=(500e6,))
    assert sorted(fake_line.windows()) == [500]


# bands above every lock
def test_unswept_bands_keep_their_lsb_and_the_model_refuses_them(fake):
    straight = line(0.0)
    fake(straight)
    table = fit()
    assert table["bands"][2] == {"d0_s": straight(2, 0), "lsb_s": pytest.approx(LSB)}
    assert "w_s" not in table["bands"][3] and "w_s" in table["bands"][1]
    assert "Band 2 and 3 are read at codes 0 and 1 only" in table["description"]
    # the element LSB still averages all four bands
    assert table["element_lsb_s"] == pytest.approx(LSB / 8)
    params = params_from_dict(table)
    assert params.unswept == (2, 3)
    with pytest.raises(UnsweptBand, match="band 2"):
        master_delay(params, 2, 0)
    assert master_delay(params, 1, 63) == pytest.approx(straight(1, 63))


def test_uneven_lsbs_enter_the_element_lsb(fake):
    straight = line(0.0)
    fake(lambda band, code: straight(band, code) + (code * 4 * PS if band == 3 else 0.0))
    assert fit()["element_lsb_s"] == pytest.approx((3 * LSB + LSB + 4 * PS) / 32)


def test_a_top_inside_the_margin_sweeps_the_next_band(fake):
    # band 1's top clears the 400 MHz threshold by 100 ps only, so band 2 is swept too
    top = 2.5 * NS - OFFSETS["off_pd_s"] + 100 * PS
    fake_line = fake(lambda band, code: D0[band] + (top - D0[1]) / 63 * code if band == 1 else line(0.0)(band, code))
    table = fit()
    assert [len(calls) for calls in fake_line.calls[1:5]] == [12, 12, 12, 2]
    assert params_from_dict(table).unswept == (3,)


def test_a_lock_in_an_unswept_band_sweeps_every_band(fake, monkeypatch):
    # the coarse tops read 0.7 ns long in band 1, so it seems to hold 400 MHz, but its fine line tops out at
    # 2.44 ns and the lock is in band 2
    straight = line(0.0)
    short = lambda band, code: straight(band, code) - {1: 0.7 * NS, 2: 0.36 * NS}.get(band, 0.0)
    fake_line = fake(short)

    def tops_long(header, netlist, workdir, vdd, points, period=10 * NS, longest=9 * NS, name="line", max_step=8 * PS,
                  first_edge=linechar.FIRST_EDGE):
        found = FakeLine.__call__(fake_line, header, netlist, workdir, vdd, points, period, longest, name, max_step,
                                  first_edge)
        return {point: value + (0.7 * NS if max_step > 8 * PS and point[0] == 1 else 0.0) for point, value in found.items()}
    monkeypatch.setattr(linefit.linechar, "line_delays", tops_long)
    table = fit()
    assert [len(calls) for calls in fake_line.calls[1:7]] == [12, 12, 2, 2, 12, 12]
    params = params_from_dict(table)
    assert params.unswept == ()
    assert lock_band(params, 2.5 * NS)[0] == 2


def test_every_line_deck_of_the_fit_starts_early(fake):
    fake_line = fake(line(0.0))
    fit()
    assert fake_line.first_edges == [linefit.FIRST_EDGE] * len(fake_line.calls)
    assert linefit.FIRST_EDGE < linechar.FIRST_EDGE


def test_describe_lists_every_figure(fake):
    fake(line(0.0))
    table = fit()
    offsets = dict(OFFSETS, off_pd_pin_s=-2 * PS, off_mon_pin_s=-4 * PS, clk_to_q_s=200 * PS)
    edges = {"ref_buf_s": 50 * PS, "master_line_s": 2 * NS}
    lines = linefit.describe(table, offsets, edges)
    assert lines[0] == ("# fit detector offsets: PD 3.000 (-2.000 at the pins), MON 1.000 (-4.000 at the pins), "
                        "clock-to-q 200.000")
    assert lines[2].startswith("# fit band 1: top 3140.000 (coarse step), d0 1880.000, bit weights 20.000 40.000")
    assert lines[2].endswith("bow 0.000 fs per code squared") or lines[2].endswith("bow -0.000 fs per code squared")
    assert lines[3].endswith("d0 2560.000, LSB 20.000, codes 0 and 1 only")
    assert lines[-1] == "# fit edges: ref_buf 50.000, master_line 2000.000"
    assert not any("=" in line for line in lines)


# carries
BOW = 0.02 * PS


def bowed(band, code):
    """A line whose delay grows with the code squared, so that no sum of single bits meets its carries."""
    return line(0.0)(band, code) + BOW * code ** 2


def test_the_fit_meets_the_carries_of_a_bowed_line(fake):
    fake(bowed)
    table = fit()
    assert table["bands"][0]["bow_s"] == pytest.approx(BOW, rel=1e-6)
    assert table["bands"][0]["w_s"] == pytest.approx([LSB * 2 ** bit for bit in range(6)], rel=1e-6)
    assert table["bands"][0]["d0_s"] == pytest.approx(D0[0], rel=1e-9)
    bare = params_from_dict({key: value for key, value in table.items() if key != "measured"})
    for code in range(64):
        assert master_delay(bare, 0, code) == pytest.approx(bowed(0, code), abs=1e-16)
    # the step at the carry into bit 5 is the line's: one LSB and 63 bow units
    assert master_delay(bare, 0, 32) - master_delay(bare, 0, 31) == pytest.approx(LSB + 63 * BOW, abs=1e-16)
    assert linefit.fit_error(table)[0] == pytest.approx(0.0, abs=1e-16)


def test_the_single_bits_alone_miss_the_carries(fake):
    fake(bowed)
    table = fit()
    plain = params_from_dict({key: value for key, value in linefit.single_bits(table).items() if key != "measured"})
    # the single bits hold 4^i bow units each, 341 up to code 31 against the line's 961
    assert master_delay(plain, 0, 31) - bowed(0, 31) == pytest.approx(-620 * BOW)
    assert master_delay(plain, 0, 32) - master_delay(plain, 0, 31) == pytest.approx(LSB + 683 * BOW)

    error, band, code = linefit.fit_error(table, bow=False)
    misses = {(b, c): master_delay(plain, b, c) - value for b, c, value in table["measured"] if b < 2}
    assert (band, code) == max(misses, key=lambda point: abs(misses[point]))
    assert error == pytest.approx(misses[(band, code)]) and abs(error) > 5 * PS


def test_single_bits_need_their_codes(fake):
    fake(bowed)
    table = fit()
    table["measured"] = [entry for entry in table["measured"] if entry[:2] != [1, 16]]
    with pytest.raises(LineFitError, match="band 1: single-bit code"):
        linefit.fit_error(table, bow=False)


@pytest.mark.parametrize("order", ["band_0_worse", "band_1_worse"])
def test_fit_error_picks_the_worst_code_in_either_order(fake, order):
    fake(line(0.0))
    table = fit()
    first, second = ((0, 40, 6 * PS), (1, 30, -4 * PS)) if order == "band_0_worse" else ((0, 40, 3 * PS), (1, 30, -9 * PS))
    entries = {(band, code): delay for band, code, delay in table["measured"]}
    for band, code, shift in (first, second):
        entries[(band, code)] = entries.get((band, code), line(0.0)(band, code)) + shift
    table["measured"] = [[band, code, delay] for (band, code), delay in sorted(entries.items())]
    error, band, code = linefit.fit_error(table)
    worst = first if order == "band_0_worse" else second
    assert (band, code) == worst[:2] and error == pytest.approx(-worst[2])


def test_fit_error_without_measured_codes_fails(fake):
    fake(line(0.0))
    table = fit()
    with pytest.raises(LineFitError, match="no measured codes"):
        linefit.fit_error({key: value for key, value in table.items() if key != "measured"})
    table["measured"] = [entry for entry in table["measured"] if entry[0] in (2, 3)]
    with pytest.raises(LineFitError, match="no measured code lies in a swept band"):
        linefit.fit_error(table)


def test_a_missing_carry_code_stops_the_fit(fake, monkeypatch):
    fake_line = fake(line(0.0))

    def without_31(*args, **kwargs):
        found = fake_line(*args, **kwargs)
        found.pop((0, 31), None)
        return found
    monkeypatch.setattr(linefit.linechar, "line_delays", without_31)
    with pytest.raises(LineFitError, match=r"band 0: codes \[31\] were not measured"):
        fit()


# the lock on the loop's own taps
PINS = dict(OFFSETS, off_pd_pin_s=3 * PS, off_mon_pin_s=1 * PS)


def test_the_loop_lock_after_the_move_is_measured(fake):
    straight = line(0.0)
    fake_line = fake(straight)
    table = linefit.fit_line("h", "n", "work", 1.2, "tt_1v20_27C", OFFSETS, frequencies=(500e6,))
    assert lock_band(params_from_dict(table), 2 * NS) == (0, 40)
    calls = len(fake_line.calls)

    # 60 ps longer on the loop's taps moves the lock three codes down, out of the window at 38 to 42
    fitted, moved, added = linefit.in_loop_measured("h", "n", "work", 1.2, table, 60 * PS, PINS, 2 * NS)
    assert added == [(0, 36), (0, 37)]
    assert len(fake_line.calls) == calls + 1 and fake_line.calls[-1] == added and fake_line.periods[-1] == 2 * NS
    params = params_from_dict(moved)
    assert lock_band(params, 2 * NS) == (0, 37)
    for code in (36, 37):
        assert master_delay(params, 0, code) == pytest.approx(straight(0, code) + 60 * PS, abs=1e-18)
    assert {(band, code) for band, code, _ in fitted["measured"]} >= {(0, 36), (0, 37)}
    assert linefit.moved_gaps(moved, 2 * NS) == set()


def test_a_lock_inside_the_window_adds_no_deck(fake):
    fake_line = fake(line(0.0))
    table = linefit.fit_line("h", "n", "work", 1.2, "tt_1v20_27C", OFFSETS, frequencies=(500e6,))
    calls = len(fake_line.calls)
    fitted, moved, added = linefit.in_loop_measured("h", "n", "work", 1.2, table, 10 * PS, PINS, 2 * NS)
    assert added == [] and len(fake_line.calls) == calls and fitted is table


def test_a_lock_that_keeps_leaving_the_measured_codes_fails(fake, monkeypatch):
    fake(line(0.0))
    table = linefit.fit_line("h", "n", "work", 1.2, "tt_1v20_27C", OFFSETS, frequencies=(500e6,))
    monkeypatch.setattr(linefit, "moved_gaps", lambda moved, period: {(0, 12)})
    with pytest.raises(LineFitError, match=r"unmeasured codes \[\(0, 12\)\] after two decks"):
        linefit.in_loop_measured("h", "n", "work", 1.2, table, 60 * PS, PINS, 2 * NS)
