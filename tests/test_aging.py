import math
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "aging"
SCRIPT = ROOT / "scripts" / "aging.py"
sys.path.insert(0, str(ROOT / "scripts"))

import aging  # noqa: E402

BOLTZMANN_EV_PER_K = 8.617333262e-5
NORMAL_CDF_MINUS_TWO = 0.022750131948179195


def arrhenius(first_c, second_c):
    first, second = first_c + 273.15, second_c + 273.15
    return math.exp(-0.13 / BOLTZMANN_EV_PER_K * (1 / first - 1 / second))


def normal_cdf(value, mean, sigma):
    return 0.5 * math.erfc((mean - value) / (sigma * math.sqrt(2)))


def run(*args):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=120
    )


def final_line(output):
    match = re.search(
        r"^failing_fraction = (\S+) \(corner (\w+), dVt (\S+) mV after \S+ years at \S+ C\)\Z",
        output.strip(),
        re.MULTILINE,
    )
    assert match, output
    return float(match[1]), match[2], float(match[3])


# law

def test_reference_point_is_forty_millivolts():
    assert aging.threshold_shift_mv(2, 100) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("temp_c", [27, 100])
def test_no_shift_before_stress(temp_c):
    assert aging.threshold_shift_mv(0, temp_c) == 0.0


@pytest.mark.parametrize("temp_c", [27, 100])
def test_step_from_first_stress(temp_c):
    shift = aging.threshold_shift_mv(1e-12, temp_c)
    assert shift > 5.0
    assert shift == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(1 / 8, 2), (2, 1 / 8), (1 / 4, 1), (1, 1 / 2)])
@pytest.mark.parametrize("temp_c", [27, 100])
def test_quarter_power_of_time(first, second, temp_c):
    ratio = (aging.threshold_shift_mv(first, temp_c) - 5) / (aging.threshold_shift_mv(second, temp_c) - 5)
    assert ratio == pytest.approx((first / second) ** 0.25, rel=1e-9)


@pytest.mark.parametrize("first_c, second_c", [(27, 100), (100, 27), (-20, 60), (125, 27)])
@pytest.mark.parametrize("years", [1 / 8, 2])
def test_arrhenius_between_temperatures(first_c, second_c, years):
    ratio = (aging.threshold_shift_mv(years, first_c) - 5) / (aging.threshold_shift_mv(years, second_c) - 5)
    assert ratio == pytest.approx(arrhenius(first_c, second_c), rel=1e-9)
    assert (ratio < 1) == (first_c < second_c)


def test_two_years_at_room_temperature():
    expected = 5 + 35 * arrhenius(27, 100)
    assert aging.threshold_shift_mv(2, 27) == pytest.approx(expected, rel=1e-9)
    assert 17 < expected < 19


def test_negative_time_is_refused():
    with pytest.raises(ValueError):
        aging.threshold_shift_mv(-0.5, 100)


# projection and failing fraction

def test_fraction_of_known_gaussian():
    fraction, mean, sigma = aging.failing_fraction([60, 80, 60, 80])
    assert (mean, sigma) == pytest.approx((70, 10), rel=1e-12)
    assert fraction == pytest.approx(NORMAL_CDF_MINUS_TWO, rel=1e-6)


def test_unshifted_projection_keeps_the_distribution():
    projected = aging.project([60, 80], [50, 60], 0.0)
    assert aging.failing_fraction(projected)[0] == pytest.approx(NORMAL_CDF_MINUS_TWO, rel=1e-6)


def test_projection_uses_each_sample_slope():
    unaged, aged = [60, 80, 60, 80], [48, 76, 48, 76]
    assert aging.project(unaged, aged, 40.0) == pytest.approx(aged)
    assert aging.project(unaged, aged, 20.0) == pytest.approx([54, 78, 54, 78])
    fraction, mean, sigma = aging.failing_fraction(aging.project(unaged, aged, 20.0))
    assert (mean, sigma) == pytest.approx((66, 12))
    assert fraction == pytest.approx(normal_cdf(50, 66, 12), rel=1e-6)


def test_no_spread_is_refused():
    with pytest.raises(aging.AgingError):
        aging.failing_fraction(np.full(4, 70.0))


# runs read from a folder

def test_good_folder_at_reference():
    result = run(CASES / "good", "--samples", 4, "--years", 2, "--temp", 100)
    assert result.returncode == 0, result.stderr
    fraction, corner, shift = final_line(result.stdout)
    assert corner == "ff"
    assert shift == pytest.approx(40.0, abs=0.005)
    assert fraction == pytest.approx(normal_cdf(50, 62, 14), rel=5e-3)
    for corner in aging.CORNERS:
        assert re.search(rf"^{corner}\s+4\s", result.stdout, re.MULTILINE), result.stdout
    assert str(CASES / "good") in result.stdout


def test_good_folder_unaged():
    result = run(CASES / "good", "--samples", 4, "--years", 0, "--temp", 27)
    assert result.returncode == 0, result.stderr
    fraction, corner, shift = final_line(result.stdout)
    assert corner == "fs"
    assert shift == 0.0
    assert fraction == pytest.approx(normal_cdf(50, 65, 8), rel=5e-3)


def test_good_folder_at_room_temperature():
    result = run(CASES / "good", "--samples", 4, "--years", "2", "--temp", 27)
    assert result.returncode == 0, result.stderr
    fraction, corner, shift = final_line(result.stdout)
    expected_shift = 5 + 35 * arrhenius(27, 100)
    assert corner == "ff"
    assert shift == pytest.approx(expected_shift, abs=0.005)
    assert fraction == pytest.approx(normal_cdf(50, 70 - 0.2 * expected_shift, 10 + 0.1 * expected_shift), rel=5e-3)


def test_table_rows():
    result = run(CASES / "good", "--samples", 4)
    assert result.returncode == 0, result.stderr
    rows = re.findall(r"^(\S+)\s+(27|100)\s+(\S+)\s+(\w+)\s+(\S+)$", result.stdout, re.MULTILINE)
    assert [(years, temp) for years, temp, *_ in rows] == [
        (years, temp) for temp in ("27", "100") for years in ("0", "1/8", "1/4", "1/2", "1", "2")
    ]
    for years, temp, shift, _, _ in rows:
        assert float(shift) == pytest.approx(aging.threshold_shift_mv(Fraction(years), float(temp)), abs=0.005)


@pytest.mark.parametrize(
    "case, args, message",
    [
        ("garbled", ["--corners", "tt", "--samples", 4], "snm_aged_mv is '61.4.2'"),
        ("missing_figure", ["--corners", "tt", "--samples", 4], "no snm_aged_mv"),
        ("missing_log", ["--corners", "tt", "--samples", 4], "post.log: cannot read"),
        ("short", ["--corners", "tt", "--samples", 4], "3 snm runs of corner tt"),
        ("short", ["--corners", "tt,ss", "--samples", 3], "0 snm runs of corner ss"),
        ("good", ["--samples", 5], "4 snm runs of corner tt"),
        ("good", ["--samples", 4, "--snm-temp", 27], "0 snm runs of corner tt"),
        ("unparsed", ["--corners", "tt", "--samples", 4], "line 7: cannot parse 'Traceback"),
        ("absent", [], "no such folder"),
    ],
)
def test_bad_runs_fail(case, args, message):
    result = run(CASES / case, *args)
    assert result.returncode != 0
    assert message in result.stderr
    assert "failing_fraction" not in result.stdout

