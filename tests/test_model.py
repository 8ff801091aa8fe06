"""Known answers for the loop model's equations and its parameter loader."""

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import (LoopModel, best_replica_code, decode_replica_word, element_delay, encode_replica_word,
                   load_params, lock_band, lock_code, master_delay, replica_delay, settling_updates,
                   square)  # noqa: E402
from model.loop import UnsweptBand  # noqa: E402
from model.params import params_from_dict  # noqa: E402

PS = 1e-12
NS = 1e-9


def table(**changes):
    base = {
        "source": "test",
        "bands": [{"d0_s": (1.0 + 0.5 * b) * NS, "w_s": [w * PS for w in (10, 20, 40, 80, 160, 320)]}
                  for b in range(4)],
        "element_lsb_s": 1.25 * PS,
        "off_pd_s": 0.0,
        "off_mon_s": 0.0,
        "noise_sigma_s": 0.0,
    }
    base.update(changes)
    return base


@pytest.fixture
def params():
    return params_from_dict(table())


def word(codes, bands):
    rd = sum(code << (6 * e) for e, code in enumerate(codes))
    rbd = sum(band << (2 * e) for e, band in enumerate(bands))
    return rd, rbd


# line
def test_master_delay_adds_the_set_bits(params):
    assert master_delay(params, 1, 0b101010) == pytest.approx(1.5 * NS + (20 + 80 + 320) * PS)
    assert master_delay(params, 0, 0) == pytest.approx(1.0 * NS)
    assert master_delay(params, 3, 63) == pytest.approx(2.5 * NS + 630 * PS)


def test_the_bow_adds_with_the_code_squared():
    bowed = table()
    bowed["bands"][1]["bow_s"] = 0.03 * PS
    params = params_from_dict(bowed)
    assert master_delay(params, 1, 0b001100) == pytest.approx(1.5 * NS + (40 + 80 + 0.03 * 144) * PS)
    assert master_delay(params, 1, 63) == pytest.approx(1.5 * NS + (630 + 0.03 * 3969) * PS)
    # the step at the carry into bit 5: 320 - 310 ps of bits and 63 bow units
    assert master_delay(params, 1, 32) - master_delay(params, 1, 31) == pytest.approx((10 + 0.03 * 63) * PS)
    assert master_delay(params, 0, 0b001100) == pytest.approx(1.0 * NS + 120 * PS)


def test_a_measured_code_joins_the_fit_with_its_bow():
    bowed = table(measured=[[1, 12, 1.5 * NS + 125 * PS]])
    bowed["bands"][1]["bow_s"] = -0.05 * PS
    params = params_from_dict(bowed)
    assert master_delay(params, 1, 12) == pytest.approx(1.5 * NS + 125 * PS)
    # 12.2 ps over the fit at code 12, and so at every code of the band
    assert master_delay(params, 1, 8) == pytest.approx(1.5 * NS + (80 - 0.05 * 64 + 12.2) * PS)


def test_replica_at_one_code_equals_the_master(params):
    codes, bands = encode_replica_word(8 * 17, 2)
    assert replica_delay(params, codes, bands) == pytest.approx(master_delay(params, 2, 17))


def test_replica_steps_one_element_lsb(params):
    low = replica_delay(params, *encode_replica_word(8 * 17 + 3, 2))
    high = replica_delay(params, *encode_replica_word(8 * 17 + 4, 2))
    assert high - low == pytest.approx(10 * PS / 8)


# measured codes
def bits(band, code):
    return (1.0 + 0.5 * band) * NS + sum(w * PS for bit, w in enumerate((10, 20, 40, 80, 160, 320)) if code >> bit & 1)


def test_a_measured_code_is_returned_as_measured():
    params = params_from_dict(table(measured=[[1, 20, bits(1, 20) + 7 * PS]]))
    assert master_delay(params, 1, 20) == pytest.approx(bits(1, 20) + 7 * PS)
    assert element_delay(params, 1, 20) == pytest.approx((bits(1, 20) + 7 * PS) / 8)
    assert replica_delay(params, *encode_replica_word(8 * 20, 1)) == pytest.approx(bits(1, 20) + 7 * PS)


def test_both_sides_of_a_measured_code_join_it():
    params = params_from_dict(table(measured=[[1, 20, bits(1, 20) + 7 * PS]]))
    assert master_delay(params, 1, 19) == pytest.approx(bits(1, 19) + 7 * PS)
    assert master_delay(params, 1, 21) == pytest.approx(bits(1, 21) + 7 * PS)
    assert master_delay(params, 1, 0) == pytest.approx(bits(1, 0) + 7 * PS)
    assert master_delay(params, 1, 63) == pytest.approx(bits(1, 63) + 7 * PS)


