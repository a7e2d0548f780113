from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from begif import measure, model
from begif.loop import BIQUAD, FILTER, _read, find_instance, logical_lines, names, read_subckt
from begif.ngspice import read_wrdata, run, vector
from begif.trim import FIXTURE, NOMINAL_CODE, TransistorBench, grid
from begif.sixth import SixthOrderBench

# ac grid of the node runs; the model interpolates between its points
SWEEP_START = 3e6
SWEEP_STOP = 30e6
SWEEP_POINTS = 109

NOISE_START = 9.7e6
NOISE_STOP = 11.7e6
NOISE_POINTS = 41

BITS = model.BITS
BRANCH_CODES = (0,) + tuple(1 << bit for bit in range(BITS))

# unit gm curve, differential input swept around vcm
CURVE_SPAN = 0.3
CURVE_STEP = 0.002
FIT_SPAN = 0.15
FIT_ORDERS = (1, 3, 5, 7)

WORKERS = 2


@dataclass(frozen=True)
class GmCurve:
    g1: float
    g3: float
    span: float


def sweep_frequencies():
    return np.linspace(SWEEP_START, SWEEP_STOP, SWEEP_POINTS)


def noise_frequencies():
    return np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)


# biquad with one node held

def exposed_biquad(biquad, nets, name):
    """Copy of the biquad with internal nets made ports, so that a deck can hold them."""
    known = names(biquad)
    missing = [net for net in nets if net not in known]
    if missing:
        raise ValueError(f"subckt {biquad.name} has no net {', '.join(missing)}")
    extra = tuple(net for net in nets if net not in biquad.ports)
    return replace(biquad, name=name, ports=biquad.ports + extra)


@dataclass(frozen=True)
class NodeDeck:
    """One node of the biquad (a or b) measured with the other node held at vcm.

    Every run is alone in its excitation: a differential current into the
    node gives its admittance, a drive of the held node or of the biquad
    input gives the coupling into the node."""
    label: str
    node: tuple
    other: tuple
    loads: tuple


INPUT = ("inp", "inn")

BIAS = (
    "vdd vdd 0 {vdd}",
    "iref vdd iref 10u",
    "xbias vdd 0 iref vbn vbnc vbpc vcm bias",
)

# node a also drives the next biquad's input unit, over the wiring between the biquads
NEXT_UNIT = (
    "* next biquad's input unit, its outputs held with their own cmfb",
    "enextp next_p 0 vcm 0 1",
    "enextn next_n 0 vcm 0 1",
    "xnextcm next_p next_n vcm next_cmfb vbn vdd 0 cmfb",
    "xnext outp outn next_p next_n next_cmfb vbn vbnc vbpc vdd 0 ota",
)
NEXT_STAGE = NEXT_UNIT + (
    "cwmp outp 0 40f",
    "cwmn outn 0 40f",
)

NODE_A = NodeDeck("a", ("outp", "outn"), ("bp", "bn"), NEXT_STAGE)
NODE_B = NodeDeck("b", ("bp", "bn"), ("outp", "outn"), ())

# excitation parameters of the node decks
CURRENT = "drive_node"
FROM_OTHER = "drive_other"
FROM_INPUT = "drive_input"
EXCITATIONS = (CURRENT, FROM_OTHER, FROM_INPUT)


def _hold(pair, label, level):
    """Pair held at vcm, with a differential ac drive of amplitude {level}."""
    positive, negative = pair
    return [
        f"ecm_{label} cm_{label} 0 vcm 0 1",
        f"e{label}p {positive} cm_{label} d_{label} 0 0.5",
        f"e{label}n {negative} cm_{label} d_{label} 0 -0.5",
        f"vd_{label} d_{label} 0 dc 0 ac {{{level}}}",
    ]


