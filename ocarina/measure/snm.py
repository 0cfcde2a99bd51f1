"""Read static noise margin from the butterfly curves of the snm bench."""

import numpy as np

from ocarina.measure import MeasureError, result_dir, run, supply_voltage

CURVES_FILE = "snm_curves.txt"


def read_curves(path):
    """Return vin, va and vb from a wrdata file with one header line."""
    try:
        lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0][1].split()
    if len(header) != 3 or any(_is_number(name) for name in header):
        raise MeasureError(f"{path}: line {lines[0][0]} is not a header of three vector names")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 3 or not np.all(np.isfinite(row)):
            raise MeasureError(f"{path}: line {number} is not three numbers: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} data rows")
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def butterfly_lobes(vin, va, vb):
    """Largest square side in each lobe of the butterfly, as (lobe a, lobe b) in volts.

    Curve A is (vin, va) and curve B is mirrored to (vb, vin). Lobe a is the one
    in which half-cell A drives its output high (the upper-left lobe), lobe b
    the one in which B does.
    """
    vin = np.asarray(vin, dtype=float)
    va = np.asarray(va, dtype=float)
    vb = np.asarray(vb, dtype=float)

    # rotate by 45 degrees: u = x - y runs along each curve
    u_a, x_a = _rotated(vin, va)
    u_b, x_b = _rotated(vb[::-1], vin[::-1])
    if np.any(np.diff(u_a) <= 0):
        raise MeasureError("curve of half-cell A is not a falling transfer curve")
    if np.any(np.diff(u_b) <= 0):
        raise MeasureError("curve of half-cell B is not a falling transfer curve")

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if low >= high:
        raise MeasureError("the two curves do not overlap")
    knots = np.concatenate(([low, high], u_a, u_b))
    knots = np.unique(knots[(knots >= low) & (knots <= high)])

    # Along a line of slope +1 the gap in x between the curves is the side of the
    # square whose diagonal spans it. Both curves are piecewise linear in u, so the
    # largest gap falls on a knot.
    gap = np.interp(knots, u_a, x_a) - np.interp(knots, u_b, x_b)
    tolerance = 1e-9 * max(np.max(np.abs(x_a)), np.max(np.abs(x_b)), 1.0)
    sign = np.where(gap > tolerance, 1, np.where(gap < -tolerance, -1, 0))

    # A lobe is a run of one sign with a crossing at both ends. A run that reaches
    # either end of the overlap is an open tail beyond a stable point.
    lobes = {1: 0.0, -1: 0.0}
    index = 0
    while index < len(sign):
        if sign[index] == 0:
            index += 1
            continue
        end = index
        while end + 1 < len(sign) and sign[end + 1] == sign[index]:
            end += 1
        if index > 0 and end < len(sign) - 1:
            size = float(np.max(sign[index] * gap[index:end + 1]))
            lobes[sign[index]] = max(lobes[sign[index]], size)
        index = end + 1
    return lobes[1], lobes[-1]


def _rotated(x, y):
    """u = x - y and x along a curve, with repeated points dropped."""
    keep = np.concatenate(([True], (np.diff(x) != 0) | (np.diff(y) != 0)))
    return (x - y)[keep], x[keep]


def measure():
    vdd = supply_voltage()
    path = result_dir() / CURVES_FILE
    vin, va, vb = read_curves(path)

    if np.any(np.diff(vin) < 0):
        raise MeasureError(f"{path}: vin does not rise monotonically")
    span = 0.01 * vdd
    if abs(vin[0]) > span or abs(vin[-1] - vdd) > span:
        raise MeasureError(f"{path}: vin runs from {vin[0]:g} to {vin[-1]:g} V, not 0 to {vdd:g} V")
    for name, curve in (("va", va), ("vb", vb)):
        if np.min(curve) < -0.1 * vdd or np.max(curve) > 1.1 * vdd:
            raise MeasureError(f"{path}: {name} leaves the range 0 to {vdd:g} V")

    lobe_a, lobe_b = butterfly_lobes(vin, va, vb)
    # A cell whose curves cross once has no enclosed lobe: it is not bistable in the
    # read condition, so its margin is zero, not a failed measure.
    return {
        "read_snm_mv": 1e3 * min(lobe_a, lobe_b),
        "snm_lobe_a_mv": 1e3 * lobe_a,
        "snm_lobe_b_mv": 1e3 * lobe_b,
    }


if __name__ == "__main__":
    run(measure)