def test_a_band_without_measured_codes_keeps_the_bit_model():
    params = params_from_dict(table(measured=[[1, 20, bits(1, 20) + 7 * PS]]))
    for band in (0, 2, 3):
        for code in (0, 19, 20, 21, 63):
            assert master_delay(params, band, code) == pytest.approx(bits(band, code))


def test_between_two_measured_codes_the_shift_is_blended():
    params = params_from_dict(table(measured=[[0, 10, bits(0, 10) + 4 * PS], [0, 14, bits(0, 14) - 8 * PS]]))
    assert master_delay(params, 0, 10) == pytest.approx(bits(0, 10) + 4 * PS)
    assert master_delay(params, 0, 11) == pytest.approx(bits(0, 11) + 1 * PS)
    assert master_delay(params, 0, 13) == pytest.approx(bits(0, 13) - 5 * PS)
    assert master_delay(params, 0, 14) == pytest.approx(bits(0, 14) - 8 * PS)
    assert master_delay(params, 0, 9) == pytest.approx(bits(0, 9) + 4 * PS)
    assert master_delay(params, 0, 15) == pytest.approx(bits(0, 15) - 8 * PS)


def test_curve_stays_monotonic_where_the_bit_model_runs_long():
    # the single bits add up to 60 ps more than the line's code 63, as a real band can
    measured = [[0, 63, bits(0, 63) - 60 * PS], [0, 40, bits(0, 40) - 30 * PS], [0, 41, bits(0, 41) - 31 * PS]]
    params = params_from_dict(table(measured=measured))
    curve = [master_delay(params, 0, code) for code in range(64)]
    assert all(high > low for low, high in zip(curve, curve[1:]))
    assert lock_code(params, 0, bits(0, 41) - 31 * PS) == 41


def test_moving_d0_moves_the_measured_codes_too():
    params = params_from_dict(table(measured=[[0, 5, bits(0, 5) + 3 * PS]]))
    moved = dataclasses.replace(params, d0_s=(params.d0_s[0] + 50 * PS,) + params.d0_s[1:])
    assert master_delay(moved, 0, 5) == pytest.approx(bits(0, 5) + 53 * PS)
    assert master_delay(moved, 0, 6) == pytest.approx(bits(0, 6) + 53 * PS)
    assert master_delay(moved, 1, 5) == pytest.approx(bits(1, 5))


@pytest.mark.parametrize("measured, message", [
    ([[4, 10, 1.2 * NS]], "band must be"),
    ([[0, 64, 1.2 * NS]], "code must be"),
    ([[0, -1, 1.2 * NS]], "code must be"),
    ([[True, 10, 1.2 * NS]], "band must be"),
    ([[0, 10.0, 1.2 * NS]], "code must be"),
    ([[0, 10, -1.2 * NS]], "positive"),
    ([[0, 10, "1.2 ns"]], "finite number"),
    ([[0, 10]], "expected"),
    ([[0, 10, 1.2]], "factor of two"),
    ([[0, 10, 1.1 * NS], [0, 10, 1.1 * NS]], "twice"),
    ({"0": 1.2 * NS}, "list"),
])
def test_garbled_measured_entries_fail(measured, message):
    with pytest.raises(ValueError, match=message):
        params_from_dict(table(measured=measured))


def test_non_monotonic_measured_band_fails():
    measured = [[2, 30, bits(2, 30)], [2, 31, bits(2, 30) - 1 * PS], [0, 5, bits(0, 5)]]
    with pytest.raises(ValueError, match="band 2 is not monotonic: code 30"):
        params_from_dict(table(measured=measured))
    # in either order of the entries
    with pytest.raises(ValueError, match="band 2 is not monotonic"):
        params_from_dict(table(measured=measured[::-1]))
    equal = [[2, 30, bits(2, 30)], [2, 31, bits(2, 30)]]
    with pytest.raises(ValueError, match="not monotonic"):
        params_from_dict(table(measured=equal))


def test_master_delay_rejects_a_code_outside_the_band(params):
    with pytest.raises(ValueError, match="outside"):
        master_delay(params, 0, 64)
    with pytest.raises(ValueError, match="outside"):
        master_delay(params, 4, 0)
    with pytest.raises(ValueError, match="outside"):
        master_delay(params, 0, -1)


