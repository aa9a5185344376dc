import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_columns  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
LIMIT_DB = -60.0


def row(name):
    a = read_columns(os.path.join(d, name), minrows=1)
    if a.shape[1] < 9 or abs(a[0, 0] - 1e3) > 1:
        raise MeasError(f"{name}: not one 1 kHz row of four complex outputs")
    return [complex(a[0, 1 + 2 * k], a[0, 2 + 2 * k]) for k in range(4)]


def coupling_ff():
    """CX01, channel 0's output route to channel 1's input, from the netlist that the run used."""
    path = os.path.join(d, "run.sp")
    m = re.search(r"^CX01 OUTN0 INP1 ([0-9.]+)f\b", open(path).read(), re.M | re.I)
    if not m:
        raise MeasError(f"{path} has no CX01 from OUTN0 to INP1 in fF")
    return float(m.group(1))


try:
    r0 = row("p4_ac_run0.txt")
    # the channels are copies: channel 0's gain is the reference for each
    gain = abs(r0[0])
    if not gain > 1:
        raise MeasError(f"channel 0's gain is {gain:g}: the channel does not amplify")
    print(f"gain_ch0_db = {20 * math.log10(gain):.4f}")
    xts = []
    for k in (1, 2, 3):
        x = abs(r0[k]) / gain
        if not x > 0:
            raise MeasError(f"channel {k}'s crosstalk reads {x:g}")
        xts.append(20 * math.log10(x))
        print(f"xt_ch{k}_db = {xts[-1]:.2f}")
    print(f"crosstalk_db = {max(xts):.2f}")
    # channel 1's crosstalk grows with CX01 where the route coupling carries it: the coupling that
    # would reach the limit, a bound for the floorplan
    print(f"xt_bound_ff = {coupling_ff() * 10 ** ((LIMIT_DB - xts[0]) / 20):.3f}")
except (MeasError, ValueError, IndexError, OSError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
