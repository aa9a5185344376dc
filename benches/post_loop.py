"""Post script of the loop bench: phase margin of each OTA's differential (dm) and common-mode (cm)
loop at each code, by Middlebrook's double injection solved from the ports' admittances
(meas.middlebrook_ports). Reads ports_{dm,cm}.txt and {dm,cm}_y_c{0..3}.txt. Prints each code's
figures and, under the locked names, the worst code's."""
import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, middlebrook_ports, phase_margin, read_ports  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
LOOPS = {"dm": {"p": 1, "n": -1}, "cm": {"cm": 1}}

try:
    worst = {}
    for ota in (1, 2):
        for loop, weights in LOOPS.items():
            for code in range(4):
                f, y, brk = read_ports(os.path.join(d, f"{loop}_y_c{code}.txt"), os.path.join(d, f"ports_{loop}.txt"))
                names = sorted(brk)
                w = [weights[n.split("_")[1]] if n.startswith(f"ota{ota}_") else 0 for n in names]
                t, _, _ = middlebrook_ports(y, [brk[n][0] for n in names], [brk[n][1] for n in names], w)
                pm, fu = phase_margin(f, t)
                print(f"pm{ota}_{loop}_c{code}_deg = {pm:.2f}")
                print(f"fu{ota}_{loop}_c{code}_khz = {fu / 1e3:.3f}")
                worst[ota, loop] = pm if (ota, loop) not in worst else min(worst[ota, loop], pm)
            print(f"pm{ota}_{loop}_deg = {worst[ota, loop]:.2f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
