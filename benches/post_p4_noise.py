import os
import re
import sys
from math import pi, sqrt

sys.path.insert(0, os.getcwd())
from meas import MeasError, integrated_noise, read_columns  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
K, Q = 1.380649e-23, 1.602176634e-19

try:
    a = read_columns(os.path.join(d, "p4_noise_in.txt"), 2)
    vn = integrated_noise(a[:, 0], a[:, 1] ** 2, 1.0, 1e4)
    m = re.search(r"itot\s*=\s*([-+0-9.eE]+)", open(os.path.join(d, "p4_itot.txt")).read())
    if not m:
        raise MeasError("p4_itot.txt holds no supply current")
    itot = float(m.group(1))
    if not 0 < itot < 4e-3:
        raise MeasError(f"supply current {itot} A is not a plausible idle current")
    vdd = float(os.environ["SIGNOFF_VDD"])
    kt = K * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    ich = itot / 4
    print(f"vn_ch0_uvrms = {vn * 1e6:.4f}")
    print(f"itot_ua = {itot * 1e6:.4f}")
    print(f"power_uw = {itot * vdd * 1e6:.3f}")
    print(f"power_ch_uw = {ich * vdd * 1e6:.3f}")
    print(f"nef_ch = {vn * sqrt(2 * ich / (pi * (kt / Q) * 4 * kt * (1e4 - 1.0))):.4f}")
except (MeasError, OSError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
