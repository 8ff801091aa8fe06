#!/usr/bin/env python3
"""coupling bench: the held replica's last tap while the master steps between its 400 MHz dither codes."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import replica  # noqa: E402
from replica import PERIOD, ReplicaError, bus  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

# The replica's held word and the master's lower dither code at each corner, 400 MHz. They come from
# `python3 benches/coupling.py search` under the corner's signoff variables (the replica's tap0-to-tap8
# delay searched as in the taps bench, the master's pair where the same line crosses T), on the drawn
# element with separate bias pairs. The run checks that the master's pair still brackets T and that the
# replica lies between the master's two delays, so a stale entry fails rather than misleads. The search
# reads each word a few cycles after a code change, and the settled line at ss reads 10 ps longer (the
# replica then sits about three words above the crossing, still inside the master's pair).
CODES = {
    "tt_1v20_27C": {"band": 1, "r": 142, "low": 17},
    "ss_1v14_125C": {"band": 0, "r": 380, "low": 47},
    "ff_1v26_m40C": {"band": 1, "r": 359, "low": 44},
}

UPDATE = 8 * PERIOD
# the logic's outputs move this long after the falling reference edge that clocks clk_div8
LOGIC_DELAY = 0.3e-9
# edge of the logic's signal into the code drivers, which then make their own
LOGIC_EDGE = 50e-12
MAX_STEP = PERIOD / 200
# windows of one master code each, the first from the start of the run
WINDOWS = 14
# the move is read over the last MOVE_WINDOWS windows, the final value over the last FINAL_WINDOWS
MOVE_WINDOWS = 6
FINAL_WINDOWS = 4
SETTLE_BAND = 0.5e-12
# the replica must be seen within SETTLE_BAND for at least this long before the run ends
STAY_MIN = 100e-9
EDGES = ("rise", "fall")
CODE_NETS = [f"q{bit}" for bit in range(48)] + [f"qb{bit}" for bit in range(16)]
MASTER_NETS = [f"mc{bit}" for bit in range(6)] + ["mb0", "mb1"]
MASTER_TAPS = [f"mt{tap}" for tap in range(9)]
BIAS_PROBES = ["v(xbias.c)"]
FAILED = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$")


class CouplingError(ReplicaError):
    pass


# stimulus

def change_times(windows=WINDOWS):
    """Instants at which the master's code moves, one an update, after the falling reference edges."""
    first_fall = PERIOD / 4 + replica.EDGE / 2
    return first_fall + LOGIC_DELAY + UPDATE * np.arange(1, windows)


def master_codes(low, windows=WINDOWS):
    """The master's code in each window: low first, then the code above and back, one window each."""
    return [low + index % 2 for index in range(windows)]


def code_bits(band, code):
    return {**{f"mc{bit}": code >> bit & 1 for bit in range(6)}, **{f"mb{bit}": band >> bit & 1 for bit in range(2)}}


