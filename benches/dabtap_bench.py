"""Block runs at the corner, the fitted model, and the loop: two-run form (loop), with a period step while locked
(loop-step), or whole run (loop-full)."""

import json
import os
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import edgechar  # noqa: E402
import linechar  # noqa: E402
import linefit  # noqa: E402
import loopdeck  # noqa: E402
import loopmeasure  # noqa: E402
import pdchar  # noqa: E402
import settle  # noqa: E402
import signoff_env  # noqa: E402
import waves  # noqa: E402
from model.cosim import run_cases, warm_parameters  # noqa: E402
from model.loop import lock_band, master_delay  # noqa: E402
from model.params import params_from_dict  # noqa: E402

KIT = "ihp-sg13g2"
LOOP_PERIOD = 2e-9
WARM_OFFSET = 8
# Two codes keep a climb of the right sign to judge; each code more costs one update (about 45 s of CPU at tt).
STEP = 2
UPDATE = 8 * LOOP_PERIOD
# The step run ends WINDOW updates after the model's rep_valid, plus MARGIN. On transistors rep_valid came
# at the model's update at tt and ss and one update later at ff, so two updates cover that; a search a
# whole probe longer than the model's ends with fewer held updates and fails the lock row.
WINDOW = 4
MARGIN = 2
# The period step while locked is placed one and a half reference periods before the update's predicted clock
# rise, from a first rise at FIRST_RISE. The run checks afterwards that it reached the detectors in that update.
FIRST_RISE = 14e-9
# Reset is released before clk_div8's first rise (near 14 ns at every corner). The divider runs free and the
# logic's reset synchroniser counts its edges, so the updates begin one divider period sooner than at 20 ns.
RESET_UNTIL = 4e-9
SUBCIRCUITS = ("dly_elem", "bias_gen", "pin_dummy", "tap_buf", "ref_buf", "pd_msff", "tspc_div8", "refloss_det", "rep_retime", "logic_io")


