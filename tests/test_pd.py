"""Tests of the detector offset bisection, the pd bench's settling figures and its Liberty look-up."""

import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pd  # noqa: E402
import pdchar  # noqa: E402
from pd import PdBenchError  # noqa: E402
from pdchar import DetectorBenchError, Stimulus, Try  # noqa: E402

PS = 1e-12
VDD = 1.2
PERIOD = 2000 * PS


# a known answer through ngspice

def ideal_chain(name, offset, ck_delay, d_delay):
    """Line nodes, pins behind known RC delays, and an XSPICE flip-flop that reads 1 when d leads by offset."""
    lines = [f"rck_{name} cksrc ck{name}_line 100", f"cck_{name} ck{name}_line 0 1f",
             f"rd_{name} dsrc_{name} d{name}_line 100", f"cd_{name} d{name}_line 0 1f"]
    # a ramp through RC comes out delayed by RC once the ramp is much longer than RC
    for pin, delay in (("ck", ck_delay), ("d", d_delay)):
        lines += [f"e{pin}_{name} {pin}a_{name} 0 {pin}{name}_line 0 1", f"r{pin}pin_{name} {pin}a_{name} {pin}_{name} 1k",
                  f"c{pin}pin_{name} {pin}_{name} 0 {delay / 1e3:g}"]
    lines += [
        f"ad_{name} [d_{name}] [dd_{name}] bd_{name}",
        f".model bd_{name} adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay={10 * PS + offset:g} fall_delay=10p",
        f"ack_{name} [ck_{name}] [dck_{name}] bck_{name}",
        f".model bck_{name} adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p",
        f"aff_{name} dd_{name} dck_{name} null null dq_{name} dqb_{name} ff_{name}",
        f".model ff_{name} d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p",
        f"aq_{name} [dq_{name}] [q_{name}] out_{name}",
        f".model out_{name} dac_bridge out_low=0 out_high={VDD} t_rise=10p t_fall=10p",
    ]
    return lines


def run_ideal(tmp_path, monkeypatch, chains, coarse=0, output=None):
    # the bridges see an edge only at a time point, so the step near the edges must be far below the answer's tolerance
    monkeypatch.setattr(pdchar, "FINE_STEP", 0.1 * PS)
    stimulus = Stimulus(PERIOD)
    circuit = pdchar.source_lines(stimulus, VDD)
    for name, (offset, ck_delay, d_delay) in chains.items():
        circuit += [pdchar.data_source(name, stimulus, VDD), *ideal_chain(name, offset, ck_delay, d_delay)]
    # XSPICE devices keep their event times from one transient to the next, so each run starts with a reset
    steps = pdchar.FINE_STEPS if coarse else pdchar.STEPS
    text = pdchar.bisection_deck("* ideal detectors", [], circuit, stimulus, VDD, tuple(chains), steps=steps,
                                 before=["reset"], coarse=coarse)
    stdout, log = pdchar.run_deck(text, tmp_path, "ideal")
    if output is not None:
        output.append(stdout)
    return pdchar.results_from(stdout, log, tuple(chains), VDD, PERIOD)


def test_known_offsets_and_signs(tmp_path, monkeypatch):
    # pd: d must lead by 3 ps at the pins, and tap0's pin is 5 ps later than tap8's, so -2 ps at the nodes
    # mon: d may lag by 4 ps at the pins, and tap0's pin is 3 ps earlier, so -1 ps at the nodes
    results = run_ideal(tmp_path, monkeypatch, {"pd": (3 * PS, 7 * PS, 2 * PS), "mon": (-4 * PS, 2 * PS, 5 * PS)})
    assert results["pd"].pin_offset == pytest.approx(3 * PS, abs=0.25 * PS)
    assert results["pd"].offset == pytest.approx(-2 * PS, abs=0.25 * PS)
    assert results["mon"].pin_offset == pytest.approx(-4 * PS, abs=0.25 * PS)
    assert results["mon"].offset == pytest.approx(-1 * PS, abs=0.25 * PS)
    for result in results.values():
        assert abs(result.hysteresis) < 0.2 * PS
        assert 30 * PS < result.clock_to_q < 60 * PS


def test_offset_outside_the_bracket_fails(tmp_path, monkeypatch):
    with pytest.raises(DetectorBenchError, match="both decisions"):
        run_ideal(tmp_path, monkeypatch, {"pd": (75 * PS, 2 * PS, 2 * PS)})


