"""Plot the simulated tuning lines of a sign-off run into doc/tuning.png."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

POINT = re.compile(r"^# vctl ([0-9.]+) V\s+f ([0-9.eE+-]+) MHz")


def main(run_folder="build/signoff/chevco/spec/tune", output="doc/tuning.png",
         title="chevco tuning, drawn core extracted, other blocks schematic"):
    folders = sorted(Path(run_folder).glob("*_vdd_*"))
    if not folders:
        sys.exit(f"no tuning runs under {run_folder}")

    figure, axes = plt.subplots(figsize=(6, 4))
    for folder in folders:
        points = [POINT.match(line) for line in (folder / "post.log").read_text().splitlines()]
        points = [(float(match[1]), float(match[2])) for match in points if match]
        if len(points) != 9:
            sys.exit(f"{folder}: {len(points)} tuning points, 9 expected")
        corner, supply = folder.name.split("_vdd_")
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"{corner}, {supply} V")

    axes.axhline(0.8, color="grey", linestyle=":")
    axes.axhline(12, color="grey", linestyle=":")
    axes.set_xlabel("Vctl (V)")
    axes.set_ylabel("f (MHz)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
