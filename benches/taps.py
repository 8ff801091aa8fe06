#!/usr/bin/env python3
"""taps bench: the replica line's eight tap spacings at the 400 MHz codes, one mismatch sample a run."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import replica  # noqa: E402
from replica import PERIOD, ReplicaError, note  # noqa: E402

# The edges of one word agree to 0.03 points once the bias has run for a few periods, so one will do.
MEASURE_EDGES = 1
# The starving biases creep for about 100 ns after the operating point (17 ps of line delay at ss, one
# word in about 8 ns at first). The line runs at the seed for SETTLE, and three of those edges, CREEP_SPAN
# edges apart, give the creep's curve, so every word the search reads is judged by its settled delay.
# The first edge does not lie on the curve (from it the line grew by 7.2 and then 7.4 ps, 5 ns apart,
# at tt), so it is not used. Seven periods would now pass six whole edges (the last reaches tap8 about
# 0.35 ns before the end at ss), but the curve from edges 2.5 ns earlier put the settled line 2.9 ps
# shorter at ss and 1.8 ps longer at ff, and the chosen word moved by one at both corners.
SETTLE = 8 * PERIOD
CREEP_SPAN = 2
# below this change between the creep's readings (seconds) the line counts as settled
CREEP_FLOOR = 0.05e-12
# words between r and the word that its delay step is taken against
STEP_SPAN = 8
MAX_STEP = PERIOD / 200
# The end bins are read with every element on the same code, since a word r = 8c + k puts k elements one
# LSB (about 1% of a bin) above the rest and the ends would then read the split, not the line.
END_EDGES = 2
# the whole search and measurement must fit in this much simulated time
STOP = 120 * PERIOD
ELEMENT_COUNT = 8
CODE_NETS = [f"q{bit}" for bit in range(48)] + [f"qb{bit}" for bit in range(16)]
MASTER_NETS = [f"mc{bit}" for bit in range(6)] + ["mb0", "mb1"]
FIRST_POINT = (0, 8 * 61)
# Where each corner's search starts, (band, r, seconds a word, band below's top word against the seed),
# from its run without mismatch. A seed only sets the search's cost: a sample whose period lies
# elsewhere is searched from the points it has measured, and an unlisted corner starts at FIRST_POINT.
SEEDS = {
    "tt_1v20_27C": (1, 142, 2.6e-12, 0.988),
    "ss_1v14_125C": (0, 380, 3.2e-12, None),
    "ff_1v26_m40C": (1, 359, 2.2e-12, 0.788),
}


def levels_for(band, r):
    return {**replica.code_levels(band, r), **replica.master_levels(band, r)}


def source_levels(band, r):
    return {f"v{net}": level for net, level in levels_for(band, r).items()}


def seed_for(corner):
    """(band, r, step, below_share) where the search starts at this corner."""
    if corner in SEEDS:
        return SEEDS[corner]
    return (*FIRST_POINT, 3.2e-12, None)


def deck_text(header, netlist, vdd, first=FIRST_POINT):
    """The replica deck, with the codes of the search's first point; later points alter the sources."""
    levels = levels_for(*first)
    lines = [
        "* dabtap taps bench: replica line at the 400 MHz codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{replica.LINE}"',
        ".option method=trap",
        "",
        f"vdd vdd 0 {vdd:.6g}",
        "",
        *replica.reference_lines(vdd),
        "",
        *replica.front_lines(branches=False, master=False),
        "",
        *replica.replica_lines(),
        "",
        *replica.master_stub_lines(),
        "",
        "* code levels, replica and master stub",
        *[f"v{net} {net} 0 {vdd if levels[net] else 0:.6g}" for net in CODE_NETS + MASTER_NETS],
        "",
        ".save " + " ".join(f"v({tap})" for tap in replica.TAPS),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def checked_spacings(spacings):
    """The eight spacings as an array; anything else, or a spacing that is not a positive number, fails."""
    values = np.asarray(spacings, float)
    if values.shape != (8,):
        raise ReplicaError(f"eight spacings are needed, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ReplicaError(f"every spacing must be a positive number, got {values}")
    return values


def spacing_errors(spacings):
    """Signed error of each of the eight spacings against their mean, in %."""
    values = checked_spacings(spacings)
    mean = values.mean()
    return 100 * (values - mean) / mean


def worst_error(errors):
    return float(np.max(np.abs(errors)))


def end_bin_error(spacings):
    """Bins 1 and 8 against the mean of bins 2 to 7, in %: whichever end lies further off, with its sign."""
    values = checked_spacings(spacings)
    middle = values[1:7].mean()
    ends = 100 * (values[[0, 7]] - middle) / middle
    return float(ends[np.argmax(np.abs(ends))])


def nominal_figures(spacings, whole_spacings):
    """Figures that only a run without mismatch prints: each bin's error at the chosen word, and the end
    bins' error with every element on one code."""
    figures = {f"bin{index}_error_pct": float(error) for index, error in enumerate(spacing_errors(spacings), start=1)}
    figures["end_bin_error_pct"] = end_bin_error(whole_spacings)
    return figures


def whole_code_rows(probe, kept, band, r):
    """END_EDGES edges at the word of band below r that gives every element the same code."""
    word = ELEMENT_COUNT * (r // ELEMENT_COUNT)
    rows = kept.get((band, word), np.empty((0, 9)))
    if len(rows) < END_EDGES:
        probe.set(band, word)
        rows = probe.rows(END_EDGES)
    return word, replica.check_rows(rows[:END_EDGES], PERIOD)


def word_step(delays, band, r):
    """Line delay for one replica word near r, from r and the nearest word of its band measured at least
    one coarse step away (closer words differ by little more than the edges' creep).

    With it, the delay of each mismatch sample can be moved to one common word, since every sample
    settles on its own r.
    """
    others = [word for (b, word) in delays if b == band and abs(word - r) >= STEP_SPAN]
    if (band, r) not in delays or not others:
        raise ReplicaError(f"no word of band {band} measured {STEP_SPAN} or more from r {r}")
    near = min(others, key=lambda word: abs(word - r))
    step = (delays[band, r] - delays[band, near]) / (r - near)
    if not step > 0:
        raise ReplicaError(f"the delay does not grow from r {min(r, near)} to r {max(r, near)}")
    return step


def spacings_of(rows):
    """The eight tap-to-tap spacings, each averaged over the edges."""
    return np.diff(np.asarray(rows, float), axis=1).mean(axis=0)


def edge_errors(rows):
    """The spacing errors of each edge alone, one row an edge, in %."""
    return np.array([spacing_errors(np.diff(row)) for row in np.asarray(rows, float)])


def creep_fit(times, delays):
    """The creep of one word from three readings at equally spaced times, as a decaying exponential.

    Returns (settled, delay, time, spacing, ratio): the settled delay, the last reading and its time,
    the spacing and the ratio of one step of the creep to the step before.
    """
    times, delays = np.asarray(times, float), np.asarray(delays, float)
    if times.shape != (3,) or delays.shape != (3,) or not np.all(np.isfinite(times)) or not np.all(np.isfinite(delays)):
        raise ReplicaError("the creep needs three readings with their times")
    spacing = times[1] - times[0]
    if not spacing > 0 or abs(times[2] - times[1] - spacing) > 1e-3 * spacing:
        raise ReplicaError(f"the creep's readings are not equally spaced ({times * 1e9} ns)")
    first, second = delays[1] - delays[0], delays[2] - delays[1]
    if abs(first) < CREEP_FLOOR and abs(second) < CREEP_FLOOR:
        return delays[2], delays[2], times[2], spacing, 0.0
    ratio = second / first if first else math.inf
    if not 0 <= ratio < 1:
        raise ReplicaError(f"the line does not settle at the seed: its delay moved by {first * 1e12:.3f} "
                           f"and then {second * 1e12:.3f} ps")
    return delays[2] + second * ratio / (1 - ratio), delays[2], times[2], spacing, ratio


def creep_at(fit, time):
    """What the line has still to grow by at time, from creep_fit."""
    settled, delay, last, spacing, ratio = fit
    if ratio == 0:
        return 0.0
    return (settled - delay) * ratio ** ((time - last) / spacing)


def settle_rows(probe, workdir):
    """Every edge that passed the whole line while it settled at the seed."""
    waveform = Path(workdir) / "settle.dat"
    probe.transient.write(waveform.name, [f"v({tap})" for tap in replica.TAPS])
    rises = replica.read_rises(waveform, replica.TAPS, probe.vdd / 2)
    rows = replica.check_rows(replica.followed_edges(rises["rt0"], [rises[tap] for tap in replica.TAPS]))
    if len(rows) < 2 * CREEP_SPAN + 2:
        raise ReplicaError(f"only {len(rows)} edges passed the line in {SETTLE * 1e9:g} ns of settling")
    return rows


def measured_rows(probe, kept, band, r):
    """MEASURE_EDGES edges at (band, r), the search's own edge there counted first."""
    rows = kept.get((band, r), np.empty((0, 9)))
    if len(rows) < MEASURE_EDGES:
        if len(rows) and probe.point == (band, r):
            rows = probe.rows(MEASURE_EDGES)
        else:
            probe.set(band, r)
            rows = probe.rows(MEASURE_EDGES)
    return replica.check_rows(rows[:MEASURE_EDGES], PERIOD)


def run(header, netlist, folder, vdd):
    work = Path(folder) / "taps"
    work.mkdir(parents=True, exist_ok=True)
    (work / "search.txt").unlink(missing_ok=True)
    deck = work / "taps.sp"
    *seed, step, below_share = seed_for(os.environ.get("SIGNOFF_CORNER", ""))
    first = replica.seeded_first(seed)
    deck.write_text(deck_text(header, netlist, vdd, first))
    searched = []
    mismatch = replica.has_mismatch(header)

    session = replica.Session(deck, work)
    cpu = {"parse": session.cpu()}
    try:
        probe = replica.Probe(replica.Transient(session, STOP, MAX_STEP), vdd, work, source_levels, first)
        probe.transient.advance(SETTLE)
        settling = settle_rows(probe, work)
        readings = settling[-1 - 2 * CREEP_SPAN::CREEP_SPAN]
        fit = creep_fit(readings[:, 0], readings[:, 8] - readings[:, 0])
        # the search's first reading is the last edge of the settling
        probe.changed = settling[-1, 0] - PERIOD / 100
        cpu["settle"] = session.cpu()
        kept = {}

        def settled_delay(b, code):
            value = replica.search_delay(probe, b, code, kept)
            if (b, code) in kept:
                value += creep_at(fit, kept[b, code][0, 0])
            return value

        # The run without mismatch always reads the band below, because its end bins are read after it
        # and the band change moved them.
        band, r, delays = replica.seeded_codes(settled_delay, seed, step, log=lambda *point: note(searched, work, point),
                                               below_share=below_share if mismatch else None)
        cpu["search"] = session.cpu()
        rows = measured_rows(probe, kept, band, r)
        cpu["measure"] = session.cpu()
        if not mismatch:
            whole_word, whole_rows = whole_code_rows(probe, kept, band, r)
            cpu["ends"] = session.cpu()
    finally:
        session.close()
    delay = replica.line_delay(rows)
    if abs(delay - PERIOD) > replica.LINE_TOLERANCE * PERIOD:
        raise ReplicaError(f"the line runs at {delay * 1e9:.4f} ns at band {band} r {r}, not near the period")
    spacings = spacings_of(rows)
    errors = spacing_errors(spacings)
    try:
        step = word_step(delays, band, r)
    except ReplicaError as error:
        step, missing = None, str(error)

    with open(work / "taps_table.txt", "w") as handle:
        handle.write(f"taps bench, {replica.describe(header, netlist)}")
        handle.write(f"vdd {vdd:.4f} V, reference {1e-6 / PERIOD:g} MHz, band {band} r {r}, "
                     f"{MEASURE_EDGES} edge(s) averaged, none read before {SETTLE * 1e9:g} ns\n")
        handle.write("creep at the seed: tap0_ns tap0_to_tap8_ns\n")
        for row in readings:
            handle.write(f"{row[0] * 1e9:.3f} {(row[8] - row[0]) * 1e9:.5f}\n")
        handle.write(f"settled estimate {fit[0] * 1e9:.5f} ns, ratio {fit[4]:.3f} a {fit[3] * 1e9:.2f} ns step\n")
        handle.write("search, settled estimates: band r tap0_to_tap8_ns\n")
        for point in searched:
            handle.write(f"{point[0]} {point[1]} {point[2] * 1e9:.5f}\n")
        handle.write("bin spacing_ps error_pct\n")
        for index, (spacing, error) in enumerate(zip(spacings, errors), start=1):
            handle.write(f"{index} {spacing * 1e12:.3f} {error:+.3f}\n")
        handle.write("each edge alone: error_pct of bins 1..8\n")
        for edge in edge_errors(rows):
            handle.write(" ".join(f"{error:+.3f}" for error in edge) + "\n")
        if not mismatch:
            whole = spacings_of(whole_rows)
            middle = whole[1:7].mean()
            handle.write(f"every element on code {whole_word // ELEMENT_COUNT} (r {whole_word}), {END_EDGES} edges "
                         "averaged: bin spacing_ps against_bins_2_to_7_pct\n")
            for index, spacing in enumerate(whole, start=1):
                handle.write(f"{index} {spacing * 1e12:.3f} {100 * (spacing / middle - 1):+.3f}\n")
        handle.write(f"line tap0 to tap8 {delay * 1e12:.2f} ps\n")
        if step is None:
            handle.write(f"word step not measured: {missing}\n")
        handle.write(replica.cpu_line(cpu))
        own = os.times()
        handle.write(f"script cpu_s {own.user + own.system:.1f}\n")

    figures = {
        "spacing_error_pct": worst_error(errors),
        "line_delay_ps": delay * 1e12,
        "band": band,
        "replica_code": r,
        "creep_ps": creep_at(fit, rows[0, 0]) * 1e12,
    }
    if step is not None:
        figures["word_step_ps"] = step * 1e12
    # The end bins' row has no samples, so only the nominal run may print its figure.
    if not mismatch:
        figures.update(nominal_figures(spacings, spacings_of(whole_rows)))
    return figures


def main():
    try:
        figures = run(*replica.environment())
    except ReplicaError as error:
        print(f"taps bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
