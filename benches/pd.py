#!/usr/bin/env python3
"""pd bench: pd_msff decision offsets, pd_q's settling against the logic's sample at 600 MHz, and HC's threshold."""

import bisect
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import oppoint  # noqa: E402
import pdchar  # noqa: E402
import signoff_env  # noqa: E402
from pdchar import DetectorBenchError, Stimulus  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

FREQUENCY = 600e6
CELLS = ("dly_elem", "bias_gen", "pd_msff", "pin_dummy", "tap_buf", "ref_buf", "tspc_div8", "refloss_det")
# the data edge's distance from the decision point in the settling run
NEAR_METASTABLE = 1e-12
SETTLE_BAND = 0.1
# enough reference cycles for two clk_div8 falling edges from any start state of the divider
SETTLE_CYCLES = 20
SETTLE_FINE_STEP = 4e-12
# Every step of the bisection here is a fine run: at ss_1v14_125C the coarse runs of the offset deck put
# PD's point here more than 1.5 ps off.

# HC's threshold
HC_FREQUENCIES = (400e6, 600e6)
# Tap3's pulses 0 to 2 come HC_HISTORY early, so that HC has read 0 before the test pulse 3, as on a line
# that climbs towards the threshold from below; HC decides on pulse 3 at clock edge 4.
HC_CYCLES = 5
HC_HISTORY_PULSES = 3
HC_HISTORY = 200e-12
# Tap3's source edge is bisected between these offsets from T/2 after the clock source's edge. The low end
# holds a threshold up to 460 ps early, and nine runs close the bracket to 0.9 ps, which is ample against a
# margin of hundreds of ps.
HC_BRACKET = (-460e-12, 60e-12)
HC_STEPS = 9
HC_RESOLUTION = 1.1e-12
# tap3's delay at the nodes and pins is the mean over the tries this close to the threshold
HC_WINDOW = 30e-12
HC_SPREAD = 3e-12
# The longest line each corner's loop reaches below 4T/3, in ps, from the fit of the clean-clone CI run of
# commit 5b0afea (model bench, moved onto the loop's taps). It is the code above the lock code, or the
# landing of a move down from a band whose floor lies above T, where that is longer and below 4T/3. At ff
# the landings on band 1 code 61 (400 MHz, from band 2) and band 0 code 61 (600 MHz) set it.
LOOP_REACH_PS = {
    "tt_1v20_27C": {400e6: 2548.0, 600e6: 1702.8},
    "ss_1v14_125C": {400e6: 2535.7, 600e6: 1699.7},
    "ff_1v26_m40C": {400e6: 2796.0, 600e6: 1990.8},
}

LIBERTY_FOLDER = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# The logic's flip-flops have an asynchronous reset, so synthesis takes one of these two.
FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1")


class PdBenchError(RuntimeError):
    pass


# Liberty setup

