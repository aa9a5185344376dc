"""Post script of the noise bench.

vn_uvrms: input-referred PSD (noise_in.txt: f, V/sqrt(Hz)) integrated from 1 Hz to 10 kHz.
nef = vn * sqrt(2 Itot / (pi UT 4kT BW)), BW = 10 kHz - 1 Hz, UT = kT/q at the corner's temperature,
Itot the mean VDD current of the settled transient (itot.txt), IREF included.
Breakdown (design review, R15): the squares of ngspice's per-device input-referred totals
(noise_totals.txt), by the block that holds the device (subcircuit names from
build/netlists/pilnoa.spice) and by device kind, as shares of their sum: noise_share_<block>_pct,
noise_share_<kind>_pct, noise_share_pr1_pct (stage 1's pseudo-resistor elements, where stage 1 is a
schematic: an extraction renumbers its devices); noise_sum_pct is
that sum against the square of the total, which must be 100 +- 1 %.
"""
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, integrated_noise, nef, read_columns  # noqa: E402

d = os.environ["SIGNOFF_DIR"]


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
    itot = itot_amps()
    print(f"vn_uvrms = {vn * 1e6:.4f}")
    print(f"nef = {nef(vn, itot, float(os.environ['SIGNOFF_TEMP'])):.4f}")
    print(f"itot_ua = {itot * 1e6:.4f}")
    # breakdown (design review, R15): ngspice's device-level totals inoise_total_<dev> are rms
    # values whose squares add up to the square of inoise_total; each device's power goes to the
    # block that holds it and to its device kind (the kit model). The component lines (idid,
    # flicker, ...) are left out: they are not on the device total's scale for the OSDI devices.
    tree = subckt_map(os.path.join(os.getcwd(), "build", "netlists", "pilnoa.spice"))
    totals = {}
    for line in open(os.path.join(d, "noise_totals.txt")):
        m = re.match(r"\s*inoise_total(?:_(\S+))?\s*=\s*([-+0-9.eE]+)", line)
        if m:
            totals.setdefault(m.group(1), float(m.group(2)))
    total = totals.pop(None, None)
    # a device-level key is one that no component key extends (KEY_idid, KEY_flicker, ...)
    keys = sorted(totals)
    device_keys = [k for i, k in enumerate(keys) if not any(k.startswith(j + "_") for j in keys[max(0, i - 40):i])]
    blocks, kinds, pr1 = {}, {}, 0.0
    for key in device_keys:
        dev = re.match(r"[a-z]\.(x\S+)\.([a-z]\w*)$", key)
        if not dev:
            continue
        path, kind = dev.group(1), dev.group(2)
        kind = kind[1:] if re.match(r"n(sg13_\w+)$", kind) else kind
        val = totals[key] ** 2
        blk = block_of(path, tree)
        blocks[blk] = blocks.get(blk, 0.0) + val
        kinds[kind] = kinds.get(kind, 0.0) + val
        if blk == "dcfb1" and re.search(r"\.xmr\d+$", path):
            pr1 += val
    if not total or not blocks:
        raise MeasError("no per-device noise totals in noise_totals.txt")
    power = sum(blocks.values())
    print(f"noise_sum_pct = {100 * power / total ** 2:.2f}")
    if abs(power / total ** 2 - 1.0) > 0.01:
        raise MeasError(f"the devices' noise powers add up to {100 * power / total ** 2:.2f}% of the total, not 100 +- 1%")
    for blk in sorted(blocks):
        print(f"noise_share_{blk}_pct = {100 * blocks[blk] / power:.2f}")
    for kind in sorted(kinds):
        print(f"noise_share_{kind}_pct = {100 * kinds[kind] / power:.2f}")
    if "dcfb1" in blocks:     # on an extracted stage 1 its devices are renumbered: no PR1 figure
        print(f"noise_share_pr1_pct = {100 * pr1 / power:.2f}")
except (MeasError, OSError) as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
