"""Master dly_line delay against (band, code), every tap loaded as in the IP."""

import os
import re
import subprocess
import tempfile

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


def deck_text(header, netlist, vdd, period, stop, points, power_window=None, max_step=MAX_STEP,
              first_edge=FIRST_EDGE):
    half = vdd / 2
    low = period / 2 - EDGE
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
        f"vline vdd_line 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        "",
        "* reference through 100 ohm into a kit inverter",
        "* The line input sits high, so the first rising edge follows one full low half period.",
        f"vref ref_src 0 pulse(0 {vdd} {first_edge:g} {EDGE} {EDGE} {low} {period})",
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
    for index, (band, code) in enumerate(points):
        lines.append(f"* point {index}, band {band} code {code}")
        lines += _levels(vdd, band, code)
        if power_window is None:
            lines += _early_stop(half, stop, max_step)
        else:
            lines.append(f"tran {max_step / 2:g} {stop:g} 0 {max_step:g}")
        names = []
        for tap in (0, 8):
            for edge in ("fall", "rise"):
                name = f"t{tap}{edge}{index}"
                lines.append(f"meas tran {name} when v(tap{tap})={half:g} {edge}=1")
                # echo prints six digits, 0.1 ps past 10 ns, so the times go out from the input's rising edge
                lines.append(f"let r{name} = {name} - {first_edge + period / 2:.12g}")
                names.append(f"r{name}")
        if power_window is not None:
            names.append(f"iline{index}")
            lines.append(f"meas tran {names[-1]} avg i(vline) from={power_window[0]:g} to={power_window[1]:g}")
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


def line_delays(header, netlist, workdir, vdd, points, period=PERIOD, longest=LONGEST, name="line", max_step=MAX_STEP,
                first_edge=FIRST_EDGE):
    """Return {(band, code): tap0-to-tap8 rising delay in seconds} for the master line at supply vdd.

    A max_step above MAX_STEP gives delays a few ps off, which is good enough only to size a later deck.
    The line rests at its operating point until first_edge, so an earlier edge only drops idle steps.
    """
    points = [tuple(point) for point in points]
    if not points:
        raise LineBenchError("no (band, code) points given")
    for band, code in points:
        check_point(band, code)
    stop = first_edge + period / 2 + longest
    text = deck_text(header, netlist, vdd, period, stop, points, max_step=max_step, first_edge=first_edge)
    stdout, log = run_deck(text, workdir, name)
    delays = {}
    for index, point in enumerate(points):
        values = point_values(stdout, index, 4, log)
        try:
            delays[point] = rise_delay(values, period, point)
        except LineBenchError as exc:
            raise LineBenchError(f"{exc} ({log})") from None
    return delays


def line_power(header, netlist, workdir, vdd, band, code, frequency=500e6, name="line_power"):
    """Return the master line's supply power in watts at (band, code) with the reference at frequency."""
    check_point(band, code)
    period = 1 / frequency
    start = FIRST_EDGE + 3 * period
    end = start + 2 * period
    text = deck_text(header, netlist, vdd, period, end + EDGE, [(band, code)], (start, end))
    stdout, log = run_deck(text, workdir, name)
    power = -point_values(stdout, 0, 5, log)[4] * vdd
    if not power > 0:
        raise LineBenchError(f"line supply power is not positive ({power:g} W, {log})")
    return power
