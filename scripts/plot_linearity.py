"""Linearity plot of the datasheet: python scripts/plot_linearity.py MODEL_RUN_FOLDER OUTPUT.png

MODEL_RUN_FOLDER is a model bench's run folder at one corner: it holds blocks.json, the block
figures that the bench read, and cells.spice, the netlist that the sign-off gave it.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from kcmodel.column import column, linearity, mismatch_columns  # noqa: E402

SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, output = Path(argv[1]), argv[2]
    corner = folder.name
    if corner not in SUPPLY:
        raise SystemExit(f"{folder} is not named by a sign-off corner")
    blocks = json.loads((folder / "blocks.json").read_text())
    converter, found, _ = column((folder / "cells.spice").read_text(), blocks, SUPPLY[corner])
    dnl, inl = linearity(converter)
    worst_dnl, _ = mismatch_columns(converter, found)

    figure, (static, spread) = plt.subplots(2, 1, figsize=(5.5, 5.0), gridspec_kw={"height_ratios": [3, 2]})
    codes = np.arange(1, len(dnl) + 1)
    static.plot(codes, dnl, linewidth=0.8, label="DNL")
    static.plot(codes, inl, linewidth=0.8, label="INL")
    static.set_xlabel(f"code, 0 dB, model at {corner}")
    static.set_ylabel("LSB")
    static.set_ylim(-0.2, 0.2)
    static.legend(fontsize=8)
    static.grid(alpha=0.3)
    spread.hist(worst_dnl, bins=40, color="grey")
    spread.axvline(1.0, color="red", linewidth=0.8)
    spread.set_xlabel("worst |DNL| of a column (LSB), 1000 columns with MIM mismatch")
    spread.set_ylabel("columns")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv)
