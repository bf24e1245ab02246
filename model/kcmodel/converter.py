"""The whole keelcolumn conversion: the stacked pair against the split DAC pair, bit by bit.

The comparator decides 1 when (VPP - VNN) - (VDACP - VDACN) exceeds its threshold. Every node
is linear in DeltaV and in the DAC's bits, so the stack is solved at two levels and the DAC at
each bit alone, and any conversion is a sum of those.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .charge import Network, Phase, run
from .frame import Levels

BITS = 10
CODES = 1 << BITS
MIDSCALE = 512

SAR = Path(__file__).resolve().parents[2] / "rtl" / "kc_sar.sv"


def sar_codes(text):
    """Reset codes of each gain and range thresholds, from kc_sar's localparams."""
    values = {}
    for name, expression in re.findall(r"localparam\s+logic\s*\[9:0\]\s*(\w+)\s*=\s*([^;]+);", text):
        terms = [term.strip() for term in expression.split("+")]
        total = 0
        for term in terms:
            number = re.fullmatch(r"10'd(\d+)", term)
            if number:
                total += int(number.group(1))
            elif term in values:
                total += values[term]
            else:
                raise ValueError(f"kc_sar: cannot read {name} = {expression}")
        values[name] = total
    try:
        resets = {"-6": values["RESET_MINUS6"], "0": values["RESET_0DB"], "+6": values["RESET_PLUS6"]}
        thresholds = {"0": values["THRESHOLD_0DB"], "+6": values["THRESHOLD_6DB"]}
    except KeyError as missing:
        raise ValueError(f"kc_sar holds no localparam {missing}") from None
    return resets, thresholds


RESET_CODES, RANGE_THRESHOLDS = sar_codes(SAR.read_text())


def dac_network(found, load, msb_bits=None, lsb_bits=None, term=None):
    """One side of the extracted split DAC with the comparator's load on its top plate.

    msb_bits, lsb_bits and term replace the extracted units' multiples where given.
    """
    net = Network()
    for bit in range(5):
        net.add("top", f"p{bit + 5}", found["msb_unit"] * 2 ** bit if msb_bits is None else msb_bits[bit])
        net.add("low", f"p{bit}", found["lsb_unit"] * 2 ** bit if lsb_bits is None else lsb_bits[bit])
    net.add("low", "pterm", found["lsb_unit"] if term is None else term)
    net.add("top", "low", found["bridge_device"] + found["bridge_wiring"])
    net.add("top", "0", found["top_load"] + load)
    net.add("low", "0", found["low_load"])
    net.add("na", "far", found["match_a"])
    net.add("nb", "far", found["match_b"])
    return net


@dataclass
class Dac:
    """Top-plate level of each side at any code, after the reset at the gain's reset code."""

    found: dict
    load: float
    vref: float = 0.5

    def top(self, side, gain, codes, msb_bits=None, lsb_bits=None, term=None):
        vcm = self.vref / 2
        base = 0.0 if side == "p" else self.vref
        net = dac_network(self.found, self.load, msb_bits, lsb_bits, term)
        joined = [("top", "na")] if gain != "-6" else []
        if gain == "+6":
            joined.append(("top", "nb"))

        def plates(code):
            bits = [(code >> bit) & 1 for bit in range(BITS)]
            if side == "n":
                bits = [1 - bit for bit in bits]
            return {f"p{bit}": self.vref * level for bit, level in enumerate(bits)} | {"pterm": base}

        # far plates step from VCM to BASE with the first code after the reset at 0 and +6 dB
        far = base if gain != "-6" else vcm
        reset = Phase(plates(RESET_CODES[gain]) | {"top": vcm, "low": vcm, "far": vcm}, joined)

        def level(code):
            return run(net, [reset, Phase(plates(code) | {"far": far}, joined)])[-1]["top"]

        zero = level(0)
        weights = np.array([level(1 << bit) - zero for bit in range(BITS)])
        codes = np.asarray(codes)
        bits = (codes[..., None] >> np.arange(BITS)) & 1
        return zero + bits @ weights

    def difference(self, gain, codes):
        return self.top("p", gain, codes) - self.top("n", gain, codes)


@dataclass
class Converter:
    """A column: stack, DAC pair and the comparator's threshold at its input, in volts."""

    stack: object
    dac: Dac
    threshold: float = 0.0
    vrst: float = 1.35
    vdda: float = 1.8
    vref: float = 0.5

    def __post_init__(self):
        self.lines = {}
        self.dac_levels = {}

    def line(self, gain, state):
        """(offset, slope) of VPP - VNN against DeltaV in the share state or the stack."""
        key = (gain, state)
        if key not in self.lines:
            points = []
            for delta in (0.0, 0.2):
                levels = Levels(self.vrst, self.vrst - delta, self.vdda, self.vref)
                share, stacked = self.stack.pairs(gain, levels)
                pair = share if state == "share" else stacked
                points.append(pair[0] - pair[1])
            self.lines[key] = (points[0], (points[1] - points[0]) / 0.2)
        return self.lines[key]

    def dac_difference(self, gain):
        if gain not in self.dac_levels:
            self.dac_levels[gain] = self.dac.difference(gain, np.arange(CODES))
        return self.dac_levels[gain]

    def codes(self, gain, delta, noise=None):
        """Codes of kc_sar for DeltaV (array); noise, if given, adds to each decision's input."""
        delta = np.asarray(delta, dtype=float)
        dac = self.dac_difference(gain)
        offset, slope = self.line(gain, "stack")
        stacked = offset + slope * delta

        def decide(pair, code):
            margin = pair - dac[code] - self.threshold
            if noise is not None:
                margin = margin + noise(margin.shape)
            return margin > 0

        over = np.zeros(delta.shape, dtype=bool)
        if gain != "-6":
            share_offset, share_slope = self.line(gain, "share")
            over = decide(share_offset + share_slope * delta, np.full(delta.shape, RANGE_THRESHOLDS[gain]))
        code = np.zeros(delta.shape, dtype=int)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            code = np.where(decide(stacked, trial), trial, code)
        return np.where(over, CODES - 1, code)