def _block(text, start):
    """Text of the {...} block whose opening brace is the first at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise PdBenchError("unbalanced braces in the Liberty file")


def _groups(text, kind):
    """(argument, body) of every group of this kind at any depth, such as cell (NAME) { ... }."""
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*{{", text):
        yield match.group(1), _block(text, match.end() - 1)


def _numbers(text):
    return [float(value) for value in re.split(r"[,\s\\]+", text.strip()) if value]


def _table(body, where):
    index_1 = re.search(r'index_1\s*\(\s*"([^"]*)"\s*\)', body)
    index_2 = re.search(r'index_2\s*\(\s*"([^"]*)"\s*\)', body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not (index_1 and index_2 and values):
        raise PdBenchError(f"{where}: no index_1, index_2 and values")
    rows = [_numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    first, second = _numbers(index_1.group(1)), _numbers(index_2.group(1))
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise PdBenchError(f"{where}: a {len(rows)}-row table does not match its indexes")
    return first, second, rows


def setup_tables(text, cell):
    """{"rise": table, "fall": table} of setup_rising on D against CLK; a table is (data slews, clock slews, rows)."""
    templates = {name: body for name, body in _groups(text, "lu_table_template")}
    for name, body in _groups(text, "cell"):
        if name != cell:
            continue
        for pin, pin_body in _groups(body, "pin"):
            if pin != "D":
                continue
            for _, timing in _groups(pin_body, "timing"):
                if not (re.search(r'related_pin\s*:\s*"?CLK"?\s*;', timing)
                        and re.search(r"timing_type\s*:\s*setup_rising\s*;", timing)):
                    continue
                tables = {}
                for edge in ("rise", "fall"):
                    found = list(_groups(timing, f"{edge}_constraint"))
                    if len(found) != 1:
                        raise PdBenchError(f"{cell}: {len(found)} {edge}_constraint tables for setup on D")
                    template, body = found[0]
                    variables = templates.get(template, "")
                    if not re.search(r"variable_1\s*:\s*constrained_pin_transition", variables):
                        raise PdBenchError(f"{cell}: template {template} does not index the data slew first")
                    tables[edge] = _table(body, f"{cell} {edge}_constraint")
                return tables
    raise PdBenchError(f"no setup_rising table on D of {cell}")


def _interpolate(axis, value):
    """Index of the lower point and the weight of the upper one; outside the axis it extrapolates linearly."""
    position = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return position, (value - axis[position]) / (axis[position + 1] - axis[position])


def lookup(table, data_slew, clock_slew):
    """Bilinear look-up (extrapolated at the edges, as timers do) of a constraint table in ns."""
    first, second, rows = table
    i, u = _interpolate(first, data_slew)
    j, v = _interpolate(second, clock_slew)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def setup_time(process, edge, data_slew, clock_slew):
    """Worst setup over FLOPS, in seconds, for a data edge ('rise' or 'fall') and 20-80% slews in seconds."""
    if process not in LIBERTY:
        raise PdBenchError(f"no Liberty for process {process!r}")
    path = LIBERTY_FOLDER / LIBERTY[process]
    if not path.is_file():
        raise PdBenchError(f"missing Liberty {path}")
    text = path.read_text()
    if not re.search(r"slew_lower_threshold_pct_rise\s*:\s*20\b", text) or \
            not re.search(r"slew_upper_threshold_pct_rise\s*:\s*80\b", text):
        raise PdBenchError(f"{path.name} does not give slews from 20% to 80%")
    if not re.search(r"time_unit\s*:\s*\"1ns\"", text):
        raise PdBenchError(f"{path.name} does not give times in ns")
    return max(lookup(setup_tables(text, cell)[edge], data_slew * 1e9, clock_slew * 1e9) for cell in FLOPS) * 1e-9


# settling deck

def settle_circuit(stimulus, vdd):
    return [
        "* supplies: the IP, and apart the driver that stands for element 8",
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        "",
        *pdchar.source_lines(stimulus, vdd),
        "",
        *pdchar.bias_lines(),
        "",
        "* reference through 100 ohm",
        f"rref cksrc ref_in {pdchar.SOURCE_RESISTANCE}",
        "xrefbuf ref_in ckpd_line r_in div_ck rl_ck vdd 0 ref_buf",
        "",
        "* master line input and tap0 with PD and HC",
        *pdchar.element_load("ckpd_line", "master", wire=False),
        "xtap0 ckpd_line ck_pd vdd 0 tap_buf",
        *pdchar.detector("pd", hc=True),
        "",
        "* master tap8",
        pdchar.data_source("pd", stimulus, vdd),
        *pdchar.tap("dpd", "dsrc_pd", "d_pd"),
        "",
        "* replica line input and tap0 with MON",
        *pdchar.element_load("r_in", "replica", wire=False),
        "xrtap0 r_in rt0 vdd 0 tap_buf",
        "xmon 0 rt0 mon_q vdd 0 pd_msff",
        pdchar.pin_set("rt0", "rt0", {"ck1"}),
        f"cconv_rt0 rt0 0 {pdchar.TAP_LOAD}",
        f"cpin_mon mon_q 0 {pdchar.LOGIC_PIN_LOAD}",
        "",
        "* divider and loss detector",
        "xdiv div_ck clk_div8 vdd 0 tspc_div8",
        f"cpin_clk clk_div8 0 {pdchar.LOGIC_PIN_LOAD}",
        "xrefloss rl_ck refloss vdd 0 refloss_det",
        f"cpin_refloss refloss 0 {pdchar.LOGIC_PIN_LOAD}",
    ]


SAVED = ["v(ck_pd)", "v(d_pd)", "v(q_pd)", "v(clk_div8)", "v(ckpd_line)", "v(dpd_line)"]


def final_run_lines(long, vdd, waveform):
    """The settling run: each test NEAR_METASTABLE from its decision point, towards the other rail."""
    low, high = (f"(lo_pd_{history} + hi_pd_{history}) / 2" for history in pdchar.TEST_CYCLES)
    near, step = f"{pdchar.NEAR_LEAD:.6g}", f"{NEAR_METASTABLE:.6g}"
    leads = [f"{low} - {near}", f"{low} + {step}", f"{high} + {near}", f"{high} - {step}"]
    leads += [f"{low} - {near}"] * (long.cycles - len(leads))
    fine = long.fine_points(pdchar.TEST_CYCLES.values(), long.period, SETTLE_FINE_STEP)
    return [
        *pdchar.vector_lines(long, vdd, "wl_pd"),
        *pdchar.alter_lines(long, vdd, "pd", leads, "wl_pd"),
        f"let wf = vector({len(fine)})",
        *[f"let wf[{index}] = {value:.12g}" for index, value in enumerate(fine)],
        "alter @vfine[pwl] = wf",
        "set wr_singlescale",
        "set wr_vecnames",
        pdchar.tran_line(long),
        f"wrdata {waveform} " + " ".join(SAVED),
    ]


SETTLE_TITLE = "* pd_msff settling against the logic's sample"
SETTLE_OPTIONS = ".option method=trap klu"


def settle_circuit_lines(header, netlist, vdd, period):
    """Title, includes, options and circuit of the settling deck, without its runs."""
    long = Stimulus(period, SETTLE_CYCLES)
    return [SETTLE_TITLE, *pdchar.includes(header, netlist), SETTLE_OPTIONS, *settle_circuit(long, vdd)]


def settle_deck(header, netlist, vdd, period, waveform, start=()):
    short = Stimulus(period)
    long = Stimulus(period, SETTLE_CYCLES)
    preamble = [*pdchar.includes(header, netlist), SETTLE_OPTIONS, *start]
    return pdchar.bisection_deck(SETTLE_TITLE, preamble, settle_circuit(long, vdd), short, vdd, ("pd",),
                                 after=final_run_lines(long, vdd, waveform), centre=pdchar.REF_PATH_LEAD)


# settling figures

def _at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise PdBenchError(f"instant {instant:.4g} s is outside the run")
    return float(np.interp(instant, time, values))


def settle_instant(time, q, vdd, start, stop, high):
    """Last entry of q into the band within SETTLE_BAND of its rail in [start, stop]; None if q is not in it at stop."""
    level = (1 - SETTLE_BAND) * vdd if high else SETTLE_BAND * vdd
    final = _at(time, q, stop)
    if (final < level) if high else (final > level):
        return None
    found = crossings(time, q, level, "rise" if high else "fall")
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise PdBenchError(f"q never crossed {level:.3f} V between {start:.4g} and {stop:.4g} s")
    return float(found[-1])


def transition(time, values, vdd, start, stop, rising):
    """20-80% transition time of the last edge of that sense in [start, stop]."""
    edge = "rise" if rising else "fall"
    ends = []
    for fraction in ((0.2, 0.8) if rising else (0.8, 0.2)):
        found = crossings(time, values, fraction * vdd, edge)
        found = found[(found >= start) & (found <= stop)]
        if found.size == 0:
            raise PdBenchError(f"no {edge} through {fraction:.0%} of vdd between {start:.4g} and {stop:.4g} s")
        ends.append(float(found[-1]))
    if ends[1] <= ends[0]:
        raise PdBenchError(f"the {edge} edge before {stop:.4g} s is not monotonic")
    return ends[1] - ends[0]


def sample_delay(tap0_rises, clock_edges, period):
    """Time from a tap0 rise to the clk_div8 edge that samples its decision, at the last, steady, divider edge."""
    if len(clock_edges) < 2:
        raise PdBenchError(f"clk_div8 made {len(clock_edges)} sampling edges, two are needed to see it steady")
    interval = clock_edges[-1] - clock_edges[-2]
    if abs(interval - 8 * period) > 0.01 * period:
        raise PdBenchError(f"clk_div8 sampling edges {interval * 1e9:.3f} ns apart, not eight periods")
    before = [edge for edge in tap0_rises if edge < clock_edges[-1]]
    if not before:
        raise PdBenchError("no tap0 rise precedes the last clk_div8 sampling edge")
    delay = clock_edges[-1] - before[-1]
    if not 0 < delay < period:
        raise PdBenchError(f"clk_div8 follows tap0 by {delay * 1e12:.1f} ps, outside one period")
    return delay


def worst_margin(margins):
    """Smallest of the margins; every one must be a finite number."""
    values = list(margins)
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PdBenchError(f"margins must be finite numbers, got {values!r}")
    return min(values)


@dataclass(frozen=True)
class Decision:
    """One near-metastable decision: its lead from the decision point, settling and the setup it needs."""

    rising: bool
    distance: float
    settle: float
    settled: bool
    setup: float


def decisions(time, waves, vdd, long, points, process):
    """The two test decisions of the settling run, the tap0 rises and the clk_div8 falls.

    The logic samples the detectors on clk_div8's falling edge, so that is the edge the margin is taken
    against.
    """
    half = vdd / 2
    q = waves["v(q_pd)"]
    tap0 = crossings(time, waves["v(ck_pd)"], half, "rise")
    clock = crossings(time, waves["v(clk_div8)"], half, "fall")
    if clock.size == 0:
        raise PdBenchError("clk_div8 never fell")
    clock_slew = transition(time, waves["v(clk_div8)"], vdd, clock[-1] - long.period / 2, clock[-1] + long.period / 4,
                            False)
    clock_nodes = crossings(time, waves["v(ckpd_line)"], half, "rise")
    data_nodes = crossings(time, waves["v(dpd_line)"], half, "rise")
    found = {}
    for history, cycle in pdchar.TEST_CYCLES.items():
        window = long.edge(cycle) - long.period / 4
        edges = tap0[tap0 > window]
        if edges.size < 2:
            raise PdBenchError(f"tap0 did not rise at cycle {cycle} and the next")
        start, stop = float(edges[0]), float(edges[1])
        lead = float(clock_nodes[clock_nodes > window][0] - data_nodes[data_nodes > window][0])
        rising = history == 0
        distance = lead - points[history]
        if abs(abs(distance) - NEAR_METASTABLE) > 0.25e-12 or (distance > 0) != rising:
            raise PdBenchError(f"test after a {history} ran {distance * 1e12:.3f} ps from its decision point, "
                               f"not {'+' if rising else '-'}{NEAR_METASTABLE * 1e12:g} ps")
        if (_at(time, q, stop) > half) != rising:
            raise PdBenchError(f"test after a {history} {distance * 1e12:+.3f} ps from its point read the other way")
        instant = settle_instant(time, q, vdd, start, stop, rising)
        if instant is None:
            # q is still between the rails at the next tap0 edge: the margin is at most this bound
            found[history] = Decision(rising, distance, stop - start, False, 0.0)
            continue
        setup = setup_time(process, "rise" if rising else "fall", transition(time, q, vdd, start, stop, rising),
                           clock_slew)
        found[history] = Decision(rising, distance, instant - start, True, setup)
    return found, tap0, clock


@dataclass(frozen=True)
class Settling:
    sample_delay: float
    after_low: Decision
    after_high: Decision
    pin_offset: float

    def margin_of(self, decision):
        return self.sample_delay - decision.setup - decision.settle

    @property
    def margin(self):
        return worst_margin(self.margin_of(decision) for decision in (self.after_low, self.after_high))


def settling(header, netlist, folder, vdd, process, period=1 / FREQUENCY):
    """Decision points and the settling run of PD, in one ngspice session."""
    waveform = Path(folder).resolve() / "settle.dat"
    if waveform.exists():
        waveform.unlink()
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)

    # Each run of the bisection starts its operating point from the last run's end, from which ngspice
    # finds none at ss, -40 C with wcs passives, so every run starts from one found apart.
    voltages, shunt = oppoint.find(settle_circuit_lines(header, netlist, vdd, period), folder, PdBenchError,
                                   pdchar.FAILED)
    if shunt:
        print(f"# operating point found only with rshunt={shunt}; the transient starts there without it")
    text = settle_deck(header, netlist, vdd, period, waveform, oppoint.start_lines(voltages, shunt))
    stdout, log, results = pdchar.run_bisection(text, folder, "settle", ("pd",), vdd, period)
    points = {0: results["pd"].node_after_low, 1: results["pd"].node_after_high}
    try:
        time, waves = read_wrdata(waveform, SAVED)
    except WaveError as exc:
        raise PdBenchError(f"{exc} (log {log})") from None
    long = Stimulus(period, SETTLE_CYCLES)
    found, tap0, clock = decisions(time, waves, vdd, long, points, process)
    return Settling(sample_delay(list(tap0), list(clock), period), found[0], found[1], results["pd"].pin_offset)


# HC's threshold deck

def hc_circuit(stimulus, vdd):
    """Master tap0 from ref_buf's branch with HC and PD's clock pin, and tap3 from a source as a data tap."""
    return [
        "* supplies: the IP, and apart the driver that stands for element 3",
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        "",
        "* clock source, 50 ps edges",
        f"vck cksrc 0 {pdchar.pwl(stimulus.points([0.0] * stimulus.cycles, vdd))}",
        pdchar.data_source("hc", stimulus, vdd),
        "",
        *pdchar.bias_lines(),
        "",
        *pdchar.reference_lines({"m_in": "ckhc_line"}),
        "",
        "* master tap0 with HC, and a dummy for PD's clock pin",
        *pdchar.clock_tap("ckhc", "ck_hc"),
        "xhc d_hc ck_hc q_hc vdd 0 pd_msff",
        f"cpin_hc q_hc 0 {pdchar.LOGIC_PIN_LOAD}",
        pdchar.pin_set("ck_hc", "ck_hc", {"ck1"}),
        f"cconv_ck_hc ck_hc 0 {pdchar.TAP_LOAD}",
        "",
        "* master tap3",
        *pdchar.tap("dhc", "dsrc_hc", "d_hc"),
        pdchar.pin_set("d_hc", "d_hc", {"d"}),
        f"cconv_d_hc d_hc 0 {pdchar.TAP_LOAD}",
    ]


def hc_control(stimulus, vdd, steps=HC_STEPS, before=()):
    """Bisection of tap3's source delay; each run echoes the delay, tap3's rise after tap0's at the pins and
    at the line nodes, and HC's reading after the history and after the test pulse. The lines in `before`
    open every run."""
    half = vdd / 2
    low, high = (stimulus.period / 2 + end for end in HC_BRACKET)
    test = stimulus.edge(HC_HISTORY_PULSES)
    delays = [f"-(delay - {HC_HISTORY:.6g})"] * HC_HISTORY_PULSES + ["-delay"] * (stimulus.cycles - HC_HISTORY_PULSES)
    run = [
        *before,
        *pdchar.alter_lines(stimulus, vdd, "hc", delays, "w_hc"),
        pdchar.tran_line(stimulus),
        f"meas tran cn when v(ckhc_line)={half:.6g} rise=1 td={test - stimulus.period / 4:.12g}",
        f"meas tran cp when v(ck_hc)={half:.6g} rise=1 td={test - stimulus.period / 4:.12g}",
        f"meas tran dn when v(dhc_line)={half:.6g} rise=1 td={test:.12g}",
        f"meas tran dp when v(d_hc)={half:.6g} rise=1 td={test:.12g}",
        f"meas tran q_history find v(q_hc) at={stimulus.edge(HC_HISTORY_PULSES + 1):.12g}",
        f"meas tran q_test find v(q_hc) at={stimulus.edge(HC_HISTORY_PULSES + 2):.12g}",
        "let pin = dp - cp",
        "let node = dn - cn",
        "echo @hc $&step $&delay $&pin $&node $&q_history $&q_test",
    ]
    lines = [".control", "set noaskquit", f"let half = {half:.6g}", "let step = 0",
             *pdchar.vector_lines(stimulus, vdd, "w_hc"), f"let lo = {low:.6g}", f"let hi = {high:.6g}",
             "let delay = lo", *run, "destroy all", "let step = 1", f"while step <= {steps}",
             "  let delay = (lo + hi) / 2", *["  " + line for line in run],
             "  if q_test > half", "    let hi = delay", "  else", "    let lo = delay", "  end",
             "  destroy all", "  let step = step + 1", "end", "echo @done", "quit", ".endc", ".end"]
    return lines


def hc_deck(header, netlist, vdd, period):
    stimulus = Stimulus(period, HC_CYCLES)
    return "\n".join(["* HC's threshold against tap3's delay", *pdchar.includes(header, netlist),
                      ".option method=trap", "", *hc_circuit(stimulus, vdd), "", *hc_control(stimulus, vdd)]) + "\n"


def read_hc_tries(stdout, vdd):
    """(tap3's source delay, its rise after tap0's at the pins, and at the line nodes, HC's reading) of each try."""
    tries = []
    for line in stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] != "@hc":
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise PdBenchError(f"a measure failed in '{line.strip()}'") from None
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise PdBenchError(f"expected six finite values in '{line.strip()}'")
        _, delay, pin, node, history, test = values
        if history >= vdd / 2:
            raise PdBenchError(f"HC read 1 on the early history pulses at delay {delay * 1e12:.1f} ps")
        tries.append((delay, pin, node, test))
    if not tries:
        raise PdBenchError("no HC tries in the log")
    return tries


