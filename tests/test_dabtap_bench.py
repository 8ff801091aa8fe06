import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dabtap_bench  # noqa: E402
from dabtap_bench import BenchError  # noqa: E402

CELLS = "\n".join(f".subckt {name} a b\n.ends" for name in dabtap_bench.SUBCIRCUITS)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "\n")
    values = {"SIGNOFF_CORNER": "tt_1v20_27C", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "PDK": "ihp-sg13g2"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def test_environment_reads_the_corner(signoff_env):
    env = dabtap_bench.environment()
    assert env["corner"] == "tt_1v20_27C"
    assert env["vdd"] == 1.2


def test_unknown_corner_stops(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_nominal")
    with pytest.raises(BenchError, match="unknown corner"):
        dabtap_bench.environment()


def test_wrong_kit_stops(signoff_env, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(BenchError, match="nokit"):
        dabtap_bench.environment()


def test_header_of_another_kit_stops(signoff_env):
    (signoff_env / "header.spice").write_text(".lib /opt/pdk/nokit/libs.tech/ngspice/models/all.lib tt\n")
    with pytest.raises(BenchError, match="kit's models"):
        dabtap_bench.environment()


def test_missing_netlist_or_cell_stops(signoff_env):
    (signoff_env / "cells.spice").write_text(CELLS.replace(".subckt rep_retime", ".subckt other"))
    with pytest.raises(BenchError, match="rep_retime"):
        dabtap_bench.environment()
    (signoff_env / "cells.spice").unlink()
    with pytest.raises(BenchError, match="no such file"):
        dabtap_bench.environment()


def test_unset_environment_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_CORNER"):
        dabtap_bench.environment()


def test_command_exits_non_zero_with_a_clear_message(signoff_env):
    environment = dict(os.environ, SIGNOFF_CORNER="ss_nominal")
    done = subprocess.run([sys.executable, str(ROOT / "benches/dabtap_bench.py"), "loop"], capture_output=True,
                          text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "unknown corner" in done.stderr
    assert "=" not in done.stdout


def test_final_lock_code_of_two_and_three_value_dither():
    assert dabtap_bench.final_lock_code([40, 44, 45, 44, 45, 44, 45, 44, 45, 44]) == 45
    assert dabtap_bench.final_lock_code([40, 44, 45, 46, 45, 44, 45, 46, 45, 44]) == 45
    assert dabtap_bench.final_lock_code([30] * 9 + [31, 30, 31, 30, 31, 30, 31]) == 31


def test_final_lock_code_needs_a_dither():
    with pytest.raises(BenchError):
        dabtap_bench.final_lock_code([40, 41, 42, 43, 44, 45, 46, 47, 48, 49])
    with pytest.raises(BenchError):
        dabtap_bench.final_lock_code([44, 47, 44, 47, 44, 47, 44, 47])


def test_model_valid_update_counts_whole_updates_from_release():
    assert dabtap_bench.model_valid_update(363.999) == 22
    assert dabtap_bench.model_valid_update(12.0) == 0
    assert dabtap_bench.model_valid_update(28.0) == 1


def test_model_valid_update_refuses_a_garbled_time():
    for bad in (None, -4.0, float("nan"), "364", True, 352.0, 360.0):
        with pytest.raises(dabtap_bench.BenchError):
            dabtap_bench.model_valid_update(bad)


def test_reference_steps_its_period_from_the_first_cycle_at_the_step():
    import loopdeck
    edges = loopdeck.reference_edges(2e-9, 20e-9, (9e-9, 2.05e-9))
    spacing = [round((after - before) * 1e12, 3) for before, after in zip(edges, edges[1:])]
    assert edges[0] == pytest.approx(0.5e-9)
    assert spacing[:5] == [2000.0] * 5 and set(spacing[5:]) == {2050.0}
    assert loopdeck.reference_edges(2e-9, 20e-9)[-1] == pytest.approx(20.5e-9)
    shorter = loopdeck.reference_edges(2e-9, 20e-9, (9e-9, 1.95e-9))
    assert [round((after - before) * 1e12, 3) for before, after in zip(shorter[4:7], shorter[5:8])] == [2000.0, 1950.0, 1950.0]


def test_reference_source_keeps_the_pulse_shape_and_refuses_a_bad_step():
    import loopdeck
    pulse = loopdeck.reference_source(2e-9, 20e-9)
    assert pulse.startswith("vref refsrc 0 pulse(0 {vdd} 5e-10 5e-11 5e-11 9.5e-10 2e-09)")
    stepped = loopdeck.reference_source(2e-9, 20e-9, (9e-9, 2.05e-9)).replace("\n+", "")
    values = stepped[stepped.index("(") + 1:-1].split()
    points = [(float(values[index]), values[index + 1]) for index in range(0, len(values), 2)]
    assert points[1:5] == [(5e-10, "0"), (5.5e-10, "{vdd}"), (1.5e-9, "{vdd}"), (1.55e-9, "0")]
    assert (10.5e-9, "0") in points and (11.575e-9, "0") in points
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for bad in ((9e-9, 0.0), (30e-9, 2.05e-9), (0.0, 2.05e-9)):
        with pytest.raises(ValueError):
            loopdeck.reference_source(2e-9, 20e-9, bad)
