"""Capacitances of a drawn block, read from its extracted netlist (Magic, capacitance only).

Net pairs collect every wiring capacitor and every cap_mim_m3_1 device between them. The
bridge of kc_dac is then sized from the extracted unit, bridge and plate loads.
Run: python3 -m kcmodel.extracted build/extracted/kc_dac.spice (from the project root, with
model/ on PYTHONPATH).
"""

import math
import re
import sys
from collections import defaultdict

from .charge import GROUND, Network, Phase, run
from .stack import FEMTO, GAINS, MIM_AREA_FF_PER_UM2, MIM_DW_UM, bridge_for, mim_farads, sampler_phases

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class ExtractionError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise ExtractionError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix and suffix[0] in UNITS:
        value *= UNITS[suffix[0]]
    elif suffix:
        raise ExtractionError(f"unknown unit in {text}")
    return value


def capacitances(text, cell, mim_scale=1.0):
    """{frozenset(net pair): [wiring farads, [MIM device farads]]} of one subcircuit.

    mim_scale multiplies the MIM devices, for a capacitor corner; the extracted wiring stays.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found = defaultdict(lambda: [0.0, []])
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif head == ".ends":
            if inside:
                return dict(found)
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ExtractionError(f"capacitor line without a value: {line}")
            pair = frozenset((words[1].lower(), words[2].lower()))
            found[pair][0] += number(words[3])
        elif inside and head.startswith("x") and MIM in line:
            nets = [word.lower() for word in words[1:3]]
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise ExtractionError(f"MIM device without w and l: {line}")
            if nets[0] != nets[1]:
                found[frozenset(nets)][1].append(mim_scale * mim_farads(number(sizes["w"]), number(sizes["l"])))
    raise ExtractionError(f"no subcircuit {cell}")


def between(table, first, second):
    """Devices and wiring between two nets: (device total, wiring, device count)."""
    wiring, devices = table.get(frozenset((first, second)), (0.0, []))
    return sum(devices), wiring, len(devices)


def load(table, net, plates):
    """Wiring from net to every net that is not one of its capacitor plates."""
    return sum(wiring for pair, (wiring, _) in table.items()
               if net in pair and len(pair) == 2 and not (pair - {net}) & plates)


def dac(text, mim_scale=1.0):
    """Extracted units, bridge and plate loads of kc_dac, in farads; mim_scale takes a capacitor corner."""
    table = capacitances(text, "kc_dac", mim_scale)
    msb_plates = {f"p{bit}" for bit in range(5, 10)}
    lsb_plates = {f"p{bit}" for bit in range(5)} | {"base"}
    msb = [between(table, "top", plate) for plate in sorted(msb_plates)]
    lsb = [between(table, "low", plate) for plate in sorted(lsb_plates - {"base"})]
    if sum(count for *_, count in msb) != 31 or sum(count for *_, count in lsb) != 31:
        raise ExtractionError("the extracted DAC does not hold 31 MSB and 31 switched LSB units")
    bridge_device, bridge_wiring, bridges = between(table, "top", "low")
    if bridges != 1:
        raise ExtractionError(f"{bridges} bridge capacitors between TOP and LOW")
    match_a, match_b = (sum(between(table, near, "far")[:2]) for near in ("na", "nb"))
    return {
        "match_a": match_a,
        "match_b": match_b,
        "msb_unit": sum(device + wiring for device, wiring, _ in msb) / 31,
        "lsb_unit": sum(device + wiring for device, wiring, _ in lsb) / 31,
        "bridge_device": bridge_device,
        "bridge_wiring": bridge_wiring,
        "top_load": load(table, "top", msb_plates | {"low"}),
        "low_load": load(table, "low", lsb_plates | {"top"}),
    }


def bridge_side(found):
    """Drawn side of the bridge that makes 32 extracted LSB units weigh one extracted MSB unit.

    The wiring that extraction puts across the bridge scales with its area.
    """
    total = bridge_for(found["msb_unit"], found["lsb_unit"], found["low_load"])
    device = total * found["bridge_device"] / (found["bridge_device"] + found["bridge_wiring"])
    return math.sqrt(device / FEMTO / 2.0) - MIM_DW_UM


# the comparator's reset load at tt with its low-threshold inputs (comparator bench, cl_reset_ff)
COMPARATOR_LOAD = 22e-15
# the MIM area capacitance of each corner against its typical 2.0 fF/um2 (the kit's parameters_cap_high,
# _nom and _low: 2.23, 2.00 and 1.78 fF/um2); the extracted wiring does not move with the corner
MIM_SCALE = {"tt": 1.0, "ss_cold": 2.23 / MIM_AREA_FF_PER_UM2, "ff_hot": 1.78 / MIM_AREA_FF_PER_UM2}
PLATES = {"s1i": "s1i", "b1i": "b1i", "s2i": "s2i", "out": "t2i", "s1ii": "s1ii", "b1ii": "b1ii", "s2ii": "s2ii",
          "t2ii": "t2ii"}


def sampler_network(text, load, mim_scale=1.0):
    """The extracted kc_sampler as a capacitor network on the model's plate names.

    Every net that is not a plate is driven, and returned with the network. load is the
    comparator's input on the output plate; mim_scale takes a capacitor corner.
    """
    table = capacitances(text, "kc_sampler", mim_scale)
    network, driven = Network(), set()
    for pair, (wiring, devices) in table.items():
        if len(pair) != 2:
            continue
        first, second = (PLATES.get(net, net) for net in sorted(pair))
        for net in (first, second):
            if net not in PLATES.values():
                driven.add(net)
        network.add(first, second, wiring + sum(devices))
    missing = set(PLATES.values()) - {node for node in network.nodes}
    if missing:
        raise ExtractionError(f"the extracted sampler has no plate {sorted(missing)}")
    network.add("t2i", GROUND, load)
    return network, driven


def stacked_pair(network, driven, gain, delta, vrst=1.35, vdda=1.8, vref=0.5):
    """(VPP, VNN) after the stack, each side charged as its phases say."""
    levels = {}
    for side in ("p", "n"):
        fixed = {net: 0.0 for net in driven} | {"vdda": vdda, "base": 0.0 if side == "p" else vref}
        fixed = {net: level for net, level in fixed.items() if net in driven}
        phases = [Phase(fixed | phase.driven, phase.joined)
                  for phase in sampler_phases(side, gain, vrst, vrst - delta, vdda, vref)]
        levels[side] = run(network, phases)[-1]["t2i"]
    return levels["p"], levels["n"]


def dac_steps(found, load):
    """The DAC's step at each gain against an unloaded array, with the gain's match capacitors."""
    array = 32 * found["msb_unit"]
    fixed = array + found["top_load"] + load
    return {"-6": array / fixed, "0": array / (fixed + found["match_a"]),
            "+6": array / (fixed + found["match_a"] + found["match_b"])}


def match_sizes(found, stack, load):
    """Match capacitors (extracted totals, farads) that put both gain errors at zero.

    The code span of a gain is its stack gain over its DAC step, so -6 dB needs
    step(0) = step(-6) k(0) / k(-6) and +6 dB needs step(+6) = step(0) k(+6) / k(0), where
    step(0) = 32 Cu / (32 Cu + Ctop + Cload + Ca) and step(+6) adds Cb.
    """
    array = 32 * found["msb_unit"]
    fixed = array + found["top_load"] + load
    step_minus6 = array / fixed
    step_0 = step_minus6 * stack["0"] / stack["-6"]
    step_plus6 = step_0 * stack["+6"] / stack["0"]
    match_a = array / step_0 - fixed
    return match_a, array / step_plus6 - fixed - match_a


def gain_errors(stack, steps):
    """The gain rows' figures: code spans at -6 and +6 dB against half and twice 0 dB, in percent."""
    codes = {gain: stack[gain] / steps[gain] for gain in stack}
    return {gain: 100 * (codes[gain] / codes["0"] - 1) for gain in ("-6", "+6")}


