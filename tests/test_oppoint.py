import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import oppoint  # noqa: E402
import pdchar  # noqa: E402


class Failed(RuntimeError):
    pass


PRINTED = """No. of Data Rows : 1
vdd = 1.140000000e+00
vdd#branch = -2.947620000e-04
xbias.a = 3.999480000e-01
xel_master.x1.1 = 1.140000000e+00
@done
"""

DIVIDER = ["* divider", "v1 top 0 1.2", "r1 top mid 3k", "xlow mid 0 low", ".subckt low p n", "r2 p n 1k", ".ends"]


# reading the op run

def test_voltages_of_every_node_and_no_branch_current():
    voltages = oppoint.read_voltages(PRINTED)
    assert voltages == {"vdd": 1.14, "xbias.a": 0.399948, "xel_master.x1.1": 1.14}


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_a_node_that_is_not_finite_fails(value):
    with pytest.raises(ValueError, match="xbias.a"):
        oppoint.read_voltages(PRINTED.replace("3.999480000e-01", value))


def test_a_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        oppoint.read_voltages(PRINTED.replace("3.999480000e-01", "0.3.9"))


def test_an_op_run_that_printed_nothing_fails():
    with pytest.raises(ValueError, match="no node voltages"):
        oppoint.read_voltages("Error: no such vector\n@done\n")


# decks

def test_nodesets_carry_every_node_with_its_value():
    lines = oppoint.nodeset_lines({"xbias.a": 0.399948, "vbn": 0.6034417})
    assert lines == [".nodeset v(vbn)=0.6034417", ".nodeset v(xbias.a)=0.399948"]


def test_a_plain_point_is_a_nodeset_and_a_shunted_one_an_initial_condition():
    assert oppoint.start_lines({"mid": 0.3}, None) == [".nodeset v(mid)=0.3"]
    assert oppoint.start_lines({"mid": 0.3}, "1e12") == [".ic v(mid)=0.3"]


def test_the_shunt_goes_into_the_op_deck_only_when_asked():
    plain = oppoint.op_deck(DIVIDER)
    shunted = oppoint.op_deck(DIVIDER, "1e12")
    assert "rshunt" not in plain
    assert shunted.splitlines()[:2] == ["* divider", ".option rshunt=1e12"]
    assert "\noptran 1 1 1 1p 50p 0\nop\nprint all\necho @done\n" in plain


def test_a_deck_without_its_title_line_fails():
    with pytest.raises(ValueError, match="title"):
        oppoint.op_deck(DIVIDER[1:])


# the search

def fake_runs(monkeypatch, outputs, notes=None):
    calls = []

    def run_deck(text, workdir, name, error, failed):
        calls.append(("rshunt" in text, name))
        output = outputs[len(calls) - 1]
        if isinstance(output, Exception):
            raise output
        log = Path(workdir) / f"{name}.log"
        log.write_text((notes or {}).get(name, "") + output)
        return output, str(log)

    monkeypatch.setattr(oppoint.linechar, "run_deck", run_deck)
    return calls


def test_the_plain_search_is_taken_when_it_converges(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [PRINTED])
    voltages, shunt = oppoint.find(DIVIDER, tmp_path, Failed, pdchar.FAILED)
    assert shunt is None and voltages["xbias.a"] == 0.399948
    assert calls == [(False, "op")]


def test_the_shunt_is_tried_after_a_failed_search(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [Failed("timestep too small"), PRINTED])
    voltages, shunt = oppoint.find(DIVIDER, tmp_path, Failed, pdchar.FAILED)
    assert shunt == oppoint.SHUNT and voltages["vdd"] == 1.14
    assert calls == [(False, "op"), (True, "op_shunt")]


def test_nan_nodes_count_as_a_failed_search(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [PRINTED.replace("3.999480000e-01", "nan"), PRINTED])
    _, shunt = oppoint.find(DIVIDER, tmp_path, Failed, pdchar.FAILED)
    assert shunt == oppoint.SHUNT and len(calls) == 2


def test_an_operating_point_from_the_pseudo_transient_is_refused(monkeypatch, tmp_path):
    notes = {"op": "Note: Transient op started\nNote: Transient op finished successfully\n"}
    calls = fake_runs(monkeypatch, [PRINTED, PRINTED], notes)
    _, shunt = oppoint.find(DIVIDER, tmp_path, Failed, pdchar.FAILED)
    assert shunt == oppoint.SHUNT
    assert calls == [(False, "op"), (True, "op_shunt")]


def test_both_searches_failing_fails_with_both_reasons(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [Failed("gmin stepping"), Failed("source stepping")])
    with pytest.raises(Failed, match="op: gmin stepping; op_shunt: source stepping"):
        oppoint.find(DIVIDER, tmp_path, Failed, pdchar.FAILED)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_divider_in_ngspice(tmp_path):
    voltages, shunt = oppoint.find(DIVIDER, tmp_path, Failed, pdchar.FAILED)
    assert shunt is None
    assert voltages["mid"] == pytest.approx(0.3, rel=1e-6)
    assert voltages["top"] == pytest.approx(1.2, rel=1e-6)
