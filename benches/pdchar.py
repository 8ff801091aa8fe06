"""Decision offsets and clock-to-q of the pd_msff detectors at the corner of a header."""

import math
import os
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linechar  # noqa: E402

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

SOURCE_EDGE = 50e-12
SOURCE_RESISTANCE = 100
# converter load on a tap and a logic input pin, as the loop deck has them
TAP_LOAD = "13.1f"
LOGIC_PIN_LOAD = "7.3f"
LINE_WIRE = "2f"

# A run is four cycles: a 0, the test after it, a 1, the test after it. The 0 and the 1 come NEAR_LEAD
# from the test lead, so once the bisection closes in they sit either side of the decision point, as
# they do in a dithering loop.
NEAR_LEAD = 20e-12
CYCLES = 4
TEST_CYCLES = {0: 1, 1: 3}
# The kit buffers that stand for the line elements differ by up to 10 ps in a mismatch sample, so the
# bracket of the source lead is wider than the offsets themselves.
BRACKET = 60e-12
# The clock's source reaches tap0 through ref_buf, 23 to 49 ps later than the data's through its kit
# buffer (the three corners, no mismatch), so the bracket is centred on this source lead.
REF_PATH_LEAD = 35e-12
STEPS = 11
RESOLUTION = 0.1e-12
# The offsets first close the bracket to under 1 ps without the fine step, then widen it by COARSE_MARGIN
# (below, above) and finish with fine runs only. Through ref_buf's fast edge the coarse runs decide 0.3 to
# 3.3 ps early (the three corners, no mismatch), so the bracket widens most upwards.
COARSE_STEPS = 7
COARSE_MARGIN = (1.5e-12, 6e-12)
FINE_STEPS = 7

# the pin skew is taken from the tries this close to the decision point
SKEW_WINDOW = 2e-12
SKEW_SPREAD = 0.5e-12

# coarse step between the edges and a breakpoint every FINE_STEP around each test edge
MAX_STEP_FRACTION = 1 / 50
FINE_STEP = 4e-12
FINE_BEFORE = 60e-12
FINE_AFTER = 400e-12

# clock-to-q comes from a run with the data NEAR_LEAD from the decision points: 0, 0, 1, 0
RISE_CYCLE = 2
FALL_CYCLE = 3

DETECTORS = ("pd", "mon")


class DetectorBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stimulus:
    """Source edges of one run; edge(k) is the 50% point of the clock source's rising edge in cycle k."""

    period: float
    cycles: int = CYCLES

    def edge(self, cycle):
        return self.period / 2 + cycle * self.period

    def stop(self):
        return self.edge(self.cycles) + self.period / 8

    def points(self, leads, vdd):
        """Flat PWL list (t0, v0, t1, v1, ...) of T/2 wide pulses, each rising at edge(k) - leads[k]."""
        if len(leads) != self.cycles:
            raise DetectorBenchError(f"{len(leads)} leads given for {self.cycles} cycles")
        values = [0.0, 0.0]
        for cycle, lead in enumerate(leads):
            middle = self.edge(cycle) - lead
            for start, level in ((middle - SOURCE_EDGE / 2, 0.0), (middle + SOURCE_EDGE / 2, vdd),
                                 (middle + self.period / 2 - SOURCE_EDGE / 2, vdd),
                                 (middle + self.period / 2 + SOURCE_EDGE / 2, 0.0)):
                values += [start, level]
        times = values[0::2]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise DetectorBenchError("source edges overlap; the leads are too far apart for the period")
        return values

    def cycle_slots(self, cycle):
        """Indexes in points() of the four times of a cycle's pulse."""
        first = 2 + 8 * cycle
        return [first, first + 2, first + 4, first + 6]

    def fine_points(self, cycles, after=FINE_AFTER, step=None):
        """Flat PWL list of a silent source with a corner every step around the given cycles' edges."""
        step = step or FINE_STEP
        values = [0.0, 0.0]
        for cycle in sorted(cycles):
            start = self.edge(cycle) - FINE_BEFORE
            count = int(round((FINE_BEFORE + after) / step))
            for index in range(count + 1):
                values += [start + index * step, 1e-6 * (index % 2)]
        return values


