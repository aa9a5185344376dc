# stage-1 bench: stage 1's own THD with the held offset at X1 (design review, R30)
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_columns, thd  # noqa: E402

F0 = 1e3
T0, NPER = 0.5e-3, 4

try:
    d = os.environ["SIGNOFF_DIR"]
    a = read_columns(os.path.join(d, "stage1_held.txt"), 3)
    t, vp, vn = a[:, 0], a[:, 1], a[:, 2]
    if t[0] > T0 or t[-1] < (T0 + NPER / F0) * (1 - 1e-9):
        raise MeasError(f"the record {t[0]:g} to {t[-1]:g} s does not cover {NPER} periods from {T0:g} s")
    vx = vp - vn
    tu = T0 + np.arange(4096 * NPER) * (NPER / F0) / (4096 * NPER)
    print(f"thd_held_pct = {thd(t, vx, F0, T0, nharm=10):.6g}")
    print(f"held_offset_mv = {1e3 * float(np.mean(np.interp(tu, t, vx))):.6g}")
    print(f"x1p_min_v = {float(np.min(vp[t >= T0])):.6g}")
except (MeasError, OSError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
