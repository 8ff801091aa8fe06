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


def line_taps(fast, prefix, tap0, delay, stop):
    """Nine taps of a line of total delay `delay` (scalar or one per edge), elements alike."""
    delay = np.resize(np.asarray(delay, float), len(tap0))
    for tap in range(9):
        fast[f"v({prefix}{tap})"] = edges_waveform(tap0 + tap * delay / 8, stop, PERIOD / 2)[1]


def synthetic_run(replica_error, master_errors, cycles=96, current=-2e-3, codes=None, master_delay=None, io_current=-0.25e-3):
    """Taps of both lines over a run with clk_div8 every eight cycles."""
    tap0 = np.arange(1, cycles) * PERIOD + 0.1e-9
    stop = (cycles + 2) * PERIOD
    time = np.arange(0, stop, 1e-12)
    fast = {}
    if master_delay is None:
        master_delay = PERIOD + np.resize(master_errors, len(tap0))
    line_taps(fast, "xtop.mt", tap0, master_delay, stop)
    line_taps(fast, "rt", tap0, PERIOD + replica_error, stop)
    fast["i(vdd)"] = np.full_like(time, current)
    fast["i(vddl)"] = np.full_like(time, io_current)
    clock = np.arange(0, cycles, 8) * PERIOD + 1.1e-9
    if codes:
        clock = clock[:len(codes)]
    codes = codes or [30] * len(clock)
    updates = [Update(edge + 4e-9, codes[index], 1, 244, 1, index > 3, index > 6, False)
               for index, edge in enumerate(clock)]
    return time, fast, updates, clock


def test_followed_delay_of_a_known_line():
    tap0 = np.arange(10) * PERIOD
    rises = [tap0 + tap * 2.1e-9 / 8 for tap in range(9)]
    assert loopmeasure.followed_delays(rises, 0, 5 * PERIOD) == pytest.approx(np.full(5, 2.1e-9))


def test_a_line_of_two_periods_reads_two_periods():
    # tap8 of each edge meets the tap0 two edges later, which the nearest-edge reading took as lock
    tap0 = np.arange(12) * PERIOD
    rises = [tap0 + tap * 2 * PERIOD / 8 for tap in range(9)]
    assert loopmeasure.followed_delays(rises, 0, 4 * PERIOD) == pytest.approx(np.full(4, 2 * PERIOD))


def test_a_locked_run_at_two_periods_is_no_lock():
    time, fast, updates, clock = synthetic_run(0, [0], master_delay=2 * PERIOD)
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)
    assert figures["locked"] == 0
    assert figures["master_error_max_ps"] == pytest.approx(PERIOD * 1e12, rel=0.01)


def test_an_edge_still_in_the_line_at_the_next_update_is_left_out():
    tap0 = np.arange(10) * PERIOD
    rises = [tap0 + tap * PERIOD / 8 for tap in range(9)]
    assert len(loopmeasure.followed_delays(rises, 0, 5 * PERIOD)) == 5
    assert len(loopmeasure.followed_delays(rises, 0, 5 * PERIOD, arrive_by=5 * PERIOD)) == 4
    assert len(loopmeasure.followed_delays(rises, 0, 5 * PERIOD, arrive_by=5.01 * PERIOD)) == 5


def test_a_cut_last_edge_of_an_update_is_no_error():
    # the code of the next update shortens the edge that is in flight at the update
    time, fast, updates, clock = synthetic_run(0, [0])
    tap0 = np.arange(1, 96) * PERIOD + 0.1e-9
    delay = np.full(len(tap0), PERIOD)
    for edge in clock:
        delay[np.argmin(np.abs(tap0 - (edge - PERIOD + 0.1e-9)))] = PERIOD - 60e-12
    line_taps(fast, "xtop.mt", tap0, delay, 98 * PERIOD)
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)
    assert figures["master_error_max_ps"] == pytest.approx(0, abs=1.5)
    assert figures["locked"] == 1


def test_followed_delay_needs_nine_taps_and_an_edge():
    with pytest.raises(WaveError):
        loopmeasure.followed_delays([np.arange(3) * PERIOD] * 8, 0, PERIOD)
    with pytest.raises(WaveError):
        loopmeasure.followed_delays([np.arange(3) * PERIOD] * 9, 10 * PERIOD, 11 * PERIOD)


