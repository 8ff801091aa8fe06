"""The replica dly_line at the 400 MHz codes, driven through ref_buf and loaded as in dabtap_top."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model.loop import band_reach, encode_replica_word  # noqa: E402
import signoff_env  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

LINE = ROOT / "circuits" / "dly_line.spice"
BIAS = ROOT / "circuits" / "bias_gen.spice"
ELEMENT = ROOT / "circuits" / "dly_elem.spice"

PERIOD = 2.5e-9
EDGE = 50e-12
SOURCE_OHMS = 100
# converter load on a replica tap: two kit flip-flop D pins and 10 fF of wire
TAP_LOAD = "13.1f"
# a logic input pin (kit buffer A, Liberty) and 5 fF of wire
LOGIC_PIN_LOAD = "7.3f"
R_MAX = 504
# ref_buf's divider and loss-detector branches are sized for these loads (pin and wire)
DIVIDER_PIN = "6f"
REFLOSS_PIN = "7f"
# a tap-to-tap spacing must lie within this share of T/8 of the mean, else an edge is missing or swapped
SPACING_SANITY = 0.5
# words measured inside a band before the search settles for the nearest one seen
SEARCH_POINTS = 8
# a word whose delay lies this many local steps from the period needs no neighbour measured
NEAR_STEPS = 0.25
# the line at the chosen codes must be this close to the period
LINE_TOLERANCE = 0.1
# A band below the seed's whose top the seed's reading puts this far under the period is not read
# (about twice the sigma of the replica's whole delay over mismatch samples at ss)
BELOW_MARGIN = 100e-12

# a rising edge that has not reached tap8 this long after tap0 is lost in the line
LONGEST = 2 * PERIOD
# an edge still short of tap8 this long after tap0 marks a long line
LONG_WAIT = 1.2 * PERIOD
# a long line is passed over when the taps its edge reached put it this far above T
LONG_MARGIN = 1.1
# the transient is read this often while an edge is awaited
ADVANCE = PERIOD / 4
TAPS = [f"rt{tap}" for tap in range(9)]
# a code change larger than this many words (one coarse step of every element) lets an edge pass unmeasured
BIG_JUMP = 8

FAILED = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$")


class ReplicaError(RuntimeError):
    pass


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


# environment

def environment():
    env = signoff_env.read(ReplicaError, files=(LINE,))
    return env["header"], env["netlist"], env["dir"], env["vdd"]


def has_mismatch(header):
    """True when the corner's header loads the kit's mismatch libraries (a sample of a samples row)."""
    text = Path(header).read_text()
    libraries = re.findall(r"(?im)^\s*\.lib\s+\S+\s+(\S+)", text)
    if not libraries:
        raise ReplicaError(f"{header} loads no model library")
    return any(name.lower().endswith("_mismatch") for name in libraries)


def describe(header, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    temperature = os.environ.get("SIGNOFF_TEMP", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    sample = f"mismatch seed {seed}" if has_mismatch(header) else "no mismatch"
    return (f"corner {corner}, temperature {temperature} C, {sample}, {signoff_env.source(netlist)}\n"
            f"header {header}\nnetlist {netlist}\n")


# deck parts

def subckt_ports(path, name):
    """Port names of one .subckt in a netlist file, continuation lines included."""
    text = Path(path).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not found:
        raise ReplicaError(f"{path} holds no .subckt {name}")
    return found.group(1).replace("\n+", " ").split()


def bias_nets():
    """bias_gen's outputs in port order: the master's pair, then the replica's."""
    ports = subckt_ports(BIAS, "bias_gen")
    if ports[-2:] != ["vdd", "vss"] or len(ports) != 6:
        raise ReplicaError(f"bias_gen ports {ports} are not two pairs followed by vdd vss")
    for path, name in ((ELEMENT, "dly_elem"), (LINE, "dly_line")):
        if subckt_ports(path, name)[-4:] != ["vbn", "vbp", "vdd", "vss"]:
            raise ReplicaError(f"{name} does not end with vbn vbp vdd vss")
    return " ".join(ports[:-2])


def line_bias(line):
    """The bias pair of one line, 'master' or 'replica', as the deck's nets."""
    nets = bias_nets().split()
    pairs = {"master": nets[:2], "replica": nets[2:]}
    if line not in pairs:
        raise ReplicaError(f"no line named {line!r}")
    return " ".join(pairs[line])


