"""Lock-transient plot from a loop run's per-update trace (trace_full.csv in the run folder)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_trace(folder):
    path = Path(folder) / "trace_full.csv"
    if not path.is_file():
        raise SystemExit(f"plot_lock: no trace at {path}; run make loop-full first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_lock: {path} is empty")
    return rows


def main(folder, output):
    rows = read_trace(folder)
    time = [float(row["time_ns"]) for row in rows]
    figure, (codes, flags) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), height_ratios=[3, 1])
    codes.step(time, [int(row["band"]) * 64 + int(row["code"]) for row in rows], where="post", label="master 64*band + code")
    codes.step(time, [int(row["replica_band"]) * 64 + int(row["replica"]) / 8 for row in rows], where="post",
               label="replica 64*band + r/8")
    codes.set_ylabel("code")
    codes.legend(loc="lower right", fontsize=8)
    codes.grid(alpha=0.3)
    flags.step(time, [int(row["lock"]) for row in rows], where="post", label="lock")
    flags.step(time, [int(row["rep_valid"]) * 0.9 for row in rows], where="post", label="rep_valid")
    flags.set_yticks([0, 1])
    flags.set_xlabel("time (ns)")
    flags.legend(loc="upper left", fontsize=8)
    # the run's label holds commas and is the last column, so csv hands its tail over as extra fields
    title = ",".join([rows[0].get("run") or ""] + (rows[0].get(None) or []))
    figure.suptitle(f"Lock transient, {title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
