import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# one BLAS thread per run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SCRIPTS = Path(__file__).resolve().parent
sys.path.insert(0, str(SCRIPTS))

import aging  # noqa: E402
import snm  # noqa: E402

ROOT = SCRIPTS.parent
PLOTS = ROOT / "doc" / "plots"
SPEC = ROOT / "build" / "signoff" / "kouretainram" / "spec"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SAMPLES = 200
SNM_LIMIT_MV = 50.0
WM_LIMIT_MV = 150.0
SIGMAS = 4

SIZE_INCHES = (6.0, 4.0)
DPI = 100
MAX_BYTES = 110_000

EXTRACTED = "extracted column, other blocks from schematics"
SCHEMATIC = "bitcell schematic"

RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)")


class PlotError(Exception):
    pass


# raw files and reruns


def read_raw(path):
    """Vectors of a real ngspice raw file, binary or ascii, by lower-case name without v()."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise PlotError(f"{path}: header ends without a data section")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("\t") and "Variables" in header and len(names) < header["count"]:
            fields = line.split()
            if len(fields) < 3:
                raise PlotError(f"{path}: cannot parse variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip()
        if key in ("Binary", "Values"):
            mode = key
            break
        header[key] = value.strip()
        if key == "No. Variables":
            header["count"] = int(value)
        elif key == "No. Points":
            header["points"] = int(value)

    if "count" not in header or "points" not in header or len(names) != header["count"]:
        raise PlotError(f"{path}: incomplete header")
    if "complex" in header.get("Flags", "").lower():
        raise PlotError(f"{path}: complex data, a transient run was expected")

    count, points = header["count"], header["points"]
    if mode == "Binary":
        stored = (len(data) - position) // 8
        if stored != count * points:
            raise PlotError(f"{path}: {stored} values, {count * points} expected (truncated?)")
        table = np.frombuffer(data, dtype="<f8", offset=position).reshape(points, count)
    else:
        numbers = data[position:].decode("ascii", "replace").split()
        try:
            table = np.array([float(text) for number, text in enumerate(numbers) if number % (count + 1)])
        except ValueError:
            raise PlotError(f"{path}: unparsed value in the ascii data") from None
        if table.size != count * points:
            raise PlotError(f"{path}: {table.size} values, {count * points} expected (truncated?)")
        table = table.reshape(points, count)

    if points < 2 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: empty or not finite")
    return {_bare(name): table[:, index] for index, name in enumerate(names)}


def _bare(name):
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


def instrument(deck, raw, nodes):
    """Deck text with every node saved and a raw file written after the tran line."""
    lines = deck.read_text().splitlines()
    saves = [number for number, line in enumerate(lines) if line.lower().startswith("save ")]
    trans = [number for number, line in enumerate(lines) if line.lower().startswith("tran ")]
    if len(saves) != 1 or len(trans) != 1:
        raise PlotError(f"{deck}: expected one save and one tran line, found {len(saves)} and {len(trans)}")

    saved = lines[saves[0]].split()[1:]
    missing = [node for node in nodes if node.lower() not in (name.lower() for name in saved)]
    lines[saves[0]] = " ".join(["save", *saved, *missing])

    written = " ".join(f"v({node})" for node in nodes)
    lines[trans[0] + 1 : trans[0] + 1] = ["set filetype=binary", f"write {raw.name} {written}"]
    return "\n".join(lines) + "\n"


def rerun(deck, nodes, spice_init, reuse):
    """Runs a copy of a signoff deck beside it and returns the vectors of its raw file."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    copy = deck.with_name("plot_" + deck.name)
    raw = copy.with_suffix(".raw")
    log = copy.with_suffix(".log")
    if reuse:
        return read_raw(raw)

    # the signoff folder's own .spiceinit loads the kit's models
    spice_init = Path(spice_init).resolve() if spice_init else deck.parents[3] / "spice"
    if not (spice_init / ".spiceinit").is_file():
        raise PlotError(f"{spice_init}: no .spiceinit")

    copy.write_text(instrument(deck, raw, nodes))
    raw.unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init), OMP_NUM_THREADS="1")
    with log.open("w") as output:
        result = subprocess.run(
            ["ngspice", "-b", copy.name], cwd=deck.parent, env=environment, stdout=output, stderr=subprocess.STDOUT
        )
    if result.returncode != 0:
        raise PlotError(f"ngspice stopped with status {result.returncode}, see {log}")
    if not raw.is_file():
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "error" in line.lower()]
        raise PlotError(f"ngspice wrote no {raw.name} ({errors[0] if errors else 'no error printed'}), see {log}")
    return read_raw(raw)


