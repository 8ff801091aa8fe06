"""Runs dabtap_ctrl (Icarus) under cocotb with the loop model supplying the detectors."""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .loop import band_reach, lock_code
from .params import load_params

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
TOP = "dabtap_ctrl"

# Cases that need dabtap_ctrl built with warm-start parameters
WARM_BUILD_CASES = ("warm_start_500", "warm_step_500")
WARM_FREQUENCY = 500e6
WARM_OFFSET_CODES = 8


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    return sources


def warm_parameters(params, offset=WARM_OFFSET_CODES):
    """Preset offset codes below the 500 MHz lock, in the lowest band that holds the lock and the preset."""
    if isinstance(offset, bool) or not isinstance(offset, int) or offset < 1:
        raise ValueError(f"the warm-start offset must be a positive number of codes, got {offset!r}")
    for band in range(4):
        code = lock_code(params, band, 1 / WARM_FREQUENCY)
        floor, ceiling = band_reach(band)
        if code is not None and floor <= code - offset and code <= ceiling:
            return {"WARM_START": 1, "PRESET_BAND": band, "PRESET_CODE": code - offset}
    raise RuntimeError(f"no band holds the 500 MHz lock {offset} codes above a warm-start preset")


def read_results(path):
    """(name, passed) for every test case in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"cocotb wrote no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"results file {path} cannot be read: {error}") from error
    results = []
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        results.append((case.get("name"), not failed))
    return results


def run_cases(work_dir, params_path, cases=None, figures_path=None, warm_offset=WARM_OFFSET_CODES):
    """Build and run the closed-loop cases; returns [(name, passed)]."""
    from cocotb_tools.runner import get_runner

    work_dir = Path(work_dir).resolve()
    params = load_params(params_path)
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)

    environment = {"DABTAP_PARAMS": str(Path(params_path).resolve()), "DABTAP_WARM_OFFSET": str(warm_offset)}
    if figures_path is not None:
        figures_path = Path(figures_path).resolve()
        figures_path.unlink(missing_ok=True)
        environment["DABTAP_FIGURES"] = str(figures_path)

    import loop_cases
    wanted = list(loop_cases.CASES if cases is None else cases)
    unknown = [name for name in wanted if name not in loop_cases.CASES]
    if unknown:
        raise RuntimeError(f"unknown cases: {', '.join(unknown)}")

    warm_cases = [name for name in wanted if name in WARM_BUILD_CASES]
    # a line that cannot hold the warm start still runs the other cases
    builds = {
        "default": ({}, [name for name in wanted if name not in WARM_BUILD_CASES]),
        "warm": (warm_parameters(params, warm_offset) if warm_cases else {}, warm_cases),
    }

    results = []
    runner = get_runner("icarus")
    for build, (parameters, selected) in builds.items():
        if not selected:
            continue
        build_dir = work_dir / build
        runner.build(
            sources=rtl_sources(),
            hdl_toplevel=TOP,
            parameters=parameters,
            build_args=["-Wall"],
            build_dir=build_dir,
            timescale=("1ns", "1ps"),
            always=True,
            log_file=build_dir / "build.log",
        )
        results_file = runner.test(
            test_module="loop_cases",
            hdl_toplevel=TOP,
            testcase=selected,
            build_dir=build_dir,
            test_dir=build_dir,
            extra_env=environment,
            results_xml="results.xml",
            log_file=build_dir / "test.log",
        )
        results += read_results(results_file)

    missing = [name for name in wanted if name not in {name for name, _ in results}]
    results += [(name, False) for name in missing]
    return results
