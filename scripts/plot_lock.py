"""Lock-transient plot from a loop bench's run folder: the settling run, and the run on transistors."""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402


def read_transistor_trace(path):
    """Rows of a transistor run's per-update trace (trace_step.csv or trace_full.csv) and its label."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_lock: no trace at {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_lock: {path} is empty")
    # the run's label holds commas and is the last column, so csv hands its tail over as extra fields
    label = ",".join([rows[0].get("run") or ""] + (rows[0].get(None) or []))
    return [{"time_ns": float(row["time_ns"]), "code": int(row["band"]) * 64 + int(row["code"]),
             "replica": int(row["replica_band"]) * 64 + int(row["replica"]) / 8,
             "lock": int(row["lock"]), "rep_valid": int(row["rep_valid"])} for row in rows], label


def read_settling_trace(folder):
    updates, _ = settle.read_trace(Path(folder) / "trace.csv")
    return [{"time_ns": update["time"] * 1e9, "code": update["band"] * 64 + update["code"],
             "replica": update["replica_band"] * 64 + update["r"] / 8,
             "lock": update["lock"], "rep_valid": update["rep_valid"]} for update in updates]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a loop bench's run folder (with settle/ and trace_step.csv) or loop_full's")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run named in the title")
    arguments = parser.parse_args()
    run = Path(arguments.run)

    panels = []
    if (run / "settle" / "trace.csv").is_file():
        panels.append(("settling run, behavioural blocks fitted at the corner", read_settling_trace(run / "settle")))
    for name in ("trace_step.csv", "trace_full.csv"):
        if (run / name).is_file():
            rows, label = read_transistor_trace(run / name)
            panels.append((label, rows))
    if not panels:
        raise SystemExit(f"plot_lock: {run} holds no settling run and no transistor trace")

    figure, axes = plt.subplots(2, len(panels), sharex="col", figsize=(4.8 * len(panels), 4.2),
                                height_ratios=[3, 1], squeeze=False)
    for column, (title, rows) in enumerate(panels):
        codes, flags = axes[0][column], axes[1][column]
        time = [row["time_ns"] for row in rows]
        codes.step(time, [row["code"] for row in rows], where="post", label="master 64*band + code")
        codes.step(time, [row["replica"] for row in rows], where="post", label="replica 64*band + r/8")
        codes.set_title("\n".join(textwrap.wrap(title, 60)), fontsize=8)
        codes.grid(alpha=0.3)
        flags.step(time, [row["lock"] for row in rows], where="post", label="lock")
        flags.step(time, [row["rep_valid"] * 0.9 for row in rows], where="post", label="rep_valid")
        flags.set_yticks([0, 1])
        flags.set_xlabel("time after reset (ns)")
    axes[0][0].set_ylabel("code")
    axes[0][0].legend(loc="lower right", fontsize=7)
    axes[1][0].legend(loc="upper left", fontsize=7)
    figure.suptitle(f"Lock transient at 500 MHz, {arguments.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
