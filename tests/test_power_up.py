import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import power_up  # noqa: E402
from power_up import BIAS_NODES, REFERENCE, PowerUpError  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.14
PERIOD = 1 / power_up.FREQUENCY
STEP = 5 * PS
EDGE = 20 * PS


def square(time, rises, high=None):
    """A 0-to-VDD wave with 20 ps edges: high for half a period from each rise (or for high seconds)."""
    width = PERIOD / 2 if high is None else high
    points = []
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + width - EDGE / 2, VDD), (rise + width + EDGE / 2, 0.0)]
    if not points:
        return np.zeros_like(time)
    at, level = zip(*points)
    return np.interp(time, at, level, left=0.0, right=0.0)


def line_taps(time, delay):
    """Taps 0 to 8 of a line whose delay at each reference edge is delay(edge time)."""
    starts = np.arange(PERIOD / 4, time[-1] - 10 * NS, PERIOD)
    return [square(time, [start + tap * delay(start) / 8 for start in starts]) for tap in range(9)]


def run_waves(stop=1200 * NS, delay=lambda t: 1.3 * NS, start=150 * NS, settle=None, never=False, hc_until=300 * NS):
    """Waveforms as power_up.py reads them back: supply ramp, bias nodes, reference current, line, detectors.

    settle maps a bias node to the time it comes within 1% of its final level (default 200 ns).
    """
    time = np.arange(0, stop, STEP)
    supply = np.minimum(time / power_up.RAMP_S, 1.0) * VDD
    waves = {"v(vdd)": supply}
    # a start-up kick of 2.5 uA during the ramp, then off until start
    kick = np.where((time > 8 * NS) & (time < 30 * NS), 2.5e-6, 0.0)
    reference = np.where(time >= start, 8e-6, kick) if not never else kick
    waves[REFERENCE] = -reference
    settle = settle or {}
    for node in BIAS_NODES:
        final = 0.6
        when = settle.get(node, 200 * NS)
        # linear to 0.9 of its level, then within 1% from `when` on
        level = np.where(time < when, 0.9 * final * np.minimum(time / when, 1.0), final)
        waves[f"v({node})"] = supply - level if node.startswith("xtop.vbp") else level
    for tap, wave in enumerate(line_taps(time, delay)):
        waves[f"v(xtop.mt{tap})"] = wave
    clock_rises = np.arange(PERIOD, stop, 8 * PERIOD)
    waves["v(clk_div8)"] = square(time, clock_rises, high=4 * PERIOD)
    waves["v(pd_q)"] = np.zeros_like(time)
    waves["v(hc_q)"] = np.where(time < hc_until, VDD, 0.0)
    return time, waves


# edges and decisions

def test_line_delays_known_delay():
    time = np.arange(0, 40 * NS, STEP)
    taps = line_taps(time, lambda t: 1.3 * NS)
    found = power_up.line_delays(time, taps, np.full_like(time, VDD), PERIOD)
    assert len(found) == 18
    assert all(delay == pytest.approx(1.3 * NS, abs=0.5 * PS) for _, delay in found)
    assert found[0][0] == pytest.approx(PERIOD / 4, abs=0.5 * PS)


def test_line_delays_longer_than_the_period():
    # 2.3 T in all: the k-th edge at tap 8 is not the k-th at tap 0, and the tap-by-tap match finds it
    time = np.arange(0, 60 * NS, STEP)
    taps = line_taps(time, lambda t: 2.3 * PERIOD)
    found = power_up.line_delays(time, taps, np.full_like(time, VDD), PERIOD)
    assert found and all(delay == pytest.approx(2.3 * PERIOD, abs=0.5 * PS) for _, delay in found)


def test_line_delays_leave_out_an_element_longer_than_the_period():
    time = np.arange(0, 60 * NS, STEP)
    taps = line_taps(time, lambda t: 8 * PERIOD)
    assert power_up.line_delays(time, taps, np.full_like(time, VDD), PERIOD) == []


def test_decisions_follow_the_wave():
    time = np.arange(0, 60 * NS, STEP)
    supply = np.full_like(time, VDD)
    clock = square(time, np.arange(PERIOD, 60 * NS, 8 * PERIOD), high=4 * PERIOD)
    # falling edges at 5 T, 13 T, 21 T ...: high around the second one only
    wave = np.where((time > 10 * PERIOD) & (time < 16 * PERIOD), VDD, 0.0)
    found = power_up.decisions(time, clock, wave, supply)
    assert [round(t / PERIOD) for t, _ in found[:3]] == [5, 13, 21]
    assert [bit for _, bit in found[:3]] == [0, 1, 0]


def test_settle_time():
    time = np.arange(0, 10.0)
    values = np.array([0, 5, 9, 9.8, 10.3, 9.95, 10, 10, 10, 10])
    assert power_up.settle_time(time, values, 10.0, 0.01) == 5.0
    assert power_up.settle_time(time, values, 10.0, 0.05) == 3.0
    values[-1] = 11
    assert power_up.settle_time(time, values, 10.0, 0.01) is None


# the whole analysis

