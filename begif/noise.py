import math
import sys

import numpy as np

from begif.ngspice import run, vector
from begif.trim import AC_INPUT, AcSearchBench, command, grid, searched

NOISE_START = 9.7e6
NOISE_STOP = 11.7e6
NOISE_POINTS = 201
NOISE_OUTPUT = "noise.txt"
TOTAL_TOLERANCE = 0.01


def integrated_rms(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("noise spectrum needs at least two points")
    if density.shape != frequency.shape:
        raise ValueError(f"{frequency.size} frequencies but {density.size} densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum contains NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies are not strictly increasing")
    if np.any(density < 0):
        raise ValueError("noise density is negative")

    power = density * density
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


class NoiseBench(AcSearchBench):
    name = "begif noise"

    def noise_deck(self, code):
        sweep = f"lin {NOISE_POINTS} {NOISE_START / 1e6:g}meg {NOISE_STOP / 1e6:g}meg"

        # a save list empties the noise plots, so the deck saves nothing of its own
        return "\n".join([
            *self.netlist("output noise", code, AC_INPUT, klu=False),
            ".control",
            "set num_threads=1",
            f"noise v(outp,outn) vsp {sweep}",
            "setplot noise1",
            "let total = onoise_spectrum*0 + noise2.onoise_total",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {NOISE_OUTPUT} onoise_spectrum total",
            ".endc",
            ".end",
            "",
        ])

    def output_noise(self, code):
        name = "noise"
        table = run(self.noise_deck(code), self.setup.folder / name, [NOISE_OUTPUT])[NOISE_OUTPUT]
        path = self.setup.folder / name / NOISE_OUTPUT
        frequency = vector(table, "frequency", path)
        density = vector(table, "onoise_spectrum", path)
        total = vector(table, "total", path)
        grid(str(path), frequency, np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS))

        # ngspice integrates between points as a power law, which a fine linear grid matches
        rms = integrated_rms(frequency, density)
        if np.ptp(total) != 0 or not abs(total[0] / rms - 1) <= TOTAL_TOLERANCE:
            raise ValueError(f"{path}: ngspice onoise_total {total[0]:.6g} V disagrees with "
                             f"the integrated spectrum {rms:.6g} V")
        return rms


def noise(bench):
    result = searched(bench)

    passband = bench.passband(result.code, "trimmed")

    # an idle session keeps its ngspice slot, so it is closed before the
    # noise run waits for one
    bench.close()
    output = bench.output_noise(result.code)

    print(f"passband peak {passband.peak_gain:.6g} at {passband.peak_frequency / 1e6:.4f} MHz, "
          f"centre {passband.centre / 1e6:.4f} MHz, output noise {1e6 * output:.6g} uVrms")
    return [
        ("code", result.code),
        ("in_uvrms", 1e6 * output / passband.peak_gain),
    ]


class SixthOrderNoiseBench(NoiseBench):
    name = "begif sixth order noise"
    order6 = 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["6"]):
        print("usage: python3 -m begif.noise [6]", file=sys.stderr)
        return 2
    return command("begif.noise", SixthOrderNoiseBench if argv else NoiseBench, noise)


if __name__ == "__main__":
    sys.exit(main())