def node_netlist(setup, deck, code=0):
    biquad = read_subckt(_read(setup.root / BIQUAD), "biquad", BIQUAD)
    copy = exposed_biquad(biquad, deck.node + deck.other, f"biquad_held_{deck.label}")
    positive, negative = deck.node
    bits = [f".param b{bit}={{floor(code/{1 << bit})-2*floor(code/{2 << bit})}}"
            for bit in range(BITS)]
    return [
        f"begif model, node {deck.label} of the biquad with the other node held",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        "",
        copy.text(),
        "",
        f".param code={code}",
        *bits,
        f".param {' '.join(f'{name}=0' for name in EXCITATIONS)}",
        "",
        *BIAS,
        *(f"vt{bit} trim{bit} 0 {{vdd*b{bit}}}" for bit in reversed(range(BITS))),
        "",
        " ".join(["xbq", *("0" if port == "vss" else port for port in copy.ports), copy.name]),
        "",
        *_hold(INPUT, "input", FROM_INPUT),
        *_hold(deck.other, "other", FROM_OTHER),
        f"ixp 0 {positive} dc 0 ac {{{CURRENT}}}",
        f"ixn {negative} 0 dc 0 ac {{{CURRENT}}}",
        "",
        *deck.loads,
        "",
    ]


def node_runs(deck):
    """(output file, code, excitation) of every ac run of a node deck."""
    runs = [(f"admittance_{code}.txt", code, CURRENT)
            for code in (BRANCH_CODES if deck is NODE_A else (0,))]
    runs.append(("from_other.txt", 0, FROM_OTHER))
    if deck is NODE_A:
        runs.append(("from_input.txt", 0, FROM_INPUT))
    return runs


def node_deck(setup, deck):
    sweep = f"ac lin {SWEEP_POINTS} {SWEEP_START / 1e6:g}meg {SWEEP_STOP / 1e6:g}meg"
    vectors = " ".join(f"v({net})" for net in deck.node)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {vectors}"]
    for output, code, excitation in node_runs(deck):
        control += [f"alterparam code={code}"]
        control += [f"alterparam {name}={int(name == excitation)}" for name in EXCITATIONS]
        control += ["reset", sweep, f"wrdata {output} {vectors}"]
    control += [".endc", ".end", ""]
    return "\n".join(node_netlist(setup, deck) + control)


