#!/usr/bin/env python3
"""jitter bench: random jitter added at the replica's last tap, estimated from device noise and simulated sensitivities."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import replica  # noqa: E402
import signoff_env  # noqa: E402
import taps  # noqa: E402
from replica import EDGE, ReplicaError  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

PERIOD = 2e-9
MAX_STEP = PERIOD / 200
SEARCH_STOP = 120 * PERIOD
ELEMENTS = 8

# Integration band. The converter times a stop event against a reference edge, so nothing cancels noise
# slower than the measurement, and the held replica is corrected only in whole element LSBs: slow noise
# moves a pass's bins from one measurement to the next. We stop at 1 kHz, taking noise slower than a
# millisecond as drift that a ranging frame sees as an offset, and at the line's own rate (1 / 2 ns),
# above which bias noise averages out over an edge's passage through the line.
BAND_LOW = 1e3
BAND_HIGH = 1 / PERIOD
REVIEW_LOW = 1e6
DECADE_LOW = BAND_LOW / 10
BIAS_SWEEP = (DECADE_LOW, 1e9, 10)
NODE_SWEEP = (DECADE_LOW, 1e11, 10)
# thermal parts are read here, above the flicker corners and below the rise of induced gate noise
WHITE_AT = 10e6
SWITCH_WHITE_AT = 1e11

# nodes followed from the reference to tap8, with their edge for a rising reference edge
CHAIN = [
    ("r_in", "rise"),
    ("xreplica.xe1.mid", "fall"),
    ("xreplica.xe4.mid", "fall"),
    ("xreplica.n4", "rise"),
    ("xreplica.xe5.mid", "fall"),
    ("xreplica.xt8.a", "fall"),
    ("rt8", "rise"),
]
# Kicked nodes. A kick can move tap8 from the start of its node's edge ("from", 10% point less LEAD
# times its 10-50% time) until the next stage has crossed ("until", plus TRAIL). The charges give one to
# four picoseconds at tap8, well above the run's numerical floor and small against each node's swing.
# The switch node is the bottom plate of element 4's largest bank capacitor that is switched on; its
# edge is timed on mid, and a kick there matters only while mid is moving.
KICKED = [
    {"name": "r_in", "net": "r_in", "charge": 3.0e-15, "until": "xreplica.xe1.mid", "points": 3},
    {"name": "mid", "net": "xreplica.xe4.mid", "charge": 0.8e-15, "until": "xreplica.n4", "points": 5},
    {"name": "switch", "net": "switch", "from": "xreplica.xe4.mid", "lead": 0.0, "charge": 0.8e-15,
     "until": "xreplica.n4", "points": 3},
    {"name": "out", "net": "xreplica.n4", "charge": 1.5e-15, "until": "xreplica.xe5.mid", "points": 5},
    {"name": "tap_a", "net": "xreplica.xt8.a", "charge": 0.6e-15, "until": "rt8", "points": 4},
    {"name": "tap", "net": "rt8", "charge": 0.7e-15, "until": "rt8", "points": 4},
]
# bottom plates of the bank, largest first, with the code bit of element 4 that switches each
PLATES = [("y1", "qb7"), ("y0", "qb6"), *[(f"x{bit}", f"q{18 + bit}") for bit in range(5, -1, -1)]]
# the devices whose channel noise reaches each kicked node: (instance, cell, channel nets)
# Element 4 and tap buffer 8 stand for their kind; the bias devices are the common term.
STAGES = {
    "r_in": ("xrefbuf", "ref_buf", {"r_in"}),
    "switch": ("xreplica.xe4", "dly_elem", {"mid", "tail", "ptail", "x0", "x1", "x2", "x3", "x4", "x5", "y0", "y1"}),
    "mid": ("xreplica.xe4", "dly_elem", {"mid", "tail", "ptail", "x0", "x1", "x2", "x3", "x4", "x5", "y0", "y1"}),
    "out": ("xreplica.xe4", "dly_elem", {"out"}),
    "tap_a": ("xreplica.xt8", "tap_buf", {"a"}),
    "tap": ("xreplica.xt8", "tap_buf", {"out"}),
}
CODE_PINS = {"c0", "c1", "c2", "c3", "c4", "c5", "b0", "b1"}
# how many of each kicked node's stage the path to tap8 holds
COUNT = {"r_in": 1, "mid": ELEMENTS, "switch": ELEMENTS, "out": ELEMENTS, "tap_a": 1, "tap": 1}
# Each node's share of the .noise runs: the run that holds it, the groups it carries and where the white
# part is read. A switch's own channel noise reaches the held mid in full only above 1 / (2 pi Ron C), a
# few GHz, so the switches are read at the top of the sweep; mid carries the element's own devices.
NOISE = {"switch": ("mid", {"switches"}), "mid": ("mid", {"elements"})}
HELD = ["r_in", "mid", "out", "tap_a", "tap"]
# The kicks start before the node's 10% point by this many times its 10-50% time, because the network
# that holds the node before its edge restores a kick only slowly (about 60 ps on mid).
LEAD = 1.5
# Past the last kicked node's crossing a kick cannot move it; the window ends this far after (10-50% times).
TRAIL = 0.3
LINEARITY_NODE = "mid"
KICK_BASE = 6e-12
# ngspice can stop with "timestep too small" at a kick's corner for no reason of the circuit; the run is
# then made once more with every kick moved by this much (see the note on kick timesteps)
KICK_RETRY_SHIFT = 0.37e-12
SETTLE_CYCLES = 25
BIAS_WAIT_CYCLES = 8
BIAS_CYCLES = 4
# injected into vbn and vbp for the static sensitivity, about 4 and 3 mV
BIAS_STEP = 1.5e-6

FAILED = replica.FAILED
FLICKER = re.compile(r"flicker|1/f", re.IGNORECASE)
# bias_gen's devices of one line's branch end in m (master) or r (replica); the rest are the shared reference
BRANCH_DEVICE = re.compile(r"x[a-z]+\d*([mr])")
BIAS_PARTS = ("reference", "replica_branch", "master_branch", "load")


class JitterError(RuntimeError):
    pass


# band integrals and the combination

def band_integral(freqs, psd, low, high):
    """Integral of a one-sided PSD over [low, high], trapezoidal in log f on S*f (exact for 1/f)."""
    freqs, psd = np.asarray(freqs, float), np.asarray(psd, float)
    if freqs.ndim != 1 or freqs.shape != psd.shape or freqs.size < 2:
        raise JitterError("a spectrum needs equal-length frequency and density vectors of two or more points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(psd))) or np.any(psd < 0) or np.any(np.diff(freqs) <= 0):
        raise JitterError("a spectrum holds a non-number, a negative density or unordered frequencies")
    if not (freqs[0] * (1 - 1e-9) <= low < high <= freqs[-1] * (1 + 1e-9)):
        raise JitterError(f"band {low:g} to {high:g} Hz lies outside the spectrum's {freqs[0]:g} to {freqs[-1]:g} Hz")
    x = np.log(freqs)
    y = psd * freqs
    grid = np.concatenate([[math.log(low)], x[(x > math.log(low)) & (x < math.log(high))], [math.log(high)]])
    values = np.interp(grid, x, y)
    return float(np.trapezoid(values, grid))


def padded(tau, h):
    """Sensitivity samples with a zero one grid step beyond each end; the kicks must cover the edge."""
    tau, h = np.asarray(tau, float), np.asarray(h, float)
    if tau.ndim != 1 or tau.shape != h.shape or tau.size < 2:
        raise JitterError("a sensitivity needs two or more (tau, h) samples")
    if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(h))) or np.any(np.diff(tau) <= 0):
        raise JitterError("sensitivity samples must be finite and in order of tau")
    return (np.concatenate([[2 * tau[0] - tau[1]], tau, [2 * tau[-1] - tau[-2]]]),
            np.concatenate([[0.0], h, [0.0]]))


def white_variance(white_psd, tau, h):
    """(S/2) * integral of h^2 for a one-sided white current PSD S (A^2/Hz) and h in s/C: s^2."""
    if not (math.isfinite(white_psd) and white_psd >= 0):
        raise JitterError(f"white PSD {white_psd!r} is not a non-negative number")
    grid, values = padded(tau, h)
    return white_psd / 2 * float(np.trapezoid(values ** 2, grid))


def dc_gain(tau, h):
    grid, values = padded(tau, h)
    return float(np.trapezoid(values, grid))


def flicker_variance(tau, h, freqs, flicker_psd, low, high):
    """(integral of h)^2 times the flicker current PSD integrated over the band: s^2."""
    return dc_gain(tau, h) ** 2 * band_integral(freqs, flicker_psd, low, high)


def worst_edge(rise, fall):
    """('rise' or 'fall', value) of the larger rms figure."""
    for value in (rise, fall):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise JitterError(f"an edge's jitter {value!r} is not a non-negative number")
    return ("fall", fall) if fall > rise else ("rise", rise)


def weighted_bias_psd(vbn, vbp, both, gain_n, gain_p):
    """PSD of gain_n*vbn + gain_p*vbp from the PSDs of vbn, vbp and vbn + vbp, which give the correlation."""
    vbn, vbp, both = (np.asarray(value, float) for value in (vbn, vbp, both))
    cross = (both - vbn - vbp) / 2
    if np.any(np.abs(cross) > np.sqrt(vbn * vbp) + 1e-6 * (vbn + vbp) + 1e-40):
        raise JitterError("the vbn + vbp spectrum is not consistent with those of vbn and vbp")
    return np.maximum(gain_n ** 2 * vbn + gain_p ** 2 * vbp + 2 * gain_n * gain_p * cross, 0.0)


def shares(variances):
    total = sum(variances.values())
    if not total > 0:
        raise JitterError("the total variance is not positive")
    return {name: 100 * value / total for name, value in variances.items()}


# kick measurement

def second_difference(values, index):
    """values[index] against the mean of its two neighbours."""
    if not 0 < index < len(values) - 1:
        raise JitterError(f"cycle {index} has no quiet neighbour on both sides")
    return values[index] - (values[index - 1] + values[index + 1]) / 2


def follow(starts, chain, edges_of):
    """For each start instant, the crossing of each node in chain, each the first after the one before."""
    rows = []
    for start in starts:
        row, last = [], start
        for node, edge in chain:
            later = edges_of(node, edge)
            later = later[later > last]
            if later.size == 0:
                raise JitterError(f"the edge from {start * 1e9:.3f} ns never crossed at {node}")
            last = later[0]
            row.append(last)
        rows.append(row)
    return np.array(rows)


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def chain_for(reference_edge):
    """The followed nodes and their edge directions, for a rising or a falling reference edge."""
    return [(net, edge if reference_edge == "rise" else opposite(edge)) for net, edge in CHAIN]


def node_edge(net, reference_edge):
    return dict(chain_for(reference_edge))[net]


def triangle(center, charge, base=KICK_BASE):
    """PWL corners of a triangular current pulse carrying charge."""
    peak = 2 * charge / base
    return [(center - base / 2, 0.0), (center, peak), (center + base / 2, 0.0)]


def pwl_text(pulses):
    """One PWL source from a list of pulses, each a list of (time, value) corners."""
    pulses = sorted(pulses)
    if any(later[0][0] <= earlier[-1][0] for earlier, later in zip(pulses, pulses[1:])):
        raise JitterError("kick pulses overlap")
    points = [point for pulse in pulses for point in pulse]
    # Corners are written in full. Written with seven digits, two runs stopped on "timestep too small"
    # at a corner (see the note on kick timesteps).
    return "pwl(0 0 " + " ".join(f"{t:.12e} {v:.6e}" for t, v in points) + ")"


# environment and decks

def environment():
    return signoff_env.read(JitterError, files=(replica.LINE,))


def base_lines(header, netlist, title):
    return [
        f"* dabtap jitter bench: {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{replica.LINE}"',
    ]


def monitor_as_pins(lines):
    """The replica's lines with the monitor flip-flop replaced by its pin loads (pin_dummy's clock and data
    pins on tap0 and tap8).

    At the held code tap8 meets the next tap0 at the monitor's decision point, and the flip-flop's
    kickback then moves tap8's falling edge by up to 0.7 ps from one cycle to the next, as its decisions
    go. That is a deterministic effect of the monitor, not device noise, and it would swamp the kicks.
    """
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xmon"]]
    loads = [index for index, line in enumerate(lines) if line.split()[:2] == ["cwl_mon", "mon_q"]]
    if len(found) != 1 or len(loads) != 1 or lines[found[0]].split()[1:] != ["rt8", "rt0", "mon_q", "vdd", "0", "pd_msff"]:
        raise JitterError("the replica deck's monitor is not the one this bench replaces")
    lines = list(lines)
    lines[found[0]] = "xmonpins rt0 0 rt8 0 vdd 0 pin_dummy"
    del lines[loads[0]]
    return lines


def circuit_lines(vdd, levels, reference):
    lines = [f"vdd vdd 0 {vdd:.6g}", ""]
    lines += reference
    lines += ["", *replica.front_lines(branches=False, master=False), "", *monitor_as_pins(replica.replica_lines()),
              "", *replica.master_stub_lines(), "", "* code levels, replica and master"]
    lines += [f"v{net} {net} 0 {vdd if levels[net] else 0:.6g}" for net in taps.CODE_NETS + taps.MASTER_NETS]
    return lines


def transient_deck(header, netlist, vdd, levels, extra=(), saves=()):
    lines = base_lines(header, netlist, "replica line at the 500 MHz codes") + [".option method=trap"]
    lines += circuit_lines(vdd, levels, replica.reference_lines(vdd, PERIOD))
    lines += ["", *extra, "", ".save " + " ".join(f"v({node})" for node in saves), ".end"]
    return "\n".join(lines) + "\n"


def replica_bias():
    """The replica line's (vbn, vbp) nets, the only bias that its tap8 sees."""
    try:
        nets = replica.line_bias("replica").split()
    except ReplicaError as error:
        raise JitterError(str(error)) from None
    if len(nets) != 2:
        raise JitterError(f"the replica's bias pair is {nets}, not two nets")
    return tuple(nets)