# coarse runs first, as the fit has them

def coarse_step(monkeypatch):
    # The bridges place an edge on a time point, so even the coarse runs need a step under the margin here.
    monkeypatch.setattr(pdchar, "MAX_STEP_FRACTION", 1 / 4000)


def test_coarse_runs_close_in_and_only_fine_runs_decide(tmp_path, monkeypatch):
    coarse_step(monkeypatch)
    output = []
    chains = {"pd": (3 * PS, 7 * PS, 2 * PS), "mon": (-4 * PS, 2 * PS, 5 * PS)}
    results = run_ideal(tmp_path, monkeypatch, chains, coarse=pdchar.COARSE_STEPS, output=output)
    assert results["pd"].pin_offset == pytest.approx(3 * PS, abs=0.25 * PS)
    assert results["pd"].offset == pytest.approx(-2 * PS, abs=0.25 * PS)
    assert results["mon"].pin_offset == pytest.approx(-4 * PS, abs=0.25 * PS)
    assert results["mon"].offset == pytest.approx(-1 * PS, abs=0.25 * PS)

    tries, _ = pdchar.read_tries(output[0], tuple(chains))
    probes = [line.split() for line in output[0].splitlines() if line.startswith("@probe ")]
    for key, found in tries.items():
        assert len(found) == pdchar.FINE_STEPS
        leads = [float(fields[4]) for fields in probes if (fields[1], int(fields[2])) == key]
        assert len(leads) == pdchar.COARSE_STEPS + 1 and leads[0] == -pdchar.BRACKET
        # every fine try lies inside the coarse bracket widened by the margins below and above
        last = sorted(leads[-2:])
        below, above = pdchar.COARSE_MARGIN
        assert all(last[0] - below - 1e-15 < entry.source < last[1] + above + 1e-15 for entry in found)


def test_offset_outside_the_bracket_fails_after_coarse_runs(tmp_path, monkeypatch):
    coarse_step(monkeypatch)
    with pytest.raises(DetectorBenchError, match="both decisions"):
        run_ideal(tmp_path, monkeypatch, {"pd": (75 * PS, 2 * PS, 2 * PS)}, coarse=pdchar.COARSE_STEPS)


def test_coarse_runs_move_the_fine_window_away_and_back():
    text = "\n".join(pdchar.control_lines(Stimulus(PERIOD), VDD, ("pd",), 6, coarse=7))
    off, back = text.index("alter @vfine[pwl] = fine_off"), text.index("alter @vfine[pwl] = fine_on")
    assert off < text.index("echo @probe") < back < text.index("echo @try")
    assert len(re.findall(r"^\s*tran ", text, re.M)) == 4
    assert "while step <= 7" in text and "while step <= 13" in text
    widened = text[text.index("let lo_pd_0 = lo_pd_0"):back]
    below, above = pdchar.COARSE_MARGIN
    assert f"let lo_pd_0 = lo_pd_0 - {below:.6g}" in widened and f"let hi_pd_0 = hi_pd_0 + {above:.6g}" in widened
    plain = "\n".join(pdchar.control_lines(Stimulus(PERIOD), VDD, ("pd",), 11))
    assert "@probe" not in plain and "fine_off" not in plain


def test_coarse_then_fine_keeps_the_resolution():
    # the last fine step must stay inside the resolution that decision_point asks for
    coarse_width = 2 * pdchar.BRACKET / 2 ** pdchar.COARSE_STEPS
    assert coarse_width < 1e-12
    assert (coarse_width + sum(pdchar.COARSE_MARGIN)) / 2 ** pdchar.FINE_STEPS < 0.7 * pdchar.RESOLUTION
    # the coarse runs decide early, so the bracket widens more above than below
    below, above = pdchar.COARSE_MARGIN
    assert 0 < below < above


def test_detector_offsets_use_the_fit_margin(monkeypatch):
    asked = {}

    def fake_measure(header, netlist, workdir, vdd, period, **options):
        asked.update(options)
        result = pdchar.DetectorResult(-2 * PS, -1 * PS, -0.5 * PS, 0.5 * PS, 180 * PS, 240 * PS)
        return {"pd": result, "mon": result}
    monkeypatch.setattr(pdchar, "measure", fake_measure)
    offsets = pdchar.detector_offsets("h", "n", "work", VDD, PERIOD)
    assert asked == {"steps": pdchar.FINE_STEPS, "coarse": pdchar.COARSE_STEPS}
    assert offsets["off_pd_s"] == pytest.approx(-1.5 * PS) and offsets["clk_to_q_s"] == 240 * PS


