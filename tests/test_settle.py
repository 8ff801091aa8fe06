import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import edgechar  # noqa: E402
import settle  # noqa: E402
from edgechar import EdgeBenchError  # noqa: E402
from settle import SettleError  # noqa: E402

PERIOD = 2e-9
EDGES = {"ref_buf_s": 100e-12, "tap_buf_s": 110e-12, "divider_s": 290e-12, "clk_to_q_s": 200e-12}

def linear_params(lsb=16e-12):
    """D(band, code) = 1.2 ns + 0.6 ns * band + lsb * code for the whole line."""
    return {
        "bands": [{"d0_s": 1.2e-9 + 0.6e-9 * band, "w_s": [lsb * 2 ** bit for bit in range(6)]} for band in range(4)],
        "element_lsb_s": lsb / 8,
        "off_pd_s": 0.0,
        "off_mon_s": 0.0,
        "noise_sigma_s": 0.0,
    }


def run(tmp_path, off_pd, off_mon, preset_code, **extra):
    delays = dict(EDGES, off_pd_s=off_pd, off_mon_s=off_mon, **extra)
    result = settle.settle_run(linear_params(), PERIOD, 0, preset_code, tmp_path / "run", delays)
    return result["trace"], result["summary"]


def test_unswept_band_gets_a_stand_in_and_refuses_a_run_that_enters_it(tmp_path):
    params = linear_params()
    params["bands"][3] = {"d0_s": 3.0e-9, "lsb_s": 16e-12}
    table = settle.line_table(params)
    assert table[3 * 64 + 5] == round((3.0e-9 + 5 * 16e-12) * 1e15)
    settled = {"index": 4, "band": 0, "replica_band": 0, "applied_band": 0}
    settle.check_bands([settled], (3,))
    for key in ("band", "replica_band", "applied_band"):
        with pytest.raises(SettleError, match="update 4 entered band 3"):
            settle.check_bands([settled, dict(settled, **{key: 3})], (3,))


def test_run_with_an_unswept_band_above_the_lock_still_locks(tmp_path):
    params = linear_params()
    params["bands"][3] = {"d0_s": 3.0e-9, "lsb_s": 16e-12}
    delays = dict(EDGES, off_pd_s=0.0, off_mon_s=0.0)
    summary = settle.settle_run(params, PERIOD, 0, 40, tmp_path / "run", delays)["summary"]
    assert summary["locked"] and summary["band"] == 0


# Known answers. The master dithers across the lowest code with D >= T - off_pd, and the replica keeps the
# highest r with 1.2 ns + 2 ps * r <= T - off_mon. An offset of the wrong sign moves the master by five
# codes and puts the replica outside its search window; element delays doubled never lock.

def test_positive_offsets_lock_at_the_known_codes(tmp_path):
    trace, summary = run(tmp_path, 40e-12, 41e-12, 40)
    assert summary["locked"] == 1 and summary["end"] == "held"
    assert summary["band"] == 0 and summary["dither_values"] == [47, 48]
    assert (summary["replica_band"], summary["r"]) == (0, 379)
    assert summary["replica_error_ps"] == pytest.approx(-42.0, abs=0.01)
    assert summary["settle_updates"] == 7
    assert summary["retime_violations"] == 0
    assert trace[-1]["applied_r"] == 379
    assert summary["lock_update"] < summary["rep_valid_update"] < summary["updates"]


def test_negative_offsets_lock_at_the_known_codes(tmp_path):
    _, summary = run(tmp_path, -40e-12, -31e-12, 45)
    assert summary["locked"] == 1
    assert summary["dither_values"] == [52, 53]
    assert summary["r"] == 415
    assert summary["replica_error_ps"] == pytest.approx(30.0, abs=0.01)


def test_replica_code_follows_the_retime_latency(tmp_path):
    trace, _ = run(tmp_path, 40e-12, 41e-12, 40)
    changes = [index for index in range(1, len(trace) - 2) if trace[index]["r"] != trace[index - 1]["r"]]
    assert changes
    for index in changes:
        assert trace[index + 1]["upd"] and not trace[index + 2]["upd"]
        assert trace[index + 1]["applied_r"] == trace[index - 1]["r"]
        assert trace[index + 2]["applied_r"] == trace[index]["r"]


