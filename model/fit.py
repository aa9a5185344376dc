# fits of the model's parameters to block simulations (numpy only)
import numpy as np

from meas import MeasError, integrated_noise


def _finite_positive(name, *xs):
    for x in xs:
        if x is None or not np.isfinite(x) or x <= 0:
            raise MeasError(f"{name}: needs finite positive inputs, got {x}")


def first_order_mag2(f, a, fl, fh):
    """|A HP(f, fl) LP(f, fh)|^2 of the model's stage: A^2 (f/fl)^2 / (1 + (f/fl)^2) / (1 + (f/fh)^2)."""
    f = np.asarray(f, dtype=float)
    return a * a * (f / fl) ** 2 / (1 + (f / fl) ** 2) / (1 + (f / fh) ** 2)


def poles(g_db, f_lo, f_hi, f_ref=1e3):
    """The gain a and the poles fl, fh of a first-order high-pass times a first-order low-pass whose
    gain at f_ref is g_db and whose half-power points against that gain are f_lo and f_hi (as
    meas.corners measures them on the block). Solved exactly, by fixed-point iteration: with
    fl << f_ref << fh each pole sits a little inside its -3 dB point. Returns (a, fl, fh)."""
    _finite_positive("poles", f_lo, f_hi, f_ref)
    if not np.isfinite(g_db):
        raise MeasError("poles: the gain is not finite")
    if not f_lo < f_ref < f_hi:
        raise MeasError(f"poles: the corners {f_lo:g} and {f_hi:g} Hz do not bracket {f_ref:g} Hz")
    g2 = 10 ** (g_db / 10)
    fl, fh = f_lo, f_hi
    for _ in range(200):
        # at f_lo: HP^2 LP^2 = HP^2(f_ref) LP^2(f_ref) / 2, solved for fl with fh held, and so for fh
        r_lo = (1 + (f_ref / fl) ** -2) ** -1 / (1 + (f_ref / fh) ** 2) / 2 * (1 + (f_lo / fh) ** 2)
        r_hi = (1 + (f_ref / fl) ** -2) ** -1 / (1 + (f_ref / fh) ** 2) / 2 / ((f_hi / fl) ** 2 / (1 + (f_hi / fl) ** 2))
        if not (0 < r_lo < 1 and 0 < r_hi < 1):
            raise MeasError("poles: the corners are too close to the reference for a first-order stage")
        fl_new = f_lo * np.sqrt((1 - r_lo) / r_lo)
        fh_new = f_hi * np.sqrt(r_hi / (1 - r_hi))
        done = abs(fl_new - fl) <= 1e-12 * fl and abs(fh_new - fh) <= 1e-12 * fh
        fl, fh = fl_new, fh_new
        if done:
            break
    else:
        raise MeasError("poles: the iteration did not settle")
    a = np.sqrt(g2 / first_order_mag2(f_ref, 1.0, fl, fh))
    return float(a), float(fl), float(fh)


def settle_pole(f, h, a, fh):
    """The high-pass pole fl of a stage whose gain a and low-pass pole fh are known, from its
    response h at one frequency f: |h| = a HP(f, fl) LP(f, fh), solved for fl. With the settle
    switches closed the pole lies far above the passband's lower corner, and f is taken below it."""
    _finite_positive("settle_pole", f, a, fh)
    mag = abs(h)
    if not np.isfinite(mag) or mag <= 0:
        raise MeasError(f"settle_pole: no response at {f:g} Hz")
    r = mag / (a * np.sqrt(1 / (1 + (f / fh) ** 2)))
    if not 0 < r < 0.5:
        raise MeasError(f"settle_pole: the response at {f:g} Hz is {r:.3g} of the gain, not under the pole")
    return float(f * np.sqrt(1 - r * r) / r)