# stimulus

def test_stimulus_puts_the_data_edge_lead_before_the_clock():
    stimulus = Stimulus(PERIOD)
    clock = stimulus.points([0.0] * 4, VDD)
    data = stimulus.points([0.0, 5 * PS, 0.0, -7 * PS], VDD)
    # the 50% point of a rising source edge is the middle of its ramp
    for cycle, lead in ((1, 5 * PS), (3, -7 * PS)):
        slot = stimulus.cycle_slots(cycle)[0]
        middle = (data[slot] + data[slot + 2]) / 2
        clock_middle = (clock[slot] + clock[slot + 2]) / 2
        assert clock_middle - middle == pytest.approx(lead)
        assert clock_middle == pytest.approx(stimulus.edge(cycle))
        assert data[slot + 1] == 0 and data[slot + 3] == VDD


def test_prep_cycles_sit_either_side_of_the_tests():
    assert pdchar.plan_leads("pd", 20e-12) == ["lead_pd_0 - 2e-11", "lead_pd_0", "lead_pd_1 + 2e-11", "lead_pd_1"]


def test_overlapping_edges_fail():
    with pytest.raises(DetectorBenchError, match="overlap"):
        Stimulus(PERIOD).points([0.0, 0.9 * PERIOD, 0.0, 0.0], VDD)


# reading and the decision point

def tries_from_curve(point, leads, skew=4 * PS):
    """Tries at the given node leads of a detector whose decision turns at point, with a pin skew."""
    return [Try(lead, lead + skew, lead, VDD if lead > point else 0.0) for lead in leads]


def bisection_leads(point, low=-60 * PS, high=60 * PS, steps=11):
    leads = [low]
    for _ in range(steps):
        middle = (low + high) / 2
        leads.append(middle)
        low, high = (low, middle) if middle > point else (middle, high)
    return leads


@pytest.mark.parametrize("point", [-13.1 * PS, 2.37 * PS])
def test_decision_point_of_a_synthetic_curve(point):
    tries = tries_from_curve(point, bisection_leads(point))
    assert pdchar.decision_point(tries, VDD) == pytest.approx(point, abs=0.06 * PS)
    assert pdchar.pin_point(tries, point) == pytest.approx(point + 4 * PS)


def test_decision_point_needs_both_decisions():
    tries = tries_from_curve(-70 * PS, bisection_leads(-70 * PS))
    with pytest.raises(DetectorBenchError, match="both decisions"):
        pdchar.decision_point(tries, VDD)


def test_decision_point_refuses_a_non_monotonic_curve():
    tries = tries_from_curve(0.0, [-2 * PS, -1 * PS, 1 * PS]) + [Try(2 * PS, 6 * PS, 2 * PS, 0.0)]
    with pytest.raises(DetectorBenchError, match="monotonic"):
        pdchar.decision_point(tries, VDD)


def test_decision_point_refuses_a_wide_bracket():
    tries = tries_from_curve(0.0, [-1 * PS, 1 * PS])
    with pytest.raises(DetectorBenchError, match="wide"):
        pdchar.decision_point(tries, VDD)


def test_pin_point_refuses_a_moving_skew():
    tries = [Try(0, 0, 0, 0.0), Try(1 * PS, 2 * PS, 1 * PS, VDD)]
    with pytest.raises(DetectorBenchError, match="skew"):
        pdchar.pin_point(tries, 0.5 * PS)


LOG = """@try pd 0 0 -3E-11 -2.1E-11 -3.0E-11 1E-05
@try pd 1 0 -3E-11 -2.1E-11 -3.0E-11 2E-05
@clk pd 2.4E-10 3.5E-10
@try pd 0 1 0 9E-12 0 1.2
@try pd 1 1 0 9E-12 0 1.2
"""


