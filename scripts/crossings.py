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
SUMMARY = "summary.json"
SUMMARY_KEYS = ("runs", "jobs", "wall_s", "cpu_s", "longest_s")

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)=(\S+)$")
MORE = re.compile(r" and (\d+) more$")
LOGGED = re.compile(r"^([A-Za-z_]\w*) *= +(\S+)", re.MULTILINE)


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
    """(figures, failure, hidden) from what `signoff sim` printed for one bench at one corner.

    Figures map each name to its printed text. A summary line that does not read as name=number pairs
    is taken as signoff's reason for a failed run. Both are None when no summary line is there. signoff
    prints the first 30 figures and then "and N more"; hidden is that N.
    """
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        body = line[len(prefix):].strip()
        hidden = 0
        shortened = MORE.search(body)
        if shortened:
            hidden = int(shortened.group(1))
            body = body[:shortened.start()]
        figures = {}
        for item in body.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                return None, line[len(prefix):].strip(), 0
            try:
                float(match.group(2))
            except ValueError:
                return None, line[len(prefix):].strip(), 0
            figures[match.group(1)] = match.group(2)
        if not figures:
            return None, body or "an empty summary line", 0
        return figures, None, hidden
    return None, None, 0


def logged_values(text):
    """{name: text} of the last 'name = number' line of each name in a bench's log, as signoff reads it.

    A name printed once as something other than a finite number is left out, so a row on it misses.
    """
    found, spoiled = {}, set()
    for match in LOGGED.finditer(text):
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            spoiled.add(name)
        found[name] = value
    return {name: value for name, value in found.items() if name not in spoiled}


def bench_log(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def complete(figures, hidden, out, bench, corner):
    """(figures, failure): the summary's figures with the hidden ones read from the bench's own log."""
    log = bench_log(out, bench, corner)
    if log is None:
        return None, f"signoff left {hidden} figures out of its summary and the run has no log in {out}"
    logged = logged_values(log.read_text())
    for name, value in figures.items():
        theirs = logged.get(name.lower())
        if theirs is None or not math.isclose(float(value), float(theirs), rel_tol=1e-3, abs_tol=1e-12):
            return None, f"{log} gives {name} as {theirs}, the summary as {value}"
    if len(logged) < len(figures) + hidden:
        return None, f"{log} holds {len(logged)} figures, the summary names {len(figures) + hidden}"
    # as signoff prints them, to five digits
    return {**{name: f"{float(value):.5g}" for name, value in logged.items()}, **figures}, None


def last_lines(text, count=2):
    kept = [line.strip() for line in text.splitlines() if line.strip()]
    return " / ".join(kept[-count:])


def netlist_kind(path):
    """schematic, extracted, ... for one netlist that signoff gave a run."""
    parts = path.name.split(".")
    if len(parts) == 3:
        return parts[1]
    with open(path) as handle:
        first = handle.readline()
    # signoff names an extraction CELL.spice and heads it with its source
    return "extracted" if "extracted" in first else "unknown"


def netlist_kinds(out):
    """Kinds of netlist that a run used, from its netlists folder: one kind, or the others named by cell."""
    folder = Path(out) / "netlists"
    kinds = {path.name.split(".")[0]: netlist_kind(path) for path in folder.glob("*.spice")} if folder.is_dir() else {}
    if not kinds:
        return "unknown"
    if len(set(kinds.values())) == 1:
        return next(iter(kinds.values()))
    named = [f"{cell} {kind}" for cell, kind in sorted(kinds.items()) if kind != "schematic"]
    return ", ".join(named) + (", others schematic" if "schematic" in kinds.values() else "")


def outcome(exit_code, text, bench, corner, out=None):
    """(figures, failure reason) of one run; a run without figures or with a non-zero exit failed."""
    figures, failure, hidden = parse_output(text, bench, corner)
    if exit_code != 0:
        return None, failure or f"signoff exited with {exit_code}: {last_lines(text) or 'no output'}"
    if figures is None:
        return None, failure or f"signoff printed no figures for {bench} at {corner}: {last_lines(text) or 'no output'}"
    if hidden:
        return complete(figures, hidden, out, bench, corner)
    return figures, None


def tree_state(root="."):
    """The commit of the tree that the runs are made in, and the files that differ from it."""
    def git(*arguments):
        return subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True,
                              check=True).stdout
    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = sorted(line[3:] for line in git("status", "--porcelain").splitlines() if line[3:].strip())
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingsError(f"cannot read the tree's commit: {error}") from None
    if not commit:
        raise CrossingsError("git gave no commit for the tree")
    return {"commit": commit, "changed": changed}


def tree_text(tree):
    if not tree:
        return "a tree that the run did not record"
    text = f"commit {tree['commit']}"
    changed = tree.get("changed", [])
    if changed:
        listed = ", ".join(changed[:-1]) + " and " + changed[-1] if len(changed) > 1 else changed[0]
        text += f" with changes to {listed}"
    return text


