"""Post script of the settle-path loop bench: each stage's differential (dm) and common-mode (cm)
loop through its OTA's input gates with SETTLE high, at each code, by Middlebrook's double injection
solved from the ports' admittances (meas.middlebrook_ports). Reads ports_settle.txt
and settle_y_c{0..3}.txt. Prints, per loop and code, the margin as the row counts it and the peak loop
gain, then each stage's highest peak and the worst margin (pm_settle_deg)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, middlebrook_ports, phase_margin, read_ports  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
LOOPS = {"dm": {"p": 1, "n": -1}, "cm": {"p": 1, "n": 1}}
# a loop that never reaches 0 dB counts as this margin if it peaks at most -6 dB, else as none
NO_CROSSING_DEG = 90.0
PEAK_LIMIT_DB = -6.0

try:
    worst = None
    peak = {1: None, 2: None}
    for code in range(4):
        f, y, brk = read_ports(os.path.join(d, f"settle_y_c{code}.txt"), os.path.join(d, "ports_settle.txt"))
        names = sorted(brk)
        for stage in (1, 2):
            for loop, weights in LOOPS.items():
                w = [weights[n.split("_")[1]] if n.startswith(f"set{stage}_") else 0 for n in names]
                t, _, _ = middlebrook_ports(y, [brk[n][0] for n in names], [brk[n][1] for n in names], w)
                peak_db = float(20 * np.log10(np.max(np.abs(t))))
                if peak_db < 0:
                    margin = NO_CROSSING_DEG if peak_db <= PEAK_LIMIT_DB else 0.0
                else:
                    try:
                        margin, fu = phase_margin(f, t)
                        print(f"set{stage}_{loop}_c{code}_fu_khz = {fu / 1e3:.3f}")
                    except MeasError:
                        margin = 0.0       # above 0 dB up to the sweep's end
                print(f"set{stage}_{loop}_c{code}_pm_deg = {margin:.2f}")
                print(f"set{stage}_{loop}_c{code}_peak_db = {peak_db:.2f}")
                worst = margin if worst is None else min(worst, margin)
                peak[stage] = peak_db if peak[stage] is None else max(peak[stage], peak_db)
    for stage in (1, 2):
        print(f"set{stage}_peak_db = {peak[stage]:.2f}")
    print(f"pm_settle_deg = {worst:.2f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
