#!/usr/bin/env python3
"""retime bench: the replica dly_line steered through logic_io and rep_retime."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linechar  # noqa: E402
import oppoint  # noqa: E402
import pdchar  # noqa: E402
import signoff_env  # noqa: E402
from waves import WaveError, crossings, read_wrdata, sample_at  # noqa: E402

STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LINE = "circuits/dly_line.spice"
CELLS = ("dly_elem", "bias_gen", "pin_dummy", "tap_buf", "ref_buf", "pd_msff", "tspc_div8", "refloss_det",
         "rep_retime", "logic_io")

# replica elements that take c + 1 first, as the logic spreads r = 8c + k
SPREAD_ORDER = (1, 5, 3, 7, 2, 6, 4, 8)

# converter load on a replica tap: two kit flip-flop D pins and 10 fF of wire
TAP_LOAD = "13.1f"
# real pins on the replica taps in dabtap_top: MON's clock on tap0, its data on tap8, a window on each
REPLICA_PINS = {0: {"ck1", "win"}, 8: {"d", "win"}}
# estimated routing from the logic to rep_retime, and from rep_retime to the line's code pins
DATA_WIRE = "5f"
CODE_WIRE = "3f"

REFERENCE_EDGE = 50e-12
BRIDGE_EDGE = 10e-12
# clk_div8 follows a falling reference edge; the logic's outputs move this long after it
LOGIC_DELAY = 0.3e-9
RESET_CYCLES = 0
LOGIC_STRIDE = 8
# The short sequence steps the logic's outputs every second reference cycle. rep_retime takes a code
# within two cycles of upd and holds it, so the windows are those of clk_div8; make retime-long runs
# the logic's own cadence.
SHORT_STRIDE = 2
SHORT_RESET_CYCLES = 1
SEQUENCES = ("short", "long")
# The margins are hundreds of ps, so T/50 serves as for any delay (T/100 read them within 5 ps of it).
MAX_STEP_FRACTION = 1 / 50
LOGIC_HIGH = 0.8
LOGIC_LOW = 0.2
# the operating point must put the line this close to the period, or the windows are not the locked ones
LINE_TOLERANCE = 0.08
# further codes near lock tried when the first leaves the line beyond LINE_TOLERANCE
RETRIES = 2


class RetimeError(RuntimeError):
    pass


class LineOffsetError(RetimeError):
    pass


@dataclass(frozen=True)
class Update:
    replica: int
    band: int


# codes and bits

def element_codes(replica):
    """Fine codes of elements 1..8 for replica code r = 8c + k: the first k elements of SPREAD_ORDER take c + 1."""
    if not isinstance(replica, (int, np.integer)) or not 0 <= replica <= 8 * 63:
        raise RetimeError(f"replica code {replica!r} is outside 0..504")
    base, extra = divmod(int(replica), 8)
    raised = set(SPREAD_ORDER[:extra])
    return tuple(base + (element in raised) for element in range(1, 9))


def code_bits(update):
    """{net: 0 or 1} for d0..d47 and bd0..bd15 of one update."""
    if not 0 <= update.band <= 3:
        raise RetimeError(f"band {update.band!r} is outside 0..3")
    bits = {}
    for element, code in enumerate(element_codes(update.replica)):
        for bit in range(6):
            bits[f"d{6 * element + bit}"] = code >> bit & 1
        for bit in range(2):
            bits[f"bd{2 * element + bit}"] = update.band >> bit & 1
    return bits


def element_nets(element):
    """Code nets of element 1..8, as (data, latched) pairs."""
    fine = [(f"d{bit}", f"q{bit}") for bit in range(6 * element - 6, 6 * element)]
    band = [(f"bd{bit}", f"qb{bit}") for bit in range(2 * element - 2, 2 * element)]
    return fine + band


LATCHED = dict(pair for element in range(1, 9) for pair in element_nets(element))


# operating point

def lock_code(delays, band, period):
    """Fine code (real) at which the line delay of one band reaches the period, by linear interpolation."""
    low, high = delays[(band, 0)], delays[(band, 63)]
    if not high > low:
        raise RetimeError(f"band {band}: delay does not rise with the code ({low:.4g} s, {high:.4g} s)")
    return 63 * (period - low) / (high - low)


def operating_points(delays, period, exclude=()):
    """(band, code) near D = T, and a neighbouring band with its own code nearest T, for the band change.

    Codes in exclude are not taken near lock. The ends may stop short of band 3, as long as they reach one
    band above the lowest that holds the period.
    """
    given = max((band for band, _ in delays), default=-1) + 1
    for band in range(given):
        for code in (0, 63):
            if (band, code) not in delays:
                raise RetimeError(f"no line delay for band {band} code {code}")
    inside = [band for band in range(given) if delays[(band, 0)] <= period <= delays[(band, 63)]]
    if not inside:
        raise RetimeError(f"no band of the line reaches the period {period * 1e9:.3f} ns"
                          + (f" (ends given for bands 0 to {given - 1} only)" if given < 4 else ""))
    band = inside[0]
    if band + 1 < 4 and band + 1 >= given:
        raise RetimeError(f"band {band + 1}'s ends are needed for the band change from band {band}")
    target = lock_code(delays, band, period)
    # near the lock code, take the step that flips the most fine bits, so the heavy switches move too
    candidates = [code for code in range(int(round(target)) - 3, int(round(target)) + 4)
                  if 0 <= code <= 62 and code not in exclude]
    if not candidates:
        raise RetimeError(f"every code near band {band}'s lock code {target:.1f} has been tried")
    code = max(candidates, key=lambda value: (bin(value ^ (value + 1)).count("1"), -abs(value - target)))
    # the band change goes to the neighbour that comes nearest the period
    reach = {}
    for other in (band + 1, band - 1):
        if 0 <= other <= 3:
            other_code = int(round(min(max(lock_code(delays, other, period), 0), 63)))
            low, high = delays[(other, 0)], delays[(other, 63)]
            reach[other] = (abs(low + (high - low) * other_code / 63 - period), other_code)
    other = min(reach, key=lambda value: reach[value][0])
    return (band, code), (other, reach[other][1])


def update_sequence(point, other):
    """Warm start from reset, a k spread across c -> c + 1 and back, then the band change.

    The band change comes last because the other band may leave the line far from the period, and the
    windows of the next update would then not be those of lock.
    """
    (band, code), (other_band, other_code) = point, other
    return [
        Update(8 * code, band),
        Update(8 * code + 3, band),
        Update(8 * code, band),
        Update(8 * other_code, other_band),
    ]


@dataclass(frozen=True)
class Sequence:
    """Updates of one run, the code held while rst_n is low, and the first update made at the operating point."""

    reset: Update
    updates: tuple
    locked_from: int
    stride: int
    reset_cycles: int


def choose_sequence(point, other, name="short"):
    """The long sequence warm-starts from code 0 at the logic's cadence. The short one leaves reset at the
    operating point, so every update is made in the windows of lock, and steps every second cycle."""
    updates = update_sequence(point, other)
    if name == "long":
        return Sequence(Update(0, 0), tuple(updates), 1, LOGIC_STRIDE, RESET_CYCLES)
    if name == "short":
        return Sequence(updates[0], tuple(updates[1:]), 0, SHORT_STRIDE, SHORT_RESET_CYCLES)
    raise RetimeError(f"sequence {name!r} is not one of {', '.join(SEQUENCES)}")


# stimulus

@dataclass(frozen=True)
class Timing:
    period: float
    stride: int = LOGIC_STRIDE
    reset_cycles: int = RESET_CYCLES

    @property
    def first_rise(self):
        return self.period / 4

    def reference_fall(self, cycle):
        """50% point of the reference's falling edge in cycle n."""
        return self.first_rise + REFERENCE_EDGE / 2 + self.period / 2 + cycle * self.period

    def logic_edge(self, divided):
        """Time at which the logic's outputs move after logic clock edge m (clk_div8 at the logic's cadence)."""
        return self.reference_fall(self.stride * divided) + LOGIC_DELAY

    def reset_release(self):
        return self.logic_edge(self.reset_cycles)

    def data_edge(self, index):
        return self.logic_edge(self.reset_cycles + 1 + 3 * index)

    def upd_rise(self, index):
        return self.logic_edge(self.reset_cycles + 2 + 3 * index)

    def upd_fall(self, index):
        return self.logic_edge(self.reset_cycles + 3 + 3 * index)

    def check(self, index):
        """Last instant the code of update index is held: the logic moves d again right after it."""
        return self.logic_edge(self.reset_cycles + 4 + 3 * index) - LOGIC_DELAY

    def stop(self, count):
        return self.check(count - 1) + self.period


