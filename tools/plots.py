# the datasheet's plots from the ac, noise and thd run folders (make plots)
import argparse
import datetime
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_columns, read_complex, read_table  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

STYLES = ["-", "--", ":"]                      # typical, then the two extreme corners
WIDTHS = [1.6, 1.0, 1.2]
CODE_DB = [56, 50, 44, 38]                     # nominal gain of codes 0..3
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


class PlotError(Exception):
    pass


def run_dir(sim, bench, corner):
    d = os.path.join(sim, "spec", bench, corner)
    if not os.path.isdir(d):
        raise PlotError(f"no run folder {d}: run `make plots` (signoff sim of the {bench} bench at {corner})")
    return d


def conditions(d):
    """'tt, 1.2 V, 27 C' from the run's deck, and a check that stage 1 is its extraction."""
    txt = open(os.path.join(d, "run.sp")).read()
    proc = re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", txt, re.M)
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", txt, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", txt, re.M)
    if not (proc and temp and vdd):
        raise PlotError(f"{d}/run.sp: no process, .temp or vdd parameter found")
    if "* stage1, extracted by Magic" not in open(os.path.join(d, "cells.spice")).read():
        raise PlotError(f"{d}/cells.spice: stage 1 is not the extraction")
    where = f"{float(vdd.group(1)):g} V, {float(temp.group(1)):g} C"
    return where if os.path.basename(d) == proc.group(1) else f"{proc.group(1)}, {where}"


def figures(d, names):
    """The post script's printed figures (name = number) from post.log; each name must be there."""
    path = os.path.join(d, "post.log")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing: the bench's post script did not run")
    got = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", open(path).read(), re.M))
    for n in names:
        if n not in got:
            raise PlotError(f"{path}: no figure {n}")
    return {n: float(v) for n, v in got.items()}


def spans(x, lo, hi, path):
    if x[0] > lo * (1 + 1e-6) or x[-1] < hi * (1 - 1e-6) or np.any(np.diff(x) <= 0):
        raise PlotError(f"{path}: does not run in order from {lo:g} to {hi:g} (has {x[0]:g} to {x[-1]:g})")


def footer(fig, bench, corners, stamp):
    fig.text(0.01, 0.01, f"{bench} bench of signoff/pilnoa.toml at {','.join(corners)}; "
             f"commit {stamp[0]}, run {stamp[1]}; stage 1 extracted", fontsize=6.5, color="0.35")


def new_figure():
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    fig.subplots_adjust(left=0.11, right=0.98, top=0.97, bottom=0.17)
    ax.grid(True, which="both", color="0.88", lw=0.5)
    return fig, ax


def gain_plot(sim, corners, stamp, out):
    fig, ax = new_figure()
    for k, c in enumerate(corners):
        d = run_dir(sim, "ac", c)
        figures(d, ["gain56_db", "gain50_db", "gain44_db", "gain38_db", "fh_min_khz"])
        for code in range(4):
            path = os.path.join(d, f"ac_code{code}.txt")
            f, h = read_complex(path, minrows=100)
            spans(f, 1.0, 1e6, path)
            keep = f <= 1e6 * (1 + 1e-9)
            ax.semilogx(f[keep], 20 * np.log10(np.abs(h[keep])), STYLES[k], lw=WIDTHS[k], color=COLOURS[code])
    ax.set_xlim(1, 1e6)
    ax.set_ylim(0, 60)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Gain, V(OUTP,OUTN) / differential source (dB)")
    handles = [Line2D([], [], color=COLOURS[i], lw=1.6, label=f"code {i} ({CODE_DB[i]} dB)") for i in range(4)]
    handles += [Line2D([], [], color="k", ls=STYLES[k], lw=WIDTHS[k], label=f"{c} ({conditions(run_dir(sim, 'ac', c))})")
                for k, c in enumerate(corners)]
    ax.legend(handles=handles, fontsize=7, loc="lower center", ncol=2)
    footer(fig, "ac", corners, stamp)
    fig.savefig(out, format="png")
    plt.close(fig)


def noise_plot(sim, corners, stamp, out):
    fig, ax = new_figure()
    for k, c in enumerate(corners):
        d = run_dir(sim, "noise", c)
        vn = figures(d, ["vn_uvrms"])["vn_uvrms"]
        path = os.path.join(d, "noise_in.txt")
        a = read_columns(path, 2, minrows=80)
        spans(a[:, 0], 1.0, 1e4, path)
        if np.any(a[:, 1] <= 0):
            raise PlotError(f"{path}: a density that is not positive")
        ax.loglog(a[:, 0], a[:, 1] * 1e9, STYLES[k], lw=WIDTHS[k], color="tab:blue" if k == 0 else "0.3",
                  label=f"{c} ({conditions(d)}): {vn:.2f} uVrms, 1 Hz to 10 kHz")
    ax.set_xlim(1, 1e4)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Input-referred noise (nV/sqrt(Hz))")
    ax.legend(fontsize=7, loc="upper right", title="code 0 (56 dB), VTUNE_LOW_FC", title_fontsize=7)
    footer(fig, "noise", corners, stamp)
    fig.savefig(out, format="png")
    plt.close(fig)


