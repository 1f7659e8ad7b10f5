# Hold SNM from the snm bench butterfly

import math
import os
import sys

import numpy as np

CURVES = "snm_curves.txt"
MIN_POINTS = 10


class CurveError(Exception):
    pass


def read_curves(path):
    # Read the sweep, qb against forced q (xa) and q against forced qb (xb)
    if not os.path.isfile(path):
        raise CurveError(f"{path} does not exist")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and fields[0] == "v-sweep":
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CurveError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise CurveError(f"{path}:{number}: expected 3 finite numbers, got {line.strip()!r}")
            rows.append(values)
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path} holds {len(rows)} points, fewer than {MIN_POINTS}")
    sweep, qb_of_q, q_of_qb = np.array(rows).T
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{path}: the sweep does not rise monotonically")
    return sweep, qb_of_q, q_of_qb


def lobe_sides(sweep, qb_of_q, q_of_qb):
    # Rotate the (q, qb) plane by 45 degrees so that a square's diagonal runs along v
    # Curve A is (q, qb) = (sweep, qb_of_q), curve B is (q_of_qb, sweep).
    root2 = math.sqrt(2.0)
    u_a, v_a = (sweep - qb_of_q) / root2, (sweep + qb_of_q) / root2
    u_b, v_b = (q_of_qb - sweep) / root2, (q_of_qb + sweep) / root2
    u_b, v_b = u_b[::-1], v_b[::-1]
    if np.any(np.diff(u_a) <= 0) or np.any(np.diff(u_b) <= 0):
        raise CurveError("a transfer curve rises somewhere, so the butterfly cannot be read")

    # Sample both curves at every breakpoint of either, so straight segments are exact
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if low >= high:
        raise CurveError("the two transfer curves do not overlap")
    u = np.unique(np.concatenate([u_a, u_b, [low, high]]))
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # Curve A lies above B in the lobe where q is low, below it where q is high
    # Curves that cross once, or the other way round, leave a single stable state.
    upper, lower = gap.max() / root2, -gap.min() / root2
    if upper <= 0 or lower <= 0 or u[gap.argmax()] > u[gap.argmin()]:
        raise CurveError("the butterfly has a single lobe, so the cell does not hold both states")
    return upper, lower


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"snm_post: SIGNOFF_DIR is {folder!r}, which is not a folder", file=sys.stderr)
        return 2
    path = os.path.join(folder, CURVES)
    try:
        sweep, qb_of_q, q_of_qb = read_curves(path)
        print(f"snm_post: {len(sweep)} points from {sweep[0]:.3f} to {sweep[-1]:.3f} V")
        upper, lower = lobe_sides(sweep, qb_of_q, q_of_qb)
    except CurveError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    print(f"snm_post: lobe squares {upper * 1e3:.2f} mV (q low) and {lower * 1e3:.2f} mV (q high)")
    print(f"hold_snm_mv = {min(upper, lower) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
