import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import retime  # noqa: E402
from retime import RetimeError, Update  # noqa: E402

PS = 1e-12
PERIOD = 2000 * PS


def window_edges(cycles=4, element_delay=250 * PS):
    """Tap k rises and tap k-1 falls of an element whose input rises at 0, PERIOD, ..."""
    starts = np.arange(cycles) * PERIOD
    return starts + element_delay, starts + PERIOD / 2


# codes

def test_spread_follows_the_order():
    assert retime.element_codes(8 * 31) == (31,) * 8
    assert retime.element_codes(8 * 31 + 3) == (32, 31, 32, 31, 32, 31, 31, 31)
    assert retime.element_codes(8 * 31 + 7) == (32, 32, 32, 32, 32, 32, 32, 31)


def test_code_bits_place_each_element():
    bits = retime.code_bits(Update(8 * 5 + 1, 2))
    assert [bits[f"d{bit}"] for bit in range(6)] == [0, 1, 1, 0, 0, 0]
    assert [bits[f"d{bit}"] for bit in range(6, 12)] == [1, 0, 1, 0, 0, 0]
    assert [bits[f"bd{bit}"] for bit in range(16)] == [0, 1] * 8


@pytest.mark.parametrize("replica", [-1, 505, 3.0, "8"])
def test_bad_replica_code_fails(replica):
    with pytest.raises(RetimeError):
        retime.element_codes(replica)


def test_bad_band_fails():
    with pytest.raises(RetimeError):
        retime.code_bits(Update(0, 4))


# operating point

def line(delays_by_band):
    delays = {}
    for band, (low, high) in enumerate(delays_by_band):
        delays[(band, 0)], delays[(band, 63)] = low, high
    return delays


def test_lock_code_interpolates():
    delays = line([(1.3e-9, 1.93e-9)] * 4)
    assert retime.lock_code(delays, 0, 1.615e-9) == pytest.approx(31.5)


def test_operating_point_takes_lowest_band_and_nearest_neighbour():
    # T = 1.667 ns lies in bands 0 and 1; the change goes to band 1, which reaches it
    delays = line([(1.3e-9, 1.9e-9), (1.6e-9, 2.2e-9), (1.9e-9, 2.6e-9), (2.3e-9, 3.0e-9)])
    (band, code), (other, other_code) = retime.operating_points(delays, 1 / 600e6)
    target = retime.lock_code(delays, 0, 1 / 600e6)
    assert band == 0 and abs(code - target) <= 3.5 and code & 0b111 == 0b111
    assert other == 1 and other_code == round(retime.lock_code(delays, 1, 1 / 600e6))


def test_codes_already_tried_are_not_taken_again():
    # target code 12.5: 15 flips five bits, then 11 three and 13 two
    span = 2.252e-9
    low = 1 / 600e6 - 12.5 / 63 * span
    delays = line([(low, low + span)] + [(low + span, low + 2 * span)] * 3)
    codes = [retime.operating_points(delays, 1 / 600e6, tried)[0][1] for tried in ((), (15,), (15, 11))]
    assert codes == [15, 11, 13]
    with pytest.raises(RetimeError, match="every code near band 0"):
        retime.operating_points(delays, 1 / 600e6, range(9, 17))


def test_operating_point_fails_out_of_range():
    with pytest.raises(RetimeError, match="no band"):
        retime.operating_points(line([(1.0e-9, 1.2e-9)] * 4), 1 / 400e6)
    delays = line([(1.3e-9, 1.9e-9)] * 4)
    del delays[(2, 63)]
    with pytest.raises(RetimeError, match="band 2 code 63"):
        retime.operating_points(delays, 1 / 600e6)


def test_operating_point_from_the_lower_bands_alone():
    delays = line([(1.3e-9, 1.9e-9), (1.6e-9, 2.2e-9), (1.9e-9, 2.6e-9), (2.3e-9, 3.0e-9)])
    lower = {point: value for point, value in delays.items() if point[0] < 2}
    assert retime.operating_points(lower, 1 / 600e6) == retime.operating_points(delays, 1 / 600e6)


