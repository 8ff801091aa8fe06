"""Line and detector parameters for the loop model, read from a JSON file."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

BANDS = 4
BITS = 6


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


def _number(table, key, where, positive=False):
    if key not in table:
        raise ValueError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: field '{key}' must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{where}: field '{key}' must be positive, got {value!r}")
    return float(value)


def params_from_dict(table, where="parameters"):
    if not isinstance(table, dict):
        raise ValueError(f"{where}: expected a JSON object at the top level")
    bands = table.get("bands")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ValueError(f"{where}: 'bands' must be a list of {BANDS} band entries")

    d0 = []
    weights = []
    for index, band in enumerate(bands):
        label = f"{where}: band {index}"
        if not isinstance(band, dict):
            raise ValueError(f"{label}: expected an object with d0_s and w_s")
        d0.append(_number(band, "d0_s", label, positive=True))
        w = band.get("w_s")
        if not isinstance(w, list) or len(w) != BITS:
            raise ValueError(f"{label}: 'w_s' must list {BITS} bit weights, LSB first")
        w = tuple(_number({"w_s": x}, "w_s", label) for x in w)
        # a zero weight is a switch that never closes, which the model must still run with
        if min(w) < 0:
            raise ValueError(f"{label}: bit weights must not be negative, got {w}")
        weights.append(w)

    noise_sigma_s = _number(table, "noise_sigma_s", where)
    if noise_sigma_s < 0:
        raise ValueError(f"{where}: field 'noise_sigma_s' must not be negative, got {noise_sigma_s!r}")

    return LineParams(
        d0_s=tuple(d0),
        w_s=tuple(weights),
        element_lsb_s=_number(table, "element_lsb_s", where, positive=True),
        off_pd_s=_number(table, "off_pd_s", where),
        off_mon_s=_number(table, "off_mon_s", where),
        noise_sigma_s=noise_sigma_s,
        edge_window_s=_number(table, "edge_window_s", where) if "edge_window_s" in table else 1e-14,
        source=str(table.get("source", "unknown")),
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