def test_load_inside_a_busy_element_is_counted(tmp_path):
    # the code lands 0.75 ns after the tap rises, while the falling edge is inside the element
    _, summary = run(tmp_path, 40e-12, 41e-12, 40, latch_s=0.75e-9)
    assert summary["retime_violations"] > 0


def test_run_that_ends_at_the_limit_is_not_locked(tmp_path):
    delays = dict(EDGES, off_pd_s=40e-12, off_mon_s=41e-12)
    summary = settle.settle_run(linear_params(), PERIOD, 0, 40, tmp_path, delays, max_updates=12)["summary"]
    assert summary["end"] == "limit" and summary["locked"] == 0 and summary["updates"] == 12


def test_missing_delay_or_long_latch_fails(tmp_path):
    with pytest.raises(SettleError, match="off_mon_s"):
        settle.settle_run(linear_params(), PERIOD, 0, 40, tmp_path, dict(EDGES, off_pd_s=0.0))
    with pytest.raises(SettleError, match="latch_s"):
        run(tmp_path, 0.0, 0.0, 40, latch_s=1.2e-9)


def test_garbled_parameters_fail(tmp_path):
    params = linear_params()
    del params["bands"][2]
    with pytest.raises(ValueError, match="bands"):
        settle.settle_run(params, PERIOD, 0, 40, tmp_path, dict(EDGES, off_pd_s=0.0, off_mon_s=0.0))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    return folder, settle.build(folder, 0, 40)


def simulate_with(binary, table_path):
    folder, program = binary
    femto = settle.check_delays(dict(EDGES, off_pd_s=0.0, off_mon_s=0.0), PERIOD)
    return settle.simulate(folder, program, table_path, PERIOD, femto, 50)


def test_missing_table_fails(binary, tmp_path):
    with pytest.raises(SettleError, match="cannot open the line table"):
        simulate_with(binary, tmp_path / "absent.hex")


def test_garbled_or_short_table_fails(binary, tmp_path):
    table = settle.line_table(linear_params())
    short = tmp_path / "short.hex"
    settle.write_table(table[:100], short)
    with pytest.raises(SettleError, match="band 1 code 36"):
        simulate_with(binary, short)
    garbled = tmp_path / "garbled.hex"
    garbled.write_text("\n".join(["0016e360"] * 10 + ["1.2e-9"] + ["0016e360"] * 245) + "\n")
    with pytest.raises(SettleError, match="no valid entry"):
        simulate_with(binary, garbled)


def test_absent_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SettleError, match="cannot start iverilog"):
        run(tmp_path, 0.0, 0.0, 40)


def write_trace(path, rows, end="# end held updates 2 retime_violations 0"):
    lines = [",".join(settle.TRACE_FIELDS)] + rows + ([end] if end else [])
    path.write_text("\n".join(lines) + "\n")


def test_trace_without_end_or_with_a_bad_line_fails(tmp_path):
    rows = ["0,1000,1,40,0,320,0,0,0,0,0,320,0", "1,2000,1,41,0,328,0,0,0,0,0,320,0"]
    path = tmp_path / "trace.csv"
    write_trace(path, rows)
    updates, ending = settle.read_trace(path)
    assert [update["code"] for update in updates] == [40, 41] and ending["reason"] == "held"
    write_trace(path, rows, end=None)
    with pytest.raises(SettleError, match="no end line"):
        settle.read_trace(path)
    write_trace(path, rows[:1] + ["1,2000,1,x,0,328,0,0,0,0,0,320,0"])
    with pytest.raises(SettleError, match="unreadable"):
        settle.read_trace(path)


# edgechar on synthetic waveforms: reference edges at T/4 + n T, m_in 30 ps and mt0 50 ps after them, and
# clk_div8 rising 150 ps after every eighth falling edge, so the divider's own delay is 120 ps.

