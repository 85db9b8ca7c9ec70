import argparse
import math
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

# one BLAS thread per run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy import constants, stats  # noqa: E402

# NBTI law of "Analysis of SRAM Reliability under Combined Effect of NBTI,
# Process and Temperature Variations in Nano-Scale CMOS", Section II,
# equation (1), without its (1 + m) factor, which the scale absorbs:
#   dVt = Kv t^0.25 + dv
#   Kv = A tox sqrt(Cox (Vgs - Vt)) exp(Eox / E0) exp(-Ea / kT)
# Ea, E0 and dv are those of "Reliability of current-based and voltage-latch
# sense amplifiers under random threshold variation and BTI aging", Section 2.2.
ACTIVATION_EV = 0.13
FIELD_SCALE_V_PER_M = 2e6 / 1e-2
STEP_MV = 5.0
BOLTZMANN_EV_PER_K = constants.k / constants.e
KELVIN_OFFSET = constants.zero_Celsius

# stress bias of the pull-up that holds a one: gate at ground, source, bulk
# and drain at vdd. tox is toxo of sg13g2_lv_pmos_psp at tt. |Vt| is the
# PSP operating-point vth of the bitcell pull-up (w 0.15u, l 0.3u) at tt,
# 100 C and this bias. Both are held at every temperature, so the overdrive
# and Eox terms cancel in the scaling and only Ea and t^0.25 move the shift.
STRESS_VGS = 1.08
PULLUP_VT = 0.367
OXIDE_THICKNESS_M = 1.9704e-9
OXIDE_PERMITTIVITY = 3.9

# scaling point, which is also the shift that the aged snm butterfly applies
REFERENCE_YEARS = 2.0
REFERENCE_TEMP_C = 100.0
REFERENCE_SHIFT_MV = 40.0

TARGET_SNM_MV = 50.0
TABLE_YEARS = [Fraction(0), Fraction(1, 8), Fraction(1, 4), Fraction(1, 2), Fraction(1), Fraction(2)]
TABLE_TEMPS_C = [27.0, 100.0]

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SAMPLES = 200
SNM_VDD = 1.08
SNM_TEMP_C = 100.0
USED_FIGURES = ("snm_unaged_mv", "snm_aged_mv")

RUN_NAME = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")
LOBES_LINE = re.compile(r"^\w+ lobes: q low -?[\d.]+ mV, q high -?[\d.]+ mV$")


class AgingError(Exception):
    pass


def stress_field():
    """Oxide field of the stressed pull-up (V/m)."""
    return (STRESS_VGS - PULLUP_VT) / OXIDE_THICKNESS_M


def kv_shape(temp_c):
    """Kv of equation (1) without its constant A."""
    if temp_c <= -KELVIN_OFFSET:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    kelvin = temp_c + KELVIN_OFFSET
    capacitance = constants.epsilon_0 * OXIDE_PERMITTIVITY / OXIDE_THICKNESS_M
    overdrive = STRESS_VGS - PULLUP_VT
    return (
        OXIDE_THICKNESS_M
        * math.sqrt(capacitance * overdrive)
        * math.exp(stress_field() / FIELD_SCALE_V_PER_M)
        * math.exp(-ACTIVATION_EV / (BOLTZMANN_EV_PER_K * kelvin))
    )


def kv_scale():
    """The constant A that puts the reference point at exactly its shift (mV)."""
    return (REFERENCE_SHIFT_MV - STEP_MV) / (kv_shape(REFERENCE_TEMP_C) * REFERENCE_YEARS**0.25)


def threshold_shift_mv(years, temp_c):
    """|Vt| shift of the stressed pull-up after years of stress at temp_c (mV)."""
    years = float(years)
    if years < 0:
        raise ValueError(f"stress time {years} years is negative")
    if years == 0:
        return 0.0
    return kv_scale() * kv_shape(temp_c) * years**0.25 + STEP_MV


def project(unaged_mv, aged_mv, shift_mv):
    """Snm of every sample with the pull-up shifted by shift_mv.

    Each sample keeps its own slope from its unaged and aged runs.
    """
    unaged_mv = np.asarray(unaged_mv, float)
    aged_mv = np.asarray(aged_mv, float)
    return unaged_mv + (aged_mv - unaged_mv) * shift_mv / REFERENCE_SHIFT_MV


def failing_fraction(snm_mv, target_mv=TARGET_SNM_MV):
    """Fraction of cells below target_mv from a Gaussian fit, with its mean and sigma."""
    snm_mv = np.asarray(snm_mv, float)
    if snm_mv.size < 2:
        raise AgingError(f"{snm_mv.size} snm values, at least 2 are needed for a fit")
    mean, sigma = stats.norm.fit(snm_mv)
    if not sigma > 0:
        raise AgingError("the snm values have no spread, so no Gaussian can be fitted")
    return stats.norm.cdf(target_mv, mean, sigma), mean, sigma


