#!/usr/bin/env python3
# the datasheet's electrical tables from one signoff run
# usage: datasheet_tables.py SPEC SPEC1 SPEC4 SPECS "RUN" (pilnoa, stage1, pilnoa4 and settle spec folders)
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import meas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
ENDS = [f"{c}_vdd_{v}" for c in CORNERS for v in ("1.08", "1.32")]
ENDS_TEMP = [f"{c}_temp_{t}_vdd_{v}" for c in CORNERS for t in ("0", "70") for v in ("1.08", "1.32")]
SAMPLES = [f"tt_sample_{k}" for k in range(1, 31)]
DS = "doc/datasheet.md"
BEGIN, END = "<!-- tables: begin -->", "<!-- tables: end -->"

# (section, label, bench, figure, unit, digits, over, source, limit)
# over: "corners" (five corners), "ends" (both supply ends of the five corners), "samples" (30
# mismatch samples at tt), "tt" (typical only), "once" (a run that no corner bears on)
ROWS = [
    ("Gain and bandwidth", "Midband gain at 1 kHz, code 0", "ac", "gain56_db", "dB", 2, "corners", "extracted", "55 to 57"),
    ("Gain and bandwidth", "", "model", "model_gain56_db", "dB", 2, "corners", "model", ""),
    ("Gain and bandwidth", "Midband gain at 1 kHz, code 1", "ac", "gain50_db", "dB", 2, "corners", "extracted", "49 to 51"),
    ("Gain and bandwidth", "", "model", "model_gain50_db", "dB", 2, "corners", "model", ""),
    ("Gain and bandwidth", "Midband gain at 1 kHz, code 2", "ac", "gain44_db", "dB", 2, "corners", "extracted", "43 to 45"),
    ("Gain and bandwidth", "", "model", "model_gain44_db", "dB", 2, "corners", "model", ""),
    ("Gain and bandwidth", "Midband gain at 1 kHz, code 3", "ac", "gain38_db", "dB", 2, "corners", "extracted", "37 to 39"),
    ("Gain and bandwidth", "", "model", "model_gain38_db", "dB", 2, "corners", "model", ""),
    ("Gain and bandwidth", "Stage 1 alone, gain at 1 kHz", "stage1_gain", "gain1_db", "dB", 2, "stage1", "extracted", "37 to 39"),
    ("Gain and bandwidth", "Upper -3 dB corner, lowest of the four codes", "ac", "fh_min_khz", "kHz", 1, "corners", "extracted", ">= 10"),
    ("Gain and bandwidth", "", "model", "model_fh_min_khz", "kHz", 1, "corners", "model", ""),
    ("Gain and bandwidth", "Upper -3 dB corner, code 0", "ac", "fh_code0_khz", "kHz", 1, "corners", "extracted", ""),
    ("Gain and bandwidth", "Upper -3 dB corner, code 3", "ac", "fh_code3_khz", "kHz", 1, "corners", "extracted", ""),
    ("Lower corner", "Lower -3 dB corner, code 0, VTUNE_LOW_FC", "tune", "fl_low_hz", "Hz", 3, "corners", "extracted", "<= 1"),
    ("Lower corner", "", "tune", "fl_low_hz", "Hz", 3, "ends", "extracted", "<= 1"),
    ("Lower corner", "", "model", "model_fl_low_hz", "Hz", 3, "corners", "model", ""),
    ("Lower corner", "Lower -3 dB corner, code 0, VTUNE_HIGH_FC", "tune", "fl_high_hz", "Hz", 1, "corners", "extracted", ">= 10"),
    ("Lower corner", "", "tune", "fl_high_hz", "Hz", 1, "ends", "extracted", ">= 10"),
    ("Lower corner", "", "model", "model_fl_high_hz", "Hz", 1, "corners", "model", ""),
    ("Lower corner", "Lower -3 dB corner, code 1, VTUNE_LOW_FC", "tune", "fl_low_c1_hz", "Hz", 3, "corners", "extracted", "<= 1"),
    ("Lower corner", "Lower -3 dB corner, code 2, VTUNE_LOW_FC", "tune", "fl_low_c2_hz", "Hz", 3, "corners", "extracted", "<= 1"),
    ("Lower corner", "Lower -3 dB corner, code 3, VTUNE_LOW_FC", "tune", "fl_low_c3_hz", "Hz", 3, "corners", "extracted", "<= 1"),
    ("Lower corner", "Lower -3 dB corner, code 1, VTUNE_HIGH_FC", "tune", "fl_high_c1_hz", "Hz", 1, "corners", "extracted", ">= 10 (own row)"),
    ("Lower corner", "Lower -3 dB corner, code 2, VTUNE_HIGH_FC", "tune", "fl_high_c2_hz", "Hz", 1, "corners", "extracted", ">= 10 (own row)"),
    ("Lower corner", "Lower -3 dB corner, code 3, VTUNE_HIGH_FC", "tune", "fl_high_c3_hz", "Hz", 1, "corners", "extracted", ">= 10 (own row)"),
    ("Lower corner", "Gain at 1 kHz, code 0, VTUNE_HIGH_FC", "tune", "gain56_high_db", "dB", 2, "corners", "extracted", "55 to 57"),
    ("Lower corner", "Gain at 1 kHz, code 3, VTUNE_HIGH_FC", "tune", "gain38_high_db", "dB", 2, "corners", "extracted", "37 to 39 (own row)"),
    ("Fast settle", "Recovery from SETTLE's fall, code 1, VTUNE_LOW_FC, release at the tone's peak", "settle", "settle_recovery_ms", "ms", 2, "settle", "extracted", "<= 1 (own row)"),
    ("Fast settle", "Output offset in the first window after the release", "settle", "offset_at_release_mv", "mV diff.", 1, "settle", "extracted", ""),
    ("Fast settle", "THD of the record's last window", "settle", "thd_last_pct", "%", 3, "settle", "extracted", ""),
    ("Fast settle", "Settle-path loops with SETTLE high, worst phase margin (90: no crossing, peak at most -6 dB)", "loop_settle", "pm_settle_deg", "deg", 1, "settle", "extracted", ">= 55 (own row)"),
    ("Fast settle", "Stage 1's settle loops, highest loop gain, worst code", "loop_settle", "set1_peak_db", "dB", 1, "settle", "extracted", ""),
    ("Fast settle", "Stage 2's settle loops, highest loop gain, worst code", "loop_settle", "set2_peak_db", "dB", 1, "settle", "extracted", ""),
    ("Noise", "Input-referred noise, 1 Hz to 10 kHz, code 0, VTUNE_LOW_FC", "noise", "vn_uvrms", "uVrms", 2, "corners", "extracted", "<= 6"),
    ("Noise", "", "noise", "vn_uvrms", "uVrms", 2, "ends", "extracted", "<= 6"),
    ("Noise", "", "model", "vn_model_uvrms", "uVrms", 2, "corners", "model", ""),
    ("Noise", "Model's integrated noise against the chain's", "model", "noise_err_pct", "%", 3, "corners", "model", "<= 10"),
    ("Noise", "Noise efficiency factor on the total supply current", "noise", "nef", "", 2, "corners", "extracted", "<= 5 at tt (stretch)"),
    ("Noise", "Fitted white input noise at the pins", "model", "fit_sw_nv_rthz", "nV/rtHz", 1, "corners", "model", ""),
    ("Noise", "Fitted flicker input noise at the pins, at 1 Hz", "model", "fit_kf_nv_rthz_1hz", "nV/rtHz", 0, "corners", "model", ""),
    ("Linearity", "THD, 2 mVpp at 1 kHz, code 1", "thd", "thd_pct", "%", 3, "corners", "extracted", "<= 0.5"),
    ("Linearity", "THD, 2 mVpp at 1 kHz, code 1, VTUNE_HIGH_FC", "thd", "thd_pct", "%", 3, "high_fc", "extracted", "<= 0.5 (own row)"),
    ("Rejection", "CMRR at 50 Hz, input-referred, code 0", "reject", "cmrr_db", "dB", 1, "samples", "extracted", ">= 55"),
    ("Rejection", "PSRR at 1 kHz, input-referred, code 0", "reject", "psrr_db", "dB", 1, "samples", "extracted", ">= 55"),
    ("Stability and start-up", "OTA1 differential loop, phase margin, worst code", "loop", "pm1_dm_deg", "deg", 1, "corners", "extracted", ">= 55"),
    ("Stability and start-up", "OTA1 common-mode loop, phase margin, worst code", "loop", "pm1_cm_deg", "deg", 1, "corners", "extracted", ">= 55"),
    ("Stability and start-up", "OTA1 common-mode loop, least of 180 deg + phase while the loop gain exceeds 1, worst code", "loop", "lm1_cm_deg", "deg", 1, "corners", "extracted", ">= 0 (own row)"),
    ("Stability and start-up", "OTA2 differential loop, phase margin, worst code", "loop", "pm2_dm_deg", "deg", 1, "corners", "extracted", ">= 55"),
    ("Stability and start-up", "OTA2 common-mode loop, phase margin, worst code", "loop", "pm2_cm_deg", "deg", 1, "corners", "extracted", ">= 55"),
    ("Stability and start-up", "Bias currents' error, 210 to 400 us after a 10 us ramp", "startup", "ibias_err_pct", "%", 4, "corners", "extracted", "<= 5"),
    ("Stability and start-up", "Stage-1 output common-mode error, 210 to 400 us", "startup", "vcm1_err_mv", "mV", 1, "corners", "extracted", "<= 30"),
    ("Stability and start-up", "", "startup", "vcm1_err_mv", "mV", 1, "ends", "extracted", "<= 30"),
    ("Stability and start-up", "", "startup", "vcm1_err_mv", "mV", 1, "ends_temp", "extracted", "<= 30 (own row)"),
    ("Stability and start-up", "Output common-mode error, 210 to 400 us", "startup", "vcm2_err_mv", "mV", 1, "corners", "extracted", "<= 30"),
    ("Supply", "Power at 1.2 V, 27 C, IREF included", "power", "power_uw", "uW", 2, "tt", "extracted", "<= 25"),
    ("Supply", "Supply current, IREF included", "noise", "itot_ua", "uA", 2, "corners", "extracted", ""),
    ("Supply", "", "noise", "itot_ua", "uA", 2, "ends", "extracted", ""),
    ("Inputs", "Input capacitance of each pin at 1 kHz (the model's cin)", "model", "fit_cin_pf", "pF", 1, "corners", "model", ""),
    ("Inputs", "DC current into VG1 besides PR1's channel", "leak", "vg1_leak_fa", "fA", 2, "corners", "extracted", "<= 5 (own row)"),
    ("Inputs", "DC current into VG2 besides PR2's channel", "leak", "vg2_leak_fa", "fA", 2, "corners", "extracted", "<= 15 (own row)"),
    ("Four channels (pilnoa4)", "Crosstalk into each other channel, referred to its gain", "p4_ac", "crosstalk_db", "dB", 1, "p4", "extracted", "<= -60 (own row)"),
    ("Four channels (pilnoa4)", "", "p4_ac", "crosstalk_db", "dB", 1, "p4_samples", "extracted", "<= -60 (own row)"),
    ("Four channels (pilnoa4)", "Route coupling from an output to the next channel's input that reaches -60 dB", "p4_ac", "xt_bound_ff", "fF", 2, "p4", "extracted", ""),
    ("Four channels (pilnoa4)", "Each channel's stage-2 inputs against their source, 210 to 400 us", "p4_startup", "vg2_4_err_mv", "mV", 1, "p4", "extracted", "<= 30 (own row)"),
    ("Four channels (pilnoa4)", "Power-on pulse's margin over VHOLD's settling", "p4_startup", "por_margin_us", "us", 1, "p4", "extracted", ">= 0 (own row)"),
    ("Four channels (pilnoa4)", "Lower -3 dB corner of the last channel, VTUNE_HIGH_FC", "p4_tune", "fl_high_ch3_hz", "Hz", 1, "p4", "extracted", ">= 10 (own row)"),
    ("Four channels (pilnoa4)", "Input-referred noise of channel 0, 1 Hz to 10 kHz", "p4_noise", "vn_ch0_uvrms", "uVrms", 2, "p4", "extracted", "<= 6 (own row)"),
    ("Four channels (pilnoa4)", "Power a channel (a quarter of the cell's)", "p4_startup", "power_ch_uw", "uW", 2, "p4", "extracted", ""),
    ("Four channels (pilnoa4)", "Noise efficiency factor a channel (channel 0's noise, a quarter of the current)", "p4_nef", "nef_ch", "", 2, "p4", "extracted", ""),
    ("Gain code logic", "Self-checking bench failures (RTL and the chain's cells)", "logic", "failures", "", 0, "once", "logic", "0"),
    ("Gain code logic", "Unknown outputs after the inputs are driven", "logic", "unknown_outputs", "", 0, "once", "logic", "0"),
    ("Gain code logic", "Routing violations, stock OpenROAD flow", "flow", "route_violations", "", 0, "once", "logic", "0"),
    ("Gain code logic", "Worst slack, slow corner, 5 % derate", "flow", "slack_slow_ns", "ns", 3, "once", "logic", ">= 0"),
    ("Gain code logic", "Worst slack, fast corner, 5 % derate", "flow", "slack_fast_ns", "ns", 3, "once", "logic", ">= 0"),
    ("Gain code logic", "Chain's decoder against the flow's netlist, differing outputs", "flow", "chain_mismatches", "", 0, "once", "logic", "0"),
]
P4_SAMPLES = [f"tt_sample_{k}" for k in range(1, 6)]
OVER = {"p4": "5 corners", "p4_samples": "5 samples at tt", "settle": "5 corners", "high_fc": "5 corners", "corners": "5 corners", "ends": "both supply ends",
        "ends_temp": "both supply and temperature ends", "samples": "30 samples at tt", "tt": "tt only",
        "stage1": "tt, ss_cold, ff_hot", "once": "one run"}


