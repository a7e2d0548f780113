import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from begif import measure
from begif.ngspice import Session, SimulationError, run, vector
from begif.search import HIGH_TONE_HZ, LOW_TONE_HZ, search, search_ahead

CELLS = ("cells/biquad.spice", "cells/begif_filter.spice")
FIXTURE = "benches/fixture.sp"
NOMINAL_CODE = 23
DEFAULT_CODE = re.compile(r"^[ \t]*\.param[ \t]+code[ \t]*=[ \t]*23[ \t]*$",
                          re.IGNORECASE | re.MULTILINE)
DEFAULT_ORDER6 = re.compile(r"^[ \t]*\.param[ \t]+order6[ \t]*=[ \t]*0[ \t]*$",
                            re.IGNORECASE | re.MULTILINE)
OUTPUT = "out.txt"

# KLU solves the whole filter's matrix faster than Sparse, but this ngspice
# refuses .noise under it, so noise decks leave it out
KLU = ".option klu"

SEARCH_PEAK = 5e-3
SEARCH_START = 3e-6
SEARCH_STOP = 8e-6

IM3_LOW_HZ = 10.6e6
IM3_HIGH_HZ = 10.8e6
IM3_PEAK = 25e-3
IM3_INPUT_PEAK = 0.05
IM3_START = 4e-6
IM3_STOP = 9e-6

AC_START = "5meg"
AC_STOP = "22meg"
AC_PER_DECADE = 200