def pwl(values):
    return "pwl(" + " ".join(f"{value:.12g}" for value in values) + ")"


# circuit

# bias_gen's master pair, which every dly_elem in these decks takes between its band bits and vdd
BIAS_NETS = ("vbn", "vbp")
# the replica's pair, which drives no element here
SPARE_BIAS_NETS = ("vbn_r", "vbp_r")


def element_load(node, name, wire=True):
    """The next element on a line node, at band 0 code 0 with the deck's biases, and the node's wire.

    dly_line puts no wire on its input, so a line input takes wire=False.
    """
    lines = [f"xel_{name} {node} el_{name} {' '.join(['0'] * 8)} {' '.join(BIAS_NETS)} vdd 0 dly_elem",
             f"cwo_{name} el_{name} 0 {LINE_WIRE}"]
    return lines + ([f"cw_{name} {node} 0 {LINE_WIRE}"] if wire else [])


def bias_lines():
    """One bias_gen for every element in the deck."""
    return ["* starving biases", f"xbias {' '.join(BIAS_NETS + SPARE_BIAS_NETS)} vdd 0 bias_gen"]


def tap(name, source, pin):
    """A data tap: source resistance, a kit buffer for the element that drives the line node, and tap_buf."""
    return [
        f"r{name} {source} {name}_in {SOURCE_RESISTANCE}",
        f"x{name}_drive {name}_line {name}_in vdrv 0 sg13g2_buf_4",
        *element_load(f"{name}_line", name),
        f"x{name}_tap {name}_line {pin} vdd 0 tap_buf",
    ]


# ref_buf's line branches, as dabtap_top connects them: m_in clocks the master's detectors and r_in MON
BRANCHES = {"pd": "m_in", "mon": "r_in"}
# A branch whose line is not in the deck carries element 1 and tap_buf 0 as a capacitance, as ref_buf is
# sized for, and the divider and loss-detector clocks carry their pins.
BRANCH_LOAD = "36f"
DIVIDER_LOAD = "6f"
REFLOSS_LOAD = "7f"


def reference_lines(nodes):
    """The clock source through 100 ohm into ref_buf; nodes maps a branch (m_in, r_in) to its net here."""
    unknown = set(nodes) - set(BRANCHES.values())
    if unknown:
        raise DetectorBenchError(f"ref_buf has no line branch {', '.join(sorted(unknown))}")
    ports = [nodes.get(branch, f"{branch}_spare") for branch in ("m_in", "r_in")]
    lines = ["* reference through 100 ohm into ref_buf", f"rref cksrc ref_in {SOURCE_RESISTANCE}",
             f"xrefbuf ref_in {' '.join(ports)} div_ck rl_ck vdd 0 ref_buf",
             f"cdiv div_ck 0 {DIVIDER_LOAD}", f"crl rl_ck 0 {REFLOSS_LOAD}"]
    return lines + [f"c{branch}_spare {branch}_spare 0 {BRANCH_LOAD}" for branch in ("m_in", "r_in")
                    if branch not in nodes]


def clock_tap(name, pin):
    """Tap0 on a line's input, which ref_buf's branch drives: element 1 and tap_buf, and no wire."""
    return [*element_load(f"{name}_line", name, wire=False), f"x{name}_tap {name}_line {pin} vdd 0 tap_buf"]


PIN_PORTS = ("ck1", "ck2", "d", "win")


def pin_set(name, node, present):
    """The pin_dummy that completes a tap's pin set; the ports of the pins present go to ground."""
    unknown = set(present) - set(PIN_PORTS)
    if unknown:
        raise DetectorBenchError(f"no pin_dummy port {', '.join(sorted(unknown))}")
    ports = ["0" if port in present else node for port in PIN_PORTS]
    return f"xpins_{name} {' '.join(ports)} vdd 0 pin_dummy"


