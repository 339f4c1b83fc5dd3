import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from pitmix import measure

CORNERS = ("tt", "ss", "ff")


def read(run):
    curves = {}
    for corner in CORNERS:
        data = measure.read_wrdata(run / corner / "s11_sweep.txt")
        curves[corner] = (data["frequency"].real / 1e9, data["s11"].real)
    return curves


def plot(curves, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, (f, s11) in curves.items():
        axes.plot(f, s11, label=corner)
    axes.axvspan(2.40, 2.48, color="0.9")
    axes.axhline(-8, color="k", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=7)
    axes.set_title("s11 bench, extracted core, bare pin with Lg 8.5 nH, signoff run", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pitmix/spec/s11")
    plot(read(run), Path(sys.argv[2] if len(sys.argv) > 2 else "doc/s11.png"))
