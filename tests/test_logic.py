import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic import LogicBenchError, main, parse, run  # noqa: E402

BENCH_LOG = """\
case random level at 0 dB                                   checked  330  missed    0
comparator misses 0
failures = 0
checked = 1364
/work/benches/logic/kc_sar_tb.sv:527: $finish called at 1395908250 (1ps)
"""


def test_bench_log_parses():
    assert parse(BENCH_LOG, ["failures", "checked"]) == {"failures": 0, "checked": 1364}


def test_other_names_are_ignored():
    assert parse("offset = -3.5\nreset_unknowns = 20\n", ["reset_unknowns"]) == {"reset_unknowns": 20}


@pytest.mark.parametrize("text", [
    BENCH_LOG.replace("checked = 1364", "checked = 13x4"),
    BENCH_LOG.replace("failures = 0", "failures = "),
    BENCH_LOG.replace("failures = 0", "failures = -1"),
    BENCH_LOG.replace("checked = 1364", "checked = 1.5e3"),
])
def test_garbled_line_fails(text):
    with pytest.raises(LogicBenchError, match="unparsed"):
        parse(text, ["failures", "checked"])


def test_missing_line_fails():
    with pytest.raises(LogicBenchError, match="no line for checked"):
        parse(BENCH_LOG.replace("checked = 1364\n", ""), ["failures", "checked"])


def test_twice_printed_line_fails():
    with pytest.raises(LogicBenchError, match="twice"):
        parse(BENCH_LOG + "failures = 0\n", ["failures", "checked"])


def test_failed_tool_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="exited with 1"):
        run(["false"], tmp_path, tmp_path / "false.log")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main() == 1
    assert capsys.readouterr().out == ""
