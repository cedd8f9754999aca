import argparse
import csv
import re
import sys
from pathlib import Path

from .wrdata import MeasureError

# '# vctl 1.350 V  f 2.41 MHz  duty 50.3 %  idd 61.2 uA' -> vctl, f_mhz, duty_pct, idd_ua
PAIR = re.compile(r"([a-z_]+) (-?[0-9.]+(?:[eE][+-]?[0-9]+)?) ?([A-Za-z%]*)")
UNITS = {"V": "", "MHz": "_mhz", "%": "_pct", "uA": "_ua", "us": "_us"}


def point_line(line):
    fields = {}
    for name, value, unit in PAIR.findall(line[1:]):
        if unit not in UNITS:
            raise MeasureError(f"unknown unit {unit!r} in {line.strip()!r}")
        fields[name + UNITS[unit]] = float(value)
    return fields


def collect(folder, key="vctl"):
    """Rows of every '# KEY ...' line in the post.log of each run under folder."""
    logs = sorted(Path(folder).glob("*/post.log"))
    if not logs:
        raise MeasureError(f"no post.log under {folder}")
    rows = []
    for log in logs:
        found = [point_line(line) for line in log.read_text().splitlines() if line.startswith(f"# {key} ")]
        if not found:
            raise MeasureError(f"{log}: no point lines")
        rows += [{"run": log.parent.name, **fields} for fields in found]
    return rows


FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def figures(folder):
    """Rows of every 'name = number' line printed by each run under folder."""
    logs = sorted(Path(folder).glob("*/command.log")) + sorted(Path(folder).glob("*/post.log"))
    if not logs:
        raise MeasureError(f"no command.log or post.log under {folder}")
    rows = []
    for log in logs:
        found = [FIGURE.match(line.strip()) for line in log.read_text().splitlines()]
        found = [match for match in found if match]
        if not found:
            raise MeasureError(f"{log}: no figures")
        for match in found:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{log}: {match[1]} = {match[2]!r} is not a number") from None
            rows.append({"run": log.parent.name, "figure": match[1], "value": value})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.points",
                                     description="Collect a sweep's points from its runs' post.log into CSV.")
    parser.add_argument("folder", type=Path, help="a bench's folder under build/signoff/NAME/spec")
    parser.add_argument("--key", default="vctl", help="first name of the point lines (default vctl)")
    parser.add_argument("--figures", action="store_true", help="collect the printed figures instead")
    args = parser.parse_args(argv)
    try:
        rows = figures(args.folder) if args.figures else collect(args.folder, args.key)
    except MeasureError as error:
        print(f"points: {error}", file=sys.stderr)
        return 1
    columns = list(dict.fromkeys(key for row in rows for key in row))
    writer = csv.DictWriter(sys.stdout, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