class BenchError(RuntimeError):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff/dabtap.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def environment():
    """The corner, header and netlist that signoff set; anything unknown or missing stops the bench."""
    env = signoff_env.read(BenchError, extra=("SIGNOFF_CORNER", "SIGNOFF_TEMP"), cells=SUBCIRCUITS)
    corner, header, netlist = env["corner"], env["header"], env["netlist"]
    known = corners()
    if corner not in known:
        raise BenchError(f"unknown corner {corner!r}; the corners are {', '.join(known)}")
    models = [line for line in header.read_text().splitlines() if line.lower().startswith((".lib", ".include"))]
    if not models or any(f"/{KIT}/" not in line for line in models if "libs.tech" in line or ".lib" in line.lower()):
        raise BenchError(f"the header does not load the {KIT} kit's models")
    kit = os.environ.get("PDK", KIT)
    if kit != KIT:
        raise BenchError(f"the kit is {kit!r}; this bench is for {KIT}")
    try:
        temp = float(env["temp"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {env['temp']!r}") from None
    return {"corner": corner, "header": header, "netlist": netlist, "dir": env["dir"], "vdd": env["vdd"],
            "temp": temp, "source": signoff_env.source(netlist)}


def compile_logic(folder, band, code):
    """The logic as a Verilator library for d_cosim, booting a warm start at (band, code).

    Icarus through d_cosim (ivlng) spun in its step() once the logic was clocked, which made the loop run
    several times slower, so the loop bench builds the logic with Verilator instead.
    """
    build = folder / "logic_build"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/loop_ctrl.sv")]
    parameters = [f"-GPRESET_BAND={band}", f"-GPRESET_CODE={code}", "-GWARM_START=1"]
    command = ["ngspice", "vlnggen", *parameters, "--top-module", "loop_ctrl", *sources]
    # ngspice would take the Verilator options as its own without POSIXLY_CORRECT
    environment = dict(os.environ, POSIXLY_CORRECT="1")
    done = subprocess.run(command, cwd=build, capture_output=True, text=True, env=environment)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = build / ".so"
    if done.returncode != 0 or "%Error" in done.stdout + done.stderr or not library.is_file():
        raise BenchError(f"Verilator could not build the logic; see {folder / 'vlnggen.log'}")
    outputs = (build / "_obj_dir/outputs.h").read_text().split()
    expected = ["VL_DATA(16,main,12,0)"] + [f"VL_DATA(16,word{index},15,0)" for index in range(4)]
    if outputs[-5:] != expected:
        raise BenchError(f"the logic's outputs came out as {outputs[-5:]}, not {expected}")
    target = folder / "logic.so"
    shutil.copy(library, target)
    return target


def run_ngspice(folder, deck_text, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {bad[0] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return seconds, text


def transistor_run(env, params, name, band, start, stop, step=None):
    """The analog top on transistors with the logic, from a warm start at (band, start) to stop, with the
    reference's period stepped as loopdeck.deck's step says."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    library = compile_logic(folder, band, start)
    # T/100 over the whole run, since the narrowest pulse is sought from the first update on. At T/50 the
    # lines' delays were off by up to 5 ps (trap at xtrtol 7), and ngspice cannot change tmax inside a run.
    text = loopdeck.deck(env["header"], env["netlist"], ROOT, library, LOOP_PERIOD, stop, reset_until=RESET_UNTIL,
                         tmax=LOOP_PERIOD / 100, slow_step=0.5e-9, step=step)
    seconds, _ = run_ngspice(folder, text, "loop")
    fast_names = [f"v({node})" for node in loopdeck.FAST_NODES] + [f"i({name})" for name in loopdeck.SUPPLIES]
    fast_time, fast = waves.read_wrdata(folder / "fast.dat", fast_names)
    slow_time, slow = waves.read_wrdata(folder / "slow.dat", [f"v({node})" for node in loopdeck.SLOW_NODES])
    clock_rises = waves.crossings(fast_time, fast["v(clk_div8)"], env["vdd"] / 2, "rise")
    decoded = loopmeasure.decode_updates(slow_time, slow, clock_rises, env["vdd"])
    write_trace(env["dir"] / f"trace_{name}.csv", decoded, f"{name} run at {env['corner']} on transistors ({env['source']})")
    return fast_time, fast, decoded, clock_rises, seconds


def write_trace(path, updates, label):
    with path.open("w") as handle:
        handle.write("time_ns,code,band,replica,replica_band,lock,rep_valid,cal_fail,run\n")
        for update in updates:
            handle.write(f"{update.time * 1e9:.3f},{update.code},{update.band},{update.replica},{update.replica_band},"
                         f"{int(update.lock)},{int(update.rep_valid)},{int(update.cal_fail)},{label}\n")


def model_figures(env, params, cases, needed, warm_offset=WARM_OFFSET):
    """The logic under cocotb with the fitted model: the cold start at 400 MHz or the 500 MHz warm start."""
    folder = env["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = env["dir"] / "params.json"
    params_path.write_text(json.dumps(params, indent=2))
    figures_path = folder / "figures.json"
    results = run_cases(folder, params_path, cases, figures_path, warm_offset=warm_offset)
    failed = [name for name, passed in results if not passed]
    figures = json.loads(figures_path.read_text()) if figures_path.is_file() else {}
    for key in needed:
        if figures.get(key) is None:
            raise BenchError(f"the model run gave no {key}" + (f" (failed cases: {', '.join(failed)})" if failed else ""))
    return figures, failed


def final_lock_code(codes):
    """The code the master settles on: the top of a two-value dither, the middle of a three-value one."""
    values = sorted(set(codes[-8:]))
    if len(values) > 3 or values[-1] - values[0] > 2:
        raise BenchError(f"the master does not dither at the end of the run: {codes[-8:]}")
    return values[-1] if len(values) <= 2 else values[1]


def model_valid_update(lock_time_ns):
    """The model's first update with lock and rep_valid, counted from its reset release like the step run's.

    The model's records fall three quarters of an update after each update's start, so the lock time
    must leave a fraction near 0.75 of an update.
    """
    if isinstance(lock_time_ns, bool) or not isinstance(lock_time_ns, (int, float)) or not lock_time_ns >= 0:
        raise BenchError(f"the model's lock time {lock_time_ns!r} ns is not a time")
    index, fraction = divmod(lock_time_ns / (UPDATE * 1e9), 1)
    if not 0.5 < fraction < 1:
        raise BenchError(f"the model's lock time {lock_time_ns} ns does not fall on one of its records")
    return int(index)


def print_figures(figures, names):
    for name in names:
        value = figures[name]
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.3f}")


def settling_run(env, params, offsets, edges):
    """The settling run (behavioural line and divider, logic RTL): its summary, the band and code it locks at,
    and its replica (r, band)."""
    delays = {key: edges[key] for key in ("ref_buf_s", "tap_buf_s", "divider_s")}
    delays.update({key: params[key] for key in ("off_pd_s", "off_mon_s")})
    delays["clk_to_q_s"] = offsets["clk_to_q_s"]
    preset = warm_parameters(params_from_dict(params), WARM_OFFSET)
    band = preset["PRESET_BAND"]
    settled = settle.settle_run(params, LOOP_PERIOD, band, preset["PRESET_CODE"], env["dir"] / "settle", delays)
    summary = settled["summary"]
    print(f"# settling run (behavioural line and divider fitted at {env['corner']}, logic RTL in Icarus): "
          f"warm start band {band} code {preset['PRESET_CODE']}, locked {int(summary['locked'])}, dither "
          f"{summary['dither_values']}, replica r = {summary['r']} in band {summary['replica_band']}, lock at update "
          f"{summary['lock_update']}, rep_valid at update {summary['rep_valid_update']}")
    if summary["retime_violations"]:
        raise BenchError(f"the settling run loaded {summary['retime_violations']} replica codes while an edge was "
                         "inside the element")
    if not summary["locked"]:
        raise BenchError("the settling run did not lock with the replica held, so there is no code to start the "
                         "transistor run from")
    # the step run starts in the band the settling run locked in, which a band move may have changed
    final_bands = {row["band"] for row in settled["trace"][-8:]}
    if len(final_bands) != 1:
        raise BenchError(f"the settling run ends across bands {sorted(final_bands)}")
    settled_band = final_bands.pop()
    lock = final_lock_code([row["code"] for row in settled["trace"]])
    replica = (summary["r"], summary["replica_band"])
    return summary, settled_band, lock, replica


def two_run(env, params, offsets, edges):
    """The settling run (behavioural line and divider, logic RTL) and the short run on transistors, in which
    the logic chooses the replica code with the monitor on transistors."""
    summary, settled_band, lock, replica = settling_run(env, params, offsets, edges)

    model, failed = model_figures(env, params, ("warm_start_500",), ("warm_codes", "warm_lock_time_ns"),
                                  warm_offset=STEP)
    if failed:
        print(f"# model cases that failed: {', '.join(failed)}")
    modelled = loopmeasure.settle_updates(model["warm_codes"])
    model_valid = model_valid_update(model["warm_lock_time_ns"])
    model_selection = loopmeasure.selection_updates(model["warm_codes"], model_valid)

    # reset, the step, lock, the replica's search and WINDOW updates held, by the model's count
    band = settled_band
    start = lock - STEP
    if start < 0:
        raise BenchError(f"lock code {lock} leaves no room for a {STEP}-code step in band {band}")
    updates = model_valid + WINDOW + MARGIN
    stop = RESET_UNTIL + updates * UPDATE
    fast_time, fast, decoded, clock_rises, seconds = transistor_run(env, params, "step", band, start, stop)
    line_lsb = 8 * params["element_lsb_s"]
    figures = loopmeasure.step_figures(fast_time, fast, decoded, clock_rises, LOOP_PERIOD, env["vdd"], line_lsb,
                                       replica, window_updates=WINDOW, decision_offset=params["off_pd_s"])
    chosen = figures["replica"]
    print(f"# step run on transistors at {env['corner']} ({env['source']}): band {band} code {start} to lock code {lock}, "
          f"{updates} updates by the model's count ({model_valid} to rep_valid, {WINDOW} held, {MARGIN} of margin), "
          f"{len(decoded)} run; {figures['counts'].count(8)} of {len(figures['counts'])} with eight line edges, "
          f"climb of the right sign {int(figures['sign_ok'])}, code settled in {figures['settle_updates']} updates "
          f"(model {modelled}), final codes {[int(update.code) for update in decoded[-8:]]}")
    print(f"# replica chosen on transistors: r = {chosen[0]} in band {chosen[1]}, settling run r = {replica[0]} in band "
          f"{replica[1]}; lock at update {figures['lock_update']}, rep_valid at update {figures['valid_update']} "
          f"(model {model_valid}), held {figures['held_updates']} updates, final r "
          f"{[int(update.replica) for update in decoded[-8:]]}")
    figures["locked"] = int(summary["locked"] and figures["locked"])
    print("# locked: settling run locked with the replica held four updates, and the step run counted, climbed, "
          f"locked, kept lock, held rep_valid and one r over its last {WINDOW} updates with r within one of the "
          "settling run's, the master within one line LSB of the PD's decision point and T/4 of T")
    print_figures(figures, ("locked", "replica_phase_error_ps", "min_pulse_pct", "power_mw", "power_core_mw", "power_io_mw"))
    if figures["valid_update"] is None:
        print(f"# rep_valid never rose on transistors: {figures['selection_updates']} updates, the run's own, is a lower bound")
    print(f"# settling with the replica's selection, first code move to rep_valid: transistors "
          f"{figures['selection_updates']} updates, model {model_selection}")
    print(f"settle_error_pct = {loopmeasure.settle_error_pct(figures['selection_updates'], model_selection):.2f}")
    print(f"# replica error (ps, line delay minus T): transistors {figures['replica_phase_error_signed_ps']:.2f} at "
          f"r = {chosen[0]} (step run), settling run {summary['replica_error_ps']:.2f} at r = {replica[0]}, model "
          f"{linefit.replica_error_ps(params, chosen[1], chosen[0], LOOP_PERIOD):.2f} at r = {chosen[0]}")
    print(f"# master error over the last {WINDOW} updates (step run): mean {figures['master_error_mean_ps']:.2f} ps, "
          f"worst {figures['master_error_max_ps']:.2f} ps, worst from the PD's decision point "
          f"{figures['master_decision_error_max_ps']:.2f} ps (offset {params['off_pd_s'] * 1e12:.2f} ps), "
          f"line LSB {line_lsb * 1e12:.2f} ps")
    window_step = loopmeasure.time_steps(fast_time, decoded[-WINDOW].time)
    run_step = loopmeasure.time_steps(fast_time, decoded[0].time)
    print(f"# time step of the step run (ps, median and largest): {window_step[0] * 1e12:.1f} and "
          f"{window_step[1] * 1e12:.1f} over the last {WINDOW} updates, {run_step[0] * 1e12:.1f} and "
          f"{run_step[1] * 1e12:.1f} from the first update, where the narrowest pulse is sought")
    print(f"step_run_cpu_s = {seconds:.0f}")


def step_while_locked(env, params, offsets, edges):
    """The step run with a period step once the replica is held: the logic climbs, locks and holds r with MON
    on transistors, the period then lengthens while the loop stays locked, and the logic checks r again."""
    summary, band, lock, replica = settling_run(env, params, offsets, edges)
    model, failed = model_figures(env, params, ("warm_step_500",),
                                  ("step_codes", "step_valid", "step_replica", "step_replica_band", "step_update",
                                   "step_s", "step_valid_update"), warm_offset=STEP)
    if failed:
        print(f"# model cases that failed: {', '.join(failed)}")
    step_index = model["step_update"]
    after_period = LOOP_PERIOD + model["step_s"]
    model_valid = model["step_valid"].index(1)
    model_recheck = model["step_valid_update"] - step_index
    model_replica = (model["step_replica"][-1], model["step_replica_band"])

    # reset, the climb, the hold and the re-check by the model's count, then WINDOW held and MARGIN
    start = lock - STEP
    if start < 0:
        raise BenchError(f"lock code {lock} leaves no room for a {STEP}-code step in band {band}")
    updates = model["step_valid_update"] + WINDOW + MARGIN
    stop = RESET_UNTIL + step_index * UPDATE + (updates - step_index) * 8 * after_period
    step_time = FIRST_RISE + step_index * UPDATE - 1.5 * LOOP_PERIOD
    fast_time, fast, decoded, clock_rises, seconds = transistor_run(env, params, "period_step", band, start, stop,
                                                                    step=(step_time, after_period))
    line_lsb = 8 * params["element_lsb_s"]
    edge = next(edge for edge in loopdeck.reference_edges(LOOP_PERIOD, stop, (step_time, after_period))
                if edge >= step_time)
    figures = loopmeasure.period_step_figures(fast_time, fast, decoded, clock_rises, (LOOP_PERIOD, after_period),
                                              env["vdd"], line_lsb, step_index, edge, replica, model_replica,
                                              window_updates=WINDOW, decision_offset=params["off_pd_s"])
    chosen = figures["replica"]
    print(f"# period step run on transistors at {env['corner']} ({env['source']}): band {band} code {start} to lock "
          f"code {lock}, period {LOOP_PERIOD * 1e12:.1f} to {after_period * 1e12:.1f} ps "
          f"({model['step_s'] / line_lsb:.2f} line LSBs) from {edge * 1e9:.3f} ns in update {step_index} (clock rise "
          f"{clock_rises[step_index] * 1e9:.3f} ns), {updates} updates by the model's count ({model['step_valid_update']} "
          f"to rep_valid after the step, {WINDOW} held, {MARGIN} of margin), {len(decoded)} run")
    print(f"# {figures['counts'].count(8)} of {len(figures['counts'])} updates with eight line edges, climb of the "
          f"right sign {int(figures['sign_ok'])}, dither after the step on the right side {int(figures['step_sign_ok'])}, "
          f"codes before the step {[int(update.code) for update in decoded[step_index - 4:step_index]]}, final codes "
          f"{[int(update.code) for update in decoded[-8:]]}")
    print(f"# replica: lock at update {figures['lock_update']}, rep_valid at update {figures['valid_update']} (model "
          f"{model_valid}), r = {figures['held_before'][0]} in band {figures['held_before'][1]} held before the step "
          f"(settling run r = {replica[0]} in band {replica[1]}), rep_valid fell at update {figures['drop_update']} "
          f"(model {model.get('step_drop_update')}) and rose again at update {figures['valid_again_update']} (model "
          f"{model['step_valid_update']}), r = {chosen[0]} in band {chosen[1]} at the end (model {model_replica[0]} "
          f"in band {model_replica[1]}), held {figures['held_updates']} updates")
    print(f"# r on transistors by update: {[int(update.replica) for update in decoded]}")
    print(f"# r in the model by update: {model['step_replica'][:len(decoded)]}")
    print("# locked: the climb, r held within one of the settling run's before the step, the dither moved the "
          "right way, rep_valid fell and rose again, lock kept throughout, and one r held over the last "
          f"{WINDOW} updates within one of the model's, with the master bracketing the PD's decision point")
    figures["locked"] = int(summary["locked"] and figures["locked"])
    print_figures(figures, ("locked", "replica_phase_error_ps", "min_pulse_pct", "power_mw", "power_core_mw", "power_io_mw"))
    if figures["valid_again_update"] is None:
        print(f"# no re-check seen on transistors: {figures['recheck_updates']} updates, the run's own from the step, "
              "is a lower bound")
    print(f"# settling of the re-check, period step to rep_valid high again: transistors {figures['recheck_updates']} "
          f"updates, model {model_recheck}")
    print(f"settle_error_pct = {loopmeasure.settle_error_pct(figures['recheck_updates'], model_recheck):.2f}")
    print(f"# replica error (ps, line delay minus the new period): transistors "
          f"{figures['replica_phase_error_signed_ps']:.2f} at r = {chosen[0]}, model "
          f"{linefit.replica_error_ps(params, chosen[1], chosen[0], after_period):.2f} at r = {chosen[0]}")
    print(f"# master error over the last {WINDOW} updates: mean {figures['master_error_mean_ps']:.2f} ps, worst "
          f"{figures['master_error_max_ps']:.2f} ps, worst from the PD's decision point "
          f"{figures['master_decision_error_max_ps']:.2f} ps, line LSB {line_lsb * 1e12:.2f} ps")
    print("# the narrowest pulse is sought from the first update and given against the longer period")
    print(f"step_run_cpu_s = {seconds:.0f}")


def full_run(env, params):
    """The whole loop on transistors from the warm start until the replica has been held four updates."""
    model, failed = model_figures(env, params, ("warm_start_500",), ("warm_codes", "warm_lock_time_ns"))
    if failed:
        print(f"# model cases that failed: {', '.join(failed)}")
    preset = warm_parameters(params_from_dict(params), WARM_OFFSET)
    band, start = preset["PRESET_BAND"], preset["PRESET_CODE"]
    # the model's time to lock with the replica chosen, and sixteen updates of margin for a longer search
    stop = max(160 * LOOP_PERIOD, RESET_UNTIL + 3 * UPDATE + model["warm_lock_time_ns"] * 1e-9 + 16 * UPDATE)
    fast_time, fast, decoded, clock_rises, seconds = transistor_run(env, params, "full", band, start, stop)
    line_lsb = 8 * params["element_lsb_s"]
    figures = loopmeasure.loop_figures(fast_time, fast, decoded, clock_rises, LOOP_PERIOD, env["vdd"], line_lsb,
                                       decision_offset=params["off_pd_s"])
    transistor = loopmeasure.settle_updates([update.code for update in decoded])
    modelled = loopmeasure.settle_updates(model["warm_codes"])
    replica = decoded[-1].replica
    print(f"# full run on transistors at {env['corner']} ({env['source']}): warm start band {band} code {start}, "
          f"settling {transistor} updates ({modelled} in the model), replica held {figures['held_updates']} updates "
          f"at r = {replica}")
    print_figures(figures, ("locked", "replica_phase_error_ps", "min_pulse_pct", "power_mw", "power_core_mw", "power_io_mw"))
    print(f"settle_error_pct = {loopmeasure.settle_error_pct(transistor, modelled):.2f}")
    print(f"# replica error at r = {replica} (ps): transistors {figures['replica_phase_error_signed_ps']:.2f}, model "
          f"{linefit.replica_error_ps(params, decoded[-1].replica_band, replica, LOOP_PERIOD):.2f}")
    print(f"# master error over the last four updates: mean {figures['master_error_mean_ps']:.2f} ps, worst "
          f"{figures['master_error_max_ps']:.2f} ps, worst from the PD's decision point "
          f"{figures['master_decision_error_max_ps']:.2f} ps, line LSB {line_lsb * 1e12:.2f} ps")
    print(f"loop_cpu_s = {seconds:.0f}")


def fit_in_loop(env, period):
    """Detector offsets, the line fit, and the fit moved onto the loop's own taps at this period's lock."""
    offsets = pdchar.detector_offsets(env["header"], env["netlist"], env["dir"] / "detectors", env["vdd"], LOOP_PERIOD)
    fitted = linefit.fit_line(env["header"], env["netlist"], env["dir"] / "line", env["vdd"], env["corner"], offsets,
                              frequencies=(1 / period,), source=env["source"])
    found = lock_band(params_from_dict(fitted), period)
    if found is None:
        # a line that cannot hold the period is moved at its measured code nearest to it
        band, code, _ = min(fitted["measured"], key=lambda point: abs(point[2] - period))
        print(f"# no band of the fitted line holds {1e-6 / period:.0f} MHz; the loop's taps are measured at "
              f"band {band} code {code}")
    else:
        band, code = found
    edges = edgechar.edge_delays(env["header"], env["netlist"], env["dir"] / "edges", env["vdd"], period, band, code)
    line = master_delay(params_from_dict(fitted), band, code)
    delta = (edges["master_line_s"] + edges["replica_line_s"]) / 2 - line
    fitted, params, added = linefit.in_loop_measured(env["header"], env["netlist"], env["dir"] / "line", env["vdd"],
                                                     fitted, delta, offsets, period)
    print("\n".join(linefit.describe(fitted, offsets, edges)))
    if added:
        print(f"# codes measured for the lock on the loop's taps: {', '.join(f'band {b} code {c}' for b, c in added)}")
    error, error_band, error_code = linefit.fit_error(fitted)
    plain, plain_band, plain_code = linefit.fit_error(fitted, bow=False)
    print(f"# fit minus line at its worst measured code: {error * 1e12:.2f} ps at band {error_band} code "
          f"{error_code}; the single bits' sum alone {plain * 1e12:.2f} ps at band {plain_band} code {plain_code}")
    print(f"fit_error_ps = {error * 1e12:.2f}")
    print(f"# detector offsets measured here: PD {offsets['off_pd_s'] * 1e12:.2f} ps against the line, "
          f"{offsets['off_pd_pin_s'] * 1e12:.2f} ps at its pins; MON {offsets['off_mon_s'] * 1e12:.2f} ps and "
          f"{offsets['off_mon_pin_s'] * 1e12:.2f} ps")
    print(f"# line at band {band} code {code}: {line * 1e9:.4f} ns on the line bench, tap to tap in the loop's "
          f"surroundings master {edges['master_line_s'] * 1e9:.4f} ns and replica {edges['replica_line_s'] * 1e9:.4f} ns")
    print(f"# {params['source']}: band 0 code 0 {params['bands'][0]['d0_s'] * 1e9:.3f} ns, element LSB "
          f"{params['element_lsb_s'] * 1e12:.2f} ps")
    return params, offsets, edges


def main(mode):
    env = environment()
    print(f"# {mode} bench at {env['corner']}, temperature {env['temp']:g} C, {env['source']} netlist {env['netlist']}")
    params, offsets, edges = fit_in_loop(env, 1 / 400e6 if mode == "model" else LOOP_PERIOD)
    if mode == "model":
        # the cold start alone, so a line that cannot hold 500 MHz still gives its figure
        model, failed = model_figures(env, params, ("cold_start_400",), ("run_us",))
        if failed:
            print(f"# model cases that failed: {', '.join(failed)}")
        if model.get("lock_time_us") is None:
            # no lock in the whole run: the lock time is longer than the run, which is what is printed
            print(f"# no lock with rep_valid within the {model['run_us']:.1f} us run at 400 MHz")
            print(f"lock_time_us = {model['run_us']:.3f}")
        else:
            print(f"lock_time_us = {model['lock_time_us']:.3f}")
    elif mode == "loop":
        two_run(env, params, offsets, edges)
    elif mode == "loop-step":
        step_while_locked(env, params, offsets, edges)
    else:
        full_run(env, params)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop", "loop-step", "loop-full"):
        raise SystemExit("usage: dabtap_bench.py model|loop|loop-step|loop-full")
    try:
        main(sys.argv[1])
    except (BenchError, waves.WaveError, linechar.LineBenchError, RuntimeError, ValueError, OSError) as failure:
        # the message must not read as a figure
        print(f"dabtap bench stopped: {failure}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