def code_levels(band, r):
    """{net: 0 or 1} for the replica's code nets q0..q47 and qb0..qb15 at band and word r."""
    if not (isinstance(band, int) and 0 <= band <= 3):
        raise ReplicaError(f"band {band!r} is outside 0..3")
    if not (isinstance(r, int) and 0 <= r <= R_MAX):
        raise ReplicaError(f"replica word {r!r} is outside 0..{R_MAX}")
    codes, bands = encode_replica_word(r, band)
    levels = {}
    for element, (code, element_band) in enumerate(zip(codes, bands)):
        for bit in range(6):
            levels[f"q{6 * element + bit}"] = code >> bit & 1
        for bit in range(2):
            levels[f"qb{2 * element + bit}"] = element_band >> bit & 1
    return levels


def master_levels(band, r):
    """The master line's code and band bits: the coarse part of r, where the master dithers."""
    code = min(r // 8, 63)
    return {**{f"mc{bit}": code >> bit & 1 for bit in range(6)}, **{f"mb{bit}": band >> bit & 1 for bit in range(2)}}


def pin_sets(ground, retime):
    """pin_dummy on every replica tap, as in dabtap_top.

    The monitor's clock sits on tap0 and its data pin on tap8. With retime, rep_retime is in the deck
    and loads every tap itself (tap0 through its own dummy), so the window ports go to ground; without
    it, the pin_dummy window port stands in for it.
    """
    lines = []
    for tap in range(9):
        node = f"rt{tap}"
        present = {0: ["ck1"], 8: ["d"]}.get(tap, [])
        if retime:
            present = present + ["win"]
        ports = [ground if port in present else node for port in ("ck1", "ck2", "d", "win")]
        lines.append(f"xpinr{tap} {' '.join(ports)} vdd {ground} pin_dummy")
    return lines


def reference_lines(vdd, period=PERIOD):
    # The source starts high, so the first edge into the line is a falling one and the rising edges that
    # are measured find the bank's bottom plates where they sit in running operation.
    low = period / 2 - EDGE
    return [
        "* reference through 100 ohm with 50 ps edges, high at the start",
        f"vref refsrc 0 pulse({vdd:.6g} 0 {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {low:.6g} {period:.6g})",
        f"rref refsrc ref_in {SOURCE_OHMS}",
    ]


def master_pin_sets(ground):
    """pin_dummy on every master tap, as in dabtap_top: pd and hc clock on tap0, pd's data on tap8, hc's on tap3."""
    present = {0: ["ck1", "ck2"], 3: ["d"], 8: ["d"]}
    lines = []
    for tap in range(9):
        node = f"mt{tap}"
        ports = [ground if port in present.get(tap, []) else node for port in ("ck1", "ck2", "d", "win")]
        lines.append(f"xpinm{tap} {' '.join(ports)} vdd {ground} pin_dummy")
    return lines


def master_line_lines():
    """The whole master line at the master's code, with pd, hc and the pin sets and loads of dabtap_top."""
    return [
        "* master line on its own bias pair",
        f"xmaster m_in {bus('mt', 9)}",
        "+ " + " ".join([bus("mc", 6)] * 8),
        "+ " + " ".join(["mb0 mb1"] * 8) + f" {line_bias('master')} vdd 0 dly_line",
        "xpd mt8 mt0 pd_q vdd 0 pd_msff",
        "xhc mt3 mt0 hc_q vdd 0 pd_msff",
        f"cwl_pd pd_q 0 {LOGIC_PIN_LOAD}",
        f"cwl_hc hc_q 0 {LOGIC_PIN_LOAD}",
        *master_pin_sets("0"),
        *[f"cwm{tap} mt{tap} 0 {TAP_LOAD}" for tap in range(9)],
    ]


def master_stub_lines():
    """The master line's input end on the master's code and bias pair: elements 1 and 2 and tap buffers 0
    to 2 as in dly_line, with tap0's whole pin set (pd's and hc's clocks among them) and the converter's load.

    It loads ref_buf's m_in branch and bias_gen's master pair as the line does, for benches that measure
    only the replica. It goes after the replica in a deck, so that the replica draws its mismatch first.
    """
    codes = f"{bus('mc', 6)} mb0 mb1 {line_bias('master')} vdd 0"
    return [
        "* master line's input end on its own bias pair",
        f"xmaster1 m_in mn1 {codes} dly_elem",
        f"xmaster2 mn1 mn2 {codes} dly_elem",
        *[f"xmastertap{tap} {node} mt{tap} vdd 0 tap_buf" for tap, node in enumerate(("m_in", "mn1", "mn2"))],
        "cwmn1 mn1 0 2f",
        "cwmn2 mn2 0 2f",
        "xpinm0 mt0 mt0 mt0 mt0 vdd 0 pin_dummy",
        *[f"cwm{tap} mt{tap} 0 {TAP_LOAD}" for tap in range(3)],
    ]


def front_lines(branches=True, master=True):
    """ref_buf and bias_gen, loaded as in dabtap_top, and with master the whole master line at the
    master's code ahead of them.

    The master's elements all take the code on mc0..mc5 and mb0, mb1. With branches, the divider and the
    loss detector load their ref_buf outputs; without, the branch loads that ref_buf is sized for stand
    in, which halves the operating point's cost of a short run. Without master, the deck must hold
    master_stub_lines after the replica.
    """
    lines = ["* input buffer", "xrefbuf ref_in m_in r_in div_ck rl_ck vdd 0 ref_buf", ""]
    if master:
        lines += master_line_lines()
    if branches:
        lines += [
            "xdiv div_ck clk_div8 vdd 0 tspc_div8",
            "xrefloss rl_ck refloss vdd 0 refloss_det",
            f"cwl_div clk_div8 0 {LOGIC_PIN_LOAD}",
            f"cwl_refloss refloss 0 {LOGIC_PIN_LOAD}",
        ]
    else:
        lines += [f"cdiv div_ck 0 {DIVIDER_PIN}", f"crefloss rl_ck 0 {REFLOSS_PIN}"]
    return lines + ["", "* starving biases, a pair for each line", f"xbias {bias_nets()} vdd 0 bias_gen"]


def replica_lines(ground="0", retime=False):
    return [
        "* replica line",
        f"xreplica r_in {bus('rt', 9)}",
        f"+ {bus('q', 48)}",
        f"+ {bus('qb', 16)} {line_bias('replica')} vdd 0 dly_line",
        "",
        "* monitor, tap pin sets and the converter's load",
        "xmon rt8 rt0 mon_q vdd 0 pd_msff",
        f"cwl_mon mon_q 0 {LOGIC_PIN_LOAD}",
        *pin_sets(ground, retime),
        *[f"cwr{tap} rt{tap} 0 {TAP_LOAD}" for tap in range(9)],
    ]


class Session:
    """One ngspice process in pipe mode, fed commands one batch at a time.

    A search and its measurement then share one parse and one operating point, and a mismatch sample
    keeps the same devices throughout.
    """

    def __init__(self, deck, workdir):
        workdir = Path(workdir).resolve()
        self.log = Path(deck).with_suffix(".log")
        self.handle = self.log.open("w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(Path(deck).resolve())], stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                            cwd=str(workdir))
        except OSError as error:
            raise ReplicaError(f"cannot start ngspice: {error}") from None
        loaded = self.command(["set noaskquit", "set wr_singlescale", "set wr_vecnames"])
        if not re.search(r"(?m)^Circuit: ", loaded):
            raise ReplicaError(f"ngspice loaded no circuit from {deck} (log {self.log})")

    def command(self, lines):
        """Send lines and return what ngspice printed for them; an error line or an exit fails."""
        self.count += 1
        marker = f"@batch{self.count}"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise ReplicaError(f"ngspice has stopped (log {self.log})") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.handle.writelines(output)
                self.handle.flush()
                raise ReplicaError(f"ngspice stopped with {self.process.wait()} (log {self.log})")
            if line.strip() == marker:
                break
            output.append(line)
        self.handle.writelines(output)
        self.handle.flush()
        text = "".join(output)
        found = FAILED.search(text)
        if found:
            raise ReplicaError(f"ngspice reported '{found.group(0).strip()}' (log {self.log})")
        return text

    def cpu(self):
        """CPU seconds that the ngspice process has used so far, or nan where /proc cannot be read."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError):
            return math.nan

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.process.stdout.read()
        self.handle.write(rest)
        self.handle.close()
        code = self.process.wait()
        if code != 0:
            raise ReplicaError(f"ngspice exited with {code} (log {self.log})")


class Transient:
    """One transient in a session, advanced to given instants; codes may be altered between them."""

    def __init__(self, session, stop, max_step):
        self.session = session
        self.stop = stop
        self.max_step = max_step
        self.time = 0.0
        self.started = False

    def advance(self, until):
        if until > self.stop:
            raise ReplicaError(f"the run would pass its stop time of {self.stop * 1e9:.1f} ns")
        start = f"tran {self.max_step / 2:.4g} {self.stop:.6g} 0 {self.max_step:.4g}"
        text = self.session.command(["delete all", f"stop when time > {until:.6g}",
                                     "resume" if self.started else start])
        if "pause requested" not in text and "simulation interrupted" not in text:
            raise ReplicaError(f"the transient did not stop at {until * 1e9:.3f} ns (log {self.session.log})")
        self.started = True
        self.time = until

    def alter(self, values):
        self.session.command([f"alter {name} dc={value:.6g}" for name, value in values.items()])

    def write(self, path, vectors):
        Path(path).unlink(missing_ok=True)
        self.session.command([f"wrdata {path} " + " ".join(vectors)])


def cpu_line(marks):
    """ngspice CPU seconds spent in each phase, from the running totals taken at each phase's end."""
    spent, last = [], 0.0
    for phase, total in marks.items():
        spent.append(f"{phase} {total - last:.1f}")
        last = total
    return f"ngspice cpu_s: {', '.join(spent)}, total {last:.1f}\n"


def read_rises(path, names, level):
    """Rising crossings of each named node in a wrdata file, as {name: times}."""
    try:
        time, waves = read_wrdata(path, [f"v({name})" for name in names])
        return {name: crossings(time, waves[f"v({name})"], level, "rise") for name in names}
    except WaveError as error:
        raise ReplicaError(str(error)) from None


# edges

def followed_edges(starts, tap_rises):
    """Rows of tap0..tap8 rise times, each tap's edge the first rise after the tap before it.

    starts are the tap0 rises to follow; an edge that does not reach tap8 ends the rows.
    """
    if len(tap_rises) != 9:
        raise ReplicaError(f"a line has nine taps, got {len(tap_rises)}")
    taps = [np.sort(np.asarray(rises, float)) for rises in tap_rises]
    rows = []
    for start in np.asarray(starts, float):
        row = [start]
        for rises in taps[1:]:
            later = rises[rises > row[-1]]
            if later.size == 0:
                break
            row.append(later[0])
        if len(row) < 9:
            break
        rows.append(row)
    return np.array(rows).reshape(-1, 9)


def check_rows(rows, period=None):
    """Every row is a whole edge through the line in tap order; with a period, each spacing lies near T/8."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 9 or rows.shape[0] == 0:
        raise ReplicaError("no edge passed the line from tap0 to tap8")
    if not np.all(np.isfinite(rows)):
        raise ReplicaError("an edge time is not a number")
    steps = np.diff(rows, axis=1)
    if np.any(steps <= 0):
        raise ReplicaError("a tap rose before the tap ahead of it")
    if period is None:
        return rows
    ideal = period / 8
    if np.any(np.abs(steps - ideal) > SPACING_SANITY * ideal):
        worst = steps.flat[np.argmax(np.abs(steps - ideal))]
        raise ReplicaError(f"a spacing of {worst * 1e12:.1f} ps is far from T/8 = {ideal * 1e12:.1f} ps: "
                           "an edge is missing or swapped")
    return rows


def line_delay(rows):
    rows = np.asarray(rows, float)
    return float(np.mean(rows[:, 8] - rows[:, 0]))


# codes

class LostEdge(ReplicaError):
    def __init__(self, message, partial):
        super().__init__(message)
        self.partial = partial


class Probe:
    """The replica line in one transient: set codes, then read the rising edges that pass after them."""

    def __init__(self, transient, vdd, workdir, levels, first):
        self.transient = transient
        self.vdd = vdd
        self.workdir = Path(workdir)
        self.levels = levels
        self.point = first
        self.changed = 0.0
        self.skip = 0
        self.stale = False

    def set(self, band, r):
        if (band, r) == self.point:
            return
        self.transient.alter({source: self.vdd * level for source, level in self.levels(band, r).items()})
        # The first edge after a jump of more than one coarse step reads up to 1.5% short (ss, 125 C),
        # and a line that lost its edges holds stale levels on its last taps, so such an edge is let
        # through unmeasured.
        jump = band != self.point[0] or abs(r - self.point[1]) > BIG_JUMP
        self.point = (band, r)
        self.changed = self.transient.time
        self.skip, self.stale = int(self.stale or jump), False

    def rows(self, count, limit=None):
        """count edges through the line that entered after the last code change.

        An edge that has not reached tap8 limit after tap0 raises LostEdge with the taps it reached.
        """
        limit = LONGEST if limit is None else limit
        waveform = self.workdir / "edges.dat"
        if not self.transient.started:
            self.transient.advance(PERIOD)
        while True:
            self.transient.write(waveform.name, [f"v({tap})" for tap in TAPS])
            rises = read_rises(waveform, TAPS, self.vdd / 2)
            starts = rises["rt0"][rises["rt0"] > self.changed][self.skip:self.skip + count]
            rows = followed_edges(starts, [rises[tap] for tap in TAPS])
            if len(rows) == count:
                return rows
            if len(starts) > len(rows) and self.transient.time > starts[len(rows)] + limit:
                partial = [starts[len(rows)]]
                for tap in TAPS[1:]:
                    later = rises[tap][rises[tap] > partial[-1]]
                    if later.size == 0:
                        break
                    partial.append(later[0])
                band, r = self.point
                self.stale = True
                raise LostEdge(f"band {band} r {r}: the rising edge from tap0 at {partial[0] * 1e9:.3f} ns "
                               f"reached only tap{len(partial) - 1} in {limit * 1e9:.2f} ns", partial)
            self.transient.advance(self.transient.time + ADVANCE)


def search_delay(probe, band, r, kept=None):
    """The line delay at (band, r) from one edge.

    An edge still short of tap8 well past one period marks a long line, and its delay is extrapolated
    from the taps it has reached (or lost the edge at); the search never settles on such a point.
    With kept, a dict, the edge's row of tap times is stored under (band, r).
    """
    probe.set(band, r)
    try:
        rows = check_rows(probe.rows(1, LONG_WAIT))
        if kept is not None:
            kept[band, r] = rows
    except LostEdge as lost:
        partial = lost.partial
        if len(partial) < 3:
            raise
        estimate = (partial[-1] - partial[0]) * 8 / (len(partial) - 1)
        if estimate < LONG_MARGIN * PERIOD:
            raise ReplicaError(f"{lost}, and the taps it reached put the line at {estimate * 1e9:.3f} ns, "
                               "too near the period to pass over") from None
        return estimate
    return line_delay(rows)


def note(searched, folder, point):
    """Keep a searched point and add it to the run folder's search.txt, which outlives a failed search."""
    searched.append(point)
    with open(Path(folder) / "search.txt", "a") as handle:
        handle.write(f"{point[0]} {point[1]} {point[2] * 1e9:.5f}\n")


def kept_delays(measure, log=None):
    """(delay, delays): delay(band, r) reads measure(band, r) once a point, checks it and logs it, and
    delays holds every point read, as {(band, r): seconds}."""
    delays = {}

    def delay(band, r):
        if (band, r) not in delays:
            value = measure(band, r)
            if not (isinstance(value, float) and math.isfinite(value) and value > 0):
                raise ReplicaError(f"band {band} r {r}: the line delay is not a positive number ({value!r})")
            delays[band, r] = value
            if log is not None:
                log(band, r, value)
        return delays[band, r]

    return delay, delays


def sequencer_band(delay, delays, period=PERIOD):
    """(band, low, high): the lowest band whose ceiling word reaches the period, with its floor below it."""
    for band in range(4):
        floor, ceiling = band_reach(band)
        high = 8 * ceiling
        if delay(band, high) < period:
            continue
        low = 8 * floor
        if delay(band, low) >= period:
            raise ReplicaError(f"band {band} starts at {delays[band, low] * 1e9:.4f} ns, above the "
                               f"{period * 1e9:.3f} ns period, and band {band - 1} ends below it")
        break
    else:
        raise ReplicaError(f"no band reaches the {period * 1e9:.3f} ns period")
    return band, low, high


def find_codes(measure, period=PERIOD, log=None):
    """(band, r, delays) where the replica's tap0-to-tap8 delay meets the period.

    The band is the sequencer's: the lowest whose ceiling code reaches the period with its floor below
    it. r is then the word of that band whose delay lies nearest the period. measure(band, r) returns
    the line delay in seconds; delays holds every point measured, as {(band, r): seconds}.
    """
    delay, delays = kept_delays(measure, log)
    band, low, high = sequencer_band(delay, delays, period)

    # secant through the last two points, kept inside the bracket
    if not delays[band, high] > delays[band, low]:
        raise ReplicaError(f"band {band}: the delay does not grow from r {low} to r {high}")
    recent = [low, high]
    while high - low > 1:
        if len(recent) - 2 >= SEARCH_POINTS:
            # a line still creeping reads close words out of order; the nearest word seen will do
            nearest = min((word for b, word in delays if b == band), key=lambda word: abs(delays[band, word] - period))
            return band, nearest, delays
        older, newer = recent[-2], recent[-1]
        slope = (delays[band, newer] - delays[band, older]) / (newer - older)
        if slope > 0:
            guess = round(newer + (period - delays[band, newer]) / slope)
        else:
            # A code change kicks the bias for a while, so two close words can read out of order; halve.
            slope = (delays[band, high] - delays[band, low]) / (high - low)
            guess = (low + high) // 2
        guess = min(max(guess, low + 1), high - 1)
        value = delay(band, guess)
        recent.append(guess)
        if value < period:
            low = guess
        else:
            high = guess
        # within a quarter step of the period, no neighbour can lie nearer
        if abs(value - period) <= NEAR_STEPS * slope:
            return band, guess, delays
    r = low if period - delays[band, low] <= delays[band, high] - period else high
    return band, r, delays


def seeded_first(seed):
    """The first point that seeded_codes measures: the seed itself."""
    return tuple(seed)


def seeded_codes(measure, seed, step, period=PERIOD, log=None, below_share=None):
    """(band, r, delays) as find_codes gives them, with the search started at seed = (band, r).

    step (seconds a word) turns the seed's distance from the period into the first guess, and the
    secant through the latest two words of the band takes over from there. A seed in band b > 0 checks
    that band b - 1 ends below the period once r is found, so the words are read before any band
    change kicks the bias. With below_share, the delay of band b - 1's top word as a share of the
    seed's, that band is not read when the seed's own reading puts its top BELOW_MARGIN or more under
    the period. When the period lies outside the seed's band, find_codes searches again from the
    points seen.
    """
    delay, delays = kept_delays(measure, log)

    def restart():
        band, r, _ = find_codes(delay, period)
        return band, r, delays

    def found(band, r):
        clear = below_share is not None and below_share * delays[tuple(seed)] <= period - BELOW_MARGIN
        if band > 0 and not clear and delay(band - 1, 8 * band_reach(band - 1)[1]) >= period:
            return restart()
        return band, r, delays

    if not step > 0:
        raise ReplicaError(f"the seed's step {step!r} is not a positive number")
    if below_share is not None and not 0 < below_share < 1:
        raise ReplicaError(f"the band below's share {below_share!r} does not lie between 0 and 1")
    band, r = seed
    floor, ceiling = band_reach(band)
    low, high = 8 * floor, 8 * ceiling
    if not low <= r <= high:
        raise ReplicaError(f"seed r {r} lies outside band {band}'s words {low}..{high}")

    # bracket [below, above]: the nearest words known to lie under and over the period
    below = above = None
    recent = []
    guess = r
    while True:
        value = delay(band, guess)
        recent.append(guess)
        if value < period:
            below = guess if below is None else max(below, guess)
        else:
            above = guess if above is None else min(above, guess)
        if below is not None and above is not None:
            if above - below <= 1:
                break
            if delays[band, above] <= delays[band, below]:
                raise ReplicaError(f"band {band}: the delay does not grow from r {below} to r {above}")
        if len(recent) > SEARCH_POINTS:
            nearest = min((word for b, word in delays if b == band), key=lambda word: abs(delays[band, word] - period))
            return found(band, nearest)
        slope, ordered = step, True
        if len(recent) >= 2:
            secant = (delays[band, recent[-1]] - delays[band, recent[-2]]) / (recent[-1] - recent[-2])
            slope, ordered = (secant, True) if secant > 0 else (step, False)
        # within a quarter step of the period, no neighbour can lie nearer
        if ordered and abs(value - period) <= NEAR_STEPS * slope:
            return found(band, guess)
        guess = round(guess + (period - value) / slope)
        if not ordered and below is not None and above is not None:
            # a kicked bias read two close words out of order; halve the bracket
            guess = (below + above) // 2
        if below is not None:
            guess = max(guess, below + 1)
        if above is not None:
            guess = min(guess, above - 1)
        if guess > high:
            if delay(band, high) < period:
                return restart()
            guess = high
        if guess < low:
            if delay(band, low) >= period:
                return restart()
            guess = low
    r = below if period - delays[band, below] <= delays[band, above] - period else above
    return found(band, r)
