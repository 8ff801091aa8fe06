"""Tests of the line bench's figures and its reading of ngspice output."""

import os
import re
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import line  # noqa: E402
import linechar  # noqa: E402
from line import FigureError  # noqa: E402
from linechar import LineBenchError  # noqa: E402


def linear_line(start=1.0e-9, band_step=0.5e-9, code_step=20e-12):
    return {(band, code): start + band * band_step + code * code_step
            for band in range(4) for code in range(64)}


# band ends and overlap

def test_overlap_known_answer():
    # span 63 * 20 ps = 1.26 ns, band step 0.5 ns: (1.26 - 0.5) / 1.26
    overlaps = line.band_overlaps(linear_line())
    assert overlaps == pytest.approx([0.76 / 1.26] * 3, rel=1e-9)


def test_overlap_is_share_of_lower_band_span():
    delays = linear_line()
    delays[(1, 63)] += 0.2e-9
    overlaps = line.band_overlaps(delays)
    assert overlaps[1] == pytest.approx(0.96 / 1.46, rel=1e-9)
    assert overlaps[0] == pytest.approx(0.76 / 1.26, rel=1e-9)


@pytest.mark.parametrize("worst_pair", [0, 2])
def test_smallest_overlap_found_in_either_order(worst_pair):
    delays = linear_line()
    # raising every band above the pair by 0.3 ns cuts the overlap of that pair only
    for band in range(worst_pair + 1, 4):
        for code in range(64):
            delays[(band, code)] += 0.3e-9
    overlaps = line.band_overlaps(delays)
    assert min(overlaps) == pytest.approx(overlaps[worst_pair])
    assert overlaps[worst_pair] == pytest.approx(0.46 / 1.26, rel=1e-9)
    others = [value for index, value in enumerate(overlaps) if index != worst_pair]
    assert all(value == pytest.approx(0.76 / 1.26, rel=1e-9) for value in others)


def test_band_without_overlap_is_negative():
    delays = linear_line(band_step=1.5e-9)
    assert min(line.band_overlaps(delays)) < 0


def test_overlap_missing_point_fails():
    delays = linear_line()
    del delays[(2, 0)]
    with pytest.raises(FigureError, match="band 2 code 0"):
        line.band_overlaps(delays)


@pytest.mark.parametrize("bad", [float("nan"), -1e-9, 0.0, "1e-9", None])
def test_overlap_garbled_delay_fails(bad):
    delays = linear_line()
    delays[(3, 63)] = bad
    with pytest.raises(FigureError):
        line.band_overlaps(delays)


def test_band_that_does_not_grow_fails():
    delays = linear_line()
    delays[(1, 63)] = delays[(1, 0)]
    with pytest.raises(FigureError, match="band 1"):
        line.band_spans(delays)


# LSB and DNL

def sweep(step=24e-12, start=2e-9):
    return [start + code * step for code in range(64)]


def test_lsb_is_line_step_over_eight():
    lsb, dnl = line.lsb_and_dnl(sweep(step=24e-12))
    assert lsb == pytest.approx(3e-12, rel=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("at_code", [1, 32, 63])
def test_dnl_known_answer_anywhere(at_code):
    delays = sweep()
    for code in range(at_code, 64):
        delays[code] += 12e-12  # one step of 1.5 LSB before the mean is taken
    mean = (63 * 24e-12 + 12e-12) / 63
    lsb, dnl = line.lsb_and_dnl(delays)
    assert lsb == pytest.approx(mean / 8, rel=1e-9)
    assert dnl == pytest.approx(36e-12 / mean - 1, rel=1e-6)


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_dnl_picks_the_worst_step_in_either_order(order):
    delays = sweep()
    wide, narrow = (10, 50) if order == "wide_first" else (50, 10)
    for code in range(wide, 64):
        delays[code] += 6e-12  # step of 1.25 LSB
    for code in range(narrow, 64):
        delays[code] -= 18e-12  # step of 0.25 LSB, the worst
    mean = (delays[63] - delays[0]) / 63
    _, dnl = line.lsb_and_dnl(delays)
    assert dnl == pytest.approx(abs(6e-12 / mean - 1), rel=1e-6)
    assert dnl > 0.7


def test_non_monotonic_step_shows_as_large_dnl():
    delays = sweep()
    delays[40] -= 40e-12
    _, dnl = line.lsb_and_dnl(delays)
    assert dnl > 1


def test_elements_scale_the_lsb():
    lsb, _ = line.lsb_and_dnl(sweep(step=24e-12), elements=4)
    assert lsb == pytest.approx(6e-12, rel=1e-9)


@pytest.mark.parametrize("length", [0, 63, 65])
def test_sweep_of_wrong_length_fails(length):
    with pytest.raises(FigureError, match="64"):
        line.lsb_and_dnl(sweep()[:length] if length < 64 else sweep() + [3e-9])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "2e-9", None, -1e-9])
