import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from begif import measure
from begif.ngspice import Session, SimulationError, vector
from begif.trim import Setup, TransistorBench, grid

BIQUAD = "cells/biquad.spice"
FILTER = "cells/begif_filter.spice"

# the integrator's cmfb output and the correction gates that the biquad joins
CMFB_OUTPUT = "vcmo"
CORRECTION = "vcmfb"
DRIVE = "cmfb_drive"
VOLTAGE_PROBE = "vprobe"
CURRENT_PROBE = "iprobe"
BROKEN_BIQUAD = "biquad_break"

# correction nets that the biquad brings out for the gates of the top level
# (second input unit and pull-ups of biquad 3); the probe still sits between
# the cmfb output and every gate on the net
CORRECTION_PORTS = ("vcmfa", "vcmfb")

# bq1 and bq2 of the filter, node a (xia) and node b (xib) of each
LOOPS = (
    ("bq1 node A", "xbq1", "xia"),
    ("bq1 node B", "xbq1", "xib"),
    ("bq2 node A", "xbq2", "xia"),
    ("bq2 node B", "xbq2", "xib"),
)
LOOPS6 = LOOPS + (
    ("bq3 node A", "xbq3", "xia"),
    ("bq3 node B", "xbq3", "xib"),
)
CODES = (0, 63)
SWEEP = "ac dec 40 1k 1g"
INJECTIONS = (("voltage", 1, 0), ("current", 0, 1))
WORKERS = 2


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    body: tuple

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.body,
                          f".ends {self.name}"])


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: tuple

    @classmethod
    def parse(cls, line):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            raise ValueError(f"'{line}' is not a subcircuit instance")
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise ValueError(f"instance '{line}' has no nodes")
        parameters = tuple(token for token in tokens[1:] if "=" in token)
        return cls(tokens[0].lower(), tuple(positional[:-1]), positional[-1], parameters)

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.parameters])


