"""Known-answer tests for the measurements in benches/bias.sp.

bias_gen is replaced by ideal stand-ins around the kit devices that the bench probes: the reference
current is forced through xn2, each output comes from a source through a first-order RC, and the
reference current can follow an RLC driven from vdd, so every figure has a closed-form answer.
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


def stub_bias(r_n=2e3, r_p=2e3, gain_n=0.0, gain_p=0.0, iref="on", ring=None, p1_triode=False, p3_triode=False):
    """bias_gen stand-in. Outputs turn on when vdd passes 1.1 V and settle through R and 100 pF.
    iref: "on", "off" (zero), or "lost" (on at the operating point, zero for t > 0).
    ring: (R, sign) of a series RLC (1 uH, 10 pF) from vdd whose output moves iref by 10%/V."""
    gate = "(v(vdd) > 1.1 ? 1 : 0)"
    if iref == "on":
        current = f"{IREF} * {gate}"
    elif iref == "off":
        current = "0"
    else:
        current = f"{IREF} * (time > 0 ? 0 : 1)"
    lines = [".subckt bias_gen vbn vbp vdd vss"]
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
        "xn3 d d vss vss sg13_lv_nmos w=1u l=0.5u",
        "in3 vdd d 12u",
        "xn4 e e vss vss sg13_lv_nmos w=1u l=0.5u",
        "in4 vdd e 11u",
        "xp1 p1d pg ps ps sg13_lv_pmos w=2u l=0.5u",
        f"vp1 ps p1d {0.005 if p1_triode else 0.6}",
        "xp3 p3d pg ps ps sg13_lv_pmos w=2u l=0.5u",
        f"vp3 ps p3d {0.005 if p3_triode else 0.6}",
        "vpg pg vss 0.5",
        "* outputs",
        f"bvn vn_src vss v = (0.6 + {gain_n}*v(vdd)) * {gate}",
        f"rn vn_src vbn {r_n}",
        "cn vbn vss 100p",
        f"bvp vp_src vdd v = -(0.75 + {gain_p}*v(vdd)) * {gate}",
        f"rp vp_src vbp {r_p}",
        "cp vbp vdd 100p",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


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
    assert fig["vbn_mv"] == pytest.approx(600, abs=0.01)
    assert fig["vbp_drop_mv"] == pytest.approx(750, abs=0.01)
    assert fig["ref_ua"] == pytest.approx(6.0, rel=1e-4)
    assert fig["branch_n_ua"] == pytest.approx(12.0, rel=1e-4)
    assert fig["branch_p_ua"] == pytest.approx(11.0, rel=1e-4)
    assert fig["supply_ua"] == pytest.approx(35.0, rel=1e-4)


def device_size(text, name):
    found = re.search(rf"(?m)^{name} .*?(w=\S+ l=\S+ ng=\S+)", text)
    assert found, f"no {name} with w, l and ng"
    return found.group(1)


def test_sense_devices_match_the_element():
    element = (ROOT / "circuits" / "dly_elem.spice").read_text()
    bench = BENCH.read_text()
    assert device_size(bench, "xsn") == device_size(element, "xns")
    assert device_size(bench, "xsp") == device_size(element, "xps")


def test_supply_independent_outputs_give_no_sensitivity(tmp_path):
    code, fig, out = run_bench(stub_bias() + STUB_ELEM, tmp_path)
    assert code == 0, out
    assert abs(fig["supply_sens_n_pct"]) < 1e-3
    assert abs(fig["supply_sens_p_pct"]) < 1e-3


def test_rejection_ripple_and_sensitivity(tmp_path):
    # vbn = 0.6 + 0.01 vdd and vdd - vbp = 0.75 + 0.03 vdd, each through R = 2k, C = 100p
    code, fig, out = run_bench(stub_bias(gain_n=0.01, gain_p=0.03) + STUB_ELEM, tmp_path)
    assert code == 0, out
    gain_n = 0.01 * rc_gain(2e3, 100e-12, 10e6)
    gain_p = 0.03 * rc_gain(2e3, 100e-12, 10e6)
    assert fig["psrr_n_10mhz_db"] == pytest.approx(-20 * math.log10(gain_n), abs=0.05)
    assert fig["psrr_p_10mhz_db"] == pytest.approx(-20 * math.log10(gain_p), abs=0.05)
    assert fig["ripple_n_uv"] == pytest.approx(10e3 * gain_n, rel=0.01)
    assert fig["ripple_p_uv"] == pytest.approx(10e3 * gain_p, rel=0.01)
    # The sense devices turn a gate move into a current move with their own gm/I, which the ripple
    # figure also uses: sensitivity = gm/I * dV/dvdd * vdd.
    gm_n = fig["starve_ripple_n_pct"] / (100 * 10e-3 * gain_n)
    gm_p = fig["starve_ripple_p_pct"] / (100 * 10e-3 * gain_p)
    assert fig["supply_sens_n_pct"] == pytest.approx(gm_n * 0.01 * 1.2, rel=0.02)
    assert fig["supply_sens_p_pct"] == pytest.approx(gm_p * 0.03 * 1.2, rel=0.02)
    assert fig["supply_sens_n_pct"] > 0 and fig["supply_sens_p_pct"] > 0


def test_negative_supply_gain_gives_negative_sensitivity(tmp_path):
    code, fig, out = run_bench(stub_bias(gain_n=-0.01, gain_p=-0.03) + STUB_ELEM, tmp_path)
    assert code == 0, out
    assert fig["supply_sens_n_pct"] < 0 and fig["supply_sens_p_pct"] < 0


def test_noise_of_each_output(tmp_path):
    code, fig, out = run_bench(stub_bias(r_n=2e3, r_p=4e3) + STUB_ELEM, tmp_path)
    assert code == 0, out
    for side, resistance in (("n", 2e3), ("p", 4e3)):
        low = rc_noise(resistance, 100e-12, 1e3, 1e6)
        high = rc_noise(resistance, 100e-12, 1e6, 1e9)
        assert fig[f"noise_{side}_low_uv"] == pytest.approx(low * 1e6, rel=0.02)
        assert fig[f"noise_{side}_high_uv"] == pytest.approx(high * 1e6, rel=0.02)
        assert fig[f"noise_{side}_uv"] == pytest.approx(math.hypot(low, high) * 1e6, rel=0.02)
        white = math.sqrt(4 * BOLTZMANN * KELVIN * resistance)
        for name, frequency in (("100khz", 100e3), ("10mhz", 10e6)):
            spot = white * rc_gain(resistance, 100e-12, frequency)
            assert fig[f"noise_{side}_{name}_nv"] == pytest.approx(spot * 1e9, rel=0.02)


@pytest.mark.parametrize("r_n, r_p", [(3e3, 2e3), (2e3, 3e3)])
def test_startup_takes_the_later_output(tmp_path, r_n, r_p):
    code, fig, out = run_bench(stub_bias(r_n=r_n, r_p=r_p) + STUB_ELEM, tmp_path)
    assert code == 0, out
    tau = 3e3 * 100e-12
    fast = RAMP_CROSS * 100e-9 + tau * math.log(100) - 100e-9
    slow = RAMP_CROSS * 10e-6 + tau * math.log(100) - 10e-6
    assert fig["startup_ns"] == pytest.approx(fast * 1e9, abs=3.0)
    assert fig["startup_slow_ns"] == pytest.approx(slow * 1e9, abs=12.0)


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


@pytest.mark.parametrize("triode", ["xp1", "xp3"])
def test_headroom_is_the_least_margin(tmp_path, triode):
    code, fig, out = run_bench(stub_bias(p1_triode=triode == "xp1", p3_triode=triode == "xp3") + STUB_ELEM, tmp_path)
    assert code == 0, out
    margins = re.search(r"saturation margins, mV: xp1 (\S+) xn2 (\S+) xp3 (\S+) xn4 (\S+)", out)
    assert margins, out
    values = dict(zip(("xp1", "xn2", "xp3", "xn4"), map(float, margins.groups())))
    assert min(values, key=values.get) == triode
    assert values[triode] < 0
    assert fig["headroom_mv"] == pytest.approx(values[triode], rel=1e-4)


def test_reference_off_at_operating_point_fails(tmp_path):
    code, fig, out = run_bench(stub_bias(iref="off") + STUB_ELEM, tmp_path)
    assert code != 0
    assert "the reference is off at the operating point" in out
    assert "vbn_mv" in fig and "startup_ns" not in fig


def test_reference_lost_in_startup_fails(tmp_path):
    code, fig, out = run_bench(stub_bias(iref="lost") + STUB_ELEM, tmp_path)
    assert code != 0
    assert "the reference stayed off after the 100 ns ramp" in out
    assert "startup_ns" not in fig


def test_output_that_does_not_settle_fails(tmp_path):
    # tau = 10 us, far beyond the 3 us run
    code, fig, out = run_bench(stub_bias(r_n=100e3) + STUB_ELEM, tmp_path)
    assert code != 0
    assert "did not settle after the 100 ns ramp" in out
    assert "startup_ns" not in fig


def test_missing_probe_device_fails(tmp_path):
    cells = stub_bias().replace("xn4 e e vss vss sg13_lv_nmos w=1u l=0.5u", "") + STUB_ELEM
    code, fig, out = run_bench(cells, tmp_path)
    assert re.search(r"^\s*error", out, re.I | re.M), out
    assert "branch_p_ua" not in fig


def test_missing_cells_fail(tmp_path):
    code, fig, out = run_bench("", tmp_path)
    assert code != 0 or re.search(r"^\s*error", out, re.I | re.M)
    assert "vbn_mv" not in fig
