"""Figures of the whole-loop run, from its waveforms."""

import dataclasses

import numpy as np

from waves import WaveError, bits_to_int, crossings, pulse_widths, sample_at

@dataclasses.dataclass
class Update:
    time: float
    code: int
    band: int
    replica: int
    replica_band: int
    lock: bool
    rep_valid: bool
    cal_fail: bool


def decode_updates(slow_time, slow, clock_rises, vdd, settle=4e-9):
    """The logic's outputs after each clk_div8 rising edge, read from the bridge nodes."""
    level = vdd / 2
    updates = []
    for edge in clock_rises:
        instant = edge + settle
        if instant > slow_time[-1]:
            break

        def bits(names):
            return bits_to_int([sample_at(slow_time, slow[name], [instant])[0] for name in names], level)

        code = bits([f"v(cmi{bit})" for bit in range(5, -1, -1)])
        band = bits(["v(bmi1)", "v(bmi0)"])
        elements = [bits([f"v(di{6 * element + bit})" for bit in range(5, -1, -1)]) for element in range(8)]
        bands = [bits([f"v(bdi{2 * element + 1})", f"v(bdi{2 * element})"]) for element in range(8)]
        if len(set(bands)) != 1:
            raise WaveError(f"replica elements carry different bands {bands} at {instant:.4g} s")
        if max(elements) - min(elements) > 1:
            raise WaveError(f"replica element codes {elements} spread by more than one at {instant:.4g} s")
        flags = {name: bits([f"v({name})"]) == 1 for name in ("lock", "rep_valid", "cal_fail")}
        updates.append(Update(instant, code, band, sum(elements), bands[0], **flags))
    if not updates:
        raise WaveError("no clk_div8 edge inside the run")
    return updates


def settle_updates(codes):
    """Updates from the first move of the master code to its first arrival in the final dither range."""
    codes = list(codes)
    if len(codes) < 12:
        raise WaveError(f"{len(codes)} updates are too few to judge settling")
    final = codes[-8:]
    low, high = min(final), max(final)
    if high - low > 2:
        raise WaveError(f"the code never settles: the last updates span {low} to {high}")
    moved = next((index for index in range(1, len(codes)) if codes[index] != codes[0]), None)
    if moved is None:
        raise WaveError("the master code never moves")
    start = codes[0]
    rising = start < low
    arrived = next(index for index in range(moved, len(codes))
                   if (codes[index] >= low if rising else codes[index] <= high))
    return arrived - moved + 1


def settle_error_pct(transistor_updates, model_updates):
    if model_updates <= 0:
        raise WaveError("the model settles in no update")
    return 100.0 * abs(transistor_updates - model_updates) / model_updates


def followed_delays(tap_rises, start, stop, arrive_by=None):
    """Line delay of each tap0 rise in [start, stop), following the edge from tap to tap up to tap8.

    Each tap's edge is the first rise after the previous tap's, so a line that is 2T long reads 2T
    here and never as a line of one period whose tap8 meets the next tap0. With arrive_by, an edge
    that reaches tap8 at or after that instant is left out.
    """
    if len(tap_rises) != 9:
        raise WaveError(f"a line has nine taps, got {len(tap_rises)}")
    taps = [np.sort(np.asarray(rises, float)) for rises in tap_rises]
    delays = []
    for begin in taps[0][(taps[0] >= start) & (taps[0] < stop)]:
        edge = begin
        for rises in taps[1:]:
            later = rises[rises > edge]
            if later.size == 0:
                edge = None
                break
            edge = later[0]
        if edge is not None and (arrive_by is None or edge < arrive_by):
            delays.append(edge - begin)
    if not delays:
        raise WaveError(f"no edge passes tap0 to tap8 between {start:.4g} s and {stop:.4g} s")
    return np.array(delays)


def line_errors(tap_rises, clock_rises, start, period, skip_cycles=2):
    """Line delay minus T for the edges of every update from start on that no code change can cut.

    The master's code changes just after a clk_div8 rise, so an edge counts only if it enters the line
    skip_cycles after one rise and reaches tap8 before the next.
    """
    errors = []
    for begin, end in zip(clock_rises[:-1], clock_rises[1:]):
        if begin < start:
            continue
        try:
            errors.extend(followed_delays(tap_rises, begin + skip_cycles * period, end, arrive_by=end) - period)
        except WaveError:
            continue
    if not errors:
        raise WaveError("no clean cycle in the measured window")
    return np.array(errors)


def tap_rises(time, fast, prefix, vdd):
    return [crossings(time, fast[f"v({prefix}{tap})"], vdd / 2, "rise") for tap in range(9)]