def pwl(levels):
    """PWL text for a logic net from [(time, 0 or 1)], starting at the first level, 10 ps edges."""
    points = [f"0 {{vdd*{levels[0][1]}}}"]
    current = levels[0][1]
    for instant, level in levels[1:]:
        if level == current:
            continue
        points.append(f"{instant:.6g} {{vdd*{current}}} {instant + BRIDGE_EDGE:.6g} {{vdd*{level}}}")
        current = level
    return "pwl(" + " ".join(points) + ")"


def _bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def circuit_lines(header, netlist, root, timing, updates, reset=Update(0, 0), start=()):
    """Title, includes, options and circuit of one retime run: reference, replica line, rep_retime, logic_io
    and the logic's outputs."""
    period = timing.period
    reset_bits = code_bits(reset)
    strobes = [(0, 0)]
    for index in range(len(updates)):
        strobes += [(timing.upd_rise(index), 1), (timing.upd_fall(index), 0)]
    lines = [
        "* retime bench: ref_buf, replica dly_line, rep_retime and logic_io",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{Path(root) / LINE}"',
        f'.include "{STDCELLS}"',
        ".option method=trap klu",
        *start,
        "",
        "* supplies: line, rep_retime and the logic's output drivers apart",
        "vdd vdd 0 {vdd}",
        "vddrt vddrt 0 {vdd}",
        "vddio vddio 0 {vdd}",
        "",
        "* reference through 100 ohm into ref_buf",
        f"vref refsrc 0 pulse(0 {{vdd}} {timing.first_rise:.6g} {REFERENCE_EDGE:.3g} {REFERENCE_EDGE:.3g}"
        f" {period / 2 - REFERENCE_EDGE:.6g} {period:.6g})",
        "rref refsrc refin 100",
        "xrefbuf refin m_in rin div_ck rl_ck vdd 0 ref_buf",
        "",
        "* ref_buf's other branches: the master line's input with tap0, the divider and the loss detector",
        *pdchar.element_load("m_in", "master", wire=False),
        "xmtap0 m_in mt0 vdd 0 tap_buf",
        pdchar.pin_set("mt0", "mt0", set()),
        f"cmt0 mt0 0 {TAP_LOAD}",
        "xdiv div_ck clk_div8 vdd 0 tspc_div8",
        f"cpin_clk clk_div8 0 {pdchar.LOGIC_PIN_LOAD}",
        "xrefloss rl_ck refloss vdd 0 refloss_det",
        f"cpin_refloss refloss 0 {pdchar.LOGIC_PIN_LOAD}",
        "",
        "* replica line with the converter's load, MON and the pin set of dabtap_top on each tap",
        *pdchar.bias_lines(),
        f"xline rin {_bus('tap', 9)}",
        f"+ {_bus('q', 48)}",
        f"+ {_bus('qb', 16)} {' '.join(pdchar.BIAS_NETS)} vdd 0 dly_line",
        *[f"ctap{tap} tap{tap} 0 {TAP_LOAD}" for tap in range(9)],
        "xmon tap8 tap0 mon_q vdd 0 pd_msff",
        f"cpin_mon mon_q 0 {pdchar.LOGIC_PIN_LOAD}",
        *[pdchar.pin_set(f"tap{tap}", f"tap{tap}", REPLICA_PINS.get(tap, {"win"})) for tap in range(9)],
        "",
        "xretime " + _bus("d", 48),
        f"+ {_bus('bd', 16)} upd",
        f"+ {_bus('tap', 9)} rst_n",
        f"+ {_bus('q', 48)}",
        f"+ {_bus('qb', 16)} vddrt 0 rep_retime",
        *[f"cwq{bit} q{bit} 0 {CODE_WIRE}" for bit in range(48)],
        *[f"cwqb{bit} qb{bit} 0 {CODE_WIRE}" for bit in range(16)],
        "",
        "* logic_io, master code outputs unused here",
        "xio " + " ".join(["0"] * 8) + f" {_bus('di', 48)}",
        f"+ {_bus('bdi', 16)} updi rstni",
        f"+ {_bus('cm', 6)} bm0 bm1 {_bus('d', 48)}",
        f"+ {_bus('bd', 16)} upd rst_n vddio 0 logic_io",
        *[f"cwd{bit} d{bit} 0 {DATA_WIRE}" for bit in range(48)],
        *[f"cwbd{bit} bd{bit} 0 {DATA_WIRE}" for bit in range(16)],
        "",
        "* the logic's outputs: ideal bridges with 10 ps edges",
        f"vrst rstni 0 {pwl([(0, 0), (timing.reset_release(), 1)])}",
        f"vupd updi 0 {pwl(strobes)}",
    ]
    sequence = [code_bits(update) for update in updates]
    for net in reset_bits:
        levels = [(0, reset_bits[net])] + [(timing.data_edge(index), bits[net]) for index, bits in enumerate(sequence)]
        lines.append(f"v{net}i {net.replace('d', 'di', 1)} 0 {pwl(levels)}")
    return lines