def test_loop_figures_on_a_known_run():
    time, fast, updates, clock = synthetic_run(6e-12, [-8e-12, 9e-12])
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)
    assert figures["locked"] == 1
    assert figures["replica_phase_error_ps"] == pytest.approx(6, abs=1.5)
    assert figures["replica_phase_error_signed_ps"] == pytest.approx(6, abs=1.5)
    assert figures["master_error_max_ps"] == pytest.approx(9, abs=1.5)
    # five clean edges an update: three at -8 ps and two at +9 ps
    assert figures["master_error_mean_ps"] == pytest.approx(-1.2, abs=0.3)
    # 2 mA from the analog top and 0.25 mA from logic_io at 1.2 V
    assert figures["power_mw"] == pytest.approx(2.7, rel=1e-3)
    assert figures["power_core_mw"] == pytest.approx(2.4, rel=1e-3)
    assert figures["power_io_mw"] == pytest.approx(0.3, rel=1e-3)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=1)


def test_a_short_replica_reads_negative():
    time, fast, updates, clock = synthetic_run(-7e-12, [0])
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)
    assert figures["replica_phase_error_signed_ps"] == pytest.approx(-7, abs=1.5)
    assert figures["replica_phase_error_ps"] == pytest.approx(7, abs=1.5)


def test_a_dither_over_codes_two_apart_is_no_lock():
    time, fast, updates, clock = synthetic_run(0, [-25e-12, 25e-12])
    for index, update in enumerate(updates):
        update.code = 30 + 2 * (index % 2)
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 0
    for index, update in enumerate(updates):
        update.code = 30 + index % 2
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 1


def test_the_master_is_judged_from_the_detectors_decision_point():
    # dither at +5 and +24 ps about T with a PD offset of -6 ps: -1 and +18 ps from the decision point
    time, fast, updates, clock = synthetic_run(0, [5e-12, 24e-12])
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 0
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12,
                                       decision_offset=-6e-12)
    assert figures["locked"] == 1
    assert figures["master_decision_error_max_ps"] == pytest.approx(18, abs=1.5)
    # the offset's sign matters: +6 ps puts both codes above the decision point, by 11 and 30 ps
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12,
                                    decision_offset=6e-12)["locked"] == 0


def test_a_code_on_the_decision_point_may_dither_either_way():
    # +0.4 and +19.6 ps from the decision point with a 19.2 ps LSB: the near code sits on the point
    time, fast, updates, clock = synthetic_run(0, [0.4e-12, 19.6e-12])
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=19.2e-12)["locked"] == 1
    # the same dither 3 ps higher no longer brackets the point
    time, fast, updates, clock = synthetic_run(0, [3.4e-12, 22.6e-12])
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=19.2e-12)["locked"] == 0


def test_a_dropped_lock_or_moving_replica_is_no_lock():
    time, fast, updates, clock = synthetic_run(0, [0])
    updates[-2].lock = False
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 0
    time, fast, updates, clock = synthetic_run(0, [0])
    updates[-1].replica = 245
    assert loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)["locked"] == 0


def test_a_replica_held_fewer_than_four_updates_is_no_lock():
    time, fast, updates, clock = synthetic_run(0, [0])
    for update in updates[:-3]:
        update.rep_valid = False
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)
    assert figures["locked"] == 0 and figures["held_updates"] == 3
    updates[-4].rep_valid = True
    figures = loopmeasure.loop_figures(time, fast, updates, clock, PERIOD, VDD, line_lsb=20e-12)
    assert figures["locked"] == 1 and figures["held_updates"] == 4


STEP_CODES = [24, 24, 25, 26, 27, 28, 29, 30, 31, 30, 31, 30, 31, 30, 31, 30]


def step_run(codes=STEP_CODES, replica_error=3e-12):
    return synthetic_run(replica_error, [0], cycles=8 * len(codes) + 2, codes=codes)