def test_operating_point_in_band_one_needs_band_two():
    # T = 1.667 ns lies in band 1 only, whose neighbours are bands 0 and 2
    delays = line([(1.0e-9, 1.5e-9), (1.4e-9, 2.1e-9), (1.65e-9, 2.6e-9), (2.3e-9, 3.0e-9)])
    lower = {point: value for point, value in delays.items() if point[0] < 2}
    with pytest.raises(RetimeError, match="band 2's ends"):
        retime.operating_points(lower, 1 / 600e6)
    (band, _), (other, other_code) = retime.operating_points(delays, 1 / 600e6)
    assert band == 1 and other == 2 and other_code == 1
    (band, _), (other, _) = retime.operating_points({**delays, (2, 0): 1.9e-9}, 1 / 600e6)
    assert band == 1 and other == 0


def test_lower_bands_short_of_the_period_say_so():
    delays = line([(1.0e-9, 1.2e-9), (1.1e-9, 1.4e-9)])
    with pytest.raises(RetimeError, match="no band .* bands 0 to 1 only"):
        retime.operating_points(delays, 1 / 600e6)


class BandEnds:
    """Stands in for linechar.line_delays with a known line, recording the points of each deck."""

    def __init__(self, delays):
        self.delays = delays
        self.decks = []

    def __call__(self, header, netlist, workdir, vdd, points, name="line", **options):
        self.decks.append((name, sorted(points)))
        return {point: self.delays[point] for point in points}


@pytest.mark.parametrize("reaching_band, decks", [(0, 1), (1, 2), (3, 2)])
def test_upper_bands_are_run_only_when_band_zero_falls_short(monkeypatch, tmp_path, reaching_band, decks):
    period = 1 / 600e6
    ends = [(period + 0.1e-9 * (band - reaching_band) - 0.3e-9, period + 0.1e-9 * (band - reaching_band) + 0.05e-9)
            for band in range(4)]
    stand_in = BandEnds(line(ends))
    monkeypatch.setattr(retime.linechar, "line_delays", stand_in)
    chosen = []

    def run_point(header, netlist, folder, vdd, period, point, other, name):
        chosen.append((point, other))
        return {}

    monkeypatch.setattr(retime, "run_point", run_point)
    retime.run("h", "n", tmp_path, 1.2, 600e6)
    assert len(stand_in.decks) == decks
    assert stand_in.decks[0] == ("retime_line", [(0, 0), (0, 63), (1, 0), (1, 63)])
    if decks == 2:
        assert stand_in.decks[1] == ("retime_line_upper", [(2, 0), (2, 63), (3, 0), (3, 63)])
    assert chosen[0][0][0] == min(band for band, (low, high) in enumerate(ends) if low <= period <= high)


# margins

def test_margins_known_answer():
    rises, falls = window_edges()
    before, after = retime.change_margins([PERIOD + 400 * PS, 2 * PERIOD + 900 * PS], rises, falls)
    np.testing.assert_allclose(before, [150 * PS, 650 * PS])
    np.testing.assert_allclose(after, [600 * PS, 100 * PS])


def test_change_in_the_busy_part_is_negative():
    # a change during the falling edge's passage, 50 ps after it entered
    rises, falls = window_edges()
    _, after = retime.change_margins([PERIOD + 1050 * PS], rises, falls)
    assert after[0] == pytest.approx(-50 * PS)