def deck(header, netlist, root, timing, updates, waveform, reset=Update(0, 0), start=()):
    """Deck text of one retime run, and the vectors it writes."""
    period = timing.period
    lines = circuit_lines(header, netlist, root, timing, updates, reset, start)
    saved = [f"v(tap{tap})" for tap in range(9)] + [f"v(q{bit})" for bit in range(48)]
    saved += [f"v(qb{bit})" for bit in range(16)] + ["i(vddrt)"]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"tran {period * MAX_STEP_FRACTION:.4g} {timing.stop(len(updates)):.6g} 0 {period * MAX_STEP_FRACTION:.4g}",
        f"wrdata {waveform} " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


# figures

def change_margins(changes, leave_rises, enter_falls):
    """Signed margins (before, after) of each code change of one element against its idle window.

    The window opens at the element's last rising output edge (tap k) before the change and closes at the
    next falling input edge (tap k-1); a change outside it gets a negative after margin.
    """
    changes, leave_rises, enter_falls = (np.asarray(values, float) for values in (changes, leave_rises, enter_falls))
    for name, values in (("code change", changes), ("tap k rise", leave_rises), ("tap k-1 fall", enter_falls)):
        if not np.all(np.isfinite(values)):
            raise RetimeError(f"a {name} time is not a number")
        if np.any(np.diff(values) <= 0):
            raise RetimeError(f"{name} times are not in order")
    before, after = [], []
    for change in changes:
        opened = leave_rises[leave_rises <= change]
        if opened.size == 0:
            raise RetimeError(f"code change at {change:.4g} s comes before any rising edge left the element")
        opened = opened[-1]
        closing = enter_falls[enter_falls > opened]
        if closing.size == 0:
            raise RetimeError(f"no falling edge entered the element after {opened:.4g} s")
        before.append(change - opened)
        after.append(closing[0] - change)
    return np.array(before), np.array(after)


