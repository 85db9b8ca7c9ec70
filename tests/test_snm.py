import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
sys.path.insert(0, str(ROOT / "scripts"))

import snm  # noqa: E402

TOLERANCE = 2e-3


def step_inverter(forced, high, low, trip, edge=1e-4):
    return np.interp(forced, [trip - edge / 2, trip + edge / 2], [high, low])


def smooth_inverter(forced, high, low, trip, gain):
    return low + (high - low) / 2 * (1 - np.tanh(gain * (forced - trip)))


def sweep(supply, points=2401):
    return np.linspace(0, supply, points)


def brute_force_lobes(curve_one, curve_two, supply, points=4001):
    """Largest squares found corner by corner, as a check on the rotation."""
    starts = np.linspace(0, supply, points)
    sizes = np.linspace(0, supply, points)

    # q low lobe: lower-left corner on curve two, upper-right under curve one
    q_low = 0.0
    for qb in starts:
        q = curve_two(qb)
        fits = curve_one(q + sizes) >= qb + sizes
        if fits[0]:
            q_low = max(q_low, sizes[np.argmin(fits)] if not fits.all() else sizes[-1])

    # q high lobe: lower-left corner on curve one, upper-right left of curve two
    q_high = 0.0
    for q in starts:
        qb = curve_one(q)
        fits = curve_two(qb + sizes) >= q + sizes
        if fits[0]:
            q_high = max(q_high, sizes[np.argmin(fits)] if not fits.all() else sizes[-1])
    return q_low, q_high


# high, low and trip of qb against q, then of q against qb, with the lobe
# sides that they bound: q low is min(trip one - low two, high one - trip two)
UNEQUAL_STEPS = [
    ((1.2, 0.1, 0.5), (1.2, 0.05, 0.7), 0.45, 0.6),
    ((1.2, 0.1, 0.6), (1.2, 0.15, 0.45), 0.45, 0.35),
    ((1.08, 0.2, 0.42), (1.08, 0.12, 0.61), 0.3, 0.41),
]


@pytest.mark.parametrize("one, two, q_low, q_high", UNEQUAL_STEPS)
def test_step_butterfly_lobes(one, two, q_low, q_high):
    forced = sweep(one[0])
    sides = snm.lobe_squares(forced, step_inverter(forced, *one), forced, step_inverter(forced, *two))
    assert sides == pytest.approx((q_low, q_high), abs=TOLERANCE)


@pytest.mark.parametrize("one, two, q_low, q_high", UNEQUAL_STEPS)
def test_either_order_gives_smaller_lobe(one, two, q_low, q_high):
    forced = sweep(one[0])
    first, second = step_inverter(forced, *one), step_inverter(forced, *two)
    swapped = snm.lobe_squares(forced, second, forced, first)
    assert swapped == pytest.approx((q_high, q_low), abs=TOLERANCE)
    for margin in (
        snm.static_noise_margin(forced, first, forced, second),
        snm.static_noise_margin(forced, second, forced, first),
        snm.static_noise_margin(forced[::-1], first[::-1], forced, second),
    ):
        assert margin == pytest.approx(min(q_low, q_high), abs=TOLERANCE)


@pytest.mark.parametrize(
    "one, two",
    [
        ((1.08, 0.15, 0.48, 14.0), (1.08, 0.1, 0.55, 9.0)),
        ((1.2, 0.0, 0.62, 25.0), (1.2, 0.22, 0.5, 6.0)),
    ],
)
def test_smooth_butterfly_matches_brute_force(one, two):
    supply = one[0]
    forced = sweep(supply)
    sides = snm.lobe_squares(forced, smooth_inverter(forced, *one), forced, smooth_inverter(forced, *two))
    expected = brute_force_lobes(
        lambda q: smooth_inverter(q, *one), lambda qb: smooth_inverter(qb, *two), supply
    )
    assert sides[0] != pytest.approx(sides[1], abs=0.02)
    assert sides == pytest.approx(expected, abs=1e-3)


def test_monostable_cell_has_no_margin():
    forced = sweep(1.2)
    one = step_inverter(forced, 1.2, 0.1, 0.5)
    stuck = np.full_like(forced, 1.1)
    assert snm.static_noise_margin(forced, one, forced, stuck) == pytest.approx(0.0, abs=1e-9)


def test_rising_curve_is_refused():
    forced = sweep(1.2)
    with pytest.raises(snm.CurveError, match="rises"):
        snm.lobe_squares(forced, 2 * forced, forced, step_inverter(forced, 1.2, 0.1, 0.5))


def test_case_files_give_known_margins():
    margins = {name: snm.lobe_squares(*snm.butterfly_from_files(CASES / "good", name)) for name in snm.BUTTERFLIES}
    assert margins["unaged"] == pytest.approx((0.45, 0.6), abs=TOLERANCE)
    assert margins["aged"] == pytest.approx((0.45, 0.35), abs=TOLERANCE)
    assert margins["hold"] == pytest.approx((0.2, 0.28), abs=TOLERANCE)


def test_truncated_curve_is_refused():
    with pytest.raises(snm.CurveError, match="truncated"):
        snm.butterfly_from_files(CASES / "truncated", "unaged")


def test_garbled_curve_is_refused():
    with pytest.raises(snm.CurveError, match="line 41: expected two numbers"):
        snm.butterfly_from_files(CASES / "garbled", "unaged")


def test_missing_curve_is_refused():
    with pytest.raises(snm.CurveError, match="cannot read"):
        snm.butterfly_from_files(CASES / "garbled", "aged")


def test_hold_without_its_ground_is_refused(tmp_path):
    for path in (CASES / "good").glob("butterfly_*.dat"):
        (tmp_path / path.name).write_text(path.read_text())
    with pytest.raises(snm.CurveError, match="cannot read"):
        snm.butterfly_from_files(tmp_path, "hold")
    (tmp_path / "run.sp").write_text(".param hold_vdda = 0.5\n")
    with pytest.raises(snm.CurveError, match="hold_vssa"):
        snm.butterfly_from_files(tmp_path, "hold")
    (tmp_path / "run.sp").write_text(".param hold_vssa = 0.2\n")
    with pytest.raises(snm.CurveError, match="not at 0.2"):
        snm.butterfly_from_files(tmp_path, "hold")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "snm.py")], env=environment, capture_output=True, text=True
    )


def test_post_prints_each_margin_once():
    result = run_post(CASES / "good")
    assert result.returncode == 0, result.stderr
    figures = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    assert [name for name, _ in figures] == ["snm_unaged_mv", "snm_aged_mv", "snm_hold_mv"]
    values = [float(value) for _, value in figures]
    assert values == pytest.approx([450, 350, 200], abs=1000 * TOLERANCE)


@pytest.mark.parametrize("case, message", [("truncated", "truncated"), ("garbled", "expected two numbers")])
def test_post_fails_on_bad_curve(case, message):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "snm_" not in result.stdout