def test_swapped_edges_do_not_pass():
    # taking tap k-1 falls for tap k rises puts every window in the wrong half of the cycle
    rises, falls = window_edges()
    _, after = retime.change_margins([PERIOD + 400 * PS], falls, rises)
    assert after[0] < 0


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_margins_in_both_orders(order):
    rises, falls = window_edges()
    runs = {1: retime.change_margins([PERIOD + 300 * PS], rises, falls),
            2: retime.change_margins([PERIOD + 700 * PS], rises, falls)}
    before, after = retime.least_margins({element: runs[element] for element in order})
    assert before == pytest.approx(50 * PS)
    assert after == pytest.approx(300 * PS)


def test_no_change_fails():
    empty = (np.array([]), np.array([]))
    with pytest.raises(RetimeError, match="no code change"):
        retime.least_margins({element: empty for element in range(1, 9)})


def test_change_before_any_tap_edge_fails():
    rises, falls = window_edges()
    with pytest.raises(RetimeError, match="before any rising edge"):
        retime.change_margins([100 * PS], rises, falls)


def test_change_after_last_falling_edge_fails():
    rises, falls = window_edges()
    with pytest.raises(RetimeError, match="no falling edge"):
        retime.change_margins([rises[-1] + 10 * PS], rises, falls[:-1])


def test_garbled_times_fail():
    rises, falls = window_edges()
    with pytest.raises(RetimeError, match="not a number"):
        retime.change_margins([np.nan], rises, falls)
    with pytest.raises(RetimeError, match="not in order"):
        retime.change_margins([PERIOD + 400 * PS], rises[::-1], falls)


# loaded codes

def sampled_from(update, vdd, flip=None):
    bits = retime.code_bits(update)
    values = {retime.LATCHED[net]: vdd * level for net, level in bits.items()}
    if flip:
        values[flip] = vdd - values[flip]
    return bits, values


def test_loaded_code_errors_name_the_element():
    bits, values = sampled_from(Update(8 * 31 + 3, 1), 1.2, flip="qb9")
    assert retime.element_errors(values, bits, 1.2) == [5]
    bits, values = sampled_from(Update(8 * 31 + 3, 1), 1.2)
    assert retime.element_errors(values, bits, 1.2) == []


def test_bit_between_rails_is_an_error():
    bits, values = sampled_from(Update(0, 0), 1.2)
    values["q7"] = 0.6
    assert retime.element_errors(values, bits, 1.2) == [2]


def test_missing_or_garbled_bit_fails():
    bits, values = sampled_from(Update(0, 0), 1.2)
    del values["q47"]
    with pytest.raises(RetimeError, match="q47"):
        retime.element_errors(values, bits, 1.2)
    bits, values = sampled_from(Update(0, 0), 1.2)
    values["q0"] = float("nan")
    with pytest.raises(RetimeError, match="not a number"):
        retime.element_errors(values, bits, 1.2)


# power

def test_supply_power_known_answer():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -100e-6, -300e-6)
    assert retime.supply_power(time, current, 1.2, 5e-9, 10e-9) == pytest.approx(360e-6, rel=0.02)
    assert retime.supply_power(time, current, 1.2, 0, 4.9e-9) == pytest.approx(120e-6, rel=0.02)


def test_supply_power_fails_without_current():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(RetimeError, match="no current"):
        retime.supply_power(time, np.zeros_like(time), 1.2, 0, 10e-9)
    with pytest.raises(RetimeError, match="too few"):
        retime.supply_power(time, -np.ones_like(time), 1.2, 20e-9, 30e-9)


# stimulus

def test_protocol_timing():
    timing = retime.Timing(PERIOD)
    divided = 8 * PERIOD
    assert timing.upd_rise(0) - timing.data_edge(0) == pytest.approx(divided)
    assert timing.upd_fall(0) - timing.upd_rise(0) == pytest.approx(divided)
    assert timing.data_edge(1) - timing.upd_fall(0) == pytest.approx(divided)
    assert timing.upd_fall(0) < timing.check(0) < timing.data_edge(1)
    # the logic moves after a falling reference edge
    assert (timing.data_edge(0) - retime.LOGIC_DELAY - timing.first_rise) % PERIOD == pytest.approx(
        PERIOD / 2 + retime.REFERENCE_EDGE / 2)