def test_lock_band_is_the_lowest_band_with_the_lock_inside_its_reach(params):
    # band 0 reaches 1.63 ns at code 63: 1.6 ns locks there, 1.62 ns would need code 62, above the ceiling
    assert lock_band(params, master_delay(params, 0, 30) - 1 * PS) == (0, 30)
    period = master_delay(params, 0, 62) - 1 * PS
    assert lock_code(params, 0, period) == 62
    assert lock_band(params, period) == (1, lock_code(params, 1, period))
    # with a gap above band 0, a lock at band 1 code 2 is out of reach: the sweep enters band 1 there
    gapped = table()
    gapped["bands"][1]["d0_s"] = 1.7 * NS
    gapped = params_from_dict(gapped)
    period = master_delay(gapped, 1, 2) - 1 * PS
    assert lock_code(gapped, 1, period) == 2
    assert lock_band(gapped, period) is None
    assert lock_band(gapped, master_delay(gapped, 1, 3) - 1 * PS) == (1, 3)
    assert lock_band(params, 10 * NS) is None


# replica word
def test_spread_order_is_1_5_3_7_2_6_4_8():
    codes, bands = encode_replica_word(8 * 10 + 3, 1)
    assert codes == [11, 10, 11, 10, 11, 10, 10, 10]
    assert bands == [1] * 8
    codes, _ = encode_replica_word(8 * 10 + 5, 0)
    assert codes == [11, 11, 11, 10, 11, 10, 11, 10]


def test_replica_code_is_clamped():
    assert encode_replica_word(504, 0)[0] == [63] * 8
    assert encode_replica_word(600, 0)[0] == [63] * 8
    assert encode_replica_word(-5, 0)[0] == [0] * 8


def test_decode_takes_element_one_from_the_low_bits():
    codes = [1, 2, 3, 4, 5, 6, 7, 63]
    bands = [0, 1, 2, 3, 0, 1, 2, 3]
    assert decode_replica_word(*word(codes, bands)) == (codes, bands)


# detectors
def test_square_sense_and_wrap():
    rng = np.random.default_rng(1)
    period = 2 * NS
    assert square(0.3 * NS, period, rng, 1e-15) == 1
    assert square(-0.3 * NS, period, rng, 1e-15) == 0
    assert square(1.2 * NS, period, rng, 1e-15) == 0
    assert square(2.3 * NS, period, rng, 1e-15) == 1


def test_square_is_a_coin_at_an_edge():
    rng = np.random.default_rng(3)
    seen = {square(0.0, 2 * NS, rng, 1 * PS) for _ in range(64)}
    assert seen == {0, 1}


def decisions(params, period, band, code):
    model = LoopModel(params, period, seed=1)
    return model.update(band, code, 0, 0, 0)


def test_pd_reads_short_line_as_too_short(params):
    period = master_delay(params, 0, 20) + 5 * PS
    assert decisions(params, period, 0, 20)[0] == 1
    assert decisions(params, period, 0, 21)[0] == 0


def test_pd_false_readings_below_half_and_above_one_and_a_half_periods(params):
    period = 2.4 * NS
    # D = 1.0 ns is below T/2: "too long" although short
    assert decisions(params, period, 0, 0)[0] == 0
    # D = 3.13 ns is in (3T/2, 2T) at T = 2 ns: "too short" although long
    assert decisions(params, 2.0 * NS, 3, 63)[0] == 1


def test_hc_flags_lines_longer_than_four_thirds(params):
    period = 1.6 * NS
    assert master_delay(params, 2, 20) > 4 / 3 * period > master_delay(params, 1, 40)
    assert decisions(params, period, 2, 20)[1] == 1
    assert decisions(params, period, 1, 40)[1] == 0


def test_monitor_sees_a_new_code_only_with_upd(params):
    period = master_delay(params, 1, 30)
    model = LoopModel(params, period, seed=1)
    short = word(*encode_replica_word(8 * 20, 1))
    long = word(*encode_replica_word(8 * 40, 1))
    assert model.update(1, 30, *short, 1)[2] == 1
    # rd changes but upd is low: rep_retime has not applied it yet
    assert model.update(1, 30, *long, 0)[2] == 1
    assert model.update(1, 30, *long, 1)[2] == 0


def test_noise_is_seeded(params):
    noisy = params_from_dict(table(noise_sigma_s=5 * PS))
    period = master_delay(noisy, 0, 20)
    runs = []
    for _ in range(2):
        model = LoopModel(noisy, period, seed=7)
        runs.append([model.update(0, 20, 0, 0, 0)[0] for _ in range(50)])
    assert runs[0] == runs[1]
    assert 0 < sum(runs[0]) < 50


