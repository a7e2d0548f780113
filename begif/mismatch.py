import csv
import statistics
import sys
from pathlib import Path

ROW = "supply_rejection"
LIMIT_DB = 30.0


def samples(path):
    figures = {}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            if record.get("row") != ROW:
                continue
            where = record["where"]
            if not where.startswith("tt sample "):
                raise ValueError(f"{path}: {ROW} at '{where}' is not a tt sample")
            figures[int(where.split()[-1])] = float(record["value"])
    if not figures:
        raise ValueError(f"{path}: no {ROW} values")
    return figures


def summary(figures):
    values = list(figures.values())
    worst = min(figures, key=figures.get)
    return {
        "samples": len(values),
        "worst_db": figures[worst],
        "worst_sample": worst,
        "median_db": statistics.median(values),
        "under_limit": sum(value < LIMIT_DB for value in values),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m begif.mismatch VALUES_CSV", file=sys.stderr)
        return 2
    try:
        figures = samples(Path(argv[0]))
    except (OSError, ValueError, KeyError) as error:
        print(f"begif.mismatch: {error}", file=sys.stderr)
        return 1
    for sample in sorted(figures):
        print(f"sample {sample}: {figures[sample]:.2f} dB")
    result = summary(figures)
    print(f"{result['samples']} samples, worst {result['worst_db']:.2f} dB (sample "
          f"{result['worst_sample']}), median {result['median_db']:.2f} dB, "
          f"{result['under_limit']} under {LIMIT_DB:g} dB")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
