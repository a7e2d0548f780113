import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from begif import measure
from begif.ngspice import SimulationError, read_wrdata, vector


def response(path):
    table = read_wrdata(path)
    frequency = vector(table, "frequency", path)
    gain = np.abs(vector(table, "v(outp)", path) - vector(table, "v(outn)", path))
    return frequency, gain


def ac(folder, title):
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
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "ac_response.png")
    plt.close(figure)

    return [("f0_mhz", band.centre / 1e6), ("bw_mhz", band.bandwidth / 1e6),
            ("gain_db", 20 * np.log10(band.peak_gain))]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["ac"]:
        print("usage: python3 -m begif.plot ac", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("begif.plot: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "")
    title = f"whole filter at code 23, schematic, corner {corner}"
    try:
        lines = ac(Path(folder), title)
    except (ValueError, OSError, SimulationError) as error:
        print(f"begif.plot: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
