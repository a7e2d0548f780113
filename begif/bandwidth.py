import math
import sys

from begif.search import search
from begif.trim import AcSearchBench, command


def bandwidth(bench):
    result = search(bench.compare)
    for trial in result.trials:
        decision = "keep" if trial.keep else "clear"
        print(f"trial {trial.code}: h10.2 {trial.low:.6g} h11.2 {trial.high:.6g} {decision}")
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