def wave_nodes():
    return ["refsrc", *[net for net, _ in CHAIN], *replica_bias()]


# session A: codes and the edge's timing at each kicked node

def find_lock(header, netlist, vdd, work):
    deck = work / "search.sp"
    deck.write_text(transient_deck(header, netlist, vdd, taps.levels_for(*taps.FIRST_POINT),
                                   saves=replica.TAPS + wave_nodes()))
    (work / "search.txt").unlink(missing_ok=True)
    searched = []
    session = replica.Session(deck, work)
    try:
        transient = replica.Transient(session, SEARCH_STOP, MAX_STEP)
        probe = replica.Probe(transient, vdd, work, taps.source_levels, taps.FIRST_POINT)
        band, r, _ = replica.find_codes(lambda b, code: replica.search_delay(probe, b, code), period=PERIOD,
                                        log=lambda *point: replica.note(searched, work, point))
        probe.set(band, r)
        rows = replica.check_rows(probe.rows(2), PERIOD)
        transient.advance(transient.time + 2 * PERIOD)
        transient.write("timing.dat", [f"v({node})" for node in wave_nodes()])
        cpu = session.cpu()
    finally:
        session.close()
    time, waves = read_waves(work / "timing.dat", wave_nodes())
    offsets = node_offsets(time, waves, vdd, transient.time - 3.5 * PERIOD)
    return band, r, replica.line_delay(rows), searched, offsets, cpu


