#!/usr/bin/env python3
"""Model figures: lock time from reset at 400 MHz, settling after a phase step, replica error."""

import argparse
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.cosim import run_cases  # noqa: E402
from model.params import load_params  # noqa: E402

FIGURE_CASES = ("cold_start_400", "warm_start_500")


def figure_lines(figures):
    """The printed figures; a missing one is an error, never a zero."""
    wanted = (("lock_time_us", "lock_time_us", 3), ("settle_ns", "settle_time_ns", 1),
              ("replica_error_ps", "replica_error_ps", 2))
    lines = []
    for key, name, digits in wanted:
        value = figures.get(key)
        if not isinstance(value, (int, float)):
            raise ValueError(f"the model run produced no {key}")
        lines.append(f"{name} = {value:.{digits}f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "params_synthetic.json"))
    arguments = parser.parse_args()

    try:
        source = load_params(arguments.params).source
        with tempfile.TemporaryDirectory() as work:
            figures_path = Path(work) / "figures.json"
            results = run_cases(work, arguments.params, FIGURE_CASES, figures_path)
            figures = json.loads(figures_path.read_text()) if figures_path.is_file() else {}
        lines = figure_lines(figures)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model run failed: {error}")
        return 2

    failed = [name for name, passed in results if not passed]
    print(f"# model: dabtap_ctrl RTL in Icarus with the loop model, line parameters {arguments.params} "
          f"({source}); lock at 400 MHz from reset, phase step of eight codes at 500 MHz")
    print("\n".join(lines))
    if failed:
        print(f"model cases failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
