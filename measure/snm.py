# ==============================================================================
# snm.py                    static noise margin from butterfly curves
# ==============================================================================
"""Largest square inside each lobe of a butterfly plot.

Curve one is QB against Q (Q forced), curve two is Q against QB (QB forced).
Both are rotated by 45 degrees, and in each lobe the largest vertical gap
between them, divided by sqrt(2), is the side of the largest square.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_curve(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: sweep is not increasing")
    return data[:, 0], data[:, 1]


def butterfly_snm(q, qb_of_q, qb, q_of_qb):
    """Return (lobe_high, lobe_low, snm) in volts.

    q, qb_of_q: inverter with input Q; qb, q_of_qb: inverter with input QB.
    lobe_high is the lobe where Q is high; a lobe that has closed gives 0.
    """
    root2 = math.sqrt(2.0)

    # rotate both curves into (u, v): u along the diagonal Q = QB
    u1 = (q - qb_of_q) / root2
    v1 = (q + qb_of_q) / root2
    u2 = (q_of_qb - qb) / root2
    v2 = (q_of_qb + qb) / root2

    order1 = np.argsort(u1)
    order2 = np.argsort(u2)
    u_low = max(u1.min(), u2.min())
    u_high = min(u1.max(), u2.max())
    if u_high <= u_low:
        raise MeasureError("the two curves do not overlap")
    grid = np.linspace(u_low, u_high, 4001)
    gap = np.interp(grid, u1[order1], v1[order1]) - np.interp(grid, u2[order2], v2[order2])

    # the lobes lie either side of the metastable point on the diagonal
    high = gap[grid > 0]
    low = gap[grid < 0]
    lobe_high = max(0.0, -high.min()) / root2 if high.size else 0.0
    lobe_low = max(0.0, low.max()) / root2 if low.size else 0.0
    return lobe_high, lobe_low, min(lobe_high, lobe_low)


def snm_from_files(q_file, qb_file):
    q, qb_of_q = read_curve(q_file)
    qb, q_of_qb = read_curve(qb_file)
    return butterfly_snm(q, qb_of_q, qb, q_of_qb)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("snm: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        _, _, keep = snm_from_files(folder / "snm_keep_q.txt", folder / "snm_keep_qb.txt")
        _, _, low = snm_from_files(folder / "snm_low_q.txt", folder / "snm_low_qb.txt")
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm_mv = {keep * 1e3:.2f}")
    print(f"hold_snm_wbl_low_mv = {low * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
