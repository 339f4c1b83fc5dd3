import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROWS = {"conversion_gain": "after trim", "conversion_gain_untrimmed": "default code 0111"}

# signoff marks the figures of the project's own commands as taken on the configured
# netlists, which for these benches are the extracted core and the LO buffer's schematic
SOURCES = {"configured": "extracted core, schematic LO buffer", "schematic": "schematic"}


def read(path):
    gains = {label: {} for label in ROWS.values()}
    sources = set()
    with open(path) as table:
        for row, where, value, unit, source in csv.reader(table):
            if row in ROWS:
                gains[ROWS[row]][where] = float(value)
                sources.add(source)
    if not all(gains.values()):
        raise SystemExit(f"{path} holds no conversion gains")
    if len(sources) != 1 or not sources <= SOURCES.keys():
        raise SystemExit(f"{path} holds sources {sorted(sources)}, not one of {sorted(SOURCES)}")
    return gains, SOURCES[sources.pop()]


def plot(gains, source, out):
    points = sorted(gains["after trim"])
    labels = [p.replace(" temp=", "\n").replace(" vdd=", " C\n") + " V" for p in points]
    figure, axes = plt.subplots(figsize=(7, 3.4), dpi=100)
    for label, marker in zip(gains, "os"):
        axes.plot(range(len(points)), [gains[label][p] for p in points], marker, label=label)
    axes.axhline(12, color="k", linewidth=0.8)
    axes.set_xticks(range(len(points)), labels, fontsize=6)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(10, 26)
    axes.legend(fontsize=7)
    axes.set_title(f"conversion bench, {source}, signoff run at every corner end", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    values = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pitmix/spec/values.csv")
    plot(*read(values), Path(sys.argv[2] if len(sys.argv) > 2 else "doc/gain_corners.png"))
