import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
THREADS = 2
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
COUNTS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
SLACK = re.compile(r"^(setup|hold)_slack_ns = (.*)$", re.M)
OUTER_MAKE = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"}

# OpenSTA gives a huge slack where no path was timed
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def violations(text):
    """Routing DRC violations after detailed route plus nets that break the antenna rule."""
    try:
        # the antenna counts appear twice, and json keeps the later, from the final check
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    total = 0
    for key in COUNTS:
        count = metrics.get(key) if isinstance(metrics, dict) else None
        if type(count) is not int or count < 0:
            raise FlowError(f"the route metrics hold no count {key}")
        total += count
    return total


def worst_slack(text):
    """The worse of the setup and hold slack that flow/sta.tcl printed, in ns."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{kind} slack printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack '{value}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"no {kind} path was timed ({value})")
        found[kind] = slack
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack printed")
    return min(found.values())


def run(command, log, **options):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
        except OSError as error:
            raise FlowError(f"{command[0]} could not be started: {error}") from None
    if done.returncode:
        raise FlowError(f"{command[0]} failed with exit code {done.returncode}, see {log}")


def make_environment():
    # the flow's make must not take the flags and variables of a make that started this bench
    return {name: value for name, value in os.environ.items() if name not in OUTER_MAKE}


def make_command(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            f"NUM_CORES={THREADS}"]


def flow_variables(folder, names):
    done = subprocess.run([*make_command(folder), "-s", *[f"print-{name}" for name in names]],
                          cwd=folder, env=make_environment(), capture_output=True, text=True)
    if done.returncode:
        raise FlowError(f"the flow's variables could not be read: {done.stderr.strip()}")
    values = dict(line.split(": ", 1) for line in done.stdout.splitlines() if ": " in line)
    for name in names:
        if not values.get(name, "").strip():
            raise FlowError(f"the flow gives no {name}")
    return {name: values[name].strip() for name in names}


def timing(folder, corner, liberty, results):
    files = {"FLOW_ODB": results / "6_final.odb", "FLOW_SPEF": results / "6_final.spef"}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    log = folder / f"sta_{corner}.log"
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_SDC=str(SDC), **{key: str(path) for key, path in files.items()})
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(STA)], log, cwd=folder, env=environment)
    return worst_slack(log.read_text())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # a run starts from the RTL, since make would keep the results of an earlier one
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    run([*make_command(folder), "finish"], folder / "flow.log", cwd=folder, env=make_environment())

    places = flow_variables(folder, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    metrics = Path(places["LOG_DIR"]) / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"the flow left no {metrics}")
    count = violations(metrics.read_text())

    results = Path(places["RESULTS_DIR"])
    slow = timing(folder, "slow", places["SLOW_LIB_FILES"], results)
    fast = timing(folder, "fast", places["FAST_LIB_FILES"], results)

    print(f"violations = {count}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
