#!/usr/bin/env python3
# butterfly: static noise margin of a bitcell

import math
import os
import sys

BENCHES = ("rsnm", "hold")
MINIMUM_POINTS = 50


class CurveError(ValueError):
    pass


def read_curves(path):
    """Sweep, left and right columns of a half-cell curve file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    if not lines:
        raise CurveError(f"{path} is empty")

    # skip the vector names that ngspice writes first
    header, rows = lines[0], lines[1:]
    if len(header) != 3 or not header[0].endswith("sweep"):
        raise CurveError(f"{path}: unexpected header {' '.join(header)}")
    if len(rows) < MINIMUM_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, need {MINIMUM_POINTS}")

    sweep, left, right = [], [], []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != 3:
            raise CurveError(f"{path} line {number}: {len(fields)} columns, need 3")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CurveError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path} line {number}: not finite")
        sweep.append(values[0])
        left.append(values[1])
        right.append(values[2])

    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise CurveError(f"{path}: sweep column does not rise")
    return sweep, left, right


def rotate(points):
    """Points turned by 45 degrees, as (across, along) pairs in rising across.

    across is (y - x) / sqrt 2 and along is (x + y) / sqrt 2. Along an
    inverter's transfer curve, across changes monotonically, so along is a
    function of across."""
    turned = [((y - x) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points]
    if len(turned) < 2:
        raise CurveError("curve has fewer than two points")
    if turned[-1][0] < turned[0][0]:
        turned.reverse()
    for (first, _), (second, _) in zip(turned, turned[1:]):
        if second <= first:
            raise CurveError("curve folds back on the 45 degree axis")
    return turned


def interpolate(turned, across):
    """Along-coordinate of a rotated curve at one across-coordinate."""
    low, high = 0, len(turned) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if turned[middle][0] <= across:
            low = middle
        else:
            high = middle
    (t0, w0), (t1, w1) = turned[low], turned[high]
    return w0 + (w1 - w0) * (across - t0) / (t1 - t0)


def largest_squares(first, second):
    """Sides of the largest squares in the two lobes of a butterfly.

    first and second are the two transfer curves as (x, y) points in the
    plane of the two storage nodes. The first value is the lobe where first
    lies above and right of second, the other the opposite lobe. A lobe
    that does not exist gives zero or less."""
    one, two = rotate(first), rotate(second)
    start = max(one[0][0], two[0][0])
    stop = min(one[-1][0], two[-1][0])
    if stop <= start:
        raise CurveError("the two curves do not overlap")

    # both curves' own points inside the common span
    grid = sorted({t for t, _ in one + two if start <= t <= stop})
    gaps = [interpolate(one, t) - interpolate(two, t) for t in grid]
    return max(gaps) / math.sqrt(2), -min(gaps) / math.sqrt(2)


def noise_margin(sweep, left, right):
    """Worse lobe of the butterfly of two half-cells swept from one input.

    The left half-cell drives Q from QB and the right one QB from Q, so the
    left curve is (Q, QB) = (left, sweep) and the right one (sweep, right).
    The first value is the lobe that holds Q high, the second Q low."""
    left_curve = list(zip(left, sweep))
    right_curve = list(zip(sweep, right))
    return largest_squares(left_curve, right_curve)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: butterfly.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    path = os.path.join(folder, f"{bench}_curves.txt")
    print(f"butterfly: reading {path}")
    try:
        sweep, left, right = read_curves(path)
        q_high, q_low = noise_margin(sweep, left, right)
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1

    print(f"butterfly: {len(sweep)} points, lobe Q high {q_high * 1e3:.1f} mV,"
          f" lobe Q low {q_low * 1e3:.1f} mV")
    print(f"snm_mv = {min(q_low, q_high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
