import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss", "ff")


def read(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split()
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SystemExit(f"{path}: garbled table")
    return dict(zip(names, rows.T))


def plot(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = read(run / corner / "corner" / "nf_if.txt")
        keep = table["frequency_hz"] <= 20e6
        axes.semilogx(table["frequency_hz"][keep] / 1e6, table["nf_dsb_db"][keep], label=corner)
    axes.axhline(10, color="k", linewidth=0.8)
    axes.axhline(8, color="k", linewidth=0.8, linestyle=":")
    axes.axvline(1, color="0.6", linewidth=0.8)
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("DSB noise figure (dB)")
    axes.legend(fontsize=7)
    axes.set_title("model bench, estimate from .noise on the schematic cells, signoff run", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pitmix/spec/model")
    plot(run, Path(sys.argv[2] if len(sys.argv) > 2 else "doc/model_nf.png"))
