import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_table  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
NAMES = ["set", "vh0", "vh1", "vh2", "vh3"] + [f"e{k}{s}" for k in range(4) for s in "pn"]
T0, T1 = 210e-6, 400e-6
BAND = 5e-3      # 5 mV on VHOLD is 2 mV on VG2 (0.7 of 1.7 pF of plates), a fifteenth of startup_vg2

try:
    path = os.path.join(d, "p4_startup.txt")
    t, col = read_table(path, NAMES)
    vdd = float(os.environ["SIGNOFF_VDD"])
    if np.count_nonzero((t >= T0) & (t <= T1)) < 10 or t[-1] < T1:
        raise MeasError(f"{path}: the run stops at {t[-1]:g} s or has too few points in the window")
    w = (t >= T0) & (t <= T1)
    errs = [np.max(np.abs(col[f"e{k}{s}"][w])) for k in range(4) for s in "pn"]
    for k in range(4):
        print(f"vg2_ch{k}_err_mv = {max(errs[2 * k], errs[2 * k + 1]) * 1e3:.3f}")
    print(f"vg2_4_err_mv = {max(errs) * 1e3:.3f}")
    high = np.nonzero(col["set"] > vdd / 2)[0]
    if len(high) == 0 or high[-1] + 1 >= len(t):
        raise MeasError("SET never rises above VDD/2, or never falls")
    set_fall = t[high[-1] + 1]
    top = np.nonzero(col["set"] > 0.9 * vdd)[0]
    if len(top) == 0:
        raise MeasError("SET never reaches 0.9 VDD")
    fall_start = t[top[-1]]
    print(f"set_fall_us = {set_fall * 1e6:.2f}")
    print(f"set_fall_start_us = {fall_start * 1e6:.2f}")
    settled, recovered, dip = 0.0, 0.0, 0.0
    for k in range(4):
        v = col[f"vh{k}"]
        err = v - v[-1]
        before = t <= fall_start
        out = np.nonzero((np.abs(err) > BAND) & before)[0]
        tk = t[out[-1] + 1] if len(out) else t[0]
        late = np.nonzero(np.abs(err) > BAND)[0]
        rk = t[late[-1] + 1] if len(late) else t[0]
        dk = err[~before][np.argmax(np.abs(err[~before]))]
        print(f"vhold{k}_settled_us = {tk * 1e6:.2f}")
        print(f"vhold{k}_at_fall_start_mv = {np.interp(fall_start, t, err) * 1e3:.3f}")
        print(f"vhold{k}_release_dip_mv = {dk * 1e3:.3f}")
        print(f"vhold{k}_recovered_us = {rk * 1e6:.2f}")
        print(f"vhold{k}_end_mv = {(v[-1] - vdd / 2) * 1e3:.3f}")
        settled, recovered = max(settled, tk), max(recovered, rk)
        dip = dk if abs(dk) > abs(dip) else dip
    print(f"vhold_settled_us = {settled * 1e6:.2f}")
    print(f"vhold_release_dip_mv = {dip * 1e3:.3f}")
    print(f"vhold_recovered_us = {recovered * 1e6:.2f}")
    print(f"por_margin_us = {(fall_start - settled) * 1e6:.2f}")
    m = re.search(r"itot\s*=\s*([-+0-9.eE]+)", open(os.path.join(d, "p4_itot.txt")).read())
    if not m or not 0 < float(m.group(1)) < 4e-3:
        raise MeasError("p4_itot.txt holds no plausible supply current")
    itot = float(m.group(1))
    print(f"power_uw = {itot * vdd * 1e6:.3f}")
    print(f"power_ch_uw = {itot * vdd / 4 * 1e6:.3f}")
except (MeasError, KeyError, ValueError, OSError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
