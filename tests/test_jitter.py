"""Tests of the jitter bench's combination, its kick measurement and its noise tables."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import jitter  # noqa: E402
from jitter import JitterError  # noqa: E402

PS = 1e-12


def approx(value, rel=1e-6, abs=0.0):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any picosecond figure."""
    return pytest.approx(value, rel=rel, abs=abs)
FC = 1e-15


def rectangle(height, width, samples=201):
    """A rectangular h sampled densely, so the zero padding beyond its ends costs under 1% of its area."""
    tau = np.linspace(0, width, samples)
    return tau, np.full(samples, height)


# white and flicker combination

def test_white_rectangle_known_answer():
    # 1 ps/fC for 100 ps, one-sided 1e-22 A^2/Hz: (S/2) H^2 W = 0.5e-22 * 1e6 * 1e-10 = 5e-27 s^2
    height, width, psd = 1 * PS / FC, 100 * PS, 1e-22
    tau, h = rectangle(height, width)
    variance = jitter.white_variance(psd, tau, h)
    assert variance == approx(psd / 2 * height ** 2 * width, rel=0.01)
    assert math.sqrt(variance) == approx(70.7e-15, rel=0.01)


def test_white_catches_double_sided_slip_and_missing_sqrt():
    tau, h = rectangle(2 * PS / FC, 50 * PS)
    variance = jitter.white_variance(4e-23, tau, h)
    expected = 4e-23 / 2 * (2 * PS / FC) ** 2 * 50 * PS
    assert variance == approx(expected, rel=0.01)
    assert not variance == approx(2 * expected, rel=0.2)
    assert not variance == approx(expected / 2, rel=0.2)


def test_flicker_known_answer():
    # h of 1 ps/fC for 100 ps integrates to 1e-7 s/A; K/f with K = 1e-17 A^2 over 1 kHz to 1 MHz is K ln(1000)
    tau, h = rectangle(PS / FC, 100 * PS)
    freqs = np.logspace(2, 9, 71)
    psd = 1e-17 / freqs
    variance = jitter.flicker_variance(tau, h, freqs, psd, 1e3, 1e6)
    expected = (1e-7) ** 2 * 1e-17 * math.log(1e3)
    assert variance == approx(expected, rel=0.02)


def test_band_integral_of_white_and_of_one_over_f():
    freqs = np.logspace(2, 9, 71)
    assert jitter.band_integral(freqs, np.full(freqs.size, 2.0), 1e3, 1e6) == approx(2 * (1e6 - 1e3), rel=0.01)
    assert jitter.band_integral(freqs, 3.0 / freqs, 1e6, 5e8) == approx(3 * math.log(500), rel=1e-6)


def test_band_outside_the_spectrum_fails():
    freqs = np.logspace(3, 9, 61)
    with pytest.raises(JitterError):
        jitter.band_integral(freqs, 1 / freqs, 1e2, 1e6)


@pytest.mark.parametrize("psd", [[1.0, float("nan"), 1.0], [1.0, -1.0, 1.0], [1.0, 1.0]])
def test_garbled_spectrum_fails(psd):
    with pytest.raises(JitterError):
        jitter.band_integral([1e3, 1e4, 1e5], psd, 1e3, 1e5)


def test_correlated_bias_sum():
    # vbn and vbp fully correlated with equal PSD: the sum has four times it, and opposite gains cancel
    one = np.array([1.0, 2.0])
    both = 4 * one
    assert np.allclose(jitter.weighted_bias_psd(one, one, both, 1.0, 1.0), 4 * one)
    assert np.allclose(jitter.weighted_bias_psd(one, one, both, 1.0, -1.0), 0.0)
    uncorrelated = 2 * one
    assert np.allclose(jitter.weighted_bias_psd(one, one, uncorrelated, 3.0, 4.0), 25 * one)


def test_inconsistent_bias_sum_fails():
    with pytest.raises(JitterError):
        jitter.weighted_bias_psd([1.0], [1.0], [9.0], 1.0, 1.0)


# worst edge