def test_pwl_holds_levels_and_skips_repeats():
    text = retime.pwl([(0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)])
    assert text == "pwl(0 {vdd*0} 1e-09 {vdd*0} 1.01e-09 {vdd*1} 3e-09 {vdd*1} 3.01e-09 {vdd*0})"


# line delay

def tap_rises(element_delay, cycles=4, first=100 * PS):
    return {tap: first + np.arange(cycles) * PERIOD + tap * element_delay for tap in range(9)}


def test_line_delay_known_answer():
    # 240 ps elements make D = 1.92 ns, just short of the next entering edge at 2 ns
    rises = tap_rises(240 * PS)
    assert retime.line_delay(rises, PERIOD + 500 * PS) == pytest.approx(1920 * PS)
    rises = tap_rises(260 * PS)
    assert retime.line_delay(rises, 2 * PERIOD + 200 * PS) == pytest.approx(2080 * PS)


def test_whole_pulses_pass_also_in_a_long_line():
    retime.check_pulses(tap_rises(240 * PS, cycles=6), 0)
    # 400 ps elements make D = 1.6 T, so tap8 trails tap0 by two edges at the end of the run
    rises = tap_rises(400 * PS, cycles=6)
    rises = {tap: values[values < 5.5 * PERIOD] for tap, values in rises.items()}
    assert len(rises[0]) - len(rises[8]) == 2
    retime.check_pulses(rises, 0)


def test_lost_pulse_names_the_element():
    rises = tap_rises(240 * PS, cycles=6)
    rises[6] = np.delete(rises[6], 2)
    with pytest.raises(RetimeError, match="element 6"):
        retime.check_pulses(rises, 0)
    # a pulse lost before start is not checked
    rises = tap_rises(240 * PS, cycles=6)
    rises[6] = rises[6][1:]
    retime.check_pulses(rises, PERIOD)
    with pytest.raises(RetimeError, match="element 6"):
        retime.check_pulses(rises, 0)


def test_check_pulses_needs_every_tap():
    rises = tap_rises(240 * PS)
    del rises[3]
    with pytest.raises(RetimeError, match="tap0 to tap8"):
        retime.check_pulses(rises, 0)


@pytest.mark.parametrize("order", [(1900 * PS, 2150 * PS), (2150 * PS, 1900 * PS)])
def test_worst_line_offset_in_both_orders(order):
    assert retime.worst_line_offset(order, PERIOD) == pytest.approx(0.075)


def test_line_delay_fails_without_edges():
    rises = tap_rises(240 * PS)
    with pytest.raises(RetimeError, match="before"):
        retime.line_delay(rises, 50 * PS)
    rises[8] = rises[8][:1]
    with pytest.raises(RetimeError, match="tap8"):
        retime.line_delay(rises, 3 * PERIOD + 500 * PS)
    del rises[4]
    with pytest.raises(RetimeError, match="tap0 to tap8"):
        retime.line_delay(rises, PERIOD)
    with pytest.raises(RetimeError, match="no line delay"):
        retime.worst_line_offset([], PERIOD)


# sequences

def test_short_sequence_leaves_reset_at_the_operating_point():
    chosen = retime.choose_sequence((0, 35), (1, 12), "short")
    assert chosen.reset == Update(280, 0)
    assert chosen.updates == (Update(283, 0), Update(280, 0), Update(96, 1))
    assert chosen.locked_from == 0
    assert chosen.stride == 2


def test_long_sequence_is_the_warm_start_at_the_logic_cadence():
    chosen = retime.choose_sequence((0, 35), (1, 12), "long")
    assert chosen.reset == Update(0, 0)
    assert list(chosen.updates) == retime.update_sequence((0, 35), (1, 12))
    assert chosen.locked_from == 1
    assert chosen.stride == 8 and chosen.reset_cycles == 0


