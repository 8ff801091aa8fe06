"""Runs each block's shortest bench at the range crossings and writes doc/crossings.md from the runs."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
SIGNOFF_CONFIG = "signoff/dabtap.toml"
RUNS = "build/crossings"
DOCUMENT = "doc/crossings.md"

# blocks by bench, in the document's order
BLOCKS = {
    "line": ["dly_elem", "tap_buf", "bias_gen"],
    "bias": ["bias_gen"],
    "taps": ["the replica line"],
    "refloss": ["ref_buf", "refloss_det"],
    "pd": ["pd_msff", "tspc_div8"],
    "retime": ["rep_retime", "logic_io"],
}

# switches that turn a bench into its long form
LONG_FORMS = ("LINE_SWEEP", "RETIME_SEQUENCE")

RECORD_KEYS = ("figures", "failure", "out", "netlist", "cpu_s")

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)=(\S+)$")


class CrossingsError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"no such configuration: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path} is not valid TOML: {error}") from None


def included(config_path, root="."):
    """A configuration and every file it includes, as (path, contents)."""
    found = []
    pending = [Path(config_path)]
    while pending:
        path = pending.pop(0)
        if path in (seen for seen, _ in found):
            continue
        data = load(path if path.is_absolute() else Path(root) / path)
        found.append((path, data))
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
    return found


def rows(config_path, root="."):
    """Every [[spec]] row of a configuration and the files it includes."""
    found = []
    for path, data in included(config_path, root):
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row or "." not in row["figure"]:
                raise CrossingsError(f"{path} has a [[spec]] row without a name or a BENCH.NAME figure: {row!r}")
            found.append(row)
    return found


def corner_names(config_path, root="."):
    return [corner["name"] for _, data in included(config_path, root) for corner in data.get("corner", [])]


def check_copies(crossings, signoff):
    """Problems that make the crossing runs differ from the benches that sign-off runs."""
    problems = []
    for key in ("library", "spice"):
        if crossings.get(key) != signoff.get(key):
            problems.append(f"[{key}] differs from the sign-off configuration's")
    theirs = {bench["name"]: bench for bench in signoff.get("bench", [])}
    ours = {bench["name"]: bench for bench in crossings.get("bench", [])}
    for name, bench in ours.items():
        if name not in theirs:
            problems.append(f"bench {name} is not in the sign-off configuration")
        elif bench != theirs[name]:
            problems.append(f"bench {name} is not an exact copy of the sign-off configuration's")
    for name in BLOCKS:
        if name in theirs and name not in ours:
            problems.append(f"bench {name} is in the sign-off configuration but not copied here")
    if not crossings.get("corner"):
        problems.append("no [[corner]] entries")
    return problems


def parse_output(text, bench, corner):
    """(figures, failure) from what `signoff sim` printed for one bench at one corner.

    Figures map each name to its printed text. A summary line that does not read as name=number pairs
    is taken as signoff's reason for a failed run. Both are None when no summary line is there.
    """
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        body = line[len(prefix):].strip()
        figures = {}
        for item in body.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                return None, body
            try:
                float(match.group(2))
            except ValueError:
                return None, body
            figures[match.group(1)] = match.group(2)
        if not figures:
            return None, body or "an empty summary line"
        return figures, None
    return None, None


def last_lines(text, count=2):
    kept = [line.strip() for line in text.splitlines() if line.strip()]
    return " / ".join(kept[-count:])


def netlist_kinds(out):
    """Kinds of netlist that signoff used (schematic, extracted, ...), from the run's netlists folder."""
    folder = Path(out) / "netlists"
    kinds = sorted({path.name.split(".")[-2] for path in folder.glob("*.*.spice")}) if folder.is_dir() else []
    return ", ".join(kinds) if kinds else "unknown"


def outcome(exit_code, text, bench, corner):
    """(figures, failure reason) of one run; a run without figures or with a non-zero exit failed."""
    figures, failure = parse_output(text, bench, corner)
    if exit_code != 0:
        return None, failure or f"signoff exited with {exit_code}: {last_lines(text) or 'no output'}"
    if figures is None:
        return None, failure or f"signoff printed no figures for {bench} at {corner}: {last_lines(text) or 'no output'}"
    return figures, None


