"""Decks that a command bench writes and runs itself, one folder a run: whole converters and single blocks."""

import os
import re
import subprocess
from pathlib import Path

from frames import BenchDataError

ROOT = Path(__file__).resolve().parents[2]
FAILED = re.compile(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted")


def includes():
    """The converter, its logic block, the frame harness and the sign-off's header, in that order."""
    return [
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include logic.spice",
        f".include {ROOT}/benches/frame_harness.spice",
        # the header comes after the harness, so that a corner's maxstep replaces its default
        f".include {os.environ['SIGNOFF_HEADER']}",
    ]


def block_includes():
    """The sign-off's header and netlist, for a deck of single blocks."""
    return f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"


def run_deck(folder, name, text):
    """Write name.sp in folder, run ngspice on it and return its log; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode or FAILED.search(output):
        raise BenchDataError(f"ngspice failed, see {log}")
    return output


def run(folder, name, text):
    """Write the deck name.sp with the logic block beside it in folder, run ngspice, and fail loudly."""
    folder.mkdir(parents=True, exist_ok=True)
    logic = (ROOT / "netlists" / "kc_logic.spice").read_text()
    (folder / "logic.spice").write_text(re.sub(r"\$ROOT\b", str(ROOT), logic))
    run_deck(folder, name, text)
