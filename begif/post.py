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
SWEEP_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
PSRR_HZ = 10.7e6
PSRR_SIGNAL = (8e6, 14e6)
PSRR_RIPPLE = (10.6e6, 10.8e6)
PSRR_LINEAR_STEP = 50e3
PSRR_PER_DECADE = 200
SOURCE_TOLERANCE = 1e-6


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


def codes(folder):
    return [(f"f0_code{code}_mhz", centre(folder / f"codes_{code}.txt") / 1e6)
            for code in SWEEP_CODES]


def _sweep(path, frequency, span):
    start, stop = span
    if frequency[0] > start or frequency[-1] < stop:
        raise ValueError(f"{path.name}: sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
                         f"does not cover {start:.6g} to {stop:.6g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path.name}: frequency is not strictly increasing")
    linear = np.max(np.diff(frequency)) <= PSRR_LINEAR_STEP * (1 + 1e-6)
    logarithmic = np.max(np.diff(np.log10(frequency))) <= (1 + 1e-6) / PSRR_PER_DECADE
    if not (linear or logarithmic):
        raise ValueError(f"{path.name}: sweep is coarser than {PSRR_LINEAR_STEP:.6g} Hz "
                         f"or {PSRR_PER_DECADE} points a decade")


def _source(path, name, value, expected):
    error = np.max(np.abs(value - expected))
    if not error <= SOURCE_TOLERANCE:
        raise ValueError(f"{path.name}: {name} is off its intended ac value by {error:.3g} V")


def psrr(folder):
    names = ["frequency", "v(outp)", "v(outn)", "v(bb)", "v(sp)", "v(sn)", "v(vcm)"]

    # differential signal run
    path = folder / "psrr_signal.txt"
    frequency, outp, outn, supply, inp, inn, _, op_outp, op_outn = _load(
        path, names + ["op_outp", "op_outn"])
    _sweep(path, frequency, PSRR_SIGNAL)
    _source(path, "supply ripple v(bb)", supply, 0)
    _source(path, "input v(sp) - v(sn)", inp - inn, 1)
    passband = measure.edges(frequency, np.abs(outp - outn))

    # operating point, repeated on every row
    for name, column in (("op_outp", op_outp), ("op_outn", op_outn)):
        if np.iscomplexobj(column) or np.ptp(column) != 0:
            raise ValueError(f"{path.name}: {name} is not one real value on every row")
    offset = abs(op_outp[0] - op_outn[0])

    # supply ripple run
    path = folder / "psrr_ripple.txt"
    ripple_frequency, outp, outn, supply, inp, inn, vcm = _load(path, names)
    _sweep(path, ripple_frequency, PSRR_RIPPLE)
    _source(path, "supply ripple v(bb)", supply, 1)
    _source(path, "input v(sp) - v(vcm)", inp - vcm, 0)
    _source(path, "input v(sn) - v(vcm)", inn - vcm, 0)
    ripple = outp - outn
    ripple = abs(complex(np.interp(PSRR_HZ, ripple_frequency, ripple.real),
                         np.interp(PSRR_HZ, ripple_frequency, ripple.imag)))
    if not ripple > 0:
        raise ValueError(f"{path.name}: differential ripple at {PSRR_HZ:.6g} Hz is zero")

    return [
        ("psrr_db", 20 * math.log10(passband.peak_gain / ripple)),
        ("offset_mv", 1e3 * offset),
        ("f0_mhz", passband.centre / 1e6),
    ]


def response(path):
    table = read_wrdata(path)
    frequency = vector(table, "frequency", path)
    gain = np.abs(vector(table, "v(outp)", path) - vector(table, "v(outn)", path))
    return frequency, gain


def ac(folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, gain = response(folder / "ac.txt")
    band = measure.edges(frequency, gain)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(frequency / 1e6, 20 * np.log10(gain), color="tab:blue")
    axes.axvline(band.f_low / 1e6, color="grey", linewidth=0.6)
    axes.axvline(band.f_high / 1e6, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-60, 6)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"whole filter at code 23, corner {os.environ.get('SIGNOFF_CORNER', '')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "ac_response.png")
    plt.close(figure)

    return [("f0_mhz", band.centre / 1e6), ("bw_mhz", band.bandwidth / 1e6),
            ("gain_db", 20 * np.log10(band.peak_gain))]


def modes(folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    lines = []
    for order, colour in ((4, "tab:blue"), (6, "tab:red")):
        frequency, gain = response(folder / f"ac{order}.txt")
        band = measure.edges(frequency, gain)
        axes.plot(frequency / 1e6, 20 * np.log10(gain), color=colour, label=f"order {order}")
        suffix = "" if order == 6 else "_order4"
        lines += [(f"f0{suffix}_mhz", band.centre / 1e6), (f"bw{suffix}_mhz", band.bandwidth / 1e6),
                  (f"gain{suffix}_db", 20 * np.log10(band.peak_gain))]

    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-60, 6)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"whole filter in both modes at code 23, corner "
                   f"{os.environ.get('SIGNOFF_CORNER', '')}", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "modes_response.png")
    plt.close(figure)
    return lines


KINDS = {"tone": tone, "range": range_, "codes": codes, "psrr": psrr, "ac": ac, "modes": modes}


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