def run_one(bench, corner, config, runs):
    out = Path(runs) / f"{bench}-{corner}"
    log = Path(runs) / f"{bench}-{corner}.log"
    record = Path(runs) / f"{bench}-{corner}.json"
    record.unlink(missing_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    environment = {name: value for name, value in os.environ.items() if name not in LONG_FORMS}

    # wait4 on the pid gives the CPU of signoff and every simulator it waited for
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            handle.write(f"could not start signoff: {error}\n")
            exit_code, cpu = 127, 0.0
        else:
            _, status, usage = os.wait4(process.pid, 0)
            exit_code = os.waitstatus_to_exitcode(status)
            process.returncode = exit_code
            cpu = usage.ru_utime + usage.ru_stime
    wall = time.monotonic() - start

    text = log.read_text().replace(os.getcwd() + os.sep, "")
    figures, failure = outcome(exit_code, text, bench, corner)
    result = {"bench": bench, "corner": corner, "out": str(out), "log": str(log), "command": command,
              "exit": exit_code, "cpu_s": round(cpu, 1), "wall_s": round(wall, 1),
              "netlist": netlist_kinds(out), "figures": figures, "failure": failure}
    record.write_text(json.dumps(result, indent=1) + "\n")
    state = "ran" if failure is None else f"FAILED: {failure}"
    print(f"{bench} at {corner}: {state} ({cpu:.0f} CPU s, {wall:.0f} s)", flush=True)
    return result


def applies(row, signoff_corners):
    """A row judges the crossings unless it names fewer corners than sign-off runs."""
    named = row.get("corners")
    return named is None or set(signoff_corners) <= set(named)


def judge(text, row):
    """met or missed for a printed figure against a row's min and max."""
    if text is None:
        return "missing"
    try:
        value = float(text)
    except ValueError:
        return "missed"
    if not math.isfinite(value):
        return "missed"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "none"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("samples"):
        text += f" (row over {row['samples']} samples, here one run without mismatch)"
    return text


def corner_text(corner):
    passives = {corner.get(key) for key in ("res", "cap")} - {None}
    passive = "/".join(sorted(passives)) or "typical"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passive} passives"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return text


def block_section(bench, corners, records, bench_rows, signoff_corners):
    """A table of one bench's rows at every crossing, and the list of its misses and failed runs."""
    judged = [row for row in bench_rows if applies(row, signoff_corners)]
    skipped = [row for row in bench_rows if not applies(row, signoff_corners)]
    lines, misses = [], []
    for corner in corners:
        name = corner["name"]
        record = records.get(name)
        if record is None:
            lines.append([name, *["not run"] * len(judged), "", "", ""])
            misses.append(f"{bench} bench at {name}: not run")
            continue
        if record["failure"] is not None:
            cells = ["failed"] * len(judged)
            misses.append(f"{bench} bench at {name}: failed, {record['failure']}")
        else:
            cells = []
            for row in judged:
                value = record["figures"].get(row["figure"].split(".", 1)[1])
                verdict = judge(value, row)
                cells.append(f"{value} {verdict}" if value is not None else "missing")
                if verdict != "met" and not row.get("stretch"):
                    misses.append(f"{row['name']} ({bench} bench) at {name}: "
                                  f"{value if value is not None else 'no figure'} against {limit_text(row)}")
        lines.append([name, *cells, record["netlist"], f"{record['cpu_s']:.0f}", f"`{record['out']}`"])

    header = [f"{row['name']}: {row['figure'].split('.', 1)[1]}, {limit_text(row)}" for row in judged]
    text = [f"## {', '.join(BLOCKS.get(bench, [bench]))} ({bench} bench)", ""]
    if not judged:
        text += ["No row of the sign-off configuration judges this bench's figures at the crossings.", ""]
    text += table(["Crossing", *header, "Netlist", "CPU (s)", "Run folder"], lines)
    if skipped:
        text += ["", "Not judged here, because the row holds at fewer corners: " + ", ".join(
            f"{row['name']} ({', '.join(row['corners'])})" for row in skipped) + "."]
    text.append("")
    return text, misses


