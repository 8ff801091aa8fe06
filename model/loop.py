"""The loop model per update k, written as its equations.

    D_m[k]   = d0(b) + sum_i w_i(b) * bit_i(c) + q(b) * c^2 + corr(b, c),   with b = b[k] and c = c[k]
    x[k]     = T[k] - D_m[k-1] - off_pd + n_pd[k]
    pd_q[k]  = sq(x[k]);   hc_q[k] = sq(T[k] - 3/8 * D_m[k-1])
    D_r[k]   = sum_e d_el(rb_e, c_e), codes as rep_retime applied them
    mon_q[k] = sq(T[k] - D_r[k] - off_mon + n_mon[k])

q is the band's bow. corr is the measured line minus that fit, exact at a measured code and interpolated
between them.
sq(x) is 1 when x mod T lies in [0, T/2): the detector saw tap8 high at tap0's edge, so the line is short.
"""

import numpy as np

ELEMENTS = 8
CODE_MAX = 63
R_MAX = 8 * CODE_MAX
ORDER = (1, 5, 3, 7, 2, 6, 4, 8)


class UnsweptBand(ValueError):
    pass


def master_delay(params, band, code):
    # the measured line where there is a point, else the fit joined to its measured neighbours
    if not (0 <= band <= 3 and 0 <= code <= CODE_MAX):
        raise ValueError(f"band {band} code {code} is outside bands 0..3 and codes 0..{CODE_MAX}")
    if band in params.unswept:
        raise UnsweptBand(f"band {band} was read at codes 0 and 1 only, so the model has no line there")
    return params.curve_s[band][code]


def element_delay(params, band, code):
    # the eight elements of a line are alike, so one element is an eighth of the line
    return master_delay(params, band, code) / ELEMENTS


def replica_delay(params, codes, bands):
    return sum(element_delay(params, b, c) for c, b in zip(codes, bands))


def square(x, period, rng, edge_window):
    phase = x % period
    distance = min(phase, abs(phase - period / 2), period - phase)
    if distance < edge_window:
        return int(rng.integers(0, 2))
    return int(phase < period / 2)


def encode_replica_word(r, band):
    """Element codes and bands for replica code r = 8c + k (element 1 first)."""
    r = min(max(int(r), 0), R_MAX)
    coarse, extra = divmod(r, ELEMENTS)
    codes = [coarse] * ELEMENTS
    for element in ORDER[:extra]:
        codes[element - 1] = coarse + 1
    return codes, [band] * ELEMENTS


def decode_replica_word(rd, rbd):
    """Split the 48-bit and 16-bit words: element e takes rd[6e-1:6e-6] and rbd[2e-1:2e-2]."""
    codes = [(rd >> (6 * e)) & 0x3F for e in range(ELEMENTS)]
    bands = [(rbd >> (2 * e)) & 0x3 for e in range(ELEMENTS)]
    return codes, bands


def best_replica_code(params, band, period):
    errors = [abs(replica_delay(params, *encode_replica_word(r, band)) - period)
              for r in range(R_MAX + 1)]
    return int(np.argmin(errors))


def lock_code(params, band, period):
    """Lowest code of the band whose line is not shorter than the detector's threshold."""
    threshold = period - params.off_pd_s
    for code in range(CODE_MAX + 1):
        if master_delay(params, band, code) >= threshold:
            return code
    return None


def band_reach(band):
    """Floor and ceiling of the sequencer's code in a band."""
    return (0 if band == 0 else 2), (CODE_MAX if band == 3 else 61)


def lock_band(params, period):
    """(band, code) where a cold start locks: the lowest band whose lock code is above its floor and
    not above its ceiling, because the sweep leaves a band at the ceiling and enters the next at 2."""
    for band in range(4):
        code = lock_code(params, band, period)
        floor, ceiling = band_reach(band)
        if code is not None and floor < code <= ceiling:
            return band, code
    return None


def settling_updates(codes, low, high):
    """Index of the first update from which every code stays within [low, high]; None if never."""
    settled = None
    for index, code in enumerate(codes):
        inside = low <= code <= high
        if inside and settled is None:
            settled = index
        elif not inside:
            settled = None
    return settled


def wrong_bins(samples, limit_s, grace=0):
    """(count, worst) over (rep_valid, replica error) samples, one an update: the updates with rep_valid
    high and the error beyond limit_s either way, and the largest error while valid. The first grace
    samples are left out of both."""
    count = 0
    worst = 0.0
    for index, sample in enumerate(samples):
        if not isinstance(sample, (tuple, list)) or len(sample) != 2:
            raise ValueError(f"sample {index}: expected (rep_valid, error_s), got {sample!r}")
        valid, error = sample
        if valid not in (0, 1) or isinstance(error, bool) or not isinstance(error, (int, float)) \
                or not np.isfinite(error):
            raise ValueError(f"sample {index}: rep_valid {valid!r} or error {error!r} is not usable")
        if index < grace or not valid:
            continue
        worst = max(worst, abs(error))
        count += abs(error) > limit_s
    return count, worst


class LoopModel:
    """Detector decisions for the logic, one update at a time."""

    def __init__(self, params, period, seed=1):
        self.params = params
        self.period = period
        self.rng = np.random.default_rng(seed)
        # rep_retime leaves reset at code 0 band 0
        self.applied_codes = [0] * ELEMENTS
        self.applied_bands = [0] * ELEMENTS

    def sq(self, x):
        return square(x, self.period, self.rng, self.params.edge_window_s)

    def noise(self):
        return self.rng.normal(0.0, self.params.noise_sigma_s) if self.params.noise_sigma_s > 0 else 0.0

    def replica_now(self):
        return replica_delay(self.params, self.applied_codes, self.applied_bands)

    def update(self, band, code, rd, rbd, upd):
        """Logic outputs after edge k in, decisions for edge k+1 out.

        upd high after edge k means rep_retime loads rd while it is high, before the
        monitor's next decision, so the decision at k+1 already sees the new code.
        """
        p = self.params
        T = self.period
        D_m = master_delay(p, band, code)

        if upd:
            self.applied_codes, self.applied_bands = decode_replica_word(rd, rbd)
        D_r = self.replica_now()

        x = T - D_m - p.off_pd_s + self.noise()
        pd_q = self.sq(x)
        hc_q = self.sq(T - 3 / 8 * D_m)
        mon_q = self.sq(T - D_r - p.off_mon_s + self.noise())
        return pd_q, hc_q, mon_q
