"""Error model of keelcolumn at one corner, against a transistor run of the eight 0 dB levels.

Run by signoff as a command bench. Block runs at the corner give the model its parameters, the
netlist that signoff gives the bench gives its capacitances, and one run of the whole converter
gives the codes that the model must meet. Every run is one ngspice process, one after another.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "model"))

from frames import BenchDataError  # noqa: E402
from runs import block_includes, run_deck  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def block(name, deck, wanted, extra="", repeated=()):
    """Run a block deck with the corner's header and netlist, and return its printed figures.

    The deck's title line is kept, its body follows the header and the netlist. A figure named
    in repeated is printed once for each of several levels and returns their mean; any other
    wanted figure printed twice fails.
    """
    text = (ROOT / deck).read_text() if isinstance(deck, Path) or deck.endswith(".sp") else deck
    title, _, body = text.partition("\n")
    work = folder() / name
    lines = [title, *block_includes(), extra, body]
    output = run_deck(work, name, "\n".join(lines))
    log = work / f"{name}.log"
    printed = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            printed.setdefault(match.group(1), []).append(value)
    figures = {}
    for figure, values in printed.items():
        if len(values) > 1 and figure in wanted and figure not in repeated:
            raise BenchDataError(f"the {name} block run printed {figure} {len(values)} times, see {log}")
        figures[figure] = float(np.mean(values))
    missing = [figure for figure in wanted if figure not in figures or not math.isfinite(figures[figure])]
    if missing:
        raise BenchDataError(f"the {name} block run printed no {', '.join(missing)}, see {log}")
    return figures


PLATES = [f"plate_{name}_{side}" for side in "pn" for name in ("s1i", "s2i", "s1ii", "s2ii", "b1i", "b1ii", "t2ii", "out")]


def plates():
    return block("plates", "benches/model/plates.sp",
                 ["vth_nfet", "vth_lvt", "cox_nfet", "cox_lvt", "ground_ohm", "mim_unit"] + PLATES,
                 ".options sparse", PLATES)


def transistor_codes():
    """Codes of the eight 0 dB levels of the convert bench, run here on the same netlist."""
    from frames import frames, logic_level, read_table
    from runs import includes, run

    work = folder() / "convert"
    deck = (ROOT / "benches" / "convert.sp").read_text()
    title, _, body = deck.partition("\n")
    body = body.replace(".include ../netlists/kc_logic.spice\n", "").replace(".include frame_harness.spice\n", "")
    run(work, "convert", "\n".join([title, *includes(), body]))
    found = frames(read_table(work / "frames.txt"), logic_level("SIGNOFF_VDDD"))
    if len(found) != 8:
        raise BenchDataError(f"the convert run completed {len(found)} frames of 8")
    return found


def main():
    from comparator_noise import comparator_noise
    from kcmodel.column import (COMPARATOR_OFFSET_SIGMA, FULL_SCALE, column, linearity, mismatch_columns, noise,
                                sndr, stack_gain)
    from kcmodel.column import tracking as converter_tracking

    vdda = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # block runs
    blocks = plates()
    blocks |= block("window", "benches/model/window.sp", ["step_0", "step_1", "held_p_0", "held_p_1", "held_n_0", "held_n_1"])
    blocks |= block("bootstrap", "benches/bootstrap.sp", ["ron_ohm"])
    blocks |= block("comparator", "benches/comparator.sp", ["cl_reset_ff", "offset_mv"])
    comparator = comparator_noise(folder() / "noise")
    blocks["noise_v"] = max(comparator["noise_rms_v"], comparator["noise_white_rms_v"])
    for name in ("ron_ohm", "ground_ohm", "cl_reset_ff", "offset_mv", "vth_nfet", "vth_lvt", "cox_nfet", "cox_lvt",
                 "mim_unit"):
        print(f"block_{name} = {blocks[name]:.6g}")
    print(f"block_comparator_noise_uv = {blocks['noise_v'] * 1e6:.4g}")
    print(f"block_reset_edge_share = {converter_tracking(blocks).rst_edge:.5f}")

    # the model's parameters, for scripts/plot_linearity.py
    (folder() / "blocks.json").write_text(json.dumps(blocks, indent=1))

    converter, found, added = column(text, blocks, vdda)
    for plate, farads in added.items():
        print(f"device_{plate}_ff = {farads * 1e15:.3f}")
    for gain, name in (("-6", "minus6"), ("0", "0"), ("+6", "plus6")):
        print(f"stack_gain_{name}db = {stack_gain(converter, gain):.5f}")

    # the eight 0 dB levels, model against transistors
    measured = transistor_codes()
    deltas = [frame.delta for frame in measured]
    modelled = converter.codes("0", deltas)
    for index, (frame, code) in enumerate(zip(measured, modelled)):
        print(f"level{index}_mv = {frame.delta * 1e3:.3f}")
        print(f"transistor_code{index} = {frame.code}")
        print(f"model_code{index} = {int(code)}")
    print(f"agreement_lsb = {max(abs(int(code) - frame.code) for frame, code in zip(measured, modelled))}")

    # noise estimate at +6 dB
    total, sampled, dac = noise(converter, found, blocks, kelvin)
    print(f"noise_sampling_uv = {sampled * 1e6:.4g}")
    print(f"noise_dac_uv = {dac * 1e6:.4g}")
    print(f"noise_uv = {total * 1e6:.4g}")

    # linearity and spectrum at 0 dB
    dnl, inl = linearity(converter)
    print(f"dnl_lsb = {abs(dnl).max():.4f}")
    print(f"dnl_min_lsb = {dnl.min():.4f}")
    print(f"dnl_max_lsb = {dnl.max():.4f}")
    print(f"inl_lsb = {abs(inl).max():.4f}")
    zero_db, _, _ = noise(converter, found, blocks, kelvin, "0")
    print(f"sndr_db = {sndr(converter, zero_db):.3f}")

    # mismatched columns
    worst_dnl, worst_inl = mismatch_columns(converter, found)
    print(f"columns_dnl_within_1lsb_pct = {100 * (worst_dnl < 1).mean():.2f}")
    print(f"columns_dnl_median_lsb = {np.median(worst_dnl):.4f}")
    print(f"columns_dnl_99pct_lsb = {np.percentile(worst_dnl, 99):.4f}")
    print(f"columns_inl_median_lsb = {np.median(worst_inl):.4f}")
    print(f"columns_inl_99pct_lsb = {np.percentile(worst_inl, 99):.4f}")

    # dark pixel at each gain, nominal, to set beside the ends bench
    for gain, name in (("-6", "minus6"), ("0", "0"), ("+6", "plus6")):
        print(f"dark_{name}db_code = {int(converter.codes(gain, [0.0])[0])}")

    # three-sigma comparator offsets: near full scale at +6 dB, and the dark pixel at each gain
    low_threshold = converter.threshold - 3 * COMPARATOR_OFFSET_SIGMA
    high_threshold = converter.threshold + 3 * COMPARATOR_OFFSET_SIGMA
    nominal = converter.threshold
    converter.threshold = low_threshold
    near = int(converter.codes("+6", [0.9 * FULL_SCALE["+6"]])[0])
    converter.threshold = high_threshold
    dark = {gain: int(converter.codes(gain, [0.0])[0]) for gain in ("-6", "0", "+6")}
    converter.threshold = nominal
    print(f"near_scale_code = {near}")
    for gain, name in (("-6", "minus6"), ("0", "0"), ("+6", "plus6")):
        print(f"dark_offset_{name}db_code = {dark[gain]}")
    print(f"dark_offset_code = {min(dark.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchDataError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
