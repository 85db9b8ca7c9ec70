import math
import os
import re
import sys
from pathlib import Path

# keep the BLAS pool to one thread: it only adds CPU time to each run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

BUTTERFLIES = ("unaged", "aged", "hold")
MIN_POINTS = 20
COVERAGE_TOLERANCE = 0.02


class CurveError(ValueError):
    pass


def read_curve(path, ground=0.0):
    """Forced and response voltages of one transfer curve written by wrdata, swept up from ground."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise CurveError(f"{path}: empty file")

    if _is_number(rows[0][0]):
        raise CurveError(f"{path}: no header line")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 2 or not all(_is_number(field) for field in fields):
            raise CurveError(f"{path}, line {number}: expected two numbers, got {' '.join(fields)!r}")
        values.append([float(field) for field in fields])
    if len(values) < MIN_POINTS:
        raise CurveError(f"{path}: {len(values)} points, at least {MIN_POINTS} needed")

    forced, response = np.array(values).T
    if not np.all(np.isfinite(response)):
        raise CurveError(f"{path}: response is not finite")
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"{path}: forced voltage does not rise at every step")
    if abs(forced[0] - ground) > 1e-9:
        raise CurveError(f"{path}: sweep starts at {forced[0]:.4g} V, not at {ground:.4g}")

    # a sweep cut short stops below the high level of its own response
    if forced[-1] < response.max() - COVERAGE_TOLERANCE:
        raise CurveError(
            f"{path}: sweep ends at {forced[-1]:.4g} V, below the response high level of "
            f"{response.max():.4g} V (truncated?)"
        )
    return forced, response


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def lobe_squares(q_forced, qb_response, qb_forced, q_response):
    """Sides of the largest squares in the two lobes of a butterfly (volts).

    The first curve is qb against a forced q, the second q against a forced
    qb. Both are drawn in the (q, qb) plane and rotated by 45 degrees, so the
    diagonal of every square that fits a lobe lies along one line u, and its
    side is the distance between the curves along that line over sqrt(2).
    Returns the side of the lobe in which q is low, then the one in which q
    is high.
    """
    curve_one = _extend(np.asarray(q_forced, float), np.asarray(qb_response, float))
    curve_two = _extend(np.asarray(qb_forced, float), np.asarray(q_response, float))
    u_one, w_one = _rotate(*curve_one)
    u_two, w_two = _rotate(curve_two[1], curve_two[0])

    low, high = max(u_one[0], u_two[0]), min(u_one[-1], u_two[-1])
    u = np.union1d(u_one, u_two)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_one, w_one) - np.interp(u, u_two, w_two)

    # lobes are the stretches between adjacent crossings of the two curves
    sides = {1: 0.0, -1: 0.0}
    crossings = np.flatnonzero(np.sign(gap[:-1]) * np.sign(gap[1:]) <= 0)
    for start, stop in zip(crossings[:-1], crossings[1:]):
        stretch = gap[start + 1 : stop + 1]
        if stretch.size == 0:
            continue
        sign = 1 if stretch[np.argmax(np.abs(stretch))] > 0 else -1
        sides[sign] = max(sides[sign], np.abs(stretch).max() / math.sqrt(2))
    return sides[1], sides[-1]


def _extend(forced, response):
    """Orders a transfer curve and continues it flat past both ends.

    The flat ends let a stable point that lies at the very end of a sweep
    still show up as a crossing of the two curves.
    """
    order = np.argsort(forced)
    forced, response = forced[order], response[order]
    reach = 2 * (forced[-1] - forced[0]) + 1.0
    forced = np.concatenate([[forced[0] - reach], forced, [forced[-1] + reach]])
    response = np.concatenate([[response[0]], response, [response[-1]]])
    return forced, response


def _rotate(q, qb):
    u = (q - qb) / math.sqrt(2)
    w = (q + qb) / math.sqrt(2)
    if u[0] > u[-1]:
        u, w = u[::-1], w[::-1]
    if np.any(np.diff(u) <= 0):
        raise CurveError("a transfer curve rises somewhere, so it is not an inverter's")
    return u, w


def static_noise_margin(q_forced, qb_response, qb_forced, q_response):
    """Static noise margin (volts), the smaller of the two lobe squares."""
    return min(lobe_squares(q_forced, qb_response, qb_forced, q_response))


def hold_ground(folder):
    """The array ground of the hold butterfly, as the deck in the run folder sets it."""
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(r"^\.param hold_vssa\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1 or not _is_number(found[0]):
        raise CurveError(f"{path}: expected one numeric '.param hold_vssa', found {found}")
    return float(found[0])


def butterfly_from_files(folder, name):
    ground = hold_ground(folder) if name == "hold" else 0.0
    q_forced, qb_response = read_curve(Path(folder) / f"butterfly_{name}_q.dat", ground)
    qb_forced, q_response = read_curve(Path(folder) / f"butterfly_{name}_qb.dat", ground)
    if q_forced.size != qb_forced.size or not np.allclose(q_forced, qb_forced, atol=1e-6):
        raise CurveError(f"{folder}: the two curves of butterfly {name} were swept over different points")
    return q_forced, qb_response, qb_forced, q_response


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        margins = {name: lobe_squares(*butterfly_from_files(folder, name)) for name in BUTTERFLIES}
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, (q_low, q_high) in margins.items():
        print(f"{name} lobes: q low {1000 * q_low:.1f} mV, q high {1000 * q_high:.1f} mV")
    for name, (q_low, q_high) in margins.items():
        print(f"snm_{name}_mv = {1000 * min(q_low, q_high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
