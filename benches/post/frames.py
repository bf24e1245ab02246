"""Codes and pixel levels of the frames that a keelcolumn bench wrote with wrdata."""

import math
import os
import re
from dataclasses import dataclass

import numpy as np

FRAME_NS = 1000.0
RESET_SAMPLED_NS = 85.0     # inside the RST window, half cycles 0 to 2
SIGNAL_SAMPLED_NS = 210.0   # inside the SIG window, half cycles 4 to 6
CODE_READ_NS = 31.25        # middle of the strobe's clock cycle
RESET_TRACKING_NS = (20.0, 90.0)     # RST booster on, away from the edges of half cycles 0 to 2
SIGNAL_TRACKING_NS = (145.0, 215.0)  # SIG booster on, half cycles 4 to 6
BITS = [f"d{bit}" for bit in range(9, -1, -1)]


class BenchDataError(Exception):
    pass


@dataclass
class Frame:
    start_ns: float
    code: int
    vrst: float
    vsig: float

    @property
    def delta(self):
        return self.vrst - self.vsig


def read_table(path):
    """{column: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise BenchDataError(f"no bench data: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise BenchDataError(f"{path} holds {len(lines)} lines, too few for a frame")
    names = [re.sub(r"^v\((.*)\)$", r"\1", word).lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise BenchDataError(f"{path}:{number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchDataError(f"{path}:{number} is not a row of numbers") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchDataError(f"{path} holds values that are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def logic_level(name):
    """Half of the logic supply of the corner that the bench ran at."""
    volts = os.environ.get(name)
    if volts is None:
        raise BenchDataError(f"{name} is not set, so the logic threshold is unknown")
    return float(volts) / 2


def bit(value, threshold, what):
    if abs(value - threshold) < 0.6 * threshold:
        raise BenchDataError(f"{what} is {value:.3g} V, neither low nor high")
    return int(value > threshold)


def rising_edges(time, values, threshold):
    above = values > threshold
    return [float(time[index + 1]) for index in np.flatnonzero(~above[:-1] & above[1:])]


def at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise BenchDataError(f"no data at {when * 1e9:.1f} ns")
    return float(np.interp(when, time, values))


def frames(table, threshold):
    """One Frame for each strobe: the code it presents and the levels sampled in the frame before it."""
    for name in ("time", "pixel", "drdy", *BITS):
        if name not in table:
            raise BenchDataError(f"the bench data has no column {name}")
    time = table["time"]
    found = []
    for strobe in rising_edges(time, table["drdy"], threshold):
        start = strobe - FRAME_NS * 1e-9
        read = strobe + CODE_READ_NS * 1e-9
        if bit(at(time, table["drdy"], read), threshold, "drdy") != 1:
            raise BenchDataError(f"the strobe at {strobe * 1e9:.1f} ns is shorter than half a cycle")
        code = 0
        for name in BITS:
            code = 2 * code + bit(at(time, table[name], read), threshold, f"{name} at {read * 1e9:.1f} ns")
        found.append(Frame(start * 1e9, code, at(time, table["pixel"], start + RESET_SAMPLED_NS * 1e-9),
                           at(time, table["pixel"], start + SIGNAL_SAMPLED_NS * 1e-9)))
    return found


def window_peak(table, found, column, reference, windows):
    """Largest column - reference inside the given windows (ns from each frame's start)."""
    for name in (column, reference):
        if name not in table:
            raise BenchDataError(f"the bench data has no column {name}")
    if not found:
        raise BenchDataError("no frame to measure")
    time, difference = table["time"], table[column] - table[reference]
    peaks = []
    for frame in found:
        for start, stop in windows:
            inside = (time >= (frame.start_ns + start) * 1e-9) & (time <= (frame.start_ns + stop) * 1e-9)
            if not inside.any():
                raise BenchDataError(f"no data in the window {start} to {stop} ns of the frame at {frame.start_ns:.1f} ns")
            peaks.append(float(difference[inside].max()))
    return max(peaks)


def fit_error(levels, codes):
    """Largest distance of a code from the least-squares line through all codes, in LSB."""
    if len(levels) != len(codes) or len(levels) < 3:
        raise BenchDataError("a gain and offset fit needs three or more frames")
    slope, offset = np.polyfit(np.asarray(levels, float), np.asarray(codes, float), 1)
    if not math.isfinite(slope) or slope <= 0:
        raise BenchDataError(f"the codes do not rise with DeltaV (slope {slope:.3g})")
    return float(max(abs(code - (slope * level + offset)) for level, code in zip(levels, codes)))


def spread(codes):
    if not codes:
        raise BenchDataError("no frame to compare")
    return max(codes) - min(codes)


def ratio_error_pct(low, high, reference_low, reference_high, factor):
    """How far a code difference lies from factor times the reference difference, in percent."""
    reference = reference_high - reference_low
    if reference <= 0:
        raise BenchDataError(f"the reference codes do not rise ({reference_low}, {reference_high})")
    return 100 * abs((high - low) / (factor * reference) - 1)