@pytest.mark.parametrize("name", ["medium", "", "Short"])
def test_unknown_sequence_fails(name):
    with pytest.raises(RetimeError, match="sequence"):
        retime.choose_sequence((0, 35), (1, 12), name)


def test_unknown_sequence_from_the_environment_fails(monkeypatch, capsys):
    monkeypatch.setenv("RETIME_SEQUENCE", "medium")
    monkeypatch.setattr(sys, "argv", ["retime.py"])
    assert retime.main() == 1
    assert "medium" in capsys.readouterr().err


def test_short_timing_keeps_the_phase_and_steps_every_second_cycle():
    short, long = retime.Timing(PERIOD, 2, 1), retime.Timing(PERIOD)
    assert short.upd_rise(0) - short.data_edge(0) == pytest.approx(2 * PERIOD)
    assert short.upd_fall(0) - short.upd_rise(0) == pytest.approx(2 * PERIOD)
    assert short.data_edge(1) - short.upd_fall(0) == pytest.approx(2 * PERIOD)
    assert short.reset_release() == pytest.approx(long.reset_release() + 2 * PERIOD)
    for instant in (short.data_edge(2), short.upd_rise(1), short.upd_fall(2)):
        assert (instant - long.data_edge(0)) / PERIOD == pytest.approx(round((instant - long.data_edge(0)) / PERIOD))
    assert short.stop(3) < long.stop(4) / 3


def reset_levels(text):
    """{net: level at time 0} of the logic's code outputs in a deck."""
    levels = {}
    for match in re.finditer(r"^v(b?d\d+)i \S+ 0 pwl\(0 \{vdd\*([01])\}", text, re.M):
        levels[match[1]] = int(match[2])
    return levels


@pytest.mark.parametrize("reset", [Update(0, 0), Update(8 * 5 + 3, 2)])
def test_deck_holds_the_reset_code(reset, tmp_path):
    timing = retime.Timing(PERIOD, 2, 1)
    text, _ = retime.deck("h.spice", "n.spice", tmp_path, timing, [Update(8 * 6, 1)], tmp_path / "w.dat", reset)
    assert reset_levels(text) == retime.code_bits(reset)


# loads

# pin kinds by port position: pd_msff d ck, pin_dummy ck1 ck2 d win, rep_retime's nine tap inputs
PIN_PORTS = {"pd_msff": {0: "d", 1: "ck"}, "pin_dummy": {0: "ck", 1: "ck", 2: "d", 3: "win"},
             "rep_retime": {65 + tap: "win" for tap in range(9)}}
ROOT = Path(__file__).resolve().parent.parent