@pytest.mark.parametrize("rise, fall, edge", [(0.9e-12, 0.7e-12, "rise"), (0.7e-12, 0.9e-12, "fall")])
def test_worst_edge_in_both_orders(rise, fall, edge):
    assert jitter.worst_edge(rise, fall) == (edge, max(rise, fall))


@pytest.mark.parametrize("rise, fall", [(float("nan"), 1.0), (1.0, -1.0), (None, 1.0)])
def test_worst_edge_of_garbage_fails(rise, fall):
    with pytest.raises(JitterError):
        jitter.worst_edge(rise, fall)


def test_shares_add_to_hundred():
    found = jitter.shares({"bias": 3.0, "elements": 1.0})
    assert found == {"bias": 75.0, "elements": 25.0}


# kick measurement

def test_second_difference_reads_a_kick_and_its_sign():
    base = 2.1e-9 + np.arange(5) * 1e-15
    kicked = base.copy()
    kicked[2] += 1.5 * PS
    assert jitter.second_difference(kicked, 2) == approx(1.5 * PS, abs=1e-18)
    kicked[2] -= 3 * PS
    assert jitter.second_difference(kicked, 2) == approx(-1.5 * PS, abs=1e-18)


def test_kick_without_quiet_neighbour_fails():
    with pytest.raises(JitterError):
        jitter.second_difference(np.zeros(3), 2)


def test_sensitivity_from_a_synthetic_run():
    # tap8 late by 2 ps in the kicked cycle for 0.5 fC: h = 4 ps/fC; tau from the kicked node's crossing
    count = 5
    starts = np.arange(count) * jitter.PERIOD
    rows = np.tile(np.linspace(0.1, 2.1, len(jitter.CHAIN)) * 1e-9, (count, 1)) + starts[:, None]
    rows[2, -1] += 2 * PS
    column = [net for net, _ in jitter.CHAIN].index("xreplica.xe4.mid")
    kick = {"cycle": 2, "node": "mid", "net": "xreplica.xe4.mid", "timed_on": "xreplica.xe4.mid", "step": 0, "charge": 0.5 * FC,
            "center": {"rise": starts[2] + rows[0, column] - starts[0] - 10 * PS}}
    found = jitter.sensitivities([kick], {"rise": (starts, rows)})
    assert found[0]["h"] == approx(4 * PS / FC, rel=1e-6)
    assert found[0]["tau"] == approx(-10 * PS, abs=1e-15)


def test_follow_takes_each_node_after_the_one_before():
    edges = {("a", "rise"): np.array([1.0, 3.0]), ("b", "fall"): np.array([0.5, 1.5, 3.5])}
    rows = jitter.follow([0.9, 2.9], [("a", "rise"), ("b", "fall")], lambda node, edge: edges[node, edge])
    assert rows.tolist() == [[1.0, 1.5], [3.0, 3.5]]
    with pytest.raises(JitterError):
        jitter.follow([3.2], [("a", "rise"), ("b", "fall")], lambda node, edge: edges[node, edge])


def test_kick_pulses_carry_their_charge_and_must_not_overlap():
    points = jitter.triangle(1e-9, 0.5 * FC)
    times, values = zip(*points)
    assert np.trapezoid(values, times) == approx(0.5 * FC)
    with pytest.raises(JitterError):
        jitter.pwl_text([jitter.triangle(1e-9, FC), jitter.triangle(1.002e-9, FC)])
    assert jitter.pwl_text([jitter.triangle(2e-9, FC), jitter.triangle(1e-9, FC)]).count("e-") > 6


# noise tables

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xreplica.xe4.xf13.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xreplica.xe4.xf13.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xreplica.xe4.xf13.nsg13_lv_nmos_idid\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t1
\t5
\t3
\t4
\t5
 1\t1.0e7
