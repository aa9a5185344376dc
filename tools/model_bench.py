#!/usr/bin/env python3
# model bench: fit model/pilnoa.va to block runs at the corner, then compare its noise with the chain's
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from flat_bench import STDCELLS, env, fail, figures, ngspice  # noqa: E402
from meas import MeasError, corners, integrated_noise, read_columns, read_complex  # noqa: E402
from model.fit import noise_err_pct, noise_moments, poles, settle_pole, steer, tune_law  # noqa: E402

OSDI = os.path.join(ROOT, "build/model/pilnoa.osdi")
VA = os.path.join(ROOT, "model/pilnoa.va")
PORTS = "VDD VSS INP INN OUTP OUTN IREF G1 G0 VTUNE SETTLE"
CE = 1e-9                  # the electrode's series capacitor (benches/electrode.inc)
N_VT = 10                  # VTUNE steps of benches/model_stage2.sp after VTUNE_LOW_FC
F_SET = 10.0               # where the settle poles are read, under both


def blocks(text):
    """{name: the .subckt block's text, verbatim} of a netlist, names lowercased."""
    out, cur, buf = {}, None, []
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            cur, buf = w[1].lower(), [ln]
        elif cur is not None:
            buf.append(ln)
            if w and w[0].lower() == ".ends":
                out[cur] = "\n".join(buf)
                cur = None
    return out


def children(block):
    """The subcircuit names that a block instantiates."""
    out = set()
    for ln in block.splitlines()[1:]:
        w = ln.split()
        if w and w[0][0] in "xX":
            out.add([t for t in w[1:] if "=" not in t][-1].lower())
    return out


def chain_netlist(roots):
    """The netlist lines of roots and all they use: signoff's leaf cells (SIGNOFF_NETLIST, a drawn
    cell's extraction in place of its schematic), the levels above them from
    build/netlists/pilnoa.spice, and the kit's standard cells of the decoder."""
    leaves_path = env("SIGNOFF_NETLIST")
    leaves = blocks(open(leaves_path).read())
    levels_path = os.path.join(ROOT, "build/netlists/pilnoa.spice")
    if not os.path.exists(levels_path):
        fail("no build/netlists/pilnoa.spice: run `make netlist` first")
    levels = blocks(open(levels_path).read())
    kit = blocks(open(os.path.join(env("PDK_ROOT"), STDCELLS)).read())
    out, todo, seen = [f".include {leaves_path}"], list(roots), set()
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        if name in leaves:
            continue                      # in SIGNOFF_NETLIST, with its own devices
        src = levels.get(name) or kit.get(name)
        if src is None:
            if name.startswith("sg13_") or name.startswith("cap_") or name.startswith("rppd") \
                    or name.startswith("rsil") or name.startswith("rhigh"):
                continue                  # a kit device (its model is in SIGNOFF_HEADER)
            fail(f"no subcircuit {name} in the leaf cells, build/netlists/pilnoa.spice or the kit's cells")
        out.append(src)
        todo += sorted(children(src))
    return out


def deck(name, run_dir, lines_before, body_of):
    """Write and run deck `name` in run_dir: a title, lines_before (header, netlist), then the
    bench deck body_of (benches/...) less its title and its includes of build/netlists."""
    src = open(os.path.join(ROOT, body_of)).read().splitlines()
    body = [ln for ln in src[1:] if not (ln.strip().lower().startswith(".include") and "build/netlists" in ln)]
    title = f"* {name}: {body_of} on {'the model' if 'model' in name else 'transistors'} (tools/model_bench.py); generated"
    return ngspice(run_dir, name, [title] + lines_before + body)


