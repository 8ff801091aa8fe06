"""The whole-loop transistor deck: dabtap_top, logic_io and the logic as a d_cosim instance."""

import os
from pathlib import Path

# converter load on a replica tap: two kit flip-flop D pins (Liberty, typical) and 10 fF of wire
TAP_LOAD = "13.1f"
# a logic input pin (kit buffer A, Liberty) and 5 fF of wire
LOGIC_PIN_LOAD = "7.3f"

# the logic's outputs as d_cosim sees them: vector main, then vector word, each MSB first
LOGIC_OUTPUTS = ([f"cmi{bit}" for bit in range(5, -1, -1)] + ["bmi1", "bmi0", "updi", "lock", "lol", "rep_valid", "cal_fail"]
                 + [f"di{bit}" for bit in range(47, -1, -1)] + [f"bdi{bit}" for bit in range(15, -1, -1)])

# every supply of the IP: the analog top and the logic's output drivers
SUPPLIES = ["vdd", "vddl"]

# nodes written to the waveform file, in this order
FAST_NODES = [f"xtop.mt{tap}" for tap in range(9)] + [f"rt{tap}" for tap in range(9)] + ["clk_div8"]
SLOW_NODES = (["lock", "rep_valid", "cal_fail", "lol", "updi"] + [f"cmi{bit}" for bit in range(5, -1, -1)]
              + ["bmi1", "bmi0"] + [f"di{bit}" for bit in range(48)] + [f"bdi{bit}" for bit in range(16)])


def _bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


REF_RISE = 50e-12


def reference_edges(period, stop, step=None):
    """Rise times of the reference up to stop: period T from T/4, and with step = (time, period after)
    every cycle that starts at or after that time lasts the new period."""
    edges = [period / 4]
    while edges[-1] < stop:
        last = edges[-1]
        edges.append(last + (step[1] if step is not None and last >= step[0] else period))
    return edges


def reference_source(period, stop, step=None):
    """The reference as a pulse, or with a period step as a PWL with the pulse's own shape."""
    if step is None:
        return (f"vref refsrc 0 pulse(0 {{vdd}} {period / 4:.6g} {REF_RISE:.3g} {REF_RISE:.3g} "
                f"{period / 2 - REF_RISE:.6g} {period:.6g})")
    if not step[1] > 0 or not period / 4 < step[0] < stop:
        raise ValueError(f"a period step to {step[1]:g} s at {step[0]:g} s does not fit a run of {stop:g} s")
    edges = reference_edges(period, stop, step)
    points = ["0 0"]
    for begin, end in zip(edges, edges[1:]):
        half = begin + (end - begin) / 2
        points += [f"{begin:.10g} 0", f"{begin + REF_RISE:.10g} {{vdd}}", f"{half:.10g} {{vdd}}", f"{half + REF_RISE:.10g} 0"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "vref refsrc 0 pwl(" + rows[0] + "".join(f"\n+ {row}" for row in rows[1:]) + ")"


def deck(header, netlist, root, library, period, stop, reset_until, tmax, slow_step, step=None):
    """Deck text for one loop run; times in seconds, library is the logic built for d_cosim. A step of
    (time, period after) changes the reference's period from the first cycle that starts at that time."""
    root = Path(root)
    rise = REF_RISE
    lines = [
        "* dabtap whole loop on transistors",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root / "circuits/dly_line.spice"}"',
        f'.include "{root / "circuits/dabtap_top.spice"}"',
        f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        "",
        "* supplies: the IP and, apart, the logic's output drivers",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "",
        "* reference through 100 ohm with 50 ps edges",
        reference_source(period, stop, step),
        "rref refsrc ref_in 100",
        "",
        "* reset of the logic and the retiming latches",
        f"vrst rstsrc 0 pwl(0 0 {reset_until:.6g} 0 {reset_until + rise:.6g} {{vdd}})",
        "rrst rstsrc rstni 100",
        "",
        "* analog top",
        f"xtop ref_in {_bus('rt', 9)} {_bus('cm', 6)} bm0 bm1 {_bus('d', 48)} {_bus('bd', 16)} upd rst_nb",
        "+ pd_q hc_q mon_q clk_div8 refloss vdd 0 dabtap_top",
        "",
        "* converter load on each replica tap",
        *[f"cwr{tap} rt{tap} 0 {TAP_LOAD}" for tap in range(9)],
        "* logic input pins",
        *[f"cwl_{node} {node} 0 {LOGIC_PIN_LOAD}" for node in ("pd_q", "hc_q", "mon_q", "clk_div8", "refloss")],
        "",
        "* the logic's output drivers",
        f"xio {_bus('cmi', 6)} bmi0 bmi1 {_bus('di', 48)} {_bus('bdi', 16)} updi rstni",
        f"+ {_bus('cm', 6)} bm0 bm1 {_bus('d', 48)} {_bus('bd', 16)} upd rst_nb vddl 0 logic_io",
        "",
        ".option klu",
        "",
        "* the logic: Verilator through d_cosim, 10 ps bridges",
        "aadc [clk_div8 rstni pd_q hc_q mon_q refloss] [dclk drst dpd dhc dmon drefloss] tologic",
        ".model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"alogic [dclk drst dpd dhc dmon drefloss] [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] ctrl",
        f'.model ctrl d_cosim simulation="{library}" delay=10p',
        f"adac [{' '.join('d_' + name for name in LOGIC_OUTPUTS)}] [{' '.join(LOGIC_OUTPUTS)}] fromlogic",
        ".model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p",
        *[f"cwf_{name} {name} 0 1f" for name in ("lock", "lol", "rep_valid", "cal_fail")],
        "",
        ".control",
        # ngspice cuts trtol to 1 when XSPICE devices are present; the step is bounded by tmax instead
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noinit",
        f"tran {slow_step:.4g} {stop:.6g} 0 {tmax:.4g}",
        "rusage totiter",
        "wrdata fast.dat " + " ".join(f"v({node})" for node in FAST_NODES) + " " + " ".join(f"i({name})" for name in SUPPLIES),
        "linearize",
        "wrdata slow.dat " + " ".join(f"v({node})" for node in SLOW_NODES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
