#!/usr/bin/env python3
"""Write doc/datasheet.md from a sign-off run's tables, the pin timing and the committed plots."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = {
    "pattern": "whole macro, extracted column",
    "access": "whole macro, extracted column",
    "sleep": "whole macro, extracted column",
    "column_rw": "control and one extracted column",
    "snm": "bitcell schematic",
    "write_margin": "bitcell schematic",
    "sa_offset": "extracted sense amplifier",
    "model": "model against the whole macro on the extracted column",
    "sequencer": "logic simulation of the model and the sequencer RTL",
    "flow": "sequencer routed by the stock flow",
}

GOAL_SOURCES = {
    "snm_aged_m4s_mv": ("at least 50 mV", "mV", "bitcell schematic, 200 samples at 5 corners"),
    "wm_m4s_mv": ("at least 150 mV", "mV", "bitcell schematic, 200 samples at 5 corners and 2 supplies"),
    "snm_hold_m4s_mv": ("above 0 mV", "mV", "bitcell schematic, 200 samples at 5 corners"),
    "split_over_offset": ("at least 6", "", "whole macro and extracted sense amplifier"),
}

PINS = [
    ("clk", "input", "clock, rising edge active"),
    ("ce", "input", "access enable, taken only while ready is high"),
    ("we", "input", "write when high, read when low"),
    ("addr[3:0]", "input", "word address"),
    ("din[15:0]", "input", "write data"),
    ("sleep", "input", "sleep request, high to sleep"),
    ("rst_n", "input", "asynchronous reset of the sequencer, active low"),
    ("dout[15:0]", "output", "read data, valid while ready is high and held until the next read; "
     "can pulse high at the sleep entry and during the wake, before ready"),
    ("ready", "output", "high when the macro takes accesses"),
    ("vdd", "supply", "1.08 to 1.32 V"),
    ("vss", "supply", "ground"),
]

PLOTS = [
    ("plots/read.png", "Read cycle at ss, 1.08 V, 100 C"),
    ("plots/wake.png", "Wake from sleep at ss, 1.08 V, -20 C"),
    ("plots/butterfly.png", "Butterfly curves, unaged, aged and hold"),
    ("plots/snm.png", "Read SNM over 200 mismatch samples"),
    ("plots/write_margin.png", "Write margin over 200 mismatch samples"),
    ("plots/aging.png", "Projected fraction of cells below 50 mV of aged read SNM"),
    ("column_layout.png", "Drawn column"),
]


class DatasheetError(Exception):
    pass


def read_table(path):
    if not path.is_file():
        raise DatasheetError(f"missing {path}; run signoff run signoff/kouretainram.toml first")
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unparsed line: {line}")
        rows[cells[0]] = dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells))
    return rows


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return values


def read_pending(path):
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with local changes" if dirty else "")


def results(specs, table, pending):
    lines = ["| Row | Limit | Figure | Worst at | Source | Status |", "|---|---|---|---|---|---|"]
    for spec in specs:
        row = table.get(spec["about"])
        if row is None:
            raise DatasheetError(f"row {spec['name']} is missing from the sign-off table")
        bench = spec["figure"].split(".")[0]
        limit = f"{row['limit']} {spec.get('unit', '')}".strip() if row["limit"] != "no limit" else "none"
        figure = f"{row['worst']} {row['unit']}".strip() if row["worst"] else "none"
        status = row["status"].replace(" on the schematic", "")
        key = f"kouretainram:spec:{spec['name']}"
        if key in pending:
            reason = pending[key]
            status += "; pending" + (" (tool)" if reason.startswith("tool:") else "")
        lines.append(f"| {spec['name']}: {spec['about']} | {limit} | {figure} | "
                     f"{row['where'] or '-'} | {SOURCES.get(bench, bench)} | {status} |")
    return lines


def goals(report):
    figures = json.loads(report.read_text())["figures"] if report.is_file() else {}
    lines = ["| Goal | Limit | Figure | Source |", "|---|---|---|---|"]
    for name, (limit, unit, source) in GOAL_SOURCES.items():
        if name not in figures:
            raise DatasheetError(f"goal {name} is missing from {report}")
        lines.append(f"| {name} | {limit} | {figures[name]:.4g} {unit} | {source} |")
    return lines


def pin_table(path):
    if not path.is_file():
        raise DatasheetError(f"missing {path}; run make pins")
    with open(path, newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    timing = {record["pin"]: record for record in csv.DictReader(rows)}
    if not timing or any(key not in record for record in timing.values() for key in ("setup_ns", "hold_ns")):
        raise DatasheetError(f"{path}: no pin, setup_ns and hold_ns columns")
    lines = ["| Pin | Direction | Function | Setup (ns) | Hold (ns) |", "|---|---|---|---|---|"]
    for pin, direction, function in PINS:
        record = timing.get(pin)
        if direction == "input" and pin != "clk" and record is None:
            raise DatasheetError(f"{path} has no setup and hold of {pin}")
        setup = record["setup_ns"] if record else "-"
        hold = record["hold_ns"] if record else "-"
        lines.append(f"| {pin} | {direction} | {function} | {setup} | {hold} |")
    return lines


def aging(snm_runs):
    ran = subprocess.run([sys.executable, str(ROOT / "scripts/aging.py"), str(snm_runs)],
                         capture_output=True, text=True)
    if ran.returncode != 0:
        raise DatasheetError(f"scripts/aging.py failed:\n{ran.stdout}{ran.stderr}")
    table = re.search(r"^years .*?(?=\n\n|\Z)", ran.stdout, re.MULTILINE | re.DOTALL)
    if not table:
        raise DatasheetError("scripts/aging.py printed no table")
    rows = [line.split() for line in table.group(0).splitlines()[1:]]
    lines = ["| Years | Temperature (C) | dVt (mV) | Worst corner | Fraction below 50 mV |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/kouretainram")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()

    try:
        specs = tomllib.loads((ROOT / "signoff/kouretainram.limits.toml").read_text())["spec"]
        specs += tomllib.loads((ROOT / "signoff/kouretainram.toml").read_text()).get("spec", [])
        table = read_table(arguments.run / "spec/table.md")
        read_values(arguments.run / "spec/values.csv")
        pending = read_pending(ROOT / "signoff/pending")
        pins = pin_table(ROOT / "doc/pin_timing.csv")
        result_lines = results(specs, table, pending)
        goal_lines = goals(arguments.run / "report.json")
        aging_lines = aging(arguments.run / "spec/snm")
        for name, _ in PLOTS:
            if not (ROOT / "doc" / name).is_file():
                raise DatasheetError(f"missing plot doc/{name}")
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    run = f"the sign-off run in {arguments.run.relative_to(ROOT) if arguments.run.is_relative_to(ROOT) else arguments.run} ({commit()})"
    text = [
        "# kouretainram datasheet",
        "",
        f"Generated by scripts/datasheet.py (make datasheet) from {run}, doc/pin_timing.csv and the plots",
        "in doc/plots. Edit the generator, not this file.",
        "",
        "kouretainram is a 256-bit single-port SRAM macro of 16 words by 16 bits on IHP SG13G2, supplied",
        "from one rail of 1.08 to 1.32 V over -20 to 100 C and clocked at 150 MHz. Writes and reads take",
        "one clock cycle each. A read's data appears on dout within the access time after the rising",
        "clk edge and is held until the next read. In sleep the periphery and the sequencer's core are",
        "switched off, and the array keeps its data between a clamped rail (vdda) and a raised ground",
        "(vssa). After sleep falls, the sequencer's core comes up, turns the soft header on at the",
        "next edge it can take, then the main header, and raises ready, after which accesses are taken.",
        "",
        "## Pins",
        "",
        "Setup and hold are taken at the pins against the rising clk edge, the worst of ss and ff at -20",
        "and 100 C (doc/pin_timing.csv, make pins, schematic control and sequencer). A negative hold",
        "time means that the input may change before the edge. For rst_n they are the recovery and",
        "removal of its release, and for sleep they are taken at the edge that starts the sleep entry.",
        "These runs predate the sequencer's shell and core and the input delay cells of the second",
        "sleep design, whose clock reaches the input flops later, so the table is not yet of this design",
        "(signoff/pending, pin_table).",
        "",
        "sleep may fall at any phase of clk. The sequencer releases its core from reset once the core's",
        "rail is up, whatever the phase. A fall at least 2.6 ns before a rising edge at the pin (ss",
        "and 1.08 V, at -20 and at 100 C) starts the wake at that edge, one 2.4 ns or less before it",
        "at the edge after, so the longest wake follows a fall just too late for an edge; the wake row",
        "is taken there (design note \"Sleep falling at any phase of clk\"). The setup and hold of",
        "sleep in the table are those of its rise, which the edge after it takes.",
        "",
        *pins,
        "",
        "## Results",
        "",
        "Every row of the specification, then the project's own rows, with its limit and the figure of",
        "the sign-off run. The figure is the worst over the row's corners. The mean and sigma rows of the",
        "200-sample runs are recorded without a limit, and the goals below judge mean minus 4 sigma at the",
        "worst corner. Rows marked pending are listed with their reasons in signoff/pending.",
        "",
        *result_lines,
        "",
        *goal_lines,
        "",
        "## Aging",
        "",
        f"Projected by scripts/aging.py from the 200-sample read SNM runs of {run}.",
        "",
        *aging_lines,
        "",
        "## Plots",
        "",
        "Each plot names in its title the run that made it (doc/plots/README.md).",
        "",
    ]
    for name, caption in PLOTS:
        text += [f"### {caption}", "", f"![{caption}]({name})", ""]
    arguments.out.write_text("\n".join(text))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
