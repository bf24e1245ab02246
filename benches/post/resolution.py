"""Codes of the frame benches at the CI corners against the same corners at finer largest time steps.

`resolution.py runs BENCH... -- CORNER...` names the runs of the record, BENCH.CORNER at the bench's CI
step and four times finer. `resolution.py table FOLDER` reads what `make resolution` left in FOLDER,
a folder BENCH.CORNER and a file BENCH.CORNER.cpu (user and system seconds) for each run, and prints
a table for each bench. A corner named BASE_stepNNNp is BASE at a largest step of NNN ps.
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "records" / "resolution.toml"
STEPPED = re.compile(r"(\w+?)_step([\d.]+)p")
CODE = re.compile(r"(\w+_)?code\d*")


class RecordError(Exception):
    pass


def ci_step_ps(bench):
    """The largest step of a bench in CI: its deck's own maxstep, else the frame harness's."""
    for deck in (ROOT / "benches" / f"{bench}.sp", ROOT / "benches" / "frame_harness.spice"):
        text = deck.read_text() if deck.is_file() else ""
        found = re.findall(r"(?im)^\.param\s+maxstep\s*=\s*([\d.]+)n\s*$", text)
        if found:
            return float(found[-1]) * 1000
    raise RecordError(f"neither benches/{bench}.sp nor the frame harness sets maxstep in ns")


def split(corner, default_ps):
    found = STEPPED.fullmatch(corner)
    return (found[1], float(found[2])) if found else (corner, default_ps)


def figures(folder, bench, corner):
    log = folder / f"{bench}.{corner}" / "spec" / bench / corner / "post.log"
    if not log.is_file():
        raise RecordError(f"{bench} at {corner} left no figures ({log} is missing); see {folder / f'{bench}.{corner}.log'}")
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    if not any(CODE.fullmatch(name) for name in values):
        raise RecordError(f"{log} holds no code")
    return values


def cpu_seconds(folder, bench, corner):
    path = folder / f"{bench}.{corner}.cpu"
    try:
        user, system = path.read_text().split("\n")[-2].split()
        return float(user) + float(system)
    except (OSError, IndexError, ValueError):
        raise RecordError(f"{path} holds no user and system seconds") from None


def step_name(ps):
    return f"{ps / 1000:g} ns"


def table(folder, bench, corners, default_ps):
    columns = sorted(corners, key=lambda corner: (split(corner, default_ps)[0], -split(corner, default_ps)[1]))
    runs = {corner: figures(folder, bench, corner) for corner in columns}
    names = list(dict.fromkeys(name for corner in columns for name in runs[corner]))
    names.sort(key=lambda name: (name.startswith("code"), int(name[4:]) if re.fullmatch(r"code\d+", name) else 0))

    lines = [f"## {bench}", "",
             "| figure | " + " | ".join(f"{split(corner, default_ps)[0]} {step_name(split(corner, default_ps)[1])}" for corner in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(runs[corner].get(name, "") for corner in columns) + " |")
    lines.append("| CPU s | " + " | ".join(f"{cpu_seconds(folder, bench, corner):.0f}" for corner in columns) + " |")
    lines.append("")

    # each step against the one four times finer, or the finest run
    bases = {}
    for corner in columns:
        base, step = split(corner, default_ps)
        bases.setdefault(base, {})[step] = corner
    codes = [name for name in names if CODE.fullmatch(name)]
    for base, steps in bases.items():
        for step in sorted(steps, reverse=True)[:-1]:
            finer = step / 4 if step / 4 in steps else min(steps)
            moved = [f"{name} {runs[steps[step]].get(name)} against {runs[steps[finer]].get(name)}" for name in codes
                     if runs[steps[step]].get(name) != runs[steps[finer]].get(name)]
            verdict = "the same codes" if not moved else f"{len(moved)} of {len(codes)} codes differ ({', '.join(moved)})"
            lines.append(f"{base} at {step_name(step)} against {step_name(finer)}: {verdict}")
    return "\n".join(lines)


def runs(benches, corners):
    """BENCH.CORNER for each bench and corner, at the bench's CI step and four times finer."""
    config = tomllib.loads(CONFIG.read_text())
    known = {corner["name"] for corner in config.get("corner", [])}
    known |= {corner["name"] for corner in tomllib.loads((ROOT / config["include"]).read_text()).get("corner", [])}
    found = []
    for bench in benches:
        for corner in corners:
            fine = f"{corner}_step{ci_step_ps(bench) / 4:g}p"
            if fine not in known:
                raise RecordError(f"{CONFIG.relative_to(ROOT)} has no corner {fine}")
            found += [f"{bench}.{corner}", f"{bench}.{fine}"]
    return found


def main(argv):
    if len(argv) > 3 and argv[1] == "runs" and "--" in argv[3:-1]:
        split_at = argv.index("--")
        print("\n".join(runs(argv[2:split_at], argv[split_at + 1:])))
        return
    if len(argv) != 3 or argv[1] != "table":
        raise SystemExit("usage: resolution.py runs BENCH... -- CORNER... | resolution.py table FOLDER")
    folder = Path(argv[2])
    found = {}
    for path in sorted(folder.glob("*.cpu")):
        bench, corner = path.name[:-len(".cpu")].split(".", 1)
        found.setdefault(bench, []).append(corner)
    if not found:
        raise RecordError(f"{folder} holds no run")
    print("\n\n".join(table(folder, bench, corners, ci_step_ps(bench)) for bench, corners in found.items()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        print(f"Error: {error}")
        sys.exit(1)
