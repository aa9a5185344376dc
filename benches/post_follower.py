import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_table  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
NAMES = ["vset", "ls2p", "ls2n", "ifp", "ifn"]
BEFORE, AFTER = 10e-6, 0.3e-3


def fall(t, v, level):
    """The last time that v falls through level."""
    down = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    if down.size == 0:
        raise MeasError("SET never falls")
    k = down[-1]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


try:
    vdd = float(os.environ["SIGNOFF_VDD"])
    points = {}
    for code in range(4):
        path = os.path.join(d, f"follower_c{code}.txt")
        t, col = read_table(path, NAMES)
        tf = fall(t, col["vset"], vdd / 2)
        if t[-1] < tf + AFTER:
            raise MeasError(f"{path}: the record ends at {t[-1]:g} s, before {tf + AFTER:g} s")
        at = {}
        for tag, tx in (("set", tf - BEFORE), ("rel", tf + AFTER)):
            if tag == "set" and np.interp(tx, t, col["vset"]) < 0.9 * vdd:
                raise MeasError(f"{path}: SET is not high at {tx:g} s")
            at[tag] = {n: float(np.interp(tx, t, col[n])) for n in NAMES}
        points[code] = at
        for tag in ("set", "rel"):
            p = at[tag]
            print(f"ifol_c{code}_{tag}_na = {min(p['ifp'], p['ifn']) * 1e9:.3f}")
    for code in (1, 2, 3):
        for tag in ("set", "rel"):
            p, p0 = points[code][tag], points[0][tag]
            dls2 = max(p["ls2p"] - p0["ls2p"], p["ls2n"] - p0["ls2n"], key=abs)
            print(f"dls2_c{code}_{tag}_mv = {dls2 * 1e3:.3f}")
except (MeasError, KeyError, ValueError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
