"""One keelcolumn frame by charge conservation, half cycle by half cycle.

Each side's network is the extracted kc_sampler with the comparator's reset load on its
output. A half cycle's switch states (doc/design.md, Control signals) say which plates are
driven and which are joined, and the switch gates' own nets follow their drivers, so the
extracted wiring from gate to plate carries its clock feedthrough. A tracked plate ends its
window short of the pixel level by the window's settling factor:

    V_end = V_pixel + (V_start - V_pixel) exp(-T / tau),  tau = (4 Rs + Ron + Rgnd) C_plate

with four plates of C_plate behind one booster each, on one pixel source Rs.
"""

import math
from dataclasses import dataclass, field

from .charge import Network, Phase, step

HALF_NS = 31.25
FRAME_HALVES = [31] + list(range(31))

# the switch that joins or drives each plate
GATES = {
    "gp1": ("g_gp1", False), "gp2": ("g_gp2", False), "top2": ("g_top2b", True), "join": ("g_join", False),
    "base1i": ("g_base1i", False), "base1ii": ("g_base1ii", False), "base2": ("g_base2", False),
    "mid": ("g_mid", False), "six": ("g_six", False),
}


# nfet switches whose channel joins plates: (terminal pairs, kind, width um, length um)
CHANNELS = {
    "gp1": ([("b1i", "vssa"), ("b1ii", "vssa")], "nfet", 4, 0.15),
    "gp2": ([("t2i", "vssa"), ("t2ii", "vssa")], "nfet", 4, 0.15),
    "base1i": ([("b1i", "base")], "lvt", 4, 0.15),
    "base1ii": ([("b1ii", "base")], "lvt", 4, 0.15),
    "base2": ([("s2i", "base"), ("s2ii", "base")], "nfet", 2, 0.15),
    "join": ([("s1i", "t2i"), ("s1ii", "t2ii")], "nfet", 4, 0.15),
    "mid": ([("s2i", "s1i"), ("s2ii", "s1ii")], "lvt", 8, 0.15),
    "six": ([("b1i", "t2ii")], "lvt", 4, 0.15),
}


@dataclass
class Devices:
    """Switch channels from a block run: gate capacitance a square micron and threshold, by kind."""

    cox: dict = field(default_factory=dict)
    vth: dict = field(default_factory=dict)


def controls(half, gain, over=False):
    """Closed switches of the sampler in half cycle half (0 to 31) of a frame."""
    long_join = gain == "-6" or over
    stacked = not long_join
    on = {
        "gpr": half == 31 or half <= 2,
        "gps": half == 31 or half <= 6,
        "g1p": half == 31 or half <= 2 or 8 <= half <= 10,
        "g1n": half <= 6 or 8 <= half <= 10,
        "top2": 7 <= half <= 8,
        "join": 8 <= half <= 10 or (long_join and half <= 30 and half >= 8),
        "base1i": (half == 31) if gain == "+6" and stacked else half >= 11,
        "base1ii": half >= 11,
        "base2": half in (9, 10, 31) or (long_join and half >= 9),
        "mid": half == 31 or (stacked and 11 <= half <= 30),
        "six": gain == "+6" and stacked and 11 <= half <= 30,
        "phir": half <= 2,
        "phis": 4 <= half <= 6,
    }
    return on


@dataclass
class Levels:
    vrst: float
    vsig: float
    vdda: float = 1.8
    vref: float = 0.5


@dataclass
class Tracking:
    """Settling of the booster windows: exp(-T / tau) for the RST and SIG windows."""

    rst: float = 0.0
    sig: float = 0.0
    rst_edge: float = 0.0