def instances(text):
    """(name, nodes, cell) of every subcircuit instance, continuation lines joined."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found.append((fields[0], fields[1:-1], fields[-1]))
    return found


def pins_on(found, node):
    """Counter of (cell, pin kind) on a node."""
    return Counter((cell, PIN_PORTS[cell][index]) for _, nodes, cell in found if cell in PIN_PORTS
                   for index, other in enumerate(nodes) if other == node and index in PIN_PORTS[cell])


def test_replica_taps_carry_the_pins_of_dabtap_top(tmp_path):
    text, _ = retime.deck("h.spice", "n.spice", tmp_path, retime.Timing(PERIOD, 2, 1), [Update(48, 0)],
                          tmp_path / "w.dat")
    found = instances(text)
    top = instances((ROOT / "circuits/dabtap_top.spice").read_text())
    for tap in range(9):
        pins = pins_on(found, f"tap{tap}")
        assert pins == pins_on(top, f"rt{tap}"), tap
        assert sum(pins.values()) == 4 and sum(count for (_, kind), count in pins.items() if kind == "ck") == 2
        assert re.findall(rf"^c\S+ tap{tap} 0 (\S+)$", text, re.M) == [retime.TAP_LOAD]
    assert pins_on(found, "tap0")[("pd_msff", "ck")] == 1 and pins_on(found, "tap8")[("pd_msff", "d")] == 1


def test_line_and_branches_are_driven_and_loaded_as_in_the_ip(tmp_path):
    text, _ = retime.deck("h.spice", "n.spice", tmp_path, retime.Timing(PERIOD, 2, 1), [Update(48, 0)],
                          tmp_path / "w.dat")
    found = {name: (nodes, cell) for name, nodes, cell in instances(text)}
    cells = Counter(cell for _, cell in found.values())
    assert cells["ref_buf"] == 1 and cells["bias_gen"] == 1 and not any(cell.startswith("sg13g2_") for cell in cells)
    refbuf = next(nodes for nodes, cell in found.values() if cell == "ref_buf")
    line = next(nodes for nodes, cell in found.values() if cell == "dly_line")
    bias = next(nodes for nodes, cell in found.values() if cell == "bias_gen")
    # replica from r_in, master input, divider and loss detector each on their own branch
    count = len(retime.pdchar.BIAS_NETS)
    assert line[0] == refbuf[2] and line[-2 - count:-2] == bias[:count]
    loads = {cell: nodes[0] for nodes, cell in found.values() if cell in ("dly_elem", "tspc_div8", "refloss_det")}
    assert loads == {"dly_elem": refbuf[1], "tspc_div8": refbuf[3], "refloss_det": refbuf[4]}
    assert all(nodes[10:10 + count] == bias[:count] for nodes, cell in found.values() if cell == "dly_elem")


def test_netlist_without_the_ip_cells_fails(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text(".subckt dly_elem in out\n.ends\n.subckt tap_buf in out vdd vss\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.chdir(ROOT)
    with pytest.raises(RetimeError, match="bias_gen, pin_dummy"):
        retime.environment()


def test_aborted_run_fails_on_its_log():
    clean = "Circuit: * retime bench\nNo. of Data Rows : 9127\nngspice-45 done\n"
    retime.check_log(clean, "retime.log")
    aborted = clean.replace("No. of Data Rows : 9127", "Error: Transient op failed, timestep too small\n"
                            "tran simulation(s) aborted")
    with pytest.raises(RetimeError, match="timestep too small"):
        retime.check_log(aborted, "retime.log")


def test_a_step_that_leaves_the_line_off_the_period_is_retried_with_the_next_code(monkeypatch, tmp_path):
    span = 2.252e-9
    low = 1 / 600e6 - 12.5 / 63 * span
    delays = line([(low, low + span)] + [(low + span, low + 2 * span)] * 3)
    monkeypatch.setattr(retime.linechar, "line_delays", lambda *arguments, **options: delays)
    tried = []

    def run_point(header, netlist, folder, vdd, period, point, other, name):
        tried.append(point[1])
        if point[1] == 15:
            raise retime.LineOffsetError("the line runs at 1.802 ns")
        return {"line_code": point[1]}

    monkeypatch.setattr(retime, "run_point", run_point)
    assert retime.run("h", "n", tmp_path, 1.2, 600e6) == {"line_code": 11}
    assert tried == [15, 11]


def test_retries_stop_at_their_count(monkeypatch, tmp_path):
    delays = line([(1.3e-9, 1.9e-9), (1.6e-9, 2.2e-9), (1.9e-9, 2.6e-9), (2.3e-9, 3.0e-9)])
    monkeypatch.setattr(retime.linechar, "line_delays", lambda *arguments, **options: delays)
    tried = []

    def run_point(header, netlist, folder, vdd, period, point, other, name):
        tried.append(point[1])
        raise retime.LineOffsetError("off")

    monkeypatch.setattr(retime, "run_point", run_point)
    with pytest.raises(retime.LineOffsetError):
        retime.run("h", "n", tmp_path, 1.2, 600e6)
    assert len(tried) == retime.RETRIES + 1 and len(set(tried)) == len(tried)