def detector(name, hc):
    """A detector whose taps carry the pin sets of dabtap_top.

    rep_retime is not in these decks, so the window port of every pin_dummy stands for it.
    """
    clock, data = f"ck_{name}", f"d_{name}"
    lines = [f"x{name} {data} {clock} q_{name} vdd 0 pd_msff", f"cpin_{name} q_{name} 0 {LOGIC_PIN_LOAD}"]
    if hc:
        # In lock tap3 falls T/8 before tap0 rises, so HC's d is tied low.
        lines += [f"x{name}_hc 0 {clock} hc_{name} vdd 0 pd_msff", f"cpin_hc_{name} hc_{name} 0 {LOGIC_PIN_LOAD}"]
    return lines + [
        pin_set(clock, clock, {"ck1", "ck2"} if hc else {"ck1"}),
        pin_set(data, data, {"d"}),
        f"cconv_{clock} {clock} 0 {TAP_LOAD}",
        f"cconv_{data} {data} 0 {TAP_LOAD}",
    ]


def source_lines(stimulus, vdd):
    """The clock source and the silent source that bounds the step around the test edges."""
    return [
        "* clock source, 50 ps edges",
        f"vck cksrc 0 {pwl(stimulus.points([0.0] * stimulus.cycles, vdd))}",
        "",
        "* step bound around the test edges",
        f"vfine fine 0 {pwl(stimulus.fine_points(TEST_CYCLES.values()))}",
        "rfine fine 0 1meg",
    ]


def data_source(name, stimulus, vdd):
    """The data source; every run sets its edges again."""
    return f"vd_{name} dsrc_{name} 0 {pwl(stimulus.points([0.0] * stimulus.cycles, vdd))}"


def circuit_lines(stimulus, vdd, names):
    """Two taps and a detector for each name, clocks from one source through ref_buf, data from its own.

    Tap0's buffer hangs on ref_buf's branch, as in dabtap_top, and not behind a kit buffer like the data
    tap. From ref_buf's sharper edge tap_buf is 4 to 10 ps faster, and the offsets against the line have to
    carry that skew as the IP does. At the pins the drive moves the offsets by 0.05 ps or less.
    """
    unknown = set(names) - set(BRANCHES)
    if unknown:
        raise DetectorBenchError(f"no ref_buf branch for {', '.join(sorted(unknown))}")
    lines = [
        "* supplies: the IP, and apart the drivers that stand for the line elements",
        f"vdd vdd 0 {vdd}",
        f"vdrv vdrv 0 {vdd}",
        "",
        *source_lines(stimulus, vdd),
        "",
        *bias_lines(),
        "",
        *reference_lines({BRANCHES[name]: f"ck{name}_line" for name in names}),
    ]
    for name in names:
        lines += [
            "",
            f"* {name}: tap0 on ck, tap8 on d",
            *clock_tap(f"ck{name}", f"ck_{name}"),
            data_source(name, stimulus, vdd),
            *tap(f"d{name}", f"dsrc_{name}", f"d_{name}"),
            *detector(name, hc=name == "pd"),
        ]
    return lines


# control
# Node names: data source vd_NAME, line nodes ckNAME_line and dNAME_line, pins ck_NAME and d_NAME, output
# q_NAME. For each detector and history (KEY is NAME_0 or NAME_1) the control keeps the bracket lo_KEY and
# hi_KEY of the source lead, and lead_KEY, the test lead of the run.

def vector_lines(stimulus, vdd, vector):
    base = stimulus.points([0.0] * stimulus.cycles, vdd)
    return [f"let {vector} = vector({len(base)})"] + [f"let {vector}[{index}] = {value:.12g}"
                                                    for index, value in enumerate(base)]


def alter_lines(stimulus, vdd, name, leads, vector):
    """Move the data source's pulses to the cycle leads given as control expressions."""
    base = stimulus.points([0.0] * stimulus.cycles, vdd)
    lines = []
    for cycle, lead in enumerate(leads):
        lines += [f"let {vector}[{index}] = {base[index]:.12g} - ({lead})" for index in stimulus.cycle_slots(cycle)]
    return lines + [f"alter @vd_{name}[pwl] = {vector}"]


