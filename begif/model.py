import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from begif import measure
from begif.search import BITS


@dataclass(frozen=True)
class Node:
    """Admittance of an integrating node against frequency.

    admittance is Y at code 0, steps[k] the change when bank bit k is on.
    Branches of the bank are in parallel, so Y(code) = Y(0) + sum of the
    steps of the bits that are set."""
    frequency: np.ndarray
    admittance: np.ndarray
    steps: np.ndarray

    def at(self, code):
        if isinstance(code, bool) or not (isinstance(code, (int, np.integer))
                                          and 0 <= code < 1 << BITS):
            raise ValueError(f"code {code!r} is not a {BITS}-bit integer")
        bits = np.array([(code >> bit) & 1 for bit in range(BITS)])
        return self.admittance + bits @ self.steps

    def capacitance(self, code):
        return np.imag(self.at(code)) / (2 * np.pi * self.frequency)

    def conductance(self, code):
        return np.real(self.at(code))


@dataclass(frozen=True)
class Biquad:
    """Node equations of one biquad, differential, on one frequency grid:

        Y_a V_a = K_in u + K_ab V_b + I_a
        Y_b V_b = K_ba V_a + I_b

    node a is the output, carrying the input and damping units; K_ab is the
    integrator feeding node a from node b (negative), K_ba the one feeding
    node b from node a, K_in the input unit. I_a and I_b are currents
    injected into the nodes (noise and distortion)."""
    node_a: Node
    node_b: Node
    k_in: np.ndarray
    k_ab: np.ndarray
    k_ba: np.ndarray

    @property
    def frequency(self):
        return self.node_a.frequency

    def determinant(self, code, gm_a=1.0, gm_b=1.0):
        return (self.node_a.at(code) * self.node_b.at(code)
                - gm_a * self.k_ab * gm_b * self.k_ba)

    def gain(self, code, gm_a=1.0, gm_b=1.0):
        """V_a / u."""
        return self.k_in * self.node_b.at(code) / self.determinant(code, gm_a, gm_b)

    def node_b_gain(self, code, gm_a=1.0, gm_b=1.0):
        """V_b / u."""
        return gm_b * self.k_ba * self.k_in / self.determinant(code, gm_a, gm_b)

    def from_node_a(self, code, gm_a=1.0, gm_b=1.0):
        """V_a / I_a."""
        return self.node_b.at(code) / self.determinant(code, gm_a, gm_b)

    def from_node_b(self, code, gm_a=1.0, gm_b=1.0):
        """V_a / I_b."""
        return gm_a * self.k_ab / self.determinant(code, gm_a, gm_b)


class Interpolated:
    """Complex values against frequency, by cubic splines of the real and imaginary parts."""

    def __init__(self, frequency, values):
        self.low, self.high = float(frequency[0]), float(frequency[-1])
        values = np.asarray(values, dtype=complex)
        axis = values.ndim - 1
        self.real = CubicSpline(frequency, values.real, axis=axis)
        self.imaginary = CubicSpline(frequency, values.imag, axis=axis)

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if frequency.min() < self.low * (1 - 1e-9) or frequency.max() > self.high * (1 + 1e-9):
            raise ValueError(f"{frequency.min():.6g} to {frequency.max():.6g} Hz lies outside "
                             f"the simulated {self.low:.6g} to {self.high:.6g} Hz")
        return self.real(frequency) + 1j * self.imaginary(frequency)


@dataclass(frozen=True)
class Die:
    """Relative gm of the four integrators (bq1 a, bq1 b, bq2 a, bq2 b), and
    the frequency scale g/c of a die whose every gm moves by g and every
    capacitance by c, so that its response is the typical one at f c/g."""
    gm: tuple = (1.0, 1.0, 1.0, 1.0)
    scale: float = 1.0


TYPICAL = Die()
PASSBAND_POINTS = 5401


