from dataclasses import dataclass

import numpy as np

from begif.model import Die
from begif.search import CENTRE_HZ, HIGH_TONE_HZ, LOW_TONE_HZ, search
from begif.trim import NOMINAL_CODE

# centre-frequency row of the specification, about CENTRE_HZ
CENTRE_TOLERANCE = 0.015

DIES = 1000
SEED = 1070

# spread of the whole-filter centre at code 23 over the 20 mismatch samples of
# the psrr bench at tt, extracted integrator (one standard deviation). The
# centre follows the mean gm of the four integrators, so each integrator
# spreads by twice that. A sixth-order die draws the same spread for each of
# its six integrators.
SAMPLE_CENTRE_SPREAD = 0.0191
INTEGRATOR_SPREAD = 2 * SAMPLE_CENTRE_SPREAD

# global spread about tt: gm over process, resistor corner, supply and
# temperature, mim capacitance over its corners; the ends reach the centres
# of the slow-hot crossing (scale 0.77) and the fast-cold crossing (1.32)
GLOBAL_GM = (0.82, 1.18)
GLOBAL_CAPACITANCE = (0.885, 1.115)

# error of the baseband's amplitude comparison, uniform within +-
COMPARE_ERROR_DB = 0.1


def hit(centre):
    return abs(centre / CENTRE_HZ - 1) <= CENTRE_TOLERANCE


def mismatch_dies(count=DIES, seed=SEED, spread=INTEGRATOR_SPREAD, integrators=4):
    """Dies about a corner's model, each integrator's gm drawn from a normal spread."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1 or not spread >= 0:
        raise ValueError(f"need a positive die count and spread, got {count} and {spread}")
    if isinstance(integrators, bool) or integrators not in (4, 6):
        raise ValueError(f"a die has 4 or 6 integrators, got {integrators}")
    rng = np.random.default_rng(seed)
    gm = 1 + spread * rng.standard_normal((count, integrators))
    if np.any(gm <= 0):
        raise ValueError(f"a spread of {spread} draws a gm at or below zero")
    return [Die(tuple(row)) for row in gm]


def global_dies(count=DIES, seed=SEED, gm=GLOBAL_GM, capacitance=GLOBAL_CAPACITANCE,
                spread=INTEGRATOR_SPREAD):
    """Dies over the global spread: uniform gm and capacitance, and the same
    mismatch between integrators as the corner dies."""
    rng = np.random.default_rng(seed)
    scale = rng.uniform(*gm, count) / rng.uniform(*capacitance, count)
    local = mismatch_dies(count, seed + 1, spread)
    return [Die(die.gm, float(s)) for die, s in zip(local, scale)]


@dataclass(frozen=True)
class Trimmed:
    index: int
    die: Die
    code: int
    before: float
    after: float

    @property
    def hit(self):
        return hit(self.after)


def trim_die(filt, die, index, rng, error_db=COMPARE_ERROR_DB):
    """The baseband's search on one model die; every comparison is off by a
    uniform error of up to error_db."""
    tones = np.array([LOW_TONE_HZ, HIGH_TONE_HZ])

    def compare(code):
        low, high = filt.amplitudes(code, tones, die)
        return low, high * 10 ** (rng.uniform(-error_db, error_db) / 20)

    code = search(compare).code
    before = filt.passband(NOMINAL_CODE, die).centre
    after = filt.passband(code, die).centre
    return Trimmed(index, die, code, before, after)


def trim_all(filt, dies, seed=SEED, error_db=COMPARE_ERROR_DB):
    rng = np.random.default_rng(seed + 2)
    return [trim_die(filt, die, index, rng, error_db) for index, die in enumerate(dies)]


@dataclass(frozen=True)
class Yield:
    hit_pct: float
    misses: list
    before_worst_pct: float
    before_spread_pct: float
    after_worst_pct: float
    after_spread_pct: float


def summary(trimmed):
    if not trimmed:
        raise ValueError("no dies to summarise")
    before = np.array([100 * (t.before / CENTRE_HZ - 1) for t in trimmed])
    after = np.array([100 * (t.after / CENTRE_HZ - 1) for t in trimmed])
    misses = [t for t in trimmed if not t.hit]
    return Yield(100 * (len(trimmed) - len(misses)) / len(trimmed), misses,
                 float(before[np.argmax(np.abs(before))]), float(np.std(before)),
                 float(after[np.argmax(np.abs(after))]), float(np.std(after)))


def describe(t):
    gm = " ".join(f"{value:.4f}" for value in t.die.gm)
    return (f"die {t.index}: gm {gm}, scale {t.die.scale:.4f}, code {t.code}, "
            f"centre {t.before / 1e6:.4f} MHz at code {NOMINAL_CODE}, "
            f"{t.after / 1e6:.4f} MHz after trim")