def read_waves(path, nodes):
    try:
        return read_wrdata(path, [f"v({node})" for node in nodes])
    except WaveError as error:
        raise JitterError(str(error)) from None


def edge_table(time, waves, vdd):
    cache = {}

    def edges_of(node, edge):
        if (node, edge) not in cache:
            cache[node, edge] = crossings(time, waves[f"v({node})"], vdd / 2, edge)
        return cache[node, edge]
    return edges_of


def node_offsets(time, waves, vdd, after):
    """{(reference edge, net): (50% crossing, 10% crossing)} of every followed node, from the reference
    source's crossing, for the first reference edges after `after`."""
    edges_of = edge_table(time, waves, vdd)
    offsets = {}
    for reference_edge in ("rise", "fall"):
        starts = edges_of("refsrc", reference_edge)
        starts = starts[starts > after][:1]
        if starts.size == 0:
            raise JitterError("no reference edge in the timing run")
        row = follow(starts, chain_for(reference_edge), edges_of)[0]
        for (net, edge), crossing in zip(chain_for(reference_edge), row):
            early = crossings(time, waves[f"v({net})"], (0.1 if edge == "rise" else 0.9) * vdd, edge)
            early = early[(early <= crossing) & (early > crossing - PERIOD / 2)]
            if early.size == 0:
                raise JitterError(f"no 10% point before the crossing at {net}")
            offsets[reference_edge, net] = (float(crossing - starts[0]), float(early[-1] - starts[0]))
    return offsets


def timed_on(node):
    return node.get("from", node["net"])


def kick_window(offsets, reference_edge, node):
    """First and last kick instant against the reference crossing for one kicked node and edge."""
    crossing, early = offsets[reference_edge, timed_on(node)]
    rise_time = crossing - early
    end = offsets[reference_edge, node["until"]][0] + TRAIL * rise_time
    return early - node.get("lead", LEAD) * rise_time, end


def switch_plate(levels):
    """Net of element 4's largest bank plate whose switch is on at the held code."""
    for plate, bit in PLATES:
        if levels[bit]:
            return f"xreplica.xe4.{plate}"
    raise JitterError("no bank switch of element 4 is on at the held code")


def kicked_nodes(levels):
    return [{**node, "net": switch_plate(levels)} if node["name"] == "switch" else node for node in KICKED]


# session B: charge kicks and bias steps at the held codes

def reference_start(cycle, reference_edge):
    """The reference source's half-supply crossing in a cycle (high at the start, falling at T/4)."""
    fall = cycle * PERIOD + PERIOD / 4 + EDGE / 2
    return fall if reference_edge == "fall" else fall + PERIOD / 2