def fail(msg):
    print(f"error: datasheet_tables: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(folder):
    out = {}
    for name in ("run.log", "post.log", "command.log"):
        p = os.path.join(folder, name)
        if os.path.exists(p):
            for ln in open(p, errors="replace"):
                m = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", ln)
                if m:
                    out[m.group(1)] = float(m.group(2))
    return out


def corner_of(folder):
    text = open(os.path.join(folder, "run.sp"), errors="replace").read()
    vdd = re.search(r"(?m)^\.param vdd=([0-9.eE+-]+)", text)
    temp = re.search(r"(?m)^\.temp ([0-9.eE+-]+)", text)
    if not (vdd and temp):
        fail(f"{folder}/run.sp names no vdd or temperature")
    return float(vdd.group(1)), float(temp.group(1))


def nef_ch(spec4):
    # p4_startup holds the state that p4_noise's transient operating point reaches, so its current serves
    got = {}
    noise = values(None, None, "p4_noise", "vn_ch0_uvrms", "p4", spec4)
    power = values(None, None, "p4_startup", "power_ch_uw", "p4", spec4)
    for c in CORNERS:
        vn = noise[c] * 1e-6
        vdd, temp = corner_of(os.path.join(spec4, "p4_noise", c))
        ich = power[c] * 1e-6 / vdd
        got[c] = meas.nef(vn, ich, temp)
    return got


def values(spec, spec1, bench, fig, over, spec4=None, specs=None):
    if bench == "p4_nef":
        return nef_ch(spec4)
    if over == "p4":
        base, where = os.path.join(spec4, bench), CORNERS
    elif over == "p4_samples":
        base, where = os.path.join(spec4, bench), P4_SAMPLES
    elif over == "settle":
        base, where = os.path.join(specs, bench), CORNERS
    elif over == "high_fc":
        base, where = os.path.join(spec, bench), [f"{c}_vtsel_1" for c in CORNERS]
    elif over == "stage1":
        base, where = os.path.join(spec1, bench), ["tt", "ss_cold", "ff_hot"]
    else:
        base = os.path.join(spec, bench)
        where = {"corners": CORNERS, "ends": ENDS, "ends_temp": ENDS_TEMP, "samples": SAMPLES, "tt": ["tt"]}.get(over)
        if over == "once":
            where = sorted(os.listdir(base)) if os.path.isdir(base) else []
            if len(where) != 1:
                fail(f"{base}: expected one run folder of a bench that no corner bears on, found {where}")
    got = {}
    for w in where:
        folder = os.path.join(base, w)
        if over == "ends" and not os.path.isdir(folder):
            # the tune bench's supply-end runs carry their tune_codes in the folder's name
            c, v = w.split("_vdd_")
            folder = os.path.join(base, f"{c}_tune_codes_1_vdd_{v}")
        f = figures(folder)
        if fig not in f:
            fail(f"no {fig} in {folder}")
        got[w] = f[fig]
    return got


def place(run):
    """A run folder's name as the tables give it: ss_cold_temp_70_vdd_1.32 is 'ss_cold 1.32 70 C'."""
    m = re.match(r"^(.*)_temp_([0-9.]+)_vdd_([0-9.]+)$", run)
    if m:
        return f"{m.group(1)} {m.group(3)} {m.group(2)} C"
    return run.replace("_vdd_", " ").replace("_vtsel_1", "")


def fmt(v, digits):
    return f"{v:.{digits}f}"


def main():
    if len(sys.argv) != 6:
        fail('usage: datasheet_tables.py SPEC SPEC1 SPEC4 SPECS "RUN"')
    spec, spec1, spec4, specs, run = sys.argv[1:]
    out = [BEGIN, f"<!-- generated by tools/datasheet_tables.py from {run}; do not edit by hand -->", ""]
    section = None
    for sec, label, bench, fig, unit, digits, over, source, limit in ROWS:
        if sec != section:
            out += ["" if section else "", f"**{sec}**", "",
                    "| Parameter | Over | Min | Typ (tt) | Max | Unit | Source | Limit |",
                    "|---|---|---|---|---|---|---|---|"]
            section = sec
        v = values(spec, spec1, bench, fig, over, spec4, specs)
        lo, hi = min(v.values()), max(v.values())
        if over == "samples":
            typ = sorted(v.values())[len(v) // 2]
            typ_s = fmt(typ, digits) + " (median)"
        elif over in ("ends", "ends_temp"):
            typ_s = "-"
        else:
            typ_s = fmt(v.get("tt", next(iter(v.values()))), digits)
        where_lo, where_hi = place(min(v, key=v.get)), place(max(v, key=v.get))
        if over in ("once", "tt"):
            lo_s = hi_s = "-"
        else:
            lo_s, hi_s = f"{fmt(lo, digits)} ({where_lo})", f"{fmt(hi, digits)} ({where_hi})"
        out.append(f"| {label or '&nbsp;&nbsp;same'} | {OVER[over]} | {lo_s} | {typ_s} | {hi_s} | {unit} | {source} | {limit} |")
    out += ["", END]
    text = open(DS).read()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        fail(f"{DS} must hold the markers {BEGIN} and {END} once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    open(DS, "w").write(head + "\n".join(out) + tail)
    print(f"{DS}: {len(ROWS)} rows from {run}")


if __name__ == "__main__":
    main()