def least_margins(per_element):
    """Least before and after margins over elements, from {element: (before, after)}; no change at all fails."""
    before = [values for values, _ in per_element.values() if len(values)]
    after = [values for _, values in per_element.values() if len(values)]
    if not before:
        raise RetimeError("no code change was seen, so no margin can be measured")
    return float(np.min(np.concatenate(before))), float(np.min(np.concatenate(after)))


def line_delay(rises, instant):
    """Line delay for the rising edge that last entered before instant: tap0 to tap8, element by element."""
    if sorted(rises) != list(range(9)):
        raise RetimeError("rising edges of tap0 to tap8 are needed")
    entered = np.asarray(rises[0], float)
    entered = entered[entered <= instant]
    if entered.size == 0:
        raise RetimeError(f"no rising edge entered the line before {instant:.4g} s")
    edge = entered[-1]
    for tap in range(1, 9):
        later = np.asarray(rises[tap], float)
        later = later[later > edge]
        if later.size == 0:
            raise RetimeError(f"the edge from {entered[-1]:.4g} s never reached tap{tap}")
        edge = later[0]
    return edge - entered[-1]


def check_pulses(rises, start):
    """Every rising edge that enters the line after start must pass each element before the next one enters it.

    An element is far shorter than a period, so an edge that has not left an element when the next edge
    enters it was swallowed. An edge still inside the line when the run ends is not followed further.
    """
    if sorted(rises) != list(range(9)):
        raise RetimeError("rising edges of tap0 to tap8 are needed")
    rises = {tap: np.asarray(values, float) for tap, values in rises.items()}
    for entered in rises[0][rises[0] >= start]:
        edge = entered
        for tap in range(1, 9):
            following = rises[tap - 1][rises[tap - 1] > edge]
            later = rises[tap][rises[tap] > edge]
            if later.size and (following.size == 0 or later[0] < following[0]):
                edge = later[0]
                continue
            if following.size == 0:
                break
            raise RetimeError(f"the line lost a pulse: the rising edge that entered at {entered:.4g} s "
                              f"did not leave element {tap} before the next one")


