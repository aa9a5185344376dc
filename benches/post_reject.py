"""Post script of the reject bench: reject_dm.txt, reject_cm.txt and reject_vdd.txt hold (f, Re, Im)
of V(OUTP,OUTN) per volt of the differential, common-mode and supply sources, 50 to 1050 Hz."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_complex, rejection_db  # noqa: E402

d = os.environ["SIGNOFF_DIR"]


def at(name, f):
    fs, h = read_complex(os.path.join(d, name))
    i = int(np.argmin(abs(fs - f)))
    if abs(fs[i] - f) > 1e-6 * f:
        raise MeasError(f"{name} holds no point at {f:g} Hz")
    return h[i]


try:
    print(f"cmrr_db = {rejection_db(at('reject_dm.txt', 50), at('reject_cm.txt', 50)):.3f}")
    print(f"psrr_db = {rejection_db(at('reject_dm.txt', 1e3), at('reject_vdd.txt', 1e3)):.3f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
