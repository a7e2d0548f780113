import math
from dataclasses import dataclass

import numpy as np

CENTRE_HZ = 10.7e6
DECISION_OFFSET = 0.0085
DECISION_HZ = CENTRE_HZ * (1 - DECISION_OFFSET)
LOW_TONE_HZ = 10.2e6
HIGH_TONE_HZ = 11.2e6
BIQUAD_Q = 8
BITS = 6

# ratio A(11.2 MHz) / A(10.2 MHz) of the ideal biquad pair centred on DECISION_HZ
THRESHOLD_DB = -1.977744


@dataclass(frozen=True)
class Trial:
    code: int
    low: float
    high: float
    keep: bool


@dataclass(frozen=True)
class Result:
    code: int
    trials: tuple


def biquad_pair(frequency, centre, q=BIQUAD_Q):
    s = 1j * np.asarray(frequency, dtype=float) / centre
    single = (s / q) / (s * s + s / q + 1)
    return single * single


def ideal_threshold_db(decision=DECISION_HZ, q=BIQUAD_Q):
    ratio = abs(biquad_pair(HIGH_TONE_HZ, decision, q)) / abs(biquad_pair(LOW_TONE_HZ, decision, q))
    return 20 * math.log10(ratio)


def search(compare, bits=BITS, threshold_db=THRESHOLD_DB):
    if bits < 1:
        raise ValueError(f"bits must be at least 1, got {bits}")
    threshold = 10 ** (threshold_db / 20)
    if not math.isfinite(threshold):
        raise ValueError(f"threshold {threshold_db} dB is not finite")

    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        low, high = (_amplitude(trial, value) for value in compare(trial))

        # high tone weaker than the threshold means the centre is below DECISION_HZ
        keep = not high < threshold * low
        if keep:
            code = trial
        trials.append(Trial(trial, low, high, keep))
    return Result(code, tuple(trials))


def search_ahead(compare_many, bits=BITS, threshold_db=THRESHOLD_DB):
    """The same search, two bits a round: each trial is compared together with
    both trials that can follow it, so a round takes one batch of three."""
    threshold = 10 ** (threshold_db / 20)
    seen = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if trial not in seen:
            batch = [trial]
            if bit > 0:
                batch += [trial | (1 << (bit - 1)), code | (1 << (bit - 1))]
            results = list(compare_many(batch))
            if len(results) != len(batch):
                raise ValueError(f"compare of {len(batch)} codes returned {len(results)} results")
            seen.update(zip(batch, results))
        low, high = (_amplitude(trial, value) for value in seen[trial])
        if not high < threshold * low:
            code = trial

    # the decisions again from the table, so the result is that of search()
    return search(lambda trial: seen[trial], bits, threshold_db)


def _amplitude(code, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"compare at code {code} returned amplitude {value}")
    return value
