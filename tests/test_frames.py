import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from frames import BenchDataError, Frame, fit_error, frames, logic_level, ratio_error_pct, read_table, spread, window_peak  # noqa: E402

VDDD = 1.8
NAMES = ["pixel", "drdy"] + [f"d{bit}" for bit in range(9, -1, -1)]


def bench_table(codes, levels, step_ns=2.0):
    """A table like the benches write: frame k from 187.5 + 1000 k ns, its code strobed in frame k + 1."""
    start = 187.5
    time = np.arange(0, start + 1000 * (len(codes) + 1) + 100, step_ns) * 1e-9
    pixel = np.full(time.shape, 1.35)
    drdy = np.zeros(time.shape)
    bits = {name: np.zeros(time.shape) for name in NAMES[2:]}
    for frame, (code, (vrst, vsig)) in enumerate(zip(codes, levels)):
        begin = (start + 1000 * frame) * 1e-9
        window = (time >= begin) & (time < begin + 1e-6)
        pixel[window] = np.where(time[window] < begin + 96e-9, vrst, vsig)
        shown = (time >= begin + 1e-6) & (time < begin + 2e-6)
        drdy[shown & (time < begin + 1e-6 + 62.5e-9)] = VDDD
        for position, name in enumerate(NAMES[2:]):
            bits[name][shown] = VDDD * ((code >> (9 - position)) & 1)
    return {"time": time, "pixel": pixel, "drdy": drdy} | bits


def write_table(path, table):
    columns = ["time"] + [name for name in table if name != "time"]
    lines = [" ".join(["time"] + [f"v({name})" for name in columns[1:]])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*(table[name] for name in columns))]
    path.write_text("\n".join(lines) + "\n")


def test_codes_and_levels_known_answer():
    found = frames(bench_table([3, 682], [(1.35, 1.10), (1.20, 1.15)]), VDDD / 2)
    assert [frame.code for frame in found] == [3, 682]
    assert found[0].delta == pytest.approx(0.25, abs=1e-9)
    assert found[1].delta == pytest.approx(0.05, abs=1e-9)
    assert found[0].vrst == pytest.approx(1.35)


def test_read_table_round_trip(tmp_path):
    path = tmp_path / "frames.txt"
    write_table(path, bench_table([512], [(1.35, 1.1)]))
    assert [frame.code for frame in frames(read_table(path), VDDD / 2)] == [512]


def test_fit_error_known_answer():
    levels = [0.05 * step for step in range(1, 9)]
    codes = [round(2048 * level) + 7 for level in levels]
    assert fit_error(levels, codes) == pytest.approx(0.0, abs=0.5)
    codes[4] += 8
    assert 5.0 < fit_error(levels, codes) < 8.0


def test_fit_error_needs_rising_codes():
    with pytest.raises(BenchDataError):
        fit_error([0.1, 0.2, 0.3], [300, 200, 100])


def test_spread_both_orders():
    assert spread([510, 513, 511]) == 3
    assert spread([513, 510, 511]) == 3


