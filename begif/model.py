import math
from dataclasses import dataclass, replace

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

    def loaded(self, admittance):
        """The node with a further admittance in parallel, the same at every code."""
        return replace(self, admittance=self.admittance + admittance)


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
    """Relative gm of the integrators, node a then node b of each biquad in
    cascade order (bq1 a, bq1 b, bq2 a, bq2 b, ...), and the frequency scale
    g/c of a die whose every gm moves by g and every capacitance by c, so that
    its response is the typical one at f c/g."""
    gm: tuple = (1.0, 1.0, 1.0, 1.0)
    scale: float = 1.0


TYPICAL = Die()
PASSBAND_POINTS = 5401
PARTS = ("a", "a_steps", "b", "b_steps", "k_in", "k_ab", "k_ba")


def _splines(biquad):
    values = (biquad.node_a.admittance, biquad.node_a.steps, biquad.node_b.admittance,
              biquad.node_b.steps, biquad.k_in, biquad.k_ab, biquad.k_ba)
    return {name: Interpolated(biquad.frequency, part) for name, part in zip(PARTS, values)}


class Cascade:
    """Biquads in cascade, each driven by node a of the one before, and an
    optional transfer from node a of the last biquad to the output pins."""

    def __init__(self, stages, output=None):
        self.stages = tuple(stages)
        if not self.stages:
            raise ValueError("a cascade needs at least one biquad")
        self.frequency = self.stages[0].frequency
        for stage in self.stages:
            if not np.array_equal(stage.frequency, self.frequency):
                raise ValueError("the biquads of a cascade lie on different frequency grids")

        # a biquad that appears more than once is interpolated once
        shared = {}
        for stage in self.stages:
            shared.setdefault(id(stage), _splines(stage))
        self.parts = [shared[id(stage)] for stage in self.stages]
        self.output = None if output is None else Interpolated(self.frequency, output)
        self.typical = Die((1.0,) * (2 * len(self.stages)))

    def stage(self, index, frequency, scale=1.0):
        """Equations of one biquad at the given frequencies of a die of this scale."""
        f = np.asarray(frequency, dtype=float) / scale
        part = {name: spline(f) for name, spline in self.parts[index].items()}
        return Biquad(Node(f, part["a"], part["a_steps"]), Node(f, part["b"], part["b_steps"]),
                      part["k_in"], part["k_ab"], part["k_ba"])

    def _gm(self, die):
        die = self.typical if die is None else die
        if len(die.gm) != 2 * len(self.stages):
            raise ValueError(f"die has {len(die.gm)} integrator gm values, the cascade "
                             f"has {2 * len(self.stages)} integrators")
        return die

    def transfer(self, frequency, scale=1.0):
        """Output pins per volt on node a of the last biquad."""
        frequency = np.asarray(frequency, dtype=float)
        if self.output is None:
            return np.ones(frequency.shape, dtype=complex)
        return self.output(frequency / scale)

    def grid(self, die=None, points=PASSBAND_POINTS):
        return self._gm(die).scale * np.linspace(self.frequency[0], self.frequency[-1], points)

    def response(self, code, frequency, die=None):
        die = self._gm(die)
        at = {}
        gains = []
        for index, parts in enumerate(self.parts):
            if id(parts) not in at:
                at[id(parts)] = self.stage(index, frequency, die.scale)
            gains.append(at[id(parts)].gain(code, die.gm[2 * index], die.gm[2 * index + 1]))
        response = gains[0]
        for gain in gains[1:]:
            response = response * gain
        if self.output is not None:
            response = response * self.transfer(frequency, die.scale)
        return response

    def passband(self, code, die=None):
        frequency = self.grid(die)
        return measure.edges(frequency, np.abs(self.response(code, frequency, die)))

    def amplitudes(self, code, tones, die=None):
        return np.abs(self.response(code, tones, die))


class Filter(Cascade):
    """Two identical biquads in cascade, the second driven by node a of the first."""

    def __init__(self, biquad):
        self.biquad = biquad
        super().__init__((biquad, biquad))

    def at(self, frequency, scale=1.0):
        """The biquad's equations at the given frequencies of a die of this scale."""
        return self.stage(0, frequency, scale)


@dataclass(frozen=True)
class ModeLoads:
    """Differential admittances of the elements that the sixth-order mode adds
    around the biquads, on the grid of the biquad runs.

    unit_input is an input unit seen from the node that drives it,
    unit_output the second input unit of biquad 3 seen from its outputs and
    unit_gain its transconductance. multiplexer is the output gate into the
    rated load seen from node a of biquad 3, multiplexer_gain the voltage at
    the output pins per volt on that node. switch_off is a pair of open
    gates from a node to a held net."""
    frequency: np.ndarray
    damping: np.ndarray
    resistor: np.ndarray
    unit_input: np.ndarray
    unit_output: np.ndarray
    unit_gain: np.ndarray
    switch_off: np.ndarray
    multiplexer: np.ndarray
    multiplexer_gain: np.ndarray