def plan_leads(name, near=NEAR_LEAD):
    low, high = f"lead_{name}_0", f"lead_{name}_1"
    return [f"{low} - {near:.6g}", low, f"{high} + {near:.6g}", high]


def tran_line(stimulus):
    max_step = MAX_STEP_FRACTION * stimulus.period
    return f"tran {max_step / 4:.4g} {stimulus.stop():.12g} 0 {max_step:.4g}"


def run_lines(stimulus, vdd, names, choice, before=(), tag="@try"):
    """One bisection run with each test lead set to `choice`, a control expression of {key}.

    Echoes, for each detector and history, the source lead, the leads at the pins and at the line nodes
    (clock minus data), and q just before the next clock edge. A coarse run echoes them as @probe, which
    read_tries passes over.
    """
    half = vdd / 2
    lines = list(before)
    for name in names:
        lines += [f"let lead_{name}_{history} = {choice.format(key=f'{name}_{history}')}" for history in TEST_CYCLES]
        lines += alter_lines(stimulus, vdd, name, plan_leads(name), f"w_{name}")
    lines.append(tran_line(stimulus))
    for name in names:
        for history, cycle in TEST_CYCLES.items():
            key = f"{name}_{history}"
            window = stimulus.edge(cycle) - stimulus.period / 4
            for label, node in (("cp", f"ck_{name}"), ("dp", f"d_{name}"),
                                ("cn", f"ck{name}_line"), ("dn", f"d{name}_line")):
                lines.append(f"meas tran {label}_{key} when v({node})={half:.6g} rise=1 td={window:.12g}")
            lines += [
                f"meas tran q_{key} find v(q_{name}) at={stimulus.edge(cycle + 1):.12g}",
                f"let pin_{key} = cp_{key} - dp_{key}",
                f"let node_{key} = cn_{key} - dn_{key}",
                f"echo {tag} {name} {history} $&step $&lead_{key} $&pin_{key} $&node_{key} $&q_{key}",
            ]
    return lines


def clock_to_q_lines(stimulus, vdd, names, before=()):
    """A run with the data NEAR_LEAD from each decision point, reading 0, 0, 1, 0, and clock-to-q of its edges."""
    half = vdd / 2
    lines = list(before)
    for name in names:
        low, high = (f"(lo_{name}_{history} + hi_{name}_{history}) / 2" for history in TEST_CYCLES)
        near = f"{NEAR_LEAD:.6g}"
        leads = [f"{low} - {near}", f"{low} - {near}", f"{high} + {near}", f"{high} - {near}"]
        lines += alter_lines(stimulus, vdd, name, leads, f"w_{name}")
    lines.append(tran_line(stimulus))
    for name in names:
        for cycle, edge in ((RISE_CYCLE, "rise"), (FALL_CYCLE, "fall")):
            window = stimulus.edge(cycle) - stimulus.period / 4
            lines += [f"meas tran ck{cycle}_{name} when v(ck_{name})={half:.6g} rise=1 td={window:.12g}",
                      f"meas tran q{cycle}_{name} when v(q_{name})={half:.6g} {edge}=1 td={window:.12g}",
                      f"let c{cycle}_{name} = q{cycle}_{name} - ck{cycle}_{name}"]
        lines.append(f"echo @clk {name} $&c{RISE_CYCLE}_{name} $&c{FALL_CYCLE}_{name}")
    return lines


def bisection_loop(stimulus, vdd, names, last_step, before=(), tag="@try"):
    lines = [f"while step <= {last_step}"]
    lines += ["  " + line for line in run_lines(stimulus, vdd, names, "(lo_{key} + hi_{key}) / 2", before, tag)]
    for name in names:
        for history in TEST_CYCLES:
            key = f"{name}_{history}"
            lines += [f"  if q_{key} > half", f"    let hi_{key} = lead_{key}", "  else",
                      f"    let lo_{key} = lead_{key}", "  end"]
    return lines + ["  destroy all", "  let step = step + 1", "end"]