def vector(vectors, name):
    if name not in vectors:
        raise PlotError(f"no vector {name} in the raw file")
    return vectors[name]


def rising_edges(time, signal, level):
    above = signal > level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    return np.array([np.interp(level, signal[i : i + 2], time[i : i + 2]) for i in starts])


def falling_edges(time, signal, level):
    return rising_edges(time, -signal, -level)


def pick(edges, index, what):
    if not 1 <= index <= len(edges):
        raise PlotError(f"{what} {index} asked for, the run has {len(edges)}")
    return edges[index - 1]


# figures


def new_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, **options)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    description = f"generated by scripts/plot_datasheet.py: {figure.get_suptitle()}".replace("\n", ", ")
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plot_datasheet.py", "Description": description})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def title(figure, text, run, source):
    figure.suptitle(f"{text}\n{run}, {source}", fontsize=9)


def style():
    plt.rcParams.update(
        {
            "font.size": 7,
            "axes.titlesize": 7,
            "axes.labelsize": 7,
            "legend.fontsize": 6,
            "xtick.labelsize": 6,
            "ytick.labelsize": 6,
            "lines.linewidth": 1.0,
            "axes.grid": True,
            "grid.alpha": 0.3,
        }
    )


# read cycle

READ_NODES = ["clk", "xmacro.sae", "xmacro.xcolumn0.bl", "xmacro.xcolumn0.blb", "dout0"] + [
    f"xmacro.wl{row}" for row in range(16)
]


def plot_read(args):
    vectors = rerun(args.deck, READ_NODES, args.spice_init, args.reuse)
    time = vector(vectors, "time")
    clk = vector(vectors, "clk")
    supply = clk.max()
    edges = rising_edges(time, clk, supply / 2)
    start = pick(edges, args.edge, "clock edge")
    if args.edge >= len(edges):
        raise PlotError(f"clock edge {args.edge} is the last one, so its cycle is not complete")
    stop = edges[args.edge]
    window = (time >= start - 0.5e-9) & (time <= stop + 0.3e-9)

    # the selected row is the wordline that rises in this cycle
    peaks = {row: vector(vectors, f"xmacro.wl{row}")[window].max() for row in range(16)}
    row = max(peaks, key=peaks.get)
    if peaks[row] < supply / 2:
        raise PlotError(f"no wordline rises after clock edge {args.edge}")

    nanoseconds = (time[window] - start) * 1e9
    figure, axes = new_figure(3, sharex=True, gridspec_kw={"height_ratios": [3, 3, 2]})
    axes[0].plot(nanoseconds, clk[window], color="0.5", label="clk")
    axes[0].plot(nanoseconds, vector(vectors, f"xmacro.wl{row}")[window], label=f"wl{row}")
    axes[0].plot(nanoseconds, vector(vectors, "xmacro.sae")[window], label="sae")
    axes[1].plot(nanoseconds, vector(vectors, "xmacro.xcolumn0.bl")[window], label="bl, column 0")
    axes[1].plot(nanoseconds, vector(vectors, "xmacro.xcolumn0.blb")[window], label="blb, column 0")
    axes[2].plot(nanoseconds, vector(vectors, "dout0")[window], color="C3", label="dout0")

    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="center right")
    axes[-1].set_xlabel(f"time from clock edge {args.edge} (ns)")
    title(figure, f"Read of row {row}, {args.condition}", args.run, EXTRACTED)
    figure.tight_layout()
    save(figure, args.out or PLOTS / "read.png")


# wake

WAKE_LANES = ["clk", "sleep", "xmacro.soft_n", "xmacro.main_n", "xmacro.iso", "ready"]
WAKE_RAILS = ["xmacro.vddp", "xmacro.vdda"]