def worst_line_offset(delays, period):
    """Largest |D - T| / T over the given line delays."""
    delays = np.asarray(delays, float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise RetimeError("no line delay to compare with the period")
    return float(np.max(np.abs(delays - period))) / period


def bit_level(voltage, vdd):
    """1 or 0 for a settled bit, None for a voltage between the rails."""
    if not np.isfinite(voltage):
        raise RetimeError("a code bit voltage is not a number")
    if voltage >= LOGIC_HIGH * vdd:
        return 1
    if voltage <= LOGIC_LOW * vdd:
        return 0
    return None


def element_errors(sampled, expected, vdd):
    """Elements (1..8) whose sampled latched bits {q net: volts} differ from the expected {d net: 0 or 1}."""
    wrong = []
    for element in range(1, 9):
        for data, latched in element_nets(element):
            if data not in expected or latched not in sampled:
                raise RetimeError(f"no value for {data} or {latched}")
            if bit_level(sampled[latched], vdd) != expected[data]:
                wrong.append(element)
                break
    return wrong


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop] (ngspice source current is negative)."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise RetimeError("too few samples to average the supply current")
    mean = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    if not mean > 0:
        raise RetimeError(f"rep_retime draws no current ({mean:g} A)")
    return mean * vdd


def figures(time, waves, timing, updates, vdd, reset=Update(0, 0), locked_from=1):
    """Margins, loaded-code errors, early loads and power of one run."""
    level = vdd / 2
    start = timing.reset_release()
    rises = {tap: crossings(time, waves[f"v(tap{tap})"], level, "rise") for tap in range(9)}
    falls = {tap: crossings(time, waves[f"v(tap{tap})"], level, "fall") for tap in range(9)}
    # The first pulse meets an unsettled bank and may be lost, as after power-up, so it is not checked.
    check_pulses(rises, start)
    per_element = {}
    changes = 0
    for element in range(1, 9):
        times = []
        for _, latched in element_nets(element):
            trace = waves[f"v({latched})"]
            for edge in ("rise", "fall"):
                found = crossings(time, trace, level, edge)
                times.extend(found[found > start])
        times = np.unique(times)
        changes += times.size
        per_element[element] = change_margins(times, rises[element], falls[element - 1])
    before, after = least_margins(per_element)

    # every update after the warm start begins at the operating point, so its windows are the locked ones
    delays = [line_delay(rises, timing.upd_rise(index)) for index in range(locked_from, len(updates))]
    offset = worst_line_offset(delays, timing.period)
    if offset > LINE_TOLERANCE:
        raise LineOffsetError(f"the line runs at {max(delays) * 1e9:.3f} ns against a period of "
                              f"{timing.period * 1e9:.3f} ns, so its windows are not those of lock")

    sequence = [code_bits(update) for update in updates]
    errors, early = 0, 0
    previous = code_bits(reset)
    for index, expected in enumerate(sequence):
        settled = {LATCHED[net]: sample_at(time, waves[f"v({LATCHED[net]})"], [timing.check(index)])[0]
                   for net in expected}
        errors += len(element_errors(settled, expected, vdd))
        # before upd rises, every element must still hold the previous code
        held = {LATCHED[net]: sample_at(time, waves[f"v({LATCHED[net]})"], [timing.upd_rise(index)])[0]
                for net in expected}
        early += len(element_errors(held, previous, vdd))
        previous = expected
    return {
        "retime_margin_before_ps": before * 1e12,
        "retime_margin_after_ps": after * 1e12,
        "loaded_code_errors": errors,
        "early_loads": early,
        "code_changes": changes,
        "line_offset_pct": 100 * offset,
        "power_mw": supply_power(time, waves["i(vddrt)"], vdd, start, time[-1]) * 1e3,
    }


