#!/usr/bin/env python3
"""ripple bench: the replica's last tap against the reference under 10 MHz supply ripple, 400 MHz codes held."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import replica  # noqa: E402
from replica import EDGE, PERIOD, ReplicaError, bus, note  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

RIPPLE_HZ = 10e6
RIPPLE_PKPK = 10e-3
WINDOW = 1 / RIPPLE_HZ
# the logic's outputs: a driver's output resistance and the wire to rep_retime
DRIVER_OHMS = 1000
DATA_WIRE = "5f"
CODE_WIRE = "3f"
# clk_div8 follows a falling reference edge; the logic's outputs move this long after it
LOGIC_DELAY = 0.3e-9
LOGIC_CYCLE = 8 * PERIOD
MAX_STEP = PERIOD / 200
# bias_gen's filter settles for a while after the codes load: the last tap is watched a chunk at a time
# until two chunks agree this closely and the quiet window before the ripple is flat
SETTLE_CHUNK = WINDOW / 4
SETTLED = 0.3e-12
SETTLE_LIMIT = 1e-6
# The quiet window is shorter than a ripple period, so its bound is cut in proportion: a drift that
# passes it would add no more than 3 ps over the ripple window.
QUIET = 45e-9
SETTLED_FLOOR = 3e-12 * QUIET / WINDOW
STOP = 2e-6
FIRST_POINT = (0, 8 * 61)
# words measured after the first guess before the nearest one seen is taken
STEP_LIMIT = 6
CODE_NETS = [f"d{bit}" for bit in range(48)] + [f"bd{bit}" for bit in range(16)]
HELD_NETS = [f"q{bit}" for bit in range(48)] + [f"qb{bit}" for bit in range(16)]
MASTER_NETS = [f"mc{bit}" for bit in range(6)] + ["mb0", "mb1"]
WAVES = replica.TAPS + ["refsrc"]


def logic_edge(after):
    """First instant after `after` at which the logic's outputs move (clk_div8 after a falling reference edge)."""
    first = PERIOD / 4 + EDGE / 2 + LOGIC_DELAY
    return first + math.ceil((after - first) / LOGIC_CYCLE + 1e-9) * LOGIC_CYCLE


def ripple_on(vdd, start):
    """The command that starts the supply's sine at `start`, from a zero and rising."""
    return f"alter @vdd[sin] = [ {vdd:.6g} {RIPPLE_PKPK / 2:.6g} {RIPPLE_HZ:.6g} {start:.9g} 0 0 ]"


def windows(start):
    """Quiet and rippled windows of reference edges, (begin, end) each, for a sine that starts at `start`.

    The quiet window ends LONGEST before the sine starts, so its last edge has left the line by then.
    """
    quiet_end = start - replica.LONGEST
    return (quiet_end - QUIET, quiet_end), (start, start + WINDOW)


def data_net(held):
    """rep_retime's input for one of its outputs: q3 comes from d3 and qb3 from bd3."""
    return "bd" + held[2:] if held.startswith("qb") else "d" + held[1:]


def code_source_levels(band, r):
    """Levels of the logic's code sources (rep_retime's d inputs) and the master stub's code sources."""
    levels = {f"vs_{data_net(net)}": level for net, level in replica.code_levels(band, r).items()}
    levels.update({f"v{net}": level for net, level in replica.master_levels(band, r).items()})
    return levels


def deck_text(header, netlist, vdd):
    """The ripple deck at the search's first point, with rst_n low so that rep_retime's latches are open
    and its outputs follow the code sources. The run alters the sources from there on."""
    codes = code_source_levels(*FIRST_POINT)
    bias = replica.bias_nets().split()
    lines = [
        "* dabtap ripple bench: replica line at the 400 MHz codes held by rep_retime",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{replica.LINE}"',
        ".option method=trap klu",
        "",
        "* the IP's supply; the run gives the sine its amplitude once the line has settled",
        f"vdd vdd 0 dc {vdd:.6g} sin({vdd:.6g} 0 {RIPPLE_HZ:.6g} 0 0 0)",
        "",
        *replica.reference_lines(vdd),
        "",
        *replica.front_lines(branches=True, master=False),
        "",
        *replica.replica_lines(retime=True),
        "",
        "* retiming latches, and the wire from them to the line's code pins",
        "xretime " + bus("d", 48),
        f"+ {bus('bd', 16)} upd",
        f"+ {bus('rt', 9)} rst_n",
        f"+ {bus('q', 48)}",
        f"+ {bus('qb', 16)} vdd 0 rep_retime",
        *[f"cwq_{net} {net} 0 {CODE_WIRE}" for net in HELD_NETS],
        "",
        "* the logic's outputs through a driver's resistance, from the logic's own quiet supply",
    ]
    for net in CODE_NETS + ["upd", "rst_n"]:
        level = codes.get(f"vs_{net}", 0)
        lines += [f"vs_{net} src_{net} 0 {vdd * level:.6g}", f"rs_{net} src_{net} {net} {DRIVER_OHMS}",
                  f"cw_{net} {net} 0 {DATA_WIRE}"]
    lines += ["", *replica.master_stub_lines(), "", "* master codes, the coarse part of the replica word"]
    lines += [f"v{net} {net} 0 {vdd * codes[f'v{net}']:.6g}" for net in MASTER_NETS]
    lines += ["", ".save " + " ".join(f"v({node})" for node in WAVES + bias + HELD_NETS), ".end"]
    return "\n".join(lines) + "\n"


