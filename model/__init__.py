"""Behavioural loop model of dabtap: the lines, the detectors and the replica's retiming per update."""

from .params import LineParams, load_params
from .loop import (
    LoopModel,
    band_reach,
    best_replica_code,
    decode_replica_word,
    encode_replica_word,
    element_delay,
    lock_band,
    lock_code,
    master_delay,
    replica_delay,
    settling_updates,
    square,
    wrong_bins,
)

__all__ = [
    "LineParams",
    "LoopModel",
    "band_reach",
    "best_replica_code",
    "decode_replica_word",
    "element_delay",
    "encode_replica_word",
    "load_params",
    "lock_band",
    "lock_code",
    "master_delay",
    "replica_delay",
    "settling_updates",
    "square",
    "wrong_bins",
]
