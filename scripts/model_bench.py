#!/usr/bin/env python3
"""Fit the real-number model's read path to block simulations and compare its access time
with the whole macro's on the extracted column, at one corner of the sign-off run."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402

COLUMNS = 16
SPLIT_REF_MV = 100.0
# smallest split read: six sigma of the 8 mV offset that the sense amplifier may have
SPLIT_MIN_MV = 6 * 8.0
LOAD_FF = 10.0
EXTRA_LOAD_FF = 20.0
READS = {1: "read of a one (dout rises)", 2: "read of a zero (dout falls)"}
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


class BenchError(Exception):
    pass


def figures(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"no line '{name} = number' was printed")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise BenchError(f"'{name}' is not a number: {match.group(1)}") from None
    return found


def spice(folder, name, title, body, names):
    """Run one ngspice deck with the corner header and the configured cells ahead of it."""
    deck = folder / f"{name}.sp"
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck.write_text("\n".join(lines + body) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error\b|Timestep too small|aborted", text, re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck} (see {log})")
    iterations = re.search(r"Transient iterations\s*=\s*(\d+)", text)
    print(f"{name}: {iterations.group(1) if iterations else 'unknown'} transient iterations")
    return figures(text, names)


def deck_body(path):
    """A committed deck without its title line, with the project's includes made absolute."""
    lines = (ROOT / path).read_text().splitlines()[1:]
    return [re.sub(r"^\.include (netlist/\S+)", lambda m: f".include {ROOT / m.group(1)}", line) for line in lines]


def column_loads(folder):
    names = [f"load_{pin}_ff" for pin in ("pre", "wl", "sae", "wen", "iso", "din")]
    return spice(folder, "column_loads", "kouretainram model: pin loads of one extracted column",
                 deck_body("bench/model_loads.sp"), names)


def column_block(folder, loads):
    others = COLUMNS - 1
    settings = {"wl_load": others * loads["load_wl_ff"], "sae_load": others * loads["load_sae_ff"]}
    body = []
    for line in deck_body("bench/model_column.sp"):
        match = re.match(r"\.param (\w+)=", line)
        if match and match.group(1) in settings:
            line = f".param {match.group(1)}={settings[match.group(1)]:.4f}f"
        body.append(line)
    names = []
    for read in READS:
        names += [f"spacing_a{read}_ns", f"spacing_b{read}_ns", f"split_a{read}_mv", f"split_b{read}_mv"]
        names += [f"{figure}_{column}{read}_ns" for figure in ("resolve", "driver") for column in "abc"]
    return spice(folder, "column_block", "kouretainram model: read path of one extracted column", body, names)


def access_body(top):
    """The access bench, with the macro's top level taken from top and the column's own
    netlist left to the configured cells."""
    body = []
    for line in deck_body("bench/access.sp"):
        if line.startswith(".include") and line.endswith("netlist/column.spice"):
            continue
        if line.startswith(".include") and line.endswith("netlist/kouretainram.spice"):
            line = f".include {top}"
        body.append(line)
    return body


def periphery_top(folder, loads):
    """The macro's top level with columns 1 to 15 replaced by the pin loads of one column."""
    source = (ROOT / "netlist/kouretainram.spice").read_text().splitlines()
    lines = []
    for line in source:
        match = re.match(r"xcolumn(\d+) ", line)
        if match and int(match.group(1)) > 0:
            continue
        if line.startswith(".ends"):
            others = COLUMNS - 1
            lines.append("* columns 1 to 15 as the pin loads of one extracted column")
            for word in range(COLUMNS):
                lines.append(f"cload_wl{word} wl{word} vss {others * loads['load_wl_ff']:.4f}f")
            for net, pin in (("sae", "sae"), ("pre_n", "pre"), ("wen", "wen"), ("iso", "iso")):
                lines.append(f"cload_{net} {net} vss {others * loads[f'load_{pin}_ff']:.4f}f")
            for bit in range(1, COLUMNS):
                lines.append(f"cload_wd{bit} wd{bit} vss {loads['load_din_ff']:.4f}f")
        lines.append(line)
    top = folder / "periphery_top.spice"
    top.write_text("* generated by scripts/model_bench.py from netlist/kouretainram.spice\n" + "\n".join(lines) + "\n")
    return top