def plot_wake(args):
    data_bit = f"dout{args.bit}"
    outputs = [f"dout{bit}" for bit in range(16)]
    vectors = rerun(args.deck, WAKE_LANES + WAKE_RAILS + outputs, args.spice_init, args.reuse)
    time = vector(vectors, "time")
    sleep = vector(vectors, "sleep")
    supply = sleep.max()
    wakes = falling_edges(time, sleep, supply / 2)
    start = pick(wakes, args.wake, "wake")
    window = (time >= start - args.before * 1e-9) & (time <= start + args.after * 1e-9)
    nanoseconds = (time[window] - start) * 1e9

    figure, axes = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    spacing = 1.4
    ticks = []
    for lane, name in enumerate(reversed(WAKE_LANES)):
        offset = lane * spacing
        axes[0].plot(nanoseconds, offset + vector(vectors, name)[window] / supply, color=f"C{lane}")
        ticks.append((offset + 0.5, name.removeprefix("xmacro.")))
    axes[0].set_yticks([position for position, _ in ticks], [label for _, label in ticks])
    axes[0].set_ylim(-0.3, len(WAKE_LANES) * spacing)
    axes[0].grid(axis="y", visible=False)

    for name in WAKE_RAILS:
        axes[1].plot(nanoseconds, vector(vectors, name)[window], label=name.removeprefix("xmacro."))
    axes[1].plot(nanoseconds, vector(vectors, data_bit)[window], label=data_bit)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="center right")
    axes[1].set_xlabel("time from sleep falling (ns)")
    title(figure, f"Wake from sleep, {args.condition}", args.run, EXTRACTED)
    figure.tight_layout()
    save(figure, args.out or PLOTS / "wake.png")


# sample folders


def sample_folders(folder, temp_c, supplies):
    """Sample folders by (corner, vdd), each list sorted by sample number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    found = {}
    for entry in folder.iterdir():
        match = RUN_NAME.match(entry.name)
        if not (entry.is_dir() and match) or float(match["temp"]) != temp_c:
            continue
        key = (match["corner"], float(match["vdd"]))
        if key[1] in supplies:
            found.setdefault(key, []).append((int(match["sample"]), entry))
    for corner in CORNERS:
        for vdd in supplies:
            count = len(found.get((corner, vdd), []))
            if count != SAMPLES:
                raise PlotError(f"{folder}: {count} runs of {corner} at {vdd:g} V, {temp_c:g} C, expected {SAMPLES}")
    return {key: [entry for _, entry in sorted(runs)] for key, runs in found.items()}


def figure_of(path, name):
    """One printed figure of a log, which must appear exactly once and be a number."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    values = []
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match and match["name"] == name:
            try:
                values.append(float(match["value"]))
            except ValueError:
                raise PlotError(f"{path}: {name} is {match['value']!r}, not a number") from None
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} values of {name}, expected one")
    if not math.isfinite(values[0]):
        raise PlotError(f"{path}: {name} is {values[0]}")
    return values[0]


def histogram_rows(figure, axes, series, limit_mv, bins, label_of):
    """One row of step histograms per corner, with the limit and each mean - 4 sigma marked."""
    for axis, corner in zip(axes, CORNERS):
        notes = []
        for index, (name, values) in enumerate(series[corner]):
            axis.hist(values, bins=bins, histtype="step", color=f"C{index}", label=name)
            bound = values.mean() - SIGMAS * values.std(ddof=1)
            axis.axvline(bound, color=f"C{index}", linestyle=":", linewidth=0.8)
            notes.append(f"{bound:.0f}")
        axis.axvline(limit_mv, color="red", linewidth=1.2, label="limit")
        axis.text(
            limit_mv + 0.01 * (bins[-1] - bins[0]), 0.85, "mean - 4 sigma " + " / ".join(notes) + " mV",
            transform=axis.get_xaxis_transform(), ha="left", va="top", fontsize=6,
        )
        axis.set_ylabel(f"{corner}\ncount")
        axis.tick_params(axis="y", labelsize=5)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper right", fontsize=6)
    axes[-1].set_xlabel(label_of)


# butterfly


