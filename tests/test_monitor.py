"""Tests of the monitor bench's figures and its refusal of broken runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import monitor  # noqa: E402
import pdchar  # noqa: E402
from monitor import MonitorBenchError  # noqa: E402
from pdchar import DetectorBenchError, DetectorResult  # noqa: E402

PS = 1e-12
VDD = 1.14
PERIOD = 1 / 600e6


def tries_log(node_points, skew, clock=(240 * PS, 380 * PS)):
    """A bisection log for MON: tries 0.05 ps either side of each history's point, pins skew later."""
    lines = []
    for history, point in node_points.items():
        for node, q in ((point - 0.05 * PS, 0.01), (point + 0.05 * PS, VDD)):
            lines.append(f"@try mon {history} 0 {node:.6e} {node + skew:.6e} {node:.6e} {q}")
    lines.append(f"@clk mon {clock[0]:.6e} {clock[1]:.6e}")
    return "\n".join(lines) + "\n"


def results(text):
    return pdchar.results_from(text, "log", ("mon",), VDD, PERIOD)["mon"]


def test_known_offsets_against_the_line_and_at_the_pins():
    found = monitor.figures(results(tries_log({0: -6 * PS, 1: -4 * PS}, 2 * PS)))
    assert found["offset_mon_ps"] == pytest.approx(-5 * PS, abs=1e-15)
    assert found["offset_mon_pin_ps"] == pytest.approx(-3 * PS, abs=1e-15)
    assert found["tap_skew_mon_ps"] == pytest.approx(2 * PS, abs=1e-15)
    assert found["hysteresis_mon_ps"] == pytest.approx(2 * PS, abs=1e-15)
    assert found["clk_to_q_mon_ps"] == pytest.approx(380 * PS)


def test_swapped_histories_keep_the_offset_and_turn_the_hysteresis():
    ahead = monitor.figures(results(tries_log({0: -6 * PS, 1: -4 * PS}, 2 * PS)))
    swapped = monitor.figures(results(tries_log({0: -4 * PS, 1: -6 * PS}, 2 * PS, clock=(380 * PS, 240 * PS))))
    assert swapped["offset_mon_ps"] == pytest.approx(ahead["offset_mon_ps"], abs=1e-15)
    assert swapped["hysteresis_mon_ps"] == pytest.approx(-ahead["hysteresis_mon_ps"], abs=1e-15)
    assert swapped["clk_to_q_mon_ps"] == pytest.approx(ahead["clk_to_q_mon_ps"])


def test_reversed_log_gives_the_same_figures():
    text = tries_log({0: 3 * PS, 1: 1 * PS}, -1.5 * PS)
    reverse = "\n".join(reversed(text.strip().splitlines())) + "\n"
    assert monitor.figures(results(reverse)) == pytest.approx(monitor.figures(results(text)), abs=1e-15)


def test_skew_sign_follows_the_later_pin():
    late = monitor.figures(results(tries_log({0: 0.0, 1: 0.0}, 3 * PS)))
    early = monitor.figures(results(tries_log({0: 0.0, 1: 0.0}, -3 * PS)))
    assert late["offset_mon_pin_ps"] == pytest.approx(3 * PS, abs=1e-15)
    assert early["offset_mon_pin_ps"] == pytest.approx(-3 * PS, abs=1e-15)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_a_figure_that_is_no_number_fails(value):
    with pytest.raises(MonitorBenchError, match="finite"):
        monitor.figures(DetectorResult(-6 * PS, value, -4 * PS, -2 * PS, 240 * PS, 380 * PS))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("@try mon 1", "@try pd 1"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("@try mon 1")),
    lambda text: text.replace("@clk mon", "@clk pd"),
    lambda text: text.replace(f"{VDD}", "nan", 1),
])
def test_garbled_log_fails(edit):
    with pytest.raises(DetectorBenchError):
        results(edit(tries_log({0: -6 * PS, 1: -4 * PS}, 2 * PS)))


def test_missing_files_fail_with_a_nonzero_exit(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_CORNER", "ss_1v14_125C")):
        monkeypatch.setenv(name, str(value))
    assert monitor.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_netlist_without_the_detector_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(".temp 125\n")
    (tmp_path / "cells.spice").write_text(".subckt tap_buf in out vdd vss\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_CORNER", "ss_1v14_125C")):
        monkeypatch.setenv(name, str(value))
    assert monitor.main() == 1
    assert "pd_msff" in capsys.readouterr().err


def test_the_deck_holds_mon_alone_and_leads_as_in_the_pd_bench(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f'.include "{pdchar.STDCELLS}"\n')
    netlist.write_text("")
    alone = pdchar.deck_text(str(header), str(netlist), VDD, PERIOD, names=(monitor.NAME,))
    both = pdchar.deck_text(str(header), str(netlist), VDD, PERIOD, names=("mon", "pd"))
    instances = [line.split()[0] for line in alone.splitlines() if line.startswith("x")]
    assert instances and not any("pd" in name for name in instances)
    assert [line.split()[0] for line in both.splitlines() if line.startswith("x")][:len(instances)] == instances


def test_monitor_bisects_as_the_pd_bench(monkeypatch, tmp_path):
    written = {}

    def run_bisection(text, workdir, name, names, vdd, period):
        written["text"] = text
        raise DetectorBenchError("stop")

    monkeypatch.setattr(pdchar, "run_bisection", run_bisection)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(DetectorBenchError, match="stop"):
        monitor.measure(str(header), str(header), str(tmp_path), VDD)
    control = written["text"].split(".control")[1]
    # seven coarse steps after the first run, the bracket widened by 1.5 ps below and 6 ps above, seven fine steps
    assert "while step <= 7" in control and "while step <= 14" in control and "while step <= 15" not in control
    assert "let lo_mon_0 = lo_mon_0 - 1.5e-12" in control and "let hi_mon_1 = hi_mon_1 + 6e-12" in control


def test_mon_is_clocked_from_ref_buf_r_in(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    text = pdchar.deck_text(str(header), "cells.spice", VDD, PERIOD, names=(monitor.NAME,))
    instances = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}
    assert instances["xrefbuf"][:3] == ["ref_in", "m_in_spare", "ckmon_line"]
    assert instances["xckmon_tap"][:2] == ["ckmon_line", "ck_mon"]
    assert instances["xmon"][:2] == ["d_mon", "ck_mon"]


def test_netlist_without_ref_buf_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(".temp 125\n")
    cells = [cell for cell in monitor.CELLS if cell != "ref_buf"]
    (tmp_path / "cells.spice").write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_CORNER", "ss_1v14_125C")):
        monkeypatch.setenv(name, str(value))
    assert monitor.main() == 1
    assert "ref_buf" in capsys.readouterr().err