def edges_per_update(tap0_rises, clock_rises):
    """Line input edges between successive clk_div8 rises: the divider's count."""
    tap0_rises = np.asarray(tap0_rises)
    return [int(np.count_nonzero((tap0_rises >= begin) & (tap0_rises < end)))
            for begin, end in zip(clock_rises[:-1], clock_rises[1:])]


def held_count(updates):
    """Updates at the end of the run with rep_valid high and one replica code."""
    count = 0
    while count < len(updates) and updates[-1 - count].rep_valid and updates[-1 - count].replica == updates[-1].replica:
        count += 1
    return count


def supply_power(fast_time, fast, start, vdd, source="vdd"):
    """Mean power in watts drawn from one supply source from start on (ngspice's source current is negative)."""
    window = fast_time >= start
    if window.sum() < 10:
        raise WaveError("too few samples for the supply power")
    name = f"i({source})"
    if name not in fast:
        raise WaveError(f"no current of supply {source} in the waveforms")
    current = -np.trapezoid(fast[name][window], fast_time[window]) / (fast_time[window][-1] - fast_time[window][0])
    if not np.isfinite(current):
        raise WaveError(f"supply {source} current is not a number")
    return current * vdd


def ip_power(fast_time, fast, start, vdd, sources=("vdd", "vddl")):
    """{source: watts} for every supply of the IP and their sum under "total"; the sum must be positive."""
    powers = {source: supply_power(fast_time, fast, start, vdd, source) for source in sources}
    powers["total"] = sum(powers.values())
    if not powers["total"] > 0:
        raise WaveError(f"the supplies deliver no power ({powers['total']:g} W)")
    return powers


def narrowest_pulse(fast_time, fast, start, vdd):
    widths = []
    for tap in range(1, 9):
        high, low = pulse_widths(fast_time, fast[f"v(rt{tap})"], vdd / 2, start, fast_time[-1])
        widths.extend(high)
        widths.extend(low)
    if not widths:
        raise WaveError("no replica pulse in the run")
    return min(widths)


def time_steps(time, start):
    """Median and largest simulator step from start on, in seconds, from the run's accepted time points."""
    points = np.asarray(time, float)
    points = points[points >= start]
    if points.size < 3:
        raise WaveError(f"{points.size} time points after {start:.4g} s are too few to judge the step")
    steps = np.diff(points)
    if np.any(steps <= 0):
        raise WaveError("the time points repeat or run backwards")
    return float(np.median(steps)), float(np.max(steps))


def window_figures(fast_time, fast, updates, clock_rises, period, vdd, line_lsb, start, decision_offset=0.0):
    """Master and replica errors, power and narrowest pulse over the updates from start on.

    The master dithers about its detector's decision point, which lies decision_offset (the PD offset,
    off_pd_s) below T in line delay. It counts as locked when its edges bracket that point to within
    one element LSB (line_lsb / 8, about how well the fit places the point), when its codes over the
    window are two adjacent ones, and when it lies within T/4 of T against a harmonic lock. The size
    of the step between the two codes is the line's DNL, which make line-sweep judges.
    """
    master = line_errors(tap_rises(fast_time, fast, "xtop.mt", vdd), clock_rises, start, period)
    replica = line_errors(tap_rises(fast_time, fast, "rt", vdd), clock_rises, start, period)
    from_decision = master + decision_offset
    tolerance = line_lsb / 8
    codes = [update.code for update in updates if update.time >= start]
    brackets = bool(np.min(from_decision) <= tolerance and np.max(from_decision) >= -tolerance
                    and len(codes) > 0 and max(codes) - min(codes) <= 1)
    master_ok = bool(np.max(np.abs(master)) <= period / 4 and brackets)
    return {
        "master_ok": master_ok,
        "replica_phase_error_ps": abs(float(np.mean(replica))) * 1e12,
        "replica_phase_error_signed_ps": float(np.mean(replica)) * 1e12,
        "replica_phase_error_max_ps": float(np.max(np.abs(replica))) * 1e12,
        "master_error_max_ps": float(np.max(np.abs(master))) * 1e12,
        "master_error_mean_ps": float(np.mean(master)) * 1e12,
        "master_decision_error_max_ps": float(np.max(np.abs(from_decision))) * 1e12,
        "min_pulse_pct": 100.0 * narrowest_pulse(fast_time, fast, updates[0].time, vdd) / period,
        **power_figures(ip_power(fast_time, fast, start, vdd)),
    }


