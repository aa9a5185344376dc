import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, corners, read_complex  # noqa: E402

d = os.environ["SIGNOFF_DIR"]

try:
    name = "p4_tune_high_ch3.txt"
    f, h = read_complex(os.path.join(d, name))
    g, fl, _ = corners(f, h)
    if fl is None:
        raise MeasError(f"{name}: no lower -3 dB corner above {f[0]:g} Hz")
    print(f"fl_high_ch3_hz = {fl:.5g}")
    print(f"gain_high_ch3_db = {g:.4f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
