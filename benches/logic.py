"""Self-checking bench and reset test of kc_sar in Icarus, as one command bench with no corners."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "kc_sar.sv"
MINUTES = 5
FIGURES = ["failures", "checked", "reset_unknowns"]

# the RTL goes last, so that it takes the benches' timescale
RUNS = {
    "bench": ("kc_sar_tb", ["kc_column.sv", "kc_sar_tb.sv"], ["failures", "checked"]),
    "reset": ("kc_sar_reset_tb", ["kc_sar_reset_tb.sv"], ["reset_unknowns"]),
}


class LogicBenchError(Exception):
    pass


def parse(text, names):
    """{name: count} from the lines 'name = N' of a simulation log, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise LogicBenchError(f"{match[1]} printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise LogicBenchError(f"unparsed line '{line.strip()}'")
        found[match[1]] = int(match[2])
    if missing := [name for name in names if name not in found]:
        raise LogicBenchError(f"no line for {', '.join(missing)}")
    return found


def run(command, folder, log):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise LogicBenchError(f"{command[0]} ran past {MINUTES} minutes, see {log}") from None
    if done.returncode:
        raise LogicBenchError(f"{command[0]} exited with {done.returncode}, see {log}")


def simulate(folder, name):
    top, files, names = RUNS[name]
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, *(str(SOURCES / file) for file in files), str(RTL)],
        folder, folder / f"{name}_compile.log")
    run(["vvp", "-n", str(image)], folder, log)
    return parse(log.read_text(errors="replace"), names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for name in RUNS:
            figures |= simulate(folder, name)
    except (LogicBenchError, OSError) as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