def test_garbled_sweep_fails(bad):
    delays = sweep()
    delays[17] = bad
    with pytest.raises(FigureError, match="code 17"):
        line.lsb_and_dnl(delays)


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_worst_step_names_its_code_in_either_order(order):
    delays = sweep()
    wide, narrow = (10, 50) if order == "wide_first" else (50, 10)
    for code in range(wide, 64):
        delays[code] += 12e-12  # step of 1.5 LSB, the worst
    for code in range(narrow, 64):
        delays[code] -= 6e-12  # step of 0.75 LSB
    _, dnl, code = line.worst_step(delays)
    assert code == wide - 1
    mean = (delays[63] - delays[0]) / 63
    assert dnl == pytest.approx(36e-12 / mean - 1, rel=1e-6)


def sweeps_with_steps(errors):
    """Four band sweeps, band b with one step error[b] LSB too long, at code 31 to 32."""
    found = {}
    for band, error in enumerate(errors):
        delays = sweep(start=2e-9 + band * 0.5e-9)
        for code in range(32, 64):
            delays[code] += error * 24e-12
        found[band] = delays
    return found


@pytest.mark.parametrize("errors, worst", [((0.1, 0.4, 0.2, 0.0), 1), ((0.0, 0.2, 0.1, 0.4), 3),
                                           ((0.4, 0.2, 0.1, 0.0), 0)])
def test_band_dnl_picks_the_worst_band_in_any_order(errors, worst):
    found, band = line.band_dnl(sweeps_with_steps(errors))
    assert band == worst
    for index, error in enumerate(errors):
        mean = 24e-12 * (1 + error / 63)
        assert found[index][0] == pytest.approx(abs(24e-12 * (1 + error) / mean - 1), rel=1e-6)
        if error:
            assert found[index][1] == 31


def test_band_dnl_names_a_garbled_band():
    sweeps = sweeps_with_steps((0, 0, 0, 0))
    sweeps[2][5] = float("nan")
    with pytest.raises(FigureError, match="band 2.*code 5"):
        line.band_dnl(sweeps)


def test_band_dnl_without_sweeps_fails():
    with pytest.raises(FigureError, match="no band"):
        line.band_dnl({})


def test_falling_sweep_fails():
    with pytest.raises(FigureError):
        line.lsb_and_dnl(list(reversed(sweep())))


# supply sensitivity

def test_sensitivity_known_answer_and_sign():
    # D proportional to V^-1.5 gives -1.5 %/% to first order
    nominal = 2e-9
    low = nominal * (1.195 / 1.2) ** -1.5
    high = nominal * (1.205 / 1.2) ** -1.5
    value = line.supply_sensitivity(low, high, 1.195, 1.205)
    assert value == pytest.approx(-1.5, abs=2e-3)


def test_sensitivity_positive_when_delay_grows_with_supply():
    value = line.supply_sensitivity(2.0e-9, 2.01e-9, 1.195, 1.205)
    assert value == pytest.approx((0.01 / 2.005) / (0.01 / 1.2), rel=1e-9)
    assert value > 0


def test_sensitivity_with_swapped_supplies_fails():
    with pytest.raises(FigureError, match="above"):
        line.supply_sensitivity(2.0e-9, 2.01e-9, 1.205, 1.195)


@pytest.mark.parametrize("args", [
    (float("nan"), 2e-9, 1.195, 1.205),
    (2e-9, None, 1.195, 1.205),
    (2e-9, 2e-9, 1.2, 1.2),
    (2e-9, 2e-9, 0, 1.2),
])
def test_sensitivity_garbled_inputs_fail(args):
    with pytest.raises(FigureError):
        line.supply_sensitivity(*args)


