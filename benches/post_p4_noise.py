import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, integrated_noise, read_columns  # noqa: E402

d = os.environ["SIGNOFF_DIR"]

try:
    a = read_columns(os.path.join(d, "p4_noise_in.txt"), 2)
    vn = integrated_noise(a[:, 0], a[:, 1] ** 2, 1.0, 1e4)
    print(f"vn_ch0_uvrms = {vn * 1e6:.4f}")
except (MeasError, OSError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
