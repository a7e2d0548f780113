import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from begif import measure
from begif.dies import CENTRE_TOLERANCE
from begif.ngspice import read_wrdata, vector
from begif.post import SWEEP_CODES, response
from begif.search import CENTRE_HZ


# datasheet plots, from the folders of a sign-off run or of single signoff sim runs

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def _figure():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def trimmed_response(run, path):
    figure, axes = _figure()
    for corner in CORNERS:
        frequency, gain = response(run / "trim" / corner / "ac_trimmed" / "out.txt")
        axes.plot(frequency / 1e6, 20 * np.log10(gain), color=COLOURS[corner], label=corner)
    axes.set_xlim(8, 14)
    axes.set_ylim(-40, 6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=8)
    _save(figure, path)


def centre_against_code(run, sweep, path, sweep_codes):
    figure, axes = _figure()
    for corner in CORNERS:
        codes = run / "model" / corner / "model_codes.txt"
        model = read_wrdata(codes)
        axes.plot(vector(model, "code", codes), vector(model, "f0_mhz", codes), color=COLOURS[corner], label=f"{corner} model")
        folder = sweep / "codes" / corner
        f0 = [measure.edges(*response(folder / f"codes_{code}.txt")).centre / 1e6
              for code in sweep_codes]
        axes.plot(sweep_codes, f0, "o", color=COLOURS[corner], markersize=4,
                  label=f"{corner} transistors")
    axes.axhspan(*(CENTRE_HZ / 1e6 * (1 + sign * CENTRE_TOLERANCE) for sign in (-1, 1)),
                 color="grey", alpha=0.25)
    axes.set_xlabel("trim code")
    axes.set_ylabel("centre frequency (MHz)")
    axes.legend(fontsize=7, ncol=2)
    _save(figure, path)


def trim_error(run, path):
    figure, axes = _figure()
    bins = np.linspace(-3, 3, 61)
    for corner in CORNERS:
        table = run / "model" / corner / "model_dies.txt"
        error = 100 * (vector(read_wrdata(table), "after_mhz", table) * 1e6 / CENTRE_HZ - 1)
        axes.hist(error, bins=bins, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, {error.size} dies")
    for edge in (-100 * CENTRE_TOLERANCE, 100 * CENTRE_TOLERANCE):
        axes.axvline(edge, color="grey", linewidth=0.8)
    axes.set_xlabel("centre frequency error after trim (%)")
    axes.set_ylabel("dies")
    axes.legend(fontsize=8)
    _save(figure, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m begif.plot SIGNOFF_RUN CODES_RUN DOC_FOLDER", file=sys.stderr)
        return 2
    run, sweep, doc = (Path(arg) for arg in argv)
    try:
        trimmed_response(run, doc / "trimmed_response.png")
        centre_against_code(run, sweep, doc / "centre_code.png", SWEEP_CODES)
        trim_error(run, doc / "trim_error.png")
    except (ValueError, OSError) as error:
        print(f"begif.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
