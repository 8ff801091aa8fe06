"""Master dly_line delay against (band, code), every tap loaded as in the IP."""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass

STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LINE = "circuits/dly_line.spice"

FIRST_EDGE = 0.5e-9
EDGE = 50e-12
PERIOD = 10e-9
LONGEST = 9e-9
MAX_STEP = 8e-12


class LineBenchError(RuntimeError):
    pass


TAP_WIRE = "13.1f"


def check_point(band, code):
    if isinstance(band, bool) or isinstance(code, bool) or not (isinstance(band, int) and isinstance(code, int)):
        raise LineBenchError(f"band and code must be integers, got {band!r} and {code!r}")
    if not (0 <= band <= 3 and 0 <= code <= 63):
        raise LineBenchError(f"point ({band}, {code}) is outside bands 0..3 and codes 0..63")


def _levels(vdd, band, code):
    codes = [f"alter vc{i} dc={vdd if code >> i & 1 else 0}" for i in range(6)]
    bands = [f"alter vb{i} dc={vdd if band >> i & 1 else 0}" for i in range(2)]
    return codes + bands


def _early_stop(half, stop, max_step):
    """A transient that pauses once tap8 has fallen and risen again.

    Up to the pause the run takes the same steps as one run to `stop`, so the edges read the same, and
    the idle tail after the measured edge is not simulated. If tap8 never falls the run goes on to
    `stop` and the measures fail as they would without the pause.
    """
    return [
        f"stop when v(tap8) < {half:g}",
        f"tran {max_step / 2:g} {stop:g} 0 {max_step:g}",
        "delete all",
        f"if time[length(time) - 1] < {stop:g}",
        f"  stop when v(tap8) > {half:g}",
        "  resume",
        "  delete all",
        "end",
    ]


@dataclass(frozen=True)
class Run:
    """One transient of a line deck: the point, its supply, the input's period and the stop time.

    A run with a power window measures the mean supply current over it and runs whole; any other run
    pauses once tap8 has fallen and risen again. A run's own max_step overrides the deck's.
    """

    band: int
    code: int
    supply: float
    period: float
    stop: float
    power_window: tuple = None
    max_step: float = None


def _pulse(supply, period, first_edge):
    return f"0 {supply} {first_edge:g} {EDGE} {EDGE} {period / 2 - EDGE} {period}"


def deck_text(header, netlist, vdd, period, stop, points, power_window=None, max_step=MAX_STEP,
              first_edge=FIRST_EDGE):
    runs = [Run(band, code, vdd, period, stop, power_window) for band, code in points]
    return runs_deck_text(header, netlist, runs, max_step, first_edge)


