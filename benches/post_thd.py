"""Post script of the thd bench (thd_out.txt: t, V(OUTP,OUTN), t, the source's peak amplitude, t, levels).

thd_pct: harmonics 2 to 10 against the 1 kHz fundamental, over the eight whole periods from 2 ms to
10 ms at 2 mVpp (the specification's row, and thd_high_fc at VTUNE_HIGH_FC).
The levels=1 run (make plots) also gives
vout_thd05_vpp, vout_thd1_vpp (datasheet, design review R16): the six later levels (3 to 9 mVpp, one
whole period each after 0.5 ms of settling) give THD against the output's fundamental (peak to peak,
differential); each figure is the output at which THD first reaches 0.5 % or 1 %, interpolated linearly
in log THD between the two levels that bracket it (the 2 mVpp record is the lowest level). A threshold
that no level brackets is reported on stderr and its figure is not printed. thd_levels.txt in the run
folder keeps the table (input mVpp, output Vpp, THD %)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_columns, thd  # noqa: E402

F0 = 1e3
# (start of the record read, input amplitude in Vpp) for each level after the 2 mVpp record
LEVELS = [(10.5e-3 + 1.5e-3 * k, vpp) for k, vpp in enumerate((3e-3, 4e-3, 5e-3, 6e-3, 7.5e-3, 9e-3))]
T_ROW = 10e-3
T_END = 19e-3


def window(t, v, t0, nper):
    """The record from t0 over nper whole periods, with one sample either side kept."""
    t1 = t0 + nper / F0
    i0 = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    i1 = min(int(np.searchsorted(t, t1, side="left")) + 1, len(t))
    if t[i0] > t0 or t[i1 - 1] < t1 * (1 - 1e-9):
        raise MeasError(f"the record does not cover {t0:g} to {t1:g} s")
    return t[i0:i1], v[i0:i1]


def fundamental_vpp(t, v, t0, nper):
    """Peak-to-peak amplitude of the F0 component over nper whole periods from t0 (uniform resampling)."""
    n = max(4096 * nper, 4096)
    tu = t0 + np.arange(n) * (nper / F0) / n
    vu = np.interp(tu, t, v)
    return 2.0 * 2.0 * abs(np.dot(vu, np.exp(-2j * np.pi * nper * np.arange(n) / n))) / n


def crossing(vout, pct, level):
    """Output amplitude where THD first reaches level (%), linear in log THD between the bracketing levels."""
    for i in range(1, len(pct)):
        if pct[i] >= level > 0 and pct[i - 1] < level:
            a, b = np.log(pct[i - 1]), np.log(pct[i])
            return vout[i - 1] + (np.log(level) - a) / (b - a) * (vout[i] - vout[i - 1])
    return None


try:
    d = os.environ["SIGNOFF_DIR"]
    a = read_columns(os.path.join(d, "thd_out.txt"), 6)
    t, v, amp, levels = a[:, 0], a[:, 1], a[:, 3], a[-1, 5] > 0.5
    if t[-1] < T_ROW * (1 - 1e-6):
        raise MeasError(f"the transient stops at {t[-1]:g} s, before {T_ROW * 1e3:g} ms")
    tw, vw = window(t, v, 2e-3, 8)
    rows = [(2e-3, fundamental_vpp(tw, vw, 2e-3, 8), thd(tw, vw, F0, 2e-3, nharm=10))]
    print(f"thd_pct = {rows[0][2]:.5f}")
    if not levels:
        sys.exit(0)
    if t[-1] < T_END * (1 - 1e-6):
        raise MeasError(f"the levels run stops at {t[-1]:g} s, before {T_END * 1e3:g} ms")
    for t0, vpp in LEVELS:
        got = 2.0 * float(np.interp(t0 + 0.5e-3, t, amp))
        if abs(got - vpp) > 1e-6:
            raise MeasError(f"the source is {got * 1e3:g} mVpp at {t0:g} s, not {vpp * 1e3:g}")
        tw, vw = window(t, v, t0, 1)
        rows.append((vpp, fundamental_vpp(tw, vw, t0, 1), thd(tw, vw, F0, t0, nharm=10)))
    with open(os.path.join(d, "thd_levels.txt"), "w") as f:
        f.write("vin_mvpp vout_vpp thd_pct\n")
        for vin, vo, p in rows:
            f.write(f"{vin * 1e3:.2f} {vo:.5f} {p:.5f}\n")
    vout = [r[1] for r in rows]
    pct = [r[2] for r in rows]
    for name, level in (("vout_thd05_vpp", 0.5), ("vout_thd1_vpp", 1.0)):
        x = crossing(vout, pct, level)
        if x is None:
            print(f"note: THD does not reach {level} % between {vout[0]:.3f} and {vout[-1]:.3f} Vpp "
                  f"(levels {', '.join(f'{p:.3g}' for p in pct)} %); {name} is not printed", file=sys.stderr)
        else:
            print(f"{name} = {x:.4f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
