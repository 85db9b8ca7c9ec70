#!/usr/bin/env python3
"""Run the sequencer's Icarus testbenches and print failures and unknown_outputs.

Run from anywhere: python3 scripts/sequencer_bench.py
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/model/kouretainram_model.sv", "rtl/sequencer.sv"]
KIT_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
# the macro's counts first, then every other pair the sequencer accepts
PAIRS = [(2, 1), (1, 1), (1, 2), (1, 3), (2, 2), (3, 1)]
# Icarus 12 leaves the delayed nets of the kit's timing checks undriven, so the
# clock gate's output is X there.
ICARUS_MAJOR = 13
COMPILE_SECONDS = 120
RUN_SECONDS = 300
# Icarus cannot model the kit's conditional edge paths and says so for each one.
# These paths carry only zero delays, so the notes are dropped.
KIT_NOTE = re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")


def fail(message):
    sys.exit(f"sequencer_bench: {message}")


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
        result = subprocess.run([tool, "-V"], capture_output=True, text=True)
        found = re.search(r"Icarus Verilog (?:runtime )?version (\d+)\.", result.stdout + result.stderr)
        if not found:
            fail(f"{tool} -V did not print an Icarus version")
        if int(found[1]) < ICARUS_MAJOR:
            fail(f"{shutil.which(tool)} is Icarus {found[1]}, and the kit models need Icarus {ICARUS_MAJOR} or later")


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            fail(f"missing kit model {path}")
    return [str(path) for path in paths]


def run(command, seconds, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        fail(f"{what} did not finish within {seconds} s")
    notes = [line for line in result.stderr.splitlines() if not KIT_NOTE.search(line)]
    if notes:
        sys.stderr.write("\n".join(notes) + "\n")
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        fail(f"{what} exited with {result.returncode}")
    return result.stdout


def simulate(top, bench, parameters, build, models, label):
    image = build / f"{label}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [bench, *SOURCES, *models]
    run(command, COMPILE_SECONDS, f"iverilog for {label}")
    return run(["vvp", "-n", str(image)], RUN_SECONDS, f"vvp for {label}")


def figure(output, name, label):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    found = [re.fullmatch(rf"{name} = (\d+)", line) for line in lines]
    if len(found) != 1 or not found[0]:
        fail(f"{label} printed {len(lines)} '{name} = N' lines, expected exactly one")
    for line in output.splitlines():
        if line not in lines:
            print(line)
    return int(found[0][1])


def main():
    check_tools()
    models = kit_models()
    build = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer_bench").resolve()
    build.mkdir(parents=True, exist_ok=True)

    failures = 0
    for soft, main_cycles in PAIRS:
        label = f"sequencer_tb_soft{soft}_main{main_cycles}"
        parameters = {"SOFT_CYCLES": soft, "MAIN_CYCLES": main_cycles}
        output = simulate("sequencer_tb", "tests/sequencer/sequencer_tb.sv", parameters, build, models, label)
        count = figure(output, "failures", label)
        misses = re.findall(r"^known_misses = (\d+)$", output, flags=re.MULTILINE)
        if len(misses) != 1:
            fail(f"{label} printed {len(misses)} 'known_misses = N' lines, expected exactly one")
        print(f"sequencer_tb with SOFT_CYCLES {soft} and MAIN_CYCLES {main_cycles}: {count} failures, "
              f"{misses[0]} checks missed in the cases listed as known misses")
        failures += count

    # rst_n driven low after time zero, then low from time zero by its declaration
    unknown = 0
    for from_time_zero in (0, 1):
        label = f"reset_tb_from_time_zero{from_time_zero}"
        output = simulate("reset_tb", "tests/sequencer/reset_tb.sv", {"FROM_TIME_ZERO": from_time_zero},
                          build, models, label)
        count = figure(output, "unknown_outputs", label)
        print(f"reset_tb with FROM_TIME_ZERO {from_time_zero}: {count} unknown outputs")
        unknown += count

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
