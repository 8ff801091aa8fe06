"""Known-answer tests for the measurements in benches/bias.sp.

bias_gen is replaced by ideal stand-ins around the kit devices that the bench probes: the reference
current is forced through xn2, each of the four outputs comes from a source through a first-order RC,
and the reference current can follow an RLC driven from vdd, so every figure has a closed-form answer.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
KELVIN = 300.15
BOLTZMANN = 1.380649e-23
IREF = 6e-6
RAMP_CROSS = 1.1 / 1.2  # share of a ramp at which the stand-in outputs turn on


LINES = ("m", "r")
# stand-in levels (V) and branch currents (A), unequal between the lines to catch a swap
LEVEL_N = {"m": 0.60, "r": 0.62}
LEVEL_P = {"m": 0.75, "r": 0.77}
BRANCH_N = {"m": 12e-6, "r": 13e-6}
BRANCH_P = {"m": 11e-6, "r": 9e-6}


def stub_bias(r_n=(2e3, 2e3), r_p=(2e3, 2e3), gain_n=(0.0, 0.0), gain_p=(0.0, 0.0), iref="on", ring=None,
              triode=None, c_n=(100e-12, 100e-12), c_p=(100e-12, 100e-12)):
    """bias_gen stand-in with a pair for each line; pairs of values are (master, replica). Outputs turn
    on when vdd passes 1.1 V and settle through R and C (100 pF unless given).
    iref: "on", "off" (zero), or "lost" (on at the operating point, zero for t > 0).
    ring: (R, sign) of a series RLC (1 uH, 10 pF) from vdd whose output moves iref by 10%/V.
    triode: the margin device (xp1, xp3m, xp3r, xn4m or xn4r) to put in triode."""
    gate = "(v(vdd) > 1.1 ? 1 : 0)"
    if iref == "on":
        current = f"{IREF} * {gate}"
    elif iref == "off":
        current = "0"
    else:
        current = f"{IREF} * (time > 0 ? 0 : 1)"
    lines = [".subckt bias_gen vbn_m vbp_m vbn_r vbp_r vdd vss"]
    if ring:
        resistance, sign = ring
        lines += [f"rr vdd r1 {resistance}", "lr r1 r2 1u", "cr r2 vss 10p"]
        current = f"{current} * (1 + {sign}*0.1*(v(r2) - {{vdd}}))"
    lines += [
        "* xn2 carries the forced current in saturation, its gate from a diode-connected copy",
        f"bref vdd c i = {current}",
        "xn2 c b a vss sg13_lv_nmos w=0.5u l=0.13u",
        "ra a vss 70k",
        f"bcopy vdd b i = {current}",
        "xn2d b b a2 vss sg13_lv_nmos w=0.5u l=0.13u",
        "ra2 a2 vss 70k",
        "* mirrors and margin devices, fed from their own source",
        "vpsrc ps vss 1.2",
        "vpg pg vss 0.5",
        "vng ng vss 1.2",
        f"xp1 p1d pg ps ps sg13_lv_pmos w=2u l=0.5u",
        f"vp1 ps p1d {0.005 if triode == 'xp1' else 0.6}",
    ]
    for index, line in enumerate(LINES):
        # A forced drain current with the gate on its drain is saturated; with the gate at 1.2 V it is in triode.
        n4_gate = "ng" if triode == f"xn4{line}" else f"e{line}"
        lines += [
            f"xn3{line} d{line} d{line} vss vss sg13_lv_nmos w=1u l=0.5u",
            f"in3{line} vdd d{line} {BRANCH_N[line]}",
            f"xn4{line} e{line} {n4_gate} vss vss sg13_lv_nmos w=1u l=0.5u",
            f"in4{line} vdd e{line} {BRANCH_P[line]}",
            f"xp3{line} p3d{line} pg ps ps sg13_lv_pmos w=2u l=0.5u",
            f"vp3{line} ps p3d{line} {0.005 if triode == f'xp3{line}' else 0.6}",
            f"bvn{line} vn_src{line} vss v = ({LEVEL_N[line]} + {gain_n[index]}*v(vdd)) * {gate}",
            f"rn{line} vn_src{line} vbn_{line} {r_n[index]}",
            f"cn{line} vbn_{line} vss {c_n[index]}",
            f"bvp{line} vp_src{line} vdd v = -({LEVEL_P[line]} + {gain_p[index]}*v(vdd)) * {gate}",
            f"rp{line} vp_src{line} vbp_{line} {r_p[index]}",
            f"cp{line} vbp_{line} vdd {c_p[index]}",
        ]
    return "\n".join(lines + [".ends"]) + "\n"


STUB_ELEM = """
.subckt dly_elem in out c0 c1 c2 c3 c4 c5 b0 b1 vbn vbp vdd vss
xps ptail vbp vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
xns tail vbn vss vss sg13_lv_nmos w=1.2u l=0.25u ng=1
rin in vss 1meg
rout out vss 1meg
.ends
"""


def run_bench(cells, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the bias bench"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must point at the kit for the bias bench tests"
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice"
    assert (models / "osdi/psp103.osdi").exists(), f"no PSP model under {models}"
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        f"osdi '{models / 'osdi/psp103.osdi'}'",
        f"osdi '{models / 'osdi/psp103_nqs.osdi'}'",
    ]) + "\n")
    lines = BENCH.read_text().splitlines()
    header = [
        f".lib {models / 'models/cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        ".param vdd=1.2",
    ]
    deck = folder / "bias_test.sp"
    deck.write_text("\n".join([lines[0], *header, cells, *lines[1:]]) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600, env=env)
    out = proc.stdout + proc.stderr
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}
    return proc.returncode, figures, out


def rc_noise(resistance, capacitance, low, high):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * KELVIN * resistance * corner * (math.atan(high / corner) - math.atan(low / corner))
    return math.sqrt(power)


def rc_gain(resistance, capacitance, frequency):
    return 1 / math.hypot(1, 2 * math.pi * frequency * resistance * capacitance)


def test_levels_currents_and_sense_sizes(tmp_path):
    code, fig, out = run_bench(stub_bias() + STUB_ELEM, tmp_path)
    assert code == 0, out
    for line in LINES:
        assert fig[f"vbn_{line}_mv"] == pytest.approx(LEVEL_N[line] * 1e3, abs=0.01)
        assert fig[f"vbp_drop_{line}_mv"] == pytest.approx(LEVEL_P[line] * 1e3, abs=0.01)
        assert fig[f"branch_n_{line}_ua"] == pytest.approx(BRANCH_N[line] * 1e6, rel=1e-4)
        assert fig[f"branch_p_{line}_ua"] == pytest.approx(BRANCH_P[line] * 1e6, rel=1e-4)
    assert fig["ref_ua"] == pytest.approx(6.0, rel=1e-4)
    assert fig["supply_ua"] == pytest.approx(2 * 6.0 + 1e6 * sum(BRANCH_N.values()) + 1e6 * sum(BRANCH_P.values()), rel=1e-4)


def device_size(text, name):
    found = re.search(rf"(?m)^{name} .*?(w=\S+ l=\S+ ng=\S+)", text)
    assert found, f"no {name} with w, l and ng"
    return found.group(1)


@pytest.mark.parametrize("line", LINES)
def test_sense_devices_match_the_element(line):
    element = (ROOT / "circuits" / "dly_elem.spice").read_text()
    bench = BENCH.read_text()
    assert device_size(bench, f"xsn_{line}") == device_size(element, "xns")
    assert device_size(bench, f"xsp_{line}") == device_size(element, "xps")


def test_each_pair_loads_its_own_line():
    bench = BENCH.read_text()
    for line, chain in (("m", "a"), ("r", "b")):
        elements = re.findall(rf"(?m)^x{chain}\d .* (\S+) (\S+) vdd 0 dly_elem$", bench)
        assert len(elements) == 8
        assert set(elements) == {(f"vbn_{line}", f"vbp_{line}")}


def test_supply_independent_outputs_give_no_sensitivity(tmp_path):
    code, fig, out = run_bench(stub_bias() + STUB_ELEM, tmp_path)
    assert code == 0, out
    for name in ("n", "p", "n_m", "n_r", "p_m", "p_r"):
        assert abs(fig[f"supply_sens_{name}_pct"]) < 1e-3


@pytest.mark.parametrize("gain_n, gain_p", [((0.01, 0.02), (0.03, 0.015)), ((0.02, 0.01), (0.015, 0.03))])
def test_rejection_ripple_and_sensitivity(tmp_path, gain_n, gain_p):
    # vbn = level + gain_n vdd and vdd - vbp = level + gain_p vdd, each through R = 2k, C = 100p
    code, fig, out = run_bench(stub_bias(gain_n=gain_n, gain_p=gain_p) + STUB_ELEM, tmp_path)
    assert code == 0, out
    filtered = rc_gain(2e3, 100e-12, 10e6)
    for side, gains in (("n", gain_n), ("p", gain_p)):
        for line, gain in zip(LINES, gains):
            assert fig[f"psrr_{side}_{line}_10mhz_db"] == pytest.approx(-20 * math.log10(gain * filtered), abs=0.05)
            assert fig[f"ripple_{side}_{line}_uv"] == pytest.approx(10e3 * gain * filtered, rel=0.01)
            # The sense devices turn a gate move into a current move with their own gm/I, which the
            # ripple figure also uses: sensitivity = gm/I * dV/dvdd * vdd.
            gm = fig[f"starve_ripple_{side}_{line}_pct"] / (100 * 10e-3 * gain * filtered)
            assert fig[f"supply_sens_{side}_{line}_pct"] == pytest.approx(gm * gain * 1.2, rel=0.02)
        worse = LINES[gains.index(max(gains))]
        assert fig[f"psrr_{side}_10mhz_db"] == pytest.approx(-20 * math.log10(max(gains) * filtered), abs=0.05)
        assert fig[f"ripple_{side}_uv"] == pytest.approx(10e3 * max(gains) * filtered, rel=0.01)
        assert fig[f"starve_ripple_{side}_pct"] == fig[f"starve_ripple_{side}_{worse}_pct"]
        assert fig[f"supply_sens_{side}_pct"] == fig[f"supply_sens_{side}_{worse}_pct"] > 0


@pytest.mark.parametrize("gain_n", [(0.01, -0.02), (-0.02, 0.01)])
def test_sensitivity_takes_the_larger_move_with_its_sign(tmp_path, gain_n):
    code, fig, out = run_bench(stub_bias(gain_n=gain_n, gain_p=(-0.03, -0.03)) + STUB_ELEM, tmp_path)
    assert code == 0, out
    worse = LINES[gain_n.index(-0.02)]
    assert fig["supply_sens_n_pct"] == fig[f"supply_sens_n_{worse}_pct"] < 0
    # the other line moves half as much the other way (its gm/I differs a little at its own level)
    other = fig[f"supply_sens_n_{LINES[1 - LINES.index(worse)]}_pct"]
    assert other > 0 and abs(fig["supply_sens_n_pct"]) > 1.3 * other
    assert fig["supply_sens_p_pct"] < 0


@pytest.mark.parametrize("c_n, c_p", [((100e-12, 50e-12), (40e-12, 100e-12)), ((50e-12, 100e-12), (100e-12, 40e-12))])
def test_noise_of_each_output(tmp_path, c_n, c_p):
    # The totals go as kT/C, so the capacitors set which line is noisier; R only moves the corner.
    r_n, r_p = (2e3, 3e3), (4e3, 1e3)
    code, fig, out = run_bench(stub_bias(r_n=r_n, r_p=r_p, c_n=c_n, c_p=c_p) + STUB_ELEM, tmp_path)
    assert code == 0, out
    for side, resistances, capacitances in (("n", r_n, c_n), ("p", r_p, c_p)):
        for line, resistance, capacitance in zip(LINES, resistances, capacitances):
            low = rc_noise(resistance, capacitance, 1e3, 1e6)
            high = rc_noise(resistance, capacitance, 1e6, 1e9)
            assert fig[f"noise_{side}_{line}_low_uv"] == pytest.approx(low * 1e6, rel=0.02)
            assert fig[f"noise_{side}_{line}_high_uv"] == pytest.approx(high * 1e6, rel=0.02)
            assert fig[f"noise_{side}_{line}_uv"] == pytest.approx(math.hypot(low, high) * 1e6, rel=0.02)
            white = math.sqrt(4 * BOLTZMANN * KELVIN * resistance)
            for name, frequency in (("100khz", 100e3), ("10mhz", 10e6)):
                spot = white * rc_gain(resistance, capacitance, frequency)
                assert fig[f"noise_{side}_{line}_{name}_nv"] == pytest.approx(spot * 1e9, rel=0.02)
        worse = LINES[capacitances.index(min(capacitances))]
        assert fig[f"noise_{side}_uv"] > 1.3 * fig[f"noise_{side}_{LINES[1 - LINES.index(worse)]}_uv"]
        for part in ("uv", "low_uv", "high_uv", "100khz_nv", "10mhz_nv"):
            assert fig[f"noise_{side}_{part}"] == pytest.approx(fig[f"noise_{side}_{worse}_{part}"], rel=1e-5)


@pytest.mark.parametrize("output", ["rn_m", "rn_r", "rp_m", "rp_r"])
def test_startup_takes_the_latest_output(tmp_path, output):
    slow = {"rn_m": ((3e3, 2e3), (2e3, 2e3)), "rn_r": ((2e3, 3e3), (2e3, 2e3)),
            "rp_m": ((2e3, 2e3), (3e3, 2e3)), "rp_r": ((2e3, 2e3), (2e3, 3e3))}[output]
    code, fig, out = run_bench(stub_bias(r_n=slow[0], r_p=slow[1]) + STUB_ELEM, tmp_path)
    assert code == 0, out
    tau = 3e3 * 100e-12
    fast = RAMP_CROSS * 100e-9 + tau * math.log(100) - 100e-9
    slow_ramp = RAMP_CROSS * 10e-6 + tau * math.log(100) - 10e-6
    assert fig["startup_ns"] == pytest.approx(fast * 1e9, abs=3.0)
    assert fig["startup_slow_ns"] == pytest.approx(slow_ramp * 1e9, abs=12.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_reference(tmp_path, sign):
    # series RLC, 1 uH and 10 pF, damping 0.3
    resistance = 0.6 * math.sqrt(1e-6 / 10e-12)
    code, fig, out = run_bench(stub_bias(ring=(resistance, sign)) + STUB_ELEM, tmp_path)
    assert code == 0, out
    overshoot = math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.3 ** 2))
    assert fig["ring_pct"] == pytest.approx(100 * overshoot, abs=2.0)


def test_damped_reference(tmp_path):
    resistance = 2.0 * math.sqrt(1e-6 / 10e-12)
    code, fig, out = run_bench(stub_bias(ring=(resistance, 1)) + STUB_ELEM, tmp_path)
    assert code == 0, out
    assert fig["ring_pct"] < 1.0


MARGINS = ("xp1", "xn2", "xp3m", "xp3r", "xn4m", "xn4r")


@pytest.mark.parametrize("triode", ["xp1", "xp3m", "xp3r", "xn4m", "xn4r"])
def test_headroom_is_the_least_margin(tmp_path, triode):
    code, fig, out = run_bench(stub_bias(triode=triode) + STUB_ELEM, tmp_path)
    assert code == 0, out
    pattern = "saturation margins, mV: " + " ".join(f"{name} (\\S+)" for name in MARGINS)
    margins = re.search(pattern, out)
    assert margins, out
    values = dict(zip(MARGINS, map(float, margins.groups())))
    assert min(values, key=values.get) == triode
    assert values[triode] < 0
    assert fig["headroom_mv"] == pytest.approx(values[triode], rel=1e-4)


def test_reference_off_at_operating_point_fails(tmp_path):
    code, fig, out = run_bench(stub_bias(iref="off") + STUB_ELEM, tmp_path)
    assert code != 0
    assert "the reference is off at the operating point" in out
    assert "vbn_m_mv" in fig and "startup_ns" not in fig


def test_reference_lost_in_startup_fails(tmp_path):
    code, fig, out = run_bench(stub_bias(iref="lost") + STUB_ELEM, tmp_path)
    assert code != 0
    assert "the reference stayed off after the 100 ns ramp" in out
    assert "startup_ns" not in fig


@pytest.mark.parametrize("r_n, r_p", [((2e3, 100e3), (2e3, 2e3)), ((2e3, 2e3), (100e3, 2e3))])
def test_output_that_does_not_settle_fails(tmp_path, r_n, r_p):
    # tau = 10 us, far beyond the 3 us run
    code, fig, out = run_bench(stub_bias(r_n=r_n, r_p=r_p) + STUB_ELEM, tmp_path)
    assert code != 0
    assert "did not settle after the 100 ns ramp" in out
    assert "startup_ns" not in fig


def test_missing_probe_device_fails(tmp_path):
    cells = stub_bias().replace("xn4r er er vss vss sg13_lv_nmos w=1u l=0.5u", "") + STUB_ELEM
    assert cells != stub_bias() + STUB_ELEM
    code, fig, out = run_bench(cells, tmp_path)
    assert re.search(r"^\s*error", out, re.I | re.M), out
    assert "branch_p_r_ua" not in fig


def test_old_single_pair_bias_gen_fails(tmp_path):
    cells = stub_bias().replace(".subckt bias_gen vbn_m vbp_m vbn_r vbp_r vdd vss", ".subckt bias_gen vbn vbp vdd vss")
    code, fig, out = run_bench(cells + STUB_ELEM, tmp_path)
    assert code != 0 or re.search(r"^\s*error", out, re.I | re.M)
    assert "headroom_mv" not in fig


def test_missing_cells_fail(tmp_path):
    code, fig, out = run_bench("", tmp_path)
    assert code != 0 or re.search(r"^\s*error", out, re.I | re.M)
    assert "vbn_m_mv" not in fig