def kick_plan(offsets, first_cycle, nodes, shift=0.0):
    """Kicked cycles, each with one kick on the rising and one on the falling reference edge, at the same
    node and point of its window, with a quiet cycle between them. The last kicked cycle repeats the
    linearity node's middle point with the opposite sign."""
    entries = [(node, step, node["charge"]) for node in nodes for step in range(node["points"])]
    linear = next(node for node in nodes if node["name"] == LINEARITY_NODE)
    entries.append((linear, linear["points"] // 2, -linear["charge"]))
    plan = []
    for index, (node, step, charge) in enumerate(entries):
        cycle = first_cycle + 1 + 2 * index
        centers = {}
        for reference_edge in ("rise", "fall"):
            start, end = kick_window(offsets, reference_edge, node)
            centers[reference_edge] = (reference_start(cycle, reference_edge) + start + shift
                                       + (end - start) * step / (node["points"] - 1))
        plan.append({"cycle": cycle, "node": node["name"], "net": node["net"], "timed_on": timed_on(node),
                     "step": step, "charge": charge, "center": centers})
    return plan, first_cycle + 2 * len(entries) + 2 + BIAS_CYCLES


def kick_sources(plan):
    pulses = {}
    for kick in plan:
        for center in kick["center"].values():
            pulses.setdefault(kick["net"], []).append(triangle(center, kick["charge"]))
    return [f"ikick{index} 0 {net} {pwl_text(points)}" for index, (net, points) in enumerate(pulses.items())]


def bias_windows(start):
    """First cycles of the three measured windows: before the steps, vbn stepped, vbn and vbp stepped.
    The window before the steps ends a cycle early, since an edge spends about a period in the line."""
    held = BIAS_WAIT_CYCLES + BIAS_CYCLES
    return [start - BIAS_CYCLES - 1, start + BIAS_WAIT_CYCLES, start + held + BIAS_WAIT_CYCLES]


def bias_sources(start):
    """Current steps into the replica's vbn and, later, its vbp."""
    vbn, vbp = replica_bias()
    ramp = 0.1e-9
    step_n = start * PERIOD
    step_p = step_n + (BIAS_WAIT_CYCLES + BIAS_CYCLES) * PERIOD
    return [f"istepn 0 {vbn} pwl(0 0 {step_n:.6e} 0 {step_n + ramp:.6e} {BIAS_STEP:.4e})",
            f"istepp 0 {vbp} pwl(0 0 {step_p:.6e} 0 {step_p + ramp:.6e} {BIAS_STEP:.4e})"]


def schedule(offsets, levels, shift):
    """The kick plan, the bias windows and the number of cycles to simulate."""
    plan, bias_start = kick_plan(offsets, SETTLE_CYCLES, kicked_nodes(levels), shift)
    windows = bias_windows(bias_start)
    return plan, bias_start, windows, windows[-1] + BIAS_CYCLES + 2


def run_kicks(header, netlist, vdd, work, band, r, offsets, shift, name="kicks"):
    levels = taps.levels_for(band, r)
    plan, bias_start, _, cycles = schedule(offsets, levels, shift)
    extra = ["* charge kicks and static bias steps, measurement side", *kick_sources(plan), *bias_sources(bias_start)]
    deck = work / f"{name}.sp"
    deck.write_text(transient_deck(header, netlist, vdd, levels, extra, saves=wave_nodes()))
    session = replica.Session(deck, work)
    try:
        transient = replica.Transient(session, cycles * PERIOD, MAX_STEP)
        transient.advance(cycles * PERIOD - PERIOD / 100)
        transient.write("kicks.dat", [f"v({node})" for node in wave_nodes()])
        cpu = session.cpu()
    finally:
        session.close()
    return cpu


def cycle_rows(time, waves, vdd, reference_edge, count):
    """Reference crossings of cycles 0 .. count-1 and, for each, every kicked node's crossing."""
    edges_of = edge_table(time, waves, vdd)
    starts = edges_of("refsrc", reference_edge)
    expected = np.array([reference_start(cycle, reference_edge) for cycle in range(count)])
    if starts.size < count or np.max(np.abs(starts[:count] - expected)) > PERIOD / 50:
        raise JitterError(f"the reference's {reference_edge} edges are not where the deck put them")
    return starts[:count], follow(starts[:count], chain_for(reference_edge), edges_of)


def sensitivities(plan, rows_by_edge):
    """h at each kick, (tap8 shift against the quiet neighbours) / charge, with tau from the kicked node's
    own half-supply crossing, which the quiet neighbours give."""
    nets = [net for net, _ in CHAIN]
    found = []
    for reference_edge, (starts, rows) in rows_by_edge.items():
        relative = rows - starts[:, None]
        for kick in plan:
            cycle, column = kick["cycle"], nets.index(kick["timed_on"])
            crossing = starts[cycle] + (relative[cycle - 1, column] + relative[cycle + 1, column]) / 2
            shift = second_difference(relative[:, -1], cycle)
            found.append({"node": kick["node"], "edge": reference_edge, "step": kick["step"], "charge": kick["charge"],
                          "tau": kick["center"][reference_edge] - crossing, "shift": shift, "h": shift / kick["charge"]})
    return found


def curves(found):
    """{(node, edge): (tau, h)} from the positive kicks, in order of tau."""
    table = {}
    for kick in found:
        if kick["charge"] > 0:
            table.setdefault((kick["node"], kick["edge"]), []).append((kick["tau"], kick["h"]))
    result = {}
    for key, points in table.items():
        points.sort()
        result[key] = (np.array([p[0] for p in points]), np.array([p[1] for p in points]))
    return result


def linearity(found):
    """Largest |h(-q) / h(+q) - 1| in %, over the edges, at the repeated grid point."""
    errors = []
    for edge in ("rise", "fall"):
        middle = next(node["points"] for node in KICKED if node["name"] == LINEARITY_NODE) // 2
        pair = [k for k in found if k["node"] == LINEARITY_NODE and k["edge"] == edge and k["step"] == middle]
        plus = [k["h"] for k in pair if k["charge"] > 0]
        minus = [k["h"] for k in pair if k["charge"] < 0]
        if len(plus) != 1 or len(minus) != 1 or plus[0] == 0:
            raise JitterError(f"the linearity kicks on the {edge} edge are missing")
        errors.append(abs(minus[0] / plus[0] - 1) * 100)
    return max(errors)


def quiet_floor(rows_by_edge, plan, first, last):
    """rms second difference of tap8 over quiet cycles two apart, the numerical floor of a kick's shift."""
    kicked = {kick["cycle"] for kick in plan}
    values = []
    for starts, rows in rows_by_edge.values():
        tap = rows[:, -1] - starts
        for cycle in range(first + 2, last - 1, 2):
            if cycle in kicked or cycle - 2 in kicked or cycle + 2 in kicked:
                continue
            values.append(tap[cycle] - (tap[cycle - 2] + tap[cycle + 2]) / 2)
    return float(np.sqrt(np.mean(np.square(values)))) if values else math.nan


def window_mean(time, values, first, count):
    """Mean of a bias over the cycles in which the window's edges pass the line (a period after they enter)."""
    start, stop = (first + 1) * PERIOD, (first + count + 1) * PERIOD
    inside = (time >= start) & (time < stop)
    if inside.sum() < 10:
        raise JitterError("too few samples in a bias window")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def bias_sensitivity(time, waves, rows_by_edge, windows, nets=None):
    """ps/mV of the last tap against the replica's vbn and vbp for each reference edge, solved from the
    two steps with the change that each step made on both biases."""
    vbn, vbp = nets or replica_bias()
    level = {node: [window_mean(time, waves[f"v({node})"], first, BIAS_CYCLES) for first in windows]
             for node in (vbn, vbp)}
    moves = np.array([[level[vbn][step] - level[vbn][0], level[vbp][step] - level[vbp][0]]
                      for step in (1, 2)]) * 1e3
    if abs(moves[0, 0]) < 0.2 or abs(moves[1, 1]) < 0.2:
        raise JitterError(f"the bias steps moved vbn and vbp by only {moves[0, 0]:.3f} and {moves[1, 1]:.3f} mV")
    if abs(np.linalg.det(moves)) < 0.1 * abs(moves[0, 0] * moves[1, 1]):
        raise JitterError(f"the two bias steps did not move vbn and vbp apart: {moves.tolist()} mV")
    result = {}
    for edge, (starts, rows) in rows_by_edge.items():
        tap = rows[:, -1] - starts
        mean = [float(np.mean(tap[first:first + BIAS_CYCLES])) for first in windows]
        shifts = np.array([mean[1] - mean[0], mean[2] - mean[0]]) * 1e12
        gain_n, gain_p = np.linalg.solve(moves, shifts)
        result[edge] = (float(gain_n), float(gain_p))
    result["moves_mv"] = moves.tolist()
    return result


# device noise

def parse_raw(path):
    """An ascii ngspice raw file as (names, data[point, variable]); duplicate names are kept."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"no noise table {path}")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split("\t")[2] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise JitterError(f"{path} is not an ascii noise table: {error}") from None
    if len(values) != count * points or points < 2:
        raise JitterError(f"{path} holds {len(values)} values, expected {count} x {points}")
    data = np.array(values).reshape(points, count)
    if names[0] != "frequency" or not np.all(np.isfinite(data)):
        raise JitterError(f"{path} has no frequency scale or holds a non-number")
    return names, data


def device_path(total):
    """xreplica.xe4.xf13 from onoise_n.xreplica.xe4.xf13.nsg13_lv_nmos."""
    path = total[len("onoise_"):]
    path = path[2:] if path.startswith("n.") else path
    return re.sub(r"\.n[^.]*$", "", path)


def device_spectra(names, data):
    """{device path: (white PSD, flicker PSD)} in squared output units per Hz, from each device's parts.

    ngspice lists a device's total and then its parts under the total's name with a suffix; the parts'
    squares must add up to the total's square.
    """
    listed = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    parts = {}
    for index, name in enumerate(names):
        cuts = [at for at, letter in enumerate(name) if letter == "_" and name[:at] in listed]
        if name not in listed or not cuts:
            continue
        owner = name[:cuts[-1]]
        power = data[:, index] ** 2
        entry = parts.setdefault(owner, [np.zeros(len(data)), np.zeros(len(data))])
        entry[1 if FLICKER.search(name[len(owner) + 1:]) else 0] += power
    if not parts:
        raise JitterError("the noise table holds no device contributions")
    result = {}
    for owner, (white, flicker) in parts.items():
        total = data[:, names.index(owner)] ** 2
        if not np.allclose(white + flicker, total, rtol=1e-4, atol=1e-60):
            raise JitterError(f"the parts of {owner} do not add up to its total")
        result[device_path(owner)] = (white, flicker)
    return result


def subckt_devices(netlist, cell):
    """{device name: (drain, gate, source)} of the MOS devices in one .subckt of the netlist."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not found:
        raise JitterError(f"the netlist holds no .subckt {cell}")
    devices = {}
    for line in found.group(0).replace("\n+", " ").split("\n"):
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and re.match(r"sg13_lv_[np]mos$", words[5], re.I):
            devices[words[0].lower()] = tuple(word.lower() for word in words[1:4])
    if not devices:
        raise JitterError(f".subckt {cell} holds no MOS device")
    return devices


def group_of(node, device, cells):
    """The source group of a device in a kicked node's stage, or None when its channel does not reach the node."""
    instance, cell, nets = STAGES[node]
    if not device.startswith(instance + "."):
        return None
    terminals = cells[cell].get(device[len(instance) + 1:])
    if terminals is None or not ({terminals[0], terminals[2]} & nets):
        return None
    if cell == "ref_buf":
        return "ref_buf"
    if cell == "tap_buf":
        return "tap_buffers"
    return "switches" if terminals[1] in CODE_PINS else "elements"


def node_noise(work, state, node, cells):
    """{group: (white PSD, frequencies, flicker PSD)} of a kicked node's short-circuit current."""
    held, wanted = NOISE.get(node, (node, None))
    path = Path(work) / f"noise_{state}_{held}.raw"
    names, data = parse_raw(path)
    freqs = data[:, 0]
    groups = {}
    for device, (white, flicker) in device_spectra(names, data).items():
        group = group_of(node, device, cells)
        if group is None or (wanted is not None and group not in wanted):
            continue
        at = SWITCH_WHITE_AT if group == "switches" else WHITE_AT
        if not freqs[0] <= at <= freqs[-1] * (1 + 1e-9):
            raise JitterError(f"{path} does not reach {at:g} Hz")
        level, spectrum = groups.get(group, (0.0, np.zeros_like(freqs)))
        groups[group] = (level + float(np.exp(np.interp(math.log(at), np.log(freqs), np.log(white + 1e-300)))),
                         spectrum + flicker)
    if not groups:
        raise JitterError(f"no device of {node}'s stage shows in {path}")
    return {group: (level, freqs, spectrum) for group, (level, spectrum) in groups.items()}


def noise_deck(header, netlist, vdd, levels, state, folder):
    """The line held with the reference low or high; each kicked node in turn held at half supply by a
    measurement-side source whose current is the noise output (1 V/A)."""
    lines = base_lines(header, netlist, f"node noise, reference held {state}")
    # The solver is named because KLU breaks .noise.
    lines += [".option sparse itl1=500"]
    reference = [f"vref refsrc 0 {vdd if state == 'high' else 0:.6g} ac 1", f"rref refsrc ref_in {replica.SOURCE_OHMS}"]
    lines += circuit_lines(vdd, levels, reference) + ["", "* hold fixtures, open until used"]
    for name in HELD:
        net = next(node["net"] for node in KICKED if node["name"] == name)
        lines += [f"rhold_{name} {net} hold_{name} 1e12 noisy=0", f"vsense_{name} hold_{name} level_{name} 0",
                  f"vhold_{name} level_{name} 0 {vdd / 2:.6g}", f"hsense_{name} sense_{name} 0 vsense_{name} 1"]
    lines += ["", ".control", "set filetype=ascii"]
    low, high, points = NODE_SWEEP
    for name in HELD:
        lines += [f"alter rhold_{name} 1e-3", "op", f"print i(vsense_{name})",
                  f"noise v(sense_{name}) vref dec {points} {low:g} {high:g} 1", "setplot previous",
                  f"write {folder}/noise_{state}_{name}.raw", f"alter rhold_{name} 1e12", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_noise_deck(header, netlist, vdd, folder):
    """bias_gen with each line's starving gates on its own pair (static chains of eight, the master's input
    low and the replica's high, as the bias bench loads it), read on the replica's pair; the sum vbn + vbp
    gives the correlation of the two."""
    vbn, vbp = replica_bias()
    lines = base_lines(header, netlist, "bias noise with each line's eight elements") + [".option sparse"]
    lines += [f"vdd vdd 0 {vdd:.6g} ac 1", f"xbias {replica.bias_nets()} vdd 0 bias_gen"]
    for chain, line, start in (("a", "master", "0"), ("b", "replica", "vdd")):
        previous = start
        for index in range(1, ELEMENTS + 1):
            lines.append(f"x{chain}{index} {previous} {chain}{index} 0 0 0 0 0 0 0 0 "
                         f"{replica.line_bias(line)} vdd 0 dly_elem")
            previous = f"{chain}{index}"
    lines += ["* sum of the biases, measurement side", f"esum_n half 0 {vbn} 0 1", f"esum_p both half {vbp} 0 1",
              ".control", "set filetype=ascii", "op", f"print v({vbn}) v({vbp})"]
    low, high, points = BIAS_SWEEP
    for name, output in (("vbn", f"v({vbn})"), ("vbp", f"v({vbp})"), ("both", "v(both)")):
        lines += [f"noise {output} vdd dec {points} {low:g} {high:g} 1", "setplot previous",
                  f"write {folder}/bias_{name}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_batch(deck, log):
    """ngspice in batch mode, returning its log and CPU seconds; an error line or a non-zero exit fails."""
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=str(Path(deck).parent))
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = Path(log).read_text()
    found = FAILED.search(text)
    if code != 0 or found:
        raise JitterError(f"ngspice failed on {deck.name}: {found.group(0).strip() if found else code} (log {log})")
    if "KLU" in text or "Using SPARSE" not in text:
        raise JitterError(f"{deck.name} did not run on the sparse solver (log {log})")
    return text, usage.ru_utime + usage.ru_stime


def hold_currents(text):
    values = [float(value) for value in re.findall(r"(?m)^i\(vsense_\w+\)\s*=\s*(\S+)", text)]
    if len(values) != len(HELD):
        raise JitterError(f"found {len(values)} hold currents, expected {len(HELD)}")
    return values


def check_holds(currents, state):
    """Each held node must draw its driver's current in the direction of the edge it stands for."""
    for name, current in zip(HELD, currents):
        net = next(node["net"] for node in KICKED if node["name"] == name)
        rising = node_edge(net, "rise" if state == "high" else "fall") == "rise"
        if abs(current) < 1e-6 or (current > 0) != rising:
            raise JitterError(f"{name} held at half supply with the reference {state} draws {current:.3e} A, "
                              f"not a {'pull-up' if rising else 'pull-down'} current")


def bias_spectra(folder):
    spectra = {}
    for name in ("vbn", "vbp", "both"):
        names, data = parse_raw(Path(folder) / f"bias_{name}.raw")
        total = names.index("onoise_spectrum") if "onoise_spectrum" in names else None
        if total is None:
            raise JitterError(f"bias_{name}.raw holds no onoise_spectrum")
        devices = device_spectra(names, data)
        power = data[:, total] ** 2
        if not np.allclose(sum(white + flicker for white, flicker in devices.values()), power, rtol=1e-3, atol=1e-60):
            raise JitterError(f"the devices of bias_{name}.raw do not add up to its total")
        spectra[name] = (data[:, 0], power, devices)
    freqs = spectra["vbn"][0]
    if any(not np.allclose(spectra[name][0], freqs) for name in ("vbp", "both")):
        raise JitterError("the bias spectra are not on one frequency grid")
    return spectra


def bias_part(device):
    """The part of bias_gen's noise that a device of the bias noise run belongs to (BIAS_PARTS)."""
    names = device.split(".")
    if "xbias" not in names[:-1]:
        return "load"
    found = BRANCH_DEVICE.fullmatch(names[names.index("xbias") + 1])
    if not found:
        return "reference"
    return "replica_branch" if found.group(1) == "r" else "master_branch"


def bias_parts(spectra, gain_n, gain_p, low, high):
    """{part: (white, flicker)} variance in ps^2 of gain_n*vbn + gain_p*vbp (ps/mV) over the band, by the
    part of bias_gen (or the load) that each device belongs to. The parts must add up to the same
    combination of the total spectra."""
    freqs = spectra["vbn"][0]
    scale = 1e3
    names = ("vbn", "vbp", "both")
    if any(set(spectra[name][2]) != set(spectra["vbn"][2]) for name in names):
        raise JitterError("the bias spectra do not list the same devices")
    parts = {part: [0.0, 0.0] for part in BIAS_PARTS}
    for device in spectra["vbn"][2]:
        for kind in (0, 1):
            psd = weighted_bias_psd(*(spectra[name][2][device][kind] for name in names),
                                    gain_n * scale, gain_p * scale)
            parts[bias_part(device)][kind] += band_integral(freqs, psd, low, high)
    whole = band_integral(freqs, weighted_bias_psd(*(spectra[name][1] for name in names), gain_n * scale,
                                                   gain_p * scale), low, high)
    size = band_integral(freqs, (gain_n * scale) ** 2 * spectra["vbn"][1] + (gain_p * scale) ** 2 * spectra["vbp"][1],
                         low, high)
    if abs(sum(sum(value) for value in parts.values()) - whole) > 1e-3 * size:
        raise JitterError("the bias noise's device parts do not add up to its total")
    return {part: tuple(value) for part, value in parts.items()}


def bias_variance(spectra, gain_n, gain_p, low, high):
    """(white, flicker) variance in ps^2 of gain_n*vbn + gain_p*vbp (ps/mV) over the band."""
    parts = bias_parts(spectra, gain_n, gain_p, low, high).values()
    return sum(white for white, _ in parts), sum(flicker for _, flicker in parts)


def bias_rms(spectra, name, low, high):
    freqs, psd, _ = spectra[name]
    return math.sqrt(band_integral(freqs, psd, low, high))


# the estimate

def edge_variances(curve_table, noise, bias, low, high):
    """{edge: {group: (white, flicker)}} in s^2 at the last tap, for one band."""
    result = {}
    for edge in ("rise", "fall"):
        state = "high" if edge == "rise" else "low"
        groups = {}
        for name in COUNT:
            tau, h = curve_table[name, edge]
            for group, (white, freqs, flicker) in noise[state, name].items():
                add = (COUNT[name] * white_variance(white, tau, h),
                       COUNT[name] * flicker_variance(tau, h, freqs, flicker, low, high))
                old = groups.get(group, (0.0, 0.0))
                groups[group] = (old[0] + add[0], old[1] + add[1])
        white, flicker = bias_variance(bias, *bias["gains"][edge], low, high)
        groups["bias"] = (white * 1e-24, flicker * 1e-24)
        result[edge] = groups
    return result


def totals(variances):
    return {edge: math.sqrt(sum(w + f for w, f in groups.values())) for edge, groups in variances.items()}


def describe_run(env):
    return (f"corner {env['corner']}, temperature {env['temp']} C, {signoff_env.source(env['netlist'])}, "
            f"netlist {env['netlist']}")


def simulate(env, work):
    """Every ngspice run of the bench, two at a time; what the analysis needs is left in work."""
    header, netlist, vdd = env["header"], env["netlist"], env["vdd"]
    bias_deck = work / "bias_noise.sp"
    bias_deck.write_text(bias_noise_deck(header, netlist, vdd, work))
    cpu = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        bias_job = pool.submit(run_batch, bias_deck, work / "bias_noise.log")
        band, r, delay, searched, offsets, cpu["search"] = find_lock(header, netlist, vdd, work)
        saved = {"band": band, "r": r, "delay": delay, "searched": searched,
                 "offsets": [[edge, net, *value] for (edge, net), value in offsets.items()]}
        (work / "state.json").write_text(json.dumps(saved, indent=1) + "\n")
        levels = taps.levels_for(band, r)
        noise_jobs = {}
        for state in ("high", "low"):
            deck = work / f"noise_{state}.sp"
            deck.write_text(noise_deck(header, netlist, vdd, levels, state, work))
            noise_jobs[state] = pool.submit(run_batch, deck, work / f"noise_{state}.log")
        saved["kick_shift"] = 0.0
        try:
            cpu["kicks"] = run_kicks(header, netlist, vdd, work, band, r, offsets, 0.0)
        except ReplicaError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"jitter bench: {error}; kicks moved by {KICK_RETRY_SHIFT * 1e12:.2f} ps and run again",
                  file=sys.stderr)
            saved["kick_shift"] = KICK_RETRY_SHIFT
            cpu["kicks_retry"] = run_kicks(header, netlist, vdd, work, band, r, offsets, KICK_RETRY_SHIFT, "kicks_retry")
        cpu["bias_noise"] = bias_job.result()[1]
        for level, job in noise_jobs.items():
            cpu[f"noise_{level}"] = job.result()[1]
    saved["cpu"] = cpu
    (work / "state.json").write_text(json.dumps(saved, indent=1) + "\n")


def analyse(env, work, wall):
    """The estimate from the files that simulate left in work."""
    vdd = env["vdd"]
    try:
        saved = json.loads((work / "state.json").read_text())
        offsets = {(edge, net): (crossing, early) for edge, net, crossing, early in saved["offsets"]}
        band, r, delay, searched, cpu = saved["band"], saved["r"], saved["delay"], saved["searched"], saved["cpu"]
        shift = float(saved["kick_shift"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise JitterError(f"the run's state in {work} is missing or garbled: {error}") from None
    cells = {cell: subckt_devices(env["netlist"], cell) for cell in ("dly_elem", "tap_buf", "ref_buf")}
    noise_text = {state: (work / f"noise_{state}.log").read_text() for state in ("high", "low")}
    for state, text in noise_text.items():
        check_holds(hold_currents(text), state)

    plan, _, windows, cycles = schedule(offsets, taps.levels_for(band, r), shift)
    time, waves = read_waves(work / "kicks.dat", wave_nodes())
    rows_by_edge = {edge: cycle_rows(time, waves, vdd, edge, cycles - 1) for edge in ("rise", "fall")}
    found = sensitivities(plan, rows_by_edge)
    curve_table = curves(found)
    linear = linearity(found)
    floor = quiet_floor(rows_by_edge, plan, SETTLE_CYCLES, plan[-1]["cycle"])
    gains = bias_sensitivity(time, waves, rows_by_edge, windows)
    noise = {(state, name): node_noise(work, state, name, cells) for state in ("high", "low") for name in COUNT}
    bias = bias_spectra(work)
    bias["gains"] = {edge: gains[edge] for edge in ("rise", "fall")}

    bands = {"band": (BAND_LOW, BAND_HIGH), "from_1mhz": (REVIEW_LOW, BAND_HIGH), "decade_below": (DECADE_LOW, BAND_HIGH)}
    variances = {key: edge_variances(curve_table, noise, bias, *limits) for key, limits in bands.items()}
    rms = {key: totals(value) for key, value in variances.items()}
    worst, rj = worst_edge(rms["band"]["rise"], rms["band"]["fall"])
    groups = variances["band"][worst]
    share = shares({group: white + flicker for group, (white, flicker) in groups.items()})
    parts = bias_parts(bias, *bias["gains"][worst], BAND_LOW, BAND_HIGH)
    bias_share = shares({part: white + flicker for part, (white, flicker) in parts.items()})
    white_total = math.sqrt(sum(white for white, _ in groups.values()))
    flicker_total = math.sqrt(sum(flicker for _, flicker in groups.values()))

    figures = {
        "rj_rms_ps": rj * 1e12,
        "rj_rise_rms_ps": rms["band"]["rise"] * 1e12,
        "rj_fall_rms_ps": rms["band"]["fall"] * 1e12,
        "rj_white_rms_ps": white_total * 1e12,
        "rj_flicker_rms_ps": flicker_total * 1e12,
        "rj_from_1mhz_rms_ps": max(rms["from_1mhz"].values()) * 1e12,
        "rj_decade_below_rms_ps": max(rms["decade_below"].values()) * 1e12,
        **{f"share_{group}_pct": share.get(group, 0.0)
           for group in ("bias", "elements", "switches", "tap_buffers", "ref_buf")},
        **{f"bias_{part}_pct": bias_share[part] for part in BIAS_PARTS},
        "vbn_sens_rise_ps_per_mv": gains["rise"][0],
        "vbp_sens_rise_ps_per_mv": gains["rise"][1],
        "vbn_sens_fall_ps_per_mv": gains["fall"][0],
        "vbp_sens_fall_ps_per_mv": gains["fall"][1],
        "vbn_r_noise_uv": bias_rms(bias, "vbn", BAND_LOW, BAND_HIGH) * 1e6,
        "vbn_r_noise_from_1mhz_uv": bias_rms(bias, "vbn", REVIEW_LOW, BAND_HIGH) * 1e6,
        "vbp_r_noise_uv": bias_rms(bias, "vbp", BAND_LOW, BAND_HIGH) * 1e6,
        "kick_linearity_pct": linear,
        "kick_floor_ps": floor * 1e12,
        "line_delay_ps": delay * 1e12,
        "band": band,
        "replica_code": r,
        "kicks": len(plan) * 2,
        "cpu_s": sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                     for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)),
        "wall_s": wall,
    }
    write_tables(work, env, figures, found, variances, gains, noise_text, searched, worst, cpu, parts)
    return figures


def run(env):
    work = env["dir"] / "jitter"
    work.mkdir(parents=True, exist_ok=True)
    started = clock.time()
    simulate(env, work)
    return analyse(env, work, clock.time() - started)


def write_tables(work, env, figures, found, variances, gains, noise_text, searched, worst, cpu, parts):
    caveat = ("Estimate from device noise (.noise at the edges' bias points) and simulated sensitivities "
              "(charge kicks and static bias steps in ngspice transients); not a noise simulation.")
    sources = {
        "caveat": caveat,
        "run": describe_run(env),
        "band_hz": [BAND_LOW, BAND_HIGH],
        "worst_edge": worst,
        "edges": {edge: {group: {"white_ps2": white * 1e24, "flicker_ps2": flicker * 1e24,
                                 "rms_ps": math.sqrt(white + flicker) * 1e12}
                         for group, (white, flicker) in groups.items()}
                  for edge, groups in variances["band"].items()},
        "bias_parts": {part: {"white_ps2": white, "flicker_ps2": flicker} for part, (white, flicker) in parts.items()},
        "figures": figures,
    }
    (work / "jitter_sources.json").write_text(json.dumps(sources, indent=1) + "\n")
    with open(work / "jitter_table.txt", "w") as handle:
        handle.write(f"jitter bench, {describe_run(env)}\n{caveat}\n")
        handle.write(f"band {BAND_LOW:g} to {BAND_HIGH:g} Hz, white parts read at {WHITE_AT:g} Hz "
                     f"(bank switches at {SWITCH_WHITE_AT:g} Hz)\n")
        handle.write("search: band r tap0_to_tap8_ns\n")
        for point in searched:
            handle.write(f"{point[0]} {point[1]} {point[2] * 1e9:.5f}\n")
        handle.write("kicks: node edge step charge_fC tau_ps shift_ps h_ps_per_fC\n")
        for kick in found:
            handle.write(f"{kick['node']} {kick['edge']} {kick['step']:+.2f} {kick['charge'] * 1e15:+.2f} "
                         f"{kick['tau'] * 1e12:+.2f} {kick['shift'] * 1e12:+.4f} {kick['h'] * 1e-3:+.4f}\n")
        handle.write(f"bias steps on the replica's pair (mV, rows: vbn step, both steps): {gains['moves_mv']}\n")
        handle.write(f"bias term of the {worst} edge by part: " + ", ".join(
            f"{part} {math.sqrt(white + flicker):.4f} ps" for part, (white, flicker) in parts.items()) + "\n")
        for key, groups_by_edge in variances.items():
            for edge, groups in groups_by_edge.items():
                handle.write(f"{key} {edge}: " + ", ".join(
                    f"{group} {math.sqrt(white) * 1e12:.4f}/{math.sqrt(flicker) * 1e12:.4f} ps white/flicker"
                    for group, (white, flicker) in groups.items()) + "\n")
        for state, text in noise_text.items():
            handle.write(f"hold currents, reference {state}: {hold_currents(text)}\n")
        handle.write("ngspice cpu_s: " + ", ".join(f"{phase} {seconds:.1f}" for phase, seconds in cpu.items()) + "\n")


def main():
    try:
        env = environment()
        figures = run(env)
    except (JitterError, ReplicaError, WaveError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    print(f"jitter bench: estimate from device noise and simulated sensitivities; {describe_run(env)}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