class Filter:
    """Two biquads in cascade, the second driven by node a of the first."""

    def __init__(self, biquad):
        self.biquad = biquad
        self.frequency = biquad.frequency
        parts = {
            "a": biquad.node_a.admittance, "a_steps": biquad.node_a.steps,
            "b": biquad.node_b.admittance, "b_steps": biquad.node_b.steps,
            "k_in": biquad.k_in, "k_ab": biquad.k_ab, "k_ba": biquad.k_ba,
        }
        self.parts = {name: Interpolated(self.frequency, values) for name, values in parts.items()}

    def at(self, frequency, scale=1.0):
        """The biquad's equations at the given frequencies of a die of this scale."""
        f = np.asarray(frequency, dtype=float) / scale
        part = {name: spline(f) for name, spline in self.parts.items()}
        return Biquad(Node(f, part["a"], part["a_steps"]), Node(f, part["b"], part["b_steps"]),
                      part["k_in"], part["k_ab"], part["k_ba"])

    def grid(self, die=TYPICAL, points=PASSBAND_POINTS):
        return die.scale * np.linspace(self.frequency[0], self.frequency[-1], points)

    def response(self, code, frequency, die=TYPICAL):
        b = self.at(frequency, die.scale)
        return b.gain(code, die.gm[0], die.gm[1]) * b.gain(code, die.gm[2], die.gm[3])

    def passband(self, code, die=TYPICAL):
        frequency = self.grid(die)
        return measure.edges(frequency, np.abs(self.response(code, frequency, die)))

    def amplitudes(self, code, tones, die=TYPICAL):
        return np.abs(self.response(code, tones, die))


# distortion

def third_order(gm, g1, g3, u1, u2):
    """Current at 2 f1 - f2 from a unit of small-signal gain gm (at that
    frequency) and gm curve i = g1 v + g3 v^3, with input phasors u1 at f1 and
    u2 at f2."""
    return gm * (g3 / g1) * 0.75 * u1 * u1 * np.conj(u2)


@dataclass(frozen=True)
class Products:
    lower: complex
    upper: complex
    tone_low: complex
    tone_high: complex

    @property
    def dbc(self):
        lower = 20 * math.log10(abs(self.lower) / abs(self.tone_low))
        upper = 20 * math.log10(abs(self.upper) / abs(self.tone_high))
        return max(lower, upper)


def intermod(filt, code, f1, f2, amplitude, g1, g3, unit_gm):
    """IM3 of the filter from the gm curve of its units.

    Every unit adds a third-order current at the node it drives, found from
    its own input phasors; the currents are carried to the output by the
    linear model. Products made in the first biquad pass the second."""
    tones = np.array([f1, f2])
    b = filt.at(tones)
    products = {}
    for name, (fa, fb) in {"lower": (0, 1), "upper": (1, 0)}.items():
        f3 = 2 * tones[fa] - tones[fb]
        p = filt.at([f3])
        output = 0j
        drive = np.array([amplitude, amplitude], dtype=complex)
        for stage in (0, 1):
            v_a = b.gain(code) * drive
            v_b = b.node_b_gain(code) * drive
            # gain at the product's frequency, input phasors, node driven
            units = [
                (p.k_in[0], drive, "a"),
                (unit_gm, -v_a, "a"),
                (-p.k_ab[0], -v_b, "a"),
                (p.k_ba[0], v_a, "b"),
            ]
            current = {"a": 0j, "b": 0j}
            for gain, u, node in units:
                current[node] += third_order(gain, g1, g3, u[fa], u[fb])
            at_a = (p.from_node_a(code)[0] * current["a"]
                    + p.from_node_b(code)[0] * current["b"])
            if stage == 0:
                output = at_a * p.gain(code)[0]
            else:
                output += at_a
            drive = v_a
        products[name] = output
    out = filt.response(code, tones)
    return Products(products["lower"], products["upper"], out[0] * amplitude, out[1] * amplitude)


# noise

def output_noise(filt, code, frequency, noise_a, noise_b):
    """Output noise density of the filter from the noise current densities of
    node a and node b of a biquad, the same in both biquads."""
    b = filt.at(frequency)
    second = b.gain(code)
    first = (np.abs(b.from_node_a(code) * noise_a) ** 2
             + np.abs(b.from_node_b(code) * noise_b) ** 2)
    return np.sqrt(first * np.abs(second) ** 2 + first)


def integrated(frequency, density):
    power = np.asarray(density) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
