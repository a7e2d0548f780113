import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from begif import measure
from begif.ngspice import read_wrdata, vector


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