def plot_butterfly(args):
    folders = sample_folders(args.folder, args.temp, {args.vdd})
    aged = {
        corner: np.array([figure_of(entry / "post.log", "snm_aged_mv") for entry in folders[(corner, args.vdd)]])
        for corner in CORNERS
    }
    bounds = {corner: values.mean() - SIGMAS * values.std(ddof=1) for corner, values in aged.items()}
    corner = args.corner or min(bounds, key=bounds.get)
    if corner not in CORNERS:
        raise PlotError(f"unknown corner {corner}")
    runs = folders[(corner, args.vdd)]
    if args.sample:
        matches = [entry for entry in runs if entry.name.endswith(f"_sample_{args.sample}")]
        if not matches:
            raise PlotError(f"no sample {args.sample} of {corner}")
        sample = matches[0]
    else:
        sample = runs[int(np.argmin(aged[corner]))]

    figure, axis = new_figure()
    styles = {"unaged": ("C0", "-"), "aged": ("C3", "--"), "hold": ("C2", "-")}
    for name in snm.BUTTERFLIES:
        try:
            q_forced, qb_response, qb_forced, q_response = snm.butterfly_from_files(sample, name)
            margin = snm.static_noise_margin(q_forced, qb_response, qb_forced, q_response)
        except snm.CurveError as error:
            raise PlotError(str(error)) from None
        color, line = styles[name]
        axis.plot(q_forced, qb_response, color=color, linestyle=line, label=f"{name}, SNM {1000 * margin:.1f} mV")
        axis.plot(q_response, qb_forced, color=color, linestyle=line)

    axis.set_aspect("equal")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.legend(loc="upper right")
    number = RUN_NAME.match(sample.name)["sample"]
    title(
        figure,
        f"Butterfly curves, {corner} sample {number}, {args.vdd:g} V, {args.temp:g} C (hold at 0.5 V)",
        args.run,
        SCHEMATIC,
    )
    figure.tight_layout()
    save(figure, args.out or PLOTS / "butterfly.png")


# snm histograms


