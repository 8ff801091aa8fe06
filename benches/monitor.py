#!/usr/bin/env python3
"""monitor bench: MON's decision offset against the line and at its pins, one mismatch sample a run."""

import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pdchar  # noqa: E402
import signoff_env  # noqa: E402
from pdchar import DetectorBenchError  # noqa: E402

FREQUENCY = 600e6
CELLS = ("dly_elem", "bias_gen", "pd_msff", "pin_dummy", "tap_buf", "ref_buf")
# MON's chain comes first in the pd bench's offset deck too, so a seed draws the same devices in both
NAME = "mon"


class MonitorBenchError(RuntimeError):
    pass


def figures(result):
    """Printed figures of one DetectorResult, in seconds; every value must be finite."""
    try:
        found = {
            "offset_mon_ps": result.offset,
            "offset_mon_pin_ps": result.pin_offset,
            "tap_skew_mon_ps": result.pin_offset - result.offset,
            "hysteresis_mon_ps": result.hysteresis,
            "clk_to_q_mon_ps": result.clock_to_q,
        }
    except TypeError as exc:
        raise MonitorBenchError(f"not a finite number in {result}: {exc}") from None
    bad = [name for name, value in found.items() if not (isinstance(value, float) and math.isfinite(value))]
    if bad:
        raise MonitorBenchError(f"not a finite number: {', '.join(bad)}")
    return found


def measure(header, netlist, folder, vdd, period=1 / FREQUENCY):
    """MON's DetectorResult from the coarse-then-fine bisection of the pd bench's offset deck, MON alone."""
    results = pdchar.measure(header, netlist, folder, vdd, period, names=(NAME,), steps=pdchar.FINE_STEPS,
                             name="monitor", coarse=pdchar.COARSE_STEPS)
    if NAME not in results:
        raise MonitorBenchError("the offset deck gave no result for MON")
    return results[NAME]


def main():
    try:
        env = signoff_env.read(MonitorBenchError, extra=("SIGNOFF_CORNER",), cells=CELLS)
        result = measure(env["header"], env["netlist"], env["dir"] / "offsets", env["vdd"])
        found = figures(result)
    except (MonitorBenchError, DetectorBenchError, signoff_env.SignoffEnvError) as exc:
        print(f"monitor bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"# monitor bench at {env['corner']}, {env['temp']} C, seed {os.environ.get('SIGNOFF_SEED', 'none')}, "
          f"{FREQUENCY / 1e6:g} MHz, {signoff_env.source(env['netlist'])} netlist {env['netlist']}")
    print("# offset_mon_ps at the tap buffers' inputs (against the line), offset_mon_pin_ps at MON's pins")
    for name, value in found.items():
        print(f"{name} = {value * 1e12:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
