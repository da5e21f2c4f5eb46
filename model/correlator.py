"""Chip-by-chip model of the Norcel correlator and its two comparators."""

from dataclasses import asdict, dataclass, fields
import json

import numpy as np

from window import m_sequence

LENGTH = 127


@dataclass
class Parameters:
    """Block figures of one corner and mismatch sample, in volts and farads."""

    follower_gain: float      # G, follower pair, differential
    follower_offset: float    # V_sf, SFP - SFN at zero input
    follower_square: float    # bend of SFP - SFN, per V^2 of input
    follower_cube: float      # and per V^3
    load_f: float             # C_L, all of OUTP's capacitance
    plate_f: float            # C_C + C_p, plate A with plate B at VSS
    parasitic_f: float        # C_p, plate A with plate B driven alike
    transfer_p: float         # share of G x that a share through PIP carries
    transfer_n: float         # the same through PIN
    pedestal_p: float         # V_ped of a share through PIP
    pedestal_n: float         # V_ped of a share through PIN
    share_square: float       # bend of a share, per V of follower swing squared
    share_cube: float         # and cubed, both sides alike
    settle_p: float           # step of OUTP in chip 0 as it settles from PR
    settle_n: float           # the same for OUTN
    settle_ratio_p: float     # each later chip's settling step over the one before
    settle_ratio_n: float
    drift: float              # step of either load in a chip at 0 V, from its leakage
    drift_ratio: float        # and the share of its level that it loses in a chip
    drift_square: float       # loss in a chip per V^2 of its level
    drift_cube: float         # and per V^3
    reset_ratio: float        # r, the share of a load's level that survives PR
    reset_p: float            # OUTP just after PR, with r taken out
    reset_n: float            # OUTN just after PR
    share_noise: float        # n_k sigma, referred to the share
    reset_noise: float        # kT/C of a load after PR
    trip_a: float             # comparator A trips at OUTP - OUTN above this
    trip_b: float             # comparator B trips at OUTN - OUTP above this
    nominal_trip_a: float     # both without mismatch
    nominal_trip_b: float
    trip_common: float        # load common mode of the trip points above
    trip_slope: float         # trip shift per volt of load common mode
    offset_sigma: float       # comparator offset sigma from matching data

    @property
    def ratio(self):
        """a = C_L / (C_L + C_C + C_p)."""
        return self.load_f / (self.load_f + self.plate_f)

    def threshold(self, comparator, common, adverse=False):
        """Trip point at a load common mode, drawn, or 3 sigma below the nominal one.

        Every case of the model rows must give neither, so a lower trip point
        is the adverse one for both comparators.
        """
        shift = self.trip_slope * (common - self.trip_common)
        if not adverse:
            base = self.trip_a if comparator == "a" else self.trip_b
            return base + shift
        base = self.nominal_trip_a if comparator == "a" else self.nominal_trip_b
        return base + shift - 3.0 * self.offset_sigma

    def to_json(self):
        return json.dumps(asdict(self), indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        values = json.loads(text)
        names = {field.name for field in fields(cls)}
        missing = names - set(values)
        if missing:
            raise ValueError(f"model parameters missing: {', '.join(sorted(missing))}")
        extra = set(values) - names
        if extra:
            raise ValueError(f"unknown model parameters: {', '.join(sorted(extra))}")
        for name, value in values.items():
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ValueError(f"model parameter {name} is not a number: {value!r}")
        return cls(**values)


def streams(code, offsets, polarity=1):
    """+1/-1 chip streams whose chip n carries code chip n + k, one row each."""
    signs = 2 * np.asarray(code) - 1
    return np.array([polarity * np.roll(signs, -k) for k in np.atleast_1d(offsets)], dtype=float)


def period(params, code, inputs, periods=2, rng=None):
    """Loads after the last chip of the last period, one pair per input row.

    Each row of inputs is the differential input of every chip, in volts.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    cases = inputs.shape[0]
    a = params.ratio
    outp = np.zeros(cases)
    outn = np.zeros(cases)

    for _ in range(periods):
        outp = params.reset_ratio * outp + params.reset_p
        outn = params.reset_ratio * outn + params.reset_n
        if rng is not None and params.reset_noise > 0:
            outp = outp + rng.normal(0.0, params.reset_noise, cases)
            outn = outn + rng.normal(0.0, params.reset_noise, cases)

        settle_p, settle_n = params.settle_p, params.settle_n
        for chip, bit in enumerate(code):
            x = inputs[:, chip]
            follower = params.follower_offset + x * (params.follower_gain + x * (params.follower_square + x * params.follower_cube))
            noise = rng.normal(0.0, params.share_noise, cases) if rng is not None and params.share_noise > 0 else 0.0
            bend = follower * follower * (params.share_square + follower * params.share_cube) + noise
            if bit:
                share = params.transfer_p * follower + params.pedestal_p + bend
                outp = a * outp + (1.0 - a) * share
            else:
                share = params.transfer_n * follower + params.pedestal_n + bend
                outn = a * outn + (1.0 - a) * share
            outp = outp + settle_p + params.drift - outp * (params.drift_ratio + outp * (params.drift_square + outp * params.drift_cube))
            outn = outn + settle_n + params.drift - outn * (params.drift_ratio + outn * (params.drift_square + outn * params.drift_cube))
            settle_p *= params.settle_ratio_p
            settle_n *= params.settle_ratio_n
    return outp, outn


def decide(params, outp, outn, adverse=False):
    """DA and DB for each case, with the drawn or the 3-sigma thresholds."""
    output = outp - outn
    common = (outp + outn) / 2
    da = output > params.threshold("a", common, adverse=adverse)
    db = -output > params.threshold("b", common, adverse=adverse)
    return da, db


def neither_failures(params, outp, outn):
    """Cases that fail to give neither, with the drawn or the adverse offsets."""
    da, db = decide(params, outp, outn)
    da_worst, db_worst = decide(params, outp, outn, adverse=True)
    return da | db | da_worst | db_worst


def decimate(code, factor):
    code = np.asarray(code)
    return code[(factor * np.arange(len(code))) % len(code)]


def gold_family(code=None, factor=5):
    """The other codes of the Gold family built from code and its decimation."""
    code = m_sequence() if code is None else np.asarray(code)
    partner = decimate(code, factor)
    family = [partner]
    for shift in range(len(code)):
        family.append(code ^ np.roll(partner, -shift))
    return np.array(family)


def cross_correlation_values(code, partner):
    signs = 2 * np.asarray(code) - 1
    other = 2 * np.asarray(partner) - 1
    return {int(np.dot(signs, np.roll(other, -k))) for k in range(len(code))}


def offsets_case(params, amplitude, rng=None, code=None):
    """Outputs and failures at code offsets 1 to 126, both polarities."""
    code = m_sequence() if code is None else code
    offsets = np.arange(1, len(code))
    results = []
    for polarity in (1, -1):
        inputs = amplitude * streams(code, offsets, polarity)
        outp, outn = period(params, code, inputs, rng=rng)
        results.append((outp, outn, neither_failures(params, outp, outn)))
    output = np.concatenate([p - n for p, n, _ in results])
    wrong = results[0][2] | results[1][2]
    return offsets, output[: len(offsets)], wrong


def in_phase(params, amplitude, code=None):
    """Noiseless loads for the in-phase stream."""
    code = m_sequence() if code is None else code
    outp, outn = period(params, code, amplitude * streams(code, [0]))
    return float(outp[0]), float(outn[0])


def interferer_case(params, amplitude, rng=None, code=None):
    """Largest output and failures over every Gold code, offset and polarity."""
    code = m_sequence() if code is None else code
    family = gold_family(code)
    chips = np.arange(len(code))
    inputs = np.concatenate([polarity * amplitude * streams(other, chips) for other in family for polarity in (1, -1)])
    outp, outn = period(params, code, inputs, rng=rng)
    output = outp - outn
    top = int(np.argmax(np.abs(output)))
    case, offset = divmod(top, len(code))
    worst = (case // 2, offset, 1 if case % 2 == 0 else -1, float(output[top]))
    wrong = int(np.count_nonzero(neither_failures(params, outp, outn)))
    return abs(float(output[top])), wrong, worst