def plot_snm(args):
    folders = sample_folders(args.folder, args.temp, {args.vdd})
    series = {}
    for corner in CORNERS:
        runs = folders[(corner, args.vdd)]
        series[corner] = [
            (name, np.array([figure_of(entry / "post.log", f"snm_{name}_mv") for entry in runs]))
            for name in ("unaged", "aged")
        ]
    everything = np.concatenate([values for rows in series.values() for _, values in rows])
    bins = np.arange(min(SNM_LIMIT_MV, everything.min()) // 5 * 5 - 5, everything.max() + 10, 4)

    figure, axes = new_figure(len(CORNERS), sharex=True)
    histogram_rows(figure, axes, series, SNM_LIMIT_MV, bins, "read SNM (mV), limit 50 mV on mean - 4 sigma")
    title(figure, f"Read SNM, {SAMPLES} samples per corner, {args.vdd:g} V, {args.temp:g} C", args.run, SCHEMATIC)
    figure.tight_layout(h_pad=0.2)
    save(figure, args.out or PLOTS / "snm.png")


# write margin histograms


def plot_write_margin(args):
    supplies = tuple(args.vdd)
    folders = sample_folders(args.folder, args.temp, set(supplies))
    series = {}
    for corner in CORNERS:
        series[corner] = [
            (f"{vdd:g} V", np.array([figure_of(entry / "run.log", "wm_mv") for entry in folders[(corner, vdd)]]))
            for vdd in supplies
        ]
    everything = np.concatenate([values for rows in series.values() for _, values in rows])
    bins = np.arange(min(WM_LIMIT_MV, everything.min()) // 10 * 10 - 10, everything.max() + 20, 8)

    figure, axes = new_figure(len(CORNERS), sharex=True)
    histogram_rows(figure, axes, series, WM_LIMIT_MV, bins, "write margin (mV), limit 150 mV on mean - 4 sigma")
    title(figure, f"Write margin, {SAMPLES} samples per corner and supply, {args.temp:g} C", args.run, SCHEMATIC)
    figure.tight_layout(h_pad=0.2)
    save(figure, args.out or PLOTS / "write_margin.png")


# aging


def plot_aging(args):
    try:
        runs, _ = aging.read_runs(args.folder, CORNERS, SAMPLES, aging.SNM_VDD, aging.SNM_TEMP_C)
        table = {
            temp_c: [(float(years), *aging.worst_corner(runs, aging.threshold_shift_mv(years, temp_c)))
                     for years in aging.TABLE_YEARS]
            for temp_c in aging.TABLE_TEMPS_C
        }
    except (aging.AgingError, ValueError) as error:
        raise PlotError(str(error)) from None

    figure, axis = new_figure()
    for index, (temp_c, rows) in enumerate(table.items()):
        years = np.array([row[0] for row in rows])
        fractions = np.array([row[2] for row in rows])
        if not np.all(fractions > 0):
            raise PlotError(f"a failing fraction at {temp_c:g} C is zero, so it has no place on a log scale")
        worst = sorted({row[1] for row in rows})
        axis.plot(years, fractions, marker="o", markersize=3, color=f"C{index}",
                  label=f"stress at {temp_c:g} C, worst corner {', '.join(worst)}")

    axis.set_yscale("log")
    axis.set_xlabel("years of stress")
    axis.set_ylabel(f"fraction below {aging.TARGET_SNM_MV:g} mV SNM")
    axis.legend(loc="lower right")
    title(
        figure,
        f"Aged read SNM failing fraction, Gaussian fit of {SAMPLES} samples, {aging.SNM_VDD:g} V snm runs",
        args.run,
        SCHEMATIC,
    )
    figure.tight_layout()
    save(figure, args.out or PLOTS / "aging.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from signoff runs.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, handler, help):
        sub = commands.add_parser(name, help=help)
        sub.add_argument("--run", required=True, help="run that made the data, shown in the title")
        sub.add_argument("--out", type=Path, help="PNG to write (default doc/plots/NAME.png)")
        sub.set_defaults(handler=handler)
        return sub

    def rerun_options(sub, condition):
        sub.add_argument("deck", type=Path, help="run.sp that signoff sim ran")
        sub.add_argument("--spice-init", type=Path, help="folder of the .spiceinit (default ../../../spice of the deck)")
        sub.add_argument("--reuse", action="store_true", help="plot the raw file of an earlier rerun")
        sub.add_argument("--condition", default=condition, help="corner and conditions, shown in the title")

    read = command("read", plot_read, "one read cycle of the access deck")
    rerun_options(read, "ss, 1.08 V, 100 C")
    read.add_argument("--edge", type=int, default=15, help="clock edge that starts the read, counted from 1")

    wake = command("wake", plot_wake, "the wake sequence of the sleep deck")
    rerun_options(wake, "ss, 1.08 V, -20 C")
    wake.add_argument("--wake", type=int, default=1, help="falling edge of sleep, counted from 1")
    wake.add_argument("--bit", type=int, default=1, help="data output shown")
    wake.add_argument("--before", type=float, default=10.0, help="ns shown before the wake")
    wake.add_argument("--after", type=float, default=60.0, help="ns shown after the wake")

    for name, handler, help in (
        ("butterfly", plot_butterfly, "butterfly curves of one snm sample"),
        ("snm", plot_snm, "read SNM histograms"),
        ("aging", plot_aging, "failing fraction against years of stress"),
    ):
        sub = command(name, handler, help)
        sub.add_argument("folder", type=Path, nargs="?", default=SPEC / "snm", help="folder of snm runs")
        if name != "aging":
            sub.add_argument("--vdd", type=float, default=1.08)
            sub.add_argument("--temp", type=float, default=100.0)
        if name == "butterfly":
            sub.add_argument("--corner", help="corner (default the lowest aged mean - 4 sigma)")
            sub.add_argument("--sample", type=int, help="sample (default the lowest aged SNM of the corner)")

    margin = command("write_margin", plot_write_margin, "write margin histograms")
    margin.add_argument("folder", type=Path, nargs="?", default=SPEC / "write_margin", help="folder of write_margin runs")
    margin.add_argument("--vdd", type=float, nargs="+", default=[1.08, 1.32])
    margin.add_argument("--temp", type=float, default=-20.0)

    args = parser.parse_args(argv)
    style()
    try:
        args.handler(args)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
