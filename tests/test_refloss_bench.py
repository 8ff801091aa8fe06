"""Known-answer tests for the measurements in benches/refloss.sp.

The bench's cells are replaced by ideal stand-ins: ref_buf passes ref_in straight to its
outputs and refloss_det raises refloss at set times, so every figure has an exact answer.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "refloss.sp"

# Last reference edge of both copies at ref_in, vdd/2: 1.0013n + 31 periods + 50p + 1.2n + 25p.
LAST_EDGE = 79.7763e-9
RAMP = 20e-12  # refloss stand-in ramp, crosses vdd/2 halfway

IDEAL_BUF = """
.subckt ref_buf ref_in m_in r_in div_ck rl_ck vdd vss
em m_in vss ref_in vss 1
er r_in vss ref_in vss 1
ed div_ck vss ref_in vss 1
el rl_ck vss ref_in vss 1
.ends
"""

# the loads on ref_buf's outputs as plain gate capacitance, so the ideal buffer's edges stay exact
LOADS = """
.subckt bias_gen vbn vbp vbn_r vbp_r vdd vss
rn vbn vss 1k
rp vbp vss 1k
rnr vbn_r vss 1k
rpr vbp_r vss 1k
.ends
.subckt dly_elem in out c0 c1 c2 c3 c4 c5 b0 b1 vbn vbp vdd vss
cin in vss 20f
rout out vss 1k
.ends
.subckt tap_buf in out vdd vss
cin in vss 5f
rout out vss 1k
.ends
.subckt pin_dummy ck1 ck2 d win vdd vss
c1 ck1 vss 1f
c2 ck2 vss 1f
c3 d vss 1f
c4 win vss 1f
.ends
.subckt tspc_div8 ck clk_div8 vdd vss
cin ck vss 2f
rout clk_div8 vss 1k
.ends
"""


def stub_detector(flag_low, flag_high, glitches=(), high_until=0.0):
    """refloss_det stand-in: refloss crosses vdd/2 at flag_low when ck stays low, at flag_high
    when ck stays high; each glitch (start, ck level) adds a 300 ps pulse while ck has that
    level; refloss is also high from 0 to high_until."""
    def ramp(t):
        return "max(0, min(1, (time - %g)/%g))" % (t - RAMP / 2, RAMP)

    terms = ["(v(ck) > 0.6 ? %s : %s)" % (ramp(flag_high), ramp(flag_low))]
    for start, level in glitches:
        cond = "v(ck) > 0.6" if level else "v(ck) < 0.6"
        terms.append("((%s) && time > %g && time < %g ? 1 : 0)" % (cond, start, start + 300e-12))
    if high_until:
        terms.append("(time < %g ? 1 : 0)" % high_until)
    expr = "min(1, " + " + ".join(terms) + ")"
    return """
.subckt refloss_det ck refloss vdd vss
bflag refloss vss v = {vdd} * %s
.ends
""" % expr


def run_bench(cells, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the refloss bench"
    lines = BENCH.read_text().splitlines()
    deck = folder / "refloss_test.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2", LOADS, cells] + lines[1:]) + "\n")
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    out = proc.stdout + proc.stderr
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(detect_ns|false_flags|margin) = (\S+)", out, re.M)}
    figures.update({m.group(1): float(m.group(2))
                    for m in re.finditer(r"^(rin_rise|rin_fall)\s+=\s+(\S+)", out, re.M)})
    return proc.returncode, figures, out


def test_worst_detect_time_and_margin(tmp_path):
    code, fig, out = run_bench(IDEAL_BUF + stub_detector(LAST_EDGE + 5e-9, LAST_EDGE + 7e-9), tmp_path)
    assert code == 0, out
    assert fig["detect_ns"] == pytest.approx(7.0, abs=0.01)
    assert fig["false_flags"] == 0
    assert fig["margin"] == pytest.approx(5.0 / 1.25, abs=0.01)


def test_worst_detect_time_other_order(tmp_path):
    code, fig, out = run_bench(IDEAL_BUF + stub_detector(LAST_EDGE + 7e-9, LAST_EDGE + 5e-9), tmp_path)
    assert code == 0, out
    assert fig["detect_ns"] == pytest.approx(7.0, abs=0.01)
    assert fig["margin"] == pytest.approx(4.0, abs=0.01)


def test_counts_assertions_while_running(tmp_path):
    # 40.0n and 60.0n fall in the high copy's high half-period, 51.75n in the low copy's
    glitches = [(40.0e-9, 1), (51.75e-9, 1), (60.0e-9, 1)]
    code, fig, out = run_bench(IDEAL_BUF + stub_detector(LAST_EDGE + 5e-9, LAST_EDGE + 6e-9, glitches), tmp_path)
    assert code == 0, out
    assert fig["false_flags"] == 3


def test_flag_already_high_when_counting_starts(tmp_path):
    code, fig, out = run_bench(IDEAL_BUF + stub_detector(LAST_EDGE + 5e-9, LAST_EDGE + 6e-9, high_until=12e-9), tmp_path)
    assert code == 0, out
    assert fig["false_flags"] == 2


def test_no_flag_after_stop_fails(tmp_path):
    code, fig, out = run_bench(IDEAL_BUF + stub_detector(1.0, LAST_EDGE + 6e-9), tmp_path)
    assert code != 0
    assert "refloss never rose after the reference stopped low" in out
    assert "detect_ns" not in fig


def test_missing_cells_fail(tmp_path):
    code, fig, out = run_bench("", tmp_path)
    assert code != 0
    assert not fig


def test_r_in_edges(tmp_path):
    # the ideal buffer copies the source's 50 ps ramps, so 10 to 90% takes 40 ps each way
    code, fig, out = run_bench(IDEAL_BUF + stub_detector(LAST_EDGE + 5e-9, LAST_EDGE + 7e-9), tmp_path)
    assert code == 0, out
    assert fig["rin_rise"] == pytest.approx(40e-12, abs=0.5e-12)
    assert fig["rin_fall"] == pytest.approx(40e-12, abs=0.5e-12)
