"""Post script of the startup bench. Reads startup.txt (one time column, then the named columns that
benches/startup.sp writes) and prints, from 210 us to 400 us, the largest errors:
  ibias_err_pct  each of IBP1, IBN1, IBP2, IBN2 against its own value at 2 ms, in percent
  vcm1_err_mv    first-stage output common mode against the datasheet target 0.4 * vdd
  vcm2_err_mv    output common mode against vdd / 2
  vg1_err_mv     each stage-1 OTA input against its DC-feedback source (VG1P - LS1N, VG1N - LS1P)
  vg2_err_mv     the same for stage 2 (VG2P - LS2N, VG2N - LS2P)
and at 2 ms the headroom of design review R2: tail1_vsd_v, sink1_vds_v (the lower sink), tail2_vsd_v."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_table  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
NAMES = ["ibp1", "ibn1", "ibp2", "ibn2", "vcm1", "vcm2", "e1p", "e1n", "e2p", "e2n",
         "tail1", "sinkn", "sinkp", "tail2"]
T0, T1, TEND = 210e-6, 400e-6, 2e-3

try:
    path = os.path.join(d, "startup.txt")
    t, col = read_table(path, NAMES)
    if t[-1] < TEND * (1 - 1e-6) or np.count_nonzero((t >= T0) & (t <= T1)) < 10:
        raise MeasError(f"{path}: the run stops at {t[-1]:g} s or has too few points in the window")
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = (t >= T0) & (t <= T1)
    end = int(np.argmin(abs(t - TEND)))

    errs = []
    for n in ("ibp1", "ibn1", "ibp2", "ibn2"):
        ref = col[n][end]
        if abs(ref) < 1e-9:
            raise MeasError(f"bias current {n} is {ref:g} A at 2 ms: the bias did not start")
        errs.append(np.max(np.abs(col[n][w] - ref)) / abs(ref) * 100)
        print(f"{n}_ua = {abs(ref) * 1e6:.4f}")
    print(f"ibias_err_pct = {max(errs):.4f}")
    print(f"vcm1_err_mv = {np.max(np.abs(col['vcm1'][w] - 0.4 * vdd)) * 1e3:.3f}")
    print(f"vcm2_err_mv = {np.max(np.abs(col['vcm2'][w] - vdd / 2)) * 1e3:.3f}")
    print(f"vg1_err_mv = {max(np.max(np.abs(col['e1p'][w])), np.max(np.abs(col['e1n'][w]))) * 1e3:.3f}")
    print(f"vg2_err_mv = {max(np.max(np.abs(col['e2p'][w])), np.max(np.abs(col['e2n'][w]))) * 1e3:.3f}")
    print(f"tail1_vsd_v = {col['tail1'][end]:.4f}")
    print(f"sink1_vds_v = {min(col['sinkn'][end], col['sinkp'][end]):.4f}")
    print(f"tail2_vsd_v = {col['tail2'][end]:.4f}")
except (MeasError, KeyError, ValueError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
