import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import signoff_env  # noqa: E402
from signoff_env import SignoffEnvError  # noqa: E402

SCHEMATIC = "* The cells of bench line\n* bias_gen\n.subckt bias_gen vbn vbp vdd vss\n.ends\n"
EXTRACTED = ("* The cells of bench line\n* dly_elem, extracted by Magic\n.subckt dly_elem in out\n.ends\n"
             "* bias_gen\n.subckt bias_gen vbn vbp vdd vss\n.ends\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.14"), ("SIGNOFF_CORNER", "ss_1v14_125C"),
                        ("SIGNOFF_TEMP", "125"), ("SIGNOFF_PROCESS", "ss")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


def test_read_gives_the_run(run_folder):
    env = signoff_env.read(cells=("bias_gen",))
    assert env["vdd"] == 1.14
    assert env["corner"] == "ss_1v14_125C" and env["temp"] == "125" and env["process"] == "ss"
    assert env["netlist"] == (run_folder / "cells.spice").resolve()


def test_missing_variable_file_or_cell_fails(run_folder, monkeypatch):
    with pytest.raises(KeyError, match="rep_retime"):
        signoff_env.read(KeyError, cells=("bias_gen", "rep_retime"))
    with pytest.raises(SignoffEnvError, match="no such file"):
        signoff_env.read(files=(run_folder / "absent.spice",))
    monkeypatch.delenv("SIGNOFF_TEMP")
    signoff_env.read()
    with pytest.raises(SignoffEnvError, match="SIGNOFF_TEMP"):
        signoff_env.read(extra=("SIGNOFF_TEMP",))
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SignoffEnvError, match="SIGNOFF_NETLIST"):
        signoff_env.read()


@pytest.mark.parametrize("value", ["1.2V", "", "12"])
def test_garbled_supply_fails(run_folder, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(SignoffEnvError, match="SIGNOFF_VDD"):
        signoff_env.read()


def test_source_names_the_extracted_cells(tmp_path):
    schematic, extracted = tmp_path / "s.spice", tmp_path / "x.spice"
    schematic.write_text(SCHEMATIC)
    extracted.write_text(EXTRACTED)
    assert signoff_env.source(schematic) == "schematic"
    assert signoff_env.source(extracted) == "extracted dly_elem, other cells schematic"
    with pytest.raises(FileNotFoundError):
        signoff_env.source(tmp_path / "absent.spice")
