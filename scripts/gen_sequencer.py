#!/usr/bin/env python3
"""Synthesise rtl/sequencer.sv onto the kit standard cells and write netlist/sequencer.spice.

The core keeps its own subcircuit on the switched rail vdds, and the shell adds the header.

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
CORE = "sequencer_core"
CORE_INSTANCE = "u_core"
CORE_PORTS = ["clk", "rst_n", "sleep", "asleep", "awake", "soft_on", "main_on", "iso_n", "ready", "clk_gated"]
CORE_SUPPLIES = ["vdds", "vss"]
FLOPS = 3

# core header
HEADER_CONTROL = "dormant"
HEADER_WIDTH_UM = 8
HEADER_LENGTH_UM = 0.3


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
        f"read_slang --keep-hierarchy {SOURCE}",
        f"hierarchy -check -top {TOP}",
        f"setattr -mod -set keep_hierarchy 1 {CORE}*",
        f"synth -top {TOP}",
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


def net_names(module, ports):
    names = {}
    for port in ports:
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


def netlist(module, ports, supplies, orders, submodules=None):
    names = net_names(module, ports)
    lines = []
    flops = 0
    internal = 0

    def net_of(cell_name, kind, pin, bits):
        nonlocal internal
        if bits is None or len(bits) != 1:
            fail(f"pin {pin} of {cell_name} ({kind}) is unconnected")
        bit = bits[0]
        if not isinstance(bit, int):
            fail(f"pin {pin} of {cell_name} ({kind}) is tied to constant {bit}")
        if bit not in names:
            internal += 1
            names[bit] = f"net{internal}"
        return names[bit]

    for number, cell_name in enumerate(sorted(module["cells"]), start=1):
        cell = module["cells"][cell_name]
        kind = cell["type"]
        instance = spice_name(cell_name) if not cell_name.startswith("$") else str(number)
        if submodules and kind in submodules:
            subckt, subckt_ports, subckt_supplies = submodules[kind]
            if set(cell["connections"]) != set(subckt_ports):
                fail(f"{cell_name} connects {sorted(cell['connections'])}, expected {sorted(subckt_ports)}")
            pins = [net_of(cell_name, kind, pin, cell["connections"][pin]) for pin in subckt_ports]
            lines.append(f"x{instance} {' '.join(pins + subckt_supplies)} {subckt}")
            continue
        if kind not in orders:
            fail(f"cell {cell_name} of type {kind} is not a kit standard cell")
        if kind.startswith("sg13g2_df"):
            flops += 1
        pins = []
        for pin in orders[kind]:
            if pin == "VDD":
                pins.append(supplies[0])
            elif pin == "VSS":
                pins.append(supplies[1])
            else:
                pins.append(net_of(cell_name, kind, pin, cell["connections"].get(pin)))
        lines.append(f"x{instance} {' '.join(pins)} {kind}")
    return lines, flops, names


def core_module(design):
    found = [name for name in design["modules"] if name == CORE or name.startswith(f"{CORE}$")]
    if len(found) != 1:
        fail(f"expected one synthesised {CORE} module, found {found or 'none'}")
    return found[0]


def main():
    if not Path(SOURCE).is_file():
        fail(f"run from the project root; {SOURCE} not found")
    liberty, spice = kit_paths()
    orders = kit_port_orders(spice)
    with tempfile.TemporaryDirectory(prefix="gen_sequencer_") as tmp:
        design = synthesise(liberty, Path(tmp))
    top = design["modules"].get(TOP)
    if top is None:
        fail(f"module {TOP} missing from the synthesis result")
    core_name = core_module(design)
    core = design["modules"][core_name]
    if sorted(core["ports"]) != sorted(CORE_PORTS):
        fail(f"{CORE} has ports {sorted(core['ports'])}, expected {CORE_PORTS}")

    core_body, flops, _ = netlist(core, CORE_PORTS, CORE_SUPPLIES, orders)
    if flops != FLOPS:
        fail(f"expected {FLOPS} flip-flops in {CORE}, synthesis gave {flops}")

    instances = [name for name, cell in top["cells"].items() if cell["type"] == core_name]
    if instances != [CORE_INSTANCE]:
        fail(f"expected {TOP} to hold {CORE} once as {CORE_INSTANCE}, found {instances}")
    submodules = {core_name: (CORE, CORE_PORTS, CORE_SUPPLIES)}
    shell_body, flops, names = netlist(top, PORTS, SUPPLIES, orders, submodules)
    if flops:
        fail(f"{flops} flip-flops in the shell, which stays powered in sleep")
    if HEADER_CONTROL not in names.values():
        fail(f"header control net {HEADER_CONTROL} missing from {TOP}")

    text = "\n".join([
        f"* generated by {SCRIPT} from {SOURCE} with yosys onto the sg13g2 standard cells",
        "* do not edit; change the RTL and rerun the script",
        "",
        f".subckt {CORE} {' '.join(CORE_PORTS + CORE_SUPPLIES)}",
        *core_body,
        ".ends",
        "",
        f".subckt {TOP} {' '.join(PORTS + SUPPLIES)}",
        "* core header, wide enough that vdds droops little when the core's clock gate and",
        "* flops switch, since clk_gated is timed from vdds, and long for a low off current",
        f"xheader {CORE_SUPPLIES[0]} {HEADER_CONTROL} {SUPPLIES[0]} {SUPPLIES[0]} sg13_lv_pmos"
        f" w={HEADER_WIDTH_UM:g}u l={HEADER_LENGTH_UM:g}u",
        *shell_body,
        ".ends",
        "",
    ])
    Path(TARGET).write_text(text)
    print(f"gen_sequencer: wrote {TARGET} ({len(shell_body) - 1} shell cells, {len(core_body)} core cells)")


if __name__ == "__main__":
    main()