def control_lines(stimulus, vdd, names, steps, bracket=BRACKET, before=(), coarse=0, margin=COARSE_MARGIN,
                  centre=0.0):
    """Bisection of each detector's data lead from centre +-bracket, after a 0 and after a 1, then clock-to-q.

    The first run is at the lower end of the bracket. The upper end is never run: a point outside the
    bracket leaves every try on one side, which decision_point refuses. The session stays inside
    .control, so a bench can add runs at the leads found. The lines in `before` open every run.

    With coarse > 0 the first run and `coarse` bisection steps are run with vfine's corners moved past
    the stop, the bracket is then widened by `margin` (below, above), and `steps` fine runs follow.
    """
    lines = [".control", "set noaskquit", f"let half = {vdd / 2:.6g}", "let step = 0"]
    for name in names:
        lines += vector_lines(stimulus, vdd, f"w_{name}")
        for history in TEST_CYCLES:
            lines += [f"let lo_{name}_{history} = {centre - bracket:.6g}",
                      f"let hi_{name}_{history} = {centre + bracket:.6g}"]
    tag = "@try"
    if coarse:
        tag = "@probe"
        lines += ["let fine_on = @vfine[pwl]", "let fine_off = fine_on + 1", "alter @vfine[pwl] = fine_off"]

    lines += run_lines(stimulus, vdd, names, "lo_{key}", before, tag) + ["destroy all", "let step = step + 1"]
    if coarse:
        lines += bisection_loop(stimulus, vdd, names, coarse, before, tag)
        for name in names:
            for history in TEST_CYCLES:
                key = f"{name}_{history}"
                lines += [f"let lo_{key} = lo_{key} - {margin[0]:.6g}",
                          f"let hi_{key} = hi_{key} + {margin[1]:.6g}"]
        lines.append("alter @vfine[pwl] = fine_on")
    lines += bisection_loop(stimulus, vdd, names, coarse + steps, before)

    return lines + clock_to_q_lines(stimulus, vdd, names, before) + ["destroy all"]


def includes(header, netlist):
    """Header, netlist and the kit's cells, unless the header brings them already."""
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    with open(header) as handle:
        if os.path.basename(STDCELLS) not in handle.read():
            lines.append(f'.include "{STDCELLS}"')
    return lines


