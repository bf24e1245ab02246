"""Figures of a keelcolumn frame bench: python3 benches/post/figures.py BENCH

Reads frames.txt in $SIGNOFF_DIR and prints 'name = value' lines.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from frames import (RESET_TRACKING_NS, SIGNAL_TRACKING_NS, BenchDataError, fit_error, frames, logic_level,  # noqa: E402
                    ratio_error_pct, read_table, spread, window_peak)

LSB_MV_0DB = 500.0 / 1024


def expect(found, count, bench):
    if len(found) < count:
        raise BenchDataError(f"bench {bench} needs {count} completed frames and found {len(found)}")


def convert(found, table):
    expect(found, 3, "convert")
    yield "frames", len(found)
    yield "error_lsb", fit_error([frame.delta for frame in found], [frame.code for frame in found])
    for index, frame in enumerate(found):
        yield f"code{index}", frame.code


def cds(found, table):
    """Frames 0 and 1 at DeltaV 0.45 V, the first after reset and a later one; frames 2 to 5 the VRST sweep."""
    expect(found, 6, "cds")
    codes = [frame.code for frame in found[:6]]
    yield "first_frame_lsb", abs(codes[0] - codes[1])
    yield "shift_lsb", spread(codes[2:6])
    for index, code in enumerate(codes):
        yield f"code{index}", code


def cds_sweep(found, table):
    """Frame 0 leads, frames 1 to 3 the VRST sweep; frame 2 repeats frame 0's input."""
    expect(found, 4, "cds_sweep")
    codes = [frame.code for frame in found[:4]]
    yield "shift_lsb", spread(codes[1:4])
    yield "first_frame_lsb", abs(codes[0] - codes[2])
    for index, code in enumerate(codes):
        yield f"code{index}", code


def gain(found, table):
    """Frames 0 and 1 at 0 dB, 2 and 3 at +6 dB, 4 and 5 at -6 dB, each pair at DeltaV 0.05 and 0.2 V."""
    expect(found, 6, "gain")
    codes = [frame.code for frame in found[:6]]
    yield "plus6_error_pct", ratio_error_pct(codes[2], codes[3], codes[0], codes[1], 2.0)
    yield "minus6_error_pct", ratio_error_pct(codes[4], codes[5], codes[0], codes[1], 0.5)
    for index, code in enumerate(codes):
        yield f"code{index}", code


def ends(found, table):
    """+6 dB: DeltaV 0, 0.225 V and 1.0 V; then DeltaV 0 at 0 dB and at -6 dB."""
    expect(found, 5, "ends")
    yield "dark_code", found[0].code
    yield "top_code", found[1].code
    yield "overrange_code", found[2].code
    yield "dark_0db_code", found[3].code
    yield "dark_minus6_code", found[4].code


def offset(found, table):
    """Frame 0 at 0 dB and DeltaV 0.25 V."""
    expect(found, 1, "offset")
    frame = found[0]
    yield "input_mv", frame.code * LSB_MV_0DB - 1e3 * frame.delta
    yield "code", frame.code
    yield "boost_vgs_max_v", max(window_peak(table, found[:1], "xadc.xboostr.gate", "vin", [RESET_TRACKING_NS]),
                                 window_peak(table, found[:1], "xadc.xboosts.gate", "vin", [SIGNAL_TRACKING_NS]))


BENCHES = {"convert": convert, "cds": cds, "cds_sweep": cds_sweep, "gain": gain, "ends": ends, "offset": offset}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: figures.py {'|'.join(BENCHES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "frames.txt")
    for name, value in BENCHES[argv[1]](frames(table, logic_level("SIGNOFF_VDDD")), table):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"Error: {error}")
        sys.exit(1)