# figures

def last_tap_delays(source_rises, tap_rises, start, stop, period=PERIOD):
    """Delay from each reference source rise in [start, stop) to the rise it makes at tap8.

    The edge is followed from the source to tap0 and then tap by tap, so a line one period off
    never pairs with the wrong reference edge.
    """
    if len(tap_rises) != 9:
        raise ReplicaError(f"a line has nine taps, got {len(tap_rises)}")
    sources = np.asarray(source_rises, float)
    if sources.size == 0 or not np.all(np.isfinite(sources)):
        raise ReplicaError("no reference edge to measure from")
    sources = sources[(sources >= start) & (sources < stop)]
    expected = int(round((stop - start) / period))
    if sources.size < expected:
        raise ReplicaError(f"{sources.size} reference edges in the window, expected {expected}")
    taps = [np.sort(np.asarray(rises, float)) for rises in tap_rises]
    delays = []
    for source in sources:
        entered = taps[0][taps[0] > source]
        if entered.size == 0 or entered[0] - source > period / 2:
            raise ReplicaError(f"the reference edge at {source * 1e9:.3f} ns reached no tap0 edge within T/2")
        rows = replica.followed_edges(entered[:1], taps)
        if len(rows) == 0:
            raise ReplicaError(f"the reference edge at {source * 1e9:.3f} ns never reached tap8")
        replica.check_rows(rows, period)
        delays.append(rows[0][8] - source)
    return np.array(delays)