def runs_deck_text(header, netlist, runs, max_step=MAX_STEP, first_edge=FIRST_EDGE):
    """Deck text for runs in order; the supplies and the input follow each run's supply and period."""
    supply, period = runs[0].supply, runs[0].period
    code_ports = " ".join(f"c{i % 6}" for i in range(48))
    band_ports = " ".join(f"b{i % 2}" for i in range(16))
    taps = " ".join(f"tap{k}" for k in range(9))
    lines = [
        "* dabtap master line bench",
        f".include {header}",
        f".include {netlist}",
        f".include {LINE}",
        f".include {STDCELLS}",
        # the direct operating point fails on this deck, so gmin stepping starts at once
        ".option method=trap noopiter",
        "",
        "* supplies",
        f"vline vdd_line 0 {supply}",
        f"vlogic vdd_logic 0 {supply}",
        "",
        "* reference through 100 ohm into a kit inverter",
        "* The line input sits high, so the first rising edge follows one full low half period.",
        f"vref ref_src 0 pulse({_pulse(supply, period, first_edge)})",
        "rref ref_src ref_in 100",
        "xdrive line_in ref_in vdd_logic 0 sg13g2_inv_2",
        "",
        "* code and band levels, shared by the eight elements",
    ]
    lines += [f"vc{i} c{i} 0 0" for i in range(6)]
    lines += [f"vb{i} b{i} 0 0" for i in range(2)]
    lines += [
        "",
        "* master line",
        f"xmaster line_in {taps}",
        f"+ {code_ports}",
        f"+ {band_ports}",
        "+ vbn vbp vdd_line 0 dly_line",
        "xbias vbn vbp vbn_r vbp_r vdd_line 0 bias_gen",
        "",
        "* detector, retime and converter pins on every tap, as in dabtap_top",
    ]
    for k in range(9):
        lines.append(f"xpins{k} tap{k} tap{k} tap{k} tap{k} vdd_line 0 pin_dummy")
        lines.append(f"cwire{k} tap{k} 0 {TAP_WIRE}")
    lines += ["", ".control", "set noaskquit"]
    for index, run in enumerate(runs):
        half = run.supply / 2
        lines.append(f"* point {index}, band {run.band} code {run.code}")
        if run.supply != supply:
            lines += [f"alter vline dc={run.supply}", f"alter vlogic dc={run.supply}"]
        if (run.supply, run.period) != (supply, period):
            lines.append(f"alter @vref[pulse] = [ {_pulse(run.supply, run.period, first_edge)} ]")
        supply, period = run.supply, run.period
        lines += _levels(run.supply, run.band, run.code)
        step = run.max_step or max_step
        if run.power_window is None:
            lines += _early_stop(half, run.stop, step)
        else:
            lines.append(f"tran {step / 2:g} {run.stop:g} 0 {step:g}")
        names = []
        for tap in (0, 8):
            for edge in ("fall", "rise"):
                name = f"t{tap}{edge}{index}"
                lines.append(f"meas tran {name} when v(tap{tap})={half:g} {edge}=1")
                # echo prints six digits, 0.1 ps past 10 ns, so the times go out from the input's rising edge
                lines.append(f"let r{name} = {name} - {first_edge + run.period / 2:.12g}")
                names.append(f"r{name}")
        if run.power_window is not None:
            names.append(f"iline{index}")
            lines.append(f"meas tran {names[-1]} avg i(vline) from={run.power_window[0]:g} to={run.power_window[1]:g}")
        lines.append(f"echo @point {index} " + " ".join(f"$&{name}" for name in names))
        lines.append("destroy all")
    lines += ["echo @done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ngspice(deck, cwd):
    """ngspice -b on a deck: returncode, stdout and stderr, and cpu, its own CPU seconds.

    The child is reaped with wait4, which gives its own CPU time even while other decks run in threads.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck], stdout=out, stderr=err, text=True, cwd=cwd)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        done = subprocess.CompletedProcess(process.args, process.returncode, out.read(), err.read())
    done.cpu = usage.ru_utime + usage.ru_stime
    return done


def run_deck(text, workdir, name, error=LineBenchError, failed=None, cwd=None):
    """Write and run a deck that ends with `echo @done`; (stdout, log path).

    A run that exits non-zero, stops before @done or prints a line that the `failed` pattern finds
    raises `error`, which then carries the run's output as .output.
    """
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = _ngspice(deck, cwd)
    except OSError as exc:
        raise error(f"cannot start ngspice: {exc}") from exc
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
        handle.write(f"\n# ngspice CPU {result.cpu:.1f} s (user and system)\n")
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode} on {deck} (log {log})")
    if not re.search(r"^@done\s*$", result.stdout, re.MULTILINE):
        raise error(f"ngspice stopped before the last point of {deck} (log {log})")
    found = failed.search(result.stdout + result.stderr) if failed is not None else None
    if found:
        failure = error(f"ngspice reported '{found.group(0).strip()}' (log {log})")
        failure.output = result.stdout
        raise failure
    return result.stdout, log


def point_values(stdout, index, count, log="the log"):
    found = re.findall(rf"^@point {index} (.*)$", stdout, re.MULTILINE)
    if len(found) != 1:
        raise LineBenchError(f"point {index} is missing from the ngspice output ({log})")
    fields = found[0].split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise LineBenchError(f"point {index}: a measure failed, got '{found[0].strip()}' ({log})") from None
    if len(values) != count:
        raise LineBenchError(f"point {index}: expected {count} values, got '{found[0].strip()}' ({log})")
    return values


def rise_delay(values, period, point="?"):
    tap0_fall, tap0_rise, tap8_fall, tap8_rise = values[:4]
    if not tap0_fall < tap0_rise:
        raise LineBenchError(f"point {point}: tap0 edges out of order")
    if not 0 < tap8_rise - tap8_fall < period:
        raise LineBenchError(f"point {point}: tap8 did not pass the low pulse whole")
    delay = tap8_rise - tap0_rise
    if delay <= 0:
        raise LineBenchError(f"point {point}: tap8 rose before tap0")
    return delay


def delay_run(band, code, vdd, period=PERIOD, longest=LONGEST, first_edge=FIRST_EDGE):
    """A run that reads the rising delay at (band, code), with room for a delay up to longest."""
    check_point(band, code)
    return Run(band, code, vdd, period, first_edge + period / 2 + longest)


def power_run(band, code, vdd, frequency=500e6, first_edge=FIRST_EDGE):
    """A run that averages the supply current at (band, code) over two periods after three.

    Its step is capped at T/100, which reads the mean current within 0.1% of an 8 ps cap.
    """
    check_point(band, code)
    period = 1 / frequency
    start = first_edge + 3 * period
    end = start + 2 * period
    return Run(band, code, vdd, period, end + EDGE, (start, end), period / 100)


def run_points(header, netlist, workdir, runs, name, max_step=MAX_STEP, first_edge=FIRST_EDGE):
    """One deck of runs; for each in order its tap0-to-tap8 rising delay in seconds, or for a power run
    the line's supply power in watts."""
    if not runs:
        raise LineBenchError("no runs given")
    stdout, log = run_deck(runs_deck_text(header, netlist, runs, max_step, first_edge), workdir, name)
    results = []
    for index, run in enumerate(runs):
        if run.power_window is not None:
            power = -point_values(stdout, index, 5, log)[4] * run.supply
            if not power > 0:
                raise LineBenchError(f"line supply power is not positive ({power:g} W, {log})")
            results.append(power)
            continue
        values = point_values(stdout, index, 4, log)
        try:
            results.append(rise_delay(values, run.period, (run.band, run.code)))
        except LineBenchError as exc:
            raise LineBenchError(f"{exc} ({log})") from None
    return results


def line_delays(header, netlist, workdir, vdd, points, period=PERIOD, longest=LONGEST, name="line", max_step=MAX_STEP,
                first_edge=FIRST_EDGE):
    """Return {(band, code): tap0-to-tap8 rising delay in seconds} for the master line at supply vdd.

    A max_step above MAX_STEP gives delays a few ps off, which is good enough only to size a later deck.
    The line rests at its operating point until first_edge, so an earlier edge only drops idle steps.
    """
    points = [tuple(point) for point in points]
    if not points:
        raise LineBenchError("no (band, code) points given")
    runs = [delay_run(band, code, vdd, period, longest, first_edge) for band, code in points]
    return dict(zip(points, run_points(header, netlist, workdir, runs, name, max_step, first_edge)))