@dataclass(frozen=True)
class Setup:
    root: Path
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, root=None):
        values = {}
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            value = os.environ.get(key)
            if not value:
                raise ValueError(f"{key} is not set")
            values[key] = Path(value).resolve()
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not values[key].is_file():
                raise ValueError(f"{key} names no file: {values[key]}")
        if not values["SIGNOFF_DIR"].is_dir():
            raise ValueError(f"SIGNOFF_DIR is not a folder: {values['SIGNOFF_DIR']}")
        return cls(Path(root or Path.cwd()).resolve(), values["SIGNOFF_HEADER"],
                   values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"])


def two_tones(low_hz, high_hz, peak):
    low, high, peak = f"{low_hz / 1e6:g}meg", f"{high_hz / 1e6:g}meg", f"{peak * 1e3:g}m"
    return "\n".join([
        f"vsp1 sp sp1 sin(0 {peak} {low})",
        f"vsp2 sp1 vcm sin(0 {peak} {high})",
        f"vsn1 sn sn1 sin(0 -{peak} {low})",
        f"vsn2 sn1 vcm sin(0 -{peak} {high})",
    ])


AC_INPUT = "vsp sp vcm dc 0 ac 0.5\nvsn sn vcm dc 0 ac 0.5 180"

# the session's inputs: the ac drive, and in series with it the two-tone
# sources of the im3 run, silent until their amplitudes are set by alter
SESSION_INPUT = "\n".join([
    "vsp sp sp0 dc 0 ac 0.5",
    f"vsp1 sp0 sp1 sin(0 0 {IM3_LOW_HZ / 1e6:g}meg)",
    f"vsp2 sp1 vcm sin(0 0 {IM3_HIGH_HZ / 1e6:g}meg)",
    "vsn sn sn0 dc 0 ac 0.5 180",
    f"vsn1 sn0 sn1 sin(0 0 {IM3_LOW_HZ / 1e6:g}meg)",
    f"vsn2 sn1 vcm sin(0 0 {IM3_HIGH_HZ / 1e6:g}meg)",
])


def tone_commands(low_hz, high_hz, peak):
    """alter lines that give the session's two-tone sources their amplitudes."""
    peak = f"{peak * 1e3:g}m"
    return [f"alter @v{side}{index}[sin] = [ 0 {sign}{peak} {frequency / 1e6:g}meg ]"
            for side, sign in (("sp", ""), ("sn", "-"))
            for index, frequency in ((1, low_hz), (2, high_hz))]


def check_code(code):
    if not (isinstance(code, int) and 0 <= code < 64):
        raise ValueError(f"code {code!r} is not a 6-bit integer")


class TransistorBench:
    name = "begif trim"
    parents = CELLS
    order6 = 0
    parallel_trials = True

    def __init__(self, setup, max_step="2n"):
        self.setup = setup
        self.max_step = max_step

        paths = [setup.root / cell for cell in self.parents] + [setup.root / FIXTURE]
        for path in paths:
            if not path.is_file():
                raise ValueError(f"missing {path}")
        self.cells = paths[:-1]
        self.fixture = paths[-1].read_text()
        found = len(DEFAULT_CODE.findall(self.fixture))
        if found != 1:
            raise ValueError(f"{FIXTURE} has {found} '.param code=23' lines, expected one")
        found = len(DEFAULT_ORDER6.findall(self.fixture))
        if found != 1:
            raise ValueError(f"{FIXTURE} has {found} '.param order6=0' lines, expected one")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False

    def close(self):
        pass

    def netlist(self, title, code, sources, klu=True):
        check_code(code)
        fixture = DEFAULT_CODE.sub(f".param code={code}", self.fixture)
        fixture = DEFAULT_ORDER6.sub(f".param order6={self.order6}", fixture)
        includes = [self.setup.header, self.setup.netlist] + self.cells
        return [
            f"{self.name}, {title} at code {code}"
            + (", sixth order" if self.order6 else ""),
            *(f'.include "{path}"' for path in includes),
            *([KLU] if klu else []),
            "",
            f"* {FIXTURE} at code {code}, order6 {self.order6}",
            fixture.rstrip(),
            "",
            "vbb bb 0 {vdd}",
            sources,
            "",
        ]

    def deck(self, title, code, sources, analysis):
        return "\n".join([
            *self.netlist(title, code, sources),
            ".control",
            "set num_threads=1",
            "save v(outp) v(outn)",
            analysis,
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {OUTPUT} v(outp) v(outn)",
            ".endc",
            ".end",
            "",
        ])

    def _differential(self, name, deck, scale):
        table = run(deck, self.setup.folder / name, [OUTPUT])[OUTPUT]
        path = self.setup.folder / name / OUTPUT
        x = vector(table, scale, path)
        return x, vector(table, "v(outp)", path) - vector(table, "v(outn)", path)

    def _transient(self, name, title, code, sources, stop):
        analysis = f"tran 1n {stop * 1e6:g}u 0 {self.max_step}"
        return self._differential(name, self.deck(title, code, sources, analysis), "time")

    def compare(self, code):
        sources = two_tones(LOW_TONE_HZ, HIGH_TONE_HZ, SEARCH_PEAK)
        time, output = self._transient(f"search_code{code}", "search trial", code,
                                       sources, SEARCH_STOP)
        low, high = measure.tone_amplitudes(time, output, [LOW_TONE_HZ, HIGH_TONE_HZ],
                                            SEARCH_START, SEARCH_STOP)
        return low, high

    def response(self, code, label):
        analysis = f"ac dec {AC_PER_DECADE} {AC_START} {AC_STOP}"
        deck = self.deck(f"ac sweep, {label}", code, AC_INPUT, analysis)
        frequency, output = self._differential(f"ac_{label}", deck, "frequency")
        return frequency, np.abs(output)

    def passband(self, code, label):
        return measure.edges(*self.response(code, label))

    def intermod(self, code, label):
        sources = two_tones(IM3_LOW_HZ, IM3_HIGH_HZ, IM3_PEAK)
        time, output = self._transient(f"im3_{label}", f"two-tone im3, {label}", code,
                                       sources, IM3_STOP)
        return measure.im3_dbc(time, output, IM3_LOW_HZ, IM3_HIGH_HZ, IM3_START, IM3_STOP)


FREQUENCY_TOLERANCE = 1e-9


def grid(name, actual, expected):
    if actual.size != expected.size or not np.allclose(actual, expected, rtol=FREQUENCY_TOLERANCE,
                                                       atol=0):
        raise ValueError(f"{name}: frequencies {actual[0]:.6g} to {actual[-1]:.6g} Hz in "
                         f"{actual.size} points, expected {expected[0]:.6g} to "
                         f"{expected[-1]:.6g} Hz in {expected.size}")


VDD_PARAMETER = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$",
                           re.IGNORECASE | re.MULTILINE)
SESSION = "ac_session"


def header_vdd(header):
    found = VDD_PARAMETER.findall(Path(header).read_text())
    if len(found) != 1:
        raise ValueError(f"{header} has {len(found)} '.param vdd=' lines, expected one")
    return float(found[0])


def code_commands(code, vdd):
    """alter lines that set the trim pins of the fixture to a code, holding
    each pin's level over the three points of its pwl source."""
    check_code(code)
    commands = []
    for bit in reversed(range(6)):
        level = f"{vdd * ((code >> bit) & 1):.6g}"
        commands.append(f"alter @vt{bit}[pwl] = [ 0 {level} 1 {level} 2 {level} ]")
    return commands


