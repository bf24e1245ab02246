"""Test-mode threshold against the normal-mode transition at the same DAC code.

Run by signoff as a command bench: each frame is one ngspice run of the whole converter, and the
frames run one after another, because signoff already runs other benches on every core.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from frames import BenchDataError, frames, logic_level, read_table  # noqa: E402
from runs import includes, run  # noqa: E402

CODE = 341
LSB = 0.5 / 1024
RESOLUTION_LSB = 0.2
CODE_MARGIN_LSB = 0.01
DISAGREE_MARGIN_LSB = 0.25
NEAR_CODES = 2
SLOPE_CODES = 4
MOST_FRAMES = 20
FARTHEST_TEST_LSB = 16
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


def slope(known):
    """Codes a volt from the two normal frames farthest apart, or one code an LSB while they span few codes."""
    low, high = min(known), max(known)
    if known[high] - known[low] < SLOPE_CODES:
        return 1 / LSB
    return (known[high] - known[low]) / (high - low)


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


def next_normal(normal):
    """Level of the next normal-mode frame: at the transition that the codes estimate, then halving their window."""
    resolution = RESOLUTION_LSB * LSB
    below, above = normal.observed()
    step = 1 / slope(normal.known)
    near = [(level, code) for level, code in normal.known.items() if abs(code - CODE + 0.5) <= NEAR_CODES]
    if not near:
        # a code stands for the middle of its bin, half a code above its transition
        level, code = min(normal.known.items(), key=lambda item: abs(item[1] - CODE + 0.5))
        return level + (CODE - 0.5 - code) * step

    low, high = code_window(near, step)
    if below is not None:
        low = max(low, below)
    if above is not None:
        high = min(high, above)
    if low >= high:
        # the codes point outside the frames' own bracket: halve the bracket, or step out from its one side
        if below is not None and above is not None:
            return (below + above) / 2
        return below + 2 * resolution if above is None else above - 2 * resolution

    # a window that is narrow enough still needs a frame on each side
    if high - low <= resolution * (1 + 1e-9):
        if below is None or low > below:
            return low
        if above is None or high < above:
            return high
    return (low + high) / 2


def next_test(test, normal):
    """Level of the next test-mode frame: the ends of the normal bracket, then steps that double outward, then halving."""
    resolution = RESOLUTION_LSB * LSB
    lowest, highest = normal.observed()
    below, above = test.observed()
    if below is None and above is None:
        return highest
    if below is not None and above is not None:
        return (below + above) / 2
    if below is None and above > lowest:
        return lowest

    if below is None:
        level = above - resolution * 2 ** (sum(count >= TEST_HALF for count in test.known.values()) - 2)
    else:
        level = below + resolution * 2 ** (sum(count < TEST_HALF for count in test.known.values()) - 1)
    if not lowest - FARTHEST_TEST_LSB * LSB <= level <= highest + FARTHEST_TEST_LSB * LSB:
        raise SearchError(f"no test-mode threshold within {FARTHEST_TEST_LSB} LSB of the normal transition")
    return level


def measure(run_frame):
    """Normal-mode transition into CODE and test-mode threshold, the normal one first.

    run_frame takes a level and a test flag, and returns the code, or the count of 1 decisions.
    """
    resolution = RESOLUTION_LSB * LSB
    normal = Transition(lambda code: code >= CODE)
    test = Transition(lambda count: count >= TEST_HALF)
    for _ in range(MOST_FRAMES):
        if not normal.known:
            # where an ideal converter has the transition
            normal.known[CODE * LSB] = run_frame(CODE * LSB, 0)
        elif not normal.done(resolution):
            level = next_normal(normal)
            normal.known[level] = run_frame(level, 0)
        else:
            level = next_test(test, normal)
            test.known[level] = run_frame(level, 1)
        if normal.done(resolution) and test.done(resolution):
            return normal.level(), test.level()

    raise SearchError(f"no bracket of {RESOLUTION_LSB} LSB for both modes after {MOST_FRAMES} frames")


def deck(level, test):
    start, frame = 187.5, 1000.0
    return "\n".join([
        "keelcolumn testmode frame",
        *includes(),
        f".param test={test} tcode={CODE}",
        "vgain2 GAIN2 0 0", "vgain1 GAIN1 0 {vddd}", "vgain0 GAIN0 0 0",
        f"vpix PIXEL 0 pwl(0 {VRST} {start + 93.75}n {VRST} {start + 98.75}n {VRST - level:.7f}"
        f" {start + 968.75}n {VRST - level:.7f} {start + 973.75}n {VRST})",
        ".option interp",
        f".tran 1n {(start + frame + 100) / 1000}u 0 {{maxstep}}",
        ".control", "run",
        "wrdata frames.txt v(PIXEL) v(DRDY) v(D9) v(D8) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)",
        ".endc", ".end", ""])


class Frames:
    """One ngspice run a frame, each in its own folder."""

    def __init__(self, folder):
        self.folder, self.count = folder, 0
        self.counts = {}
        self.threshold = logic_level("SIGNOFF_VDDD")

    def run(self, level, test):
        place = self.folder / f"frame{self.count:03d}"
        self.count += 1
        run(place, "frame", deck(level, test))
        found = frames(read_table(place / "frames.txt"), self.threshold)
        if len(found) != 1:
            raise SearchError(f"{place}: {len(found)} strobes, one expected")
        if test and found[0].code > 10:
            raise SearchError(f"{place}: a count of {found[0].code} test decisions, at most 10 expected")
        if test:
            self.counts[level] = found[0].code
        return found[0].code


def main():
    runner = Frames(Path(os.environ.get("SIGNOFF_DIR", ".")) / "frames")
    normal, threshold = measure(runner.run)
    print(f"normal_mv = {normal * 1e3:.5f}")
    print(f"test_mv = {threshold * 1e3:.5f}")
    print(f"frames = {runner.count}")
    print(f"error_lsb = {abs(threshold - normal) / LSB:.4f}")

    # counts of the test frames nearest the threshold on each side (10 and 0 for a comparator without memory)
    above = [runner.counts[level] for level in sorted(runner.counts) if level > threshold]
    below = [runner.counts[level] for level in sorted(runner.counts) if level < threshold]
    if above:
        print(f"count_above = {above[0]}")
    if below:
        print(f"count_below = {below[-1]}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, BenchDataError, KeyError) as error:
        print(f"Error: {error}")
        sys.exit(1)
