"""Differential nonlinearity of the split DAC pair over capacitor mismatch.

Each capacitor of both sides is drawn on its own from the MIM matching coefficient of the
kit's device model card, sigma(C)/C = 2.8 % / sqrt(area in um2). A column's codes come from
a SAR search over a fine ramp, so a non-monotonic DAC gives the codes a SAR really gives.
Run: python3 -m kcmodel.mismatch [MSB_SIDE_UM] (from model/).
"""

import sys
from dataclasses import dataclass

import numpy as np

from .stack import FEMTO, MIM_DW_UM, bridge_for, mim_farads

MATCHING_PCT_UM = 2.8
BITS = 10
HALF = 5
CODES = 1 << BITS


@dataclass
class Arrays:
    """One side's capacitors: MSB units, LSB units and termination, bridge, plate loads."""

    msb_side_um: float
    lsb_side_um: float = 4.0
    top_load: float = 25 * FEMTO
    low_load: float = 5 * FEMTO
    bridge: float = None

    def __post_init__(self):
        if self.bridge is None:
            self.bridge = ideal_bridge(self)

    @property
    def msb_unit(self):
        return mim_farads(self.msb_side_um, self.msb_side_um)

    @property
    def lsb_unit(self):
        return mim_farads(self.lsb_side_um, self.lsb_side_um)


def ideal_bridge(arrays):
    return bridge_for(arrays.msb_unit, arrays.lsb_unit, arrays.low_load)


def sigma(farads):
    """Relative sigma of one capacitor of that value, from its drawn area."""
    side = np.sqrt(farads / FEMTO / 2.0)
    return MATCHING_PCT_UM / 100 / side


def draw(arrays, random):
    """Weights of the ten bottom plates on the top plate of one side (VREF = 1)."""
    msb = np.array([arrays.msb_unit * (1 + sigma(arrays.msb_unit) * random.standard_normal())
                    for _ in range((1 << HALF) - 1)])
    lsb = np.array([arrays.lsb_unit * (1 + sigma(arrays.lsb_unit) * random.standard_normal())
                    for _ in range(1 << HALF)])
    bridge = arrays.bridge * (1 + sigma(arrays.bridge) * random.standard_normal())
    msb_bits = np.array([msb[(1 << bit) - 1:(1 << (bit + 1)) - 1].sum() for bit in range(HALF)])
    lsb_bits = np.array([lsb[(1 << bit) - 1:(1 << (bit + 1)) - 1].sum() for bit in range(HALF)])

    # nodal equations of top and low for a unit step on one bottom plate
    top_total = msb.sum() + bridge + arrays.top_load
    low_total = lsb.sum() + bridge + arrays.low_load
    determinant = top_total * low_total - bridge * bridge
    on_top = np.concatenate([lsb_bits * bridge, msb_bits * low_total]) / determinant
    return on_top


def levels(weights):
    """Top-plate level of every code."""
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)[None, :]) & 1
    return bits @ weights


def sar_codes(difference, inputs):
    """SAR result for each input against the differential DAC levels of every code."""
    code = np.zeros(inputs.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        code = np.where(inputs >= difference[trial], trial, code)
    return code


def dnl(difference, hits_a_code=32):
    """DNL of codes 1 to 1022 from a ramp histogram across the whole range, in LSB."""
    low, high = difference[1], difference[CODES - 1]
    step = (high - low) / (CODES - 2)
    inputs = np.linspace(low - step, high + step, (CODES + 1) * hits_a_code)
    counts = np.bincount(sar_codes(difference, inputs), minlength=CODES)[1:CODES - 1]
    return counts / counts.mean() - 1


def column(arrays, random):
    positive = levels(draw(arrays, random))
    negative = levels(draw(arrays, random))
    # the n side gets the inverted bits
    return dnl(positive - negative[::-1])


def run(arrays, columns=400, seed=1):
    """Worst |DNL| of each column, fixed seed."""
    random = np.random.default_rng(seed)
    return np.array([np.abs(column(arrays, random)).max() for _ in range(columns)])


if __name__ == "__main__":
    sides = [float(word) for word in sys.argv[1:]] or [4.0, 7.0, 10.0, 14.0]
    for side in sides:
        worst = run(Arrays(msb_side_um=side))
        print(f"msb unit {side:.1f} um ({(side + MIM_DW_UM) ** 2:.0f} um2): "
              f"median worst |DNL| {np.median(worst):.3f} LSB, "
              f"columns within 1 LSB {100 * np.mean(worst < 1):.1f} %")
