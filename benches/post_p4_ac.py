import math
import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_columns  # noqa: E402

d = os.environ["SIGNOFF_DIR"]


def row(name):
    a = read_columns(os.path.join(d, name), minrows=1)
    if a.shape[1] < 9 or abs(a[0, 0] - 1e3) > 1:
        raise MeasError(f"{name}: not one 1 kHz row of four complex outputs")
    return [complex(a[0, 1 + 2 * k], a[0, 2 + 2 * k]) for k in range(4)]


try:
    r0, r1 = row("p4_ac_run0.txt"), row("p4_ac_run1.txt")
    gains = [abs(r0[0])] + [abs(r1[k]) for k in (1, 2, 3)]
    for k, g in enumerate(gains):
        if not g > 1:
            raise MeasError(f"channel {k}'s gain is {g:g}: the channel does not amplify")
        print(f"gain_ch{k}_db = {20 * math.log10(g):.4f}")
    xts = []
    for k in (1, 2, 3):
        x = abs(r0[k]) / gains[k]
        if not x > 0:
            raise MeasError(f"channel {k}'s crosstalk reads {x:g}")
        xts.append(20 * math.log10(x))
        print(f"xt_ch{k}_db = {xts[-1]:.2f}")
    print(f"crosstalk_db = {max(xts):.2f}")
except (MeasError, ValueError, IndexError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
