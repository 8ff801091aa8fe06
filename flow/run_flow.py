#!/usr/bin/env python3
"""dabtap_ctrl through the kit's stock ORFS flow, then timing, violations, power and the reset test on the
routed netlist, printed as 'name = number' lines."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "dabtap_ctrl"
CORES = 4
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_CASE = "cold_start_500"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Total")


class FlowError(RuntimeError):
    pass


def stdcell_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    folder = Path(pdk) / PLATFORM / "libs.ref" / "sg13g2_stdcell"
    if not folder.is_dir():
        raise FlowError(f"no standard cells under {folder}")
    return folder


# report parsers

def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None


def worst_slack(text, kind):
    """The one 'worst slack max|min X' line of report_worst_slack, in ns."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    value = _number(found[0], f"worst slack {kind}")
    if abs(value) > 1e6:
        raise FlowError(f"worst slack {kind} is {found[0]}: nothing is constrained")
    return value


def router_violations(text):
    """The detailed router's violation count after its last iteration."""
    found = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, flags=re.MULTILINE)
    if not found:
        raise FlowError("the detailed router's log gives no violation count")
    value = found[-1]
    if not value.isdigit():
        raise FlowError(f"router violation count {value!r} is not a count")
    return int(value)


def antenna_violations(text):
    """Net violations from check_antennas."""
    found = re.findall(r"Found (\S+) net violations", text)
    if len(found) != 1:
        raise FlowError(f"expected one check_antennas net count, found {len(found)}")
    if not found[0].isdigit():
        raise FlowError(f"antenna count {found[0]!r} is not a count")
    return int(found[0])


DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")


def derate_percent(sdc):
    """Smallest early or late derate, in percent, from set_timing_derate lines the timer wrote back.

    A line without a type covers cell and net delays, without -clock or -data both, without -rise or
    -fall both; any cell or net delay left at 1.0 gives 0."""
    factors = {(kind, path, edge, early): 1.0 for kind in DERATE_TYPES for path in DERATE_PATHS
               for edge in DERATE_EDGES for early in (True, False)}
    seen = False
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        seen = True
        options = [word for word in words[1:-1]]
        value = _number(words[-1], "set_timing_derate")
        unknown = [word for word in options
                   if word.lstrip("-") not in ("early", "late", "cell_check", *DERATE_TYPES, *DERATE_PATHS,
                                               *DERATE_EDGES)]
        if unknown or ("-early" in options) == ("-late" in options):
            raise FlowError(f"cannot read derate line {line.strip()!r}")
        if "-cell_check" in options:
            continue
        kinds = [kind for kind in DERATE_TYPES if f"-{kind}" in options] or list(DERATE_TYPES)
        paths = [path for path in DERATE_PATHS if f"-{path}" in options] or list(DERATE_PATHS)
        edges = [edge for edge in DERATE_EDGES if f"-{edge}" in options] or list(DERATE_EDGES)
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(kind, path, edge, "-early" in options)] = value
    if not seen:
        raise FlowError("the timer wrote no set_timing_derate")
    margins = [(1 - value) if key[3] else (value - 1) for key, value in factors.items()]
    return 100 * min(margins)


def power_groups(text):
    """{group: total power in W} for the groups of report_power's table."""
    groups = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] in POWER_GROUPS:
            values = [_number(word, f"power of {words[0]}") for word in words[1:5]]
            if words[0] in groups:
                raise FlowError(f"power group {words[0]} appears twice")
            groups[words[0]] = values[3]
    missing = [group for group in POWER_GROUPS if group not in groups]
    if missing:
        raise FlowError(f"power report lacks {', '.join(missing)}")
    return groups


def annotated_share(text):
    """Share of pins, in percent, that took their activity from the VCD (report_activity_annotation)."""
    counts = {}
    for source, count in re.findall(r"^(\w+)\s+(\d+)\s*$", text, flags=re.MULTILINE):
        counts[source] = counts.get(source, 0) + int(count)
    if "unannotated" not in counts or not counts.get("vcd"):
        raise FlowError("no pin took its activity from the VCD")
    return 100 * counts["vcd"] / sum(counts.values())


def unknown_outputs(text):
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, flags=re.MULTILINE)
    if not found:
        raise FlowError("the reset test printed no unknown_outputs")
    return int(found[-1])


# steps