def test_analysis_figures():
    def delay(t):
        # twice its final delay until 150 ns, then settling with a 20 ns time constant
        return 1.3 * NS * (1 + np.exp(-max(t - 150 * NS, 0) / (20 * NS)))

    time, waves = run_waves(delay=delay)
    figures, lines = power_up.analyse(time, waves, VDD)
    assert figures["bias_start_ns"] == pytest.approx(50, abs=0.01)
    assert figures["bias_settled_ns"] == pytest.approx(100, abs=0.01)
    assert figures["line_final_ns"] == pytest.approx(1.3, abs=0.001)
    # below T once 1 + exp(-x/20) < T/1.3, from the first edge after that
    cross = 150 - 20 * np.log(PERIOD / (1.3 * NS) - 1)
    assert 0 < figures["line_in_range_ns"] + 100 - cross < PERIOD / NS + 0.01
    settled = 150 + 20 * np.log(100)
    assert 0 < figures["line_settled_ns"] + 100 - settled < PERIOD / NS + 0.01
    assert figures["last_hc_ns"] == pytest.approx(200, abs=8 * PERIOD / NS)
    # rst_n at 1.1 us; clk_div8 rises at T + 8kT, the core leaves reset on the second rise and samples 4 T later
    second = np.ceil((power_up.RAMP_S + power_up.RESET_HOLD_S - PERIOD) / (8 * PERIOD)) + 1
    assert figures["decision_ns"] == pytest.approx((PERIOD + (second * 8 + 4) * PERIOD - power_up.RAMP_S) / NS, abs=0.01)
    assert figures["decision_line_ns"] == pytest.approx(1.3, abs=0.001)
    assert figures["decision_hc"] == 0
    assert any("detector readings" in line for line in lines)


@pytest.mark.parametrize("late", [BIAS_NODES[0], BIAS_NODES[3]])
def test_bias_settled_is_the_latest_node(late):
    time, waves = run_waves(settle={late: 320 * NS})
    figures, _ = power_up.analyse(time, waves, VDD)
    assert figures["bias_settled_ns"] == pytest.approx(220, abs=0.01)


def test_hc_at_the_first_decision_fails():
    time, waves = run_waves(hc_until=1150 * NS)
    with pytest.raises(PowerUpError, match="HC 1"):
        power_up.analyse(time, waves, VDD)


def test_bias_beyond_the_hold_fails():
    time, waves = run_waves(stop=1300 * NS, settle={BIAS_NODES[2]: 1110 * NS})
    with pytest.raises(PowerUpError, match="beyond the hold"):
        power_up.analyse(time, waves, VDD)


def test_run_too_short_for_the_decision_fails():
    time, waves = run_waves(stop=1000 * NS)
    with pytest.raises(PowerUpError, match="rising edges after"):
        power_up.analyse(time, waves, VDD)


def test_no_start_fails():
    time, waves = run_waves(never=True)
    with pytest.raises(PowerUpError, match="never started"):
        power_up.analyse(time, waves, VDD)


def test_bias_still_moving_at_the_end_fails():
    time, waves = run_waves(settle={BIAS_NODES[1]: 1190 * NS})
    waves[f"v({BIAS_NODES[1]})"][-1] = 0.3
    with pytest.raises(PowerUpError, match="not within"):
        power_up.analyse(time, waves, VDD)


def test_line_beyond_the_period_fails():
    time, waves = run_waves(delay=lambda t: 1.05 * PERIOD)
    with pytest.raises(PowerUpError, match="beyond T"):
        power_up.analyse(time, waves, VDD)


def test_dead_line_fails():
    time, waves = run_waves()
    for tap in range(9):
        waves[f"v(xtop.mt{tap})"] = np.zeros_like(time)
    with pytest.raises(PowerUpError, match="no edge"):
        power_up.analyse(time, waves, VDD)


def test_deck_holds_the_ramp_and_the_word():
    text = power_up.deck(Path("/h.spice"), Path("/n.spice"), 1.14)
    assert text.startswith("* ")
    assert f"pwl(0 0 {power_up.RAMP_S:.6g} 1.14)" in text
    assert " uic" in text
    assert ".include \"/h.spice\"" in text and ".include \"/n.spice\"" in text
    top = [line for line in text.splitlines() if line.startswith("xtop ")][0]
    # every code, band, replica and reset pin tied low
    assert top.split()[11:] == ["0"] * 74


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "power_up.dat"
    with pytest.raises(PowerUpError, match="no waveform file"):
        power_up.read_run(path)
    names = power_up.wave_names()
    path.write_text(" time " + " ".join(names) + "\n" + "1e-9 " + " ".join(["0.5"] * (len(names) - 1)) + "\n")
    with pytest.raises(PowerUpError):
        power_up.read_run(path)
    path.write_text(" time " + " ".join(reversed(names)) + "\n" + "1e-9 " + " ".join(["0.5"] * len(names)) + "\n")
    with pytest.raises(PowerUpError, match="expected"):
        power_up.read_run(path)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    with pytest.raises(PowerUpError, match="no such file"):
        power_up.main()
