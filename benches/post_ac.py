"""Post script of the ac bench: gain at 1 kHz of each code and the lowest upper -3 dB corner.
Reads ac_code0..3.txt (f, Re, Im of V(OUTP,OUTN) per volt of the differential source)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, corners, read_complex  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
try:
    fh = []
    for code, name in enumerate(("gain56_db", "gain50_db", "gain44_db", "gain38_db")):
        f, h = read_complex(os.path.join(d, f"ac_code{code}.txt"))
        g, _, f_high = corners(f, h)
        if f_high is None:
            raise MeasError(f"code {code}: no upper -3 dB corner below {f[-1]:g} Hz")
        print(f"{name} = {g:.4f}")
        print(f"fh_code{code}_khz = {f_high / 1e3:.4f}")
        fh.append(f_high)
    print(f"fh_min_khz = {min(fh) / 1e3:.4f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