# lock point used for the power run

def test_lock_point_takes_the_lowest_band_that_reaches_the_delay():
    delays = linear_line()  # band b covers 1.0 + 0.5 b to 2.26 + 0.5 b ns
    assert line.lock_point(delays, None, 2.0e-9) == (0, 50)
    assert line.lock_point(delays, None, 2.5e-9) == (1, 50)


def test_lock_point_uses_the_sweep_in_its_band():
    delays = linear_line()
    band_sweep = [delays[(1, code)] for code in range(64)]
    band_sweep[40] = 2.5e-9  # a measured code that beats the interpolation
    assert line.lock_point(delays, {1: band_sweep}, 2.5e-9) == (1, 40)


def test_lock_point_ignores_a_sweep_of_another_band():
    delays = linear_line()
    other = [delays[(2, code)] for code in range(64)]
    other[40] = 2.5e-9
    assert line.lock_point(delays, {2: other}, 2.5e-9) == (1, 50)


def test_lock_point_out_of_range_fails():
    with pytest.raises(FigureError, match="no band"):
        line.lock_point(linear_line(), None, 5e-9)


# reading ngspice output

def test_point_values_read_in_order():
    text = "noise\n@point 0 1.0E-09 2.0E-09 3.0E-09 4.5E-09\n@point 1 1 2 3 4\n"
    assert linechar.point_values(text, 0, 4) == [1e-9, 2e-9, 3e-9, 4.5e-9]


def test_point_values_failed_measure_fails():
    text = "@point 0 1.0E-09 2.0E-09 $&t8fall0 $&t8rise0\n"
    with pytest.raises(LineBenchError, match="measure failed"):
        linechar.point_values(text, 0, 4)


def test_point_values_missing_point_fails():
    with pytest.raises(LineBenchError, match="missing"):
        linechar.point_values("@point 1 1 2 3 4\n", 0, 4)


def test_point_values_short_line_fails():
    with pytest.raises(LineBenchError, match="expected 4"):
        linechar.point_values("@point 0 1 2 3\n", 0, 4)


def test_point_values_repeated_point_fails():
    with pytest.raises(LineBenchError):
        linechar.point_values("@point 0 1 2 3 4\n@point 0 1 2 3 4\n", 0, 4)


def test_rise_delay_known_answer():
    # tap0 falls 0.6 ns, rises 5.6 ns; tap8 falls 2.1 ns, rises 7.4 ns
    assert linechar.rise_delay([0.6e-9, 5.6e-9, 2.1e-9, 7.4e-9], 10e-9) == pytest.approx(1.8e-9)


def test_rise_delay_uses_rising_edges_not_falling():
    delay = linechar.rise_delay([0.6e-9, 5.6e-9, 2.6e-9, 7.4e-9], 10e-9)
    assert delay == pytest.approx(1.8e-9)
    assert delay != pytest.approx(2.0e-9)


def test_rise_delay_lost_pulse_fails():
    # tap8 rose a whole period after it fell: the low pulse merged with the next one
    with pytest.raises(LineBenchError, match="low pulse"):
        linechar.rise_delay([0.6e-9, 5.6e-9, 2.1e-9, 12.5e-9], 10e-9)


def test_rise_delay_swapped_taps_fail():
    with pytest.raises(LineBenchError):
        linechar.rise_delay([2.1e-9, 7.4e-9, 0.6e-9, 5.6e-9], 10e-9)


@pytest.mark.parametrize("point", [(4, 0), (0, 64), (-1, 3), (1.0, 3), ("1", 3), (True, 3)])
def test_points_out_of_range_fail(point):
    with pytest.raises(LineBenchError):
        linechar.check_point(*point)


def test_deck_sets_code_bits_lsb_first():
    text = linechar.deck_text("h.spice", "n.spice", 1.2, 10e-9, 12e-9, [(2, 5)])
    assert "alter vc0 dc=1.2" in text
    assert "alter vc1 dc=0" in text
    assert "alter vc2 dc=1.2" in text
    assert "alter vb0 dc=0" in text
    assert "alter vb1 dc=1.2" in text
    for include in ("h.spice", "n.spice", "circuits/dly_line.spice"):
        assert f".include {include}" in text


