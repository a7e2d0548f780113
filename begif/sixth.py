import math
import sys

import numpy as np

from begif import measure
from begif.trim import AcSearchBench, command, searched, tone_gain_db

ATTENUATION_HZ = 12.7e6


class SixthOrderBench(AcSearchBench):
    """Whole filter with ORDER6 high, searched by AC amplitudes on the same threshold."""
    name = "begif sixth order"
    order6 = 1


def attenuation_db(frequency, magnitude, band):
    if not frequency[0] <= ATTENUATION_HZ <= frequency[-1]:
        raise ValueError(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz misses "
                         f"{ATTENUATION_HZ:.6g} Hz")
    rejected = np.interp(ATTENUATION_HZ, frequency, magnitude)
    return 20 * math.log10(band.peak_gain / rejected)


def trim(bench):
    result = searched(bench)

    frequency, magnitude = bench.response(result.code, "trimmed")
    intermod = bench.intermod(result.code, "trimmed")

    band = measure.edges(frequency, magnitude)
    return [
        ("code", result.code),
        ("f0_mhz", band.centre / 1e6),
        ("bw_mhz", band.bandwidth / 1e6),
        ("attenuation_db", attenuation_db(frequency, magnitude, band)),
        ("im3_dbc", intermod.dbc),
        ("gain_db", tone_gain_db(intermod)),
    ]


def main():
    return command("begif.sixth", SixthOrderBench, trim)


if __name__ == "__main__":
    sys.exit(main())