def power_figures(powers):
    """The loop's power figures in mW: every supply together, the analog top's and logic_io's."""
    return {"power_mw": powers["total"] * 1e3, "power_core_mw": powers["vdd"] * 1e3, "power_io_mw": powers["vddl"] * 1e3}


def loop_figures(fast_time, fast, updates, clock_rises, period, vdd, line_lsb, held_updates=4, decision_offset=0.0):
    """Figures of a whole run: locked once the replica has been chosen and held for held_updates."""
    if len(updates) < held_updates + 2:
        raise WaveError("too few updates in the run")
    held = held_count(updates)
    first_lock = next((index for index, update in enumerate(updates) if update.lock), None)
    lock_kept = first_lock is not None and all(update.lock for update in updates[first_lock:])
    start = updates[-held_updates].time
    figures = window_figures(fast_time, fast, updates, clock_rises, period, vdd, line_lsb, start, decision_offset)
    figures["held_updates"] = held
    figures["locked"] = int(held >= held_updates and lock_kept and figures["master_ok"]
                            and not any(update.cal_fail for update in updates))
    return figures


def first_valid(updates):
    """Index of the first update with lock and rep_valid both high, or None."""
    return next((index for index, update in enumerate(updates) if update.lock and update.rep_valid), None)


def selection_updates(codes, valid_index):
    """Updates from the master code's first move to the first one with lock and rep_valid: climb, lock and
    the replica's search.

    A run in which rep_valid never rises gives its updates after the first move plus one, a lower bound.
    """
    codes = list(codes)
    moved = next((index for index in range(1, len(codes)) if codes[index] != codes[0]), None)
    if moved is None:
        raise WaveError("the master code never moves")
    if valid_index is None:
        return len(codes) - moved + 1
    if not 0 <= valid_index < len(codes):
        raise WaveError(f"rep_valid update {valid_index} lies outside the {len(codes)} updates")
    if valid_index < moved:
        raise WaveError(f"rep_valid rose at update {valid_index}, before the master code moved at {moved}")
    return valid_index - moved + 1


def line_edge_counts(fast_time, fast, updates, vdd):
    """Rising line edges at tap0 in each update, and whether every update has eight."""
    counts = edges_per_update(crossings(fast_time, fast["v(xtop.mt0)"], vdd / 2, "rise"),
                              [update.time for update in updates])
    return counts, all(count == 8 for count in counts)


def climb_check(codes):
    """Updates to settle, and whether the codes climbed from below, one code an update or none, into the
    dither of their last eight updates."""
    settle = settle_updates(codes)
    moved = next(index for index in range(1, len(codes)) if codes[index] != codes[0])
    climb = codes[moved - 1:moved + settle]
    sign_ok = codes[0] < min(codes[-8:]) and all(after - before in (0, 1) for before, after in zip(climb, climb[1:]))
    return settle, sign_ok


def run_end(updates, reference):
    """Lock's first rise and whether it was kept, the held updates, and the last (r, band) with whether it
    lies within one of reference in the same band."""
    first_lock = next((index for index, update in enumerate(updates) if update.lock), None)
    lock_kept = first_lock is not None and all(update.lock for update in updates[first_lock:])
    chosen = (updates[-1].replica, updates[-1].replica_band)
    replica_ok = chosen[1] == reference[1] and abs(chosen[0] - reference[0]) <= 1
    return first_lock, lock_kept, held_count(updates), chosen, replica_ok


def step_figures(fast_time, fast, updates, clock_rises, period, vdd, line_lsb, settled_replica, window_updates=4,
                 decision_offset=0.0):
    """Figures of the short transistor run: a step of a few codes from below lock, then the logic's own
    search with the monitor on transistors.

    It shows the divider's count (eight line edges an update), a correction of the right sign (the code
    climbs one code an update from below until it reaches its final dither), the settling from the first
    move to rep_valid, and the line and replica errors over the last updates. Lock counts only with
    lock kept from its first rise, rep_valid and one replica code over those updates, and that code
    within one of settled_replica, the (r, band) of the settling run.
    """
    if len(updates) < 12:
        raise WaveError(f"{len(updates)} updates are too few for the step run")
    codes = [update.code for update in updates]
    counts, count_ok = line_edge_counts(fast_time, fast, updates, vdd)
    settle, sign_ok = climb_check(codes)
    first_lock, lock_kept, held, chosen, replica_ok = run_end(updates, settled_replica)
    valid = first_valid(updates)
    start = updates[-window_updates].time
    figures = window_figures(fast_time, fast, updates, clock_rises, period, vdd, line_lsb, start, decision_offset)
    figures.update({
        "count_ok": count_ok,
        "counts": counts,
        "sign_ok": sign_ok,
        "settle_updates": settle,
        "lock_update": first_lock,
        "valid_update": valid,
        "selection_updates": selection_updates(codes, valid),
        "held_updates": held,
        "replica": chosen,
        "replica_ok": replica_ok,
        "locked": int(count_ok and sign_ok and lock_kept and held >= window_updates and replica_ok
                      and figures["master_ok"] and not any(update.cal_fail for update in updates)),
    })
    return figures