\t1
\t4
\t0
\t4
\t4
"""


def test_raw_table_splits_white_and_flicker(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    names, data = jitter.parse_raw(path)
    spectra = jitter.device_spectra(names, data)
    white, flicker = spectra["xreplica.xe4.xf13"]
    assert white.tolist() == [16.0, 16.0]
    assert flicker.tolist() == [9.0, 0.0]


def test_parts_that_miss_their_total_fail(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(" 0\t1.0e3\n\t1\n\t5\n", " 0\t1.0e3\n\t1\n\t7\n"))
    names, data = jitter.parse_raw(path)
    with pytest.raises(JitterError):
        jitter.device_spectra(names, data)


@pytest.mark.parametrize("text", ["", RAW.split("Values:")[0], RAW.replace("\t4\n\t5\n 1", "\tx\n\t5\n 1")])
def test_missing_or_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(JitterError):
        jitter.parse_raw(path)


def test_absent_raw_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.parse_raw(tmp_path / "none.raw")


def test_hold_current_direction():
    currents = [1e-4, -1e-4, 1e-4, -1e-4, 1e-4]
    jitter.check_holds(currents, "high")
    jitter.check_holds([-value for value in currents], "low")
    with pytest.raises(JitterError):
        jitter.check_holds(currents, "low")
    with pytest.raises(JitterError):
        jitter.check_holds([0.0] * 5, "high")


def test_kick_plan_covers_each_window_and_repeats_one_point():
    offsets = {}
    for edge in ("rise", "fall"):
        for index, (net, _) in enumerate(jitter.CHAIN):
            offsets[edge, net] = (0.1e-9 + index * 0.3e-9, 0.1e-9 + index * 0.3e-9 - 40 * PS)
    levels = {f"q{bit}": 0 for bit in range(48)} | {f"qb{bit}": 0 for bit in range(16)} | {"q22": 1}
    nodes = jitter.kicked_nodes(levels)
    assert next(node["net"] for node in nodes if node["name"] == "switch") == "xreplica.xe4.x4"
    plan, bias_start = jitter.kick_plan(offsets, 10, nodes)
    assert 20 <= 2 * len(plan) <= 50
    assert [kick["cycle"] for kick in plan] == list(range(11, 11 + 2 * len(plan), 2))
    assert bias_start > plan[-1]["cycle"] + jitter.BIAS_CYCLES
    assert plan[-1]["charge"] < 0 and plan[-1]["node"] == jitter.LINEARITY_NODE
    mid = [kick for kick in plan if kick["node"] == "mid" and kick["charge"] > 0]
    start, end = jitter.kick_window(offsets, "rise", next(node for node in nodes if node["name"] == "mid"))
    first = mid[0]["center"]["rise"] - jitter.reference_start(mid[0]["cycle"], "rise")
    last = mid[-1]["center"]["rise"] - jitter.reference_start(mid[-1]["cycle"], "rise")
    assert first == approx(start) and last == approx(end)
    assert start < offsets["rise", "xreplica.xe4.mid"][1] < offsets["rise", "xreplica.n4"][0] < end


def test_switch_plate_is_the_largest_on_and_none_fails():
    levels = {f"q{bit}": 0 for bit in range(48)} | {f"qb{bit}": 0 for bit in range(16)}
    with pytest.raises(JitterError):
        jitter.switch_plate(levels)
    assert jitter.switch_plate(levels | {"q18": 1, "q20": 1}) == "xreplica.xe4.x2"
    assert jitter.switch_plate(levels | {"q23": 1, "qb6": 1}) == "xreplica.xe4.y0"


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_waves(tmp_path / "kicks.dat", jitter.wave_nodes())


def test_monitor_becomes_its_pins_and_a_changed_deck_fails():
    import replica
    lines = jitter.monitor_as_pins(replica.replica_lines())
    assert "xmonpins rt0 0 rt8 0 vdd 0 pin_dummy" in lines
    assert not any(line.startswith(("xmon ", "cwl_mon")) for line in lines)
    with pytest.raises(JitterError):
        jitter.monitor_as_pins([line for line in replica.replica_lines() if not line.startswith("xmon ")])


# bias per line

def bias_gen_devices():
    text = (ROOT / "circuits" / "bias_gen.spice").read_text()
    return [line.split()[0].lower() for line in text.splitlines() if re.match(r"x\w+ ", line)]


def test_bias_gen_devices_fall_into_their_parts():
    devices = bias_gen_devices()
    found = {}
    for device in devices:
        found.setdefault(jitter.bias_part(f"xbias.{device}"), set()).add(device)
    assert found["reference"] == {"xn1", "xn2", "xr1", "xp1", "xp2", "xs1", "xs2", "xs3"}
    branch = {"xp3", "xn3", "xcn", "xp5", "xn5", "xn4", "xp4", "xcp"}
    assert found["replica_branch"] == {name + "r" for name in branch}
    assert found["master_branch"] == {name + "m" for name in branch}
    assert jitter.bias_part("r.xbias.xcpr.r1") == "replica_branch"
    assert jitter.bias_part("xb3.xf2") == "load"


def test_replica_pair_is_stepped_and_saved():
    vbn, vbp = jitter.replica_bias()
    assert (vbn, vbp) == ("vbn_r", "vbp_r")
    assert jitter.wave_nodes()[-2:] == [vbn, vbp]
    sources = jitter.bias_sources(40)
    assert sources[0].split()[:3] == ["istepn", "0", vbn] and sources[1].split()[:3] == ["istepp", "0", vbp]


def test_noise_and_kick_decks_hold_the_master_stub_after_the_replica_and_no_klu(tmp_path):
    import taps
    levels = taps.levels_for(1, 142)
    decks = [jitter.noise_deck("header.spice", "cells.spice", 1.14, levels, "high", tmp_path),
             jitter.transient_deck("header.spice", "cells.spice", 1.14, levels)]
    for deck in decks:
        assert "klu" not in deck.lower()
        assert not re.search(r"(?m)^xmaster .*", deck) and "dly_line" in deck
        assert deck.index("xreplica ") < deck.index("xmaster1 ") < deck.index("xmaster2 ")


def test_bias_noise_deck_gives_each_pair_its_line(tmp_path):
    deck = jitter.bias_noise_deck("header.spice", "cells.spice", 1.14, tmp_path)
    loads = re.findall(r"(?m)^x([ab])\d .* (\S+ \S+) vdd 0 dly_elem$", deck)
    assert sorted(loads) == [("a", "vbn_m vbp_m")] * 8 + [("b", "vbn_r vbp_r")] * 8
    assert "xbias vbn_m vbp_m vbn_r vbp_r vdd 0 bias_gen" in deck
    assert "noise v(vbn_r) vdd" in deck and "noise v(vbp_r) vdd" in deck
    assert "esum_n half 0 vbn_r 0 1" in deck and "esum_p both half vbp_r 0 1" in deck


def spectra_of(devices, freqs):
    """Bias spectra from {device: (a_n, a_p, flicker)}: a device's white density moves vbn by a_n and vbp by
    a_p (V/rtHz, fully correlated); flicker adds a 1/f part of the same shape."""
    table = {}
    for name, sign in (("vbn", (1, 0)), ("vbp", (0, 1)), ("both", (1, 1))):
        parts = {}
        for device, (a_n, a_p, flicker) in devices.items():
            amplitude = sign[0] * a_n + sign[1] * a_p
            parts[device] = (np.full(freqs.size, amplitude ** 2), amplitude ** 2 * flicker * 1e6 / freqs)
        total = sum(white + flick for white, flick in parts.values())
        table[name] = (freqs, total, parts)
    return table


def test_bias_parts_keep_the_correlation_and_split_by_part():
    freqs = np.logspace(2, 9, 71)
    devices = {"xbias.xp2": (10e-9, 5e-9, 0.0), "xbias.xn3r": (8e-9, 0.0, 0.0), "xbias.xp4r": (0.0, -6e-9, 0.0),
               "xbias.xn3m": (0.0, 0.0, 0.0), "xb1.xf0": (1e-9, 1e-9, 1.0)}
    spectra = spectra_of(devices, freqs)
    gain_n, gain_p = -4.0, 6.0  # ps/mV
    parts = jitter.bias_parts(spectra, gain_n, gain_p, 1e3, 5e8)
    band = 5e8 - 1e3
    # ps per volt times V/rtHz, squared, over the band; the reference's two paths add before squaring
    reference = ((gain_n * 10e-9 + gain_p * 5e-9) * 1e3) ** 2 * band
    branch = ((gain_n * 8e-9) * 1e3) ** 2 * band + ((gain_p * -6e-9) * 1e3) ** 2 * band
    load = ((gain_n + gain_p) * 1e-9 * 1e3) ** 2
    assert parts["reference"][0] == approx(reference, rel=0.01) and parts["reference"][1] == 0
    assert sum(parts["replica_branch"]) == approx(branch, rel=0.01)
    assert parts["master_branch"] == (0.0, 0.0)
    assert parts["load"][0] == approx(load * band, rel=0.01)
    assert parts["load"][1] == approx(load * 1e6 * math.log(5e8 / 1e3), rel=0.01)
    white, flicker = jitter.bias_variance(spectra, gain_n, gain_p, 1e3, 5e8)
    assert white == approx(sum(part[0] for part in parts.values()))
    assert flicker == approx(parts["load"][1])


def test_bias_parts_that_miss_the_total_fail():
    freqs = np.logspace(2, 9, 71)
    spectra = spectra_of({"xbias.xp2": (10e-9, 5e-9, 0.0), "xbias.xn3r": (8e-9, 0.0, 0.0)}, freqs)
    freqs, total, devices = spectra["vbn"]
    spectra["vbn"] = (freqs, total * 1.5, devices)
    with pytest.raises(JitterError):
        jitter.bias_parts(spectra, -4.0, 6.0, 1e3, 5e8)


def test_bias_spectra_with_a_missing_device_fail():
    freqs = np.logspace(2, 9, 71)
    spectra = spectra_of({"xbias.xp2": (10e-9, 5e-9, 0.0), "xbias.xn3r": (8e-9, 0.0, 0.0)}, freqs)
    freqs, total, devices = spectra["vbp"]
    spectra["vbp"] = (freqs, total, {"xbias.xp2": devices["xbias.xp2"]})
    with pytest.raises(JitterError):
        jitter.bias_parts(spectra, -4.0, 6.0, 1e3, 5e8)


@pytest.mark.parametrize("nets", [("vbn_r", "vbp_r"), ("vbp_r", "vbn_r")])
def test_bias_sensitivity_solves_both_steps_and_catches_a_swap(nets):
    # vbn moves 3 mV with 0.2 mV on vbp, then both move; tap8 follows -4 ps/mV of vbn and 6 of vbp
    windows = jitter.bias_windows(60)
    levels = {"vbn_r": [0.6, 0.603, 0.6048], "vbp_r": [0.5, 0.5002, 0.5029]}
    cycles = windows[-1] + jitter.BIAS_CYCLES + 3
    time = np.linspace(0, cycles * jitter.PERIOD, cycles * 200 + 1)
    waves = {}
    for net, values in levels.items():
        wave = np.full(time.size, values[0])
        wave[time >= (windows[1] + 1) * jitter.PERIOD - jitter.PERIOD] = values[1]
        wave[time >= (windows[2] + 1) * jitter.PERIOD - jitter.PERIOD] = values[2]
        waves[f"v({net})"] = wave
    starts = np.arange(cycles) * jitter.PERIOD
    delay = np.full(cycles, 2e-9)
    for index, first in enumerate(windows):
        moved = -4 * (levels["vbn_r"][index] - 0.6) * 1e3 + 6 * (levels["vbp_r"][index] - 0.5) * 1e3
        delay[first:first + jitter.BIAS_CYCLES] += moved * PS
    rows = np.zeros((cycles, len(jitter.CHAIN)))
    rows[:, -1] = starts + delay
    if nets == ("vbp_r", "vbn_r"):
        # read swapped, the first step barely moves "vbn"
        with pytest.raises(JitterError):
            jitter.bias_sensitivity(time, waves, {"rise": (starts, rows)}, windows, nets)
        return
    gains = jitter.bias_sensitivity(time, waves, {"rise": (starts, rows)}, windows, nets)
    assert gains["rise"] == pytest.approx((-4.0, 6.0), rel=1e-3)
