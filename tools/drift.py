#!/usr/bin/env python3
"""make drift [CORNER=tt] [VTUNE=low] [DRIFT_MS=100]: run benches/drift.sp at one of the corners of
signoff/pilnoa.limits.toml (tt, ss_cold, ff_hot, fs_cold, sf_hot) with VTUNE at its low-corner or
high-corner end, in build/drift/CORNER_VTUNE, then print VG2's drift against its DC-feedback source
over the run and OTA2's tail headroom after it (design review, R3 and R21).

The deck is a plain ngspice deck like the signoff benches; this script writes in front of it the header
that signoff would: the kit's corner libraries for the corner's process, res, cap and hbt (typ where the
corner names none; the diode library dio_ss, dio_ff or dio_tt after the process), the options of
signoff/pilnoa.toml, the corner's temperature and vdd, and the standard cells (for the decoder); it
inlines the deck's includes; DRIFT_MS other than 100 lengthens or shortens its transient (to show where
the drift settles). Exit status is non-zero when ngspice fails or the record is short: a failed
run is reported, never turned into a figure.

Prints: vg2_minus_ls2_mv_at_<t>ms at 1, 2, 5, 10, 20, 50, 100 ms and on in steps of 100 ms to the end
(VG2's common mode minus LS2's, mean over the period that ends there); vg2_drift_mv_per_s, the slope
over the second half of the run;
tail2_vsd_v_start (mean over the period that ends at 2 ms, as the startup bench's headroom_tail2),
tail2_vsd_v_end and tail2_vsd_min_v_end (mean and lowest over the last period)."""
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, read_table  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT = os.path.join(PDK, "libs.tech", "ngspice")
CELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
PERIOD = 1e-3


def fail(msg):
    print(f"error: drift: {msg}", file=sys.stderr)
    sys.exit(1)


def options():
    txt = open(os.path.join(ROOT, "signoff", "pilnoa.toml")).read()
    m = re.search(r'^options\s*=\s*"([^"]*)"', txt, re.M)
    if not m:
        fail("no [spice] options in signoff/pilnoa.toml")
    return m.group(1)


def corner(name):
    with open(os.path.join(ROOT, "signoff", "pilnoa.limits.toml"), "rb") as f:
        corners = {c["name"]: c for c in tomllib.load(f).get("corner", [])}
    if name not in corners:
        fail(f"no corner {name!r} in signoff/pilnoa.limits.toml (there: {', '.join(corners)})")
    return corners[name]


def inline(path):
    out = []
    for ln in open(os.path.join(ROOT, path)):
        m = re.match(r"\.include\s+(\S+)", ln.strip(), re.I)
        if m and not m.group(1).startswith("/"):
            out.extend(inline(m.group(1)))
        else:
            out.append(ln.rstrip("\n"))
    return out


def period_mean(t, y, t_end):
    """Mean of y over the whole period that ends at t_end (uniform resampling)."""
    tu = np.linspace(t_end - PERIOD, t_end, 1001)
    return float(np.mean(np.interp(tu, t, y)))


def main():
    cname = os.environ.get("CORNER", "tt") or "tt"
    vtune = os.environ.get("VTUNE", "low") or "low"
    if vtune not in ("low", "high"):
        fail(f"VTUNE={vtune}: give low (VTUNE_LOW_FC) or high (VTUNE_HIGH_FC)")
    try:
        t_end_ms = int(os.environ.get("DRIFT_MS", "100") or "100")
    except ValueError:
        fail(f"DRIFT_MS={os.environ['DRIFT_MS']}: give a whole number of ms")
    if t_end_ms < 60:
        fail("DRIFT_MS: at least 60 ms")
    t_end = t_end_ms * 1e-3
    marks = [m for m in (1, 2, 5, 10, 20, 50) if m < t_end_ms] + list(range(100, t_end_ms + 1, 100))
    if marks[-1] != t_end_ms:
        marks.append(t_end_ms)
    c = corner(cname)
    if not os.path.isdir(KIT) or not os.path.isfile(CELLS):
        fail(f"no IHP SG13G2 ngspice set-up at {KIT} or no cell netlist at {CELLS}")
    tag = f"{cname}_{vtune}" + ("" if t_end_ms == 100 else f"_{t_end_ms}ms")
    out = os.path.join(ROOT, "build", "drift", tag)
    os.makedirs(out, exist_ok=True)
    for f in ("drift.txt", "run.log"):
        if os.path.exists(os.path.join(out, f)):
            os.remove(os.path.join(out, f))
    shutil.copy(os.path.join(KIT, ".spiceinit"), out)
    proc = c["process"]
    dio = {"ss": "dio_ss", "ff": "dio_ff"}.get(proc, "dio_tt")
    libs = [f".lib {KIT}/models/{f} {s}" for f, s in (
        ("cornerMOSlv.lib", f"mos_{proc}"), ("cornerMOShv.lib", f"mos_{proc}"),
        ("cornerRES.lib", f"res_{c.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{c.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{c.get('hbt', 'typ')}"), ("cornerDIO.lib", dio))]
    deck = inline("benches/drift.sp")
    src = "vtune vtune 0 {vtune_low}"
    if deck.count(src) != 1:
        fail(f"benches/drift.sp has no single line '{src}'")
    if vtune == "high":
        deck = [ln.replace(src, "vtune vtune 0 {vtune_high}") for ln in deck]
    tran = "tran 2u 100m 0 2u"
    if deck.count(tran) != 1:
        fail(f"benches/drift.sp has no single line '{tran}'")
    deck = [ln.replace(tran, f"tran 2u {t_end_ms}m 0 2u") for ln in deck]
    head = [f"* drift run at {cname} ({proc}, {c['vdd']} V, {c['temp']} C), VTUNE at its {vtune}-corner end "
            "(written by tools/drift.py)"] + libs + \
           [f".option seed=1 {options()}", f".temp {c['temp']}", f".param vdd={c['vdd']}", f".include {CELLS}"]
    open(os.path.join(out, "run.sp"), "w").write("\n".join([deck[0]] + head + deck[1:]) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(out, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    logtxt = open(os.path.join(out, "run.log")).read()
    if rc != 0 or re.search(r"^\s*Error", logtxt, re.M) or "too small" in logtxt:
        fail(f"ngspice failed (exit {rc}); see {out}/run.log")
    try:
        t, col = read_table(os.path.join(out, "drift.txt"), ("vg2cm", "ls2cm", "vout", "tail2"), minrows=100)
    except MeasError as e:
        fail(str(e))
    if t[-1] < t_end * (1 - 1e-3):
        fail(f"the run stops at {t[-1]:g} s, not at {t_end_ms} ms")
    d = col["vg2cm"] - col["ls2cm"]
    print(f"drift {cname}, VTUNE {vtune}, {t_end_ms} ms (build/drift/{tag}):")
    for ms in marks:
        print(f"vg2_minus_ls2_mv_at_{ms}ms = {period_mean(t, d, min(ms * 1e-3, t[-1])) * 1e3:.3f}")
    w = t >= t_end / 2
    print(f"vg2_drift_mv_per_s = {np.polyfit(t[w], d[w], 1)[0] * 1e3:.3f}")
    tail = col["tail2"]
    last = t >= t[-1] - PERIOD
    print(f"tail2_vsd_v_start = {period_mean(t, tail, 2e-3):.4f}")
    print(f"tail2_vsd_v_end = {period_mean(t, tail, t[-1]):.4f}")
    print(f"tail2_vsd_min_v_end = {float(np.min(tail[last])):.4f}")


if __name__ == "__main__":
    main()