def stacked_gain(network, driven, gain, vrst=1.35, vdda=1.8, vref=0.5, delta=0.1):
    """k in VPP - VNN = 2 g k DeltaV - VREF, from two levels."""
    spans = []
    for level in (0.0, delta):
        positive, negative = stacked_pair(network, driven, gain, level, vrst, vdda, vref)
        spans.append(positive - negative)
    return (spans[1] - spans[0]) / (2 * GAINS[gain] * delta)


def corner_figures(dac_text, sampler_text, corner, load=COMPARATOR_LOAD):
    """Stack gains, DAC steps, gain errors and the match capacitors that would zero them, at one corner."""
    found = dac(dac_text, MIM_SCALE[corner])
    network, driven = sampler_network(sampler_text, load, MIM_SCALE[corner])
    stack = {gain: stacked_gain(network, driven, gain) for gain in GAINS}
    steps = dac_steps(found, load)
    return found, stack, steps, gain_errors(stack, steps), match_sizes(found, stack, load)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m kcmodel.extracted EXTRACTED_KC_DAC_SPICE EXTRACTED_KC_SAMPLER_SPICE")
    dac_text, sampler_text = (open(path).read() for path in sys.argv[1:])
    for corner in MIM_SCALE:
        found, stack, steps, errors, (match_a, match_b) = corner_figures(dac_text, sampler_text, corner)
        print(f"[{corner}] mim_scale = {MIM_SCALE[corner]:.4f}")
        if corner == "tt":
            for name, value in found.items():
                print(f"{name}_ff = {value / FEMTO:.3f}")
            print(f"bridge_side_um = {bridge_side(found):.3f}")
        for gain, name in (("-6", "minus6"), ("0", "0"), ("+6", "plus6")):
            print(f"stack_gain_{name}db = {stack[gain]:.5f}")
            print(f"dac_step_{name}db = {steps[gain]:.5f}")
        print(f"minus6_error_pct = {errors['-6']:.3f}")
        print(f"plus6_error_pct = {errors['+6']:.3f}")
        print(f"match_a_for_zero_ff = {match_a / FEMTO:.3f} (extracted total; drawn {found['match_a'] / FEMTO:.3f})")
        print(f"match_b_for_zero_ff = {match_b / FEMTO:.3f} (extracted total; drawn {found['match_b'] / FEMTO:.3f})")