def test_deck_gives_every_element_the_same_code():
    text = linechar.deck_text("h.spice", "n.spice", 1.2, 10e-9, 12e-9, [(0, 0)])
    ports = " ".join(text.split("xmaster line_in")[1].split("dly_line")[0].split())
    codes = [port for port in ports.split() if port.startswith("c")]
    assert codes == [f"c{index % 6}" for index in range(48)]


def test_delay_deck_pauses_after_tap8_rises_and_the_power_deck_runs_whole():
    text = linechar.deck_text("h.spice", "n.spice", 1.2, 10e-9, 12e-9, [(0, 0)], max_step=40e-12)
    control = text.split(".control")[1].splitlines()
    order = [control.index(line) for line in ("stop when v(tap8) < 0.6", "tran 2e-11 1.2e-08 0 4e-11",
                                              "  stop when v(tap8) > 0.6", "  resume")]
    assert order == sorted(order) and order[-1] < control.index("meas tran t8rise0 when v(tap8)=0.6 rise=1")
    # edge times go out from the start of the input's rising edge, 5.5 ns here, to keep their digits
    assert "let rt8rise0 = t8rise0 - 5.5e-09" in control
    assert "echo @point 0 $&rt0fall0 $&rt0rise0 $&rt8fall0 $&rt8rise0" in control
    power = linechar.deck_text("h.spice", "n.spice", 1.2, 2e-9, 9e-9, [(0, 0)], (7e-9, 9e-9))
    assert "stop when" not in power and "resume" not in power
    assert f"tran {linechar.MAX_STEP / 2:g} 9e-09 0 {linechar.MAX_STEP:g}" in power


def rc_taps(pause):
    """tap0 and tap8 behind RC delays of a low pulse, read with or without the pause."""
    lines = ["* rc taps", "vin in 0 pulse(1.2 0 0.5n 50p 50p 2n 10n)", "r0 in tap0 100", "c0 tap0 0 100f",
             "r8 in tap8 1k", "c8 tap8 0 600f", ".control", "set noaskquit"]
    lines += linechar._early_stop(0.6, 9e-9, 8e-12) if pause else ["tran 4p 9n 0 8p"]
    lines += [f"meas tran {name} when v({tap})=0.6 {edge}=1" for name, tap, edge in
              (("a", "tap0", "fall"), ("b", "tap0", "rise"), ("c", "tap8", "fall"), ("d", "tap8", "rise"))]
    lines += ["let last = time[length(time) - 1]", "echo @point 0 $&a $&b $&c $&d $&last", "echo @done", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_pause_reads_the_same_edges_and_skips_the_tail(tmp_path):
    whole, paused = (linechar.point_values(linechar.run_deck(rc_taps(pause), str(tmp_path), f"rc{pause}")[0], 0, 5)
                     for pause in (False, True))
    assert paused[:4] == whole[:4]
    # tap8 rises 0.69 RC after the input does
    assert paused[3] - 2.55e-9 == pytest.approx(0.69 * 600e-12, rel=0.03)
    assert whole[4] == pytest.approx(9e-9) and paused[3] < paused[4] < paused[3] + 10e-12


def test_pause_without_a_falling_tap8_runs_to_the_stop(tmp_path):
    text = rc_taps(True).replace("vin in 0 pulse(1.2 0 0.5n 50p 50p 2n 10n)", "vin in 0 dc 1.2")
    stdout = linechar.run_deck(text, str(tmp_path), "flat")[0]
    assert stdout.split("@point 0 ")[1].splitlines()[0].split()[-1] == "9E-09"
    with pytest.raises(LineBenchError, match="point 0"):
        linechar.point_values(stdout, 0, 5)


def test_log_ends_with_the_deck_cpu_time(tmp_path):
    # a fine step makes the small deck run for about a second
    text = rc_taps(False).replace("tran 4p 9n 0 8p", "tran 0.02p 9n 0 0.04p")
    start = time.process_time(), time.monotonic()
    _, log = linechar.run_deck(text, str(tmp_path), "cpu")
    wall = time.monotonic() - start[1]
    found = re.findall(r"^# ngspice CPU (\S+) s \(user and system\)$", open(log).read(), re.M)
    assert len(found) == 1 and 0 < float(found[0]) <= wall + 0.1
    # ngspice's time is its own, not this process's
    assert time.process_time() - start[0] < 0.5 * float(found[0]) + 0.05


def test_missing_ngspice_is_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LineBenchError, match="cannot start ngspice"):
        linechar.run_deck(rc_taps(False), str(tmp_path), "none")


