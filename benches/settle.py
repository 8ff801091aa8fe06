"""The settling run: the logic in Icarus around a behavioural loop fitted at the corner."""

import argparse
import json
import math
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from loopmeasure import settle_updates  # noqa: E402
from model.loop import encode_replica_word, master_delay  # noqa: E402
from model.params import params_from_dict  # noqa: E402
from waves import WaveError  # noqa: E402

BENCH = ROOT / "benches" / "settle_tb.sv"
DELAY_KEYS = ("ref_buf_s", "tap_buf_s", "divider_s", "clk_to_q_s", "off_pd_s", "off_mon_s")
# rep_retime moves an element's code 174 to 377 ps after its tap rises, over the corners. Any value
# inside the element's idle window gives the same decisions, and the bench counts a load outside it.
LATCH_S = 0.3e-9
TRACE_FIELDS = ("update", "time_fs", "rst_n", "code", "band", "r", "replica_band", "upd", "lock", "rep_valid",
                "cal_fail", "applied_r", "applied_band")


class SettleError(RuntimeError):
    pass


def line_table(params):
    """Master line delay in fs for every (band, code), band * 64 + code.

    A band the fit read at codes 0 and 1 only gets its binary stand-in, which the bench needs in every entry;
    settle_run refuses a run that enters such a band.
    """
    line = params_from_dict(params)
    table = []
    for band in range(4):
        for code in range(64):
            delay = line.curve_s[band][code] if band in line.unswept else master_delay(line, band, code)
            if not (math.isfinite(delay) and 0 < delay < 1e-6):
                raise SettleError(f"line delay {delay!r} s at band {band} code {code} is not usable")
            table.append(round(delay * 1e15))
    return table


def write_table(table, path):
    lines = ["// master line delay in fs, entry band * 64 + code"] + [f"{value:08x}" for value in table]
    Path(path).write_text("\n".join(lines) + "\n")


