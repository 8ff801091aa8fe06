#!/usr/bin/env python3
"""Runs the closed-loop cases of dabtap_ctrl (cocotb, Icarus) and prints cases, failures and listed misses."""

import argparse
import json
import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

PENDING = ROOT / "signoff" / "pending"
ROW = re.compile(r"^case-(\S+)\s+(\S.*)$")


def read_pending(path, known):
    """{case: reason} from the case- rows of the pending list; other rows belong to sign-off."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"pending list {path} does not exist")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("case-"):
            continue
        match = ROW.match(line.rstrip())
        if match is None:
            raise ValueError(f"{path}:{number}: expected 'case-NAME   reason', got {line!r}")
        name, reason = match.groups()
        if name not in known:
            raise ValueError(f"{path}:{number}: case-{name} names no case of the logic bench")
        if name in listed:
            raise ValueError(f"{path}:{number}: case-{name} is listed twice")
        listed[name] = reason.strip()
    return listed


def summary(results, listed=None):
    """Report lines and the failure count. A listed case that fails is a listed miss, not a failure."""
    listed = listed or {}
    lines = []
    failures = []
    misses = []
    for name, passed in results:
        if passed and name in listed:
            lines.append(f"PASS {name} (listed in signoff/pending, remove its row)")
        elif passed:
            lines.append(f"PASS {name}")
        elif name in listed:
            lines.append(f"MISS {name} (listed: {listed[name]})")
            misses.append(name)
        else:
            lines.append(f"FAIL {name}")
            failures.append(name)

    lines.append(f"listed_misses = {len(misses)}")
    lines += [f"listed miss: {name}" for name in misses]
    lines += [f"cases = {len(results)}", f"failures = {len(failures)}"]
    passed = len(results) - len(failures) - len(misses)
    last = f"{passed} passed, {len(failures)} failed"
    lines.append(last + (f", {len(misses)} listed misses" if misses else ""))
    return lines, len(failures)


def figure_lines(path):
    """The cases' scalar figures as 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        return []
    table = json.loads(path.read_text())
    lines = []
    for name, value in sorted(table.items()):
        if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            lines.append(f"{name} = {value:.6g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "params_synthetic.json"),
                        help="line parameters for the model (JSON)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--work", help="build folder to keep (default: a temporary one)")
    parser.add_argument("--pending", default=str(PENDING), help="pending list with the case- rows")
    arguments = parser.parse_args()

    from model.cosim import run_cases
    import loop_cases

    try:
        listed = read_pending(arguments.pending, loop_cases.CASES)
        with tempfile.TemporaryDirectory() as scratch:
            work = Path(arguments.work or scratch)
            work.mkdir(parents=True, exist_ok=True)
            figures = work / "figures.json"
            results = run_cases(work, arguments.params, arguments.case, figures)
            extra = figure_lines(figures)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench could not run: {error}")
        return 2

    if not results:
        print("logic bench ran no case")
        return 2
    lines, failures = summary(results, listed)
    print("\n".join(lines + extra))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
