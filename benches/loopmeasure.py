"""Figures of the whole-loop run, from its waveforms."""

import dataclasses

import numpy as np

from waves import WaveError, bits_to_int, crossings, phase_error, pulse_widths, sample_at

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


def clean_window_errors(tap0_rises, tap8_rises, clock_rises, start, period, skip_cycles=2):
    """Line error at each cycle in [start, end of run) that no code change of this update can cut."""
    errors = []
    for begin, end in zip(clock_rises[:-1], clock_rises[1:]):
        if begin < start:
            continue
        try:
            errors.extend(phase_error(tap0_rises, tap8_rises, begin + skip_cycles * period, end))
        except WaveError:
            continue
    if not errors:
        raise WaveError("no clean cycle in the measured window")
    return np.array(errors)


def loop_figures(fast_time, fast, updates, clock_rises, period, vdd, line_lsb, held_updates=4):
    """locked, replica_phase_error_ps, min_pulse_pct and power_mw from the run's last updates."""
    if len(updates) < held_updates + 2:
        raise WaveError("too few updates in the run")
    last = updates[-held_updates:]
    start = last[0].time
    # the replica must have been chosen and held over the window
    held = all(update.rep_valid for update in last) and len({update.replica for update in last}) == 1
    first_lock = next((index for index, update in enumerate(updates) if update.lock), None)
    lock_kept = first_lock is not None and all(update.lock for update in updates[first_lock:])
    master = clean_window_errors(crossings(fast_time, fast["v(xtop.mt0)"], vdd / 2, "rise"),
                                 crossings(fast_time, fast["v(xtop.mt8)"], vdd / 2, "rise"),
                                 clock_rises, start, period)
    master_ok = float(np.max(np.abs(master))) <= line_lsb
    replica = clean_window_errors(crossings(fast_time, fast["v(rt0)"], vdd / 2, "rise"),
                                  crossings(fast_time, fast["v(rt8)"], vdd / 2, "rise"),
                                  clock_rises, start, period)
    # narrowest pulse on any replica tap from the first update on
    widths = []
    for tap in range(1, 9):
        high, low = pulse_widths(fast_time, fast[f"v(rt{tap})"], vdd / 2, updates[0].time, fast_time[-1])
        widths.extend(high)
        widths.extend(low)
    if not widths:
        raise WaveError("no replica pulse in the run")
    window = (fast_time >= start)
    if window.sum() < 10:
        raise WaveError("too few samples for the supply power")
    current = -np.trapezoid(fast["i(vdd)"][window], fast_time[window]) / (fast_time[window][-1] - fast_time[window][0])
    return {
        "locked": int(held and lock_kept and master_ok and not any(update.cal_fail for update in updates)),
        "replica_phase_error_ps": abs(float(np.mean(replica))) * 1e12,
        "replica_phase_error_max_ps": float(np.max(np.abs(replica))) * 1e12,
        "master_error_max_ps": float(np.max(np.abs(master))) * 1e12,
        "master_error_mean_ps": float(np.mean(master)) * 1e12,
        "min_pulse_pct": 100.0 * min(widths) / period,
        "power_mw": current * vdd * 1e3,
    }
