"""Test-mode threshold against the normal-mode transition at the same DAC code.

Run by signoff as a command bench: each frame is one ngspice run of the whole converter,
and each round runs its frames side by side.
"""

import math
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
COARSE_SPAN_LSB = 40
AT_ONCE = 3
MOST_ROUNDS = 6
RESOLUTION_LSB = 0.2
CODE_MARGIN_LSB = 0.01
DISAGREE_MARGIN_LSB = 0.25
TEST_MARGIN_LSB = 0.2
TEST_START_LSB = 0.5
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


def line(levels, codes):
    """Level at which the line through two coarse frames reaches CODE, and the line's slope in codes a volt."""
    (low, low_code), (high, high_code) = sorted(zip(levels, codes))
    slope = (high_code - low_code) / (high - low)
    if slope <= 0:
        raise SearchError(f"the coarse codes do not rise with DeltaV: {low_code} at {low:.5f} V, "
                          f"{high_code} at {high:.5f} V")
    # a code stands for the middle of its bin, half a code above its transition
    return low + (CODE - 0.5 - low_code) / slope, slope


def clip(window, observed):
    """The part of window that the observed bracket leaves open, and whether each end still needs a frame."""
    low, high = window
    below, above = observed
    least, touch = 2 * RESOLUTION_LSB * LSB, 0.01 * LSB

    # a window outside the bracket moves to its edge and grows, so that repeated misses widen the search
    if below is not None and high <= below + touch:
        low, high = below, below + max(below - low, least)
    if above is not None and low >= above - touch:
        low, high = above - max(high - above, least), above

    if below is not None and low <= below:
        low = below
    if above is not None and high >= above:
        high = above
    return low, high, below is None or low > below, above is None or high < above


def plan(window, observed, count):
    """Levels for count frames that cut the open part of window into equal pieces, and the size of a piece."""
    low, high, open_low, open_high = clip(window, observed)
    pieces = count + 1 - open_low - open_high
    if pieces < 1:
        return [(low + high) / 2], math.inf
    piece = (high - low) / pieces
    first = low if open_low else low + piece
    return [first + index * piece for index in range(count)], piece


def needed(window, observed, resolution):
    for count in range(1, AT_ONCE + 1):
        if plan(window, observed, count)[1] <= resolution:
            return count
    return AT_ONCE


def code_window(near, step):
    """Where the codes of the frames near the transition put it, taking every code as step wide."""
    low = max(level - (code - CODE + 1) * step for level, code in near)
    high = min(level - (code - CODE) * step for level, code in near)
    if low <= high:
        return low - CODE_MARGIN_LSB * LSB, high + CODE_MARGIN_LSB * LSB

    # codes that disagree show the steps are uneven here, so the window widens around the disagreement
    return high - DISAGREE_MARGIN_LSB * LSB, low + DISAGREE_MARGIN_LSB * LSB


class Transition:
    def __init__(self, above):
        self.above = above
        self.known = {}

    def observed(self):
        if not self.known:
            return None, None
        return bracket(list(self.known), list(self.known.values()), self.above)

    def done(self, resolution):
        low, high = self.observed()
        return low is not None and high is not None and high - low <= resolution * (1 + 1e-9)

    def level(self):
        low, high = self.observed()
        return (low + high) / 2


def search(run_round, estimate, slope, coarse):
    """Normal-mode transition into CODE and test-mode threshold, found together in rounds of frames.

    run_round takes a list of (level, test) and returns the code, or the count of 1 decisions, of each.
    """
    resolution = RESOLUTION_LSB * LSB
    step = 1 / slope
    normal = Transition(lambda code: code >= CODE)
    test = Transition(lambda count: count >= TEST_HALF)
    normal.known.update(coarse)
    near = []

    for _ in range(MOST_ROUNDS):
        jobs = []

        # normal estimate
        if near:
            window = code_window(near, step)
            count = needed(window, normal.observed(), resolution)
        else:
            # frames 1 / AT_ONCE of a code apart, so that their codes together place the transition that finely
            half = step * (AT_ONCE - 1) / (2 * AT_ONCE)
            window = (estimate - half, estimate + half)
            count = AT_ONCE
        if normal.done(resolution):
            low, high = normal.observed()
        else:
            low, high, _, _ = clip(window, normal.observed())
        testing = not test.done(resolution) and high - low <= TEST_START_LSB * LSB

        # normal frames, leaving the test search one
        if not normal.done(resolution):
            if testing and not test.known:
                count = min(count, AT_ONCE - 1)
            jobs += [(level, 0) for level in plan(window, normal.observed(), count)[0]]

        # test frames around the normal estimate
        if testing and len(jobs) < AT_ONCE:
            margin = TEST_MARGIN_LSB * LSB
            window = (low - margin, high + margin)
            count = min(needed(window, test.observed(), resolution), AT_ONCE - len(jobs))
            jobs += [(level, 1) for level in plan(window, test.observed(), count)[0]]

        for (level, mode), outcome in zip(jobs, run_round(jobs)):
            if mode:
                test.known[level] = outcome
            else:
                normal.known[level] = outcome
                near.append((level, outcome))
        if normal.done(resolution) and test.done(resolution):
            return normal.level(), test.level()

    raise SearchError(f"no bracket of {RESOLUTION_LSB} LSB for both modes after {MOST_ROUNDS} rounds "
                      "past the coarse one")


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
        if test and found[0].code > 10:
            raise SearchError(f"{place}: a count of {found[0].code} test decisions, at most 10 expected")
        return found[0].code

    def round(self, jobs):
        jobs = [(self.count + index, level, test) for index, (level, test) in enumerate(jobs)]
        self.count += len(jobs)
        with ThreadPoolExecutor(min(len(jobs), AT_ONCE)) as pool:
            return list(pool.map(self.one, jobs))


def measure(run_round):
    """Normal-mode transition and test-mode threshold, from two coarse frames and then the search."""
    coarse = [(CODE - COARSE_SPAN_LSB) * LSB, (CODE + COARSE_SPAN_LSB) * LSB]
    codes = run_round([(level, 0) for level in coarse])
    estimate, slope = line(coarse, codes)
    return search(run_round, estimate, slope, dict(zip(coarse, codes)))


def main():
    runner = Frames(Path(os.environ.get("SIGNOFF_DIR", ".")) / "frames")
    normal, threshold = measure(runner.round)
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
