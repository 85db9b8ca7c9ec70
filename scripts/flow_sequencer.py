#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "sequencer"
PLATFORM = "ihp-sg13g2"
CORE = "sequencer_core"
CORE_INSTANCE = "u_core"
HEADER_CONTROL = "dormant"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    sys.exit(f"flow_sequencer: error: {message}")


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        fail(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def route(flow_home, work):
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2", "route"], work / "flow.log")

    # kit cells instanced by hand, the core's under its instance name once flattened
    instanced = re.compile(r"^\s*(sg13g2_\w+)\s+\\?([\w.]+)\s*\(", re.MULTILINE)
    netlist = work / "results" / PLATFORM / "sequencer" / "base" / "1_2_yosys.v"
    shell, core = (ROOT / "rtl" / "sequencer.sv").read_text().split(f"module {CORE}", 1)
    wanted = instanced.findall(shell) + [(kind, f"{CORE_INSTANCE}.{name}") for kind, name in instanced.findall(core)]
    text = netlist.read_text() if netlist.is_file() else ""
    kept = set(instanced.findall(text))
    missing = [" ".join(pair) for pair in wanted if pair not in kept]
    if not wanted or missing:
        fail(f"synthesis did not keep {', '.join(missing) or 'the kit cells'} in {netlist}")

    # the core's header is added to the generated netlist only, so its gate net must survive
    if not re.search(rf"^\s*wire\s+{HEADER_CONTROL}\s*;", text, re.MULTILINE):
        fail(f"synthesis did not keep the header control net {HEADER_CONTROL} in {netlist}")

    metrics = work / "logs" / PLATFORM / "sequencer" / "base" / "5_2_route.json"
    try:
        violations = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no routing violation count in {metrics}: {error!r}")
    if not isinstance(violations, int) or violations < 0:
        fail(f"routing violation count {violations!r} in {metrics}")
    return violations


def worst_slack(flow_home, work, corner):
    log = work / f"slack_{corner}.log"
    environment = dict(
        os.environ,
        SLACK_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        SLACK_ODB=str(work / "results" / PLATFORM / "sequencer" / "base" / "5_route.odb"),
        SLACK_SDC=str(DESIGN / "constraint.sdc"),
        SLACK_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
        SLACK_SPEF=str(work / f"sequencer_{corner}.spef"),
    )
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(DESIGN / "slack.tcl")],
        log, env=environment, cwd=work)

    found = dict(re.findall(r"^(setup|hold)_slack = (\S+)$", log.read_text(), re.MULTILINE))
    try:
        slacks = [float(found["setup"]), float(found["hold"])]
    except (KeyError, ValueError):
        fail(f"no setup and hold slack in {log}")
    if not all(math.isfinite(slack) for slack in slacks):
        fail(f"slack {slacks} in {log} is not finite, so a check found no path")
    return min(slacks)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME") or "/nonexistent")
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        fail(f"FLOW_HOME must name the flow folder of OpenROAD-flow-scripts with the {PLATFORM} platform")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_sequencer").resolve()

    # a stale run would let make skip steps
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    violations = route(flow_home, work)
    slow = worst_slack(flow_home, work, "slow")
    fast = worst_slack(flow_home, work, "fast")

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    main()