def thd_plot(sim, corners, stamp, out):
    fig, ax = new_figure()
    for k, c in enumerate(corners):
        d = run_dir(sim, "thd", c)
        fig_ = figures(d, ["thd_pct"])
        path = os.path.join(d, "thd_levels.txt")
        vin, col = read_table(path, ["vout_vpp", "thd_pct"], minrows=7)   # header: vin_mvpp vout_vpp thd_pct
        vout, pct = col["vout_vpp"], col["thd_pct"]
        if np.any(pct <= 0) or np.any(np.diff(vin) <= 0):
            raise PlotError(f"{path}: THD not positive, or input levels not rising")
        x05 = fig_.get("vout_thd05_vpp")
        note = f"{fig_['thd_pct']:.3f} % at 2 mVpp in; 0.5 % " + (f"at {x05:.2f} Vpp" if x05 is not None else "not reached")
        ax.semilogy(vout, pct, STYLES[k], lw=WIDTHS[k], marker="o", ms=3,
                    color="tab:blue" if k == 0 else "0.3", label=f"{c} ({conditions(d)}): {note}")
    for level, col in ((0.5, "tab:red"), (1.0, "tab:purple")):
        ax.axhline(level, color=col, lw=0.8, ls="-.", label=f"{level:g} % THD")
    ax.set_xlim(left=0)
    ax.set_ylim(0.01, 1000)                    # room above the curves for the legend
    ax.set_xlabel("Differential output at 1 kHz, fundamental (Vpp)")
    ax.set_ylabel("THD, harmonics 2 to 10 (%)")
    ax.legend(fontsize=7, loc="upper left", title="code 1 (50 dB), inputs 2 to 9 mVpp", title_fontsize=7)
    footer(fig, "thd", corners, stamp)
    fig.savefig(out, format="png")
    plt.close(fig)


def settle_plot(sim, corners, stamp, out):
    fig, ax = new_figure()
    for k, c in enumerate(corners):
        d = run_dir(sim, "settle", c)
        rec = figures(d, ["settle_recovery_ms"])["settle_recovery_ms"]
        path = os.path.join(d, "settle_out.txt")
        t, col = read_table(path, ["vop", "von", "vset", "vmark", "vsup"], minrows=1000)
        spans(t, 0.0, 12e-3, path)
        ax.plot(t * 1e3, (col["vop"] - col["von"]) * 1e3, STYLES[k], lw=WIDTHS[k] * 0.7,
                color="tab:blue" if k == 0 else "0.3", label=f"{c} ({conditions(d)}): recovery {rec:.2f} ms")
        if k == 0:
            ax.fill_between(t * 1e3, -1000, 1000, where=col["vmark"] > 0.5, color="tab:orange", alpha=0.15,
                            lw=0, label="SETTLE high")
    ax.set_xlim(0, 12.25)
    ax.set_ylim(-1000, 1000)
    ax.set_xlabel("Time (ms)")
    ax.set_ylabel("V(OUTP,OUTN) (mV)")
    ax.legend(fontsize=7, loc="lower right", title="code 1, VTUNE_LOW_FC, 2 mVpp tone, 100 mV artefact 0.5 to 1.5 ms",
              title_fontsize=7)
    footer(fig, "settle", corners, stamp)
    fig.savefig(out, format="png")
    plt.close(fig)


def main():
    p = argparse.ArgumentParser(description="the datasheet's plots from the benches' run folders")
    p.add_argument("--sim", default="build/plots/sim")
    p.add_argument("--corners", default="tt,ss_cold,ff_hot")
    p.add_argument("--out", default="doc")
    a = p.parse_args()
    corners = a.corners.split(",")
    if len(corners) > len(STYLES):
        raise PlotError(f"at most {len(STYLES)} corners: typical and two extremes")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    # the circuits and benches that the runs used must be the commit's, or the footer says so
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "design", "benches", "signoff", "layout",
                            "meas"], capture_output=True, text=True, check=True).stdout.strip()
    commit += " with uncommitted changes" if dirty else ""
    done = []                                  # every figure drawn before any PNG is replaced
    try:
        for name, plot, bench in (("gain-vs-frequency.png", gain_plot, "ac"),
                                  ("noise-density.png", noise_plot, "noise"),
                                  ("thd-vs-amplitude.png", thd_plot, "thd"),
                                  ("settle-artefact.png", settle_plot, "settle")):
            t = os.path.getmtime(os.path.join(run_dir(a.sim, bench, corners[0]), "post.log"))
            day = datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            out = os.path.join(a.out, name)
            done.append(out)
            plot(a.sim, corners, (commit, day), out + ".part")
        for out in done:
            os.replace(out + ".part", out)
            print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")
    finally:
        for out in done:
            if os.path.exists(out + ".part"):
                os.remove(out + ".part")

if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasError, OSError, subprocess.CalledProcessError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