def spiceinit(run_dir):
    kit_init = os.path.join(env("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    open(os.path.join(run_dir, ".spiceinit"), "w").write(
        open(kit_init).read() + f"\nosdi {OSDI}\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def vtune_offsets():
    """VTUNE_LOW_FC and VTUNE_HIGH_FC as offsets from VDD/2 (V), from benches/vtune.inc."""
    txt = open(os.path.join(ROOT, "benches/vtune.inc")).read()
    got = {}
    for key in ("vtune_low_off", "vtune_high_off"):
        m = re.search(rf"^\.param\s+{key}\s*=\s*([-+0-9.eE]+)\s*$", txt, re.M)
        if not m:
            fail(f"benches/vtune.inc has no .param {key}")
        got[key] = float(m.group(1))
    return got["vtune_low_off"], got["vtune_high_off"]


def fit(d):
    """The model's parameters from the block runs in folder d. Returns (params, report)."""
    a = read_columns(os.path.join(d, "s1_ac.txt"), 9)
    f1 = a[:, 0]
    hx, hpin, hel = a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5], a[:, 7] + 1j * a[:, 8]
    h1 = hx / hpin                                   # stage 1 from its pins
    g1, lo1, hi1 = corners(f1, h1)
    if lo1 is None or hi1 is None:
        raise MeasError("stage 1's response does not reach both -3 dB points")
    a1, fl1, fh1 = poles(g1, lo1, hi1)
    # each pin's input capacitance at 1 kHz: the electrode capacitor's current over the pin voltage
    i = int(np.argmin(abs(np.log(f1 / 1e3))))
    y = CE * hel[i] / hpin[i]
    if abs(y.imag) > 0.02 * abs(y.real) or y.real <= 0:
        raise MeasError(f"the pins' admittance at 1 kHz is not capacitive ({y:.3e} F)")
    cin = float(y.real)

    p = {"cin": cin, "a1": a1, "fl1": fl1, "fh1": fh1}
    lo2 = []
    for c in range(4):
        f, h = read_complex(os.path.join(d, f"s2_ac_c{c}.txt"))
        g, lo, hi = corners(f, h)
        if lo is None or hi is None:
            raise MeasError(f"stage 2 at code {c} does not reach both -3 dB points")
        p[f"a2_{c}"], fl, p[f"fh2_{c}"] = poles(g, lo, hi)
        lo2.append(fl)
        if c == 0:
            hi2_c0 = hi
    low_off, high_off = vtune_offsets()
    dv, fl = [low_off], [lo2[0]]
    for k in range(1, N_VT + 1):
        f, h = read_complex(os.path.join(d, f"s2_vt{k}.txt"))
        g, lo, _ = corners(f, h)
        if lo is None:
            raise MeasError(f"stage 2 at VTUNE step {k} has no lower -3 dB point")
        dv.append(low_off + k / N_VT * (high_off - low_off))
        fl.append(poles(g, lo, hi2_c0)[1])
    law = tune_law(dv, fl)
    # codes 1 to 3: each side's weight against code 0's, from the pole at both ends of the window
    x_lo, x_hi = steer([low_off, high_off], law["vt_off"], law["vt_slope"])
    m = np.array([[x_lo, (1 - x_lo) / law["ratio"]], [x_hi, (1 - x_hi) / law["ratio"]]])
    for c in (1, 2, 3):
        f, h = read_complex(os.path.join(d, f"s2_hi_c{c}.txt"))
        g, lo, hi = corners(f, h)
        if lo is None or hi is None:
            raise MeasError(f"stage 2 at code {c}, VTUNE_HIGH_FC, does not reach both -3 dB points")
        kh, kl = np.linalg.solve(m, np.array([lo2[c], poles(g, lo, hi)[1]]) / law["fl_max"])
        if kh <= 0 or kl <= 0:
            raise MeasError(f"stage 2 at code {c}: no positive weights fit its two corners ({kh:g}, {kl:g})")
        p[f"kh2_{c}"], p[f"k2_{c}"] = float(kh), float(kl)

    # the settle poles, at F_SET with the settle switches closed
    a = read_columns(os.path.join(d, "s1_set.txt"), 6)
    h = np.interp(np.log(F_SET), np.log(a[:, 0]), a[:, 1]) + 1j * np.interp(np.log(F_SET), np.log(a[:, 0]), a[:, 2])
    hp = np.interp(np.log(F_SET), np.log(a[:, 0]), a[:, 4]) + 1j * np.interp(np.log(F_SET), np.log(a[:, 0]), a[:, 5])
    p["fl1_set"] = settle_pole(F_SET, h / hp, a1, fh1)
    f, h = read_complex(os.path.join(d, "s2_set.txt"))
    h = np.interp(np.log(F_SET), np.log(f), h.real) + 1j * np.interp(np.log(F_SET), np.log(f), h.imag)
    p["fl2_set"] = settle_pole(F_SET, h, p["a2_0"], p["fh2_0"])
    p.update(fl2_max=law["fl_max"], fl2_ratio=law["ratio"], vt_off=law["vt_off"], vt_slope=law["vt_slope"])

    # input-referred noise at the pins: stage 1's output noise and stage 2's input noise over |A1|
    n1 = read_columns(os.path.join(d, "s1_noise.txt"), 2)
    n2 = read_columns(os.path.join(d, "s2_noise.txt"), 2)
    fn = n1[:, 0]
    if n2.shape != n1.shape or np.any(abs(n2[:, 0] / fn - 1) > 1e-6):
        raise MeasError("the two blocks' noise runs are not on one frequency grid")
    mag1 = np.exp(np.interp(np.log(fn), np.log(f1), np.log(abs(h1))))
    s_pin = (n1[:, 1] ** 2 + n2[:, 1] ** 2) / mag1 ** 2
    p["sw"], p["kf"] = noise_moments(fn, s_pin, 1.0, 1e4)
    rep = {"fit_tune_rms_err_pct": law["rms_err_pct"],
           "fit_stage2_noise_share_pct": 100 * integrated_noise(fn, n2[:, 1] ** 2 / mag1 ** 2, 1.0, 1e4) ** 2
           / integrated_noise(fn, s_pin, 1.0, 1e4) ** 2,
           "fit_vn_pins_uvrms": 1e6 * integrated_noise(fn, s_pin, 1.0, 1e4)}
    return p, rep


def card(p, path):
    """The fitted model as a subcircuit pilnoa on the transistor cell's ports."""
    vals = " ".join(f"{k}={v:.6e}" for k, v in p.items())
    lines = ["* Pilnoa behavioural model card: model/pilnoa.va fitted by tools/model_bench.py at",
             f"* {os.environ.get('SIGNOFF_CORNER', '?')} ({os.environ.get('SIGNOFF_VDD', '?')} V,"
             f" {os.environ.get('SIGNOFF_TEMP', '?')} C); generated, not committed. Load build/model/pilnoa.osdi first.",
             f".subckt pilnoa {PORTS}", f"npilnoa {PORTS} pilnoa_fit", ".ends",
             f".model pilnoa_fit pilnoa_va {vals}"]
    open(path, "w").write("\n".join(lines) + "\n")


def vn_of(d):
    a = read_columns(os.path.join(d, "noise_in.txt"), 2)
    return integrated_noise(a[:, 0], a[:, 1] ** 2, 1.0, 1e4)


def main():
    card_only = sys.argv[1:] == ["--card"]
    if sys.argv[1:] not in ([], ["--card"]):
        fail("usage: model_bench.py [--card]")
    header, run_dir = env("SIGNOFF_HEADER"), env("SIGNOFF_DIR")
    if not os.path.exists(OSDI) or os.path.getmtime(OSDI) < os.path.getmtime(VA):
        fail("build/model/pilnoa.osdi is missing or older than model/pilnoa.va: run `make model` first")
    spiceinit(run_dir)
    cells = chain_netlist(["bias_core", "bias_leg", "stage1", "stage2", "gain_decoder"])
    deck("s1", run_dir, [f".include {header}"] + cells, "benches/model_stage1.sp")
    deck("s2", run_dir, [f".include {header}"] + cells, "benches/model_stage2.sp")
    try:
        p, rep = fit(run_dir)
    except MeasError as e:
        fail(f"fit: {e}")
    card(p, os.path.join(run_dir, "pilnoa_model.spice"))
    if card_only:
        return
    vn = {}
    for what in ("chain", "model"):
        d = os.path.join(run_dir, what)
        os.makedirs(d, exist_ok=True)
        spiceinit(d)
        if what == "chain":
            lines = [f".include {header}"] + chain_netlist(["pilnoa"])
        else:
            lines = [f".include {header}", f".include {os.path.join(run_dir, 'pilnoa_model.spice')}"]
        deck(f"noise_{what}", d, lines, "benches/noise.sp")
        try:
            vn[what] = vn_of(d)
        except MeasError as e:
            fail(f"the {what}'s noise run: {e}")
        if what == "model":
            model_lines = lines
    # the model's own gains and corners, for the datasheet: the ac and tune benches' decks and posts
    # on the model (the transistor figures are those benches' own, at the same corner)
    d = os.path.join(run_dir, "model")
    extra = []
    for bench in ("ac", "tune"):
        deck(f"{bench}_model", d, model_lines, f"benches/{bench}.sp")
        post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", f"post_{bench}.py")], cwd=ROOT,
                              env=dict(os.environ, SIGNOFF_DIR=d), capture_output=True, text=True)
        if post.returncode != 0:
            fail(f"benches/post_{bench}.py on the model failed: {post.stderr.strip()}")
        extra += ["model_" + ln for ln in figures(post.stdout)]
    print(f"noise_err_pct = {noise_err_pct(vn['model'], vn['chain']):.4f}")
    print(f"vn_model_uvrms = {vn['model'] * 1e6:.4f}")
    print(f"vn_chain_uvrms = {vn['chain'] * 1e6:.4f}")
    for ln in extra:
        print(ln)
    for k, v in rep.items():
        print(f"{k} = {v:.4f}")
    print(f"fit_cin_pf = {p['cin'] * 1e12:.4f}")
    print(f"fit_gain1_db = {20 * np.log10(p['a1']):.4f}")
    for c in range(4):
        print(f"fit_gain2_c{c}_db = {20 * np.log10(p[f'a2_{c}']):.4f}")
    print(f"fit_fl1_mhz = {p['fl1'] * 1e3:.4f}")
    print(f"fit_fh1_khz = {p['fh1'] * 1e-3:.4f}")
    print(f"fit_fl2_max_hz = {p['fl2_max']:.4f}")
    print(f"fit_fl2_ratio = {p['fl2_ratio']:.4f}")
    print(f"fit_vt_off_mv = {p['vt_off'] * 1e3:.4f}")
    print(f"fit_fl1_set_khz = {p['fl1_set'] * 1e-3:.4f}")
    print(f"fit_fl2_set_khz = {p['fl2_set'] * 1e-3:.4f}")
    print(f"fit_vt_slope_mv = {p['vt_slope'] * 1e3:.4f}")
    print(f"fit_sw_nv_rthz = {np.sqrt(p['sw']) * 1e9:.4f}")
    print(f"fit_kf_nv_rthz_1hz = {np.sqrt(p['kf']) * 1e9:.4f}")


if __name__ == "__main__":
    main()
