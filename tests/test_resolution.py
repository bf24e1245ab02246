import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "resolution.py"


def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


def leave_run(folder, bench, corner, codes, cpu="12.5 0.5"):
    place = folder / f"{bench}.{corner}" / "spec" / bench / corner
    place.mkdir(parents=True)
    lines = ["frames = 8"] + [f"code{index} = {code}" for index, code in enumerate(codes)]
    (place / "post.log").write_text("\n".join(lines) + "\n")
    (folder / f"{bench}.{corner}.cpu").write_text(f"Command exited with non-zero status 1\n{cpu}\n")


def test_runs_pair_each_corner_with_a_four_times_finer_step():
    done = run("runs", "convert", "--", "tt", "ss_cold")
    assert done.returncode == 0, done.stdout
    assert done.stdout.split() == ["convert.tt", "convert.tt_step250p", "convert.ss_cold", "convert.ss_cold_step250p"]


def test_runs_need_the_corner():
    done = run("runs", "convert", "--", "slow_nowhere")
    assert done.returncode != 0
    assert "no corner slow_nowhere_step250p" in done.stdout


def test_table_compares_codes_and_reads_cpu(tmp_path):
    leave_run(tmp_path, "convert", "tt", [81, 203, 325])
    leave_run(tmp_path, "convert", "tt_step250p", [81, 204, 325], cpu="20 1")
    leave_run(tmp_path, "convert", "ss_cold", [80, 199, 320])
    leave_run(tmp_path, "convert", "ss_cold_step250p", [80, 199, 320])
    done = run("table", tmp_path)
    assert done.returncode == 0, done.stdout
    assert "| code1 | 199 | 199 | 203 | 204 |" in done.stdout
    assert "| CPU s | 13 | 13 | 13 | 21 |" in done.stdout
    assert "tt at 1 ns against 0.25 ns: 1 of 3 codes differ (code1 203 against 204)" in done.stdout
    assert "ss_cold at 1 ns against 0.25 ns: the same codes" in done.stdout


def test_table_fails_on_a_run_without_codes(tmp_path):
    leave_run(tmp_path, "convert", "tt", [81, 203, 325])
    (tmp_path / "convert.tt_step250p.cpu").write_text("20 1\n")
    done = run("table", tmp_path)
    assert done.returncode != 0
    assert "left no figures" in done.stdout
