#!/usr/bin/env python3
"""Runs the closed-loop cases of dabtap_ctrl (cocotb, Icarus) and prints cases, failures and a summary."""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.cosim import run_cases  # noqa: E402


def summary(results):
    failed = [name for name, passed in results if not passed]
    lines = [f"{'PASS' if passed else 'FAIL'} {name}" for name, passed in results]
    lines += [f"cases = {len(results)}", f"failures = {len(failed)}",
              f"{len(results) - len(failed)} passed, {len(failed)} failed"]
    return lines, len(failed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "model" / "params_synthetic.json"),
                        help="line parameters for the model (JSON)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--work", help="build folder to keep (default: a temporary one)")
    arguments = parser.parse_args()

    try:
        if arguments.work:
            results = run_cases(arguments.work, arguments.params, arguments.case)
        else:
            with tempfile.TemporaryDirectory() as work:
                results = run_cases(work, arguments.params, arguments.case)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench could not run: {error}")
        return 2

    if not results:
        print("logic bench ran no case")
        return 2
    lines, failures = summary(results)
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