def periphery_block(folder, loads):
    """Clock pin to wordline and to sae at the access bench's read edges."""
    schedule = gen_benches.access_schedule()
    body = []
    for line in access_body(periphery_top(folder, loads)):
        match = re.match(r"\.ic v\(xmacro\.xcolumn(\d+)\.", line)
        if match and int(match.group(1)) > 0:
            continue
        if line.startswith("save "):
            line = "save clk xmacro.sae " + " ".join(f"xmacro.wl{word}" for word in range(COLUMNS))
        if line.startswith("let half = vsup/2"):
            body.append(line)
            body.append("let wordline = 0")
            body.append("let sense = 0")
            for edge in schedule.access_reads:
                word = schedule.edges[edge - 1]["addr"]
                body.append(f"let start = {edge}*per - per/4")
                body.append("meas tran clock_at when v(clk)=$&half rise=1 td=$&start")
                body.append(f"meas tran wordline_at when v(xmacro.wl{word})=$&half rise=1 td=$&start")
                body.append("meas tran sense_at when v(xmacro.sae)=$&half rise=1 td=$&start")
                body.append("let wordline = max(wordline, wordline_at - clock_at)")
                body.append("let sense = max(sense, sense_at - clock_at)")
            body.append("let wordline_ns = wordline*1e9")
            body.append("let sense_ns = sense*1e9")
            body.append('echo "wordline_ns = $&wordline_ns"')
            body.append('echo "sense_ns = $&sense_ns"')
            body.append(".endc")
            body.append(".end")
            break
        body.append(line)
    return spice(folder, "periphery_block", "kouretainram model: periphery with one extracted column", body,
                 ["wordline_ns", "sense_ns"])


def whole_macro(folder):
    body = access_body(ROOT / "netlist/kouretainram.spice")
    return spice(folder, "whole_macro", "kouretainram model: whole macro, access sequence", body,
                 ["errors", "access_ns"])


def read_path(column, read, spacing):
    """Split, resolution and driver of one read direction at the macro's spacing."""
    spacing_a, spacing_b = column[f"spacing_a{read}_ns"], column[f"spacing_b{read}_ns"]
    split_a, split_b = column[f"split_a{read}_mv"], column[f"split_b{read}_mv"]
    if min(split_a, split_b) <= 0 or spacing <= 0 or spacing_b <= spacing_a:
        raise BenchError(f"read path out of order: splits {split_a}, {split_b} mV, spacing {spacing} ns")
    split = split_a + (split_b - split_a) * (spacing - spacing_a) / (spacing_b - spacing_a)
    tau = (column[f"resolve_a{read}_ns"] - column[f"resolve_b{read}_ns"]) / math.log(split_b / split_a)
    per_ff = (column[f"driver_c{read}_ns"] - column[f"driver_a{read}_ns"]) / EXTRA_LOAD_FF
    path = {
        "SPLIT_RATE_MV_PER_NS": split / spacing,
        "RESOLVE_TAU_NS": tau,
        "RESOLVE_NS": column[f"resolve_a{read}_ns"] - tau * math.log(SPLIT_REF_MV / split_a),
        "DRIVER_NS_PER_FF": per_ff,
        "DRIVER_NS": column[f"driver_a{read}_ns"] - per_ff * LOAD_FF,
    }
    resolve = path["RESOLVE_NS"] + tau * math.log(SPLIT_REF_MV / split)
    return path, resolve + path["DRIVER_NS"] + per_ff * LOAD_FF


def parameters(column, periphery, vdd_mv):
    """The model takes the slower read direction, as the access bench takes the slowest bit."""
    spacing = periphery["sense_ns"] - periphery["wordline_ns"]
    paths = {read: read_path(column, read, spacing) for read in READS}
    for read, (_, delay) in paths.items():
        print(f"{READS[read]}: sae to dout {delay:.4f} ns")
    slowest = max(paths, key=lambda read: paths[read][1])
    return {
        "WORDLINE_NS": periphery["wordline_ns"],
        "SENSE_NS": periphery["sense_ns"],
        **paths[slowest][0],
        "SPLIT_MIN_MV": SPLIT_MIN_MV,
        "SPLIT_REF_MV": SPLIT_REF_MV,
        "LOAD_FF": LOAD_FF,
        "VDD_MV": vdd_mv,
    }


def model(folder, values):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    # the sequencer has no timescale of its own and takes the model's, so it comes after it
    sources = [ROOT / "rtl/model/access_tb.sv", ROOT / "rtl/model/kouretainram_model.sv", ROOT / "rtl/sequencer.sv",
               kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("iverilog or vvp is not on PATH")
    binary = folder / "access_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "access_tb"]
    command += [f"-Paccess_tb.{name}={value:.6g}" for name, value in values.items()]
    command += [str(source) for source in sources]
    (folder / "model.cmd").write_text(" ".join(command) + "\n")
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return figures(ran.stdout, ["model_access_ns", "model_errors"])


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"error: {name} is not set; run this through signoff", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        loads = column_loads(folder)
        column = column_block(folder, loads)
        periphery = periphery_block(folder, loads)
        values = parameters(column, periphery, 1000 * float(os.environ["SIGNOFF_VDD"]))
        for name, value in values.items():
            print(f"model parameter {name} = {value:.6g}")
        result = model(folder, values)
        transistors = whole_macro(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if transistors["errors"] != 0 or result["model_errors"] != 0:
        print(f"error: reads wrong, {transistors['errors']:g} on transistors and "
              f"{result['model_errors']:g} in the model", file=sys.stderr)
        return 1
    error_pct = 100 * abs(result["model_access_ns"] - transistors["access_ns"]) / transistors["access_ns"]
    print(f"model_access_ns = {result['model_access_ns']:.4f}")
    print(f"extracted_access_ns = {transistors['access_ns']:.4f}")
    print(f"access_error_pct = {error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
