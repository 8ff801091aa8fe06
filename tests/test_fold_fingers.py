import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fold_fingers  # noqa: E402
from fold_fingers import FoldError, fold  # noqa: E402

PAIR = [
    "* cell, extracted by Magic\n",
    ".subckt cell a b g vss\n",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=0.13u pre_layout=0\n",
    "C0 a vss 1f\n",
    "X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=4u l=0.13u pre_layout=0\n",
    "X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0\n",
    ".ends\n",
]


def fields(line):
    parts = line.split()
    return parts[1:6], dict(part.split("=") for part in parts[6:])


def test_two_fingers_fold_into_m_with_the_sums_kept():
    out, fingers, devices = fold(PAIR)
    assert (fingers, devices) == (3, 2)
    folded = [line for line in out if line.startswith("XF")]
    nets, params = fields(folded[0])
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params["m"] == "2" and params["w"] == "4u" and params["l"] == "0.13u"
    # a carries 1p and 1p (X1's source), b carries 3p and 2p (X1's drain): means 1p and 2.5p
    assert float(params["ad"]) == pytest.approx(1e-12)
    assert float(params["as"]) == pytest.approx(2.5e-12)
    assert float(params["ps"]) == pytest.approx(7e-6)
    assert float(params["pd"]) == pytest.approx(4e-6)
    # the narrower finger is a device of its own, and the rest of the netlist stays in place
    assert fields(folded[1])[1]["m"] == "1" and fields(folded[1])[1]["w"] == "2u"
    assert out.index(folded[0]) == 2 and out[3] == "C0 a vss 1f\n" and out[-1] == ".ends\n"


def test_garbled_or_missing_values_fail():
    with pytest.raises(FoldError, match="no as"):
        fold(["X0 a g b vss sg13_lv_nmos ad=1p pd=4u ps=8u w=4u l=0.13u\n"])
    with pytest.raises(FoldError, match="not a number"):
        fold(["X0 a g b vss sg13_lv_nmos ad=1q as=1p pd=4u ps=8u w=4u l=0.13u\n"])
    with pytest.raises(FoldError, match="has no value"):
        fold(["X0 a g b vss sg13_lv_nmos ad as=1p pd=4u ps=8u w=4u l=0.13u\n"])
    with pytest.raises(FoldError, match="already has m"):
        fold(["X0 a g b vss sg13_lv_nmos ad=1p as=1p pd=4u ps=8u w=4u l=0.13u m=2\n"])
    with pytest.raises(FoldError, match="no transistor"):
        fold([".subckt cell a\n", ".ends\n"])


def test_missing_file_fails(tmp_path, capsys):
    assert fold_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
