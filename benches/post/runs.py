"""Whole-converter decks that a command bench writes and runs itself, one folder a run."""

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


def run(folder, name, text):
    """Write the deck name.sp with the logic block beside it in folder, run ngspice, and fail loudly."""
    folder.mkdir(parents=True, exist_ok=True)
    logic = (ROOT / "netlists" / "kc_logic.spice").read_text()
    (folder / "logic.spice").write_text(re.sub(r"\$ROOT\b", str(ROOT), logic))
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode or FAILED.search(log.read_text(errors="replace")):
        raise BenchDataError(f"ngspice failed, see {log}")
