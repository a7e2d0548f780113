import math
import os
import sys
from pathlib import Path

import numpy as np

from begif import measure
from begif.ngspice import SimulationError, read_wrdata, vector

TONE_HZ = 10.7e6
TONE_INPUT_PEAK = 0.05
TONE_START = 6e-6
TONE_STOP = 16e-6
RANGE_CODES = (0, 23, 63)


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def _load(path, names):
    table = read_wrdata(path)
    return [vector(table, name, path) for name in names]


def tone(folder):
    time, outp, outn = _load(folder / "tone.txt", ["time", "v(outp)", "v(outn)"])

    periods = math.floor(TONE_HZ * (TONE_STOP - TONE_START))
    start = TONE_STOP - periods / TONE_HZ
    amplitude, = measure.tone_amplitudes(time, outp - outn, [TONE_HZ], start, TONE_STOP)
    return [("gain_db", 20 * math.log10(amplitude / TONE_INPUT_PEAK))]


def centre(path):
    frequency, outp, outn = _load(path, ["frequency", "v(outp)", "v(outn)"])
    return measure.edges(frequency, np.abs(outp - outn)).centre


def range_(folder):
    f0 = {code: centre(folder / f"range_{code}.txt") for code in RANGE_CODES}
    lines = [(f"f0_code{code}_mhz", f0[code] / 1e6) for code in RANGE_CODES]
    lines.append(("up_pct", 100 * (f0[0] / f0[23] - 1)))
    lines.append(("down_pct", 100 * (1 - f0[63] / f0[23])))
    return lines


def cmfb(folder):
    paths = sorted(folder.glob("cmfb_*.txt"))
    if not paths:
        raise ValueError(f"no cmfb_*.txt files in {folder}")
    lines = []
    for path in paths:
        frequency, loop_gain = _load(path, ["frequency", "lg"])
        try:
            margin = measure.phase_margin(frequency, loop_gain)
        except ValueError as error:
            raise ValueError(f"{path.name}: {error}") from None
        lines.append(("pm_deg", margin))
    return lines


KINDS = {"tone": tone, "range": range_, "cmfb": cmfb}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m begif.post {{{'|'.join(KINDS)}}}", file=sys.stderr)
        return 2
    try:
        lines = KINDS[argv[0]](_folder())
    except (ValueError, OSError, SimulationError) as error:
        print(f"begif.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
