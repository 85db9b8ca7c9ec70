#!/usr/bin/env python3
"""Synthesise rtl/sequencer.sv onto the kit standard cells and write netlist/sequencer.spice.

Run from the project root: python3 scripts/gen_sequencer.py
"""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SOURCE = "rtl/sequencer.sv"
TARGET = "netlist/sequencer.spice"
SCRIPT = "scripts/gen_sequencer.py"
TOP = "sequencer"
PORTS = ["clk", "rst_n", "sleep", "soft_n", "main_n", "iso", "ready", "clk_gated"]
SUPPLIES = ["vdd", "vss"]
FLOPS = 3


def fail(message):
    sys.exit(f"gen_sequencer: error: {message}")


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    cells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    liberty = cells / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = cells / "spice/sg13g2_stdcell.spice"
    for path in (liberty, spice):
        if not path.is_file():
            fail(f"missing kit file {path}")
    return liberty, spice


def kit_port_orders(spice):
    orders = {}
    for line in spice.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def synthesise(liberty, workdir):
    json_path = workdir / "sequencer.json"
    log_path = workdir / "yosys.log"
    commands = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {SOURCE}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        f"write_json {json_path}",
    ])
    result = subprocess.run(["yosys", "-l", str(log_path), "-q", "-p", commands],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        if log_path.is_file():
            sys.stderr.write(log_path.read_text()[-4000:])
        fail(f"yosys exited with {result.returncode}")
    return json.loads(json_path.read_text())


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\$"))
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    names = {}
    for port in PORTS:
        if port not in module["ports"]:
            fail(f"port {port} missing from the synthesised module")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            fail(f"port {port} is not one bit wide")
        if bits[0] in names:
            fail(f"ports {names[bits[0]]} and {port} share one net; add a buffer in the RTL")
        names[bits[0]] = port
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(net["bits"]) > 1 else ""
                names[bit] = spice_name(name) + suffix
    return names


def netlist(module, orders):
    names = net_names(module)
    lines = []
    flops = 0
    internal = 0
    for number, cell_name in enumerate(sorted(module["cells"]), start=1):
        cell = module["cells"][cell_name]
        kind = cell["type"]
        if kind not in orders:
            fail(f"cell {cell_name} of type {kind} is not a kit standard cell")
        if kind.startswith("sg13g2_df"):
            flops += 1
        pins = []
        for pin in orders[kind]:
            if pin == "VDD":
                pins.append(SUPPLIES[0])
            elif pin == "VSS":
                pins.append(SUPPLIES[1])
            else:
                bits = cell["connections"].get(pin)
                if bits is None or len(bits) != 1:
                    fail(f"pin {pin} of {cell_name} ({kind}) is unconnected")
                bit = bits[0]
                if not isinstance(bit, int):
                    fail(f"pin {pin} of {cell_name} ({kind}) is tied to constant {bit}")
                if bit not in names:
                    internal += 1
                    names[bit] = f"net{internal}"
                pins.append(names[bit])
        instance = spice_name(cell_name) if not cell_name.startswith("$") else str(number)
        lines.append(f"x{instance} {' '.join(pins)} {kind}")
    if flops != FLOPS:
        fail(f"expected {FLOPS} flip-flops, synthesis gave {flops}")
    return lines


def main():
    if not Path(SOURCE).is_file():
        fail(f"run from the project root; {SOURCE} not found")
    liberty, spice = kit_paths()
    orders = kit_port_orders(spice)
    with tempfile.TemporaryDirectory(prefix="gen_sequencer_") as tmp:
        design = synthesise(liberty, Path(tmp))
    module = design["modules"].get(TOP)
    if module is None:
        fail(f"module {TOP} missing from the synthesis result")
    body = netlist(module, orders)
    text = "\n".join([
        f"* generated by {SCRIPT} from {SOURCE} with yosys onto the sg13g2 standard cells",
        "* do not edit; change the RTL and rerun the script",
        "",
        f".subckt {TOP} {' '.join(PORTS + SUPPLIES)}",
        *body,
        ".ends",
        "",
    ])
    Path(TARGET).write_text(text)
    print(f"gen_sequencer: wrote {TARGET} ({len(body)} cells)")


if __name__ == "__main__":
    main()