def sixth_order(biquad, loads):
    """Three biquads in cascade with the elements of the sixth-order mode.

    Node a of biquads 1 and 2 takes the damping cell. Node a of biquad 2
    also drives the second input unit of biquad 3 and holds the open output
    gates of biquad 2. The measured node a carries a next biquad's input
    unit, which biquad 3 drives through the multiplexer in its place, with
    the fixed resistor, the second unit's output and the parking gates on
    its nodes. Biquad 3 takes its input through both units."""
    if not np.array_equal(loads.frequency, biquad.frequency):
        raise ValueError("the mode loads and the biquad lie on different frequency grids")
    a, b = biquad.node_a, biquad.node_b
    first = replace(biquad, node_a=a.loaded(loads.damping))
    second = replace(biquad, node_a=a.loaded(loads.damping + loads.unit_input
                                             + loads.switch_off))
    third = replace(
        biquad,
        node_a=a.loaded(loads.resistor + loads.unit_output + loads.multiplexer
                        + loads.switch_off - loads.unit_input),
        node_b=b.loaded(loads.switch_off),
        k_in=biquad.k_in + loads.unit_gain)
    return Cascade((first, second, third), loads.multiplexer_gain)


@dataclass(frozen=True)
class FourthOrderLoads:
    """Differential admittances of the sixth-order mode's elements at their
    fourth-order levels, on the grid of the biquad runs.

    damping is the cell with its switch open, unit_input a biased input unit
    as node a of the biquad runs carries it, idle_unit an input unit of
    biquad 3 with its tail off. multiplexer is the conducting output gate of
    biquad 2 into the rated load, with the open gates of biquad 3 on the
    output pins, multiplexer_gain the voltage at the pins per volt on node a
    of biquad 2."""
    frequency: np.ndarray
    damping: np.ndarray
    unit_input: np.ndarray
    idle_unit: np.ndarray
    multiplexer: np.ndarray
    multiplexer_gain: np.ndarray


# xgin of biquad 3 and xgin3, both on node a of biquad 2
IDLE_UNITS = 2


def fourth_order(biquad, loads):
    """Two biquads in cascade with the mode's elements at fourth-order levels.

    Node a of both biquads takes the damping cell with its switch open.
    Node a of biquad 2 drives the idle input units of biquad 3 and the
    output multiplexer in place of the next biquad's input unit that the
    measured node a carries."""
    if not np.array_equal(loads.frequency, biquad.frequency):
        raise ValueError("the mode loads and the biquad lie on different frequency grids")
    a = biquad.node_a
    first = replace(biquad, node_a=a.loaded(loads.damping))
    second = replace(biquad, node_a=a.loaded(loads.damping + IDLE_UNITS * loads.idle_unit
                                             + loads.multiplexer - loads.unit_input))
    return Cascade((first, second), loads.multiplexer_gain)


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
    linear model. Products made in a biquad pass the biquads after it."""
    tones = np.array([f1, f2])
    products = {}
    for name, (fa, fb) in {"lower": (0, 1), "upper": (1, 0)}.items():
        f3 = 2 * tones[fa] - tones[fb]
        output = 0j
        drive = np.array([amplitude, amplitude], dtype=complex)
        for stage in range(len(filt.stages)):
            b = filt.stage(stage, tones)
            p = filt.stage(stage, [f3])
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
            output = output * p.gain(code)[0] + at_a
            drive = v_a
        products[name] = output * filt.transfer([f3])[0]
    out = filt.response(code, tones)
    return Products(products["lower"], products["upper"], out[0] * amplitude, out[1] * amplitude)


# noise

def output_noise(filt, code, frequency, noise_a, noise_b):
    """Output noise density of the filter from the noise current densities of
    node a and node b of a biquad, the same in every biquad."""
    power = 0.0
    for stage in range(len(filt.stages)):
        b = filt.stage(stage, frequency)
        power = (power * np.abs(b.gain(code)) ** 2
                 + np.abs(b.from_node_a(code) * noise_a) ** 2
                 + np.abs(b.from_node_b(code) * noise_b) ** 2)
    return np.sqrt(power) * np.abs(filt.transfer(frequency))


def integrated(frequency, density):
    power = np.asarray(density) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
