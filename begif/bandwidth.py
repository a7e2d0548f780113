import math
import sys

from begif.trim import AcSearchBench, command, searched


def bandwidth(bench):
    result = searched(bench)
    band = bench.passband(result.code, "trimmed")
    return [
        ("code", result.code),
        ("f0_mhz", band.centre / 1e6),
        ("bw_mhz", band.bandwidth / 1e6),
        ("gain_db", 20 * math.log10(band.peak_gain)),
    ]


def main():
    return command("begif.bandwidth", AcSearchBench, bandwidth)


if __name__ == "__main__":
    sys.exit(main())
