"""Test-mode threshold against the normal-mode transition at the same DAC code.

Run by signoff as a command bench: each frame is one ngspice run of the whole converter,
and each round runs its frames side by side.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from frames import BenchDataError, frames, logic_level, read_table  # noqa: E402

CODE = 341
LSB = 0.5 / 1024
COARSE_FRAMES = 3
FRAMES_A_ROUND = 4
MOST_ROUNDS = 6
RESOLUTION_LSB = 0.2
VRST = 1.35
TEST_HALF = 5


class SearchError(Exception):
    pass


def bracket(levels, outcomes, above):
    """(low, high): the adjacent levels where outcome changes from not above to above."""
    pairs = sorted(zip(levels, outcomes))
    flags = [above(outcome) for _, outcome in pairs]
    if flags != sorted(flags):
        raise SearchError(f"outcomes are not monotonic in DeltaV: {pairs}")
    if not any(flags):
        return pairs[-1][0], None
    if all(flags):
        return None, pairs[0][0]
    first = flags.index(True)
    return pairs[first - 1][0], pairs[first][0]


def spread_levels(low, high, count):
    step = (high - low) / (count - 1)
    return [low + index * step for index in range(count)]


def inside(low, high, count):
    step = (high - low) / (count + 1)
    return [low + (index + 1) * step for index in range(count)]


def search(run_round, centre, span, above, resolution):
    """Transition level found in rounds of frames: the first spans centre +- span, later ones fill the bracket."""
    levels = spread_levels(centre - span, centre + span, FRAMES_A_ROUND)
    known = dict(zip(levels, run_round(levels)))
    for _ in range(MOST_ROUNDS):
        low, high = bracket(list(known), list(known.values()), above)
        if low is not None and high is not None and high - low <= resolution:
            return (low + high) / 2
        if low is None:
            levels = spread_levels(high - 2 * span, high - span / FRAMES_A_ROUND, FRAMES_A_ROUND)
        elif high is None:
            levels = spread_levels(low + span / FRAMES_A_ROUND, low + 2 * span, FRAMES_A_ROUND)
        else:
            levels = inside(low, high, FRAMES_A_ROUND)
        known |= dict(zip(levels, run_round(levels)))
    raise SearchError(f"no transition within {resolution * 1e3:.3g} mV after {MOST_ROUNDS} more rounds")


def interpolate(levels, codes, target):
    """First estimate of the level at which the code reaches target, from one coarse round."""
    pairs = sorted(zip(levels, codes))
    for (low, low_code), (high, high_code) in zip(pairs, pairs[1:]):
        if low_code < target <= high_code:
            return low + (high - low) * (target - low_code) / (high_code - low_code)
    raise SearchError(f"code {target} lies outside the coarse round: {pairs}")


def deck(level, test):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    start, frame = 187.5, 1000.0
    return "\n".join([
        "keelcolumn testmode frame",
        f".include {header}",
        f".include {netlist}",
        ".include logic.spice",
        f".include {ROOT}/benches/frame_harness.spice",
        f".param test={test} tcode={CODE}",
        "vgain2 GAIN2 0 0", "vgain1 GAIN1 0 {vddd}", "vgain0 GAIN0 0 0",
        f"vpix PIXEL 0 pwl(0 {VRST} {start + 93.75}n {VRST} {start + 98.75}n {VRST - level:.7f}"
        f" {start + 968.75}n {VRST - level:.7f} {start + 973.75}n {VRST})",
        ".option interp",
        f".tran 1n {(start + frame + 100) / 1000}u",
        ".control", "run",
        "wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)",
        ".endc", ".end", ""])


class Frames:
    """One ngspice run a frame, each in its own folder."""

    def __init__(self, folder):
        self.folder, self.count = folder, 0
        logic = (ROOT / "netlists" / "kc_logic.spice").read_text()
        self.logic = re.sub(r"\$ROOT\b", str(ROOT), logic)
        self.threshold = logic_level("SIGNOFF_VDDD")

    def one(self, job):
        number, level, test = job
        place = self.folder / f"frame{number:03d}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "logic.spice").write_text(self.logic)
        (place / "frame.sp").write_text(deck(level, test))
        with open(place / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "frame.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        text = (place / "run.log").read_text(errors="replace")
        if done.returncode or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", text):
            raise SearchError(f"ngspice failed in {place}")
        found = frames(read_table(place / "frames.txt"), self.threshold)
        if len(found) != 1:
            raise SearchError(f"{place}: {len(found)} strobes, one expected")
        return found[0].code

    def round(self, levels, test):
        jobs = [(self.count + index, level, test) for index, level in enumerate(levels)]
        self.count += len(levels)
        with ThreadPoolExecutor(len(jobs)) as pool:
            return list(pool.map(self.one, jobs))


def main():
    runner = Frames(Path(os.environ.get("SIGNOFF_DIR", ".")) / "frames")
    ideal = CODE * LSB
    coarse = spread_levels(ideal - 40 * LSB, ideal + 40 * LSB, COARSE_FRAMES)
    estimate = interpolate(coarse, runner.round(coarse, 0), CODE)
    normal = search(lambda levels: runner.round(levels, 0), estimate, 1.0 * LSB, lambda code: code >= CODE,
                    RESOLUTION_LSB * LSB)
    threshold = search(lambda levels: runner.round(levels, 1), normal, 0.5 * LSB, lambda count: count >= TEST_HALF,
                       RESOLUTION_LSB * LSB)
    print(f"normal_mv = {normal * 1e3:.5f}")
    print(f"test_mv = {threshold * 1e3:.5f}")
    print(f"frames = {runner.count}")
    print(f"error_lsb = {abs(threshold - normal) / LSB:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, BenchDataError, KeyError) as error:
        print(f"Error: {error}")
        sys.exit(1)
