"""The keelcolumn sampling network and split DAC as capacitor networks.

Plate names follow doc/design.md: S1, B1 of C1 and S2, T2 of C2 in halves I and II.
The output of a side is T2 of half I.
"""

from dataclasses import dataclass, replace

from .charge import Network, Phase, run

FEMTO = 1e-15

# kit coefficients: metal3 to substrate (Magic's sky130A technology file)
METAL3_AREA_AF_PER_UM2 = 12.37
METAL3_PERIMETER_AF_PER_UM = 40.99
MIM_AREA_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15

GAINS = {"-6": 0.5, "0": 1.0, "+6": 2.0}


def mim_farads(width_um, length_um):
    return MIM_AREA_FF_PER_UM2 * (width_um + MIM_DW_UM) * (length_um + MIM_DW_UM) * FEMTO


def metal3_plate_farads(width_um, length_um):
    area = (width_um + MIM_DW_UM) * (length_um + MIM_DW_UM)
    perimeter = 2 * (width_um + length_um + 2 * MIM_DW_UM)
    return (METAL3_AREA_AF_PER_UM2 * area + METAL3_PERIMETER_AF_PER_UM * perimeter) * 1e-18


@dataclass
class Sampler:
    """One side. Loads are to VSSA, in farads, on each plate node of a half."""

    cs: float = mim_farads(31.47, 31.47)
    s1: float = 1e-18
    b1: float = 1e-18
    s2: float = 1e-18
    t2: float = 1e-18
    cl: float = 0.0

    def network(self):
        net = Network()
        for half in ("i", "ii"):
            net.add(f"s1{half}", f"b1{half}", self.cs)
            net.add(f"t2{half}", f"s2{half}", self.cs)
            for plate in ("s1", "b1", "s2", "t2"):
                net.add(f"{plate}{half}", "0", getattr(self, plate))
        net.add("t2i", "0", self.cl)
        return net


def sampler_phases(side, gain, vrst, vsig, vdda, vref, over_range=False):
    """Phases of one frame from equalize to the stacked state. side is 'p' or 'n'."""
    base = 0.0 if side == "p" else vref
    first, second = (vrst, vsig) if side == "p" else (vsig, vrst)
    halves = ("i", "ii")

    def every(*plates):
        return {f"{plate}{half}" for plate in plates for half in halves}

    def level(plates, volts):
        return dict.fromkeys(every(*plates), volts)

    mids = [(f"s1{half}", f"s2{half}") for half in halves]
    joins = [(f"s1{half}", f"t2{half}") for half in halves]
    equalize = Phase(level(("b1", "t2"), 0.0), mids)
    if side == "p":
        track_reset = Phase(level(("s1",), first) | level(("b1", "t2"), 0.0))
        hold = Phase(level(("t2",), 0.0))
        track_signal = Phase(level(("s2",), second) | level(("t2",), 0.0))
    else:
        track_reset = Phase(level(("s2",), second) | level(("b1", "t2"), 0.0))
        hold = Phase(level(("b1",), 0.0))
        track_signal = Phase(level(("s1",), first) | level(("b1",), 0.0))
    phase2 = Phase(level(("s2",), vdda) | level(("b1",), base))
    phase3 = Phase(level(("s2",), vdda) | level(("b1",), base), joins)
    share = Phase(level(("s2", "b1"), base), joins)
    if gain == "-6" or over_range:
        stack = share
    elif gain == "0":
        stack = Phase(level(("b1",), base), mids)
    else:
        stack = Phase({"b1ii": base}, mids + [("b1i", "t2ii")])
    return [equalize, track_reset, hold, track_signal, phase2, phase3, share, stack]


def sampled_pair(sampler, gain, delta, vrst=1.35, vdda=1.8, vref=0.5, over_range=False):
    """(VPP, VNN) in the share state and after the stack."""
    vsig = vrst - delta
    found = {}
    for side in ("p", "n"):
        states = run(sampler.network(), sampler_phases(side, gain, vrst, vsig, vdda, vref, over_range))
        found[side] = (states[-2]["t2i"], states[-1]["t2i"])
    return (found["p"][0], found["n"][0]), (found["p"][1], found["n"][1])