def test_ratio_error_both_orders():
    assert ratio_error_pct(200, 600, 100, 300, 2.0) == pytest.approx(0.0)
    assert ratio_error_pct(200, 620, 100, 300, 2.0) == pytest.approx(5.0)
    assert ratio_error_pct(200, 580, 100, 300, 2.0) == pytest.approx(5.0)
    assert ratio_error_pct(100, 300, 100, 300, 2.0) == pytest.approx(50.0)
    assert ratio_error_pct(600, 200, 100, 300, 2.0) == pytest.approx(200.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        read_table(tmp_path / "frames.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "frames.txt"
    write_table(path, bench_table([512], [(1.35, 1.1)]))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(BenchDataError):
        read_table(path)


def test_half_level_bit_fails():
    table = bench_table([512], [(1.35, 1.1)])
    table["d9"] = np.where(table["d9"] > 0, VDDD / 2, 0.0)
    with pytest.raises(BenchDataError):
        frames(table, VDDD / 2)


def test_missing_column_fails():
    table = bench_table([512], [(1.35, 1.1)])
    del table["d0"]
    with pytest.raises(BenchDataError):
        frames(table, VDDD / 2)


def test_logic_level_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(BenchDataError):
        logic_level("SIGNOFF_VDDD")


def run_figures(bench, folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDDD": str(VDDD)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "figures.py"), bench],
                          env=environment, capture_output=True, text=True)


def test_cds_figures(tmp_path):
    levels = [(1.35, 0.9), (1.35, 0.9)] + [(vrst, vrst - 0.25) for vrst in (1.2, 1.3, 1.4, 1.5)]
    write_table(tmp_path / "frames.txt", bench_table([930, 932, 515, 514, 517, 516], levels))
    done = run_figures("cds", tmp_path)
    assert done.returncode == 0, done.stdout
    assert "first_frame_lsb = 2" in done.stdout
    assert "shift_lsb = 3" in done.stdout


def test_cds_first_frame_either_way(tmp_path):
    levels = [(1.35, 0.9)] * 2 + [(1.35, 1.1)] * 4
    for codes, text in (([935, 932], "first_frame_lsb = 3"), ([932, 935], "first_frame_lsb = 3")):
        write_table(tmp_path / "frames.txt", bench_table(codes + [512] * 4, levels))
        done = run_figures("cds", tmp_path)
        assert done.returncode == 0, done.stdout
        assert text in done.stdout
        assert "shift_lsb = 0" in done.stdout


def test_cds_sweep_figures(tmp_path):
    levels = [(1.35, 1.1)] + [(vrst, vrst - 0.25) for vrst in (1.2, 1.35, 1.5)]
    write_table(tmp_path / "frames.txt", bench_table([512, 511, 513, 510], levels))
    done = run_figures("cds_sweep", tmp_path)
    assert done.returncode == 0, done.stdout
    assert "shift_lsb = 3" in done.stdout
    assert "first_frame_lsb = 1" in done.stdout
    write_table(tmp_path / "frames.txt", bench_table([512, 511, 513], levels[:3]))
    assert run_figures("cds_sweep", tmp_path).returncode != 0


def test_ends_and_offset_figures(tmp_path):
    levels = [(1.35, 1.35), (1.35, 1.125), (1.5, 0.5), (1.35, 1.35), (1.35, 1.35)]
    write_table(tmp_path / "frames.txt", bench_table([21, 935, 1023, 17, 14], levels))
    done = run_figures("ends", tmp_path)
    assert done.returncode == 0, done.stdout
    for text in ("dark_code = 21", "top_code = 935", "overrange_code = 1023", "dark_0db_code = 17",
                 "dark_minus6_code = 14"):
        assert text in done.stdout
    table = bench_table([522], [(1.35, 1.1)])
    table["vin"] = table["pixel"]
    table["xadc.xboostr.gate"] = table["pixel"] + 1.7
    # a bump inside the SIG booster's tracking window, and a higher one after the frame
    bump = ((table["time"] > 350e-9) & (table["time"] < 360e-9)) * 0.6 + (table["time"] > 1.2e-6) * 0.9
    table["xadc.xboosts.gate"] = table["pixel"] + 1.7 + bump
    write_table(tmp_path / "frames.txt", table)
    done = run_figures("offset", tmp_path)
    assert done.returncode == 0, done.stdout
    assert "dark_minus6_code" not in done.stdout
    assert "input_mv = 4.88" in done.stdout
    assert "boost_vgs_max_v = 2.3" in done.stdout
    write_table(tmp_path / "frames.txt", bench_table([], []))
    assert run_figures("offset", tmp_path).returncode != 0


def test_gain_figures(tmp_path):
    codes = [100, 400, 200, 806, 50, 200]
    levels = [(1.35, 1.35 - delta) for delta in (0.05, 0.2) * 3]
    write_table(tmp_path / "frames.txt", bench_table(codes, levels))
    done = run_figures("gain", tmp_path)
    assert done.returncode == 0, done.stdout
    assert "plus6_error_pct = 1" in done.stdout
    assert "minus6_error_pct = 0" in done.stdout


def test_figures_fail_without_data(tmp_path):
    done = run_figures("convert", tmp_path)
    assert done.returncode != 0
    assert "Error" in done.stdout


def gate_table(peaks):
    """A gate that sits 1.7 V above VIN, with one bump of the given height in each frame's window."""
    time = np.arange(0, 3000, 1.0) * 1e-9
    vin = np.full(time.shape, 1.2)
    gate = vin + 1.7
    for frame, peak in enumerate(peaks):
        gate[(time >= (1000 * frame + 50) * 1e-9) & (time <= (1000 * frame + 60) * 1e-9)] = 1.2 + peak
    return {"time": time, "gate": gate, "vin": vin}


def test_window_peak_known_answer_both_orders():
    found = [Frame(0.0, 0, 1.2, 1.0), Frame(1000.0, 0, 1.2, 1.0)]
    assert window_peak(gate_table([2.4, 1.8]), found, "gate", "vin", [(20, 90)]) == pytest.approx(2.4)
    assert window_peak(gate_table([1.8, 2.4]), found, "gate", "vin", [(20, 90)]) == pytest.approx(2.4)
    assert window_peak(gate_table([2.4, 1.8]), found, "gate", "vin", [(100, 200)]) == pytest.approx(1.7)


def test_window_peak_needs_its_columns_and_data():
    found = [Frame(0.0, 0, 1.2, 1.0)]
    with pytest.raises(BenchDataError):
        window_peak(gate_table([2.0]), found, "other", "vin", [(20, 90)])
    with pytest.raises(BenchDataError):
        window_peak(gate_table([2.0]), found, "gate", "vin", [(5000, 6000)])
    with pytest.raises(BenchDataError):
        window_peak(gate_table([2.0]), [], "gate", "vin", [(20, 90)])