# netlist text

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line '{line}' has nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text, name, where="netlist"):
    found = []
    current = None
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: nested .subckt in {current[0]}")
            tokens = line.split()
            if len(tokens) < 2:
                raise ValueError(f"{where}: .subckt line without a name")
            current = (tokens[1].lower(), tuple(token.lower() for token in tokens[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends without .subckt")
            if current[0] == name:
                found.append(Subckt(current[0], current[1], tuple(current[2])))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ValueError(f"{where}: subckt {current[0]} has no .ends")
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} definitions of subckt {name}, expected one")
    return found[0]


def instances(subckt):
    return [Instance.parse(line) for line in subckt.body if line.lower().startswith("x")]


def find_instance(subckt, name):
    found = [instance for instance in instances(subckt) if instance.name == name]
    if len(found) != 1:
        raise ValueError(f"subckt {subckt.name} has {len(found)} instances named {name}")
    return found[0]


def names(subckt):
    found = set(subckt.ports)
    for line in subckt.body:
        found.update(token.lower() for token in line.split() if "=" not in token)
    return found


def swap_model(subckt, instance_name, model, new_name):
    body = []
    swapped = 0
    for line in subckt.body:
        if line.lower().startswith("x") and Instance.parse(line).name == instance_name:
            line = replace(Instance.parse(line), model=model).line()
            swapped += 1
        body.append(line)
    if swapped != 1:
        raise ValueError(f"subckt {subckt.name} has {swapped} instances named {instance_name}")
    return replace(subckt, name=new_name, body=tuple(body))


# broken loop

def break_biquad(biquad, instance_name, integrator, suffix=""):
    """Copy of the biquad with the cmfb loop of one integrator opened between
    its cmfb output and the correction gates, for voltage and current injection.
    The suffix names the drive net and the probes, so that several loops of
    one biquad can be opened in turn."""
    drive, voltage, current = (f"{name}{suffix}" for name in (DRIVE, VOLTAGE_PROBE, CURRENT_PROBE))
    for port in (CMFB_OUTPUT, CORRECTION):
        if port not in integrator.ports:
            raise ValueError(f"subckt {integrator.name} has no port {port}")
    instance = find_instance(biquad, instance_name)
    if instance.model.lower() != integrator.name:
        raise ValueError(f"instance {instance_name} of {biquad.name} is a {instance.model}, "
                         f"not a {integrator.name}")
    if len(instance.nodes) != len(integrator.ports):
        raise ValueError(f"instance {instance_name} has {len(instance.nodes)} nodes, "
                         f"{integrator.name} has {len(integrator.ports)} ports")
    output = instance.nodes[integrator.ports.index(CMFB_OUTPUT)].lower()
    gates = instance.nodes[integrator.ports.index(CORRECTION)].lower()
    if output != gates:
        raise ValueError(f"instance {instance_name} has its cmfb output on {output} and its "
                         f"correction gates on {gates}, expected one net")
    if gates in biquad.ports and gates not in CORRECTION_PORTS:
        raise ValueError(f"net {gates} of {instance_name} is a port of {biquad.name}")
    taken = {drive, voltage, current} & names(biquad)
    if taken:
        raise ValueError(f"subckt {biquad.name} already has {', '.join(sorted(taken))}")

    nodes = list(instance.nodes)
    nodes[integrator.ports.index(CMFB_OUTPUT)] = drive
    rewired = replace(instance, nodes=tuple(nodes), model=integrator.name).line()
    body = [rewired if line.lower().startswith("x") and Instance.parse(line).name == instance.name
            else line for line in biquad.body]

    # zero at dc, so the loop keeps its operating point, and zero in ac until
    # a run sets one of them by alter
    body += [
        f"{voltage} {gates} {drive} dc 0 ac 0",
        f"{current} 0 {gates} dc 0 ac 0",
    ]
    return replace(biquad, name=BROKEN_BIQUAD, body=tuple(body)), gates


@dataclass(frozen=True)
class Loop:
    label: str
    subckts: str
    node: str
    probe: str
    source: str


def broken_loops(root, netlist, entries):
    """Loops of the filter, each given as label, biquad instance and integrator
    instance, all opened in one copy of the biquad that every listed biquad
    instance takes. A loop whose probes carry no ac is closed as drawn."""
    biquad = read_subckt(_read(root / BIQUAD), "biquad", BIQUAD)
    top = read_subckt(_read(root / FILTER), "begif_filter", FILTER)
    integrator = read_subckt(_read(netlist), "integrator", str(netlist))

    broken, gates = biquad, {}
    for _, _, name in entries:
        if name not in gates:
            broken, gates[name] = break_biquad(broken, name, integrator, f"_{name}")

    top_copy = top
    for biquad_instance in dict.fromkeys(entry[1] for entry in entries):
        model = find_instance(top, biquad_instance).model.lower()
        if model != biquad.name:
            raise ValueError(f"instance {biquad_instance} of {top.name} is a {model}, "
                             f"not a {biquad.name}")
        top_copy = swap_model(top_copy, biquad_instance, BROKEN_BIQUAD, top.name)
    subckts = "\n\n".join(subckt.text() for subckt in (broken, top_copy))

    loops = []
    for label, biquad_instance, name in entries:
        path = f"xdut.{biquad_instance}"

        # a correction net brought out as a port is named by the top level
        node = f"{path}.{gates[name]}"
        if gates[name] in biquad.ports:
            ports = find_instance(top, biquad_instance).nodes
            node = f"xdut.{ports[biquad.ports.index(gates[name])]}"
        loops.append(Loop(label, subckts, node, f"v.{path}.{VOLTAGE_PROBE}_{name}",
                          f"i.{path}.{CURRENT_PROBE}_{name}"))
    return loops


def broken_loop(root, netlist, label, biquad_instance, integrator_instance):
    return broken_loops(root, netlist, [(label, biquad_instance, integrator_instance)])[0]


def _read(path):
    if not path.is_file():
        raise ValueError(f"missing {path}")
    return path.read_text()


def return_ratio(voltage_run, current_run):
    """Loop gain from a voltage and a current injection at the same break.

    Each run gives the voltage at the gate side of the probe and the current
    through the probe towards the cmfb output. The combination holds for a
    loop that is not unilateral, and keeps the loading of both sides."""
    v1, i1 = (np.asarray(value, dtype=complex) for value in voltage_run)
    v2, i2 = (np.asarray(value, dtype=complex) for value in current_run)
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


# decks

class LoopBench(TransistorBench):
    name = "begif cmfb loop"

    # the broken copy of begif_filter stands in for the product's
    parents = (BIQUAD,)


class SixthOrderLoopBench(LoopBench):
    name = "begif sixth order cmfb loop"
    order6 = 1


def circuit(setup, loops, code, bench_class=LoopBench):
    if len({loop.subckts for loop in loops}) != 1:
        raise ValueError("loops of one circuit must share their broken copies")
    return "\n".join([
        *bench_class(setup).netlist(f"{len(loops)} loops", code,
                                    "vsp sp vcm dc 0\nvsn sn vcm dc 0"),
        "* copies with every loop broken",
        loops[0].subckts,
        ".end",
        "",
    ])


def injection(loops, driven, voltage, current):
    """alter lines that drive one loop's probes and silence every other's."""
    commands = []
    for loop in loops:
        on = loop is driven
        commands += [f"alter @{loop.probe}[acmag] = {voltage if on else 0}",
                     f"alter @{loop.source}[acmag] = {current if on else 0}"]
    return commands


@dataclass(frozen=True)
class Margin:
    label: str
    code: int
    degrees: float
    low_hz: float
    low_gain_db: float
    unity_hz: float


def unity_frequency(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    rises = np.nonzero((magnitude[:-1] < 1) & (magnitude[1:] >= 1))[0]
    if falls.size != 1 or rises.size != 0:
        raise ValueError(f"|L| crosses 1 {falls.size + rises.size} times, expected once")
    i = falls[0]
    fraction = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
    return frequency[i] * (frequency[i + 1] / frequency[i]) ** fraction


def measure_code(setup, loops, code, bench_class=LoopBench):
    """Every loop at one code in one ngspice session: a voltage and a current
    injection at each loop's break, the probes switched by alter."""
    results = []
    with Session(circuit(setup, loops, code, bench_class),
                 setup.folder / f"code{code}") as session:
        vectors = [f"v({loop.node}) i({loop.probe})" for loop in loops]
        session.run(["set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}"])
        for loop, saved in zip(loops, vectors):
            name = loop.label.replace(" ", "_").lower()
            runs = []
            for kind, voltage, current in INJECTIONS:
                output = f"{name}_{kind}.txt"
                table = session.run([*injection(loops, loop, voltage, current), SWEEP,
                                     f"wrdata {output} {saved}"], [output])[output]
                path = session.folder / output
                runs.append((vector(table, "frequency", path),
                             vector(table, f"v({loop.node})", path),
                             vector(table, f"i({loop.probe})", path)))
            results.append(loop_margin(f"{name}_code{code}", loop, code, runs))
    return results


def loop_margin(name, loop, code, runs):
    (frequency, *voltage_run), (other, *current_run) = runs
    grid(f"{name} current run", other, frequency)
    loop_gain = return_ratio(voltage_run, current_run)
    try:
        degrees = measure.phase_margin(frequency, loop_gain)
        unity = unity_frequency(frequency, loop_gain)
    except ValueError as error:
        raise ValueError(f"{loop.label} at code {code}: {error}") from None
    return Margin(loop.label, code, degrees, frequency[0], 20 * math.log10(abs(loop_gain[0])),
                  unity)


def margins(setup, loops=LOOPS, bench_class=LoopBench):
    broken = broken_loops(setup.root, setup.netlist, loops)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(measure_code, setup, broken, code, bench_class) for code in CODES]
        by_code = [job.result() for job in jobs]

    # printed loop by loop, both codes of a loop together
    return [results[index] for index in range(len(broken)) for results in by_code]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["6"]):
        print("usage: python3 -m begif.loop [6]", file=sys.stderr)
        return 2
    sixth = bool(argv)
    try:
        results = margins(Setup.from_environment(), LOOPS6 if sixth else LOOPS,
                          SixthOrderLoopBench if sixth else LoopBench)
    except (ValueError, OSError, SimulationError) as error:
        print(f"begif.loop: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result.label}, code {result.code}: |L| {result.low_gain_db:.1f} dB "
              f"at {result.low_hz / 1e3:g} kHz, "
              f"unity at {result.unity_hz / 1e6:.3f} MHz")
    for result in results:
        print(f"pm_deg = {result.degrees:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
