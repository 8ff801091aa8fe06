#!/usr/bin/env python3
"""Line bench: the master dly_line with its tap loads at the corner that signoff set."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linechar  # noqa: E402
import signoff_env  # noqa: E402

ELEMENTS = 8
CODES = 64
BANDS = 4
LSB_BAND = 1
SWEEP_PERIOD = 5e-9
SENSITIVITY_FREQUENCY = 400e6
SUPPLY_STEP = 5e-3
POWER_FREQUENCY = 500e6
# one deck per band, the two longest first, so that a sweep keeps two ngspice runs busy
SWEEP_WORKERS = 2
LONGEST_POINT = (BANDS - 1, CODES - 1)
# The line rests at its operating point until the input's first edge, so an early edge drops only idle steps.
FIRST_EDGE = 0.1e-9


class FigureError(ValueError):
    pass


class OutOfReach(FigureError):
    """No band reaches a line delay: a measured property of the line, not a failed run."""


def _delay(delays, band, code):
    try:
        value = delays[(band, code)]
    except (KeyError, TypeError):
        raise FigureError(f"no delay for band {band} code {code}") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FigureError(f"delay for band {band} code {code} is not a positive number: {value!r}")
    return float(value)


def band_spans(delays):
    spans = []
    for band in range(BANDS):
        span = _delay(delays, band, CODES - 1) - _delay(delays, band, 0)
        if span <= 0:
            raise FigureError(f"band {band} does not grow from code 0 to code {CODES - 1}")
        spans.append(span)
    return spans


def band_overlaps(delays):
    """Overlap of band b and b+1 as a share of band b's span, for b = 0, 1, 2."""
    spans = band_spans(delays)
    return [(_delay(delays, band, CODES - 1) - _delay(delays, band + 1, 0)) / spans[band]
            for band in range(BANDS - 1)]


def band_lsb(delays, band=LSB_BAND, elements=ELEMENTS):
    """Element LSB from the ends of one band: its span over 63 codes and the elements."""
    return band_spans(delays)[band] / (CODES - 1) / elements


def stop_room(delay):
    """Room after the measured edge enters, for a deck whose longest delay is delay."""
    return 1.25 * delay + 0.5e-9


def sweep_mode(environment=None):
    value = (os.environ if environment is None else environment).get("LINE_SWEEP", "0")
    if value not in ("0", "1"):
        raise FigureError(f"LINE_SWEEP must be 0 or 1, got {value!r}")
    return value == "1"


def worst_step(sweep, elements=ELEMENTS):
    """Element LSB (line mean step over elements), worst |step / mean step - 1| of a 64-code sweep, and the
    code below that step."""
    if len(sweep) != CODES:
        raise FigureError(f"a sweep needs {CODES} delays, got {len(sweep)}")
    values = []
    for code, value in enumerate(sweep):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FigureError(f"sweep delay at code {code} is not a positive number: {value!r}")
        values.append(float(value))
    mean_step = (values[-1] - values[0]) / (CODES - 1)
    if mean_step <= 0:
        raise FigureError("the sweep does not grow from code 0 to code 63")
    errors = [abs((high - low) / mean_step - 1) for low, high in zip(values, values[1:])]
    code = max(range(CODES - 1), key=errors.__getitem__)
    return mean_step / elements, errors[code], code


def lsb_and_dnl(sweep, elements=ELEMENTS):
    lsb, dnl, _ = worst_step(sweep, elements)
    return lsb, dnl


def band_dnl(sweeps):
    """{band: (dnl, code below the worst step)} from {band: 64-code sweep}, and the band with the worst DNL.

    Equal DNLs go to the lower band.
    """
    if not sweeps:
        raise FigureError("no band was swept")
    found = {}
    for band in sorted(sweeps):
        try:
            _, dnl, code = worst_step(sweeps[band])
        except FigureError as exc:
            raise FigureError(f"band {band}: {exc}") from None
        found[band] = (dnl, code)
    worst = max(sorted(found), key=lambda band: found[band][0])
    return found, worst