def signal_gain(sampler, gain, vrst=1.35, vdda=1.8, vref=0.5, delta=0.1):
    """k in VPP - VNN = 2 g k DeltaV - VREF, from two levels."""
    g = GAINS[gain]
    spans = []
    for level in (0.0, delta):
        _, (vpp, vnn) = sampled_pair(sampler, gain, level, vrst, vdda, vref)
        spans.append(vpp - vnn)
    return (spans[1] - spans[0]) / (2 * g * delta)


def share_gain(sampler, vrst=1.35, vdda=1.8, vref=0.5, delta=0.1):
    """k in VPP - VNN = k DeltaV - VREF in the share state."""
    spans = []
    for level in (0.0, delta):
        (vpp, vnn), _ = sampled_pair(sampler, "0", level, vrst, vdda, vref)
        spans.append(vpp - vnn)
    return (spans[1] - spans[0]) / delta


def bridge_for(unit, lsb_unit, low_load):
    """The bridge through which 32 LSB units weigh one MSB unit on the top plate.

    On the top plate an MSB unit Cm weighs as the whole low node, 32 Cl + Cb + Clow, and an
    LSB unit Cl as the bridge Cb, so 32 Cl Cb = Cm (32 Cl + Cb + Clow).
    """
    return unit * (32 * lsb_unit + low_load) / (32 * lsb_unit - unit)


@dataclass
class Dac:
    """One side of the split 5+5 DAC. top is the MSB top plate, low the LSB top plate."""

    unit: float = mim_farads(3.0, 3.0)
    bridge: float = None
    top_load: float = 0.0
    low_load: float = 0.0
    match: float = 0.0
    lsb_unit: float = None

    def __post_init__(self):
        if self.lsb_unit is None:
            self.lsb_unit = self.unit
        if self.bridge is None:
            self.bridge = bridge_for(self.unit, self.lsb_unit, self.low_load)

    def network(self, with_match):
        net = Network()
        for bit in range(5):
            net.add("top", f"p{bit + 5}", self.unit * 2 ** bit)
            net.add("low", f"p{bit}", self.lsb_unit * 2 ** bit)
        net.add("low", "pterm", self.lsb_unit)
        net.add("top", "low", self.bridge)
        net.add("top", "0", self.top_load)
        net.add("low", "0", self.low_load)
        if with_match:
            net.add("top", "pmatch", self.match)
        return net


def dac_level(dac, code, reset_code, side="p", vref=0.5, with_match=False, step_match=False):
    """Top plate voltage at a code, after a reset at reset_code with both tops at VCM."""
    vcm = vref / 2
    base = 0.0 if side == "p" else vref

    def plates(value):
        bits = [(value >> bit) & 1 for bit in range(10)]
        if side == "n":
            bits = [1 - bit for bit in bits]
        return {f"p{bit}": vref * level for bit, level in enumerate(bits)} | {"pterm": base}

    far = {"pmatch": vcm} if with_match else {}
    reset = Phase(plates(reset_code) | {"top": vcm, "low": vcm} | far)
    convert = Phase(plates(code) | ({"pmatch": base if step_match else vcm} if with_match else {}))
    return run(dac.network(with_match), [reset, convert])[-1]["top"]


def pivot_code(dac, vref=0.5):
    """The reset code that puts code 0 nearest to a P top plate at VSSA."""
    return min(range(512, 1024), key=lambda code: abs(dac_level(dac, 0, code, "p", vref)))


def dac_gain(dac, reset_code, vref=0.5, with_match=False):
    """k_d in VDACP - VDACN = 2 k_d D VREF / 1024 - VREF, from codes 0 and 1023."""
    spans = []
    for code in (0, 1023):
        levels = [dac_level(dac, code, reset_code, side, vref, with_match, with_match) for side in ("p", "n")]
        spans.append(levels[0] - levels[1])
    return (spans[1] - spans[0]) * 1024 / (1023 * 2 * vref)


def match_capacitor(dac, ratio):
    """The match capacitor that lowers the DAC step by ratio (0 < ratio < 1)."""
    low, high = 0.0, 10 * (dac.unit * 32 + dac.top_load)
    plain = dac_gain(dac, 512)
    for _ in range(60):
        middle = (low + high) / 2
        scaled = dac_gain(replace(dac, match=middle), 512, with_match=True) / plain
        low, high = (middle, high) if scaled > ratio else (low, middle)
    return (low + high) / 2
