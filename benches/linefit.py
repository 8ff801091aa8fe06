#!/usr/bin/env python3
"""Loop-model parameters from the master line at one corner, with the codes around each lock measured."""

import argparse
import json
import math
import numbers
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import linechar  # noqa: E402
from model.loop import (UnsweptBand, band_reach, best_replica_code, encode_replica_word, lock_band,  # noqa: E402
                        lock_code, master_delay, replica_delay)
from model.params import BITS, LineParams, params_from_dict  # noqa: E402

FREQUENCIES = (400e6, 500e6, 600e6)
# code 0, the single bits, and the codes below each carry, which the bow and the join need
BIT_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)
# A band above every lock is read at codes 0 and 1 only, for the element LSB, since no run enters it.
LSB_CODES = (0, 1)
# A lock lies at or below the ceiling, two codes under the top, and the coarse tops read up to 8 ps long,
# so a band whose top clears the threshold by this much holds the lock.
TOP_MARGIN = 150e-12
# The line rests at its operating point until the first edge, which the line bench places at 0.5 ns.
# The delays read the same to 10 fs with the edge at 0.1 ns (tt, band 0).
FIRST_EDGE = 0.1e-9
SPAN = 2
OFFSETS = ("off_pd_s", "off_mon_s")
# The band tops only size the bit decks, so they run at a coarse step. They then read up to 8 ps long,
# which lengthens a bit deck's low pulse by 9 ps and leaves its delays alike to 0.01 ps (tt, band 0).
TOPS_STEP = 40e-12


class LineFitError(RuntimeError):
    pass


