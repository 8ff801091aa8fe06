#!/usr/bin/env python3
"""Icarus reset test of dabtap_ctrl on the RTL and on a Yosys netlist of it; prints unknown_outputs."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent / "reset_tb.sv"


def run(command, label):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
    return result


def parse_unknown(text):
    """The count from the bench's 'unknown_outputs = N' line; None if it never printed one."""
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, flags=re.MULTILINE)
    return int(found[-1]) if found else None


def reset_test(sources, work, label, extra_flags=()):
    image = work / f"{label}.vvp"
    compiled = run(["iverilog", "-g2012", "-Wall", *extra_flags, "-s", "reset_tb", "-o", str(image),
                    str(BENCH), *map(str, sources)], label)
    if compiled.returncode != 0:
        print(f"{label}: Icarus could not compile the reset test")
        return None
    result = run(["vvp", "-n", str(image)], label)
    count = parse_unknown(result.stdout)
    if count is None:
        print(f"{label}: the reset test printed no result")
        return None
    if result.returncode != 0 and count == 0:
        print(f"{label}: vvp exited with {result.returncode}")
        return None
    print(f"{label}: unknown output bits = {count}")
    return count


def yosys_netlist(work):
    netlist = work / "dabtap_ctrl_synth.v"
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    result = run(["yosys", "-q", "-p", f"read_slang {sources}; synth -top dabtap_ctrl; "
                  f"write_verilog -noattr {netlist}"], "netlist")
    return netlist if result.returncode == 0 and netlist.is_file() else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", action="append", default=[],
                        help="a further netlist of dabtap_ctrl (with its cell models after it)")
    parser.add_argument("--rtl-only", action="store_true", help="skip the Yosys netlist")
    arguments = parser.parse_args()

    for tool in ("iverilog", "vvp") + (() if arguments.rtl_only else ("yosys",)):
        if shutil.which(tool) is None:
            print(f"{tool} is not installed, so the reset test cannot run")
            return 2

    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        print("no RTL found under rtl/")
        return 2

    counts = []
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        counts.append(reset_test(rtl, work, "rtl"))
        if not arguments.rtl_only:
            netlist = yosys_netlist(work)
            if netlist is None:
                print("netlist: Yosys could not synthesise dabtap_ctrl")
                counts.append(None)
            else:
                counts.append(reset_test([netlist], work, "yosys_netlist", ["-Wno-timescale"]))
        for index, extra in enumerate(arguments.netlist):
            paths = [Path(path) for path in extra.split(",")]
            counts.append(reset_test(paths, work, f"netlist_{index}", ["-Wno-timescale"]))

    # a run that could not finish gives no figure at all, never a zero
    if any(count is None for count in counts):
        print("reset test failed to run")
        return 1
    worst = max(counts)
    print(f"unknown_outputs = {worst}")
    return 1 if worst > 0 else 0


if __name__ == "__main__":
    sys.exit(main())
