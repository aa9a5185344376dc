# tune bench: lower corners against the 1 kHz gain, and the gain at VTUNE_HIGH_FC
import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, corners, read_complex  # noqa: E402

d = os.environ["SIGNOFF_DIR"]


def f_low(name):
    return gain_and_f_low(name)[1]


def gain_and_f_low(name):
    f, h = read_complex(os.path.join(d, name))
    g, fl, _ = corners(f, h)
    if fl is None:
        raise MeasError(f"{name}: no lower -3 dB corner above {f[0]:g} Hz")
    return g, fl


try:
    codes = int(float(os.environ.get("SIGNOFF_TUNE_CODES", "4")))
    if codes not in (1, 4):
        raise MeasError(f"tune_codes = {codes}: the deck runs code 0 alone or all four")
    print(f"fl_low_hz = {f_low('tune_low_c0.txt'):.5g}")
    g_high, fl_high = gain_and_f_low("tune_high_c0.txt")
    print(f"fl_high_hz = {fl_high:.5g}")
    print(f"gain56_high_db = {g_high:.4f}")
    if codes == 1:
        sys.exit(0)
    for code in (1, 2, 3):
        print(f"fl_low_c{code}_hz = {f_low(f'tune_low_c{code}.txt'):.5g}")
    for code in (1, 2, 3):
        g_high, fl_high = gain_and_f_low(f"tune_high_c{code}.txt")
        print(f"fl_high_c{code}_hz = {fl_high:.5g}")
    print(f"gain38_high_db = {g_high:.4f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
