import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from begif import measure
from begif.ngspice import SimulationError, run, vector
from begif.trim import Setup, TransistorBench

INTEGRATOR = "cells/integrator.spice"
BIQUAD = "cells/biquad.spice"
FILTER = "cells/begif_filter.spice"
CMFB = "cells/cmfb.spice"

CMFB_OUTPUT = "vcmfb"
DRIVE = "cmfb_drive"
INJECT = "cmfb_inject"
BREAK_ELEMENTS = ("lbreak", "cbreak", "vbreak")
BROKEN_INTEGRATOR = "integrator_break"
BROKEN_BIQUAD = "biquad_break"

# bq1 and bq2 of the filter, node a (xia) and node b (xib) of each
LOOPS = (
    ("bq1 node A", "xbq1", "xia"),
    ("bq1 node B", "xbq1", "xib"),
    ("bq2 node A", "xbq2", "xia"),
    ("bq2 node B", "xbq2", "xib"),
)
CODES = (0, 63)
SWEEP = "ac dec 40 1k 1g"
OUTPUT = "loop.txt"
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

def break_integrator(integrator, cmfb):
    if CMFB_OUTPUT not in cmfb.ports:
        raise ValueError(f"subckt {cmfb.name} has no port {CMFB_OUTPUT}")
    position = cmfb.ports.index(CMFB_OUTPUT)

    amplifiers = [instance for instance in instances(integrator) if instance.model.lower() == cmfb.name]
    if len(amplifiers) != 1:
        raise ValueError(f"subckt {integrator.name} has {len(amplifiers)} {cmfb.name} instances, "
                         "expected one")
    amplifier = amplifiers[0]
    if len(amplifier.nodes) != len(cmfb.ports):
        raise ValueError(f"instance {amplifier.name} has {len(amplifier.nodes)} nodes, "
                         f"{cmfb.name} has {len(cmfb.ports)} ports")
    net = amplifier.nodes[position].lower()
    if net not in integrator.ports:
        raise ValueError(f"cmfb output net {net} is not a port of {integrator.name}")

    units = [instance for instance in instances(integrator)
             if instance.name != amplifier.name and net in (node.lower() for node in instance.nodes)]
    if not units:
        raise ValueError(f"no instance of {integrator.name} is driven by net {net}")
    taken = {DRIVE, INJECT, *BREAK_ELEMENTS} & names(integrator)
    if taken:
        raise ValueError(f"subckt {integrator.name} already has {', '.join(sorted(taken))}")

    nodes = list(amplifier.nodes)
    nodes[position] = DRIVE
    rewired = replace(amplifier, nodes=tuple(nodes)).line()
    body = [rewired if line.lower().startswith("x") and Instance.parse(line).name == amplifier.name
            else line for line in integrator.body]

    # the inductor keeps the dc loop closed, the capacitor lets the test source in
    inductor, capacitor, source = BREAK_ELEMENTS
    body += [
        f"{inductor} {DRIVE} {net} 1t",
        f"{capacitor} {net} {INJECT} 1t",
        f"{source} {INJECT} 0 dc 0 ac 1",
    ]
    return replace(integrator, name=BROKEN_INTEGRATOR, body=tuple(body)), net


def parent_net(parent, instance_name, child, net):
    instance = find_instance(parent, instance_name)
    if len(instance.nodes) != len(child.ports):
        raise ValueError(f"instance {instance_name} has {len(instance.nodes)} nodes, "
                         f"{child.name} has {len(child.ports)} ports")
    outer = instance.nodes[child.ports.index(net)].lower()
    if outer in parent.ports:
        raise ValueError(f"net {net} of {instance_name} reaches port {outer} of {parent.name}")
    return outer


@dataclass(frozen=True)
class Loop:
    label: str
    subckts: str
    drive: str
    units: str


def broken_loop(root, label, biquad_instance, integrator_instance):
    texts = {path: _read(root / path) for path in (INTEGRATOR, BIQUAD, FILTER, CMFB)}
    integrator = read_subckt(texts[INTEGRATOR], "integrator", INTEGRATOR)
    biquad = read_subckt(texts[BIQUAD], "biquad", BIQUAD)
    top = read_subckt(texts[FILTER], "begif_filter", FILTER)
    cmfb = read_subckt(texts[CMFB], "cmfb", CMFB)

    for parent, name, child in ((biquad, integrator_instance, integrator),
                                (top, biquad_instance, biquad)):
        model = find_instance(parent, name).model.lower()
        if model != child.name:
            raise ValueError(f"instance {name} of {parent.name} is a {model}, not a {child.name}")

    broken, net = break_integrator(integrator, cmfb)
    biquad_copy = swap_model(biquad, integrator_instance, BROKEN_INTEGRATOR, BROKEN_BIQUAD)
    top_copy = swap_model(top, biquad_instance, BROKEN_BIQUAD, top.name)
    units = parent_net(biquad, integrator_instance, integrator, net)

    path = f"xdut.{biquad_instance}"
    return Loop(label, "\n\n".join(subckt.text() for subckt in (broken, biquad_copy, top_copy)),
                f"{path}.{integrator_instance}.{DRIVE}", f"{path}.{units}")


def _read(path):
    if not path.is_file():
        raise ValueError(f"missing {path}")
    return path.read_text()


# decks

class LoopBench(TransistorBench):
    name = "begif cmfb loop"

    # the broken copy of begif_filter stands in for the product's
    parents = (INTEGRATOR, BIQUAD)


def deck(setup, loop, code):
    return "\n".join([
        *LoopBench(setup).netlist(loop.label, code, "vsp sp vcm dc 0\nvsn sn vcm dc 0"),
        f"* copies with the loop of {loop.label} broken",
        loop.subckts,
        "",
        ".control",
        "set num_threads=1",
        f"save v({loop.drive}) v({loop.units})",
        SWEEP,
        f"let lg = -v({loop.drive}) / v({loop.units})",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {OUTPUT} lg",
        ".endc",
        ".end",
        "",
    ])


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


def measure_loop(setup, loop, code):
    name = f"{loop.label.replace(' ', '_').lower()}_code{code}"
    table = run(deck(setup, loop, code), setup.folder / name, [OUTPUT])[OUTPUT]
    path = setup.folder / name / OUTPUT
    frequency = vector(table, "frequency", path)
    loop_gain = vector(table, "lg", path)
    try:
        degrees = measure.phase_margin(frequency, loop_gain)
        unity = unity_frequency(frequency, loop_gain)
    except ValueError as error:
        raise ValueError(f"{loop.label} at code {code}: {error}") from None
    return Margin(loop.label, code, degrees, frequency[0], 20 * math.log10(abs(loop_gain[0])),
                  unity)


def margins(setup):
    loops = [broken_loop(setup.root, *entry) for entry in LOOPS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(measure_loop, setup, loop, code) for loop in loops for code in CODES]
        return [job.result() for job in jobs]


def main():
    try:
        results = margins(Setup.from_environment())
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