def test_selection_counts_from_the_first_move_to_rep_valid():
    assert loopmeasure.selection_updates(STEP_CODES, 12) == 11
    assert loopmeasure.selection_updates(STEP_CODES, 2) == 1


def test_selection_without_rep_valid_is_the_run_as_a_lower_bound():
    assert loopmeasure.selection_updates(STEP_CODES, None) == 15


def test_selection_fails_on_a_garbled_index_or_a_still_code():
    with pytest.raises(WaveError):
        loopmeasure.selection_updates(STEP_CODES, 1)
    with pytest.raises(WaveError):
        loopmeasure.selection_updates(STEP_CODES, len(STEP_CODES))
    with pytest.raises(WaveError):
        loopmeasure.selection_updates([30] * 16, 8)


def test_first_valid_needs_lock_and_rep_valid():
    time, fast, updates, clock = step_run()
    assert loopmeasure.first_valid(updates) == 7
    for update in updates[:10]:
        update.lock = False
    assert loopmeasure.first_valid(updates) == 10
    for update in updates:
        update.rep_valid = False
    assert loopmeasure.first_valid(updates) is None


def test_step_run_shows_count_sign_settling_and_selection():
    time, fast, updates, clock = step_run()
    figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, (244, 1))
    assert figures["count_ok"] and figures["sign_ok"] and figures["replica_ok"]
    assert figures["settle_updates"] == 6
    assert figures["lock_update"] == 4 and figures["valid_update"] == 7
    assert figures["selection_updates"] == 6
    assert figures["replica"] == (244, 1)
    assert figures["replica_phase_error_signed_ps"] == pytest.approx(3, abs=1.5)
    assert figures["locked"] == 1


def test_step_run_with_a_wrong_sign_or_count_is_no_lock():
    falling = [36, 36, 35, 34, 33, 32, 31, 30, 31, 30, 31, 30, 31, 30, 31, 30]
    time, fast, updates, clock = step_run(falling, 0)
    figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, (244, 1))
    assert not figures["sign_ok"] and figures["locked"] == 0
    time, fast, updates, clock = step_run(replica_error=0)
    # clk_div8 every seven cycles: a divider that miscounts
    clock = np.arange(0, 7 * len(STEP_CODES), 7) * PERIOD + 1.1e-9
    for update, edge in zip(updates, clock):
        update.time = edge + 4e-9
    figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, (244, 1))
    assert not figures["count_ok"] and figures["locked"] == 0


def test_step_run_takes_r_within_one_of_the_settling_run_in_both_directions():
    time, fast, updates, clock = step_run()
    for settled, locked in (((243, 1), 1), ((245, 1), 1), ((242, 1), 0), ((246, 1), 0), ((244, 0), 0)):
        figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, settled)
        assert figures["replica_ok"] == bool(locked) and figures["locked"] == locked


def test_step_run_without_rep_valid_held_over_the_window_is_no_lock():
    time, fast, updates, clock = step_run()
    for update in updates[:-3]:
        update.rep_valid = False
    figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, (244, 1))
    assert figures["held_updates"] == 3 and figures["locked"] == 0
    assert figures["selection_updates"] == 12
    for update in updates:
        update.rep_valid = False
    figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, (244, 1))
    assert figures["valid_update"] is None and figures["selection_updates"] == 15 and figures["locked"] == 0


def test_step_run_with_the_replica_moving_in_the_window_is_no_lock():
    time, fast, updates, clock = step_run()
    updates[-3].replica = 243
    figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, (244, 1))
    assert figures["held_updates"] == 2 and figures["locked"] == 0


def test_step_run_that_drops_lock_is_no_lock():
    time, fast, updates, clock = step_run()
    updates[9].lock = False
    figures = loopmeasure.step_figures(time, fast, updates, clock, PERIOD, VDD, 20e-12, (244, 1))
    assert figures["locked"] == 0


def test_power_counts_every_supply_and_needs_each():
    time, fast, updates, clock = synthetic_run(0, [0], io_current=-1e-3)
    powers = loopmeasure.ip_power(time, fast, 0, VDD)
    assert powers["total"] == pytest.approx(3.6e-3, rel=1e-3)
    swapped = dict(fast, **{"i(vdd)": fast["i(vddl)"], "i(vddl)": fast["i(vdd)"]})
    assert loopmeasure.ip_power(time, swapped, 0, VDD)["vddl"] == pytest.approx(2.4e-3, rel=1e-3)
    del fast["i(vddl)"]
    with pytest.raises(WaveError):
        loopmeasure.ip_power(time, fast, 0, VDD)


