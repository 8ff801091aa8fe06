"""ref_buf, tap_buf and tspc_div8 delays, and both lines' delays in the loop's surroundings, at the corner."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import linechar  # noqa: E402
from loopdeck import LOGIC_PIN_LOAD, TAP_LOAD  # noqa: E402
from loopmeasure import followed_delays  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

EDGE = 50e-12
CYCLES = 48
SKIP_CYCLES = 2
LINE_EDGES = 4
NODES = ("ref_in", "m_in", "clk_div8") + tuple(f"mt{tap}" for tap in range(9)) + tuple(f"rt{tap}" for tap in range(9))
# rep_retime's clock inverter and AOI input on a tap (charge of a rising edge at tt). Leaving the latches
# out of the deck halves its run time, and they sit behind the replica taps, which are not measured.
RETIME_TAP_LOAD = "4.3f"


class EdgeBenchError(RuntimeError):
    pass


def _bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def pin_sets(ground):
    """pin_dummy instances of dabtap_top: master taps mt0..mt8, replica taps rt0..rt8."""
    lines = []
    for line, present in (("m", {0: "ck1 ck2", 3: "d", 8: "d"}), ("r", {0: "ck1 win", 3: "", 8: "d win"})):
        for tap in range(9):
            node = f"{line}t{tap}"
            absent = present.get(tap, "").split() + ([] if line == "m" else ["win"])
            ports = [ground if port in absent else node for port in ("ck1", "ck2", "d", "win")]
            lines.append(f"xpin{line}{tap} {' '.join(ports)} vdd {ground} pin_dummy")
    return lines


def deck_text(header, netlist, vdd, period, band=0, code=0):
    """dabtap_top's blocks less rep_retime, whose latches only load the replica taps; both lines at (band, code)."""
    if not (0 <= band <= 3 and 0 <= code <= 63):
        raise EdgeBenchError(f"band {band} code {code} is outside bands 0..3 and codes 0..63")
    stop = period / 4 + CYCLES * period
    bits = " ".join([f"c{bit}" for bit in range(6)] * 8)
    bands = " ".join(["b0", "b1"] * 8)
    lines = [
        "* dabtap edge delays: ref_buf, tap_buf and tspc_div8",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "circuits/dly_line.spice"}"',
        # Newton and dynamic gmin stepping took 1450 to 1850 iterations to the operating point here, source
        # stepping some 150, and both land within 0.2 mV of each other.
        ".option method=trap noopiter gminsteps=0",
        "",
        f"vdd vdd 0 {vdd}",
        *[f"vc{bit} c{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)],
        *[f"vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(2)],
        "",
        "* reference through 100 ohm with 50 ps edges",
        f"vref refsrc 0 pulse(0 {vdd} {period / 4:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
        "rref refsrc ref_in 100",
        "",
        "* input buffer and its branches",
        "xrefbuf ref_in m_in r_in div_ck rl_ck vdd 0 ref_buf",
        "",
        "* both lines",
        f"xmaster m_in {_bus('mt', 9)}",
        f"+ {bits} {bands}",
        "+ vbn_m vbp_m vdd 0 dly_line",
        f"xreplica r_in {_bus('rt', 9)}",
        f"+ {bits} {bands}",
        "+ vbn_r vbp_r vdd 0 dly_line",
        "xbias vbn_m vbp_m vbn_r vbp_r vdd 0 bias_gen",
        "",
        "* detectors and tap pin sets as in dabtap_top",
        "xpd mt8 mt0 pd_q vdd 0 pd_msff",
        "xhc mt3 mt0 hc_q vdd 0 pd_msff",
        "xmon rt8 rt0 mon_q vdd 0 pd_msff",
        *pin_sets("0"),
        "",
        "* converter load on every tap; the replica taps also carry rep_retime's window inputs",
        *[f"cwm{tap} mt{tap} 0 {TAP_LOAD}" for tap in range(9)],
        *[f"cwr{tap} rt{tap} 0 {TAP_LOAD}" for tap in range(9)],
        *[f"cwin{tap} rt{tap} 0 {RETIME_TAP_LOAD}" for tap in range(9)],
        "",
        "* divider and loss detector",
        "xdiv div_ck clk_div8 vdd 0 tspc_div8",
        "xrefloss rl_ck refloss vdd 0 refloss_det",
        *[f"cwl_{node} {node} 0 {LOGIC_PIN_LOAD}" for node in ("pd_q", "hc_q", "mon_q", "clk_div8", "refloss")],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / 200:.4g} {stop:.6g} 0 {period / 100:.4g}",
        "wrdata edges.dat " + " ".join(f"v({node})" for node in NODES),
        "echo @done",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# only these lines mark a failed run; gmin and source stepping print "failed" on the way to an operating point
FAILED = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$")


def run_deck(text, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "edges.dat").unlink(missing_ok=True)
    linechar.run_deck(text, str(workdir), "edges", EdgeBenchError, FAILED, cwd=str(workdir))
    return workdir / "edges.dat", workdir / "edges.log"


def following(starts, edges):
    """For each start, the delay to the first edge at or after it."""
    delays = []
    for start in starts:
        later = edges[edges >= start]
        if later.size:
            delays.append(later[0] - start)
    return np.array(delays)


def measure(time, waves, vdd, period):
    """The three delays in seconds from the edge tables, cycles after the first SKIP_CYCLES only."""
    half = vdd / 2
    begin = period / 4 + SKIP_CYCLES * period
    edge = {}
    for node in NODES:
        for direction in ("rise", "fall"):
            found = crossings(time, waves[f"v({node})"], half, direction)
            edge[node, direction] = found[found >= begin]

    reference = edge["ref_in", "rise"]
    if reference.size < 3:
        raise EdgeBenchError(f"only {reference.size} reference rising edges after the first {SKIP_CYCLES} cycles")
    ref_buf = following(reference, edge["m_in", "rise"])
    tap_buf = following(edge["m_in", "rise"], edge["mt0", "rise"])

    divider = []
    for rise in edge["clk_div8", "rise"]:
        earlier = edge["ref_in", "fall"][edge["ref_in", "fall"] < rise]
        if earlier.size:
            divider.append(rise - earlier[-1])
    if not divider:
        raise EdgeBenchError("clk_div8 did not rise after a reference falling edge inside the run")
    if edge["clk_div8", "rise"].size > 1 and np.ptp(np.diff(edge["clk_div8", "rise"])) > period / 4:
        raise EdgeBenchError("clk_div8 does not rise once every eight reference cycles")

    delays = {}
    for name, values in (("ref_buf_s", ref_buf), ("tap_buf_s", tap_buf)):
        if values.size < 2:
            raise EdgeBenchError(f"{name}: fewer than two edge pairs")
        if not (0 < values.min() and values.max() < period / 2):
            raise EdgeBenchError(f"{name}: delays {values * 1e12} ps lie outside (0, T/2)")
        if np.ptp(values) > 2e-12:
            raise EdgeBenchError(f"{name}: delays spread by {np.ptp(values) * 1e12:.1f} ps over the cycles")
        delays[name] = float(np.mean(values))
    # the settling bench clocks its divider from the buffered reference, so ref_buf's delay is taken out
    divider = np.array(divider) - delays["ref_buf_s"]
    if not (0 < divider.min() and divider.max() < period / 2):
        raise EdgeBenchError(f"divider_s: delays {divider * 1e12} ps lie outside (0, T/2)")
    delays["divider_s"] = float(np.mean(divider))

    # Both lines tap to tap, as the detectors see them. The lines start from rest, and bias_gen's vbn
    # takes some 50 ns to return to its DC value once sixteen elements kick it every cycle, so the
    # run is 48 cycles long and the last four edges that pass the whole line are taken.
    for name, prefix in (("master_line_s", "mt"), ("replica_line_s", "rt")):
        rises = [crossings(time, waves[f"v({prefix}{tap})"], half, "rise") for tap in range(9)]
        values = followed_delays(rises, begin, time[-1])[-LINE_EDGES:]
        if values.size < LINE_EDGES:
            raise EdgeBenchError(f"{name}: fewer than {LINE_EDGES} edges pass the line")
        if np.ptp(values) > 2e-12:
            raise EdgeBenchError(f"{name}: delays spread by {np.ptp(values) * 1e12:.1f} ps over the cycles")
        delays[name] = float(np.mean(values))
    return delays


def edge_delays(header, netlist, workdir, vdd, period, band=0, code=0):
    """Delays in seconds at the corner that header and netlist give, both lines at (band, code).

    Keys: ref_buf_s, tap_buf_s, divider_s, and master_line_s and replica_line_s, each line's tap0 to
    tap8 delay with its detectors and loads as in dabtap_top.
    """
    for path in (header, netlist):
        if not Path(path).is_file():
            raise EdgeBenchError(f"missing file {path}")
    if not (vdd > 0 and 0.5e-9 <= period <= 20e-9):
        raise EdgeBenchError(f"supply {vdd!r} V or period {period!r} s is out of range")
    data, log = run_deck(deck_text(header, netlist, vdd, period, band, code), workdir)
    try:
        time, waves = read_wrdata(data, [f"v({node})" for node in NODES])
        delays = measure(time, waves, vdd, period)
    except (WaveError, EdgeBenchError) as error:
        raise EdgeBenchError(f"{error} ({log})") from None
    return delays


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: edgechar.py HEADER NETLIST WORKDIR VDD PERIOD_S")
    result = edge_delays(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]), float(sys.argv[5]))
    for key, value in result.items():
        print(f"{key} = {value * 1e12:.2f} ps")