# run

def environment():
    env = signoff_env.read(RetimeError, files=(LINE, STDCELLS), cells=CELLS)
    return env["header"], env["netlist"], env["dir"], env["vdd"]


def check_log(output, log_path):
    """ngspice exits 0 after an aborted transient, so its log is read for errors too."""
    failed = pdchar.FAILED.search(output)
    if failed:
        raise RetimeError(f"ngspice reported '{failed.group(0).strip()}' (log {log_path})")


def run(header, netlist, folder, vdd, frequency, name="short"):
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / frequency

    def band_ends(bands, name):
        try:
            return linechar.line_delays(header, netlist, str(folder), vdd,
                                        [(band, code) for band in bands for code in (0, 63)], name=name)
        except linechar.LineBenchError as error:
            raise RetimeError(f"line characterisation failed: {error}") from None

    # The operating point needs the lowest band that reaches the period and the bands beside it, so
    # bands 2 and 3 are run only when band 0 falls short.
    delays = band_ends((0, 1), "retime_line")
    if not delays[(0, 0)] <= period <= delays[(0, 63)]:
        delays.update(band_ends((2, 3), "retime_line_upper"))

    # The line is not linear in the code, so the step near lock can leave it beyond LINE_TOLERANCE where
    # the element's LSB is large (ff, -40 C with wcs passives). The next code in the same order is tried.
    tried = []
    while True:
        point, other = operating_points(delays, period, tried)
        try:
            return run_point(header, netlist, folder, vdd, period, point, other, name)
        except LineOffsetError as error:
            tried.append(point[1])
            if len(tried) > RETRIES:
                raise
            print(f"# band {point[0]} code {point[1]}: {error}; the next code near lock is tried")


def run_point(header, netlist, folder, vdd, period, point, other, name):
    chosen = choose_sequence(point, other, name)
    updates = list(chosen.updates)
    timing = Timing(period, chosen.stride, chosen.reset_cycles)

    waveform = folder / "retime.dat"
    if waveform.exists():
        waveform.unlink()

    # ngspice finds no operating point for this deck at ss, -40 C with wcs passives from its own start, so
    # the run starts from one found apart
    voltages, shunt = oppoint.find(circuit_lines(header, netlist, Path.cwd(), timing, updates, chosen.reset),
                                   folder, RetimeError, pdchar.FAILED)
    if shunt:
        print(f"# operating point found only with rshunt={shunt}; the transient starts there without it")
    text, saved = deck(header, netlist, Path.cwd(), timing, updates, waveform, chosen.reset,
                       oppoint.start_lines(voltages, shunt))
    deck_path, log_path = folder / "retime.sp", folder / "retime.log"
    deck_path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    except OSError as error:
        raise RetimeError(f"cannot start ngspice: {error}") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RetimeError(f"ngspice exited with {result.returncode} on {deck_path} (log {log_path})")
    check_log(result.stdout + result.stderr, log_path)
    try:
        time, waves = read_wrdata(waveform, saved)
    except WaveError as error:
        raise RetimeError(f"{error} (log {log_path})") from None
    values = figures(time, waves, timing, updates, vdd, chosen.reset, chosen.locked_from)
    values["line_band"], values["line_code"] = point
    values["updates"], values["logic_stride"] = len(updates), chosen.stride
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency-mhz", type=float, default=600.0, help="reference frequency (default 600)")
    # signoff runs the bench by a fixed command, so make retime-long picks the sequence through the environment
    parser.add_argument("--sequence", default=os.environ.get("RETIME_SEQUENCE", "short"),
                        help="short (default, the sign-off run) or long (the logic's cadence from reset)")
    arguments = parser.parse_args()
    frequency = arguments.frequency_mhz * 1e6
    try:
        if not 400e6 <= frequency <= 600e6:
            raise RetimeError(f"reference {frequency / 1e6:g} MHz is outside 400..600 MHz")
        if arguments.sequence not in SEQUENCES:
            raise RetimeError(f"sequence {arguments.sequence!r} is not one of {', '.join(SEQUENCES)}")
        values = run(*environment(), frequency, arguments.sequence)
    except (RetimeError, WaveError) as error:
        print(f"retime bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