def recheck_updates(updates, step_index):
    """Updates from the period step to rep_valid high again after it fell, and whether it fell and rose.

    A run in which rep_valid never falls, or never rises again, gives its updates from the step, a lower
    bound on a re-check it did not show.
    """
    if not 0 < step_index < len(updates):
        raise WaveError(f"the step at update {step_index} lies outside the {len(updates)} updates")
    dropped = next((index for index in range(step_index, len(updates)) if not updates[index].rep_valid), None)
    again = None if dropped is None else next(
        (index for index in range(dropped, len(updates)) if updates[index].lock and updates[index].rep_valid), None)
    if again is None:
        return len(updates) - step_index, dropped, None
    return again - step_index, dropped, again


def period_step_figures(fast_time, fast, updates, clock_rises, periods, vdd, line_lsb, step_index, step_time,
                        settled_replica, model_replica, window_updates=4, hold_updates=2, decision_offset=0.0):
    """Figures of the step run with a period step while locked: the climb from below to lock and the held
    replica, then the period steps from periods[0] to periods[1] at step_time, inside update step_index.

    Lock counts with eight line edges an update, a climb of the right sign before the step, rep_valid and
    an r within one of settled_replica (r, band) over the hold_updates before the step, a higher dither
    after a longer period, rep_valid dropped and raised again, lock kept from its first rise, and rep_valid
    and one r over the last window_updates with that r within one of model_replica. The window's figures
    are taken at the new period, and the narrowest pulse over the whole run is given against it too.
    """
    if len(updates) < step_index + window_updates + 1 or step_index < max(12, hold_updates):
        raise WaveError(f"{len(updates)} updates with the step at update {step_index} are too few for the step run")
    before_period, after_period = periods
    counts, count_ok = line_edge_counts(fast_time, fast, updates, vdd)

    # the step must reach the detectors in the update the model took it in
    rise = clock_rises[step_index]
    if not rise - 3 * before_period <= step_time <= rise + before_period:
        raise WaveError(f"the period step at {step_time * 1e9:.3f} ns misses update {step_index}, whose clock "
                        f"rose at {rise * 1e9:.3f} ns")

    codes = [update.code for update in updates]
    before = codes[:step_index]
    settle, sign_ok = climb_check(before)
    # a step of one to two line LSBs moves the dither by one or two codes, so the pairs may share a code
    shift = (min(codes[-8:]) - min(before[-8:]), max(codes[-8:]) - max(before[-8:]))
    step_sign_ok = min(shift) > 0 if after_period > before_period else max(shift) < 0

    hold = updates[step_index - hold_updates:step_index]
    held_before = hold[-1].replica, hold[-1].replica_band
    hold_ok = (all(update.lock and update.rep_valid and update.replica == held_before[0] for update in hold)
               and held_before[1] == settled_replica[1] and abs(held_before[0] - settled_replica[0]) <= 1)
    recheck, dropped, again = recheck_updates(updates, step_index)
    first_lock, lock_kept, held, chosen, replica_ok = run_end(updates, model_replica)
    start = updates[-window_updates].time
    figures = window_figures(fast_time, fast, updates, clock_rises, after_period, vdd, line_lsb, start, decision_offset)
    figures.update({
        "count_ok": count_ok,
        "counts": counts,
        "sign_ok": sign_ok,
        "step_sign_ok": step_sign_ok,
        "settle_updates": settle,
        "lock_update": first_lock,
        "valid_update": first_valid(updates),
        "held_before": held_before,
        "hold_ok": hold_ok,
        "drop_update": dropped,
        "valid_again_update": again,
        "recheck_updates": recheck,
        "held_updates": held,
        "replica": chosen,
        "replica_ok": replica_ok,
        "locked": int(count_ok and sign_ok and step_sign_ok and hold_ok and again is not None and lock_kept
                      and held >= window_updates and replica_ok and figures["master_ok"]
                      and not any(update.cal_fail for update in updates)),
    })
    return figures
