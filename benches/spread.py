#!/usr/bin/env python3
"""spread bench: the replica line's tap0-to-tap8 delay less the master's, both on the IP's bias, one mismatch sample a run."""

import json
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
import signoff_env  # noqa: E402
from loopmeasure import followed_delays  # noqa: E402
from replica import ReplicaError  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

# Both lines sit on the same band and code in each case: the lock code is the lower dither code of the
# loop bench's 500 MHz lock, and the band-top case is band 0 code 60 at a period that puts the master
# between codes 60 and 61, as in the logic case band_top_fast_replica.
CASES = {
    "ff_1v26_m40C": {"lock": (1, 17, 2.0e-9), "top": (0, 60, 2.0e-9)},
    "tt_1v20_27C": {"lock": (0, 40, 2.0e-9), "top": (0, 60, 2.45e-9)},
    "ss_1v14_125C": {"lock": (0, 28, 2.0e-9), "top": (0, 60, 2.85e-9)},
}

# Each line creeps by some 40 ps over 80 ns after the operating point (ff), and the difference between
# the lines grows with it: in two ff samples run for 40 periods, edges 5 to 7 read it 1.3 and 3.3% short
# of its value at edge 38, and edges 2 to 4 read it 3 and 5% short. After a code change the difference
# settles within two edges. The run without mismatch reads the replica's LSB from steps of one code,
# which the creep would swell by a quarter at ff, so it lets the lines run for NOMINAL_SKIP first.
FIRST_SKIP = 5
NOMINAL_SKIP = 30
CHANGE_SKIP = 2
MEASURE_EDGES = 3
# At T/100 the difference moved by up to 1 ps from edge to edge in a mismatch sample, and T/50 read it
# 3 ps off; T/200 and T/400 agree within 0.15 ps.
STEPS_PER_PERIOD = 200
# the difference may move this much over the measured edges of one phase
SETTLED = 1e-12
# the master at a case's code must lie within this share of the period
NEAR_PERIOD = 0.08
MASTER_TAPS = [f"mt{tap}" for tap in range(9)]
CODE_NETS = [f"q{bit}" for bit in range(48)] + [f"qb{bit}" for bit in range(16)]
MASTER_NETS = [f"mc{bit}" for bit in range(6)] + ["mb0", "mb1"]
CODE_EDGE = 50e-12
FAILED = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$")

# replica search window about the dither centre, in element LSBs (ten master codes beyond the pair and
# half a code of the pair), and the worst placement of the crossing inside the dither pair
WINDOW_LSB = 84
PLACEMENT_LSB = 4
# MON's offset against the line, measured at the slow corner only (monitor bench, 30 samples)
MONITOR_SIGMA = 3.7e-12
COVER_SIGMAS = 4.5


class SpreadError(ReplicaError):
    pass


# decks

def phases_for(cases, above):
    """{period: [(phase, band, code)]}: the cases grouped by period.

    With above, each case is followed by its code above and then by its own code again, so that the
    step is read against the mean of the readings on either side and the lines' creep cancels.
    """
    groups = {}
    for name, (band, code, period) in cases.items():
        if not (0 <= band <= 3 and 0 <= code <= 62):
            raise SpreadError(f"case {name}: band {band} code {code} leaves no code above it in bands 0..3")
        groups.setdefault(period, []).append((name, band, code))
        if above:
            groups[period] += [(f"{name}_above", band, code + 1), (f"{name}_again", band, code)]
    return groups


def phase_bounds(period, count, first_skip=FIRST_SKIP):
    """Start of each phase and the run's end; the first phase is the longer, for the operating point."""
    first = (first_skip + MEASURE_EDGES + 1) * period
    later = (CHANGE_SKIP + MEASURE_EDGES + 1) * period
    return np.concatenate([[0.0], first + later * np.arange(count)])


def code_levels(band, code):
    """Every code net of both lines, the replica at word 8 x code so each element is on the master's code."""
    return {**replica.code_levels(band, 8 * code), **replica.master_levels(band, 8 * code)}


def code_sources(vdd, phases, bounds):
    """One PWL source a code net, moving at each phase's start a quarter period after the reference falls."""
    lines = []
    settings = [code_levels(band, code) for _, band, code in phases]
    for net in CODE_NETS + MASTER_NETS:
        points = [f"0 {vdd * settings[0][net]:.6g}"]
        for start, before, after in zip(bounds[1:-1], settings, settings[1:]):
            if before[net] != after[net]:
                points += [f"{start:.6g} {vdd * before[net]:.6g}", f"{start + CODE_EDGE:.6g} {vdd * after[net]:.6g}"]
        lines.append(f"v{net} {net} 0 pwl({' '.join(points)})")
    return lines