def run(command, log, env=None, cwd=ROOT):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def orfs(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"DABTAP_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    # A make above us (CI's make -j2) would hand its job slots down, and the flow's Makefile races under
    # -j (2_floorplan.sdc before 2_1_floorplan.sdc), so the flow starts with none of make's settings.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    run(command, work / "orfs.log", env=env)
    stage = f"{PLATFORM}/{DESIGN}/base"
    results = work / "results" / stage
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    route_log = work / "logs" / stage / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed routing log at {route_log}")
    return results, router_violations(route_log.read_text())


def openroad(step, work, results, liberty, extra=None):
    env = dict(os.environ, DABTAP_STEP=step, DABTAP_LIBERTY=str(liberty), DABTAP_RESULTS=str(results),
               DABTAP_SDC=str(FLOW / f"{DESIGN}.sdc"), DABTAP_OUT=str(work), **(extra or {}))
    return run(["openroad", "-no_splash", "-exit", "-threads", "1", str(FLOW / "signoff.tcl")],
               work / f"{step}.log", env=env)


def timing(work, results, cells):
    figures = {}
    for corner, liberty in CORNERS.items():
        folder = work / corner
        folder.mkdir(exist_ok=True)
        text = openroad("timing", folder, results, cells / "lib" / liberty)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        derate = derate_percent((folder / "readback.sdc").read_text())
        figures["derate_pct"] = min(derate, figures.get("derate_pct", derate))
        if corner == "slow":
            figures["antenna_violations"] = antenna_violations(text)
    return figures


def gate_level_run(work, results, cells):
    """The logic bench's POWER_CASE under cocotb on the routed netlist, dumped as VCD."""
    from cocotb_tools.runner import Icarus
    from model.cosim import read_results

    # cocotb turns dumping off unless it writes its own FST, so ours is switched back to VCD
    class VcdIcarus(Icarus):
        def _test_command(self):
            return [["-vcd" if part == "-none" else part for part in command]
                    for command in super()._test_command()]

    folder = work / "gate"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    vcd = folder / f"{DESIGN}.vcd"
    dump = folder / "dump.v"
    dump.write_text(f'module flow_dump;\n  initial begin\n    $dumpfile("{vcd}");\n'
                    f'    $dumpvars(2, {DESIGN});\n  end\nendmodule\n')
    sources = [results / "6_final.v", cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v",
               dump]
    for path in (str(ROOT), str(ROOT / "tests" / "logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = VcdIcarus()
    runner.build(sources=sources, hdl_toplevel=DESIGN, build_args=["-s", "flow_dump"], build_dir=folder,
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    results_file = runner.test(test_module="loop_cases", hdl_toplevel=DESIGN, testcase=[POWER_CASE],
                               build_dir=folder, test_dir=folder, results_xml="results.xml",
                               log_file=folder / "test.log")
    outcome = dict(read_results(results_file))
    if outcome.get(POWER_CASE) is not True:
        raise FlowError(f"{POWER_CASE} did not pass on the routed netlist, see {folder / 'test.log'}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError("the gate-level run wrote no VCD")
    return vcd


def power(work, results, cells, vcd):
    folder = work / "power"
    folder.mkdir(exist_ok=True)
    openroad("power", folder, results, cells / "lib" / TYPICAL, {"DABTAP_VCD": str(vcd)})
    groups = power_groups((folder / "power.rpt").read_text())
    share = annotated_share((folder / "annotation.rpt").read_text())
    return {"logic_power_uw": groups["Total"] * 1e6, "logic_power_seq_uw": groups["Sequential"] * 1e6,
            "logic_power_comb_uw": groups["Combinational"] * 1e6, "logic_power_clock_uw": groups["Clock"] * 1e6,
            "activity_annotated_pct": share}


def reset_test(work, results, cells):
    netlist = ",".join(str(path) for path in (results / "6_final.v", cells / "verilog" / "sg13g2_stdcell.v",
                                              cells / "verilog" / "sg13g2_udp.v"))
    log = work / "reset.log"
    with open(log, "w") as out:
        subprocess.run([sys.executable, str(ROOT / "tests" / "logic" / "run_reset.py"), "--rtl-only",
                        "--netlist", netlist], stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    return unknown_outputs(log.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")),
                        help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    work = Path(parser.parse_args().out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("TMPDIR", "/tmp")
    sys.path.insert(0, str(ROOT))

    started = time.monotonic()
    try:
        cells = stdcell_folder()
        results, drc = orfs(work)
        figures = timing(work, results, cells)
        figures["route_violations"] = drc + figures.pop("antenna_violations")
        vcd = gate_level_run(work, results, cells)
        figures.update(power(work, results, cells, vcd))
        figures["unknown_outputs"] = reset_test(work, results, cells)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# routed {DESIGN} from {results}, slacks with the flow's RC extraction (6_final.spef)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = os.times()
    print(f"# wall {time.monotonic() - started:.0f} s, CPU of the steps {children.children_user:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