def square(time, first_rise, period, width, level=1.2, edge=20e-12):
    """Trapezoid pulses whose 50% crossings sit exactly at first_rise + n period and width later."""
    rise = (time - first_rise + period / 2) % period - period / 2
    fall = (time - first_rise - width + period / 2) % period - period / 2
    shape = np.clip(np.minimum(0.5 + rise / edge, 0.5 - fall / edge), 0.0, 1.0)
    return np.where(time >= first_rise - edge, level * shape, 0.0)


def edge_waves(period=PERIOD, ref_buf=30e-12, tap_buf=20e-12, divider=150e-12, master=2.01e-9, replica=1.98e-9):
    time = np.arange(0, period / 4 + edgechar.CYCLES * period, 1e-12)
    start = period / 4
    waves = {
        "v(ref_in)": square(time, start, period, period / 2),
        "v(m_in)": square(time, start + ref_buf, period, period / 2),
        "v(clk_div8)": square(time, start + period / 2 + 2 * period + divider, 8 * period, 4 * period),
    }
    # the lines' taps, element delays alike, tap0 one tap buffer after the line input
    for prefix, line in (("mt", master), ("rt", replica)):
        for tap in range(9):
            waves[f"v({prefix}{tap})"] = square(time, start + ref_buf + tap_buf + tap * line / 8, period, period / 2)
    return time, waves


def test_edge_delays_known_answer():
    time, waves = edge_waves()
    delays = edgechar.measure(time, waves, 1.2, PERIOD)
    assert delays["ref_buf_s"] == pytest.approx(30e-12, abs=1.5e-12)
    assert delays["tap_buf_s"] == pytest.approx(20e-12, abs=1.5e-12)
    assert delays["divider_s"] == pytest.approx(120e-12, abs=1.5e-12)
    assert delays["master_line_s"] == pytest.approx(2.01e-9, abs=1.5e-12)
    assert delays["replica_line_s"] == pytest.approx(1.98e-9, abs=1.5e-12)


def test_edge_line_delays_follow_the_edge_past_one_period():
    time, waves = edge_waves(master=2 * PERIOD, replica=PERIOD)
    delays = edgechar.measure(time, waves, 1.2, PERIOD)
    assert delays["master_line_s"] == pytest.approx(2 * PERIOD, abs=1.5e-12)
    assert delays["replica_line_s"] == pytest.approx(PERIOD, abs=1.5e-12)


def test_edge_delays_without_a_divider_edge_fail():
    time, waves = edge_waves()
    waves["v(clk_div8)"] = np.zeros_like(time)
    with pytest.raises(EdgeBenchError, match="clk_div8"):
        edgechar.measure(time, waves, 1.2, PERIOD)


def test_edge_delays_missing_files_fail(tmp_path):
    with pytest.raises(EdgeBenchError, match="missing file"):
        edgechar.edge_delays(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, PERIOD)


def test_edge_deck_sets_the_code_of_both_lines():
    text = edgechar.deck_text("h.spice", "c.spice", 1.2, PERIOD, band=2, code=37)
    assert "vc0 c0 0 1.2" in text and "vc1 c1 0 0" in text and "vc5 c5 0 1.2" in text
    assert "vb0 b0 0 0" in text and "vb1 b1 0 1.2" in text
    with pytest.raises(EdgeBenchError):
        edgechar.deck_text("h.spice", "c.spice", 1.2, PERIOD, band=4, code=0)


def test_edge_deck_goes_to_source_stepping_at_once():
    options = [line for line in edgechar.deck_text("h.spice", "c.spice", 1.2, PERIOD).splitlines()
               if line.startswith(".option")]
    assert options == [".option method=trap noopiter gminsteps=0"]


def test_edge_deck_drives_ref_buf_through_100_ohm():
    text = edgechar.deck_text("h.spice", "c.spice", 1.2, PERIOD)
    assert "rref refsrc ref_in 100" in text
    assert "pulse(0 1.2 5e-10 5e-11 5e-11" in text
    assert "xdiv div_ck clk_div8 vdd 0 tspc_div8" in text
