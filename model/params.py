"""Line and detector parameters for the loop model, read from a JSON file."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

BANDS = 4
BITS = 6
CODES = 1 << BITS


@dataclass(frozen=True)
class LineParams:
    d0_s: tuple          # line delay at code 0, per band (tap0 to tap8, eight elements)
    w_s: tuple           # six bit weights of the whole line, per band
    element_lsb_s: float
    off_pd_s: float
    off_mon_s: float
    noise_sigma_s: float
    edge_window_s: float
    source: str
    # Per band, (code, measured line minus bit model) pairs, sorted by code. We keep the difference
    # rather than the measured delay so that a case which moves a band's d0 moves its measured codes too.
    corrections_s: tuple = ((),) * BANDS
    # Per band, the line's bow as a delay per code squared. A band is not the sum of its single bits (band 0
    # at ss is 42 ps longer at code 31), and a bow fitted with the codes below each carry takes up most of it.
    bow_s: tuple = (0.0,) * BANDS
    # A band the fit read at codes 0 and 1 only. Its upper weights are binary steps of its LSB, which the
    # settling bench's table needs, and master_delay refuses the band.
    unswept: tuple = ()
    curve_s: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        curves = []
        for band in range(BANDS):
            joins = self.corrections_s[band]
            curves.append(tuple(bit_model(self.d0_s[band], self.w_s[band], code, self.bow_s[band])
                                + correction(joins, code) for code in range(CODES)))
        object.__setattr__(self, "curve_s", tuple(curves))


def correction(joins, code):
    """Measured minus bit model at code: exact at a measured code, held beyond the outermost ones,
    and linear between two neighbours so that no step appears halfway between them."""
    if not joins:
        return 0.0
    below = [join for join in joins if join[0] <= code]
    above = [join for join in joins if join[0] >= code]
    if not below:
        return above[0][1]
    if not above:
        return below[-1][1]
    (low, low_shift), (high, high_shift) = below[-1], above[0]
    if low == high:
        return low_shift
    return low_shift + (high_shift - low_shift) * (code - low) / (high - low)


def bit_model(d0, weights, code, bow=0.0):
    return d0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) + bow * code ** 2


def _number(table, key, where, positive=False):
    if key not in table:
        raise ValueError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: field '{key}' must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{where}: field '{key}' must be positive, got {value!r}")
    return float(value)


def _index(value, top, name, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise ValueError(f"{where}: {name} must be an integer from 0 to {top}, got {value!r}")
    return value


def measured_corrections(entries, d0, weights, bows, where):
    """Check the measured [band, code, line_delay_s] entries and turn them into per-band corrections."""
    if not isinstance(entries, list):
        raise ValueError(f"{where}: 'measured' must be a list of [band, code, line_delay_s] entries")
    delays = {}
    for index, entry in enumerate(entries):
        label = f"{where}: measured entry {index}"
        if not isinstance(entry, list) or len(entry) != 3:
            raise ValueError(f"{label}: expected [band, code, line_delay_s], got {entry!r}")
        band = _index(entry[0], BANDS - 1, "band", label)
        code = _index(entry[1], CODES - 1, "code", label)
        delay = _number({"line_delay_s": entry[2]}, "line_delay_s", label, positive=True)
        if (band, code) in delays:
            raise ValueError(f"{label}: band {band} code {code} is measured twice")
        # a unit slip (ns for s) or a foreign line would otherwise pass as a huge correction
        model = bit_model(d0[band], weights[band], code, bows[band])
        if not model / 2 < delay < 2 * model:
            raise ValueError(f"{label}: band {band} code {code} measured {delay:g} s, "
                             f"more than a factor of two from the bit model's {model:g} s")
        delays[(band, code)] = delay

    corrections = []
    for band in range(BANDS):
        codes = sorted(code for b, code in delays if b == band)
        for low, high in zip(codes, codes[1:]):
            if not delays[(band, high)] > delays[(band, low)]:
                raise ValueError(f"{where}: measured band {band} is not monotonic: code {low} "
                                 f"{delays[(band, low)]:g} s, code {high} {delays[(band, high)]:g} s")
        corrections.append(tuple((code, delays[(band, code)] - bit_model(d0[band], weights[band], code, bows[band]))
                                 for code in codes))
    return tuple(corrections)


def params_from_dict(table, where="parameters"):
    if not isinstance(table, dict):
        raise ValueError(f"{where}: expected a JSON object at the top level")
    bands = table.get("bands")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ValueError(f"{where}: 'bands' must be a list of {BANDS} band entries")

    d0 = []
    weights = []
    bows = []
    unswept = []
    for index, band in enumerate(bands):
        label = f"{where}: band {index}"
        if not isinstance(band, dict):
            raise ValueError(f"{label}: expected an object with d0_s and w_s (or lsb_s)")
        d0.append(_number(band, "d0_s", label, positive=True))
        if "w_s" not in band and "lsb_s" in band:
            if "bow_s" in band:
                raise ValueError(f"{label}: a band read at codes 0 and 1 only has no bow")
            lsb = _number(band, "lsb_s", label, positive=True)
            weights.append(tuple(lsb * 2 ** bit for bit in range(BITS)))
            bows.append(0.0)
            unswept.append(index)
            continue
        w = band.get("w_s")
        if not isinstance(w, list) or len(w) != BITS:
            raise ValueError(f"{label}: 'w_s' must list {BITS} bit weights, LSB first")
        w = tuple(_number({"w_s": x}, "w_s", label) for x in w)
        # a zero weight is a switch that never closes, which the model must still run with
        if min(w) < 0:
            raise ValueError(f"{label}: bit weights must not be negative, got {w}")
        weights.append(w)
        # a band without a bow is the plain sum of its bits
        bows.append(_number(band, "bow_s", label) if "bow_s" in band else 0.0)

    noise_sigma_s = _number(table, "noise_sigma_s", where)
    if noise_sigma_s < 0:
        raise ValueError(f"{where}: field 'noise_sigma_s' must not be negative, got {noise_sigma_s!r}")

    corrections = ((),) * BANDS
    if "measured" in table:
        corrections = measured_corrections(table["measured"], d0, weights, bows, where)

    return LineParams(
        d0_s=tuple(d0),
        w_s=tuple(weights),
        bow_s=tuple(bows),
        element_lsb_s=_number(table, "element_lsb_s", where, positive=True),
        off_pd_s=_number(table, "off_pd_s", where),
        off_mon_s=_number(table, "off_mon_s", where),
        noise_sigma_s=noise_sigma_s,
        edge_window_s=_number(table, "edge_window_s", where) if "edge_window_s" in table else 1e-14,
        source=str(table.get("source", "unknown")),
        corrections_s=corrections,
        unswept=tuple(unswept),
    )


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"parameter file {path} does not exist")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"parameter file {path} is not valid JSON: {error}") from error
    return params_from_dict(table, where=str(path))