def _femto(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SettleError(f"{name} must be a finite number of seconds, got {value!r}")
    return round(value * 1e15)


def check_delays(delays, period):
    missing = [key for key in DELAY_KEYS if key not in delays]
    if missing:
        raise SettleError(f"delays lack {', '.join(missing)}")
    femto = {key: _femto(delays[key], key) for key in DELAY_KEYS}
    for key in ("ref_buf_s", "tap_buf_s", "divider_s", "clk_to_q_s"):
        if femto[key] < 0:
            raise SettleError(f"{key} must not be negative, got {delays[key]!r}")
    femto["latch_s"] = _femto(delays.get("latch_s", LATCH_S), "latch_s")
    # the latches close when the tap falls, so a slower load would never happen
    if not 0 <= femto["latch_s"] < _femto(period, "period") / 2:
        raise SettleError(f"latch_s {femto['latch_s'] * 1e-15!r} s must lie within half the period")
    return femto


def build(folder, preset_band, preset_code):
    if not (0 <= preset_band <= 3 and 0 <= preset_code <= 63):
        raise SettleError(f"preset band {preset_band} code {preset_code} is outside bands 0..3 and codes 0..63")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SettleError(f"no RTL in {ROOT / 'rtl'}")
    binary = folder / "settle.vvp"
    log = folder / "build.log"
    command = ["iverilog", "-g2012", "-s", "settle_tb", "-o", str(binary),
               f"-Psettle_tb.PRESET_BAND={preset_band}", f"-Psettle_tb.PRESET_CODE={preset_code}",
               str(BENCH), *sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SettleError(f"cannot start iverilog: {error}") from error
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise SettleError(f"iverilog could not build the settling bench; see {log}")
    return binary


def simulate(folder, binary, table_path, period, femto, max_updates):
    trace = folder / "trace.csv"
    trace.unlink(missing_ok=True)
    log = folder / "run.log"
    arguments = [f"+period_fs={_femto(period, 'period')}", f"+table={table_path}", f"+trace={trace}",
                 f"+max_updates={max_updates}"]
    arguments += [f"+{key[:-2]}_fs={value}" for key, value in femto.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise SettleError(f"cannot start vvp: {error}") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        reason = next((line for line in (done.stdout + done.stderr).splitlines() if "settle_tb:" in line),
                      f"exit {done.returncode}")
        raise SettleError(f"the settling run failed: {reason.strip()}; see {log}")
    return trace


def read_trace(path):
    """Updates and the closing line's fields from the bench's trace."""
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"the bench wrote no trace at {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != TRACE_FIELDS:
        raise SettleError(f"{path} does not start with the trace header")
    updates = []
    released = None
    ending = None
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("# end "):
            fields = line.split()
            if ending is not None or len(fields) != 7 or fields[2] not in ("held", "limit"):
                raise SettleError(f"{path}:{number}: unreadable end line '{line}'")
            ending = {"reason": fields[2], "updates": int(fields[4]), "retime_violations": int(fields[6])}
            continue
        try:
            values = [int(field) for field in line.split(",")]
        except ValueError:
            raise SettleError(f"{path}:{number}: unreadable line '{line}'") from None
        if len(values) != len(TRACE_FIELDS) or ending is not None:
            raise SettleError(f"{path}:{number}: unexpected line '{line}'")
        row = dict(zip(TRACE_FIELDS, values))
        if not row["rst_n"]:
            continue
        if released is None:
            released = row["update"]
        updates.append({"index": row["update"] - released, "time": row["time_fs"] * 1e-15,
                        **{name: row[name] for name in TRACE_FIELDS[3:]}})
        for flag in ("upd", "lock", "rep_valid", "cal_fail"):
            updates[-1][flag] = bool(row[flag])
    if ending is None:
        raise SettleError(f"{path} has no end line; the run stopped early")
    if len(updates) != ending["updates"]:
        raise SettleError(f"{path} holds {len(updates)} updates after reset, the end line says {ending['updates']}")
    return updates, ending


def check_bands(updates, unswept):
    """Fail a run whose master or replica entered a band that the fit did not sweep."""
    for update in updates:
        entered = {update[key] for key in ("band", "replica_band", "applied_band")} & set(unswept)
        if entered:
            raise SettleError(f"update {update['index']} entered band {min(entered)}, which the fit read at "
                              "codes 0 and 1 only")


def replica_error(table, r, band, period):
    """Replica line delay at r minus the period, from the same table the bench used."""
    codes, bands = encode_replica_word(r, band)
    delay = sum(table[64 * element_band + code] for code, element_band in zip(codes, bands)) / 8 * 1e-15
    return delay - period


def summarize(updates, ending, table, period):
    last = updates[-1]
    first_lock = next((update["index"] for update in updates if update["lock"]), None)
    first_valid = next((update["index"] for update in updates if update["rep_valid"]), None)
    lock_kept = first_lock is not None and all(update["lock"] for update in updates[first_lock:])
    no_fail = not any(update["cal_fail"] for update in updates)
    held = ending["reason"] == "held"

    final = [update["code"] for update in updates[-8:]]
    try:
        settled = settle_updates([update["code"] for update in updates])
    except WaveError:
        settled = None
    return {
        "locked": int(held and lock_kept and no_fail),
        "end": ending["reason"],
        "updates": len(updates),
        "band": last["band"],
        "dither_values": sorted(set(final)),
        "dither_centre": (min(final) + max(final)) / 2,
        "r": last["r"],
        "replica_band": last["replica_band"],
        "lock_update": first_lock,
        "rep_valid_update": first_valid,
        "settle_updates": settled,
        "replica_error_ps": replica_error(table, last["r"], last["replica_band"], period) * 1e12,
        "retime_violations": ending["retime_violations"],
    }


def settle_run(params, period, preset_band, preset_code, folder, delays, max_updates=600):
    """Run the settling bench in folder; returns {"trace": one dict per update after reset, "summary": ...}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (isinstance(period, (int, float)) and 0.1e-9 <= period <= 100e-9):
        raise SettleError(f"period {period!r} s is out of range")
    if max_updates < 12:
        raise SettleError("max_updates must allow at least 12 updates")
    femto = check_delays(delays, period)
    table = line_table(params)
    table_path = folder / "line_table.hex"
    write_table(table, table_path)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    binary = build(folder, preset_band, preset_code)
    trace_path = simulate(folder, binary, table_path, period, femto, max_updates)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    updates, ending = read_trace(trace_path)
    check_bands(updates, params_from_dict(params).unswept)
    summary = summarize(updates, ending, table, period)
    summary["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    summary["trace_file"] = str(trace_path)
    return {"trace": updates, "summary": summary}


def main():
    parser = argparse.ArgumentParser(description="settling run with the logic and a fitted behavioural loop")
    parser.add_argument("params", help="model parameter file (JSON)")
    parser.add_argument("delays", help="edge delays and detector offsets in seconds (JSON)")
    parser.add_argument("--period", type=float, default=2e-9)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--max-updates", type=int, default=600)
    arguments = parser.parse_args()
    params = json.loads(Path(arguments.params).read_text())
    delays = json.loads(Path(arguments.delays).read_text())
    summary = settle_run(params, arguments.period, arguments.band, arguments.code, arguments.out, delays,
                         arguments.max_updates)["summary"]
    print(json.dumps(summary, indent=2))
    return 0 if summary["locked"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SettleError, ValueError, OSError) as failure:
        print(f"settling run stopped: {failure}", file=sys.stderr)
        sys.exit(2)
