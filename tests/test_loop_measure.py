import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopmeasure  # noqa: E402
from loopmeasure import Update  # noqa: E402
from waves import WaveError  # noqa: E402

PERIOD = 2e-9
VDD = 1.2


def test_settle_counts_updates_from_first_move_to_arrival():
    codes = [20, 20, 21, 22, 23, 24, 25, 26, 27, 28, 27, 28, 27, 28, 27, 28, 27, 28]
    assert loopmeasure.settle_updates(codes) == 7


def test_settle_from_above():
    codes = [40, 39, 38, 37, 36, 35, 36, 35, 36, 35, 36, 35, 36, 35]
    assert loopmeasure.settle_updates(codes) == 4


def test_settle_fails_without_settling_or_moving():
    with pytest.raises(WaveError):
        loopmeasure.settle_updates(list(range(20)))
    with pytest.raises(WaveError):
        loopmeasure.settle_updates([5] * 20)


def test_settle_error_is_relative_to_the_model_in_both_orders():
    assert loopmeasure.settle_error_pct(9, 8) == pytest.approx(12.5)
    assert loopmeasure.settle_error_pct(8, 9) == pytest.approx(100 / 9)
    with pytest.raises(WaveError):
        loopmeasure.settle_error_pct(8, 0)


def edges_waveform(rises, stop, width, step=1e-12):
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for rise in rises:
        values[(time >= rise) & (time < rise + width)] = VDD
    return time, values


def synthetic_run(replica_error, master_errors, cycles=96, current=-2e-3):
    """Taps of both lines over a run with clk_div8 every eight cycles."""
    tap0 = np.arange(1, cycles) * PERIOD + 0.1e-9
    stop = (cycles + 2) * PERIOD
    time = np.arange(0, stop, 1e-12)
    fast = {}
    for name, rises in (("v(xtop.mt0)", tap0), ("v(rt0)", tap0)):
        fast[name] = edges_waveform(rises, stop, PERIOD / 2)[1]
    master = tap0 + PERIOD + np.resize(master_errors, len(tap0))
    fast["v(xtop.mt8)"] = edges_waveform(master, stop, PERIOD / 2)[1]
    replica = tap0 + PERIOD + replica_error
    for tap in range(1, 9):
        fast[f"v(rt{tap})"] = edges_waveform(tap0 + tap * (PERIOD + replica_error) / 8, stop, PERIOD / 2)[1]
    fast["v(rt8)"] = edges_waveform(replica, stop, PERIOD / 2)[1]
    fast["i(vdd)"] = np.full_like(time, current)
    clock = np.arange(0, cycles, 8) * PERIOD + 1.1e-9
    updates = [Update(edge + 4e-9, 30, 1, 244, 1, index > 3, index > 6, False) for index, edge in enumerate(clock)]
    return time, fast, updates, clock


def test_loop_figures_on_a_known_run():
    time, fast, updates, clock = synthetic_run(6e-12, [-8e-12, 9e-12])
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)
    assert figures["locked"] == 1
    assert figures["replica_phase_error_ps"] == pytest.approx(6, abs=1.5)
    assert figures["master_error_max_ps"] == pytest.approx(9, abs=1.5)
    assert figures["master_error_mean_ps"] == pytest.approx(0.5, abs=1.5)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-3)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=1)


def test_a_master_error_beyond_one_lsb_is_no_lock():
    time, fast, updates, clock = synthetic_run(0, [-25e-12, 25e-12])
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 0


def test_a_dropped_lock_or_moving_replica_is_no_lock():
    time, fast, updates, clock = synthetic_run(0, [0])
    updates[-2].lock = False
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 0
    time, fast, updates, clock = synthetic_run(0, [0])
    updates[-1].replica = 245
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 0