def peak_to_peak(delays):
    values = np.asarray(delays, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ReplicaError("at least two finite delays are needed for a peak-to-peak figure")
    return float(np.ptp(values))


def drift(time, values, start, stop, span=PERIOD * 4):
    """Mean over the last span before stop less the mean over the first span after start."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    first = (time >= start) & (time < start + span)
    last = (time >= stop - span) & (time < stop)
    if first.sum() < 4 or last.sum() < 4:
        raise ReplicaError("too few samples to average a bias over the window's ends")
    return float(np.mean(values[last]) - np.mean(values[first]))


def held_errors(values, expected, vdd):
    """Code nets whose held voltage is not the rail that the loaded code asks for."""
    wrong = []
    for net, level in expected.items():
        if net not in values or not np.isfinite(values[net]):
            raise ReplicaError(f"no held voltage for {net}")
        if abs(values[net] - vdd * level) > 0.1 * vdd:
            wrong.append(net)
    return wrong


# codes

def find_codes(measure, period=PERIOD, log=None):
    """(band, r, delays) where the replica's tap0-to-tap8 delay lies nearest the period.

    The band is the sequencer's, as in the taps bench. Inside it we step from the first guess by the
    band's mean step per word, measured from its two ends. We use no local slope from two close words,
    because the line still creeps by up to a picosecond a period while the search runs, and a word
    moves it by one to three. The local step can be half the band's mean (ff, near the top of band 1),
    so a word more than a quarter step off has its neighbour measured, and the nearest word seen is
    taken once the period lies between two measured neighbours.
    """
    delay, delays = replica.kept_delays(measure, log)
    band, low, high = replica.sequencer_band(delay, delays, period)

    step = (delays[band, high] - delays[band, low]) / (high - low)
    if not step > 0:
        raise ReplicaError(f"band {band}: the delay does not grow from r {low} to r {high}")
    word = min(max(low + round((period - delays[band, low]) / step), low + 1), high - 1)
    for _ in range(STEP_LIMIT):
        error = period - delay(band, word)
        move = round(error / step)
        if move == 0:
            if abs(error) <= replica.NEAR_STEPS * step:
                break
            move = 1 if error > 0 else -1
        following = min(max(word + move, low), high)
        if (band, following) in delays:
            break
        word = following
    nearest = min((r for b, r in delays if b == band), key=lambda r: abs(delays[band, r] - period))
    return band, nearest, delays


# runs

def read_waves(path, vdd, bias):
    try:
        time, waves = read_wrdata(path, [f"v({node})" for node in WAVES + bias])
        rises = {node: crossings(time, waves[f"v({node})"], vdd / 2, "rise") for node in WAVES}
    except WaveError as error:
        raise ReplicaError(str(error)) from None
    return time, waves, rises


def held_values(session, instant):
    """Voltages of rep_retime's outputs at one instant of the run."""
    text = session.command([f"meas tran held_{net} find v({net}) at={instant:.6g}" for net in HELD_NETS])
    values = {}
    for net in HELD_NETS:
        found = re.search(rf"(?m)^held_{net}\s*=\s*(\S+)", text)
        try:
            values[net] = float(found.group(1)) if found else math.nan
        except ValueError:
            values[net] = math.nan
    return values


def quiet_floor(rises, loaded, start):
    """Peak-to-peak of the last tap over the quiet window before a sine that would start at `start`,
    or None while that window still reaches back before the codes loaded."""
    (begin, end), _ = windows(start)
    if begin < loaded - 1e-12:
        return None
    taps = [rises[tap] for tap in replica.TAPS]
    return peak_to_peak(last_tap_delays(rises["refsrc"], taps, begin, end))


def passed(rises, window):
    """True once the last reference edge in the window has come out at tap8."""
    sources = np.asarray(rises["refsrc"], float)
    sources = sources[(sources >= window[0]) & (sources < window[1])]
    if sources.size == 0:
        raise ReplicaError("no reference edge in the window")
    taps = [np.sort(np.asarray(rises[tap], float)) for tap in replica.TAPS]
    entered = taps[0][taps[0] > sources[-1]]
    return len(replica.followed_edges(entered[:1], taps)) == 1


def run(header, netlist, folder, vdd):
    work = Path(folder) / "ripple"
    work.mkdir(parents=True, exist_ok=True)
    (work / "search.txt").unlink(missing_ok=True)
    deck = work / "ripple.sp"
    deck.write_text(deck_text(header, netlist, vdd))
    bias = replica.bias_nets().split()
    waveform = work / "ripple.dat"
    searched = []

    session = replica.Session(deck, work)
    cpu = {"parse": session.cpu()}
    try:
        transient = replica.Transient(session, STOP, MAX_STEP)
        probe = replica.Probe(transient, vdd, work, code_source_levels, FIRST_POINT)
        band, r, _ = find_codes(lambda b, code: replica.search_delay(probe, b, code),
                                log=lambda *point: note(searched, work, point))
        cpu["search"] = session.cpu()

        # The chosen codes go in at once, while rep_retime's latches are still open in reset, so the
        # bias starts to settle before the load. Reset is released with upd raised on the next logic
        # edge, and upd falls on the one after, as the logic loads a code.
        codes = {source: vdd * level for source, level in code_source_levels(band, r).items()}
        transient.alter(codes)
        for values in ({"vs_rst_n": vdd, "vs_upd": vdd}, {"vs_upd": 0.0}):
            transient.advance(logic_edge(transient.time))
            transient.alter(values)
        loaded = transient.time
        cpu["load"] = session.cpu()

        # settle, a chunk at a time, until the quiet window is flat
        means, floors = [], []
        while True:
            transient.advance(transient.time + SETTLE_CHUNK)
            transient.write(waveform.name, [f"v({node})" for node in WAVES + bias])
            _, _, rises = read_waves(waveform, vdd, bias)
            taps = [rises[tap] for tap in replica.TAPS]
            done = transient.time - replica.LONGEST - PERIOD
            means.append(float(np.mean(last_tap_delays(rises["refsrc"], taps, done - SETTLE_CHUNK / 2, done))))
            floors.append(quiet_floor(rises, loaded, transient.time))
            if (len(means) > 1 and abs(means[-1] - means[-2]) < SETTLED
                    and floors[-1] is not None and floors[-1] <= SETTLED_FLOOR):
                break
            if transient.time - loaded > SETTLE_LIMIT:
                raise ReplicaError(f"not settled {SETTLE_LIMIT * 1e9:.0f} ns after the codes loaded: the last "
                                   f"tap moved {abs(means[-1] - means[-2]) * 1e12:.2f} ps in the last chunk")
        settled = transient.time - loaded
        cpu["settle"] = session.cpu()

        # the ripple, from a zero of the sine at once
        rippled = transient.time
        quiet, during_window = windows(rippled)
        session.command([ripple_on(vdd, rippled)])
        transient.advance(during_window[1])
        while True:
            transient.write(waveform.name, [f"v({node})" for node in WAVES + bias])
            _, _, rises = read_waves(waveform, vdd, bias)
            if passed(rises, during_window):
                break
            if transient.time > during_window[1] + replica.LONGEST + PERIOD:
                raise ReplicaError(f"the last edge of the ripple window has not reached tap8 by "
                                   f"{transient.time * 1e9:.1f} ns")
            transient.advance(transient.time + replica.ADVANCE)
        checks = (loaded + LOGIC_CYCLE, transient.time)
        held = [held_values(session, instant) for instant in checks]
        cpu["ripple"] = session.cpu()
    finally:
        session.close()

    expected = replica.code_levels(band, r)
    for instant, values in zip(checks, held):
        wrong = held_errors(values, expected, vdd)
        if wrong:
            raise ReplicaError(f"rep_retime holds the wrong level on {', '.join(wrong)} at "
                               f"{instant * 1e9:.1f} ns (log {session.log})")

    time, waves, rises = read_waves(waveform, vdd, bias)
    taps = [rises[tap] for tap in replica.TAPS]
    before = last_tap_delays(rises["refsrc"], taps, *quiet)
    during = last_tap_delays(rises["refsrc"], taps, *during_window)
    floor = peak_to_peak(before)
    drifts = {net: drift(time, waves[f"v({net})"], *quiet) for net in bias}
    bias_drift = max(abs(value) for value in drifts.values())

    with open(work / "ripple_table.txt", "w") as handle:
        handle.write(f"ripple bench, {replica.describe(header, netlist)}")
        handle.write(f"vdd {vdd:.4f} V, {RIPPLE_PKPK * 1e3:g} mV pk-pk at {RIPPLE_HZ / 1e6:g} MHz, reference "
                     f"{1e-6 / PERIOD:g} MHz, band {band} r {r} loaded through rep_retime at "
                     f"{loaded * 1e9:.1f} ns, settled {settled * 1e9:.0f} ns later\n")
        handle.write("search: band r tap0_to_tap8_ns\n")
        for point in searched:
            handle.write(f"{point[0]} {point[1]} {point[2] * 1e9:.5f}\n")
        handle.write("settling: chunk mean_last_tap_ps quiet_pkpk_ps\n")
        for index, (mean, spread) in enumerate(zip(means, floors)):
            shown = "-" if spread is None else f"{spread * 1e12:.3f}"
            handle.write(f"{index} {mean * 1e12:.3f} {shown}\n")
        handle.write(f"quiet window {quiet[0] * 1e9:.1f} to {quiet[1] * 1e9:.1f} ns, ripple from "
                     f"{rippled * 1e9:.1f} ns, window to {during_window[1] * 1e9:.1f} ns\n")
        handle.write("bias drift over the quiet window (mV): "
                     + ", ".join(f"{net} {value * 1e3:.3f}" for net, value in drifts.items()) + "\n")
        handle.write("edge quiet_ps\n")
        for index, value in enumerate(before):
            handle.write(f"{index} {value * 1e12:.3f}\n")
        handle.write("edge rippled_ps\n")
        for index, value in enumerate(during):
            handle.write(f"{index} {value * 1e12:.3f}\n")
        handle.write(f"simulated {transient.time * 1e9:.1f} ns\n")
        handle.write(replica.cpu_line(cpu))

    if floor > SETTLED_FLOOR:
        raise ReplicaError(f"not settled: the quiet window spreads the last tap by {floor * 1e12:.2f} ps "
                           f"and the bias drifts {bias_drift * 1e3:.3f} mV across it")
    return {
        "last_tap_pkpk_ps": peak_to_peak(during) * 1e12,
        "floor_pkpk_ps": floor * 1e12,
        "last_tap_delay_ps": float(np.mean(before)) * 1e12,
        "settle_ns": settled * 1e9,
        "bias_drift_mv": bias_drift * 1e3,
        "band": band,
        "replica_code": r,
        "simulated_ns": transient.time * 1e9,
    }


def main():
    try:
        figures = run(*replica.environment())
    except ReplicaError as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