def steer(dv, vt_off, vt_slope):
    """x: the share of the tail current that VTUNE, dv above VDD/2, steers to the full-weight side."""
    return 1.0 / (1.0 + np.exp((np.asarray(dv, dtype=float) - vt_off) / vt_slope))


def tune_law(dv, fl):
    """Stage 2's lower pole against VTUNE: fl = fl_max (x + (1 - x) / ratio), x = steer(dv, vt_off,
    vt_slope), dv = VTUNE - VDD/2 (V). Least squares in log fl: a grid over vt_off and vt_slope,
    and for each the two weights fl_max and fl_max / ratio by linear least squares in relative
    error, then a finer grid about the best. Returns {fl_max, ratio, vt_off, vt_slope, rms_err_pct}."""
    dv, fl = np.asarray(dv, dtype=float), np.asarray(fl, dtype=float)
    if dv.ndim != 1 or dv.shape != fl.shape or dv.size < 5:
        raise MeasError("tune_law: needs at least five (dv, fl) points of equal length")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(fl))) or np.any(fl <= 0):
        raise MeasError("tune_law: non-finite or non-positive points")
    if np.unique(dv).size != dv.size:
        raise MeasError("tune_law: repeated VTUNE points")
    span = dv.max() - dv.min()

    def solve(off, slope):
        x = steer(dv, off, slope)
        m = np.stack([x / fl, (1 - x) / fl], axis=1)      # rows scaled by 1/fl: relative error
        (hi, lo), *_ = np.linalg.lstsq(m, np.ones_like(fl), rcond=None)
        if hi <= 0 or lo <= 0 or lo >= hi:
            return None
        model = hi * x + lo * (1 - x)
        return float(np.sqrt(np.mean(np.log(model / fl) ** 2))), hi, lo

    best = None
    offs = np.linspace(dv.min(), dv.max(), 61)
    slopes = np.geomspace(span / 200, span, 61)
    for _ in range(4):
        for off in offs:
            for slope in slopes:
                s = solve(off, slope)
                if s and (best is None or s[0] < best[0]):
                    best = (s[0], s[1], s[2], off, slope)
        _, _, _, off, slope = best
        doff, fs = offs[1] - offs[0], slopes[1] / slopes[0]
        offs = np.linspace(off - 2 * doff, off + 2 * doff, 41)
        slopes = slope * fs ** np.linspace(-2, 2, 41)
    if best is None:
        raise MeasError("tune_law: no steering law fits the points (the pole does not fall with VTUNE)")
    err, hi, lo, off, slope = best
    return {"fl_max": float(hi), "ratio": float(hi / lo), "vt_off": float(off), "vt_slope": float(slope),
            "rms_err_pct": 100 * (np.exp(err) - 1)}


def noise_moments(f, psd, f1=1.0, f2=1e4):
    """White and flicker input noise, S(f) = sw + kf / f, from a PSD (V^2/Hz) over f1..f2: the two
    parameters that keep two integrals of the data, the integral over frequency (the noise row's
    figure, integrated as meas.integrated_noise does) and over log frequency (the spectrum's level
    on a log axis, where the flicker part lies). Returns (sw, kf); a negative part is an error."""
    m1 = integrated_noise(f, psd, f1, f2) ** 2
    m2 = integrated_noise(f, np.asarray(psd, dtype=float) / np.asarray(f, dtype=float), f1, f2) ** 2
    ln = np.log(f2 / f1)
    m = np.array([[f2 - f1, ln], [ln, 1 / f1 - 1 / f2]])
    sw, kf = np.linalg.solve(m, [m1, m2])
    if sw < 0 or kf < 0:
        raise MeasError(f"noise_moments: the spectrum is not white plus flicker (sw {sw:g}, kf {kf:g})")
    return float(sw), float(kf)


def noise_err_pct(model, chain):
    """100 |model - chain| / chain, both integrated noise (the model bench's figure)."""
    _finite_positive("noise_err_pct", model, chain)
    return 100.0 * abs(model - chain) / chain
