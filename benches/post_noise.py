"""Post script of the noise bench.

vn_uvrms: input-referred PSD (noise_in.txt: f, V/sqrt(Hz)) integrated from 1 Hz to 10 kHz.
nef = vn * sqrt(2 Itot / (pi UT 4kT BW)), BW = 10 kHz - 1 Hz, UT = kT/q at the corner's temperature,
Itot the mean VDD current of the settled transient (itot.txt), IREF included.
Breakdown: ngspice's per-device input-referred totals (noise_totals.txt) grouped by the block that
holds the device (subcircuit names read from build/netlists/pilnoa.spice), printed as the block's
share of the summed noise power, in percent: noise_share_<block>_pct.
"""
import os
import re
import sys
from math import pi, sqrt

sys.path.insert(0, os.getcwd())
from meas import MeasError, integrated_noise, read_columns  # noqa: E402

d = os.environ["SIGNOFF_DIR"]
K, Q = 1.380649e-23, 1.602176634e-19


def itot_amps():
    txt = open(os.path.join(d, "itot.txt")).read()
    m = re.search(r"itot\s*=\s*([-+0-9.eE]+)", txt)
    if not m:
        raise MeasError("itot.txt holds no supply current")
    i = float(m.group(1))
    if not (i > 0 and i < 1e-3):
        raise MeasError(f"supply current {i} A is not a plausible idle current")
    return i


def subckt_map(path):
    """{subckt: {instance: subckt_of_instance}} from a SPICE netlist."""
    out, cur = {}, None
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = w[1].lower()
            out[cur] = {}
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0][0] in "xX":
            toks = [t for t in w[1:] if "=" not in t]
            out[cur][w[0].lower()] = toks[-1].lower()
    return out


def block_of(path, tree):
    """Leaf block name for a device path like xdut.xstage1.xota1.xm3 (kit devices excluded)."""
    names = path.split(".")
    sub, block = "pilnoa", "pilnoa"
    for inst in names[1:]:
        nxt = tree.get(sub, {}).get(inst)
        if nxt is None or nxt not in tree:
            break
        sub = block = nxt
    return block


try:
    a = read_columns(os.path.join(d, "noise_in.txt"), 2)
    vn = integrated_noise(a[:, 0], a[:, 1] ** 2, 1.0, 1e4)
    temp = float(os.environ["SIGNOFF_TEMP"])
    kt = K * (temp + 273.15)
    ut = kt / Q
    itot = itot_amps()
    nef = vn * sqrt(2 * itot / (pi * ut * 4 * kt * (1e4 - 1.0)))
    print(f"vn_uvrms = {vn * 1e6:.4f}")
    print(f"nef = {nef:.4f}")
    print(f"itot_ua = {itot * 1e6:.4f}")
    # breakdown: component lines inoise_total_<dev>_<component>; the device-level line without a
    # component is skipped (for OSDI devices it is not the sum of its parts)
    tree = subckt_map(os.path.join(os.getcwd(), "build", "netlists", "pilnoa.spice"))
    shares = {}
    for line in open(os.path.join(d, "noise_totals.txt")):
        m = re.match(r"\s*inoise_total_(\S+)\s*=\s*([-+0-9.eE]+)", line)
        if not m:
            continue
        key, val = m.group(1), float(m.group(2))
        dev = re.match(r"[a-z]\.(x\S+?)\.[a-z]\w*?_(\w+)$", key)
        if not dev:
            continue
        blk = block_of(dev.group(1), tree)
        shares[blk] = shares.get(blk, 0.0) + val
    total = sum(shares.values())
    if total <= 0:
        raise MeasError("no per-device noise totals in noise_totals.txt")
    for blk in sorted(shares):
        print(f"noise_share_{blk}_pct = {100 * shares[blk] / total:.2f}")
except (MeasError, OSError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