class AcSearchBench(TransistorBench):
    """The same search, with amplitudes from short AC runs in place of two-tone
    transients. Every run of the bench, the im3 transient too, shares one
    ngspice session, whose code is changed by alter, so the whole filter is
    loaded once."""

    parallel_trials = False

    def __init__(self, setup, max_step="2n"):
        super().__init__(setup, max_step)
        self.vdd = header_vdd(setup.header)
        self._session = None

    def close(self):
        if self._session is not None:
            session, self._session = self._session, None
            session.__exit__(None, None, None)

    def _ac(self, name, code, analysis):
        return self._run(name, code, [analysis], "frequency")

    def _run(self, name, code, analysis, scale):
        if self._session is None:
            circuit = "\n".join([*self.netlist("session", NOMINAL_CODE, SESSION_INPUT),
                                 ".end", ""])
            self._session = Session(circuit, self.setup.folder / SESSION).__enter__()
            self._session.run(["set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)"])
        output = f"{name}.txt"
        table = self._session.run([*code_commands(code, self.vdd), *analysis,
                                   f"wrdata {output} v(outp) v(outn)"], [output])[output]
        path = self._session.folder / output
        return (vector(table, scale, path),
                vector(table, "v(outp)", path) - vector(table, "v(outn)", path))

    def compare(self, code):
        # ngspice returns only the first point of a two-point linear sweep, so the
        # sweep takes three and the ends are used
        analysis = f"ac lin 3 {LOW_TONE_HZ / 1e6:g}meg {HIGH_TONE_HZ / 1e6:g}meg"
        frequency, output = self._ac(f"search_code{code}", code, analysis)
        grid(f"search trial at code {code}", frequency,
             np.linspace(LOW_TONE_HZ, HIGH_TONE_HZ, 3))
        return abs(output[0]), abs(output[-1])

    def response(self, code, label):
        frequency, output = self._ac(f"ac_{label}", code,
                                     f"ac dec {AC_PER_DECADE} {AC_START} {AC_STOP}")
        return frequency, np.abs(output)

    def intermod(self, code, label):
        analysis = f"tran 1n {IM3_STOP * 1e6:g}u 0 {self.max_step}"
        time, output = self._run(f"im3_{label}", code,
                                 [*tone_commands(IM3_LOW_HZ, IM3_HIGH_HZ, IM3_PEAK), analysis],
                                 "time")
        return measure.im3_dbc(time, output, IM3_LOW_HZ, IM3_HIGH_HZ, IM3_START, IM3_STOP)


def tone_gain_db(intermod):
    gains = [20 * math.log10(amplitude / IM3_INPUT_PEAK)
             for amplitude in (intermod.tone1, intermod.tone2)]
    return max(gains, key=lambda gain: (abs(gain), gain))


def searched(bench):
    if bench.parallel_trials:
        # three trials a round, each ngspice process in its own folder
        with ThreadPoolExecutor(max_workers=3) as pool:
            result = search_ahead(lambda codes: list(pool.map(bench.compare, codes)))
    else:
        result = search(bench.compare)
    for trial in result.trials:
        decision = "keep" if trial.keep else "clear"
        print(f"trial {trial.code}: 10.2 MHz {trial.low:.6g}, 11.2 MHz {trial.high:.6g}, {decision}")
    return result


def trim(bench):
    result = searched(bench)

    trimmed = bench.passband(result.code, "trimmed")
    nominal = bench.passband(NOMINAL_CODE, "nominal")
    intermod = bench.intermod(result.code, "trimmed")

    return [
        ("code", result.code),
        ("f0_untrimmed_mhz", nominal.centre / 1e6),
        ("f0_mhz", trimmed.centre / 1e6),
        ("bw_mhz", trimmed.bandwidth / 1e6),
        ("im3_dbc", intermod.dbc),
        ("gain_db", tone_gain_db(intermod)),
    ]


def command(program, bench_class, measure_bench):
    try:
        setup = Setup.from_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        print(f"corner {corner}, vdd {os.environ.get('SIGNOFF_VDD', '?')} V, "
              f"temp {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
        with bench_class(setup) as bench:
            lines = measure_bench(bench)
    except (ValueError, OSError, SimulationError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["twotone"]):
        print("usage: python3 -m begif.trim [twotone]", file=sys.stderr)
        return 2
    return command("begif.trim", TransistorBench if argv else AcSearchBench, trim)


if __name__ == "__main__":
    sys.exit(main())