def test_read_tries_and_clock_to_q_in_both_orders():
    tries, clock_to_q = pdchar.read_tries(LOG, ("pd",))
    assert [found.q for found in tries[("pd", 0)]] == [1e-5, 1.2]
    assert tries[("pd", 1)][1] == Try(0.0, 9e-12, 0.0, 1.2)
    result = pdchar.DetectorResult(0, 0, 0, 0, *clock_to_q["pd"])
    assert result.clock_to_q == pytest.approx(350e-12)
    assert pdchar.DetectorResult(0, 0, 0, 0, 350e-12, 240e-12).clock_to_q == pytest.approx(350e-12)


def test_read_tries_passes_over_probes():
    probes = "@probe pd 0 0 -6E-11 -5.1E-11 -6.0E-11 0\n@probe pd 1 0 -6E-11 -5.1E-11 -6.0E-11 1.2\n"
    tries, _ = pdchar.read_tries(probes + LOG, ("pd",))
    assert [found.source for found in tries[("pd", 0)]] == [-3e-11, 0.0]


@pytest.mark.parametrize("broken, message", [
    (LOG.replace("-2.1E-11 -3.0E-11 1E-05", "$&pin_pd_0 -3.0E-11 1E-05"), "measure failed"),
    (LOG.replace("@try pd 1 1 0 9E-12 0 1.2", "@try pd 1 1 0 9E-12 1.2"), "expected 5"),
    (LOG.replace("@clk pd 2.4E-10 3.5E-10\n", ""), "clock-to-q"),
    (LOG.replace("@try pd 1 0", "@try pq 1 0"), "unknown detector"),
    ("\n".join(line for line in LOG.splitlines() if not line.startswith("@try pd 1")), "no tries"),
])
def test_garbled_log_fails(broken, message):
    with pytest.raises(DetectorBenchError, match=message):
        pdchar.read_tries(broken, ("pd",))


def test_offset_is_the_mean_of_the_two_histories():
    result = pdchar.DetectorResult(-13 * PS, -12 * PS, -4 * PS, -3 * PS, 240 * PS, 350 * PS)
    assert result.offset == pytest.approx(-12.5 * PS)
    assert result.pin_offset == pytest.approx(-3.5 * PS)
    assert result.hysteresis == pytest.approx(1 * PS)


def test_missing_header_fails(tmp_path):
    with pytest.raises(DetectorBenchError, match="missing file"):
        pdchar.detector_offsets(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.14, PERIOD)


@pytest.mark.parametrize("vdd, period", [(1.14, 1e-6), (0.0, PERIOD), (float("nan"), PERIOD)])
def test_bad_supply_or_period_fails(tmp_path, vdd, period):
    with pytest.raises(DetectorBenchError):
        pdchar.check_inputs(tmp_path / "header.spice", tmp_path / "cells.spice", vdd, period)


# tap pin sets

# pin kinds by port position: pd_msff d ck, pin_dummy ck1 ck2 d win
PIN_PORTS = {"pd_msff": {0: "d", 1: "ck"}, "pin_dummy": {0: "ck", 1: "ck", 2: "d", 3: "win"}}
FULL_SET = Counter(ck=2, d=1, win=1)