# figures
def test_best_replica_code_picks_the_nearer_side(params):
    base = replica_delay(params, *encode_replica_word(200, 1))
    step = 10 * PS / 8
    assert best_replica_code(params, 1, base + 0.3 * step) == 200
    assert best_replica_code(params, 1, base + 0.7 * step) == 201
    assert best_replica_code(params, 1, base - 0.7 * step) == 199


def test_lock_code_is_the_first_code_not_short(params):
    period = master_delay(params, 0, 12) - 2 * PS
    assert lock_code(params, 0, period) == 12
    assert lock_code(params, 0, 10 * NS) is None


def test_settling_counts_from_the_last_excursion():
    assert settling_updates([0, 5, 9, 10, 11, 10, 11], 10, 11) == 3
    assert settling_updates([10, 11, 12, 10, 11, 10], 10, 11) == 3
    assert settling_updates([0, 1, 2], 10, 11) is None
    assert settling_updates([10, 11, 10], 10, 11) == 0


# loader
def test_synthetic_file_loads():
    params = load_params(Path(__file__).resolve().parents[1] / "tests" / "cases" / "params_synthetic.json")
    assert params.source == "synthetic"
    assert len(params.d0_s) == 4 and all(len(w) == 6 for w in params.w_s)


def test_fitted_file_with_extra_fields_loads(tmp_path):
    fitted = table(corner="tt_1v20_27C", netlist="circuits/dly_line.spice", source="fit")
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fitted))
    assert load_params(path).source == "fit"


@pytest.mark.parametrize("change, message", [
    ({"off_pd_s": None}, "off_pd_s"),
    ({"bands": [{"d0_s": 1e-9, "w_s": [1e-12] * 6}] * 3}, "4 band"),
    ({"element_lsb_s": "3 ps"}, "element_lsb_s"),
    ({"noise_sigma_s": -1e-12}, "noise_sigma_s"),
])
def test_bad_fields_fail_clearly(change, message):
    broken = table(**change)
    if change.get("off_pd_s", 0) is None:
        del broken["off_pd_s"]
    with pytest.raises(ValueError, match=message):
        params_from_dict(broken)


def test_bad_weights_fail_clearly():
    broken = table()
    broken["bands"][2]["w_s"] = [1e-12] * 5
    with pytest.raises(ValueError, match="band 2"):
        params_from_dict(broken)
    broken["bands"][2]["w_s"] = [1e-12] * 5 + [-1e-12]
    with pytest.raises(ValueError, match="negative"):
        params_from_dict(broken)


@pytest.mark.parametrize("bow", ["0.1 ps", float("nan"), [0.0], None, True])
def test_a_garbled_bow_fails(bow):
    broken = table()
    broken["bands"][2]["bow_s"] = bow
    with pytest.raises(ValueError, match="band 2.*bow_s"):
        params_from_dict(broken)


def test_a_bow_on_a_band_read_at_two_codes_fails():
    broken = table()
    broken["bands"][3] = {"d0_s": 2.5 * NS, "lsb_s": 12 * PS, "bow_s": 0.0}
    with pytest.raises(ValueError, match="band 3.*no bow"):
        params_from_dict(broken)


def test_a_band_with_only_its_lsb_is_refused():
    partial = table()
    partial["bands"][3] = {"d0_s": 2.5 * NS, "lsb_s": 12 * PS}
    params = params_from_dict(partial)
    assert params.unswept == (3,)
    assert params.w_s[3] == pytest.approx(tuple(12 * PS * 2 ** bit for bit in range(6)))
    with pytest.raises(UnsweptBand, match="band 3"):
        master_delay(params, 3, 5)
    assert master_delay(params, 2, 1) == pytest.approx(2.01 * NS)
    assert lock_band(params, 2.2 * NS) == (2, 20)


@pytest.mark.parametrize("entry, message", [
    ({"d0_s": 2.5 * NS, "lsb_s": -1 * PS}, "lsb_s"),
    ({"d0_s": 2.5 * NS, "lsb_s": "12 ps"}, "lsb_s"),
    ({"d0_s": 2.5 * NS}, "w_s"),
])
def test_garbled_lsb_bands_fail(entry, message):
    broken = table()
    broken["bands"][1] = entry
    with pytest.raises(ValueError, match=message):
        params_from_dict(broken)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        load_params(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"bands": [1, 2,')
    with pytest.raises(ValueError, match="not valid JSON"):
        load_params(garbled)
