import argparse
import csv
import math
import os
import sys

# cal.ifirst_err_pct under its row names in signoff/coulna.toml and benches/crossings.toml
ROWS = ("first_stage_current", "first_stage_current_fast_hot")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    pass


def read_run(folder):
    """Values of the first-stage rows in one signoff sim folder, by corner and sample."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RunError(f"{folder}: no spec/values.csv")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != COLUMNS:
            raise RunError(f"{path}: the header is not {','.join(COLUMNS)}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise RunError(f"{path}:{line}: {len(fields)} columns")
            row, where, text = fields[0], fields[1], fields[2]
            if row not in ROWS:
                continue
            words = where.split()
            if len(words) != 3 or words[1] != "sample" or not words[2].isdigit():
                raise RunError(f"{path}:{line}: '{where}' is not 'CORNER sample N'")
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{path}:{line}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{line}: '{text}' is not a number")
            samples = values.setdefault(words[0], {})
            if int(words[2]) in samples:
                raise RunError(f"{path}:{line}: {where} appears twice")
            samples[int(words[2])] = value
    if not values:
        raise RunError(f"{path}: no first-stage current row")
    return values


def statistics(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"n": count, "min": min(values), "max": max(values), "mean": mean, "sigma": sigma,
            "spread": abs(mean) + 3 * sigma}


def collect(folders, corners, samples):
    found = {}
    for folder in folders:
        for corner, values in read_run(folder).items():
            if corner in found:
                raise RunError(f"{folder}: corner {corner} is also in another run")
            found[corner] = values
    table = {}
    for corner in corners:
        if corner not in found:
            raise RunError(f"no run holds corner {corner}")
        missing = sorted(set(range(1, samples + 1)) - set(found[corner]))
        extra = sorted(set(found[corner]) - set(range(1, samples + 1)))
        if missing or extra:
            raise RunError(f"{corner}: samples missing {missing}, unexpected {extra}")
        table[corner] = statistics([found[corner][index] for index in range(1, samples + 1)])
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(description="first-stage current error of cal runs, by corner")
    parser.add_argument("--corners", required=True, help="corners that must be present, with commas")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples of every corner")
    parser.add_argument("runs", nargs="+", help="signoff sim --out folders")
    options = parser.parse_args(arguments)
    if options.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")
    corners = [corner for corner in options.corners.split(",") if corner]
    try:
        table = collect(options.runs, corners, options.samples)
    except RunError as error:
        print(f"first_stage: {error}", file=sys.stderr)
        return 1

    # sigma is the sample standard deviation, over n - 1
    print(f"{'corner':<14}{'n':>4}{'min':>9}{'max':>9}{'mean':>9}{'sigma':>9}{'|mean|+3sigma':>15}")
    for corner in corners:
        row = table[corner]
        print(f"{corner:<14}{row['n']:>4}{row['min']:>9.3f}{row['max']:>9.3f}{row['mean']:>9.3f}"
              f"{row['sigma']:>9.3f}{row['spread']:>15.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
