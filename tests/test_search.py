import math

import numpy as np
import pytest

from begif import search

C0 = 2.86e-12
CU = 49.7e-15
DECISION = 10.7e6 * (1 - 0.0085)


def bank_centre(code, die):
    # die scales the whole integrator capacitance
    return 10.7e6 * math.sqrt((C0 + 23 * CU) / (die * (C0 + code * CU)))


def pair_magnitude(frequency, centre):
    s = 1j * frequency / centre
    return abs(((s / 8) / (s * s + s / 8 + 1)) ** 2)


class FakeBank:
    def __init__(self, die, gain=0.93):
        self.die = die
        self.gain = gain
        self.codes = []

    def compare(self, code):
        self.codes.append(code)
        centre = bank_centre(code, self.die)
        return (self.gain * pair_magnitude(10.2e6, centre),
                self.gain * pair_magnitude(11.2e6, centre))


def test_threshold_constant():
    ratio = pair_magnitude(11.2e6, DECISION) / pair_magnitude(10.2e6, DECISION)
    assert search.THRESHOLD_DB == pytest.approx(20 * math.log10(ratio), abs=1e-5)
    assert search.ideal_threshold_db() == pytest.approx(search.THRESHOLD_DB, abs=1e-5)
    assert -2.1 < search.THRESHOLD_DB < -1.9


@pytest.mark.parametrize("die", [0.8, 0.9, 0.97, 1.0, 1.03, 1.1, 1.2])
def test_search_finds_largest_code_above_decision(die):
    bank = FakeBank(die)
    result = search.search(bank.compare)

    above = [code for code in range(64) if bank_centre(code, die) >= DECISION]
    assert above and max(above) < 63, "die factor outside the trim range"
    assert result.code == max(above)

    centre = bank_centre(result.code, die)
    step = centre - bank_centre(result.code + 1, die)
    error = centre / 10.7e6 - 1
    assert -0.0085 - 1e-9 <= error <= -0.0085 + step / 10.7e6 + 1e-9


@pytest.mark.parametrize("die", [0.8, 1.0, 1.2])
def test_search_runs_msb_first_with_six_compares(die):
    bank = FakeBank(die)
    result = search.search(bank.compare)
    assert len(bank.codes) == 6
    assert [trial.code for trial in result.trials] == bank.codes

    kept = 0
    for bit, trial in zip(range(5, -1, -1), result.trials):
        assert trial.code == kept | (1 << bit)
        if trial.keep:
            kept = trial.code
        assert trial.keep == (trial.high >= 10 ** (search.THRESHOLD_DB / 20) * trial.low)
    assert kept == result.code


@pytest.mark.parametrize("reply", [(np.nan, 0.1), (0.1, float("inf")), (0.0, 0.1), (0.1,)])
def test_bad_compare_raises(reply):
    with pytest.raises(ValueError):
        search.search(lambda code: reply)


@pytest.mark.parametrize("die", [0.7, 0.93, 1.0, 1.07, 1.3])
def test_search_ahead_gives_the_same_result(die):
    one, many = FakeBank(die), FakeBank(die)
    batches = []

    def compare_many(codes):
        batches.append(list(codes))
        return [many.compare(code) for code in codes]

    expected = search.search(one.compare)
    result = search.search_ahead(compare_many)
    assert result == expected
    assert len(batches) == 3
    assert all(len(batch) == 3 for batch in batches)
    assert [trial.code for trial in result.trials] == one.codes


def test_search_ahead_refuses_short_batches():
    with pytest.raises(ValueError, match="returned 2"):
        search.search_ahead(lambda codes: [(1.0, 1.0)] * 2)