def test_power_fails_when_no_supply_delivers():
    time, fast, updates, clock = synthetic_run(0, [0], current=1e-3, io_current=0.0)
    with pytest.raises(WaveError):
        loopmeasure.ip_power(time, fast, 0, VDD)


def test_time_steps_read_median_and_largest_from_start_on():
    # 10 ps steps to 1 ns, then 40 ps steps with one of 25 ps
    time = np.concatenate([np.arange(0, 1e-9, 10e-12), 1e-9 + np.array([0, 40, 80, 105, 145, 185]) * 1e-12])
    median, largest = loopmeasure.time_steps(time, 1e-9)
    assert median == pytest.approx(40e-12)
    assert largest == pytest.approx(40e-12)
    median, largest = loopmeasure.time_steps(time, 0)
    assert median == pytest.approx(10e-12)
    assert largest == pytest.approx(40e-12)


def test_time_steps_need_points_in_order():
    with pytest.raises(WaveError):
        loopmeasure.time_steps([0, 1e-12, 2e-12], 1.5e-12)
    with pytest.raises(WaveError):
        loopmeasure.time_steps([0, 2e-12, 1e-12, 3e-12], 0)
    with pytest.raises(WaveError):
        loopmeasure.time_steps([0, 1e-12, 1e-12, 3e-12], 0)


LONGER = PERIOD + 30e-12
# climb from 24, held r from update 8, period step in update 16, rep_valid low 17 to 20, new dither from 18
PERIOD_STEP_CODES = STEP_CODES + [31, 32, 33, 32, 33, 32, 33, 32, 33, 32, 33]
PERIOD_STEP_INDEX = 16


def period_step_run(codes=PERIOD_STEP_CODES, step_index=PERIOD_STEP_INDEX, after=LONGER, replica_error=2e-12):
    """A synthetic run whose reference lengthens to `after` from the cycle that starts update step_index."""
    cycles = 8 * len(codes) + 2
    periods = np.where(np.arange(cycles) < 8 * step_index + 1, PERIOD, after)
    tap0 = 0.1e-9 + np.concatenate(([0], np.cumsum(periods[:-1])))
    stop = tap0[-1] + 3 * after
    time = np.arange(0, stop, 1e-12)
    fast = {}
    line_taps(fast, "xtop.mt", tap0, periods, stop)
    line_taps(fast, "rt", tap0, periods + replica_error, stop)
    fast["i(vdd)"] = np.full_like(time, -2e-3)
    fast["i(vddl)"] = np.full_like(time, -0.25e-3)
    clock = tap0[0:8 * len(codes):8] + 1.0e-9
    updates = []
    for index, edge in enumerate(clock):
        replica = 244 if index < 21 else 256
        valid = 8 <= index < 17 or index >= 21
        updates.append(Update(edge + 4e-9, codes[index], 1, replica, 1, index > 3, valid, False))
    return time, fast, updates, clock, tap0[8 * step_index + 1]


def period_step_figures(run, settled=(244, 1), model=(256, 1), after=LONGER):
    time, fast, updates, clock, step_time = run
    return loopmeasure.period_step_figures(time, fast, updates, clock, (PERIOD, after), VDD, 20e-12,
                                           PERIOD_STEP_INDEX, step_time, settled, model)


def test_recheck_counts_from_the_step_to_rep_valid_again():
    updates = period_step_run()[2]
    assert loopmeasure.recheck_updates(updates, 16) == (5, 17, 21)
    assert loopmeasure.recheck_updates(updates, 14) == (7, 17, 21)