def pwl(vdd, level_first, changes):
    """A PWL source text from its first level and (instant, level) changes with LOGIC_EDGE ramps."""
    points = [f"0 {vdd * level_first:.6g}"]
    level = level_first
    for instant, new in changes:
        if new == level:
            continue
        points += [f"{instant:.6g} {vdd * level:.6g}", f"{instant + LOGIC_EDGE:.6g} {vdd * new:.6g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def deck_text(header, netlist, vdd, band, r, low, stop, search=False):
    """The coupling deck: both lines, ref_buf and bias_gen as in dabtap_top, the replica held at band, r.

    The master's code bits reach the line through logic_io's own drivers (sg13g2_buf_4 on the logic's
    supply vddl). In a search deck they are constant sources that the search alters, and the replica's
    held word moves with them; otherwise the master steps between low and low + 1 every update.
    """
    held = replica.code_levels(band, r)
    lines = [
        "* dabtap coupling bench: held replica beside the master stepping between its dither codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{replica.LINE}"',
        ".option method=trap klu",
        "",
        "* the IP's supply, and the logic's own",
        f"vdd vdd 0 {vdd:.6g}",
        f"vddl vddl 0 {vdd:.6g}",
        "",
        *replica.reference_lines(vdd),
        "",
        *replica.front_lines(branches=not search),
        "",
        *replica.replica_lines(),
        "",
        "* replica code, held as rep_retime holds it between updates",
        *[f"v{net} {net} 0 {vdd * held[net]:.6g}" for net in CODE_NETS],
        "",
        "* master code through logic_io's drivers",
    ]
    first = code_bits(band, low if not search else r // 8)
    schedule = list(zip(change_times(), master_codes(low)[1:]))
    for net in MASTER_NETS:
        lines.append(f"xdrv_{net} {net} {net}_logic vddl 0 sg13g2_buf_4")
        if search:
            lines.append(f"vs_{net} {net}_logic 0 {vdd * first[net]:.6g}")
        else:
            changes = [(instant, code_bits(band, code)[net]) for instant, code in schedule]
            lines.append(f"vs_{net} {net}_logic 0 {pwl(vdd, first[net], changes)}")
    saved = ["v(refsrc)"] + [f"v({tap})" for tap in replica.TAPS + MASTER_TAPS]
    saved += [f"v({net})" for net in replica.bias_nets().split()] + BIAS_PROBES
    lines += ["", ".save " + " ".join(saved)]
    if not search:
        lines += [
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {MAX_STEP / 2:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
            "wrdata coupling.dat " + " ".join(saved),
            "quit",
            ".endc",
        ]
    return "\n".join(lines + [".end"]) + "\n", saved


# figures

def edge_delays(source_edges, tap_edges, period=PERIOD):
    """(source instants, tap0-to-tap8, source-to-tap8) for every source edge whose edge reached tap8.

    Each edge is followed from the source to the first tap0 edge within T/2 and then tap by tap, so a
    line longer than a period never pairs with the wrong reference edge. Edges at the end of the run
    that have not reached tap8 are dropped; a source edge that finds no tap0 edge fails.
    """
    if len(tap_edges) != 9:
        raise CouplingError(f"a line has nine taps, got {len(tap_edges)}")
    sources = np.asarray(source_edges, float)
    if sources.size == 0 or not np.all(np.isfinite(sources)):
        raise CouplingError("no reference edge to measure from")
    taps = [np.sort(np.asarray(edges, float)) for edges in tap_edges]
    instants, lines, lasts = [], [], []
    for source in sources:
        entered = taps[0][taps[0] > source]
        if entered.size == 0:
            break
        if entered[0] - source > period / 2:
            raise CouplingError(f"the reference edge at {source * 1e9:.3f} ns reached no tap0 edge within T/2")
        rows = replica.followed_edges(entered[:1], taps)
        if len(rows) == 0:
            break
        row = replica.check_rows(rows, period)[0]
        instants.append(source)
        lines.append(row[8] - row[0])
        lasts.append(row[8] - source)
    return np.array(instants), np.array(lines), np.array(lasts)


def edges_before(end, instants, *values):
    """The edges whose source instant lies before end, so edges past the last window count nowhere."""
    keep = np.asarray(instants, float) < end
    return (np.asarray(instants, float)[keep], *[np.asarray(value, float)[keep] for value in values])


def window_means(instants, values, bounds, least):
    """Mean of the values whose instants fall in each window [bounds[k], bounds[k+1]).

    Every window must hold at least `least` values, so a run that stopped early or lost edges fails.
    """
    instants, values, bounds = np.asarray(instants, float), np.asarray(values, float), np.asarray(bounds, float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise CouplingError("window bounds must rise")
    means = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = values[(instants >= start) & (instants < stop)]
        if inside.size < least or not np.all(np.isfinite(inside)):
            raise CouplingError(f"the window from {start * 1e9:.1f} to {stop * 1e9:.1f} ns holds {inside.size} "
                                f"edges, expected at least {least}")
        means.append(float(inside.mean()))
    return np.array(means)


def code_moves(means, codes, high):
    """Move from the lower code to `high` seen in each window against the mean of its two neighbours.

    Each inner window must sit at one code and both neighbours at the other; a slow drift that is linear
    across three windows cancels, and a window at the lower code counts with its sign turned.
    """
    means = np.asarray(means, float)
    if len(codes) != means.size or means.size < 3:
        raise CouplingError(f"{means.size} window means for {len(codes)} codes; three or more are needed")
    moves = []
    for index in range(1, means.size - 1):
        own, before, after = codes[index], codes[index - 1], codes[index + 1]
        if before != after or own == before or high not in (own, before):
            raise CouplingError(f"window {index} at code {own} is not between two windows of the other code")
        step = means[index] - (means[index - 1] + means[index + 1]) / 2
        moves.append(step if own == high else -step)
    return np.array(moves)


def settle_time(instants, values, final, band, end, stay):
    """First instant from which every value stays within band of final, seen for at least stay before end."""
    instants, values = np.asarray(instants, float), np.asarray(values, float)
    if instants.size == 0 or not np.all(np.isfinite(values)) or not math.isfinite(final):
        raise CouplingError("no finite edge delays to judge the settling on")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        settled = instants[0]
    elif outside[-1] + 1 < instants.size:
        settled = instants[outside[-1] + 1]
    else:
        settled = end
    if end - settled < stay:
        raise CouplingError(f"the replica stays within {band * 1e12:.2f} ps only from {settled * 1e9:.1f} ns, "
                            f"less than {stay * 1e9:.0f} ns before the run ends at {end * 1e9:.1f} ns")
    return float(settled)


def coupling_figures(edges, bounds, codes, low, period=PERIOD):
    """The bench's figures from edge instants: edges[node][kind] for refsrc, rt0..rt8 and mt0..mt8.

    bounds are the windows' edges (the run's start, each code change and the last window's end) and
    codes the master's code in each window.
    """
    high = low + 1
    if len(bounds) != len(codes) + 1:
        raise CouplingError(f"{len(codes)} windows need {len(codes) + 1} bounds, got {len(bounds)}")
    if len(codes) < MOVE_WINDOWS + 1 or MOVE_WINDOWS < 3:
        raise CouplingError(f"{len(codes)} windows are too few to read a move over {MOVE_WINDOWS}")
    least = int(round((bounds[2] - bounds[1]) / period)) - 1
    moves_from = len(codes) - MOVE_WINDOWS
    final_from = bounds[len(codes) - FINAL_WINDOWS]
    end = bounds[-1]
    figures, worst = {}, None
    for kind in EDGES:
        try:
            replica_edges = [edges[tap][kind] for tap in replica.TAPS]
            master_edges = [edges[tap][kind] for tap in MASTER_TAPS]
            source = edges["refsrc"][kind]
        except KeyError as missing:
            raise CouplingError(f"no {kind} edges of {missing}") from None
        instants, line, last = edges_before(end, *edge_delays(source, replica_edges, period))
        master_instants, master_line, master_last = edges_before(end, *edge_delays(source, master_edges, period))

        if not np.any(instants >= final_from):
            raise CouplingError(f"no {kind} edge reached tap8 in the last {FINAL_WINDOWS} windows; the run stopped early")
        final = float(np.mean(last[instants >= final_from]))
        settled = settle_time(instants, last, final, SETTLE_BAND, end, STAY_MIN)
        if settled > bounds[moves_from]:
            raise CouplingError(f"{kind}: the replica settles at {settled * 1e9:.1f} ns, after the move's windows "
                                f"begin at {bounds[moves_from] * 1e9:.1f} ns")

        tail, tail_codes = bounds[moves_from:], codes[moves_from:]
        last_moves = code_moves(window_means(instants, last, tail, least), tail_codes, high)
        line_moves = code_moves(window_means(instants, line, tail, least), tail_codes, high)
        master_means = window_means(master_instants, master_line, tail, least)
        master_moves = code_moves(window_means(master_instants, master_last, tail, least), tail_codes, high)

        figures[kind] = {
            "move": float(np.mean(last_moves)),
            "move_worst": float(np.max(np.abs(last_moves))),
            "move_sigma": float(np.std(last_moves, ddof=1)),
            "line_move": float(np.mean(line_moves)),
            "master_step": float(np.mean(master_moves)),
            "settled": settled,
            "final": final,
            "replica_line": float(np.mean(line[instants >= final_from])),
            "master_low": float(np.mean([m for m, c in zip(master_means, tail_codes) if c == low])),
            "master_high": float(np.mean([m for m, c in zip(master_means, tail_codes) if c == high])),
        }
        if worst is None or abs(figures[kind]["move"]) > abs(figures[worst]["move"]):
            worst = kind
    return figures, worst


def check_codes(figures, period=PERIOD):
    """The master's pair must bracket T on its rising edges, and the held replica must lie between them."""
    rise = figures["rise"]
    if not rise["master_low"] < period <= rise["master_high"]:
        raise CouplingError(f"the master's codes give {rise['master_low'] * 1e12:.1f} and "
                            f"{rise['master_high'] * 1e12:.1f} ps, which do not bracket T; the codes table is stale")
    if not rise["master_low"] < rise["replica_line"] < rise["master_high"]:
        raise CouplingError(f"the replica runs at {rise['replica_line'] * 1e12:.1f} ps, outside the master's "
                            f"{rise['master_low'] * 1e12:.1f} to {rise['master_high'] * 1e12:.1f} ps; the codes "
                            "table is stale")


# runs

def read_edges(path, vdd, saved):
    try:
        time, waves = read_wrdata(path, saved)
        nodes = ["refsrc"] + replica.TAPS + MASTER_TAPS
        edges = {node: {kind: crossings(time, waves[f"v({node})"], vdd / 2, kind) for kind in EDGES} for node in nodes}
    except WaveError as error:
        raise CouplingError(str(error)) from None
    return time, waves, edges


def simulate(deck, work):
    """Run one batch deck; returns the CPU seconds of the ngspice process."""
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        try:
            code = subprocess.call(["ngspice", "-b", deck.name], cwd=str(work), stdout=handle,
                                   stderr=subprocess.STDOUT)
        except OSError as error:
            raise CouplingError(f"cannot start ngspice: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    found = FAILED.search(text)
    if code != 0 or found:
        reason = found.group(0).strip() if found else f"exit {code}"
        raise CouplingError(f"ngspice failed: {reason} (log {log})")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def corner_codes(corner):
    if corner not in CODES:
        raise CouplingError(f"no codes for corner {corner}; measure them with `python3 benches/coupling.py search`")
    entry = CODES[corner]
    return entry["band"], entry["r"], entry["low"]


def run(header, netlist, folder, vdd):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    band, r, low = corner_codes(corner)
    if not 0 <= low < 63:
        raise CouplingError(f"the master's lower code {low} leaves no code above it")
    work = Path(folder) / "coupling"
    work.mkdir(parents=True, exist_ok=True)
    bounds = np.concatenate([[0.0], change_times(), [change_times()[-1] + UPDATE]])
    codes = master_codes(low)
    stop = bounds[-1] + replica.LONGEST
    text, saved = deck_text(header, netlist, vdd, band, r, low, stop)
    deck = work / "coupling.sp"
    deck.write_text(text)
    cpu = simulate(deck, work)

    time, waves, edges = read_edges(work / "coupling.dat", vdd, saved)
    figures, worst = coupling_figures(edges, bounds, codes, low)
    check_codes(figures)

    with open(work / "coupling_table.txt", "w") as handle:
        handle.write(f"coupling bench, {replica.describe(header, netlist)}")
        handle.write(f"vdd {vdd:.4f} V, reference {1e-6 / PERIOD:g} MHz, replica band {band} r {r}, master codes "
                     f"{low} and {low + 1} in band {band}, {len(codes)} windows of {UPDATE * 1e9:g} ns\n")
        handle.write("edge move_ps worst_ps sigma_ps line_move_ps master_step_ps settled_ns final_ps\n")
        for kind in EDGES:
            item = figures[kind]
            handle.write(f"{kind} {item['move'] * 1e12:+.4f} {item['move_worst'] * 1e12:.4f} "
                         f"{item['move_sigma'] * 1e12:.4f} {item['line_move'] * 1e12:+.4f} "
                         f"{item['master_step'] * 1e12:+.3f} {item['settled'] * 1e9:.1f} {item['final'] * 1e12:.3f}\n")
        handle.write(f"ngspice cpu_s {cpu:.1f}\n")

    chosen = figures[worst]
    return {
        "replica_move_ps": abs(chosen["move"]) * 1e12,
        "replica_move_rise_ps": figures["rise"]["move"] * 1e12,
        "replica_move_fall_ps": figures["fall"]["move"] * 1e12,
        "replica_move_worst_window_ps": max(figures[kind]["move_worst"] for kind in EDGES) * 1e12,
        "replica_move_sigma_ps": max(figures[kind]["move_sigma"] for kind in EDGES) * 1e12,
        "replica_line_move_ps": max(abs(figures[kind]["line_move"]) for kind in EDGES) * 1e12,
        "master_step_ps": abs(chosen["master_step"]) * 1e12,
        "settle_ns": max(figures[kind]["settled"] for kind in EDGES) * 1e9,
        "replica_line_ps": figures["rise"]["replica_line"] * 1e12,
        "band": band,
        "replica_code": r,
        "master_code_low": low,
        "cpu_s": cpu,
    }


def search(header, netlist, folder, vdd):
    """The replica's word at 400 MHz as the taps bench finds it, and the master's pair from the same line."""
    work = Path(folder) / "coupling_search"
    work.mkdir(parents=True, exist_ok=True)
    (work / "search.txt").unlink(missing_ok=True)
    first = (0, 8 * 61)
    text, _ = deck_text(header, netlist, vdd, *first, 0, 0, search=True)
    deck = work / "search.sp"
    deck.write_text(text)
    searched = []

    def levels(band, r):
        values = {f"v{net}": level for net, level in replica.code_levels(band, r).items()}
        values.update({f"vs_{net}": level for net, level in code_bits(band, min(r // 8, 63)).items()})
        return values

    session = replica.Session(deck, work)
    try:
        probe = replica.Probe(replica.Transient(session, 120 * PERIOD, MAX_STEP), vdd, work, levels, first)
        band, r, delays = replica.find_codes(lambda b, code: replica.search_delay(probe, b, code),
                                             log=lambda *point: replica.note(searched, work, point))
        cpu = session.cpu()
    finally:
        session.close()
    low = (r - (delays[band, r] >= PERIOD)) // 8
    return {"band": band, "replica_code": r, "master_code_low": low, "cpu_s": cpu}


def main():
    mode = sys.argv[1:] or ["run"]
    if mode not in (["run"], ["search"]):
        print(f"usage: coupling.py [run|search], not {' '.join(mode)}", file=sys.stderr)
        return 2
    try:
        figures = (search if mode == ["search"] else run)(*replica.environment())
    except ReplicaError as error:
        print(f"coupling bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
