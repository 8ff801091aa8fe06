"""Wall time of each bench run under a sign-off output folder, from its files' modification times."""

import sys
from pathlib import Path


def run_folders(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no bench runs under {spec}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run


def wall_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        return None
    return max(times) - min(times)


def main(root):
    rows = []
    for bench, run in run_folders(root):
        seconds = wall_seconds(run)
        rows.append(f"{bench:10s} {run.name:36s} " + ("unknown" if seconds is None else f"{seconds:7.0f} s"))
    print("bench wall times (first to last file written in each run folder):")
    print("\n".join(rows))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py SIGNOFF_OUTPUT_FOLDER")
    main(sys.argv[1])
