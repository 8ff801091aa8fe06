"""Edge timing and code decoding on ngspice waveforms (wrdata tables)."""

from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) holding `names`; returns time and {name: values}."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    with path.open() as handle:
        heading = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path} is not a wrdata table: {error}") from None
    if heading[1:] != list(names):
        raise WaveError(f"{path} holds {heading[1:]!r}, expected {list(names)!r}")
    if table.size == 0 or table.shape[1] != len(names) + 1:
        raise WaveError(f"{path} holds no samples or a ragged table")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: table[:, index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, edge):
    """Times where `values` crosses `level`, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge!r}")
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise WaveError("time and values must be equal-length vectors of two or more samples")
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(time, values, level, start, stop):
    """High and low pulse widths that begin and end inside [start, stop)."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    edges = sorted([(t, 1) for t in rises if start <= t < stop] + [(t, 0) for t in falls if start <= t < stop])
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 1 and b[1] == 0]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 0 and b[1] == 1]
    return np.array(high), np.array(low)


def bits_to_int(samples, level):
    """Bits (MSB first) sampled as voltages to an integer; a bit between 20% and 80% of 2*level is unknown."""
    value = 0
    for voltage in samples:
        if 0.4 * level < voltage < 1.6 * level:
            raise WaveError(f"a code bit sits at {voltage:.3f} V, between the rails")
        value = 2 * value + (voltage >= level)
    return value


def sample_at(time, values, instants):
    """Linear interpolation of a waveform at the given instants, which must lie inside the run."""
    time = np.asarray(time)
    instants = np.asarray(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("a sampling instant lies outside the run")
    return np.interp(instants, time, values)
