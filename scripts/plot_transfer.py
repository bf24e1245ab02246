"""Transfer plot of the datasheet: python scripts/plot_transfer.py RUN_FOLDER... OUTPUT.png

Each RUN_FOLDER is a convert bench's run folder (it holds frames.txt), named by its corner.
"""

import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

from frames import frames, read_table  # noqa: E402



def logic_supply(folder):
    """The logic supply that the run's own deck set, the last .param vddd in it."""
    found = re.findall(r"(?im)^\.param\s+vddd\s*=\s*([0-9.eE+-]+)", (folder / "run.sp").read_text())
    if not found:
        raise SystemExit(f"{folder}/run.sp sets no vddd")
    return float(found[-1])


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    *folders, output = argv[1:]
    figure, (transfer, residual) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for folder in map(Path, folders):
        corner = folder.name
        found = frames(read_table(folder / "frames.txt"), logic_supply(folder) / 2)
        delta = np.array([frame.delta * 1e3 for frame in found])
        codes = np.array([frame.code for frame in found])
        slope, offset = np.polyfit(delta, codes, 1)
        transfer.plot(delta, codes, "o-", markersize=4, label=corner)
        residual.plot(delta, codes - (slope * delta + offset), "o-", markersize=4, label=corner)
    transfer.plot([0, 500], [0, 1024], ":", color="grey", label="ideal")
    transfer.set_ylabel("code")
    transfer.legend(fontsize=8)
    transfer.grid(alpha=0.3)
    residual.set_xlabel("DeltaV (mV), 0 dB")
    residual.set_ylabel("code - fit (LSB)")
    residual.axhline(2, color="red", linewidth=0.8)
    residual.axhline(-2, color="red", linewidth=0.8)
    residual.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    os.environ.setdefault("MPLBACKEND", "Agg")
    main(sys.argv)