@dataclass(frozen=True)
class HcThreshold:
    """Tap3's rise after tap0's at which HC turns to 1, at the line nodes and at the pins."""

    period: float
    node: float
    pin: float

    @property
    def line(self):
        """The loop's tap0-to-tap8 delay at the threshold: 8/3 of the node delay, plus the buffers' skew."""
        return 8 / 3 * self.node + (self.pin - self.node)

    @property
    def shift(self):
        return self.line - 4 / 3 * self.period


def hc_threshold(stdout, vdd, period):
    """The threshold from the bisection of the source delay, moved to the nodes and pins by the mean delay
    of the tries near it.

    At T/50 a single edge time is off by up to 1 ps, so the bisection runs on the exact source delay.
    """
    tries = read_hc_tries(stdout, vdd)
    try:
        point = pdchar.decision_point([pdchar.Try(delay, delay, delay, q) for delay, _, _, q in tries], vdd,
                                      HC_RESOLUTION)
        node, pin = (pdchar.pin_point([pdchar.Try(delay, found[index], delay, q) for delay, *found, q in tries],
                                      point, HC_WINDOW, HC_SPREAD) for index in (1, 0))
    except DetectorBenchError as exc:
        raise PdBenchError(f"HC at {1e-6 / period:.0f} MHz: {exc}") from None
    return HcThreshold(period, node, pin)