def noise_deck(setup, deck, code=NOMINAL_CODE):
    sweep = f"lin {NOISE_POINTS} {NOISE_START / 1e6:g}meg {NOISE_STOP / 1e6:g}meg"
    positive, negative = deck.node

    # a save list empties the noise plots, so the deck saves nothing of its own
    control = [
        ".control",
        "set num_threads=1",
        f"noise v({positive},{negative}) vd_input {sweep}",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(node_netlist(setup, deck, code) + control)


# elements of the sixth-order mode

# sixth-order levels of the mode lines
MODE_LINES = ("von on 0 {vdd}", "voff off 0 0")

# each network is driven alone by a differential voltage about vcm, and the
# current into it is read at its drive; every instance comes from the filter
# cell with its nets renamed
LOAD_PAIRS = {
    "damping": ("dp", "dn"),
    "resistor": ("rp", "rn"),
    "unit_input": ("uip", "uin"),
    "unit_in": ("gip", "gin"),
    "unit_out": ("gop", "gon"),
    "switch": ("kp", "kn"),
    "mux": ("xp", "xn"),
}

# (output file, pair driven, pair whose current is read)
MODE_RUNS = (
    ("damping.txt", "damping", "damping"),
    ("resistor.txt", "resistor", "resistor"),
    ("unit_input.txt", "unit_input", "unit_input"),
    ("unit_output.txt", "unit_out", "unit_out"),
    ("unit_gain.txt", "unit_in", "unit_out"),
    ("switch_off.txt", "switch", "switch"),
    ("multiplexer.txt", "mux", "mux"),
)

# fourth-order levels, with biquad 3 idle
FOURTH_LINES = ("von on 0 0", "voff off 0 {vdd}")

FOURTH_PAIRS = {
    "damping": ("dp", "dn"),
    "unit_input": ("uip", "uin"),
    "idle_unit": ("fp", "fn"),
    "mux": ("xp", "xn"),
}

FOURTH_RUNS = (
    ("damping.txt", "damping", "damping"),
    ("unit_input.txt", "unit_input", "unit_input"),
    ("idle_unit.txt", "idle_unit", "idle_unit"),
    ("multiplexer.txt", "mux", "mux"),
)

MULTIPLEXER_OUTPUT = ("outp", "outn")
RATED_LOAD_MARK = "* next stage"


def renamed(line, nets, suffix):
    """An element line with its nets renamed and its name given a suffix."""
    tokens = line.split()
    return " ".join([tokens[0] + suffix, *(nets.get(token.lower(), token) for token in tokens[1:])])


def rated_load(fixture):
    """The fixture's next stage on the output pins, every line after its comment."""
    text = fixture.splitlines()
    marks = [index for index, line in enumerate(text)
             if line.strip().lower().startswith(RATED_LOAD_MARK)]
    if len(marks) != 1:
        raise ValueError(f"{FIXTURE} has {len(marks)} '{RATED_LOAD_MARK}' comments, expected one")
    lines = logical_lines("\n".join(text[marks[0] + 1:]))
    nets = {token.lower() for line in lines for token in line.split()[1:]}
    if not set(MULTIPLEXER_OUTPUT) <= nets:
        raise ValueError(f"the next stage of {FIXTURE} is not on {' and '.join(MULTIPLEXER_OUTPUT)}")
    return lines


def _element(cell, name, nets, suffix=""):
    return renamed(find_instance(cell, name).line(), {**nets, "vss": "0"}, suffix)


def _unit_input():
    nets = {"outp": "uip", "outn": "uin", "next_p": "ui_next_p", "next_n": "ui_next_n",
            "next_cmfb": "ui_next_cmfb"}
    return [renamed(line, nets, "_ui") for line in NEXT_UNIT if not line.startswith("*")]


def mode_networks(cell, load):
    """Element lines of every network, from the filter cell and the fixture's next stage."""

    # the far side of a gate, the parking level or biquad 2's node, is held at vcm
    def gate(name, node):
        near, far = find_instance(cell, name).nodes[:2]
        return _element(cell, name, {near: node, far: "held"})

    return [
        "* damping cell, switch on",
        _element(cell, "xd1", {"mp": "dp", "mn": "dn"}),
        "",
        "* fixed resistor of biquad 3",
        _element(cell, "xrd3", {"m3p": "rp", "m3n": "rn"}),
        "",
        "* input unit as node a of the biquad runs sees it",
        *_unit_input(),
        "",
        "* second input unit of biquad 3. Its correction gates take a cmfb of their",
        "* own, which senses held nets, because in the filter the cmfb of node a",
        "* already loads the node and its sense capacitors would count twice",
        _element(cell, "xgin3", {"m2p": "gip", "m2n": "gin", "m3p": "gop", "m3n": "gon",
                                 "vcmfa3": "g_cmfb", "vbn3": "vbn"}),
        "xgcm held held vcm g_cmfb vbn vdd 0 cmfb",
        "",
        "eheld held 0 vcm 0 1",
        "",
        "* open parking gates of biquad 3",
        gate("xk1", "kp"),
        gate("xk2", "kn"),
        "",
        "* output multiplexer into the rated load, biquad 2's gates open",
        _element(cell, "xo3p", {"m3p": "xp"}),
        _element(cell, "xo3n", {"m3n": "xn"}),
        _element(cell, "xo2p", {"m2p": "held"}),
        _element(cell, "xo2n", {"m2n": "held"}),
        *(renamed(line, {}, "_load") for line in load),
    ]


def fourth_networks(cell, load):
    """Element lines of every network at the fourth-order levels."""
    return [
        "* damping cell, switch off",
        _element(cell, "xd1", {"mp": "dp", "mn": "dn"}),
        "",
        "* input unit as node a of the biquad runs sees it",
        *_unit_input(),
        "",
        "* idle input unit of biquad 3. The mode cell pulls its tail bias to vss",
        "* and its correction gates to vdd. Its outputs sit on the parked nodes of",
        "* biquad 3, held here at vcm",
        _element(cell, "xgin3", {"m2p": "fp", "m2n": "fn", "m3p": "held", "m3n": "held",
                                 "vcmfa3": "vdd", "vbn3": "0"}),
        "",
        "eheld held 0 vcm 0 1",
        "",
        "* output multiplexer into the rated load, biquad 3's gates open",
        _element(cell, "xo2p", {"m2p": "xp"}),
        _element(cell, "xo2n", {"m2n": "xn"}),
        _element(cell, "xo3p", {"m3p": "held"}),
        _element(cell, "xo3n", {"m3n": "held"}),
        *(renamed(line, {}, "_load") for line in load),
    ]


@dataclass(frozen=True)
class ModeDeck:
    """Element runs of the mode at the levels of one filter order."""
    title: str
    levels: tuple
    pairs: dict
    runs: tuple
    networks: object


MODE_DECKS = {
    6: ModeDeck("elements of the sixth-order mode", MODE_LINES, LOAD_PAIRS, MODE_RUNS,
                mode_networks),
    4: ModeDeck("elements of the sixth-order mode at fourth-order levels", FOURTH_LINES,
                FOURTH_PAIRS, FOURTH_RUNS, fourth_networks),
}


def _drive(label):
    return f"drive_{label}"


def _mode(order):
    if order not in MODE_DECKS:
        raise ValueError(f"no element runs for order {order!r}, expected 4 or 6")
    return MODE_DECKS[order]


def mode_netlist(setup, order=6):
    mode = _mode(order)
    cell = read_subckt(_read(setup.root / FILTER), "begif_filter", FILTER)
    load = rated_load(_read(setup.root / FIXTURE))
    holds = [line for label, pair in mode.pairs.items() for line in _hold(pair, label, _drive(label))]
    return [
        f"begif model, {mode.title}, each network driven alone",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        "",
        f".param {' '.join(f'{_drive(label)}=0' for label in mode.pairs)}",
        "",
        *BIAS,
        *mode.levels,
        "",
        *mode.networks(cell, load),
        "",
        *holds,
        "",
    ]


def mode_deck(setup, order=6):
    mode = _mode(order)
    sweep = f"ac lin {SWEEP_POINTS} {SWEEP_START / 1e6:g}meg {SWEEP_STOP / 1e6:g}meg"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for output, driven, sensed in mode.runs:
        control += [f"alterparam {_drive(label)}={int(label == driven)}" for label in mode.pairs]
        control += ["reset", sweep,
                    f"let current = (i(e{sensed}n) - i(e{sensed}p)) / 2"]
        vectors = "current"
        if driven == "mux":
            positive, negative = MULTIPLEXER_OUTPUT
            control += [f"let output = v({positive}) - v({negative})"]
            vectors += " output"
        control += [f"wrdata {output} {vectors}"]
    control += [".endc", ".end", ""]
    return "\n".join(mode_netlist(setup, order) + control)


def mode_outputs(order=6):
    return [output for output, _, _ in _mode(order).runs]


def mode_vector(path, name, expected):
    table = read_wrdata(path)
    grid(str(path), vector(table, "frequency", path), expected)
    values = vector(table, name, path)
    if not np.iscomplexobj(values) or not np.all(np.abs(values) > 0):
        raise ValueError(f"{path}: {name} is not a nonzero complex vector")
    return values


def _currents(folder, order):
    frequency = sweep_frequencies()
    current = {output: mode_vector(folder / output, "current", frequency)
               for output in mode_outputs(order)}
    return frequency, current, mode_vector(folder / "multiplexer.txt", "output", frequency)


def read_mode(folder):
    """Admittances of the mode's elements per volt of differential drive. The
    second unit delivers into its held outputs the current that the holding
    sources take from them, so its gain is the negative of the current read."""
    frequency, current, gain = _currents(folder, 6)
    return model.ModeLoads(frequency, current["damping.txt"], current["resistor.txt"],
                           current["unit_input.txt"], current["unit_output.txt"],
                           -current["unit_gain.txt"], current["switch_off.txt"],
                           current["multiplexer.txt"], gain)


def read_fourth(folder):
    """Admittances of the mode's elements at fourth-order levels, per volt of drive."""
    frequency, current, gain = _currents(folder, 4)
    return model.FourthOrderLoads(frequency, current["damping.txt"], current["unit_input.txt"],
                                  current["idle_unit.txt"], current["multiplexer.txt"], gain)


# gm curve of one unit

def curve_deck(setup):
    return "\n".join([
        "begif model, unit gm curve, outputs held at vcm",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        "",
        *BIAS,
        "",
        "eip inp vcm d 0 0.5",
        "ein inn vcm d 0 -0.5",
        "vd d 0 dc 0",
        "eop outp 0 vcm 0 1",
        "eon outn 0 vcm 0 1",
        "xdut inp inn outp outn vcmfb vbn vbnc vbpc vdd 0 ota",
        "xcm outp outn vcm vcmfb vbn vdd 0 cmfb",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vd {-CURVE_SPAN:g} {CURVE_SPAN:g} {CURVE_STEP:g}",
        "let current = (i(eop) - i(eon)) / 2",
        "wrdata curve.txt current",
        ".endc",
        ".end",
        "",
    ])


def fit_curve(voltage, current, span=FIT_SPAN):
    """g1 and g3 of an odd polynomial fitted to the curve within +-span,
    after its offset is taken out."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size != current.size or voltage.size < 2 * len(FIT_ORDERS) + 1:
        raise ValueError(f"gm curve has {voltage.size} voltages and {current.size} currents")
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 2 * len(FIT_ORDERS) + 1 or voltage.min() > -span \
            or voltage.max() < span:
        raise ValueError(f"gm curve does not cover +-{span:g} V")
    v = voltage[inside]
    i = current[inside] - np.interp(0.0, voltage, current)
    basis = np.stack([v ** order for order in FIT_ORDERS], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, i, rcond=None)
    g1, g3 = coefficients[0], coefficients[1]
    if not g1 > 0:
        raise ValueError(f"gm curve has slope {g1:.4g} S at the origin, expected positive")
    return GmCurve(float(g1), float(g3), span)


# reading the runs

def node_voltage(path, deck, expected):
    table = read_wrdata(path)
    grid(str(path), vector(table, "frequency", path), expected)
    positive, negative = deck.node
    voltage = vector(table, f"v({positive})", path) - vector(table, f"v({negative})", path)
    if not np.all(np.abs(voltage) > 0):
        raise ValueError(f"{path}: node {deck.label} has no differential response")
    return voltage


@dataclass(frozen=True)
class NodeRun:
    admittance: np.ndarray
    steps: np.ndarray
    from_other: np.ndarray
    from_input: np.ndarray


def read_node(folder, deck):
    """Node admittance from the unit current run, each coupling as the node
    admittance times the node voltage per volt of drive."""
    frequency = sweep_frequencies()
    voltage = {output: node_voltage(folder / output, deck, frequency)
               for output, _, _ in node_runs(deck)}
    admittance = 1 / voltage["admittance_0.txt"]
    steps = np.array([1 / voltage[f"admittance_{1 << bit}.txt"] - admittance
                      for bit in range(BITS)]) if deck is NODE_A else None
    from_input = admittance * voltage["from_input.txt"] if deck is NODE_A else None
    return NodeRun(admittance, steps, admittance * voltage["from_other.txt"], from_input)


def read_noise(path, expected):
    table = read_wrdata(path)
    grid(str(path), vector(table, "frequency", path), expected)
    density = vector(table, "onoise_spectrum", path)
    if np.iscomplexobj(density) or not np.all(density > 0):
        raise ValueError(f"{path}: noise density is not real and positive")
    return density


def read_curve(path):
    table = read_wrdata(path)
    return fit_curve(vector(table, "v-sweep", path), vector(table, "current", path))


@dataclass(frozen=True)
class Blocks:
    """Everything the model takes from simulation at one corner."""
    biquad: model.Biquad
    noise_frequency: np.ndarray
    noise_a: np.ndarray
    noise_b: np.ndarray
    curve: GmCurve
    transistors: measure.Passband
    loads: model.FourthOrderLoads


def _run(setup, name, deck, outputs):
    run(deck, setup.folder / name, outputs)
    return setup.folder / name


def _passband_and_close(bench, code, label):
    # an idle session keeps its ngspice slot while the block runs wait for one
    try:
        return bench.passband(code, label)
    finally:
        bench.close()


def _biquad(a, b):
    # node b carries the same bank as node a, whose steps are measured
    frequency = sweep_frequencies()
    return model.Biquad(model.Node(frequency, a.admittance, a.steps),
                        model.Node(frequency, b.admittance, a.steps),
                        a.from_input, a.from_other, b.from_other)


def simulate(setup, code=NOMINAL_CODE):
    """Block runs of one corner, the mode's elements at their fourth-order
    levels, two ngspice processes at a time, and the whole filter on
    transistors at the same code for comparison."""
    bench = TransistorBench(setup)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        whole = pool.submit(bench.passband, code, f"code{code}")
        jobs = {
            "node_a": pool.submit(_run, setup, "node_a", node_deck(setup, NODE_A),
                                  [output for output, _, _ in node_runs(NODE_A)]),
            "node_b": pool.submit(_run, setup, "node_b", node_deck(setup, NODE_B),
                                  [output for output, _, _ in node_runs(NODE_B)]),
            "noise_a": pool.submit(_run, setup, "noise_a", noise_deck(setup, NODE_A),
                                   ["noise.txt"]),
            "noise_b": pool.submit(_run, setup, "noise_b", noise_deck(setup, NODE_B),
                                   ["noise.txt"]),
            "curve": pool.submit(_run, setup, "curve", curve_deck(setup), ["curve.txt"]),
            "mode": pool.submit(_run, setup, "mode", mode_deck(setup, 4), mode_outputs(4)),
        }
        folders = {name: job.result() for name, job in jobs.items()}
        transistors = whole.result()

    biquad = _biquad(read_node(folders["node_a"], NODE_A), read_node(folders["node_b"], NODE_B))

    # noise current of each node, from its noise voltage and its admittance at that code
    noise = noise_frequencies()
    on_noise = model.Filter(biquad).at(noise)
    currents = [np.abs(node.at(NOMINAL_CODE)) * read_noise(folders[name] / "noise.txt", noise)
                for name, node in (("noise_a", on_noise.node_a), ("noise_b", on_noise.node_b))]
    return Blocks(biquad, noise, *currents, read_curve(folders["curve"] / "curve.txt"),
                  transistors, read_fourth(folders["mode"]))


@dataclass(frozen=True)
class SixthOrderBlocks:
    biquad: model.Biquad
    loads: model.ModeLoads
    transistors: measure.Passband


def simulate_sixth(setup, code=NOMINAL_CODE):
    """The node runs of the fourth-order model, the runs of the mode's
    elements, and the whole filter in sixth order on transistors."""
    with SixthOrderBench(setup) as bench, ThreadPoolExecutor(max_workers=WORKERS) as pool:
        whole = pool.submit(_passband_and_close, bench, code, f"sixth_code{code}")
        jobs = {
            "node_a": pool.submit(_run, setup, "node_a", node_deck(setup, NODE_A),
                                  [output for output, _, _ in node_runs(NODE_A)]),
            "node_b": pool.submit(_run, setup, "node_b", node_deck(setup, NODE_B),
                                  [output for output, _, _ in node_runs(NODE_B)]),
            "mode": pool.submit(_run, setup, "mode", mode_deck(setup), mode_outputs()),
        }
        folders = {name: job.result() for name, job in jobs.items()}
        transistors = whole.result()

    biquad = _biquad(read_node(folders["node_a"], NODE_A), read_node(folders["node_b"], NODE_B))
    return SixthOrderBlocks(biquad, read_mode(folders["mode"]), transistors)
