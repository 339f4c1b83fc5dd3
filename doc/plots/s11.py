import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from pitmix import rfport

CORNERS = ("tt", "ss", "ff")
STYLES = {"bare": "-", "pad": "--"}


def read(folder):
    curves = {}
    for condition, (_, inductance) in rfport.CONDITIONS.items():
        for corner in CORNERS:
            pin = skrf.Network(str(Path(folder) / f"pitmix_rf_in_{condition}_{corner}.s1p"))
            s11 = rfport.source_s11(pin, inductance).s[:, 0, 0]
            curves[condition, corner] = (pin.f / 1e9, 20 * np.log10(np.abs(s11)))
    return curves


def plot(curves, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    colors = dict(zip(CORNERS, ("C0", "C1", "C2")))
    for (condition, corner), (f, s11) in curves.items():
        axes.plot(f, s11, STYLES[condition], color=colors[corner], label=f"{corner} {condition}")
    axes.axvspan(2.40, 2.48, color="0.9")
    axes.axhline(-8, color="k", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("RF_IN Touchstone files through Lg 8.5 nH (bare) and 6.5 nH (pad), extracted core", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/touchstone")
    plot(read(folder), Path(sys.argv[2] if len(sys.argv) > 2 else "doc/s11.png"))