def hc_figures(thresholds, reach):
    """Printed figures in seconds: each threshold as a line, its shift from 4T/3, and, where the corner's
    reach (frequency to seconds) is known, the false-lock check's margin and the threshold's room in it."""
    figures = {}
    for frequency, found in sorted(thresholds.items()):
        label = f"{frequency / 1e6:.0f}"
        figures[f"hc_threshold_{label}_ps"] = found.line
        figures[f"hc_shift_{label}_ps"] = found.shift
        if frequency in reach:
            figures[f"hc_margin_{label}_ps"] = 4 / 3 * found.period - reach[frequency]
            figures[f"hc_room_{label}_ps"] = found.line - reach[frequency]
    return figures


def measure_hc(header, netlist, folder, vdd, frequencies=HC_FREQUENCIES):
    """{frequency: HcThreshold}, one ngspice run a frequency."""
    found = {}
    for frequency in frequencies:
        period = 1 / frequency
        text = hc_deck(os.path.abspath(header), os.path.abspath(netlist), vdd, period)
        stdout, _ = pdchar.run_deck(text, folder, f"hc_{frequency / 1e6:.0f}")
        found[frequency] = hc_threshold(stdout, vdd, period)
    return found


# run

def environment():
    env = signoff_env.read(PdBenchError, extra=("SIGNOFF_PROCESS", "SIGNOFF_CORNER"), cells=CELLS)
    if env["process"] not in LIBERTY:
        raise PdBenchError(f"no Liberty corner for process {env['process']!r}")
    return env["header"], env["netlist"], env["dir"], env["vdd"], env["process"]


