"""Power-up bench: the analog top from a supply ramp at band 0 code 0 (make power-up, not in CI)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linechar  # noqa: E402
import signoff_env  # noqa: E402
from waves import WaveError, crossings, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("dly_elem", "bias_gen", "pin_dummy", "tap_buf", "ref_buf", "pd_msff", "tspc_div8", "refloss_det",
         "rep_retime")

# The fastest reference gives the shortest update and the tightest range at code 0 (the line below T).
FREQUENCY = 600e6
RAMP_S = float(os.environ.get("POWER_UP_RAMP_NS", "100")) * 1e-9
# the reset hold after vdd that the datasheet states, and four updates beyond it
RESET_HOLD_S = 1e-6
AFTER_RAMP_S = RESET_HOLD_S + 32 / FREQUENCY
# T/50, the kit notes' bound for delay
MAX_STEP_S = 1 / FREQUENCY / 50
# the last 100 ns give the final levels
FINAL_S = 100e-9
# The reference carries about 8 uA once running and its start-up kick briefly about 2.5 uA, so the bias has
# started when the current stays above half its final value, and never started if it ends below 4 uA.
STARTED_A = 4e-6
SETTLED = 0.01

# converter load on a replica tap and a logic input pin, as in the loop deck
TAP_LOAD = "13.1f"
LOGIC_PIN_LOAD = "7.3f"

BIAS_NODES = ["xtop.vbn_m", "xtop.vbp_m", "xtop.vbn_r", "xtop.vbp_r"]
NODES = ["vdd", "xtop.mt0", *(f"xtop.mt{tap}" for tap in range(1, 9)), "pd_q", "hc_q", "clk_div8", *BIAS_NODES]
REFERENCE = "@n.xtop.xbias.xn2.nsg13_lv_nmos[ids]"


class PowerUpError(RuntimeError):
    pass


def wave_names():
    return [f"v({node})" for node in NODES] + [REFERENCE]


def read_run(path):
    try:
        return read_wrdata(path, wave_names())
    except WaveError as error:
        raise PowerUpError(str(error)) from None


def deck(header, netlist, vdd):
    period = 1 / FREQUENCY
    rise = 50e-12
    stop = RAMP_S + AFTER_RAMP_S
    zeros = " ".join(["0"] * (6 + 2 + 48 + 16 + 1 + 1))
    names = wave_names()
    lines = [
        "* dabtap analog top from a supply ramp",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "circuits/dly_line.spice"}"',
        f'.include "{ROOT / "circuits/dabtap_top.spice"}"',
        "",
        f"vdd vdd 0 pwl(0 0 {RAMP_S:.6g} {vdd})",
        "",
        "* reference through 100 ohm with 50 ps edges, its swing following the supply",
        f"vsq sq 0 pulse(0 1 {period / 4:.6g} {rise:.3g} {rise:.3g} {period / 2 - rise:.6g} {period:.6g})",
        "bref refsrc 0 v = v(vdd) * v(sq)",
        "rref refsrc ref_in 100",
        "",
        "* codes at band 0 code 0 for both lines, upd low and the retiming latches in reset",
        f"xtop ref_in {' '.join(f'rt{tap}' for tap in range(9))} {zeros}",
        "+ pd_q hc_q mon_q clk_div8 refloss vdd 0 dabtap_top",
        *[f"cwr{tap} rt{tap} 0 {TAP_LOAD}" for tap in range(9)],
        *[f"cwl_{node} {node} 0 {LOGIC_PIN_LOAD}" for node in ("pd_q", "hc_q", "mon_q", "clk_div8", "refloss")],
        "",
        ".option klu",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(names),
        # uic starts every node at 0 V with the supply, which is the state before power-up
        f"tran {MAX_STEP_S / 2:.4g} {stop:.6g} 0 {MAX_STEP_S:.4g} uic",
        "rusage totiter",
        "wrdata power_up.dat " + " ".join(names),
        "echo @done",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_time(time, values, final, tolerance):
    """Last time at which values was outside final +- tolerance * |final|; None if never inside at the end."""
    outside = np.abs(values - final) > tolerance * abs(final)
    if outside[-1]:
        return None
    index = np.nonzero(outside)[0]
    return float(time[0]) if index.size == 0 else float(time[index[-1] + 1])


def line_delays(time, taps, supply, period):
    """(start, delay) of each rising edge at tap 0 that reaches tap 8, matched tap by tap.

    An edge at tap k+1 comes from the last edge at tap k before it, which holds while one element is
    shorter than the period. An edge whose element delays reach 0.9 T is left out as ambiguous.
    """
    # threshold at half the supply as it ramps
    edges = [crossings(time, wave - supply / 2, 0.0, "rise") for wave in taps]
    results = []
    for end in edges[-1]:
        at = end
        ok = True
        for tap in range(len(taps) - 2, -1, -1):
            earlier = edges[tap][edges[tap] < at]
            if earlier.size == 0 or at - earlier[-1] >= 0.9 * period:
                ok = False
                break
            at = earlier[-1]
        if ok:
            results.append((float(at), float(end - at)))
    return results


def decisions(time, clock, wave, supply):
    """(time, bit) of a detector output at each falling edge of clk_div8, as the logic samples it."""
    falls = crossings(time, clock - supply / 2, 0.0, "fall")
    level = np.interp(falls, time, wave) > np.interp(falls, time, supply) / 2
    return [(float(t), int(bit)) for t, bit in zip(falls, level)]


def first_decision(time, clock, supply, release):
    """When the logic first samples the detectors after rst_n rises at release: the core leaves reset on
    the second rising edge of clk_div8 and samples on the falling edge after it."""
    rises = crossings(time, clock - supply / 2, 0.0, "rise")
    rises = rises[rises > release]
    if rises.size < 2:
        raise PowerUpError(f"clk_div8 has fewer than two rising edges after {release * 1e9:.1f} ns")
    falls = crossings(time, clock - supply / 2, 0.0, "fall")
    falls = falls[falls > rises[1]]
    if falls.size == 0:
        raise PowerUpError("the run ends before the logic's first decision after the reset hold")
    return float(falls[0])


def analyse(time, waves, vdd):
    """Figures and report lines from the run's waveforms; raises PowerUpError if the bias never starts."""
    period = 1 / FREQUENCY
    supply = waves["v(vdd)"]
    reference = np.abs(waves[REFERENCE])
    final = time >= time[-1] - FINAL_S
    lines = []

    reference_final = float(reference[final].mean())
    if reference_final < STARTED_A:
        raise PowerUpError(f"the bias never started: bias_gen's reference carries {reference.max() * 1e6:.3f} uA "
                           f"at most and {reference_final * 1e6:.3f} uA at the end (a running one over "
                           f"{STARTED_A * 1e6:g} uA)")
    below = np.nonzero(reference < reference_final / 2)[0]
    start_s = float(time[below[-1] + 1]) if below.size else float(time[0])

    settled = {}
    for node in BIAS_NODES:
        values = waves[f"v({node})"]
        # vbp sets the pMOS by its drop from vdd
        if node.startswith("xtop.vbp"):
            values = supply - values
        when = settle_time(time, values, float(values[final].mean()), SETTLED)
        if when is None:
            raise PowerUpError(f"{node} is not within {SETTLED:.0%} of its final level at the end of the run")
        settled[node] = when
    reference_settled = settle_time(time, reference, reference_final, SETTLED)
    if reference_settled is None:
        raise PowerUpError("the reference current is not within 1% of its final value at the end of the run")
    bias_settled_s = max(max(settled.values()), reference_settled)

    taps = [waves[f"v(xtop.mt{tap})"] for tap in range(9)]
    delays = line_delays(time, taps, supply, period)
    if not delays:
        raise PowerUpError("no edge passed the master line")
    starts = np.array([start for start, _ in delays])
    values = np.array([delay for _, delay in delays])
    late = starts >= time[-1] - FINAL_S
    if not late.any():
        raise PowerUpError("no edge passed the master line in the last 100 ns")
    final_delay = float(values[late].mean())
    if final_delay >= period:
        raise PowerUpError(f"the line at band 0 code 0 settles at {final_delay * 1e9:.4f} ns, beyond T = "
                           f"{period * 1e9:.4f} ns, so a cold start cannot find the period")
    # in range: below T (a sweep from code 0 needs it), and within 1% of its final delay
    outside = values >= period
    in_range_s = float(starts[np.nonzero(outside)[0][-1] + 1]) if outside.any() else float(starts[0])
    far = np.abs(values - final_delay) > SETTLED * final_delay
    line_settled_s = float(starts[np.nonzero(far)[0][-1] + 1]) if far.any() else float(starts[0])

    clock = waves["v(clk_div8)"]
    hc = decisions(time, clock, waves["v(hc_q)"], supply)
    pd = decisions(time, clock, waves["v(pd_q)"], supply)
    hc_high = [t for t, bit in hc if bit]
    last_hc_s = hc_high[-1] if hc_high else None

    # the line and HC at the logic's first decision after the hold
    up = RAMP_S
    decision_s = first_decision(time, clock, supply, up + RESET_HOLD_S)
    before = np.nonzero(starts + values <= decision_s)[0]
    if before.size == 0:
        raise PowerUpError("no edge passed the line before the logic's first decision")
    decision_delay = float(values[before[-1]])
    decision_hc = int(np.interp(decision_s, time, waves["v(hc_q)"]) > np.interp(decision_s, time, supply) / 2)
    if decision_delay >= period or decision_hc:
        raise PowerUpError(f"at the logic's first decision after a hold of {RESET_HOLD_S * 1e9:g} ns the line "
                           f"reads {decision_delay * 1e9:.4f} ns against T = {period * 1e9:.4f} ns and HC {decision_hc}")
    if bias_settled_s > up + RESET_HOLD_S:
        raise PowerUpError(f"the bias settles {(bias_settled_s - up) * 1e9:.1f} ns after vdd is up, beyond the "
                           f"hold of {RESET_HOLD_S * 1e9:g} ns")
    figures = {
        "bias_start_ns": (start_s - up) * 1e9,
        "bias_settled_ns": (bias_settled_s - up) * 1e9,
        "line_in_range_ns": (in_range_s - up) * 1e9,
        "line_settled_ns": (line_settled_s - up) * 1e9,
        "line_final_ns": final_delay * 1e9,
        "line_first_ns": values[0] * 1e9,
        "line_first_at_ns": (starts[0] - up) * 1e9,
        "last_hc_ns": None if last_hc_s is None else (last_hc_s - up) * 1e9,
        "decision_ns": (decision_s - up) * 1e9,
        "decision_line_ns": decision_delay * 1e9,
        "decision_hc": decision_hc,
        "reference_final_ua": reference_final * 1e6,
    }

    lines.append(f"# times from the end of the {RAMP_S * 1e9:g} ns ramp to {vdd} V; reference {FREQUENCY / 1e6:g} MHz, "
                 f"band 0 code 0, T = {period * 1e9:.4f} ns")
    lines.append("# each bias node within 1% (ns after vdd is up): "
                 + ", ".join(f"{node.split('.')[-1]} {(when - up) * 1e9:.1f}" for node, when in settled.items())
                 + f", reference current {(reference_settled - up) * 1e9:.1f}")
    lines.append("# master line against time (edge at tap 0, ns after vdd is up: delay in ns)")
    step = max(1, len(delays) // 60)
    for index in list(range(0, len(delays), step)) + ([len(delays) - 1] if (len(delays) - 1) % step else []):
        lines.append(f"#   {(starts[index] - up) * 1e9:8.2f}: {values[index] * 1e9:.4f}")
    lines.append(f"# first decision after rst_n rises {RESET_HOLD_S * 1e9:g} ns after vdd is up: "
                 f"{(decision_s - up) * 1e9:.2f} ns, line {decision_delay * 1e9:.4f} ns, HC {decision_hc}")
    lines.append("# detector readings at the logic's sampling edges (ns after vdd is up: pd_q hc_q)")
    for (t, pd_bit), (_, hc_bit) in zip(pd, hc):
        if t - up <= 400e-9:
            lines.append(f"#   {(t - up) * 1e9:8.2f}: {pd_bit} {hc_bit}")
    return figures, lines


def main():
    env = signoff_env.read(PowerUpError, cells=CELLS)
    work = env["dir"] / "power_up"
    print(f"# power-up bench at {env['corner']}, {env['temp']} C, {signoff_env.source(env['netlist'])} "
          f"netlist {env['netlist']}")
    _, log = linechar.run_deck(deck(env["header"], env["netlist"], env["vdd"]), work, "power_up", PowerUpError,
                               cwd=work)
    time, waves = read_run(work / "power_up.dat")
    figures, lines = analyse(time, waves, env["vdd"])
    print("\n".join(lines))
    with open(log) as handle:
        cpu = [line for line in handle if line.startswith("# ngspice CPU")]
    if cpu:
        print(cpu[-1].rstrip())
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (PowerUpError, linechar.LineBenchError) as failure:
        print(f"power-up bench failed: {failure}")
        sys.exit(1)
