#!/usr/bin/env python3
# area of the undrawn blocks: device footprints scaled by stage 1's drawn-to-device ratio
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
from flat_bench import subckts  # noqa: E402
NET = os.path.join(ROOT, "build/netlists")
LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def fail(msg):
    print(f"error: area_estimate: {msg}", file=sys.stderr)
    sys.exit(1)


def si(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", v)
    if not m:
        fail(f"cannot read the value {v}")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]


def cell_sizes():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LEF)
    if not os.path.exists(path):
        fail(f"no {path}")
    sizes, cur = {}, None
    for ln in open(path):
        w = ln.split()
        if w[:1] == ["MACRO"]:
            cur = w[1].lower()
        elif cur and w[:1] == ["SIZE"]:
            sizes[cur] = float(w[1]) * float(w[3])
    return sizes


def area(cells, name, sizes):
    """Sum of device footprints (um^2) of subcircuit name, through its hierarchy."""
    total = 0.0
    for w in cells[name]:
        kind = w[0][0].upper()
        if kind != "X":
            continue                                   # wire loads and sources take no area
        params = dict(t.split("=", 1) for t in w[1:] if "=" in t)
        model = [t for t in w[1:] if "=" not in t][-1].lower()
        m = int(params.get("m", "1"))
        if model in cells:
            total += m * area(cells, model, sizes)
        elif re.match(r"sg13_(lv|hv)_(n|p)mos$", model):
            W, L, ng = si(params["w"]) * 1e6, si(params["l"]) * 1e6, int(params.get("ng", "1"))
            total += m * ng * (W / ng + 0.6) * (L + 0.6)
        elif model == "cap_cmim":
            total += m * (si(params["w"]) * 1e6 + 0.6) * (si(params["l"]) * 1e6 + 0.6)
        elif model in ("rhigh", "rppd", "rsil"):
            segs = int(params.get("b", "0")) + 1     # a bent resistor is b + 1 strips of length l
            total += m * segs * (si(params["w"]) * 1e6 + 0.6) * (si(params["l"]) * 1e6 + 0.6)
        elif model in sizes:
            total += m * sizes[model]
        else:
            fail(f"{name}: no footprint rule for {model}")
    return total


def main():
    drawn = float(sys.argv[1]) if len(sys.argv) > 1 else 313420.0
    path = os.path.join(NET, "pilnoa.spice")
    if not os.path.exists(path):
        fail("no build/netlists/pilnoa.spice: run `make netlist` first")
    cells = {k: [ln.split() for ln in body] for k, (_, body) in subckts(open(path).read()).items()}
    sizes = cell_sizes()
    own = {b: area(cells, b, sizes) for b in ("stage1", "bias_core", "bias_leg", "stage2", "gain_decoder")}
    ratio = drawn / own["stage1"]
    print(f"devices_stage1_um2 = {own['stage1']:.0f}")
    print(f"layout_ratio = {ratio:.3f}")
    print(f"stage1_um2 = {drawn:.0f}   (drawn)")
    est = 0.0
    for b in ("bias_core", "bias_leg", "stage2", "gain_decoder"):
        print(f"devices_{b}_um2 = {own[b]:.0f}")
        print(f"{b}_um2 = {own[b] * ratio:.0f}   (estimated)")
        est += own[b] * ratio
    print(f"total_um2 = {drawn + est:.0f}   (stage 1 drawn, the rest estimated)")


if __name__ == "__main__":
    main()
