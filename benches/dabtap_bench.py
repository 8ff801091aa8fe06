"""Block runs at the corner, the fitted model, and the whole loop on transistors (benches model and loop)."""

import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import linechar  # noqa: E402
import loopdeck  # noqa: E402
import loopmeasure  # noqa: E402
import waves  # noqa: E402
from model.cosim import run_cases, warm_parameters  # noqa: E402
from model.params import params_from_dict  # noqa: E402

KIT = "ihp-sg13g2"
LOOP_PERIOD = 2e-9
WARM_OFFSET = 8
SUBCIRCUITS = ("dly_elem", "tap_buf", "ref_buf", "pd_msff", "tspc_div8", "refloss_det", "rep_retime", "logic_io")


class BenchError(RuntimeError):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff/dabtap.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def environment():
    """The corner, header and netlist that signoff set; anything unknown or missing stops the bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    corner = os.environ["SIGNOFF_CORNER"]
    known = corners()
    if corner not in known:
        raise BenchError(f"unknown corner {corner!r}; the corners are {', '.join(known)}")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    models = [line for line in header.read_text().splitlines() if line.lower().startswith((".lib", ".include"))]
    if not models or any(f"/{KIT}/" not in line for line in models if "libs.tech" in line or ".lib" in line.lower()):
        raise BenchError(f"the header does not load the {KIT} kit's models")
    text = netlist.read_text().lower()
    absent = [name for name in SUBCIRCUITS if f".subckt {name} " not in text]
    if absent:
        raise BenchError(f"the netlist lacks the cells {', '.join(absent)}")
    kit = os.environ.get("PDK", KIT)
    if kit != KIT:
        raise BenchError(f"the kit is {kit!r}; this bench is for {KIT}")
    return {"corner": corner, "header": header, "netlist": netlist, "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}


def characterize(env):
    """Master line delay at code 0 and at each single bit, every band, at this corner."""
    points = [(band, code) for band in range(4) for code in (0, 1, 2, 4, 8, 16, 32, 63)]
    return linechar.line_delays(env["header"], env["netlist"], env["dir"] / "line", env["vdd"], points)


def fit(delays, corner):
    """Model parameters: per band the code-0 delay and six single-bit weights; the rest is not measured yet."""
    bands = []
    for band in range(4):
        d0 = delays[(band, 0)]
        weights = [delays[(band, 1 << bit)] - d0 for bit in range(6)]
        if min(weights) <= 0:
            raise BenchError(f"band {band}: a bit weight is not positive ({weights})")
        bands.append({"d0_s": d0, "w_s": weights})
    lsb = sum(band["w_s"][0] for band in bands) / 4 / 8
    return {
        "source": f"fit to the master line at {corner} (schematic)",
        "description": "Detector offsets and noise are not measured yet and are set to zero.",
        "bands": bands,
        "element_lsb_s": lsb,
        "off_pd_s": 0.0,
        "off_mon_s": 0.0,
        "noise_sigma_s": 0.0,
        "edge_window_s": 1e-14,
    }


def model_delay(params, band, code):
    entry = params["bands"][band]
    return entry["d0_s"] + sum(weight for bit, weight in enumerate(entry["w_s"]) if code >> bit & 1)


def refine(env, params, period):
    """Measure the band around the model's lock code and shift that band's d0 so the model crosses T there.

    The single-bit weights add up to more than the line's full span (the middle node's slew grows with
    its load), so the bit model alone can put the lock a few codes off.
    """
    preset = warm_parameters(params_from_dict(params))
    band, guess = preset["PRESET_BAND"], preset["PRESET_CODE"] + WARM_OFFSET
    codes = [code for code in range(guess - 5, guess + 6) if 0 <= code <= 63]
    measured = linechar.line_delays(env["header"], env["netlist"], env["dir"] / "line_local", env["vdd"],
                                    [(band, code) for code in codes], name="line_local")
    crossing = next((code for code in codes if measured[(band, code)] >= period), None)
    if crossing is None or crossing == codes[0]:
        raise BenchError(f"band {band}: the line does not cross {period * 1e9:.3g} ns within codes {codes[0]} to {codes[-1]}")
    shift = measured[(band, crossing)] - model_delay(params, band, crossing)
    params["bands"][band]["d0_s"] += shift
    params["description"] += (f" Band {band}'s d0 is shifted by {shift * 1e12:.1f} ps so that the model crosses "
                              f"{period * 1e9:.3g} ns at code {crossing}, as the line does.")
    return crossing, shift


def compile_logic(folder, band, code):
    """The logic as a Verilator library for d_cosim, booting a warm start at (band, code).

    Icarus through d_cosim (ivlng) spun in its step() once the logic was clocked, which made the loop
    run several times slower, so the loop bench builds the logic with Verilator instead.
    """
    build = folder / "logic_build"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/loop_ctrl.sv")]
    command = ["ngspice", "vlnggen", f"-GPRESET_BAND={band}", f"-GPRESET_CODE={code}", "-GWARM_START=1",
               "--top-module", "loop_ctrl", *sources]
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
    start = time.monotonic()
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {bad[0] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return seconds, text


def loop_run(env, params, model):
    folder = env["dir"] / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    preset = warm_parameters(params_from_dict(params))
    band, start = preset["PRESET_BAND"], preset["PRESET_CODE"]
    lock = start + WARM_OFFSET
    library = compile_logic(folder, band, start)
    # reset, three logic cycles to leave it, the model's time to lock with the replica chosen, then
    # six more updates so that the replica is seen held for four
    update = 8 * LOOP_PERIOD
    reset_until = 20e-9
    stop = max(160 * LOOP_PERIOD, reset_until + 3 * update + model["warm_lock_time_ns"] * 1e-9 + 6 * update)
    text = loopdeck.deck(env["header"], env["netlist"], ROOT, library, LOOP_PERIOD, stop, reset_until=reset_until,
                         tmax=LOOP_PERIOD / 50, fine_start=stop - 5 * update, fine_step=LOOP_PERIOD / 200,
                         slow_step=0.5e-9)
    seconds, log = run_ngspice(folder, text, "loop")
    fast_names = [f"v({node})" for node in loopdeck.FAST_NODES] + ["i(vdd)"]
    fast_time, fast = waves.read_wrdata(folder / "fast.dat", fast_names)
    slow_time, slow = waves.read_wrdata(folder / "slow.dat", [f"v({node})" for node in loopdeck.SLOW_NODES])
    clock_rises = waves.crossings(fast_time, fast["v(clk_div8)"], env["vdd"] / 2, "rise")
    decoded = loopmeasure.decode_updates(slow_time, slow, clock_rises, env["vdd"])
    line_lsb = 8 * params["element_lsb_s"]
    figures = loopmeasure.loop_figures(fast_time, fast, decoded, clock_rises, LOOP_PERIOD, env["vdd"], line_lsb)
    with (env["dir"] / "trace.csv").open("w") as handle:
        handle.write("time_ns,code,band,replica,replica_band,lock,rep_valid,cal_fail,run\n")
        for update in decoded:
            handle.write(f"{update.time * 1e9:.3f},{update.code},{update.band},{update.replica},{update.replica_band},"
                         f"{int(update.lock)},{int(update.rep_valid)},{int(update.cal_fail)},"
                         f"loop bench at {env['corner']} (schematic)\n")
    return figures, decoded, {"band": band, "lock_code": lock, "start_code": start, "cpu_s": seconds}


def model_figures(env, params, cases, needed):
    """The logic under cocotb with the fitted model: the cold start at 400 MHz or the 500 MHz phase step."""
    folder = env["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = env["dir"] / "params.json"
    params_path.write_text(json.dumps(params, indent=2))
    figures_path = folder / "figures.json"
    results = run_cases(folder, params_path, cases, figures_path)
    failed = [name for name, passed in results if not passed]
    figures = json.loads(figures_path.read_text()) if figures_path.is_file() else {}
    for key in needed:
        if figures.get(key) is None:
            raise BenchError(f"the model run gave no {key}" + (f" (failed cases: {', '.join(failed)})" if failed else ""))
    return figures, failed


def main(mode):
    env = environment()
    delays = characterize(env)
    params = fit(delays, env["corner"])
    full = {band: model_delay(params, band, 63) - delays[(band, 63)] for band in range(4)}
    print(f"# {mode} bench at {env['corner']}, temperature {env['temp']:g} C, schematic netlist {env['netlist']}")
    print(f"# line fit: band 0 code 0 {params['bands'][0]['d0_s'] * 1e9:.3f} ns, element LSB "
          f"{params['element_lsb_s'] * 1e12:.2f} ps; bit model minus line at code 63: "
          + ", ".join(f"band {band} {error * 1e12:.0f} ps" for band, error in full.items()))
    if mode == "loop":
        crossing, shift = refine(env, params, LOOP_PERIOD)
        print(f"# 500 MHz lock code {crossing} measured on the line; model band d0 shifted by {shift * 1e12:.1f} ps")
    # the model bench needs the cold start alone, so a line that cannot hold 500 MHz still gives its figure
    if mode == "model":
        model, failed = model_figures(env, params, ("cold_start_400",), ("run_us",))
    else:
        model, failed = model_figures(env, params, ("warm_start_500",), ("warm_codes", "warm_lock_time_ns"))
    if failed:
        print(f"# model cases that failed: {', '.join(failed)}")
    if mode == "model":
        if model.get("lock_time_us") is None:
            # no lock in the whole run: the lock time is longer than the run, which is what is printed
            print(f"# no lock with rep_valid within the {model['run_us']:.1f} us run at 400 MHz")
            print(f"lock_time_us = {model['run_us']:.3f}")
        else:
            print(f"lock_time_us = {model['lock_time_us']:.3f}")
        return
    figures, decoded, run = loop_run(env, params, model)
    transistor = loopmeasure.settle_updates([update.code for update in decoded])
    modelled = loopmeasure.settle_updates(model["warm_codes"])
    print(f"# warm start band {run['band']} code {run['start_code']}, lock code {run['lock_code']}; "
          f"settling {transistor} updates on transistors, {modelled} in the model")
    for name in ("locked", "replica_phase_error_ps", "min_pulse_pct", "power_mw"):
        value = figures[name]
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"settle_error_pct = {loopmeasure.settle_error_pct(transistor, modelled):.2f}")
    print(f"# master error over the last updates: mean {figures['master_error_mean_ps']:.2f} ps, worst "
          f"{figures['master_error_max_ps']:.2f} ps, line LSB {8 * params['element_lsb_s'] * 1e12:.2f} ps; replica worst "
          f"{figures['replica_phase_error_max_ps']:.2f} ps")
    print(f"loop_cpu_s = {run['cpu_s']:.0f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise SystemExit("usage: dabtap_bench.py model|loop")
    try:
        main(sys.argv[1])
    except (BenchError, waves.WaveError, linechar.LineBenchError, RuntimeError, ValueError, OSError) as failure:
        # the message must not read as a figure
        print(f"dabtap bench stopped: {failure}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
