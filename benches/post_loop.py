"""Post script of the loop bench: phase margin of each OTA's differential (dm) and common-mode (cm)
loop at each code, by Middlebrook's double injection on both outputs, solved from the ports'
admittances (meas.middlebrook_ports): differential injection for dm, common-mode for cm. Reads
ports_out.txt and out_y_c{0..3}.txt. Prints each code's figures and, under the locked names, the
worst code's, and each loop's least margin while |T| > 1 (lm*: stage 1's CM loop has a slow path
whose lag dips the phase at some kHz)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, least_margin, middlebrook_ports, phase_margin, read_ports  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
LOOPS = {"dm": {"p": 1, "n": -1}, "cm": {"p": 1, "n": 1}}

try:
    worst, least = {}, {}
    ports = {code: read_ports(os.path.join(d, f"out_y_c{code}.txt"), os.path.join(d, "ports_out.txt"))
             for code in range(4)}
    for ota in (1, 2):
        for loop, weights in LOOPS.items():
            for code in range(4):
                f, y, brk = ports[code]
                names = sorted(brk)
                w = [weights[n.split("_")[1]] if n.startswith(f"ota{ota}_") else 0 for n in names]
                t, _, _ = middlebrook_ports(y, [brk[n][0] for n in names], [brk[n][1] for n in names], w)
                pm, fu = phase_margin(f, t)
                print(f"pm{ota}_{loop}_c{code}_deg = {pm:.2f}")
                print(f"fu{ota}_{loop}_c{code}_khz = {fu / 1e3:.3f}")
                worst[ota, loop] = pm if (ota, loop) not in worst else min(worst[ota, loop], pm)
                lm, _ = least_margin(f, t)
                least[ota, loop] = lm if (ota, loop) not in least else min(least[ota, loop], lm)
            print(f"pm{ota}_{loop}_deg = {worst[ota, loop]:.2f}")
            print(f"lm{ota}_{loop}_deg = {least[ota, loop]:.2f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
