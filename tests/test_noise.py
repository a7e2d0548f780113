import math

import numpy as np
import pytest

from begif import noise, trim
from begif.measure import Passband
from begif.ngspice import Table

BOLTZMANN = 1.380649e-23


@pytest.fixture
def bench(project):
    return noise.NoiseBench(project)


def noise_grid():
    return np.linspace(noise.NOISE_START, noise.NOISE_STOP, noise.NOISE_POINTS)


def rc_density(frequency, resistance=500.0, capacitance=30e-12, temperature=358.15):
    omega = 2 * np.pi * frequency * resistance * capacitance
    return np.sqrt(4 * BOLTZMANN * temperature * resistance / (1 + omega * omega))


def rc_rms(start, stop, resistance=500.0, capacitance=30e-12, temperature=358.15):
    tau = resistance * capacitance
    power = (4 * BOLTZMANN * temperature * resistance / (2 * np.pi * tau)
             * (math.atan(2 * np.pi * stop * tau) - math.atan(2 * np.pi * start * tau)))
    return math.sqrt(power)


# integration

def test_white_noise():
    frequency = noise_grid()
    rms = noise.integrated_rms(frequency, np.full(frequency.size, 20e-9))
    assert rms == pytest.approx(20e-9 * math.sqrt(2e6), rel=1e-12)


def test_power_linear_in_frequency_is_exact():
    frequency = np.array([1e6, 1.5e6, 4e6])
    density = np.sqrt(1e-16 * frequency / 1e6)
    expected = math.sqrt(1e-16 / 1e6 * (4e6 ** 2 - 1e6 ** 2) / 2)
    assert noise.integrated_rms(frequency, density) == pytest.approx(expected, rel=1e-12)


def test_rc_spectrum():
    frequency = noise_grid()
    rms = noise.integrated_rms(frequency, rc_density(frequency))
    assert rms == pytest.approx(rc_rms(noise.NOISE_START, noise.NOISE_STOP), rel=1e-5)


def test_integral_is_not_of_density():
    frequency = noise_grid()
    density = rc_density(frequency)
    rms = noise.integrated_rms(frequency, density)
    assert rms != pytest.approx(float(np.trapezoid(density, frequency)), rel=1e-2)
    assert noise.integrated_rms(frequency, 2 * density) == pytest.approx(2 * rms, rel=1e-12)


@pytest.mark.parametrize("case", ["nan", "infinite", "negative", "reversed", "repeated",
                                  "length", "single", "empty"])
def test_bad_spectrum_raises(case):
    frequency, density = noise_grid(), rc_density(noise_grid())
    if case == "nan":
        density[10] = np.nan
    elif case == "infinite":
        frequency[-1] = np.inf
    elif case == "negative":
        density[5] = -density[5]
    elif case == "reversed":
        frequency = frequency[::-1]
    elif case == "repeated":
        frequency[3] = frequency[2]
    elif case == "length":
        density = density[:-1]
    elif case == "single":
        frequency, density = frequency[:1], density[:1]
    elif case == "empty":
        frequency, density = np.array([]), np.array([])
    with pytest.raises(ValueError):
        noise.integrated_rms(frequency, density)


# decks

def test_noise_deck(bench):
    lines = bench.noise_deck(24).splitlines()
    assert lines[0] == "begif noise, output noise at code 24"
    assert ".param code=24" in lines
    assert "noise v(outp,outn) vsp lin 201 9.7meg 11.7meg" in lines
    assert "set num_threads=1" in lines
    assert not [line for line in lines if line.startswith("save")]
    assert not [line for line in lines if "klu" in line.lower()]
    assert lines[-1] == ".end"


def test_trim_deck_keeps_its_title(bench):
    plain = trim.TransistorBench(bench.setup)
    assert plain.deck("x", 5, "", "op").splitlines()[0] == "begif trim, x at code 5"
    assert bench.deck("x", 5, "", "op").splitlines()[0] == "begif noise, x at code 5"


def test_compare_uses_sweep_ends(bench, monkeypatch):
    runs = []

    def ac(name, code, analysis):
        runs.append((name, code, analysis))
        return np.array([10.2e6, 10.7e6, 11.2e6]), np.array([0.3 + 0.4j, 1.0, 0.06 - 0.08j])

    monkeypatch.setattr(bench, "_ac", ac)
    low, high = bench.compare(24)
    assert (low, high) == (pytest.approx(0.5), pytest.approx(0.1))
    assert runs == [("search_code24", 24, "ac lin 3 10.2meg 11.2meg")]


def test_compare_with_one_point_raises(bench, monkeypatch):
    monkeypatch.setattr(bench, "_ac",
                        lambda name, code, analysis: (np.array([10.2e6]), np.array([0.5 + 0j])))
    with pytest.raises(ValueError, match="frequencies"):
        bench.compare(24)


def fake_run(frequency, density, total):
    def run(deck, folder, outputs):
        table = Table()
        table["frequency"] = frequency
        table["onoise_spectrum"] = density
        table["total"] = np.full(frequency.size, total) if np.isscalar(total) else total
        return {outputs[0]: table}
    return run


def test_output_noise(bench, monkeypatch):
    frequency = noise_grid()
    density = rc_density(frequency)
    expected = rc_rms(noise.NOISE_START, noise.NOISE_STOP)
    monkeypatch.setattr(noise, "run", fake_run(frequency, density, expected))
    assert bench.output_noise(24) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("fault", ["total off", "total varies", "coarse", "narrow"])
def test_output_noise_fault_raises(bench, monkeypatch, fault):
    frequency = noise_grid()
    expected = rc_rms(noise.NOISE_START, noise.NOISE_STOP)
    total = expected
    if fault == "total off":
        total = 1.05 * expected
    elif fault == "total varies":
        total = np.full(frequency.size, expected)
        total[4] *= 1.001
    elif fault == "coarse":
        frequency = np.linspace(noise.NOISE_START, noise.NOISE_STOP, 101)
    elif fault == "narrow":
        frequency = np.linspace(10.2e6, 11.2e6, noise.NOISE_POINTS)
    monkeypatch.setattr(noise, "run", fake_run(frequency, rc_density(frequency), total))
    with pytest.raises(ValueError):
        bench.output_noise(24)


# whole flow

class FakeBench:
    parallel_trials = False

    def __init__(self):
        self.codes = []

    def compare(self, code):
        self.codes.append(code)
        return (1.0, 0.5) if code > 24 else (0.5, 1.0)

    def passband(self, code, label):
        return Passband(10.7e6, 0.8, 10.3e6, 11.1e6, math.sqrt(10.3e6 * 11.1e6), 0.8e6)

    def close(self):
        self.codes.append("closed")

    def output_noise(self, code):
        # the session's slot must be free before the noise run takes one
        assert self.codes[-1] == "closed"
        return 400e-6


def test_noise_refers_output_to_input(capsys):
    bench = FakeBench()
    lines = dict(noise.noise(bench))
    # one trial a bit, in order
    assert bench.codes == [32, 16, 24, 28, 26, 25, "closed"]
    assert lines["code"] == 24
    assert lines["in_uvrms"] == pytest.approx(500)
