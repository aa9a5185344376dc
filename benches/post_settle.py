import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, decay_time, falling_edge, read_table, recovery, windows  # noqa: E402

F0 = 1e3
RECORD = 10e-3
STEP = 10e-6
THD_MAX = 0.5
CM_MAX = 30e-3
NAMES = ["vop", "von", "vset", "vmark", "vsup"]


def main(path):
    t, col = read_table(path, NAMES, minrows=100)
    vdd = float(np.median(col["vsup"]))
    if np.ptp(col["vsup"]) > 1e-6 * vdd:
        raise MeasError("VDD moves during the record")

    # release: SETTLE's fall, or the mark's where SETTLE is held low
    t_mark = falling_edge(t, col["vmark"], 0.5)
    driven = col["vset"].max() > vdd / 2
    if driven:
        t_rel = falling_edge(t, col["vset"], vdd / 2)
        if abs(t_rel - t_mark) > 1e-6:
            raise MeasError(f"SETTLE falls at {t_rel:g} s, the mark at {t_mark:g} s")
    else:
        t_rel = t_mark
    t_end = t_rel + RECORD
    if t[-1] < t_end * (1 - 1e-9):
        raise MeasError(f"the record stops at {t[-1]:g} s, before {t_end:g} s")
    keep = t <= t_end * (1 + 1e-9)
    t = t[keep]
    vd = col["vop"][keep] - col["von"][keep]
    vc = (col["vop"][keep] + col["von"][keep]) / 2 - vdd / 2

    starts, thd_pct, cm_mean, cm_peak, mean = windows(t, vd, vc, F0, t_rel, STEP)
    ok = (thd_pct <= THD_MAX) & (np.abs(cm_mean) <= CM_MAX)
    rec, first = recovery(starts, ok, t_rel, t_end)

    print(f"settle_recovery_ms = {rec * 1e3:.4f}")
    if first is None:
        print(f"note: no window recovers (last window: THD {thd_pct[-1]:.3f} %, common mode "
              f"{cm_mean[-1] * 1e3:.1f} mV off); the figure is the record's length", file=sys.stderr)
    else:
        print(f"held_offset_mv = {mean[first] * 1e3:.3f}")
    print(f"offset_at_release_mv = {mean[0] * 1e3:.3f}")
    print(f"thd_last_pct = {thd_pct[-1]:.4f}")
    print(f"cm_last_mv = {cm_mean[-1] * 1e3:.3f}")
    print(f"cm_peak_last_mv = {cm_peak[-1] * 1e3:.3f}")
    try:
        print(f"held_decay_ms = {decay_time(starts, mean) * 1e3:.4g}")
    except MeasError as e:
        print(f"note: no decay time: {e}", file=sys.stderr)
    with open(os.path.join(os.path.dirname(path), "settle_windows.txt"), "w") as f:
        f.write("start_ms thd_pct cm_mean_mv cm_peak_mv mean_mv\n")
        for row in zip(starts, thd_pct, cm_mean, cm_peak, mean):
            f.write(f"{(row[0] - t_rel) * 1e3:.3f} {row[1]:.4f} {row[2] * 1e3:.3f} {row[3] * 1e3:.3f} "
                    f"{row[4] * 1e3:.3f}\n")


if __name__ == "__main__":
    try:
        main(os.path.join(os.environ["SIGNOFF_DIR"] if len(sys.argv) < 2 else sys.argv[1], "settle_out.txt"))
    except KeyError:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(1)
    except MeasError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
