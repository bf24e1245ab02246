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

from .stack import FEMTO, MIM_DW_UM, bridge_for, mim_farads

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


def capacitances(text, cell):
    """{frozenset(net pair): [wiring farads, [MIM device farads]]} of one subcircuit."""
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
                found[frozenset(nets)][1].append(mim_farads(number(sizes["w"]), number(sizes["l"])))
    raise ExtractionError(f"no subcircuit {cell}")


def between(table, first, second):
    """Devices and wiring between two nets: (device total, wiring, device count)."""
    wiring, devices = table.get(frozenset((first, second)), (0.0, []))
    return sum(devices), wiring, len(devices)


def load(table, net, plates):
    """Wiring from net to every net that is not one of its capacitor plates."""
    return sum(wiring for pair, (wiring, _) in table.items()
               if net in pair and len(pair) == 2 and not (pair - {net}) & plates)


def dac(text):
    """Extracted units, bridge and plate loads of kc_dac, in farads."""
    table = capacitances(text, "kc_dac")
    msb_plates = {f"p{bit}" for bit in range(5, 10)}
    lsb_plates = {f"p{bit}" for bit in range(5)} | {"base"}
    msb = [between(table, "top", plate) for plate in sorted(msb_plates)]
    lsb = [between(table, "low", plate) for plate in sorted(lsb_plates - {"base"})]
    if sum(count for *_, count in msb) != 31 or sum(count for *_, count in lsb) != 31:
        raise ExtractionError("the extracted DAC does not hold 31 MSB and 31 switched LSB units")
    bridge_device, bridge_wiring, bridges = between(table, "top", "low")
    if bridges != 1:
        raise ExtractionError(f"{bridges} bridge capacitors between TOP and LOW")
    return {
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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m kcmodel.extracted EXTRACTED_KC_DAC_SPICE")
    found = dac(open(sys.argv[1]).read())
    for name, value in found.items():
        print(f"{name}_ff = {value / FEMTO:.3f}")
    print(f"bridge_side_um = {bridge_side(found):.3f}")
