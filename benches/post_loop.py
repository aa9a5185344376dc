"""Post script of the loop bench: phase margin of each OTA's differential (dm) and common-mode (cm)
loop at each code, from Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2).
Reads loop{1,2}_{tv,ti}_{dm,cm}_c{0..3}.txt (f, Re, Im). Prints each code's figures and, under the
locked names, the worst code's."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, phase_margin, read_complex  # noqa: E402

d = os.environ["SIGNOFF_DIR"]


try:
    for ota in (1, 2):
        for loop in ("dm", "cm"):
            worst = None
            for code in range(4):
                f, tv = read_complex(os.path.join(d, f"loop{ota}_tv_{loop}_c{code}.txt"))
                f2, ti = read_complex(os.path.join(d, f"loop{ota}_ti_{loop}_c{code}.txt"))
                if f.size != f2.size or not np.allclose(f, f2):
                    raise MeasError(f"ota{ota} {loop} code {code}: the two injections differ in frequency")
                t = (tv * ti - 1.0) / (tv + ti + 2.0)
                pm, fu = phase_margin(f, t)
                print(f"pm{ota}_{loop}_c{code}_deg = {pm:.2f}")
                print(f"fu{ota}_{loop}_c{code}_khz = {fu / 1e3:.3f}")
                worst = pm if worst is None else min(worst, pm)
            print(f"pm{ota}_{loop}_deg = {worst:.2f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
