"""Device voltages of kc_sampler, kc_dac and kc_comparator over the frames that stress them most.

Run by signoff as a command bench. Frames at VRST 1.5 V and DeltaV 0.05 V at 0, +6 and -6 dB,
then an over-range frame at +6 dB.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from frames import BenchDataError, frames, logic_level  # noqa: E402
from runs import includes, run  # noqa: E402
from stress import edges, flatten, judged, read_raw, subcircuits, worst  # noqa: E402

CELLS = ("kc_sampler", "kc_dac", "kc_comparator")
START_NS = 187.5
FRAME_NS = 1000.0
VRST = 1.5
# (GAIN2, GAIN1, GAIN0, DeltaV) a frame
FRAMES = [(0, 1, 0, 0.05), (1, 0, 0, 0.05), (0, 0, 1, 0.05), (1, 0, 0, 1.0)]


def library():
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    text += "\n" + (ROOT / "netlists" / "keelcolumn.spice").read_text()
    return subcircuits(text)


def top_nets():
    """Bench nets on the ports of the converter instance xadc."""
    text = (ROOT / "benches" / "frame_harness.spice").read_text()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower() == "xadc":
            return [word.lower() for word in words[1:-1]]
    raise BenchDataError("the frame harness has no instance xadc")


def flat_cells(netlist):
    """Cells that the simulated netlist holds flat, as an extracted layout is."""
    simulated = subcircuits(Path(netlist).read_text())
    flat = set()
    for cell in CELLS:
        if cell not in simulated:
            raise BenchDataError(f"{netlist} has no subcircuit {cell}")
        if not simulated[cell].instances and library()[cell].instances:
            flat.add(cell)
    return flat


def devices(netlist):
    cells = library()
    converter = cells["keelcolumn"]
    bound = dict(zip(converter.ports, top_nets()))
    flat = flat_cells(netlist)
    found = []
    for name, cell, nets in converter.instances:
        if cell in CELLS:
            ports = [bound.get(net, "0" if net == "0" else f"xadc.{net}") for net in nets]
            found += flatten(cells, cell, f"xadc.{name}.", ports, cell in flat)
    if not found:
        raise BenchDataError("no device of the analog cells was found in the converter")
    return found


def pulses(levels, high):
    """PWL of a static pin that takes a level a frame, changed 20 ns before each frame."""
    points = [f"0 {levels[0] * high}"]
    for number, level in enumerate(levels[1:], 1):
        edge = START_NS + number * FRAME_NS - 20
        points.append(f"{edge}n {levels[number - 1] * high} {edge + 1}n {level * high}")
    return " ".join(points)


def pixel():
    points = [f"0 {VRST}"]
    for number, (*_, delta) in enumerate(FRAMES):
        begin = START_NS + number * FRAME_NS
        points.append(f"{begin + 93.75}n {VRST} {begin + 98.75}n {VRST - delta} "
                      f"{begin + 968.75}n {VRST - delta} {begin + 973.75}n {VRST}")
    return " ".join(points)


def deck(nodes):
    saved = " ".join(f"v({node})" for node in sorted(nodes))
    stop = (START_NS + len(FRAMES) * FRAME_NS + 100) / 1000
    return "\n".join([
        "keelcolumn device voltages",
        *includes(),
        *(f"vgain{bit} GAIN{bit} 0 pwl({pulses([frame[2 - bit] for frame in FRAMES], '{vddd}')})"
          for bit in (2, 1, 0)),
        f"vpix PIXEL 0 pwl({pixel()})",
        f".save v(CLK) {saved}",
        ".option interp",
        f".tran 1n {stop}u 0 {{maxstep}}",
        ".control", "run",
        "set filetype=binary",
        f"write stress.raw v(CLK) {saved} v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)",
        ".endc", ".end", ""])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = devices(os.environ["SIGNOFF_NETLIST"])
    nodes = {node for device in found for node in (device.drain, device.gate, device.source, device.body)} - {"0"}
    run(folder, "stress", deck(nodes))

    columns = read_raw(folder / "stress.raw")
    threshold = logic_level("SIGNOFF_VDDD")
    converted = frames(columns, threshold)
    if len(converted) != len(FRAMES):
        raise BenchDataError(f"{len(converted)} frames strobed, {len(FRAMES)} expected")
    time = columns["time"]
    keep = judged(time, edges(time, columns["clk"], threshold), START_NS * 1e-9)
    stress, forward = worst(found, columns, time, keep)
    print(f"largest terminal pair: {stress[1]} {stress[2]} at {stress[3] * 1e9:.2f} ns")
    print(f"largest forward bias: {forward[1]} {forward[2]} at {forward[3] * 1e9:.2f} ns")
    print(f"devices = {len(found)}")
    for number, frame in enumerate(converted):
        print(f"code{number} = {frame.code}")
    print(f"device_stress_v = {stress[0]:.4f}")
    print(f"junction_forward_v = {forward[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, KeyError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