def test_line_delays_needs_points():
    with pytest.raises(LineBenchError, match="no"):
        linechar.line_delays("h.spice", "n.spice", "/tmp", 1.2, [])


def test_ngspice_failure_is_reported(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header, no models\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(LineBenchError):
        linechar.line_delays(str(header), str(netlist), str(tmp_path / "work"), 1.2, [(0, 0)])


def test_environment_missing_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert line.main() == 1


def test_environment_garbled_supply_fails(monkeypatch, tmp_path):
    path = tmp_path / "file.spice"
    path.write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(FigureError, match="SIGNOFF_VDD"):
        line._environment()


# LSB from the band ends

def test_band_lsb_known_answer():
    # band 1 spans 63 * 20 ps, so one element step is 20 ps / 8
    assert line.band_lsb(linear_line()) == pytest.approx(2.5e-12, rel=1e-9)


def test_band_lsb_reads_band_one_only():
    delays = linear_line()
    delays[(1, 63)] += 63 * 8e-12
    delays[(2, 63)] += 63 * 80e-12
    assert line.band_lsb(delays) == pytest.approx(3.5e-12, rel=1e-9)


def test_band_lsb_missing_end_fails():
    delays = linear_line()
    del delays[(1, 0)]
    with pytest.raises(FigureError, match="band 1 code 0"):
        line.band_lsb(delays)


def test_band_lsb_matches_the_sweep_mean_step():
    delays = linear_line(code_step=24e-12)
    lsb, _ = line.lsb_and_dnl([delays[(1, code)] for code in range(64)])
    assert line.band_lsb(delays) == pytest.approx(lsb, rel=1e-9)


# mode

@pytest.mark.parametrize("value, expected", [(None, False), ("0", False), ("1", True)])
def test_sweep_mode(value, expected):
    environment = {} if value is None else {"LINE_SWEEP": value}
    assert line.sweep_mode(environment) is expected


@pytest.mark.parametrize("value", ["", "yes", "2", " 1"])
def test_garbled_sweep_mode_fails(value):
    with pytest.raises(FigureError, match="LINE_SWEEP"):
        line.sweep_mode({"LINE_SWEEP": value})


# the run, with the simulator replaced by a known line

class FakeLine:
    """Stands in for linechar's decks: delays of linear_line, with every deck recorded."""

    def __init__(self, delays, sensitivity=-1.5):
        self.delays = delays
        self.sensitivity = sensitivity
        self.calls = []
        self.power_point = None

    def _delay(self, band, code, vdd):
        return self.delays[(band, code)] * (vdd / 1.2) ** self.sensitivity

    def line_delays(self, header, netlist, workdir, vdd, points, period=10e-9, longest=9e-9, name="line",
                    first_edge=0.5e-9):
        self.calls.append({"name": name, "vdd": vdd, "points": list(points), "period": period, "longest": longest,
                           "first_edge": first_edge})
        return {point: self._delay(*point, vdd) for point in points}

    def run_points(self, header, netlist, workdir, runs, name, max_step=8e-12, first_edge=0.5e-9):
        self.calls.append({"name": name, "runs": list(runs), "first_edge": first_edge,
                           "points": [(run.band, run.code) for run in runs if run.power_window is None]})
        results = []
        for run in runs:
            if run.power_window is None:
                results.append(self._delay(run.band, run.code, run.supply))
            else:
                self.power_point = (run.band, run.code)
                results.append(1.0e-3)
        return results


@pytest.fixture
def fake(monkeypatch):
    delays = linear_line()
    delays[(0, 0)] = 0.9e-9  # lowest point unlike any other, so a swapped end shows
    stand_in = FakeLine(delays)
    monkeypatch.setattr(line.linechar, "line_delays", stand_in.line_delays)
    monkeypatch.setattr(line.linechar, "run_points", stand_in.run_points)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v20_27C")
    return stand_in


def test_run_without_sweep_takes_figures_from_the_band_ends(fake, tmp_path):
    figures, missing = line.run("h.spice", "n.spice", str(tmp_path), 1.2)
    assert missing == []
    assert figures["delay_min_ns"] == pytest.approx(0.9)
    assert figures["delay_max_ns"] == pytest.approx(1.0 + 1.5 + 63 * 0.02)
    assert figures["lsb_ps"] == pytest.approx(2.5)
    assert figures["power_mw"] == pytest.approx(1.0)
    assert figures["supply_sensitivity"] == pytest.approx(1.5, abs=2e-3)
    assert "dnl_lsb" not in figures
    measured = [point for call in fake.calls for point in call["points"]]
    assert len(measured) == 8 + 2 and fake.power_point is not None
    assert not any(call["name"].startswith("sweep") for call in fake.calls)
    assert (tmp_path / "line" / "line_table.txt").is_file()


def test_run_reads_the_band_ends_in_one_deck_and_the_lock_codes_in_another(fake, tmp_path):
    line.run("h.spice", "n.spice", str(tmp_path), 1.2)
    assert [call["name"] for call in fake.calls] == ["ends", "locks"]
    ends, locks = fake.calls
    assert sorted(ends["points"]) == [(band, code) for band in range(4) for code in (0, 63)]
    assert ends["longest"] == pytest.approx(9e-9) and ends["period"] == pytest.approx(10e-9)
    low, high, power = locks["runs"]
    # 400 MHz locks in band 1 of linear_line, whose top is 2.76 ns
    assert (low.band, low.code) == (high.band, high.code) == line.lock_point(fake.delays, None, 2.5e-9)
    assert (low.supply, high.supply) == pytest.approx((1.195, 1.205))
    assert low.period == high.period == pytest.approx(5e-9)
    assert low.stop == pytest.approx(0.1e-9 + 2.5e-9 + 1.25 * fake.delays[(1, 63)] + 0.5e-9)
    assert low.power_window is None and high.power_window is None
    assert (power.band, power.code) == line.lock_point(fake.delays, None, 2e-9) and power.supply == 1.2
    assert power.power_window == pytest.approx((0.1e-9 + 6e-9, 0.1e-9 + 10e-9))
    assert all(call["first_edge"] == pytest.approx(0.1e-9) for call in fake.calls)


def test_run_with_sweep_adds_dnl(fake, tmp_path):
    figures, _ = line.run("h.spice", "n.spice", str(tmp_path), 1.2, sweep=True)
    # band 0 starts 0.1 ns low, so its first step is the worst of every band
    assert figures["dnl_band0_lsb"] == pytest.approx(0.12e-9 / (1.36e-9 / 63) - 1, rel=1e-6)
    assert figures["dnl_band0_code"] == 0
    for band in (1, 2, 3):
        assert figures[f"dnl_band{band}_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["dnl_lsb"] == figures["dnl_band0_lsb"] and figures["dnl_worst_band"] == 0
    assert figures["sweep_lsb_ps"] == pytest.approx(2.5)
    sweeps = [call for call in fake.calls if call["name"].startswith("sweep")]
    assert sorted(point for call in sweeps for point in call["points"]) == [
        (band, code) for band in range(4) for code in range(64)]
    # one deck per band, its room from its own top
    for call in sweeps:
        band = call["points"][0][0]
        assert call["name"] == f"sweep{band}" and {point[0] for point in call["points"]} == {band}
        assert call["longest"] == pytest.approx(line.stop_room(fake.delays[(band, 63)]))
        assert call["period"] == pytest.approx(5e-9)
    table = (tmp_path / "line" / "line_table.txt").read_text()
    assert "band 0 DNL" in table and "3 63 " in table


def test_run_with_sweep_fails_on_a_garbled_band(fake, tmp_path):
    fake.delays[(2, 17)] = float("nan")
    with pytest.raises(FigureError, match="band 2.*code 17"):
        line.run("h.spice", "n.spice", str(tmp_path), 1.2, sweep=True)


def test_run_fails_when_a_band_does_not_grow(fake, tmp_path):
    fake.delays[(2, 63)] = fake.delays[(2, 0)]
    with pytest.raises(FigureError, match="band 2"):
        line.run("h.spice", "n.spice", str(tmp_path), 1.2)


# a line with a gap between bands

def gap_line():
    """Bands 0 and 1 alike and band 2 two steps up, as with the first band switch open.

    Band 0 spans 1.0 to 2.26 ns and band 2 starts at 2.76 ns, so 400 MHz (2.5 ns) falls in the gap while
    500 MHz (2.0 ns) is still in band 0.
    """
    delays = {}
    for code in range(64):
        for band in (0, 1):
            delays[(band, code)] = 1.0e-9 + code * 20e-12
        delays[(2, code)] = 2.76e-9 + code * 20e-12
        delays[(3, code)] = 2.76e-9 + code * 21e-12
    return delays


def test_run_with_a_gap_gives_the_band_figures(fake, tmp_path):
    fake.delays = gap_line()
    figures, missing = line.run("h.spice", "n.spice", str(tmp_path), 1.2)
    # band 1 top 2.26 ns against band 2 floor 2.76 ns, over band 1's span of 1.26 ns
    assert figures["band_overlap_min_pct"] == pytest.approx(-0.5 / 1.26 * 100, rel=1e-9)
    assert figures["delay_min_ns"] == pytest.approx(1.0)
    assert figures["lsb_ps"] == pytest.approx(2.5)
    assert "supply_sensitivity" not in figures and "supply_sensitivity_signed" not in figures
    assert figures["power_mw"] == pytest.approx(1.0) and fake.power_point == (0, 50)
    assert len(missing) == 1 and "supply sensitivity" in missing[0] and "2.500 ns" in missing[0]
    assert fake.calls[-1]["name"] == "locks" and fake.calls[-1]["points"] == []
    assert "not measured, supply sensitivity" in (tmp_path / "line" / "line_table.txt").read_text()


def test_run_with_no_band_at_either_lock_leaves_both_out(fake, tmp_path):
    # band 0 from 2.1 to 2.163 ns, then each band 0.5 ns up: neither 2.0 ns nor 2.5 ns is reached
    fake.delays = {(band, code): 2.1e-9 + band * 0.5e-9 + code * 1e-12 for band in range(4) for code in range(64)}
    figures, missing = line.run("h.spice", "n.spice", str(tmp_path), 1.2)
    assert "power_mw" not in figures and "supply_sensitivity" not in figures
    assert [text.split(":")[0] for text in missing] == ["supply sensitivity", "power"]
    assert fake.power_point is None
    assert figures["band_overlap_min_pct"] < 0


def signoff_environment(monkeypatch, tmp_path):
    path = tmp_path / "file.spice"
    path.write_text("*\n")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_main_prints_the_band_figures_of_a_line_with_a_gap(fake, monkeypatch, tmp_path, capsys):
    fake.delays = gap_line()
    signoff_environment(monkeypatch, tmp_path)
    assert line.main() == 0
    printed = capsys.readouterr()
    assert "band_overlap_min_pct = -39.68" in printed.out
    assert "supply_sensitivity" not in printed.out
    assert "not measured, supply sensitivity" in printed.err


def test_main_fails_on_a_failed_simulation_with_a_gap(fake, monkeypatch, tmp_path):
    fake.delays = gap_line()

    def failing(*args, **kwargs):
        raise LineBenchError("ngspice exited with 1")

    monkeypatch.setattr(line.linechar, "run_points", failing)
    signoff_environment(monkeypatch, tmp_path)
    assert line.main() == 1


def test_lock_point_out_of_reach_is_a_figure_error():
    with pytest.raises(line.OutOfReach):
        line.lock_point(gap_line(), None, 2.5e-9)
    assert issubclass(line.OutOfReach, FigureError)


# decks of several runs

def test_runs_deck_alters_supply_and_input_only_where_a_run_changes_them():
    runs = [linechar.Run(1, 20, 1.195, 5e-9, 8e-9), linechar.Run(1, 20, 1.205, 5e-9, 8e-9),
            linechar.Run(0, 42, 1.2, 2e-9, 10.15e-9, (6.1e-9, 10.1e-9))]
    text = linechar.runs_deck_text("h.spice", "n.spice", runs, first_edge=0.1e-9)
    assert "vline vdd_line 0 1.195" in text and "vref ref_src 0 pulse(0 1.195 1e-10 5e-11 5e-11 2.45e-09 5e-09)" in text
    control = text.split(".control")[1].split("* point ")
    assert "alter" not in control[1].split("alter vc0")[0]
    assert "alter vline dc=1.205" in control[2] and "alter vlogic dc=1.205" in control[2]
    assert "alter @vref[pulse] = [ 0 1.205 1e-10 5e-11 5e-11 2.45e-09 5e-09 ]" in control[2]
    assert "stop when v(tap8) < 0.6025" in control[2] and "alter vc2 dc=1.205" in control[2]
    assert "alter @vref[pulse] = [ 0 1.2 1e-10 5e-11 5e-11 9.5e-10 2e-09 ]" in control[3]
    assert "stop when" not in control[3] and "tran 4e-12 1.015e-08 0 8e-12" in control[3]
    assert "meas tran iline2 avg i(vline) from=6.1e-09 to=1.01e-08" in control[3]
    # edge times go out from each run's own rising input edge
    assert "let rt8rise1 = t8rise1 - 2.6e-09" in control[2] and "let rt8rise2 = t8rise2 - 1.1e-09" in control[3]


def test_delay_and_power_runs_place_their_stops_and_window():
    run = linechar.delay_run(2, 5, 1.2, 5e-9, 3e-9, 0.1e-9)
    assert (run.band, run.code, run.supply, run.period) == (2, 5, 1.2, 5e-9)
    assert run.stop == pytest.approx(5.6e-9) and run.power_window is None
    power = linechar.power_run(0, 42, 1.14, 500e6, 0.1e-9)
    assert power.power_window == pytest.approx((6.1e-9, 10.1e-9)) and power.stop == pytest.approx(10.15e-9)
    assert power.max_step == pytest.approx(20e-12)
    text = linechar.runs_deck_text("h.spice", "n.spice", [run, power], first_edge=0.1e-9)
    assert "tran 4e-12 5.6e-09 0 8e-12" in text and "tran 1e-11 1.015e-08 0 2e-11" in text
    with pytest.raises(LineBenchError):
        linechar.delay_run(4, 0, 1.2)
    with pytest.raises(LineBenchError):
        linechar.power_run(0, 64, 1.2)


def fake_deck(monkeypatch, stdout):
    monkeypatch.setattr(linechar, "run_deck", lambda text, workdir, name: (stdout, "the log"))


RUNS = [linechar.Run(1, 20, 1.195, 5e-9, 8e-9), linechar.Run(0, 42, 1.2, 2e-9, 10.15e-9, (6.1e-9, 10.1e-9))]


def test_run_points_reads_delays_and_power_in_run_order(monkeypatch):
    fake_deck(monkeypatch, "@point 0 -2.4e-9 0.2e-9 0.3e-9 2.7e-9\n@point 1 -0.9e-9 0.2e-9 1.1e-9 2.2e-9 -2e-3\n@done\n")
    delay, power = linechar.run_points("h", "n", "/tmp", RUNS, "locks")
    assert delay == pytest.approx(2.5e-9) and power == pytest.approx(2.4e-3)


@pytest.mark.parametrize("stdout", [
    "@point 0 -2.4e-9 0.2e-9 0.3e-9 2.7e-9\n@point 1 -0.9e-9 0.2e-9 1.1e-9 2.2e-9 2e-3\n",  # power from the line
    "@point 0 -2.4e-9 0.2e-9 0.3e-9 2.7e-9\n@point 1 -0.9e-9 0.2e-9 1.1e-9 2.2e-9\n",  # no current
    "@point 0 -2.4e-9 0.2e-9 0.3e-9 2.7e-9\n",  # power run missing
    "@point 0 -2.4e-9 0.2e-9 0.3e-9 failed\n@point 1 -0.9e-9 0.2e-9 1.1e-9 2.2e-9 -2e-3\n",  # failed measure
    "@point 0 -2.4e-9 0.2e-9 2.8e-9 2.7e-9\n@point 1 -0.9e-9 0.2e-9 1.1e-9 2.2e-9 -2e-3\n",  # tap8 edges swapped
])
def test_run_points_refuses_a_bad_run(monkeypatch, stdout):
    fake_deck(monkeypatch, stdout)
    with pytest.raises(LineBenchError):
        linechar.run_points("h", "n", "/tmp", RUNS, "locks")


def test_run_points_needs_runs():
    with pytest.raises(LineBenchError, match="no runs"):
        linechar.run_points("h", "n", "/tmp", [], "locks")
