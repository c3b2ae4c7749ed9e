"""Start-up of the supply bench at every corner, from the runs of a signoff run.

Run `signoff run signoff/miller.toml` first, then:
    .venv/bin/python doc/plot_startup.py doc/miller_startup.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bugsizer.files import locked_corners  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "miller" / "spec" / "supply"


def main():
    png = sys.argv[1]
    corners = list(locked_corners())
    rows = (len(corners) + 2) // 3
    figure, axes = plt.subplots(rows, 3, sharey=True, squeeze=False, figsize=(10, 3.2 * rows))
    axes = axes.ravel()
    for axis, corner in zip(axes, corners):
        path = RUNS / corner / "supply_startup.txt"
        if not path.is_file():
            sys.exit(f"{path} is missing: run signoff run signoff/miller.toml first")
        data = np.loadtxt(path)
        time_us = data[:, 0] * 1e6
        for column, label in ((1, "VDD"), (3, "OUT"), (5, "VDD - IBIAS")):
            axis.plot(time_us, data[:, column], label=label)
        axis.set_xlim(0, 20)
        axis.set_title(corner)
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    for axis in axes[len(corners):]:
        axis.set_visible(False)
    for axis in axes[::3]:
        axis.set_ylabel("voltage (V)")
    axes[0].legend(loc="center right")
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