def deck_text(header, netlist, vdd, period, phases, first_skip=FIRST_SKIP):
    bounds = phase_bounds(period, len(phases), first_skip)
    saved = [f"v({tap})" for tap in MASTER_TAPS + replica.TAPS]
    step = period / STEPS_PER_PERIOD
    lines = [
        "* dabtap spread bench: both lines on one bias_gen at the same codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{replica.LINE}"',
        ".option method=trap klu",
        "",
        f"vdd vdd 0 {vdd:.6g}",
        "",
        *replica.reference_lines(vdd, period),
        "",
        *replica.front_lines(branches=False),
        "",
        *replica.replica_lines(),
        "",
        "* codes of both lines, one phase a case",
        *code_sources(vdd, phases, bounds),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step / 2:.4g} {bounds[-1]:.6g} 0 {step:.4g}",
        "wrdata spread.dat " + " ".join(saved),
        "echo @done",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved, bounds


# figures

def phase_delays(rises, start, stop, skip, period):
    """(master, replica) tap0-to-tap8 delays of the edges of one phase, paired by reference edge.

    Edges entering tap0 in the first skip periods after start are left out, and so is any edge that
    reaches tap8 at or after stop.
    """
    begin = start + skip * period
    lines = []
    for taps in (MASTER_TAPS, replica.TAPS):
        try:
            lines.append(followed_delays([rises[tap] for tap in taps], begin, stop, arrive_by=stop))
        except WaveError as error:
            raise SpreadError(str(error)) from None
        except KeyError as missing:
            raise SpreadError(f"no rising edges of {missing}") from None
    master, replica_line = lines
    if master.size < MEASURE_EDGES or replica_line.size < MEASURE_EDGES:
        raise SpreadError(f"{master.size} master and {replica_line.size} replica edges passed the lines from "
                          f"{begin * 1e9:.2f} to {stop * 1e9:.2f} ns, {MEASURE_EDGES} needed")
    return master[-MEASURE_EDGES:], replica_line[-MEASURE_EDGES:]


def phase_figures(master, replica_line, period):
    """(master, replica, replica less master) in seconds, the means over one phase's edges."""
    master, replica_line = np.asarray(master, float), np.asarray(replica_line, float)
    if master.shape != replica_line.shape or master.size == 0:
        raise SpreadError("the lines' edge lists differ in length or are empty")
    if not (np.all(np.isfinite(master)) and np.all(np.isfinite(replica_line))):
        raise SpreadError("a line delay is not a number")
    difference = replica_line - master
    if np.ptp(difference) > SETTLED:
        raise SpreadError(f"the difference moves by {np.ptp(difference) * 1e12:.2f} ps over {difference.size} edges")
    for name, values in (("master", master), ("replica", replica_line)):
        if np.any(np.abs(values - period) > 0.5 * period):
            raise SpreadError(f"the {name} line reads {values.min() * 1e12:.1f} to {values.max() * 1e12:.1f} ps, "
                              f"not near the {period * 1e12:.0f} ps period")
    return float(master.mean()), float(replica_line.mean()), float(difference.mean())


def case_figures(readings, cases):
    """Printed figures from {phase: (master, replica, difference)} in seconds.

    Each case gives its spread in ps. Where the code above and the code again were read too (the run
    without mismatch), the replica's element LSB at the case is an eighth of its step from the mean of
    its two readings at the code to its reading at the code above.
    """
    figures = {}
    for name, (band, code, period) in cases.items():
        if name not in readings:
            raise SpreadError(f"case {name} was not read")
        master, replica_line, difference = readings[name]
        if abs(master - period) > NEAR_PERIOD * period:
            raise SpreadError(f"case {name}: the master at band {band} code {code} reads {master * 1e12:.1f} ps, "
                              f"more than {NEAR_PERIOD:.0%} from the {period * 1e12:.0f} ps period")
        figures[f"spread_{name}_ps"] = difference * 1e12
        figures[f"master_{name}_ps"] = master * 1e12
        figures[f"replica_{name}_ps"] = replica_line * 1e12
        upper, again = readings.get(f"{name}_above"), readings.get(f"{name}_again")
        if (upper is None) != (again is None):
            raise SpreadError(f"case {name}: the code above and the code again must both be read, or neither")
        if upper is not None:
            step = upper[1] - (replica_line + again[1]) / 2
            if not step > 0:
                raise SpreadError(f"case {name}: the replica does not grow from code {code} to {code + 1}")
            figures[f"lsb_{name}_ps"] = step / 8 * 1e12
            figures[f"spread_{name}_above_ps"] = upper[2] * 1e12
    return figures


# runs

