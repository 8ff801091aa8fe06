"""Time of each bench run under a sign-off output folder, and of each check from its report.json."""

import json
import sys
from pathlib import Path

# Signoff writes these before a run waits for a core, so they date the queue and not the run.
QUEUED_FILES = ("header.spice", "cells.spice", "run.sp")


class TimesError(RuntimeError):
    pass


def run_folders(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise TimesError(f"no bench runs under {spec}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run


def _queued(path, folder):
    return path.parent == folder and (path.name in QUEUED_FILES or path.name.endswith(".cmd"))


def run_times(folder):
    """(queued, wall) seconds of one run folder, or None where its files can't tell.

    The run starts when signoff creates its log, which also sets the folder's own time, or when the
    bench writes its first file, whichever comes first. It ends with the last file written.
    """
    folder = Path(folder)
    files = [path for path in folder.rglob("*") if path.is_file()]
    queued = [path.stat().st_mtime for path in files if _queued(path, folder)]
    written = [path.stat().st_mtime for path in files if not _queued(path, folder)]
    if not queued or not written:
        return None
    start = min(min(written), folder.stat().st_mtime)
    end = max(written)
    if end <= start:
        return None
    return max(0.0, start - min(queued)), end - start


def check_seconds(root):
    """{check: seconds} from report.json, None when there is no report, an error when it can't be read."""
    path = Path(root) / "report.json"
    if not path.exists():
        return None
    try:
        checks = json.loads(path.read_text())["checks"]
        return {name: float(result["seconds"]) for name, result in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise TimesError(f"{path} holds no check times: {error!r}") from None


def lines(root):
    rows = []
    for bench, run in run_folders(root):
        times = run_times(run)
        if times is None:
            rows.append(f"{bench:10s} {run.name:36s} unknown")
        else:
            rows.append(f"{bench:10s} {run.name:36s} {times[1]:7.0f} s, queued {times[0]:5.0f} s")
    text = ["bench runs (wall from file times, after any wait for a core):", *rows]
    checks = check_seconds(root)
    if checks is not None:
        text.append("checks (seconds from report.json):")
        text += [f"{name:12s} {seconds:7.0f} s" for name, seconds in checks.items()]
    return text


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(lines(argv[1])))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
