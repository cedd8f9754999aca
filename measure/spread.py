import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from .wrdata import MeasureError

SAMPLE = re.compile(r"^(?P<corner>.+) sample (?P<index>[0-9]+)$")
RUN_SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>[0-9]+)$")


def read_samples(path, figure=None):
    """Mismatch samples as {(row or figure, corner): [values in sample order]}.

    The file is either a signoff values.csv (row, where, value), or, with figure, the CSV of
    figures that `python3 -m measure.points --figures` collects from each run's log (run, figure,
    value), which still holds the samples of a row that signoff left unmeasured.
    """
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    columns = {"run", "figure", "value"} if figure else {"row", "where", "value"}
    if not records or not columns <= set(records[0]):
        raise MeasureError(f"{path}: no {', '.join(sorted(columns))} columns")

    samples = {}
    for record in records:
        if figure:
            if record["figure"] != figure:
                continue
            found, name = RUN_SAMPLE.match(record["run"] or ""), figure
        else:
            found, name = SAMPLE.match(record["where"] or ""), record["row"]
        if not found:
            continue
        place = f"{name} at {found['corner']} sample {found['index']}"
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: {place} has no number ({record['value']!r})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {place} is not finite")
        key = (name, found["corner"])
        samples.setdefault(key, {})
        index = int(found["index"])
        if index in samples[key]:
            raise MeasureError(f"{path}: {place} appears twice")
        samples[key][index] = value
    if not samples:
        raise MeasureError(f"{path}: no mismatch samples")
    return {key: [values[index] for index in sorted(values)] for key, values in samples.items()}


def summary(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError(f"{values.size} samples, at least two needed for a spread")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"samples": int(values.size), "lowest": float(values.min()), "highest": float(values.max()),
            "mean": mean, "sigma": sigma, "sigma_pct": 100 * sigma / abs(mean)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spread",
                                     description="Lowest, highest, mean and sigma of each mismatch row in a signoff values.csv.")
    parser.add_argument("values", type=Path, help="values.csv of a signoff run, or the CSV of measure.points --figures")
    parser.add_argument("--figure", help="read the CSV of measure.points --figures and take this figure")
    args = parser.parse_args(argv)
    try:
        rows = [(row, corner, summary(values)) for (row, corner), values in read_samples(args.values, args.figure).items()]
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(["row", "corner", "samples", "lowest", "highest", "mean", "sigma", "sigma_pct"])
    for row, corner, found in rows:
        writer.writerow([row, corner, found["samples"]] + [f"{found[name]:.6g}" for name in
                                                           ("lowest", "highest", "mean", "sigma", "sigma_pct")])
    return 0


if __name__ == "__main__":
    sys.exit(main())