def checked_offsets(offsets):
    if not isinstance(offsets, dict):
        raise LineFitError(f"detector offsets must be a dict with {' and '.join(OFFSETS)}, got {offsets!r}")
    checked = {}
    for key in OFFSETS + ("clk_to_q_s",):
        if key not in offsets:
            if key in OFFSETS:
                raise LineFitError(f"detector offsets lack {key}")
            continue
        value = offsets[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LineFitError(f"detector offset {key} must be a finite number, got {value!r}")
        checked[key] = float(value)
    return checked


def band_fit(delays, band):
    """d0, six bit weights and the bow (delay per code squared) of one band, by least squares over BIT_CODES.

    The plain sum of single bits misses band 0 at ss by 42 ps at code 31, and this fit by 11 ps at worst
    (code 44, before the join). The fitted weights are then not the single-bit steps.
    """
    missing = [code for code in BIT_CODES if (band, code) not in delays]
    if missing:
        raise LineFitError(f"band {band}: codes {missing} were not measured")
    rows = [[1.0] + [float(code >> bit & 1) for bit in range(BITS)] + [float(code ** 2)] for code in BIT_CODES]
    # in ps, so that the solver sees numbers near one
    measured = [delays[(band, code)] * 1e12 for code in BIT_CODES]
    solution = np.linalg.lstsq(np.array(rows), np.array(measured), rcond=None)[0] * 1e-12
    return float(solution[0]), [float(weight) for weight in solution[1:1 + BITS]], float(solution[-1])


def bit_fit(delays, corner, offsets, netlist="schematic", swept=range(4)):
    """Per band the code-0 delay, six bit weights and the bow, with the detector offsets.

    A band outside swept holds its code-0 delay and LSB only.
    """
    bands = []
    for band in range(4):
        d0 = delays[(band, 0)]
        if band not in swept:
            lsb = delays[(band, 1)] - d0
            if lsb <= 0:
                raise LineFitError(f"band {band}: the LSB is not positive ({lsb})")
            bands.append({"d0_s": d0, "lsb_s": lsb})
            continue
        steps = [delays[(band, 1 << bit)] - d0 for bit in range(BITS)]
        if min(steps) <= 0:
            raise LineFitError(f"band {band}: a single bit does not lengthen the line ({steps})")
        fitted_d0, weights, bow = band_fit(delays, band)
        bands.append({"d0_s": fitted_d0, "w_s": weights, "bow_s": bow})
    table = {
        "source": f"fit to the master line at {corner} ({netlist})",
        "description": ("Bit weights and a bow (delay per code squared) fitted by least squares to code 0, the "
                        "single bits and the codes below each carry of each band (period sized from the band's "
                        "top code), joined to the measured line at every measured code. The codes around each "
                        "lock are measured at its own period. Detector offsets are measured at the same corner; "
                        "noise is not modelled."),
        "bands": bands,
        "element_lsb_s": sum(delays[(band, 1)] - delays[(band, 0)] for band in range(4)) / 4 / 8,
        "noise_sigma_s": 0.0,
        "edge_window_s": 1e-14,
    }
    unswept = [band for band in range(4) if band not in swept]
    if unswept:
        verb = "is" if len(unswept) == 1 else "are"
        table["description"] += (f" Band {' and '.join(str(band) for band in unswept)} {verb} read at codes 0 and 1 "
                                 "only, for the element LSB, because no lock lies there.")
    table.update(offsets)
    return table


def with_measured(table, delays):
    table = dict(table)
    table["measured"] = [[band, code, delays[(band, code)]] for band, code in sorted(delays)]
    return table


def replica_codes(params, band, period):
    """Line codes the model's best replica words use, for T and for the monitor's own threshold."""
    codes = set()
    for target in (period, period - params.off_mon_s):
        r = best_replica_code(params, band, target)
        coarse, extra = divmod(r, 8)
        codes.add(coarse)
        if extra:
            codes.add(coarse + 1)
    return codes


def needed_points(params, period):
    """Points that must be measured before the model's lock and replica at this period rest on the line."""
    found = lock_band(params, period)
    if found is None:
        raise LineFitError(f"no band holds the {1e-6 / period:.0f} MHz lock")
    band, code = found
    points = {(band, code - 1), (band, code)}
    points |= {(band, replica) for replica in replica_codes(params, band, period)}

    # a lower band passed over because its lock lies above the ceiling, which is rarely a measured code
    for lower in range(band):
        other = lock_code(params, lower, period)
        ceiling = band_reach(lower)[1]
        if other is not None and other > ceiling:
            points.add((lower, ceiling))
    return band, code, points


def window(band, code):
    return {(band, c) for c in range(code - SPAN, code + SPAN + 1) if 0 <= c <= 63}


def swept_bands(tops, offsets, frequencies):
    """Bands 0 up to the lowest whose top clears every lock threshold by TOP_MARGIN; all four if none does."""
    threshold = 1 / min(frequencies) - offsets["off_pd_s"]
    for band in range(4):
        if tops[(band, 63)] >= threshold + TOP_MARGIN:
            return set(range(band + 1))
    return set(range(4))


def locks_swept(table, frequencies):
    """True when every frequency locks in a swept band; a cold start that finds no lock sweeps them all."""
    params = params_from_dict(table)
    for frequency in frequencies:
        try:
            if lock_band(params, 1 / frequency) is None and params.unswept:
                return False
        except UnsweptBand:
            return False
    return True


def bit_deck(header, netlist, workdir, vdd, tops, band, codes):
    longest = 1.1 * tops[(band, 63)] + 0.2e-9
    return linechar.line_delays(header, netlist, workdir, vdd, [(band, code) for code in codes], period=2 * longest,
                                longest=longest, name=f"line_bits{band}", first_edge=FIRST_EDGE)


def fit_line(header, netlist, workdir, vdd, corner, offsets, frequencies=FREQUENCIES, source="schematic"):
    """Model parameter dict for the line at this corner; offsets holds off_pd_s and off_mon_s in seconds.

    The codes around the lock are measured at each of the frequencies (Hz).
    """
    offsets = checked_offsets(offsets)
    workdir = Path(workdir)

    # band tops at the long default stop, then the single bits of each band up to the one that holds the
    # locks, in decks sized from the band's top
    tops = linechar.line_delays(header, netlist, workdir, vdd, [(band, 63) for band in range(4)], name="line_tops",
                                max_step=TOPS_STEP, first_edge=FIRST_EDGE)
    swept = swept_bands(tops, offsets, frequencies)
    delays = {}
    for band in range(4):
        delays.update(bit_deck(header, netlist, workdir, vdd, tops, band, BIT_CODES if band in swept else LSB_CODES))
    base = bit_fit(delays, corner, offsets, source, swept)
    if not locks_swept(base, frequencies):
        for band in sorted(set(range(4)) - swept):
            delays.update(bit_deck(header, netlist, workdir, vdd, tops, band, BIT_CODES))
        swept = set(range(4))
        base = bit_fit(delays, corner, offsets, source, swept)
    base["tops_coarse_s"] = [tops[(band, 63)] for band in range(4)]
    table = with_measured(base, delays)

    # The codes around a lock are measured with a low pulse of half that period, as the loop has it,
    # which moves them by a few ps against the 10 ns bit runs. A bit code inside a window is measured again.
    windowed = set()
    for attempt in (1, 2):
        params = params_from_dict(table)
        wanted = {}
        for frequency in frequencies:
            if lock_band(params, 1 / frequency) is None:
                continue
            band, code, needed = needed_points(params, 1 / frequency)
            if not needed <= windowed:
                wanted[frequency] = sorted((window(band, code) | needed) - windowed)
        if not wanted:
            break
        for frequency, points in wanted.items():
            longest = 1.25 * max(master_delay(params, *point) for point in points) + 0.5e-9
            measured = linechar.line_delays(header, netlist, workdir, vdd, points, period=1 / frequency,
                                            longest=longest, name=f"line_{frequency / 1e6:.0f}_{attempt}",
                                            first_edge=FIRST_EDGE)
            delays.update(measured)
            windowed |= set(measured)
        table = with_measured(base, delays)

    # A line that no band takes to a frequency (a broken band switch, say) still gets its fit, so that
    # the model can show what the loop then does; the frequency is named in the description.
    params = params_from_dict(table)
    unheld = [frequency for frequency in frequencies if lock_band(params, 1 / frequency) is None]
    if unheld:
        table["description"] += (" No band holds " + ", ".join(f"{frequency / 1e6:.0f}" for frequency in unheld)
                                 + " MHz, so no codes around that lock are measured.")
    for frequency in frequencies:
        if frequency in unheld:
            continue
        band, code, needed = needed_points(params, 1 / frequency)
        missing = sorted(needed - windowed)
        if missing:
            raise LineFitError(f"{frequency / 1e6:.0f} MHz: the lock (band {band} code {code}) is still outside "
                               f"the measured codes after two windows; unmeasured {missing}")
    return table


def in_loop(table, delta, offsets):
    """The fit moved onto the loop's own taps: every delay longer by delta and the offsets at the pins.

    The line bench loads every tap alike and drives the line from a kit inverter, while in the loop
    ref_buf drives it and tap0, tap3 and tap8 carry detector pins. delta is the loop's tap0-to-tap8
    delay less the fit's at one code, and the offsets go with delays between the loaded taps.
    """
    if not (isinstance(delta, float) and math.isfinite(delta) and abs(delta) < 100e-12):
        raise LineFitError(f"the shift onto the loop's taps must be a number under 100 ps, got {delta!r}")
    for key in ("off_pd_pin_s", "off_mon_pin_s"):
        value = offsets.get(key) if isinstance(offsets, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LineFitError(f"detector offsets lack a number for {key}")
    moved = json.loads(json.dumps(table))
    for band in moved["bands"]:
        band["d0_s"] += delta
    moved["measured"] = [[band, code, delay + delta] for band, code, delay in moved.get("measured", [])]
    if "tops_coarse_s" in moved:
        moved["tops_coarse_s"] = [top + delta for top in moved["tops_coarse_s"]]
    moved["off_pd_s"] = float(offsets["off_pd_pin_s"])
    moved["off_mon_s"] = float(offsets["off_mon_pin_s"])
    moved["source"] = table["source"] + f", moved {delta * 1e12:.2f} ps onto the loop's taps"
    moved["description"] = (table["description"] + f" Every delay is then moved by {delta * 1e12:.2f} ps, the "
                            "loop's own tap0-to-tap8 delay against the fit's at the lock code, and the "
                            "offsets are the detectors' at their pins.")
    return moved


def moved_gaps(moved, period):
    """Line points that the lock and replica of the moved fit need and that were never measured."""
    params = params_from_dict(moved)
    if lock_band(params, period) is None:
        return set()
    _, _, needed = needed_points(params, period)
    return needed - {(band, code) for band, code, _ in moved["measured"]}


def in_loop_measured(header, netlist, workdir, vdd, table, delta, offsets, period):
    """The fit moved onto the loop's taps, with the codes its own lock and replica use measured.

    The move shortens the threshold by delta, some two or three codes at tt and ff, so the loop's lock
    can leave the window that was measured around the line bench's lock. Returns the fit with the added
    codes, the moved fit and the added points.
    """
    added = set()
    moved = in_loop(table, delta, offsets)
    for attempt in (1, 2):
        gaps = moved_gaps(moved, period)
        if not gaps:
            return table, moved, sorted(added)
        params = params_from_dict(table)
        longest = 1.25 * max(master_delay(params, *point) for point in gaps) + 0.5e-9
        measured = linechar.line_delays(header, netlist, workdir, vdd, sorted(gaps), period=period, longest=longest,
                                        name=f"line_{1e-6 / period:.0f}_moved{attempt}", first_edge=FIRST_EDGE)
        delays = {(band, code): delay for band, code, delay in table["measured"]}
        delays.update(measured)
        table = with_measured({key: value for key, value in table.items() if key != "measured"}, delays)
        added |= set(measured)
        moved = in_loop(table, delta, offsets)
    gaps = moved_gaps(moved, period)
    if gaps:
        raise LineFitError(f"the loop's lock at {1e-6 / period:.0f} MHz still rests on unmeasured codes "
                           f"{sorted(gaps)} after two decks")
    return table, moved, sorted(added)


def describe(table, offsets, edges):
    """Comment lines with every figure of a fit before its move onto the loop's taps, in ps."""
    def ps(value):
        return f"{value * 1e12:.3f}"

    lines = [f"# fit detector offsets: PD {ps(offsets['off_pd_s'])} ({ps(offsets['off_pd_pin_s'])} at the pins), "
             f"MON {ps(offsets['off_mon_s'])} ({ps(offsets['off_mon_pin_s'])} at the pins), "
             f"clock-to-q {ps(offsets['clk_to_q_s'])}"]
    tops = table.get("tops_coarse_s", [math.nan] * 4)
    for band, entry in enumerate(table["bands"]):
        if "w_s" in entry:
            weights = " ".join(ps(weight) for weight in entry["w_s"])
            lines.append(f"# fit band {band}: top {ps(tops[band])} (coarse step), d0 {ps(entry['d0_s'])}, "
                         f"bit weights {weights}, bow {entry.get('bow_s', 0.0) * 1e15:.3f} fs per code squared")
        else:
            lines.append(f"# fit band {band}: top {ps(tops[band])} (coarse step), d0 {ps(entry['d0_s'])}, "
                         f"LSB {ps(entry['lsb_s'])}, codes 0 and 1 only")
    lines.append(f"# fit element LSB {ps(table['element_lsb_s'])}")
    for band in range(4):
        points = " ".join(f"{code}:{ps(delay)}" for b, code, delay in table.get("measured", []) if b == band)
        lines.append(f"# fit band {band} measured codes {points}")
    lines.append("# fit edges: " + ", ".join(f"{key[:-2]} {ps(value)}" for key, value in edges.items()))
    return lines


def single_bits(table):
    """The table's swept bands as the plain sum of their measured single bits, the fit before the bow."""
    measured = {(band, code): delay for band, code, delay in table["measured"]}
    bands = []
    for band, entry in enumerate(table["bands"]):
        if "w_s" not in entry:
            bands.append(entry)
            continue
        try:
            d0 = measured[(band, 0)]
            bands.append({"d0_s": d0, "w_s": [measured[(band, 1 << bit)] - d0 for bit in range(BITS)]})
        except KeyError as missing:
            raise LineFitError(f"band {band}: single-bit code {missing} is not among the measured codes") from None
    return dict(table, bands=bands)


def fit_error(table, bow=True):
    """(fit minus line, band, code) at the measured code of a swept band where the fit is furthest off.

    The fit is the table without its measured codes; with bow False it is the plain sum of single bits.
    Equal errors go to the lower band and code.
    """
    entries = table.get("measured") if isinstance(table, dict) else None
    if not isinstance(entries, list):
        raise LineFitError("the fit has no measured codes to be judged against")
    bare = {key: value for key, value in (table if bow else single_bits(table)).items() if key != "measured"}
    fit = params_from_dict(bare)
    worst = None
    for band, code, delay in sorted(entries):
        if band in fit.unswept:
            continue
        error = master_delay(fit, band, code) - delay
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, band, code)
    if worst is None:
        raise LineFitError("no measured code lies in a swept band")
    return worst


def line_crossing(table, band, threshold):
    """Lowest measured code of the band at or above threshold whose code below is measured and short of it."""
    delays = {code: delay for b, code, delay in table["measured"] if b == band}
    for code in sorted(delays):
        if delays[code] >= threshold:
            return code if delays.get(code - 1, math.inf) < threshold else None
    return None


def replica_error_ps(params, band, r, period):
    """The model's replica line at word r in band, minus the period, in ps."""
    if isinstance(params, dict):
        params = params_from_dict(params)
    if not isinstance(params, LineParams):
        raise LineFitError(f"expected line parameters, got {type(params).__name__}")
    if isinstance(r, bool) or not isinstance(r, numbers.Integral) or not 0 <= r <= 504:
        raise LineFitError(f"replica code r must be an integer from 0 to 504, got {r!r}")
    return (replica_delay(params, *encode_replica_word(int(r), band)) - period) * 1e12


def lock_table(table):
    """Rows of lock and replica codes per frequency: the line's crossing beside the model's."""
    params = params_from_dict(table)
    bits_only = params_from_dict({key: value for key, value in table.items() if key != "measured"})
    rows = []
    for frequency in FREQUENCIES:
        period = 1 / frequency
        found = lock_band(params, period)
        if found is None:
            raise LineFitError(f"no band holds the {frequency / 1e6:.0f} MHz lock")
        band, code = found
        r = best_replica_code(params, band, period)
        # the logic holds the replica where the monitor turns, which its offset moves away from T
        held = best_replica_code(params, band, period - params.off_mon_s)
        rows.append({
            "frequency_mhz": frequency / 1e6,
            "band": band,
            "line_code": line_crossing(table, band, period - params.off_pd_s),
            "model_code": code,
            "bit_model_code": lock_code(bits_only, band, period),
            "r": r,
            "replica_error_ps": replica_error_ps(params, band, r, period),
            "r_monitor": held,
            "monitor_error_ps": replica_error_ps(params, band, held, period),
        })
    return rows


def corner_vdd(corner):
    limits = tomllib.loads((ROOT / "signoff/dabtap.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise LineFitError(f"unknown corner {corner!r}")


def print_table(table, corner, netlist, origin):
    print(f"# line fit at {corner} (netlist {netlist}), {len(table['measured'])} line points, "
          f"detector offsets ({origin}) PD {table['off_pd_s'] * 1e12:.2f} ps, MON {table['off_mon_s'] * 1e12:.2f} ps")
    print("f_MHz  band  line_code  model_code  bit_model_code  r    replica_error_ps  r_monitor  monitor_error_ps")
    rows = lock_table(table)
    for row in rows:
        print(f"{row['frequency_mhz']:<6.0f} {row['band']:<5d} {str(row['line_code']):<10} {row['model_code']:<11d} "
              f"{str(row['bit_model_code']):<15} {row['r']:<4d} {row['replica_error_ps']:<17.2f} "
              f"{row['r_monitor']:<10d} {row['monitor_error_ps']:.2f}")
    differ = [row for row in rows if row["line_code"] != row["model_code"]]
    if differ:
        listed = ", ".join(f"{row['frequency_mhz']:.0f}" for row in differ)
        print(f"model lock code differs from the line at {listed} MHz")
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="Fit the loop model to the line in a signoff run folder.")
    parser.add_argument("run", help="folder of a `signoff sim ... model` run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--off-pd-ps", type=float, help="PD offset; by default pdchar measures both at 500 MHz")
    parser.add_argument("--off-mon-ps", type=float)
    parser.add_argument("--params", help="print the table of a fit already made (params.json) and fit nothing")
    parser.add_argument("--out", help="folder for the decks and params.json (default RUN/linefit)")
    arguments = parser.parse_args()

    run = Path(arguments.run).resolve()
    folder = run / "spec" / "model" / arguments.corner
    header, netlist = folder / "header.spice", folder / "cells.spice"
    if arguments.params:
        table = json.loads(Path(arguments.params).read_text())
        if arguments.corner not in table.get("source", ""):
            raise LineFitError(f"{arguments.params} is not a fit at {arguments.corner} ({table.get('source')!r})")
        return print_table(table, arguments.corner, netlist, f"from {arguments.params}")

    for path in (header, netlist):
        if not path.is_file():
            raise LineFitError(f"missing file {path}")
    # ngspice finds the kit's OSDI models through the run's own .spiceinit
    os.environ.setdefault("SPICE_USERINIT_DIR", str(run / "spice"))
    out = Path(arguments.out).resolve() if arguments.out else run / "linefit"
    vdd = corner_vdd(arguments.corner)
    os.chdir(ROOT)

    given = (arguments.off_pd_ps, arguments.off_mon_ps)
    if given.count(None) == 1:
        raise LineFitError("give both detector offsets or neither")
    if None in given:
        import pdchar
        offsets = pdchar.detector_offsets(header, netlist, out / "detectors", vdd, 1 / 500e6)
        origin = "pd_msff bench at 500 MHz"
    else:
        offsets = {"off_pd_s": arguments.off_pd_ps * 1e-12, "off_mon_s": arguments.off_mon_ps * 1e-12}
        origin = "given"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.process_time()
    table = fit_line(header, netlist, out, vdd, arguments.corner, offsets)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (out / "params.json").write_text(json.dumps(table, indent=2))
    print(f"# fit_line CPU {cpu:.0f} s")
    return print_table(table, arguments.corner, netlist, origin)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (linechar.LineBenchError, RuntimeError, ValueError, OSError) as failure:
        print(f"line fit stopped: {failure}", file=sys.stderr)
        sys.exit(1)