def read_figures(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AgingError(f"{path}: cannot read ({error.strerror})") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or LOBES_LINE.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise AgingError(f"{path}, line {number}: cannot parse {line!r}")
        name, text = match["name"], match["value"]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AgingError(f"{path}, line {number}: {name} is {text!r}, not a number")
        if name in figures:
            raise AgingError(f"{path}, line {number}: {name} appears twice")
        figures[name] = value

    for name in USED_FIGURES:
        if name not in figures:
            raise AgingError(f"{path}: no {name}")
    return figures


def read_runs(folder, corners, samples, vdd, temp_c):
    """Unaged and aged snm of every sample, by corner, and the names left aside."""
    folder = Path(folder)
    if not folder.is_dir():
        raise AgingError(f"{folder}: no such folder of snm runs")

    found = {corner: [] for corner in corners}
    ignored = []
    for entry in sorted(folder.iterdir()):
        match = RUN_NAME.match(entry.name)
        if not (entry.is_dir() and match):
            ignored.append(entry.name)
            continue
        if match["corner"] not in found or float(match["vdd"]) != vdd or float(match["temp"]) != temp_c:
            ignored.append(entry.name)
            continue
        found[match["corner"]].append((int(match["sample"]), entry))

    runs = {}
    for corner in corners:
        if len(found[corner]) != samples:
            raise AgingError(
                f"{folder}: {len(found[corner])} snm runs of corner {corner} at {vdd:g} V, "
                f"{temp_c:g} C, expected {samples}"
            )
        figures = [read_figures(entry / "post.log") for _, entry in sorted(found[corner])]
        runs[corner] = (
            np.array([run["snm_unaged_mv"] for run in figures]),
            np.array([run["snm_aged_mv"] for run in figures]),
        )
    return runs, ignored


def worst_corner(runs, shift_mv):
    results = {corner: failing_fraction(project(*runs[corner], shift_mv))[0] for corner in runs}
    corner = max(results, key=results.get)
    return corner, results[corner]


def parse_years(text):
    try:
        years = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of years") from None
    if years < 0:
        raise argparse.ArgumentTypeError(f"{text} years is negative")
    return years


def parse_corners(text):
    corners = tuple(name for name in text.split(",") if name)
    if not corners:
        raise argparse.ArgumentTypeError("no corner given")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Projects the snm failing fraction of the bitcell under NBTI aging.")
    parser.add_argument("folder", help="folder of snm runs, one subfolder per corner and sample")
    parser.add_argument("--years", type=parse_years, default=Fraction(2), help="stress time, such as 2 or 1/8")
    parser.add_argument("--temp", type=float, default=100.0, help="stress temperature (C)")
    parser.add_argument("--corners", type=parse_corners, default=CORNERS, help="comma-separated process corners")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples expected at every corner")
    parser.add_argument("--snm-vdd", type=float, default=SNM_VDD, help="supply of the snm runs (V)")
    parser.add_argument("--snm-temp", type=float, default=SNM_TEMP_C, help="temperature of the snm runs (C)")
    args = parser.parse_args(argv)

    try:
        runs, ignored = read_runs(args.folder, args.corners, args.samples, args.snm_vdd, args.snm_temp)
        final_shift = threshold_shift_mv(args.years, args.temp)
        rows = []
        for temp_c in TABLE_TEMPS_C:
            for years in TABLE_YEARS:
                shift = threshold_shift_mv(years, temp_c)
                rows.append((years, temp_c, shift, *worst_corner(runs, shift)))
        final_corner, final_fraction = worst_corner(runs, final_shift)
    except (AgingError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"snm runs: {args.folder} at {args.snm_vdd:g} V, {args.snm_temp:g} C")
    if ignored:
        print(f"  {len(ignored)} other entries in the folder were not read")
    print("corner  samples  unaged mean  sigma  aged mean  sigma  slope")
    for corner, (unaged, aged) in runs.items():
        _, unaged_mean, unaged_sigma = failing_fraction(unaged)
        _, aged_mean, aged_sigma = failing_fraction(aged)
        slope = np.mean(aged - unaged) / REFERENCE_SHIFT_MV
        print(
            f"{corner:<6}  {unaged.size:>7}  {unaged_mean:>11.2f}  {unaged_sigma:>5.2f}"
            f"  {aged_mean:>9.2f}  {aged_sigma:>5.2f}  {slope:>5.3f}"
        )
    print("(snm in mV, slope in mV of snm per mV of pull-up shift, mean of the samples)")
    print()

    print(
        f"law: dVt = Kv t^0.25 + {STEP_MV:g} mV, Ea {ACTIVATION_EV:g} eV, E0 {FIELD_SCALE_V_PER_M * 1e-8:g} MV/cm, "
        f"{REFERENCE_SHIFT_MV:g} mV after {REFERENCE_YEARS:g} years at {REFERENCE_TEMP_C:g} C"
    )
    print(
        f"pull-up under stress: |Vgs| {STRESS_VGS:g} V, |Vt| {PULLUP_VT:g} V, tox {OXIDE_THICKNESS_M * 1e9:g} nm, "
        f"Eox {stress_field() * 1e-8:.3g} MV/cm, held fixed, so only time and temperature move dVt"
    )
    print(f"rows at {TABLE_TEMPS_C[0]:g} C apply that shift to the snm runs at {args.snm_temp:g} C")
    print()

    print(f"years  temp_c  dvt_mv  worst  below_{TARGET_SNM_MV:g}mv")
    for years, temp_c, shift, corner, fraction in rows:
        print(f"{str(years):<5}  {temp_c:>6g}  {shift:>6.2f}  {corner:<5}  {fraction:.3g}")
    print()

    print(
        f"failing_fraction = {final_fraction:.3g} "
        f"(corner {final_corner}, dVt {final_shift:.2f} mV after {args.years} years at {args.temp:g} C)"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