def main():
    try:
        header, netlist, folder, vdd, process = environment()
        period = 1 / FREQUENCY
        # MON first, so that a mismatch seed draws its chain as the monitor bench does
        detectors = pdchar.measure(header, netlist, folder / "offsets", vdd, period, names=("mon", "pd"),
                                   steps=pdchar.FINE_STEPS, coarse=pdchar.COARSE_STEPS)
        offsets_cpu = _cpu()
        result = settling(header, netlist, folder / "settle", vdd, process, period)
        settle_cpu = _cpu() - offsets_cpu
        thresholds = measure_hc(header, netlist, folder / "hc", vdd)
    except (PdBenchError, DetectorBenchError, WaveError) as exc:
        print(f"pd bench failed: {exc}", file=sys.stderr)
        return 1
    pd, mon = detectors["pd"], detectors["mon"]
    print(f"# pd bench at {os.environ['SIGNOFF_CORNER']}, {os.environ.get('SIGNOFF_TEMP', '?')} C, "
          f"seed {os.environ.get('SIGNOFF_SEED', 'none')}, {FREQUENCY / 1e6:g} MHz, {signoff_env.source(netlist)} netlist {netlist}")
    print("# offsets against the line at the tap buffers' inputs, tap0's on ref_buf's branch; offset_pin_ps at "
          "the detector's pins, which the model takes")
    figures = {
        "offset_ps": pd.offset,
        "offset_mon_ps": mon.offset,
        "offset_pin_ps": pd.pin_offset,
        "offset_mon_pin_ps": mon.pin_offset,
        "offset_pin_ref_path_ps": result.pin_offset,
        "tap_skew_ps": pd.pin_offset - pd.offset,
        "hysteresis_ps": pd.hysteresis,
        "clk_to_q_ps": pd.clock_to_q,
        "settle_margin_ps": result.margin,
        "settle_margin_rise_ps": result.margin_of(result.after_low),
        "settle_margin_fall_ps": result.margin_of(result.after_high),
        "settle_rise_ps": result.after_low.settle,
        "settle_fall_ps": result.after_high.settle,
        "sample_delay_ps": result.sample_delay,
        "setup_rise_ps": result.after_low.setup,
        "setup_fall_ps": result.after_high.setup,
    }
    reach = LOOP_REACH_PS.get(os.environ["SIGNOFF_CORNER"], {})
    figures.update(hc_figures(thresholds, {frequency: value * 1e-12 for frequency, value in reach.items()}))
    for decision in (result.after_low, result.after_high):
        if not decision.settled:
            print(f"# q {'rising' if decision.rising else 'falling'} was not within {SETTLE_BAND:.0%} of its rail "
                  "at the next tap0 rise; its margin is a bound")
    if reach:
        print("# HC's threshold as the loop's tap0-to-tap8 line; margin is 4T/3 less the longest line the loop "
              "reaches below it (fit of the CI run of 5b0afea), and room the threshold less that line")
    else:
        print("# HC's threshold as the loop's tap0-to-tap8 line; no loop reach is recorded for this corner")
    for name, value in figures.items():
        print(f"{name} = {value * 1e12:.3f}")
    print(f"offsets_cpu_s = {offsets_cpu:.1f}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"cpu_s = {_cpu():.1f}")
    return 0


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