def test_recheck_without_a_drop_or_a_return_is_the_run_from_the_step():
    updates = period_step_run()[2]
    for update in updates:
        update.rep_valid = True
    assert loopmeasure.recheck_updates(updates, 16) == (11, None, None)
    for update in updates[17:]:
        update.rep_valid = False
    assert loopmeasure.recheck_updates(updates, 16) == (11, 17, None)
    with pytest.raises(WaveError):
        loopmeasure.recheck_updates(updates, len(updates))
    with pytest.raises(WaveError):
        loopmeasure.recheck_updates(updates, 0)


def test_period_step_run_on_a_known_run():
    figures = period_step_figures(period_step_run())
    assert figures["count_ok"] and figures["sign_ok"] and figures["step_sign_ok"] and figures["hold_ok"]
    assert figures["held_before"] == (244, 1) and figures["replica"] == (256, 1)
    assert (figures["drop_update"], figures["valid_again_update"], figures["recheck_updates"]) == (17, 21, 5)
    # the window is judged at the new period, where the lines sit
    assert figures["replica_phase_error_signed_ps"] == pytest.approx(2, abs=1)
    assert abs(figures["master_error_mean_ps"]) < 1
    assert figures["locked"] == 1


def test_window_at_the_old_period_reads_the_step_as_error():
    figures = period_step_figures(period_step_run(), after=PERIOD)
    assert figures["replica_phase_error_signed_ps"] == pytest.approx(32, abs=1.5)
    assert figures["locked"] == 0


def test_period_step_run_compares_r_with_the_settling_run_before_and_the_model_after():
    for settled, model, locked in (((243, 1), (257, 1), 1), ((245, 1), (255, 1), 1), ((242, 1), (256, 1), 0),
                                   ((244, 1), (258, 1), 0), ((244, 1), (254, 1), 0), ((244, 1), (256, 0), 0)):
        assert period_step_figures(period_step_run(), settled, model)["locked"] == locked


def test_period_step_run_without_a_recheck_or_with_lock_dropped_is_no_lock():
    run = period_step_run()
    for update in run[2]:
        update.rep_valid = update.rep_valid or update.lock
    figures = period_step_figures(run)
    assert figures["drop_update"] is None and figures["recheck_updates"] == 11 and figures["locked"] == 0
    run = period_step_run()
    run[2][14].lock = False
    assert period_step_figures(run)["locked"] == 0


def test_period_step_run_with_the_dither_on_the_wrong_side_is_no_lock():
    codes = PERIOD_STEP_CODES[:17] + [30, 29, 28, 29, 28, 29, 28, 29, 28, 29]
    assert period_step_figures(period_step_run(codes))["step_sign_ok"] is False
    codes = PERIOD_STEP_CODES[:17] + [31, 30, 31, 30, 31, 30, 31, 30, 31, 30]
    assert period_step_figures(period_step_run(codes))["locked"] == 0


def test_a_dither_one_code_up_shares_a_code_with_the_old_one():
    codes = PERIOD_STEP_CODES[:17] + [31, 32, 31, 32, 31, 32, 31, 32, 31, 32]
    figures = period_step_figures(period_step_run(codes))
    assert figures["step_sign_ok"] is True and figures["locked"] == 1
    codes = PERIOD_STEP_CODES[:17] + [30, 31, 32, 31, 32, 31, 30, 31, 30, 31]
    assert period_step_figures(period_step_run(codes))["step_sign_ok"] is False


def test_a_shorter_period_wants_the_dither_lower():
    codes = PERIOD_STEP_CODES[:17] + [29, 30, 29, 30, 29, 30, 29, 30, 29, 30]
    shorter = PERIOD - 30e-12
    figures = period_step_figures(period_step_run(codes, after=shorter), after=shorter)
    assert figures["step_sign_ok"] is True
    figures = period_step_figures(period_step_run(after=shorter), after=shorter)
    assert figures["step_sign_ok"] is False and figures["locked"] == 0


def test_period_step_outside_its_update_fails():
    time, fast, updates, clock, step_time = period_step_run()
    for moved in (step_time - 4 * PERIOD, step_time + 2 * PERIOD):
        with pytest.raises(WaveError, match="misses update"):
            loopmeasure.period_step_figures(time, fast, updates, clock, (PERIOD, LONGER), VDD, 20e-12,
                                            PERIOD_STEP_INDEX, moved, (244, 1), (256, 1))
