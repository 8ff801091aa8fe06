import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import waves  # noqa: E402
from waves import WaveError  # noqa: E402


def square(period, delay, stop, step=1e-12, vdd=1.2, duty=0.5):
    time = np.arange(0, stop, step)
    phase = ((time - delay) % period) / period
    return time, np.where((phase < duty) & (time >= delay), vdd, 0.0)


def test_crossings_find_rising_and_falling_edges():
    time, values = square(2e-9, 0.3e-9, 10e-9)
    rises = waves.crossings(time, values, 0.6, "rise")
    falls = waves.crossings(time, values, 0.6, "fall")
    assert rises[0] == pytest.approx(0.3e-9, abs=1e-12)
    assert falls[0] == pytest.approx(1.3e-9, abs=1e-12)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 2e-9), abs=1e-12)


def test_crossings_interpolate_between_samples():
    rises = waves.crossings([0, 1e-9], [0.0, 1.2], 0.3, "rise")
    assert rises[0] == pytest.approx(0.25e-9)


def test_crossings_reject_unknown_edge_and_ragged_input():
    with pytest.raises(WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(WaveError):
        waves.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_pulse_widths_of_an_unequal_duty_cycle():
    time, values = square(2e-9, 0.1e-9, 20e-9, duty=0.3)
    high, low = waves.pulse_widths(time, values, 0.6, 0, 20e-9)
    assert high == pytest.approx(np.full(len(high), 0.6e-9), abs=2e-12)
    assert low == pytest.approx(np.full(len(low), 1.4e-9), abs=2e-12)


def test_bits_to_int_reads_msb_first_and_rejects_mid_rail():
    assert waves.bits_to_int([1.2, 0.0, 0.0], 0.6) == 4
    assert waves.bits_to_int([0.0, 0.0, 1.2], 0.6) == 1
    with pytest.raises(WaveError):
        waves.bits_to_int([1.2, 0.6, 0.0], 0.6)


def test_sample_at_refuses_instants_outside_the_run():
    with pytest.raises(WaveError):
        waves.sample_at([0, 1e-9], [0, 1], [2e-9])


def test_read_wrdata_round_trip_and_garbled_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 1.2 0\n")
    time, data = waves.read_wrdata(good, ["v(a)", "v(b)"])
    assert time.tolist() == [0, 1e-9]
    assert data["v(b)"].tolist() == [1, 0]
    with pytest.raises(WaveError):
        waves.read_wrdata(good, ["v(b)", "v(a)"])
    with pytest.raises(WaveError):
        waves.read_wrdata(tmp_path / "missing.dat", ["v(a)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 zero\n")
    with pytest.raises(WaveError):
        waves.read_wrdata(garbled, ["v(a)"])
    backwards = tmp_path / "backwards.dat"
    backwards.write_text(" time v(a)\n 1 0\n 0 1\n")
    with pytest.raises(WaveError):
        waves.read_wrdata(backwards, ["v(a)"])