def bisection_deck(title, preamble, circuit, stimulus, vdd, names, steps=STEPS, bracket=BRACKET, after=(),
                   before=(), coarse=0, margin=COARSE_MARGIN, centre=0.0):
    """Deck text: title, includes and options, the circuit, the bisection and any runs after it."""
    lines = [title, *preamble, "", *circuit, "",
             *control_lines(stimulus, vdd, names, steps, bracket, before, coarse, margin, centre),
             *after, "echo @done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, vdd, period, names=DETECTORS, steps=STEPS, coarse=0, margin=COARSE_MARGIN):
    stimulus = Stimulus(period)
    preamble = [*includes(header, netlist), ".option method=trap"]
    return bisection_deck("* pd_msff decision offsets", preamble, circuit_lines(stimulus, vdd, names), stimulus,
                          vdd, names, steps, coarse=coarse, margin=margin, centre=REF_PATH_LEAD)


# running and reading

# Gmin and source stepping report "failed" on the way to an operating point, so only these lines count.
FAILED = re.compile(r"(?im)^\s*(meas(ure)?\s.*\bfailed!|error\b.*|.*\berror:.*|.*timestep too small.*|"
                    r".*simulation\(s\) aborted.*|.*no such command.*)$")


def run_deck(text, workdir, name):
    workdir = os.path.abspath(workdir)
    return linechar.run_deck(text, workdir, name, DetectorBenchError, FAILED, cwd=workdir)


def _numbers(fields, count, line):
    if len(fields) != count:
        raise DetectorBenchError(f"expected {count} values in '{line.strip()}'")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise DetectorBenchError(f"a measure failed in '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise DetectorBenchError(f"a value is not finite in '{line.strip()}'")
    return values


@dataclass(frozen=True)
class Try:
    source: float
    pin: float
    node: float
    q: float


def read_tries(stdout, names, clock=True):
    """{(name, history): [Try]} and {name: (rise, fall clock-to-q)} from an ngspice log."""
    tries = {(name, history): [] for name in names for history in TEST_CYCLES}
    clock_to_q = {}
    for line in stdout.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "@try":
            key = (fields[1], int(fields[2])) if len(fields) > 2 and fields[2] in ("0", "1") else None
            if key not in tries:
                raise DetectorBenchError(f"unknown detector or history in '{line.strip()}'")
            tries[key].append(Try(*_numbers(fields[3:], 5, line)[1:]))
        elif fields[0] == "@clk":
            if len(fields) < 2 or fields[1] not in names:
                raise DetectorBenchError(f"unknown detector in '{line.strip()}'")
            if fields[1] in clock_to_q:
                raise DetectorBenchError(f"clock-to-q of {fields[1]} given twice")
            clock_to_q[fields[1]] = tuple(_numbers(fields[2:], 2, line))
    for (name, history), found in tries.items():
        if not found:
            raise DetectorBenchError(f"no tries for {name} after a {history}")
    for name in names:
        if clock and name not in clock_to_q:
            raise DetectorBenchError(f"no clock-to-q for {name}")
    return tries, clock_to_q


def decision_point(tries, vdd, resolution=RESOLUTION):
    """Lead at the line nodes where the decision turns from 0 to 1.

    It lies between the largest lead read as 0 and the smallest read as 1. The decisions must be monotonic
    in the lead, and those two tries must lie within resolution of each other.
    """
    if not vdd > 0:
        raise DetectorBenchError(f"vdd must be positive, got {vdd!r}")
    zeros = [found.node for found in tries if found.q < vdd / 2]
    ones = [found.node for found in tries if found.q >= vdd / 2]
    if not zeros or not ones:
        raise DetectorBenchError(f"the bracket did not give both decisions: {len(zeros)} tries read 0 "
                                 f"and {len(ones)} read 1")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise DetectorBenchError(f"decisions are not monotonic in the lead: 0 at {low * 1e12:.4f} ps "
                                 f"but 1 at {high * 1e12:.4f} ps")
    if high - low > resolution:
        raise DetectorBenchError(f"the bisection ended {(high - low) * 1e12:.4f} ps wide, more than "
                                 f"{resolution * 1e12:.4f} ps")
    return (low + high) / 2


def pin_point(tries, node_point, window=SKEW_WINDOW, spread=SKEW_SPREAD):
    """The decision point moved to the pins by the mean skew (pin lead minus node lead) of the tries near it.

    A single pin lead can be off by tens of fs, so the skew is averaged. Far from the point the skew
    changes because the arbiter has already decided when the late input arrives, so those tries are left out.
    """
    skews = [found.pin - found.node for found in tries if abs(found.node - node_point) <= window]
    if not skews:
        raise DetectorBenchError(f"no tries within {window * 1e12:.1f} ps of the decision point")
    moved = max(skews) - min(skews)
    if moved > spread:
        raise DetectorBenchError(f"the skew from the line nodes to the pins moved by {moved * 1e12:.3f} ps over "
                                 f"the tries, more than {spread * 1e12:.3f} ps")
    return node_point + sum(skews) / len(skews)


@dataclass(frozen=True)
class DetectorResult:
    """Decision points after a 0 and after a 1 at the line nodes and at the pins, and clock-to-q."""

    node_after_low: float
    node_after_high: float
    pin_after_low: float
    pin_after_high: float
    clock_to_q_rise: float
    clock_to_q_fall: float

    # The loop dithers, so it sees each history about half the time.
    @property
    def offset(self):
        return (self.node_after_low + self.node_after_high) / 2

    @property
    def pin_offset(self):
        return (self.pin_after_low + self.pin_after_high) / 2

    @property
    def hysteresis(self):
        return self.node_after_high - self.node_after_low

    @property
    def clock_to_q(self):
        return max(self.clock_to_q_rise, self.clock_to_q_fall)


def check_inputs(header, netlist, vdd, period):
    if not (isinstance(period, (int, float)) and 1 / 700e6 < period < 1 / 300e6):
        raise DetectorBenchError(f"period {period!r} s is outside the 300 to 700 MHz range of this bench")
    if not (isinstance(vdd, (int, float)) and 0.5 < vdd < 2.0):
        raise DetectorBenchError(f"vdd out of range: {vdd!r}")
    for path in (header, netlist, STDCELLS):
        if not os.path.isfile(path):
            raise DetectorBenchError(f"missing file {path}")


def results_from(stdout, log, names, vdd, period):
    tries, clock_to_q = read_tries(stdout, names)
    results = {}
    for name in names:
        try:
            nodes = [decision_point(tries[(name, history)], vdd) for history in TEST_CYCLES]
            pins = [pin_point(tries[(name, history)], point) for history, point in zip(TEST_CYCLES, nodes)]
        except DetectorBenchError as exc:
            raise DetectorBenchError(f"{name}: {exc} (log {log})") from None
        rise, fall = clock_to_q[name]
        if not (0 < rise < period / 2 and 0 < fall < period / 2):
            raise DetectorBenchError(f"{name}: clock-to-q of {rise * 1e12:.1f} and {fall * 1e12:.1f} ps "
                                     f"is not inside half a period (log {log})")
        results[name] = DetectorResult(*nodes, *pins, rise, fall)
    return results


def run_bisection(text, workdir, name, names, vdd, period):
    """Run a bisection deck; (stdout, log, {detector: DetectorResult})."""
    try:
        stdout, log = run_deck(text, workdir, name)
    except DetectorBenchError as exc:
        # A decision point outside the bracket also spoils the clock-to-q run, and is the clearer cause.
        output = getattr(exc, "output", None)
        if output:
            try:
                tries, _ = read_tries(output, names, clock=False)
                for key in tries:
                    decision_point(tries[key], vdd)
            except DetectorBenchError as cause:
                raise DetectorBenchError(f"{cause}; {exc}") from None
        raise
    return stdout, log, results_from(stdout, log, names, vdd, period)


def measure(header, netlist, workdir, vdd, period, names=DETECTORS, steps=STEPS, name="offsets", coarse=0,
            margin=COARSE_MARGIN):
    """{detector: DetectorResult} from one ngspice run of the offset deck."""
    check_inputs(header, netlist, vdd, period)
    text = deck_text(os.path.abspath(header), os.path.abspath(netlist), vdd, period, names, steps, coarse, margin)
    return run_bisection(text, workdir, name, names, vdd, period)[2]


def detector_offsets(header, netlist, workdir, vdd, period):
    """Decision offsets of PD and MON and PD's clock-to-q, in seconds, at the corner that the header sets.

    An offset is the lead of the data edge over the clock edge at which the decision is 50/50, positive
    when the data must come earlier to read 1. It is taken at the tap buffers' inputs, ref_buf's branch
    for tap0, so it holds the skew between tap0's and tap8's buffers too, and adds to a line delay from
    the line's input to its tap8 node. The offsets at the pins (off_pd_pin_s, off_mon_pin_s) go with a
    delay measured between the taps themselves.
    """
    results = measure(header, netlist, workdir, vdd, period, steps=FINE_STEPS, coarse=COARSE_STEPS)
    return {"off_pd_s": results["pd"].offset, "off_mon_s": results["mon"].offset,
            "off_pd_pin_s": results["pd"].pin_offset, "off_mon_pin_s": results["mon"].pin_offset,
            "clk_to_q_s": results["pd"].clock_to_q}