def document(config, signoff_corners, all_rows, records, unbuilt):
    corners = config["corner"]
    benches = [bench["name"] for bench in config.get("bench", [])]
    order = [name for name in BLOCKS if name in benches] + [name for name in benches if name not in BLOCKS]

    text = ["# Crossings", "",
            "Sign-off runs the specification's corners with the passives following the transistors. Before the "
            "corners count as closed, each block's shortest bench also runs once at the crossings that the "
            "specification's ranges allow, outside CI. `make crossings` runs them from benches/crossings.toml, "
            "whose benches are exact copies of those in signoff/dabtap.toml, two runs at a time, and "
            "scripts/crossings.py writes this page from the runs.", ""]
    text += table(["Crossing", "Transistors, supply, temperature, passives"],
                  [[corner["name"], corner_text(corner)] for corner in corners])
    text += ["",
             "Each figure is judged by the rows of signoff/dabtap.toml and the locked limits it includes, at the "
             "crossing's own temperature. A row that names fewer corners than sign-off runs is not judged "
             "here. CPU is the user and system time of the whole `signoff sim` call and its simulators. The "
             "other figures of each run are in its log beside the run folder. `python3 scripts/crossings.py "
             "--bench NAME` reruns one bench, and `--report-only` rewrites this page from the runs already made.",
             ""]

    sections, misses = [], []
    for bench in order:
        bench_rows = [row for row in all_rows if row["figure"].startswith(bench + ".")]
        section, found = block_section(bench, corners, records.get(bench, {}), bench_rows, signoff_corners)
        sections += section
        misses += found

    text += ["## Misses and failures", ""]
    text += [f"- {miss}" for miss in misses] if misses else ["Every run finished and met every row."]
    text.append("")
    text += sections
    if unbuilt:
        text += ["## Not run yet", ""]
        text += [f"- {', '.join(BLOCKS[name])} ({name} bench): the bench is not in signoff/dabtap.toml yet."
                 for name in unbuilt]
        text.append("")
    return "\n".join(text), misses


def read_records(runs, config):
    records = {}
    for bench in config.get("bench", []):
        for corner in config["corner"]:
            path = Path(runs) / f"{bench['name']}-{corner['name']}.json"
            if path.is_file():
                try:
                    record = json.loads(path.read_text())
                except ValueError as error:
                    raise CrossingsError(f"{path} is not a run record: {error}") from None
                absent = [key for key in RECORD_KEYS if key not in record]
                if absent:
                    raise CrossingsError(f"{path} is not a run record: it lacks {', '.join(absent)}")
                records.setdefault(bench["name"], {})[corner["name"]] = record
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="write the page from the runs already made")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable); the page takes every run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--output", default=DOCUMENT)
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    os.chdir(Path(__file__).resolve().parent.parent)
    try:
        config = load(options.config)
        signoff = load(SIGNOFF_CONFIG)
        problems = check_copies(config, signoff)
        if problems:
            raise CrossingsError("; ".join(problems))
        all_rows = rows(SIGNOFF_CONFIG)
        signoff_corners = corner_names(SIGNOFF_CONFIG)
        theirs = {bench["name"] for bench in signoff.get("bench", [])}
        unbuilt = [name for name in BLOCKS if name not in theirs]

        if not options.report_only:
            Path(options.runs).mkdir(parents=True, exist_ok=True)
            names = [bench["name"] for bench in config["bench"]]
            unknown = set(options.bench or []) - set(names)
            if unknown:
                raise CrossingsError(f"no such bench in {options.config}: {', '.join(sorted(unknown))}")
            pairs = [(name, corner["name"]) for name in names if not options.bench or name in options.bench
                     for corner in config["corner"]]
            with ThreadPoolExecutor(options.jobs) as pool:
                list(pool.map(lambda pair: run_one(*pair, options.config, options.runs), pairs))

        records = read_records(options.runs, config)
        text, misses = document(config, signoff_corners, all_rows, records, unbuilt)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(options.output).write_text(text)
    print(f"wrote {options.output}")
    for miss in misses:
        print(f"  {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