def simulate(text, work):
    """Run one batch deck in work; returns the CPU seconds of the ngspice process."""
    deck = work / "spread.sp"
    deck.write_text(text)
    (work / "spread.dat").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (work / "spread.log").open("w") as handle:
        try:
            code = subprocess.call(["ngspice", "-b", deck.name], cwd=str(work), stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SpreadError(f"cannot start ngspice: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (work / "spread.log").read_text()
    found = FAILED.search(text)
    if code != 0 or found or not re.search(r"(?m)^@done\s*$", text):
        reason = found.group(0).strip() if found else f"exit {code}" if code else "no @done"
        raise SpreadError(f"ngspice failed: {reason} (log {work / 'spread.log'})")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run():
    env = signoff_env.read(SpreadError, files=(replica.LINE,))
    if env["corner"] not in CASES:
        raise SpreadError(f"no cases for corner {env['corner']}")
    cases = CASES[env["corner"]]
    nominal = not replica.has_mismatch(env["header"])
    first_skip = NOMINAL_SKIP if nominal else FIRST_SKIP
    readings, cpu = {}, 0.0
    for index, (period, phases) in enumerate(sorted(phases_for(cases, above=nominal).items())):
        work = env["dir"] / "spread" / f"run{index}"
        work.mkdir(parents=True, exist_ok=True)
        text, saved, bounds = deck_text(env["header"], env["netlist"], env["vdd"], period, phases, first_skip)
        cpu += simulate(text, work)
        try:
            time, waves = read_wrdata(work / "spread.dat", saved)
        except WaveError as error:
            raise SpreadError(str(error)) from None
        rises = {tap: crossings(time, waves[f"v({tap})"], env["vdd"] / 2, "rise") for tap in MASTER_TAPS + replica.TAPS}
        for number, (name, _, _) in enumerate(phases):
            skip = first_skip if number == 0 else CHANGE_SKIP
            master, replica_line = phase_delays(rises, bounds[number], bounds[number + 1], skip, period)
            readings[name] = phase_figures(master, replica_line, period)

    figures = case_figures(readings, cases)
    figures["cpu_s"] = cpu
    folder = env["dir"] / "spread"
    (folder / "spread.json").write_text(json.dumps({"corner": env["corner"], "seed": os.environ.get("SIGNOFF_SEED") or None,
                                                    "nominal": nominal, "figures": figures}, indent=1) + "\n")
    with open(folder / "spread_table.txt", "w") as handle:
        handle.write(f"spread bench, {replica.describe(env['header'], env['netlist'])}")
        handle.write("phase master_ps replica_ps replica_less_master_ps\n")
        for name, (master, replica_line, difference) in readings.items():
            handle.write(f"{name} {master * 1e12:.3f} {replica_line * 1e12:.3f} {difference * 1e12:+.3f}\n")
        handle.write(f"ngspice cpu_s {cpu:.1f}\n")
    return figures


# summary over the samples

def read_results(folder, corner, nominal):
    """The figures of every run of the bench at corner under folder, with or without mismatch."""
    found = []
    for path in sorted(Path(folder).glob("**/spread/spread.json")):
        try:
            result = json.loads(path.read_text())
            figures = {name: float(value) for name, value in result["figures"].items()}
            same = result["corner"] == corner and bool(result["nominal"]) == nominal
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise SpreadError(f"{path} cannot be read: {error}") from None
        if same:
            found.append((path, result.get("seed"), figures))
    if not found:
        kind = "without mismatch" if nominal else "with mismatch"
        raise SpreadError(f"no run {kind} at {corner} under {folder}")
    return found


def statistics(values):
    """(mean, sigma, worst) of the samples; worst is the sample furthest from zero, with its sign."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise SpreadError(f"two or more finite samples are needed, got {values}")
    return float(values.mean()), float(values.std(ddof=1)), float(values[np.argmax(np.abs(values))])


def window_figures(mean, sigma, lsb, monitor_sigma=MONITOR_SIGMA):
    """How far the replica search's window reaches, given the spread's mean and sigma and the element LSB.

    The crossing lies up to PLACEMENT_LSB from the dither centre before the spread moves it, and the
    monitor's offset adds in quadrature. Returns the window's reach in sigmas with the crossing at the
    centre and at the worst placement, and the half-window in LSBs (and ps) that covers COVER_SIGMAS at
    the worst placement. The share of parts outside the window takes the replica's error as normal and
    the crossing as evenly placed within PLACEMENT_LSB of the centre.
    """
    if not (lsb > 0 and sigma >= 0 and monitor_sigma >= 0 and math.isfinite(mean)):
        raise SpreadError(f"cannot size the window from mean {mean!r}, sigma {sigma!r}, LSB {lsb!r}")
    combined = math.hypot(sigma, monitor_sigma)
    needed = math.ceil((abs(mean) + COVER_SIGMAS * combined) / lsb) + PLACEMENT_LSB

    def normal_below(value):
        return 0.5 * (1 + math.erf(value / math.sqrt(2)))

    placements = np.linspace(-PLACEMENT_LSB, PLACEMENT_LSB, 161) * lsb
    outside = np.mean([normal_below((-WINDOW_LSB * lsb - mean - place) / combined)
                       + 1 - normal_below((WINDOW_LSB * lsb - mean - place) / combined) for place in placements])
    return {
        "combined_sigma_ps": combined * 1e12,
        "window_ps": WINDOW_LSB * lsb * 1e12,
        "sigmas_centre": (WINDOW_LSB * lsb - abs(mean)) / combined,
        "sigmas_worst": ((WINDOW_LSB - PLACEMENT_LSB) * lsb - abs(mean)) / combined,
        "outside_share": float(outside),
        "needed_lsb": needed,
        "needed_ps": needed * lsb * 1e12,
    }


def summary(nominal_folder, samples_folder, corner, count):
    """Lines of the summary table for one corner: each case's spread over the samples and the window."""
    if corner not in CASES:
        raise SpreadError(f"no cases for corner {corner}")
    nominal = read_results(nominal_folder, corner, True)
    if len(nominal) != 1:
        raise SpreadError(f"{len(nominal)} runs without mismatch at {corner} under {nominal_folder}, one needed")
    samples = read_results(samples_folder, corner, False)
    seeds = {seed for _, seed, _ in samples}
    if len(samples) != count or len(seeds) != count:
        raise SpreadError(f"{len(samples)} samples with {len(seeds)} seeds at {corner} under {samples_folder}, "
                          f"{count} needed")
    reference = nominal[0][2]
    cpu = sum(figures.get("cpu_s", math.nan) for _, _, figures in samples)
    lines = [f"spread at {corner}: {count} mismatch samples, replica less master tap0-to-tap8 delay, "
             f"ngspice CPU {cpu:.0f} s over the samples and {reference.get('cpu_s', math.nan):.0f} s without mismatch",
             "| case | codes | no mismatch ps | LSB ps | mean ps | sigma ps | worst ps | mean LSB | sigma LSB | "
             "worst LSB | window sigmas, centre | worst placement | parts outside | half-window for 4.5 sigma, LSB | ps |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (band, code, period) in CASES[corner].items():
        try:
            lsb = reference[f"lsb_{name}_ps"] * 1e-12
            values = [figures[f"spread_{name}_ps"] for _, _, figures in samples]
            base = reference[f"spread_{name}_ps"]
        except KeyError as missing:
            raise SpreadError(f"figure {missing} is missing at {corner}") from None
        mean, sigma, worst = statistics(values)
        window = window_figures(mean * 1e-12, sigma * 1e-12, lsb)
        unit = lsb * 1e12
        lines.append(f"| {name} | band {band} code {code}, {1e-6 / period:.0f} MHz | {base:+.2f} | {unit:.3f} | "
                     f"{mean:+.2f} | {sigma:.2f} | {worst:+.2f} | {mean / unit:+.2f} | {sigma / unit:.2f} | "
                     f"{worst / unit:+.2f} | {window['sigmas_centre']:.2f} | {window['sigmas_worst']:.2f} | "
                     f"{window['outside_share']:.2%} | {window['needed_lsb']} | {window['needed_ps']:.0f} |")
    lines.append(f"The window is +-{WINDOW_LSB} LSBs about the dither centre, the crossing up to {PLACEMENT_LSB} LSBs "
                 f"from it, and the monitor's offset ({MONITOR_SIGMA * 1e12:.1f} ps sigma) adds in quadrature.")
    lines.append("per sample (seed, " + ", ".join(CASES[corner]) + " in ps): " + "; ".join(
        f"{seed} " + " ".join(f"{figures[f'spread_{name}_ps']:+.2f}" for name in CASES[corner])
        for _, seed, figures in sorted(samples, key=lambda item: int(item[1] or 0))))
    return lines


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["summary"]:
        if len(arguments) != 5 or not arguments[4].isdigit():
            print("usage: spread.py summary NOMINAL_FOLDER SAMPLES_FOLDER CORNER SAMPLES", file=sys.stderr)
            return 2
        try:
            lines = summary(arguments[1], arguments[2], arguments[3], int(arguments[4]))
        except SpreadError as error:
            print(f"spread summary failed: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    if arguments:
        print(f"usage: spread.py [summary ...], not {' '.join(arguments)}", file=sys.stderr)
        return 2
    try:
        figures = run()
    except ReplicaError as error:
        print(f"spread bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