def supply_sensitivity(delay_low, delay_high, vdd_low, vdd_high):
    """(dD/D)/(dV/V) between two supplies, taken about their midpoint; negative when D falls as V rises."""
    for name, value in (("delay_low", delay_low), ("delay_high", delay_high),
                        ("vdd_low", vdd_low), ("vdd_high", vdd_high)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FigureError(f"{name} is not a positive number: {value!r}")
    if vdd_high <= vdd_low:
        raise FigureError(f"vdd_high ({vdd_high}) must be above vdd_low ({vdd_low})")
    relative_delay = (delay_high - delay_low) / ((delay_high + delay_low) / 2)
    relative_supply = (vdd_high - vdd_low) / ((vdd_high + vdd_low) / 2)
    return relative_delay / relative_supply


def lock_point(delays, sweeps, target):
    """(band, code) where the sequencer would settle for line delay target: the lowest band that reaches it.

    sweeps holds 64-code sweeps by band, where there are any.
    """
    for band in range(BANDS):
        low, high = _delay(delays, band, 0), _delay(delays, band, CODES - 1)
        if not low <= target <= high:
            continue
        if sweeps and band in sweeps:
            code = min(range(CODES), key=lambda c: abs(sweeps[band][c] - target))
        else:
            code = round((target - low) / (high - low) * (CODES - 1))
        return band, code
    raise OutOfReach(f"no band reaches a line delay of {target * 1e9:.3f} ns")


def _environment():
    env = signoff_env.read(FigureError)
    return env["header"], env["netlist"], env["dir"], env["vdd"]


def run(header, netlist, folder, vdd, sweep=False, source="schematic"):
    work = os.path.join(folder, "line")
    os.makedirs(work, exist_ok=True)

    def delays(supply, points, name, **options):
        return linechar.line_delays(header, netlist, work, supply, points, name=name, first_edge=FIRST_EDGE, **options)

    # band ends
    band_ends = delays(vdd, [(band, code) for band in range(BANDS) for code in (0, CODES - 1)], "ends")

    # A line with a gap between two bands still gets its band figures, so the overlap row fails on its
    # number. The figures taken at a lock code are left out and their rows fail for want of them.
    missing = []

    # supply sensitivity at the codes that lock 400 MHz
    supplies = (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP)
    try:
        sensitivity_point = lock_point(band_ends, None, 1 / SENSITIVITY_FREQUENCY)
    except OutOfReach as exc:
        sensitivity_point = None
        missing.append(f"supply sensitivity: {exc}")
    lock_runs = []
    if sensitivity_point is not None:
        room = stop_room(_delay(band_ends, sensitivity_point[0], CODES - 1))
        lock_runs += [linechar.delay_run(*sensitivity_point, supply, SWEEP_PERIOD, room, FIRST_EDGE)
                      for supply in supplies]

    # every band over its 64 codes, only for make line-sweep
    sweeps = {}
    if sweep:
        with ThreadPoolExecutor(SWEEP_WORKERS) as pool:
            # each deck's room from its own band's top
            jobs = {band: pool.submit(delays, vdd, [(band, code) for code in range(CODES)], f"sweep{band}",
                                      period=SWEEP_PERIOD, longest=stop_room(_delay(band_ends, band, CODES - 1)))
                    for band in reversed(range(BANDS))}
            for band in range(BANDS):
                measured = jobs[band].result()
                sweeps[band] = [measured[(band, code)] for code in range(CODES)]

    # power at the codes that lock 500 MHz, in one deck with the supply sensitivity's two runs
    try:
        power_point = lock_point(band_ends, sweeps, 1 / POWER_FREQUENCY)
    except OutOfReach as exc:
        power_point = None
        missing.append(f"power: {exc}")
    if power_point is not None:
        lock_runs.append(linechar.power_run(*power_point, vdd, POWER_FREQUENCY, FIRST_EDGE))
    if lock_runs:
        results = linechar.run_points(header, netlist, work, lock_runs, "locks", first_edge=FIRST_EDGE)
    if sensitivity_point is not None:
        low, high = results[:2]
    if power_point is not None:
        power_watts = results[-1]

    overlaps = band_overlaps(band_ends)
    figures = {
        "delay_min_ns": band_ends[(0, 0)] * 1e9,
        "delay_max_ns": band_ends[LONGEST_POINT] * 1e9,
        "band_overlap_min_pct": min(overlaps) * 100,
        "lsb_ps": band_lsb(band_ends) * 1e12,
    }
    if sensitivity_point is not None:
        sensitivity = supply_sensitivity(low, high, *supplies)
        figures["supply_sensitivity"] = abs(sensitivity)
        figures["supply_sensitivity_signed"] = sensitivity
    if power_point is not None:
        figures["power_mw"] = power_watts * 1e3
    steps = None
    if sweep:
        figures["sweep_lsb_ps"] = lsb_and_dnl(sweeps[LSB_BAND])[0] * 1e12
        steps, worst = band_dnl(sweeps)
        # the code below each band's worst step
        for band, (dnl, code) in steps.items():
            figures[f"dnl_band{band}_lsb"] = dnl
            figures[f"dnl_band{band}_code"] = code
        figures["dnl_lsb"] = steps[worst][0]
        figures["dnl_worst_band"] = worst

    with open(os.path.join(work, "line_table.txt"), "w") as handle:
        mode = "with the 64-code sweep" if sweep else "band ends only"
        handle.write(f"line bench, corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, "
                     f"temperature {os.environ.get('SIGNOFF_TEMP', 'unnamed')}, vdd {vdd:.4f} V, {source}, {mode}\n")
        handle.write(f"header {header}\nnetlist {netlist}\n")
        handle.write(f"band ends, {linechar.PERIOD * 1e9:g} ns period: band code delay_ns\n")
        for (row_band, row_code), value in sorted(band_ends.items()):
            handle.write(f"{row_band} {row_code} {value * 1e9:.5f}\n")
        if sweep:
            handle.write(f"sweep of every band, {SWEEP_PERIOD * 1e9:g} ns period: band code delay_ns\n")
            for row_band, values in sorted(sweeps.items()):
                for row_code, value in enumerate(values):
                    handle.write(f"{row_band} {row_code} {value * 1e9:.5f}\n")
            for row_band, (dnl, code) in steps.items():
                handle.write(f"band {row_band} DNL {dnl:.3f} LSB at the step from code {code} to {code + 1}\n")
        if sensitivity_point is not None:
            handle.write(f"supply sensitivity at band {sensitivity_point[0]} code {sensitivity_point[1]} "
                         f"({SENSITIVITY_FREQUENCY / 1e6:g} MHz lock): {low * 1e9:.5f} ns at {supplies[0]:.4f} V, "
                         f"{high * 1e9:.5f} ns at {supplies[1]:.4f} V\n")
        if power_point is not None:
            handle.write(f"power at {POWER_FREQUENCY / 1e6:g} MHz at band {power_point[0]} code {power_point[1]}: "
                         f"{power_watts * 1e3:.4f} mW\n")
        for text in missing:
            handle.write(f"not measured, {text}\n")

    return figures, missing


def main():
    try:
        header, netlist, folder, vdd = _environment()
        figures, missing = run(header, netlist, folder, vdd, sweep=sweep_mode(), source=signoff_env.source(netlist))
    except (FigureError, linechar.LineBenchError) as exc:
        print(f"line bench failed: {exc}", file=sys.stderr)
        return 1
    for text in missing:
        print(f"line bench: not measured, {text}", file=sys.stderr)
    digits = {"delay_min_ns": 4, "delay_max_ns": 4, "band_overlap_min_pct": 2}
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.{digits.get(name, 3)}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