def run_one(bench, corner, config, runs, tree=None):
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
    figures, failure = outcome(exit_code, text, bench, corner, out)
    result = {"bench": bench, "corner": corner, "out": str(out), "log": str(log), "command": command,
              "exit": exit_code, "cpu_s": round(cpu, 1), "wall_s": round(wall, 1),
              "netlist": netlist_kinds(out), "tree": tree, "figures": figures, "failure": failure}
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


def runs_text(count):
    return f"{count} run" if count == 1 else f"{count} runs"


def run_text(records, summary):
    """Where and how the runs were made: the tree, and the last full run's times."""
    made = [record for runs in records.values() for record in runs.values()]
    trees = []
    for record in made:
        if record.get("tree") not in trees:
            trees.append(record.get("tree"))
    if len(trees) == 1:
        text = [f"The runs were made on {tree_text(trees[0])}."]
    else:
        text = ["The runs were made on more than one tree: " + "; ".join(
            f"{tree_text(tree)} ({runs_text(sum(record.get('tree') == tree for record in made))})"
            for tree in trees) + "."]
    if summary:
        text.append(f"The last full run made {summary['runs']} runs, {summary['jobs']} at a time, in "
                    f"{summary['wall_s'] / 60:.0f} min of wall time and {summary['cpu_s'] / 60:.0f} CPU-minutes. "
                    f"The runs are independent, so more jobs shorten it down to the longest run, "
                    f"{summary['longest_s'] / 60:.0f} min here.")
    return " ".join(text)


def document(config, signoff_corners, all_rows, records, unbuilt, summary=None):
    corners = config["corner"]
    benches = [bench["name"] for bench in config.get("bench", [])]
    order = [name for name in BLOCKS if name in benches] + [name for name in benches if name not in BLOCKS]

    text = ["# Crossings", "",
            "Sign-off runs the specification's corners with the passives following the transistors. Before the "
            "corners count as closed, each block's shortest bench also runs once at the crossings that the "
            "specification's ranges allow, outside CI. `make crossings` runs them from benches/crossings.toml, "
            "whose benches are exact copies of those in signoff/dabtap.toml, CROSSINGS_JOBS runs at a time (2 "
            "unless the make command sets it), and scripts/crossings.py writes this page from the runs.", ""]
    text += table(["Crossing", "Transistors, supply, temperature, passives"],
                  [[corner["name"], corner_text(corner)] for corner in corners])
    text += ["",
             "Each figure is judged by the rows of signoff/dabtap.toml and the locked limits it includes, at the "
             "crossing's own temperature. A row that names fewer corners than sign-off runs is not judged "
             "here. CPU is the user and system time of the whole `signoff sim` call and its simulators. The "
             "other figures of each run are in its log beside the run folder. `python3 scripts/crossings.py "
             "--bench NAME` reruns one bench, and `--report-only` rewrites this page from the runs already made.",
             ""]
    if records:
        text += [run_text(records, summary), ""]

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
                records.setdefault(bench["name"], {})[corner["name"]] = _read_json(path, RECORD_KEYS, "run record")
    return records


def _read_json(path, keys, kind):
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise CrossingsError(f"{path} is not a {kind}: {error}") from None
    absent = [key for key in keys if key not in found]
    if absent:
        raise CrossingsError(f"{path} is not a {kind}: it lacks {', '.join(absent)}")
    return found


def read_summary(runs):
    """The last full run's times, or None if no full run was made."""
    path = Path(runs) / SUMMARY
    if not path.is_file():
        return None
    return _read_json(path, SUMMARY_KEYS, "run summary")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="write the page from the runs already made")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable); the page takes every run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--output", default=DOCUMENT)
    options = parser.parse_args(argv)
    if not 1 <= options.jobs <= (os.cpu_count() or 1):
        parser.error(f"--jobs must be 1 to {os.cpu_count() or 1}, the cores of this machine")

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
            tree = tree_state()
            start = time.monotonic()
            with ThreadPoolExecutor(options.jobs) as pool:
                made = list(pool.map(lambda pair: run_one(*pair, options.config, options.runs, tree), pairs))
            wall = time.monotonic() - start
            cpu = sum(result["cpu_s"] for result in made)
            print(f"{len(made)} runs, {options.jobs} at a time: {wall:.0f} s of wall time, {cpu:.0f} CPU s")
            if not options.bench:
                summary = {"runs": len(made), "jobs": options.jobs, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1),
                           "longest_s": max(result["wall_s"] for result in made), "tree": tree}
                (Path(options.runs) / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")

        records = read_records(options.runs, config)
        text, misses = document(config, signoff_corners, all_rows, records, unbuilt, read_summary(options.runs))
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
