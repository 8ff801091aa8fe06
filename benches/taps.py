#!/usr/bin/env python3
"""taps bench: the replica line's eight tap spacings at the 400 MHz codes, one mismatch sample a run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import replica  # noqa: E402
from replica import PERIOD, ReplicaError, note  # noqa: E402

MEASURE_EDGES = 3
# words between r and the word that its delay step is taken against
STEP_SPAN = 8
MAX_STEP = PERIOD / 200
# the whole search and measurement must fit in this much simulated time
STOP = 120 * PERIOD
CODE_NETS = [f"q{bit}" for bit in range(48)] + [f"qb{bit}" for bit in range(16)]
MASTER_NETS = [f"mc{bit}" for bit in range(6)] + ["mb0", "mb1"]
FIRST_POINT = (0, 8 * 61)


def levels_for(band, r):
    return {**replica.code_levels(band, r), **replica.master_levels(band, r)}


def source_levels(band, r):
    return {f"v{net}": level for net, level in levels_for(band, r).items()}


def deck_text(header, netlist, vdd):
    """The replica deck, with the codes of the search's first point; later points alter the sources."""
    levels = levels_for(*FIRST_POINT)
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
        *replica.front_lines(branches=False),
        "",
        *replica.replica_lines(),
        "",
        "* code levels, replica and master stub",
        *[f"v{net} {net} 0 {vdd if levels[net] else 0:.6g}" for net in CODE_NETS + MASTER_NETS],
        "",
        ".save " + " ".join(f"v({tap})" for tap in replica.TAPS),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spacing_errors(spacings):
    """Signed error of each of the eight spacings against their mean, in %."""
    values = np.asarray(spacings, float)
    if values.shape != (8,):
        raise ReplicaError(f"eight spacings are needed, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ReplicaError(f"every spacing must be a positive number, got {values}")
    mean = values.mean()
    return 100 * (values - mean) / mean


def worst_error(errors):
    return float(np.max(np.abs(errors)))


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


def run(header, netlist, folder, vdd):
    work = Path(folder) / "taps"
    work.mkdir(parents=True, exist_ok=True)
    (work / "search.txt").unlink(missing_ok=True)
    deck = work / "taps.sp"
    deck.write_text(deck_text(header, netlist, vdd))
    searched = []

    session = replica.Session(deck, work)
    cpu = {"parse": session.cpu()}
    try:
        probe = replica.Probe(replica.Transient(session, STOP, MAX_STEP), vdd, work, source_levels, FIRST_POINT)
        band, r, delays = replica.find_codes(lambda b, code: replica.search_delay(probe, b, code),
                                             log=lambda *point: note(searched, work, point))
        cpu["search"] = session.cpu()
        probe.set(band, r)
        rows = replica.check_rows(probe.rows(MEASURE_EDGES), PERIOD)
        cpu["measure"] = session.cpu()
    finally:
        session.close()
    delay = replica.line_delay(rows)
    if abs(delay - PERIOD) > replica.LINE_TOLERANCE * PERIOD:
        raise ReplicaError(f"the line runs at {delay * 1e9:.4f} ns at band {band} r {r}, not near the period")
    spacings = spacings_of(rows)
    errors = spacing_errors(spacings)
    step = word_step(delays, band, r)

    mismatch = replica.has_mismatch(header)
    with open(work / "taps_table.txt", "w") as handle:
        handle.write(f"taps bench, {replica.describe(header, netlist)}")
        handle.write(f"vdd {vdd:.4f} V, reference {1e-6 / PERIOD:g} MHz, band {band} r {r}, "
                     f"{MEASURE_EDGES} edges averaged\n")
        handle.write("search: band r tap0_to_tap8_ns\n")
        for point in searched:
            handle.write(f"{point[0]} {point[1]} {point[2] * 1e9:.5f}\n")
        handle.write("bin spacing_ps error_pct\n")
        for index, (spacing, error) in enumerate(zip(spacings, errors), start=1):
            handle.write(f"{index} {spacing * 1e12:.3f} {error:+.3f}\n")
        handle.write(f"line tap0 to tap8 {delay * 1e12:.2f} ps\n")
        handle.write(replica.cpu_line(cpu))

    figures = {
        "spacing_error_pct": worst_error(errors),
        "line_delay_ps": delay * 1e12,
        "word_step_ps": step * 1e12,
        "band": band,
        "replica_code": r,
    }
    if not mismatch:
        figures.update({f"bin{index}_error_pct": float(error) for index, error in enumerate(errors, start=1)})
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
