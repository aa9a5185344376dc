#!/usr/bin/env python3
"""make drift: run benches/drift.sp at tt (1.2 V, 27 C) in build/drift with the kit's typical
models and standard cells (for the decoder), then print VG2's common-mode drift over the run. The deck is a plain ngspice deck like the
signoff benches; this script writes the header that signoff would (kit corner libraries, the
options of signoff/pilnoa.toml, temperature, vdd) in front of it and inlines its includes.
Exit status is non-zero when ngspice fails or the record is short: a failed run is reported, never
turned into a figure."""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, read_table  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT = os.path.join(PDK, "libs.tech", "ngspice")
CELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
OUT = os.path.join(ROOT, "build", "drift")


def fail(msg):
    print(f"error: drift: {msg}", file=sys.stderr)
    sys.exit(1)


def options():
    txt = open(os.path.join(ROOT, "signoff", "pilnoa.toml")).read()
    m = re.search(r'^options\s*=\s*"([^"]*)"', txt, re.M)
    if not m:
        fail("no [spice] options in signoff/pilnoa.toml")
    return m.group(1)


def inline(path):
    out = []
    for ln in open(os.path.join(ROOT, path)):
        m = re.match(r"\.include\s+(\S+)", ln.strip(), re.I)
        if m and not m.group(1).startswith("/"):
            out.extend(inline(m.group(1)))
        else:
            out.append(ln.rstrip("\n"))
    return out


def main():
    if not os.path.isdir(KIT) or not os.path.isfile(CELLS):
        fail(f"no IHP SG13G2 ngspice set-up at {KIT} or no cell netlist at {CELLS}")
    os.makedirs(OUT, exist_ok=True)
    shutil.copy(os.path.join(KIT, ".spiceinit"), OUT)
    libs = [f".lib {KIT}/models/{f} {c}" for f, c in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"),
            ("cornerDIO.lib", "dio_tt"))]
    deck = inline("benches/drift.sp")
    head = ["* drift run at tt, 1.2 V, 27 C (written by tools/drift.py)"] + libs + \
           [f".option seed=1 {options()}", ".temp 27", ".param vdd=1.2", f".include {CELLS}"]
    open(os.path.join(OUT, "run.sp"), "w").write("\n".join([deck[0]] + head + deck[1:]) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(OUT, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=OUT, stdout=log, stderr=subprocess.STDOUT, env=env)
    logtxt = open(os.path.join(OUT, "run.log")).read()
    if rc != 0 or re.search(r"^\s*Error", logtxt, re.M) or "too small" in logtxt:
        fail(f"ngspice failed (exit {rc}); see {OUT}/run.log")
    try:
        t, col = read_table(os.path.join(OUT, "drift.txt"), ("vg2cm", "ls2cm", "vout"), minrows=100)
    except MeasError as e:
        fail(str(e))
    if t[-1] < 0.099:
        fail(f"the run stops at {t[-1]:g} s, not at 100 ms")
    vg, ls = col["vg2cm"], col["ls2cm"]
    w = t >= 0.05
    slope = np.polyfit(t[w], vg[w] - ls[w], 1)[0]
    i1 = int(np.argmin(abs(t - 1e-3)))
    print(f"vg2_minus_ls2_start_mv = {(vg[i1] - ls[i1]) * 1e3:.3f}")
    print(f"vg2_minus_ls2_end_mv = {(vg[-1] - ls[-1]) * 1e3:.3f}")
    print(f"vg2_drift_mv_per_s = {slope * 1e3:.3f}")


if __name__ == "__main__":
    main()