def side_phase(side, on, levels, driven_nets, volts, tracking):
    """Driven plates and joined groups of one side in one half cycle."""
    base = 0.0 if side == "p" else levels.vref
    ground = on["g1p" if side == "p" else "g1n"]
    output = on["gps" if side == "p" else "gpr"]
    switches = dict(on, gp1=ground, gp2=output)

    halves = ("i", "ii")
    driven, joined = {}, []
    for net in driven_nets:
        driven[net] = 0.0
    for net, level in (("vdda", levels.vdda), ("base", base), ("vssa", 0.0)):
        if net in driven_nets:
            driven[net] = level
    for name, (gate, inverted) in GATES.items():
        closed = switches[name]
        for net in (gate, name):
            if net in driven_nets:
                high = closed != inverted if net == gate else closed
                driven[net] = levels.vdda if high else 0.0
        bar = f"xd{name}_inb"
        if bar in driven_nets:
            driven[bar] = 0.0 if closed else levels.vdda

    def plates(*names):
        return [f"{name}{half}" for name in names for half in halves]

    if switches["gp1"]:
        driven |= dict.fromkeys(plates("b1"), 0.0)
    if switches["gp2"]:
        driven |= {"t2i": 0.0, "t2ii": 0.0}
    if switches["top2"]:
        driven |= dict.fromkeys(plates("s2"), levels.vdda)
    if switches["base1i"]:
        driven["b1i"] = base
    if switches["base1ii"]:
        driven["b1ii"] = base
    if switches["base2"]:
        driven |= dict.fromkeys(plates("s2"), base)
    if switches["join"]:
        joined += [("s1i", "t2i"), ("s1ii", "t2ii")]
    if switches["mid"]:
        joined += [("s2i", "s1i"), ("s2ii", "s1ii")]
    if switches["six"]:
        joined.append(("b1i", "t2ii"))

    # booster windows, P: RST on S1 and SIG on S2, N: SIG on S1 and RST on S2
    tracked = {}
    if switches["phir"]:
        released = levels.vrst - tracking.rst_edge * (levels.vrst - levels.vsig)
        tracked |= {plate: (released, tracking.rst) for plate in plates("s1" if side == "p" else "s2")}
    if switches["phis"]:
        tracked |= {plate: (levels.vsig, tracking.sig) for plate in plates("s2" if side == "p" else "s1")}
    for plate, (pixel, factor) in tracked.items():
        driven[plate] = pixel + (volts[plate] - pixel) * factor
    return Phase(driven, joined)


def with_channels(network, switches, devices, side):
    """The network with the channel of every closed switch as two half capacitors to its gate.

    A channel's charge is Cch (Vgate - Vth - V) at a terminal voltage V, so each half is a
    capacitor from its terminal to a node held at Vgate - Vth.
    """
    joined = Network(list(network.capacitors))
    levels = {}
    if not devices.cox:
        return joined, levels
    for name, (pairs, kind, width, length) in CHANNELS.items():
        if not switches[name]:
            continue
        half = devices.cox[kind] * width * length * 1e-12 / 2
        for number, pair in enumerate(pairs):
            for terminal in pair:
                node = f"channel_{name}_{number}_{terminal}"
                joined.add(terminal, node, half)
                levels[node] = kind
    return joined, levels


@dataclass
class Stack:
    """Both sides' extracted networks and the frame they run."""

    network: object
    driven_nets: set
    tracking: Tracking = field(default_factory=Tracking)
    devices: Devices = field(default_factory=Devices)

    def frame(self, side, gain, levels, over=False, start=None):
        """Plate voltages at the end of each half cycle, 31 and 0 to 30, from start."""
        volts = dict.fromkeys(self.network.nodes, 0.0) | (start or {})
        history = {}
        previous, before = None, None
        for half in FRAME_HALVES:
            on = controls(half, gain, over)
            if on == previous and half not in (0, 4):
                history[half] = volts
                continue
            phase = side_phase(side, on, levels, self.driven_nets, volts, self.tracking)
            ground = on["g1p" if side == "p" else "g1n"]
            output = on["gps" if side == "p" else "gpr"]
            network, channels = with_channels(self.network, dict(on, gp1=ground, gp2=output), self.devices, side)
            for node, kind in channels.items():
                phase.driven[node] = levels.vdda - self.devices.vth[kind]
            # a channel that forms starts empty
            for first, second, _ in network.capacitors:
                if second in channels and second not in volts:
                    volts = volts | {second: volts[first]}
            volts = step(network, volts, phase, before)
            history[half] = volts
            previous, before = on, network
        return history

    def pairs(self, gain, levels, frames=2):
        """(VPP, VNN) in the share state (end of half cycle 10) and in the bit cycles (end of 11).

        Each side runs frames equal frames, so the last starts where a frame ends.
        """
        found = {}
        for side in ("p", "n"):
            volts = None
            for _ in range(frames):
                history = self.frame(side, gain, levels, False, volts)
                volts = history[30]
            found[side] = (history[10]["t2i"], history[11]["t2i"])
        return (found["p"][0], found["n"][0]), (found["p"][1], found["n"][1])


def settling(window_ns, source_ohm, switch_ohm, plate_farads, plates=4):
    """exp(-T / tau) of a booster window that charges plates behind one source."""
    tau = (plates * source_ohm + switch_ohm) * plate_farads
    return math.exp(-window_ns * 1e-9 / tau)