def instances(text):
    """(name, nodes, cell) of every subcircuit instance, continuation lines joined."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found.append((fields[0], fields[1:-1], fields[-1]))
    return found


def pins_on(found, node):
    return Counter(PIN_PORTS[cell][index] for _, nodes, cell in found if cell in PIN_PORTS
                   for index, other in enumerate(nodes) if other == node and index in PIN_PORTS[cell])


def check_taps(text, taps):
    found = instances(text)
    assert {nodes[1] for _, nodes, cell in found if cell == "tap_buf"} == taps
    for node in taps:
        assert pins_on(found, node) == FULL_SET, node
        assert re.findall(rf"^c\S+ {node} 0 (\S+)$", text, re.M) == [pdchar.TAP_LOAD], node
    # one bias_gen, and its outputs on every element
    count = len(pdchar.BIAS_NETS)
    biases = [tuple(nodes[:count]) for _, nodes, cell in found if cell == "bias_gen"]
    elements = [tuple(nodes[10:10 + count]) for _, nodes, cell in found if cell == "dly_elem"]
    assert len(biases) == 1 and elements and set(elements) == set(biases)
    return found


def test_decks_give_every_tap_one_full_pin_set(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    offsets = check_taps(pdchar.deck_text(str(header), "cells.spice", VDD, PERIOD), {"ck_pd", "d_pd", "ck_mon", "d_mon"})
    settle = check_taps(pd.settle_deck(str(header), "cells.spice", VDD, PERIOD, tmp_path / "w.dat"),
                        {"ck_pd", "d_pd", "rt0"})
    # real detector pins: PD and HC clocked by PD's tap0, MON by its own; no HC dummy
    for found, clocks in ((offsets, ["ck_pd", "ck_pd", "ck_mon"]), (settle, ["ck_pd", "ck_pd", "rt0"])):
        assert sorted(nodes[1] for _, nodes, cell in found if cell == "pd_msff") == sorted(clocks)


def test_pin_set_grounds_the_pins_present():
    assert pdchar.pin_set("t0", "rt0", {"ck1", "win"}) == "xpins_t0 0 rt0 rt0 0 vdd 0 pin_dummy"
    assert pdchar.pin_set("t8", "mt8", {"d"}) == "xpins_t8 mt8 mt8 0 mt8 vdd 0 pin_dummy"
    with pytest.raises(DetectorBenchError, match="ck3"):
        pdchar.pin_set("t0", "rt0", {"ck3"})


# settling figures

def ramp_wave(times, levels, step=1 * PS):
    """A piecewise linear waveform sampled every step through (time, level) corners."""
    time = np.arange(times[0], times[-1] + step / 2, step)
    return time, np.interp(time, times, levels)


def test_settle_instant_known_answer():
    # q climbs to 0.5 V, stalls, then finishes; 90% of 1.2 V is crossed at 600 ps
    time, q = ramp_wave([0, 100 * PS, 500 * PS, 620 * PS, 1000 * PS], [0, 0.5, 0.5, 1.2, 1.2])
    instant = pd.settle_instant(time, q, VDD, 0, 900 * PS, True)
    assert instant == pytest.approx(500 * PS + 0.58 / 0.7 * 120 * PS, abs=0.5 * PS)


def test_settle_instant_takes_the_last_entry():
    time, q = ramp_wave([0, 100 * PS, 200 * PS, 300 * PS, 400 * PS, 1000 * PS], [1.2, 0.0, 0.0, 0.5, 0.0, 0.0])
    assert pd.settle_instant(time, q, VDD, 0, 900 * PS, False) == pytest.approx(400 * PS - 0.12 / 0.5 * 100 * PS,
                                                                            abs=0.5 * PS)


def test_unsettled_output_gives_none():
    time, q = ramp_wave([0, 100 * PS, 1000 * PS], [0, 0.7, 0.7])
    assert pd.settle_instant(time, q, VDD, 0, 900 * PS, True) is None


def test_transition_known_answer():
    time, q = ramp_wave([0, 100 * PS, 200 * PS, 1000 * PS], [0, 0, 1.2, 1.2])
    assert pd.transition(time, q, VDD, 0, 900 * PS, True) == pytest.approx(60 * PS, abs=0.5 * PS)
    with pytest.raises(PdBenchError, match="fall"):
        pd.transition(time, q, VDD, 0, 900 * PS, False)


def test_sample_delay_known_answer():
    period = 1 / 600e6
    tap0 = [100 * PS + k * period for k in range(20)]
    clock = [100 * PS + k * period + 1240 * PS for k in (2, 10, 18)]
    assert pd.sample_delay(tap0, clock, period) == pytest.approx(1240 * PS)


def test_sample_delay_needs_a_steady_divider():
    period = 1 / 600e6
    tap0 = [k * period for k in range(20)]
    with pytest.raises(PdBenchError, match="eight periods"):
        pd.sample_delay(tap0, [1.2e-9 + 2 * period, 1.2e-9 + 9 * period], period)
    with pytest.raises(PdBenchError, match="two are needed"):
        pd.sample_delay(tap0, [1.2e-9], period)
    with pytest.raises(PdBenchError, match="no tap0 rise"):
        pd.sample_delay(tap0[15:], [1.2e-9 + 2 * period, 1.2e-9 + 10 * period], period)


def decision(rising, settle, setup):
    return pd.Decision(rising, 1 * PS if rising else -1 * PS, settle, True, setup)


@pytest.mark.parametrize("rise, fall, worst", [((700, 150), (600, 160), -10), ((600, 160), (700, 150), -10)])
def test_worst_margin_in_both_orders(rise, fall, worst):
    # sample 840 ps after tap0: 840 - 150 - 700 = -10 and 840 - 160 - 600 = 80
    settling = pd.Settling(840 * PS, decision(True, rise[0] * PS, rise[1] * PS), decision(False, fall[0] * PS, fall[1] * PS),
                           0.0)
    assert settling.margin == pytest.approx(worst * PS)


@pytest.mark.parametrize("margins", [[], [1.0, float("nan")], [None]])
def test_worst_margin_refuses_garbage(margins):
    with pytest.raises(PdBenchError):
        pd.worst_margin(margins)


# Liberty

LIBERTY = """library (test) {
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.1, 0.3"); values ("9, 9", "9, 9"); }
        fall_constraint (CONSTRAINT_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.1, 0.3"); values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.3");
          values ( \\
            "0.10, 0.06", \\
            "0.20, 0.16" \\
          );
        }
        fall_constraint (CONSTRAINT_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.1, 0.3"); values ("0.12, 0.08", "0.22, 0.18"); }
      }
    }
  }
}
"""


def test_setup_table_skips_hold_and_interpolates():
    tables = pd.setup_tables(LIBERTY, "sg13g2_dfrbp_1")
    # data slew 0.2 ns, clock slew 0.1 ns: halfway down the first column
    assert pd.lookup(tables["rise"], 0.2, 0.1) == pytest.approx(0.15)
    assert pd.lookup(tables["fall"], 0.1, 0.2) == pytest.approx(0.10)
    # swapped slews give another value, so a swapped index would show
    assert pd.lookup(tables["rise"], 0.1, 0.2) == pytest.approx(0.08)
    # below the table the value is extrapolated, as timers do
    assert pd.lookup(tables["rise"], 0.0, 0.1) == pytest.approx(0.05)


def test_setup_table_missing_cell_or_swapped_template_fails():
    with pytest.raises(PdBenchError, match="no setup_rising"):
        pd.setup_tables(LIBERTY, "sg13g2_dfrbpq_1")
    swapped = LIBERTY.replace("variable_1 : constrained_pin_transition", "variable_1 : related_pin_transition")
    with pytest.raises(PdBenchError, match="data slew first"):
        pd.setup_tables(swapped, "sg13g2_dfrbp_1")


def test_kit_setup_is_in_range():
    # the kit's typical tables give about 0.1 ns for fast edges; slow is larger than fast
    typical = pd.setup_time("tt", "rise", 60 * PS, 60 * PS)
    assert 50 * PS < typical < 250 * PS
    assert pd.setup_time("ss", "rise", 60 * PS, 60 * PS) > pd.setup_time("ff", "rise", 60 * PS, 60 * PS)
    with pytest.raises(PdBenchError, match="process"):
        pd.setup_time("sf", "rise", 60 * PS, 60 * PS)


# the clock taps on ref_buf's branches

def deck_instances(tmp_path, names):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    text = pdchar.deck_text(str(header), "cells.spice", VDD, PERIOD, names=names)
    return text, {name: (nodes, cell) for name, nodes, cell in instances(text)}


def test_clock_taps_hang_on_ref_buf_branches_and_data_taps_on_kit_buffers(tmp_path):
    text, found = deck_instances(tmp_path, ("mon", "pd"))
    ports = found["xrefbuf"][0]
    assert found["xrefbuf"][1] == "ref_buf" and ports[:3] == ["ref_in", "ckpd_line", "ckmon_line"]
    assert re.search(r"^rref cksrc ref_in 100$", text, re.M)
    buffers = {nodes[1]: nodes[0] for nodes, cell in found.values() if cell == "tap_buf"}
    assert buffers["ck_pd"] == "ckpd_line" and buffers["ck_mon"] == "ckmon_line"
    drivers = {nodes[0] for nodes, cell in found.values() if cell == "sg13g2_buf_4"}
    assert drivers == {"dpd_line", "dmon_line"}
    # element 1 on each line input, which dly_line gives no wire
    loads = {nodes[0] for nodes, cell in found.values() if cell == "dly_elem"}
    assert {"ckpd_line", "ckmon_line"} <= loads
    assert not re.search(r"^c\S+ ck(pd|mon)_line 0", text, re.M)


def test_a_branch_without_its_detector_carries_a_stand_in(tmp_path):
    text, found = deck_instances(tmp_path, ("mon",))
    assert found["xrefbuf"][0][1:3] == ["m_in_spare", "ckmon_line"]
    assert re.search(rf"^cm_in_spare m_in_spare 0 {pdchar.BRANCH_LOAD}$", text, re.M)
    assert "r_in_spare" not in text
    # MON's chain comes right after ref_buf, so a seed draws its devices as in the pd bench's deck
    order = [name for name, _, _ in instances(text)]
    assert order[:3] == ["xbias", "xrefbuf", "xel_ckmon"]


def test_unknown_detector_or_branch_fails():
    with pytest.raises(DetectorBenchError, match="hc"):
        pdchar.circuit_lines(Stimulus(PERIOD), VDD, ("pd", "hc"))
    with pytest.raises(DetectorBenchError, match="d_in"):
        pdchar.reference_lines({"d_in": "x"})


def test_offset_bracket_is_centred_on_the_reference_path(tmp_path):
    text, _ = deck_instances(tmp_path, ("pd",))
    low, high = (pdchar.REF_PATH_LEAD + sign * pdchar.BRACKET for sign in (-1, 1))
    assert f"let lo_pd_0 = {low:.6g}" in text and f"let hi_pd_1 = {high:.6g}" in text
    settle = pd.settle_deck(str(tmp_path / "header.spice"), "cells.spice", VDD, PERIOD, tmp_path / "w.dat")
    assert f"let lo_pd_1 = {low:.6g}" in settle and f"while step <= {pdchar.STEPS}" in settle


# HC's threshold

def ideal_hc(offset, ck_delay, d_delay):
    """HC as an XSPICE flip-flop whose d falls offset late, behind pins ck_delay and d_delay after the nodes."""
    lines = [f"rck cksrc ckhc_line 100", "cck ckhc_line 0 1f", "rd dsrc_hc dhc_line 100", "cd dhc_line 0 1f"]
    for pin, node, delay in (("ck_hc", "ckhc_line", ck_delay), ("d_hc", "dhc_line", d_delay)):
        lines += [f"e{pin} {pin}_a 0 {node} 0 1", f"r{pin} {pin}_a {pin} 1k", f"c{pin} {pin} 0 {delay / 1e3:g}"]
    return lines + [
        "ad [d_hc] [dd] bd",
        f".model bd adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay={10 * PS + offset:g}",
        "ack [ck_hc] [dck] bck",
        f".model bck adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p",
        "aff dd dck null null dq dqb ff",
        ".model ff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p",
        "aq [dq] [q_hc] out",
        f".model out dac_bridge out_low=0 out_high={VDD} t_rise=10p t_fall=10p",
    ]


def run_ideal_hc(tmp_path, monkeypatch, offset, ck_delay, d_delay):
    coarse_step(monkeypatch)
    stimulus = Stimulus(PERIOD, pd.HC_CYCLES)
    circuit = [f"vck cksrc 0 {pdchar.pwl(stimulus.points([0.0] * stimulus.cycles, VDD))}",
               pdchar.data_source("hc", stimulus, VDD), *ideal_hc(offset, ck_delay, d_delay)]
    text = "\n".join(["* ideal HC", *circuit, *pd.hc_control(stimulus, VDD, before=["reset"])]) + "\n"
    stdout, _ = pdchar.run_deck(text, tmp_path, "hc")
    return stdout, pd.hc_threshold(stdout, VDD, PERIOD)


def test_hc_threshold_known_answer(tmp_path, monkeypatch):
    # HC reads 1 while tap3's d pin is still high at ck's rise; d falls T/2 after it rises and the flip-flop
    # sees its fall 30 ps late, so tap3's pin must rise more than T/2 - 30 ps after tap0's
    _, found = run_ideal_hc(tmp_path, monkeypatch, 30 * PS, 7 * PS, 2 * PS)
    assert found.pin == pytest.approx(PERIOD / 2 - 30 * PS, abs=1 * PS)
    assert found.node == pytest.approx(PERIOD / 2 - 25 * PS, abs=1 * PS)
    assert found.line == pytest.approx(8 / 3 * (PERIOD / 2 - 25 * PS) - 5 * PS, abs=2.5 * PS)
    assert found.shift == pytest.approx(found.line - 4 / 3 * PERIOD)


def test_hc_threshold_outside_the_bracket_fails(tmp_path, monkeypatch):
    # a tap0 pin 150 ps behind its node puts the threshold past the bracket's upper end
    with pytest.raises(PdBenchError, match="both decisions"):
        run_ideal_hc(tmp_path, monkeypatch, 10 * PS, 150 * PS, 2 * PS)


def hc_log(point, skew_node=30 * PS, skew_pin=36 * PS, steps=9):
    leads = bisection_leads(point, PERIOD / 2 + pd.HC_BRACKET[0], PERIOD / 2 + pd.HC_BRACKET[1], steps)
    return "\n".join(f"@hc {step} {lead:.9e} {lead + skew_pin:.9e} {lead + skew_node:.9e} 0.001 "
                     f"{VDD if lead > point else 0.002}" for step, lead in enumerate(leads)) + "\n"


def test_hc_threshold_from_a_log_in_both_orders():
    text = hc_log(700 * PS)
    found = pd.hc_threshold(text, VDD, PERIOD)
    reverse = pd.hc_threshold("\n".join(reversed(text.strip().splitlines())) + "\n", VDD, PERIOD)
    assert found == reverse
    assert found.node == pytest.approx(730 * PS, abs=1 * PS) and found.pin == pytest.approx(736 * PS, abs=1 * PS)
    assert found.line == pytest.approx(8 / 3 * 730 * PS + 6 * PS, abs=3 * PS)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" 0.001 ", " 1.1 ", 1), "history"),
    (lambda text: text.replace(" 0.001 ", " nan ", 1), "six finite"),
    (lambda text: text.replace(" 0.001 ", " x ", 1), "measure failed"),
    (lambda text: text.replace(" 0.001 ", " ", 1), "six finite"),
    (lambda text: "", "no HC tries"),
])
def test_garbled_hc_log_fails(edit, message):
    with pytest.raises(PdBenchError, match=message):
        pd.hc_threshold(edit(hc_log(700 * PS)), VDD, PERIOD)


def test_hc_figures_against_the_reach():
    slow, fast = 1 / 400e6, 1 / 600e6
    thresholds = {600e6: pd.HcThreshold(fast, 750 * PS, 756 * PS), 400e6: pd.HcThreshold(slow, 1190 * PS, 1195 * PS)}
    figures = pd.hc_figures(thresholds, {600e6: 1700 * PS, 400e6: 2540 * PS})
    assert figures["hc_threshold_600_ps"] == pytest.approx(2006 * PS)
    assert figures["hc_shift_600_ps"] == pytest.approx(2006 * PS - 4 / 3 * fast)
    assert figures["hc_margin_600_ps"] == pytest.approx(4 / 3 * fast - 1700 * PS)
    assert figures["hc_room_600_ps"] == pytest.approx(306 * PS)
    assert figures["hc_room_400_ps"] == pytest.approx(8 / 3 * 1190 * PS + 5 * PS - 2540 * PS)
    bare = pd.hc_figures(thresholds, {})
    assert set(bare) == {"hc_threshold_400_ps", "hc_shift_400_ps", "hc_threshold_600_ps", "hc_shift_600_ps"}


def test_hc_deck_puts_tap0_on_m_in_and_tap3_behind_a_kit_buffer(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    text = pd.hc_deck(str(header), "cells.spice", VDD, PERIOD)
    found = check_taps(text, {"ck_hc", "d_hc"})
    cells = {name: (nodes, cell) for name, nodes, cell in found}
    assert cells["xrefbuf"][0][:3] == ["ref_in", "ckhc_line", "r_in_spare"]
    assert cells["xhc"] == (["d_hc", "ck_hc", "q_hc", "vdd", "0"], "pd_msff")
    assert [nodes[0] for nodes, cell in cells.values() if cell == "sg13g2_buf_4"] == ["dhc_line"]
    # one try before the loop and HC_STEPS in it, each reading HC after the history and after the test
    assert len(re.findall(r"^\s*tran ", text, re.M)) == 2 and f"while step <= {pd.HC_STEPS}" in text
    test = Stimulus(PERIOD, pd.HC_CYCLES).edge(pd.HC_HISTORY_PULSES)
    assert f"q_history find v(q_hc) at={test + PERIOD:.12g}" in text
    assert f"q_test find v(q_hc) at={test + 2 * PERIOD:.12g}" in text
