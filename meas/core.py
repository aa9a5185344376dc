"""Measurement functions for the Pilnoa benches (numpy only)."""
import numpy as np


class MeasError(ValueError):
    """Input from which no figure can be measured."""


def _check(name, *arrays, minlen=2):
    out = []
    n = None
    for a in arrays:
        a = np.asarray(a, dtype=float) if not np.iscomplexobj(a) else np.asarray(a)
        if a.ndim != 1:
            raise MeasError(f"{name}: expected 1-D data, got shape {a.shape}")
        if a.size == 0:
            raise MeasError(f"{name}: empty input")
        if a.size < minlen:
            raise MeasError(f"{name}: {a.size} points, need at least {minlen}")
        if not np.all(np.isfinite(a)):
            raise MeasError(f"{name}: non-finite values in input")
        if n is not None and a.size != n:
            raise MeasError(f"{name}: arrays differ in length ({a.size} and {n})")
        n = a.size
        out.append(a)
    return out


def _increasing(name, x):
    if np.any(np.diff(x) <= 0):
        raise MeasError(f"{name}: abscissa is not strictly increasing")


def integrated_noise(f, psd, f1, f2):
    """RMS of a one-sided PSD (V^2/Hz) integrated from f1 to f2.

    Between two points the PSD is taken as a power law a*f^b (a straight line in log-log), which is
    exact for white and 1/f noise and for any single-slope segment; f1 and f2 must lie in the data.
    """
    f, psd = _check("integrated_noise", f, psd)
    _increasing("integrated_noise", f)
    if np.any(f <= 0) or np.any(psd < 0):
        raise MeasError("integrated_noise: frequencies must be > 0 and the PSD >= 0")
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise MeasError(f"integrated_noise: band {f1}..{f2} Hz is outside the data {f[0]}..{f[-1]} Hz")
    # clip the grid to [f1, f2], interpolating the PSD in log-log at the band's edges
    lf, lp = np.log(f), np.log(np.maximum(psd, 1e-300))
    inner = (f > f1) & (f < f2)
    fx = np.concatenate(([f1], f[inner], [f2]))
    px = np.exp(np.interp(np.log(fx), lf, lp))
    px[px <= 1e-300] = 0.0
    total = 0.0
    for fa, fb, pa, pb in zip(fx[:-1], fx[1:], px[:-1], px[1:]):
        if pa == 0.0 or pb == 0.0:
            total += 0.5 * (pa + pb) * (fb - fa)
            continue
        b = np.log(pb / pa) / np.log(fb / fa)
        if abs(b + 1.0) < 1e-9:
            total += pa * fa * np.log(fb / fa)
        else:
            total += pa * fa / (b + 1.0) * ((fb / fa) ** (b + 1.0) - 1.0)
    return float(np.sqrt(total))


def nef(vn, itot, temp_c, f1=1.0, f2=1e4):
    """Noise efficiency factor of an input noise vn (Vrms, f1 to f2) at a supply current itot (A)."""
    if not (np.isfinite(vn) and np.isfinite(itot) and np.isfinite(temp_c)) or vn <= 0 or itot <= 0 or f2 <= f1:
        raise MeasError(f"nef: needs vn > 0, itot > 0 and f2 > f1 (vn {vn}, itot {itot}, band {f1}..{f2})")
    kt = 1.380649e-23 * (temp_c + 273.15)
    ut = kt / 1.602176634e-19
    return float(vn * np.sqrt(2 * itot / (np.pi * ut * 4 * kt * (f2 - f1))))


def thd(t, v, f0, t_start, nharm=10, npts=None):
    """THD in percent of v(t): harmonics 2..nharm against the fundamental f0.

    The record from t_start is cut to a whole number of periods, resampled on a uniform grid
    (linear interpolation; the simulator's steps are uneven) and projected on each harmonic,
    which is the DFT bin of that harmonic for a whole-period record.
    """
    t, v = _check("thd", t, v, minlen=16)
    _increasing("thd", t)
    if f0 <= 0:
        raise MeasError("thd: fundamental must be > 0 Hz")
    period = 1.0 / f0
    nper = int(np.floor((t[-1] - t_start) / period + 1e-9))
    if t_start < t[0] or nper < 1:
        raise MeasError(f"thd: record {t[0]}..{t[-1]} s holds no whole period after {t_start} s")
    t_end = t_start + nper * period
    if npts is None:
        npts = max(64 * nharm * nper, 4096)
    tu = t_start + np.arange(npts) * (t_end - t_start) / npts
    vu = np.interp(tu, t, v)
    k = np.arange(npts)
    amps = []
    for h in range(1, nharm + 1):
        ph = np.exp(-2j * np.pi * h * nper * k / npts)
        amps.append(2.0 * abs(np.dot(vu, ph)) / npts)
    a1 = amps[0]
    if a1 <= 0:
        raise MeasError("thd: no fundamental in the record")
    return float(100.0 * np.sqrt(np.sum(np.square(amps[1:]))) / a1)


def _crossing(f, db, level, start, step):
    """First frequency, walking from index start by step, where db falls below level.

    Inside the bracketing interval the dB curve is taken as the cubic in log f through the four
    nearest points (two where the data ends), and its root is found by bisection.
    """
    i = start
    while 0 <= i + step < f.size:
        j = i + step
        if db[j] < level <= db[i]:
            lo, hi = min(i, j), max(i, j)
            k0, k1 = max(lo - 1, 0), min(hi + 2, f.size)
            x, y = np.log(f[k0:k1]), db[k0:k1] - level
            p = np.polyfit(x - x.mean(), y, min(3, x.size - 1))
            a, b = np.log(f[lo]) - x.mean(), np.log(f[hi]) - x.mean()
            ya = np.polyval(p, a)
            for _ in range(100):
                m = 0.5 * (a + b)
                ym = np.polyval(p, m)
                if (ym > 0) == (ya > 0):
                    a, ya = m, ym
                else:
                    b = m
            return float(np.exp(0.5 * (a + b) + x.mean()))
        i = j
    return None


def corners(f, h, f_ref=1e3, drop_db=10.0 * np.log10(2.0)):
    """Gain at f_ref (dB) and the lower and upper -3 dB (half-power) frequencies against it.

    h is the transfer (complex or magnitude). Returns (gain_db, f_low, f_high); a corner that the
    data does not reach is None (the caller decides whether that is an error).
    """
    f, = _check("corners", f, minlen=3)
    h = np.asarray(h)
    if h.ndim != 1 or h.size != f.size:
        raise MeasError("corners: transfer and frequency differ in length")
    if not np.all(np.isfinite(h)):
        raise MeasError("corners: non-finite values in input")
    _increasing("corners", f)
    if not (f[0] < f_ref < f[-1]):
        raise MeasError(f"corners: reference {f_ref} Hz is outside the data")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasError("corners: zero magnitude in the transfer")
    db = 20.0 * np.log10(mag)
    g = float(np.interp(np.log(f_ref), np.log(f), db))
    iref = int(np.searchsorted(f, f_ref))
    level = g - drop_db
    f_low = _crossing(f, db, level, iref, -1)
    f_high = _crossing(f, db, level, iref - 1, +1)
    return g, f_low, f_high


def rejection_db(a_dm, a_x):
    """20 log10(|a_dm| / |a_x|): CMRR with a_x = common-to-differential gain, PSRR with a_x = supply gain."""
    a_dm, a_x = _check("rejection_db", np.atleast_1d(a_dm), np.atleast_1d(a_x), minlen=1)
    if np.any(np.abs(a_x) == 0) or np.any(np.abs(a_dm) == 0):
        raise MeasError("rejection_db: a zero gain gives no finite rejection")
    r = 20.0 * np.log10(np.abs(a_dm) / np.abs(a_x))
    return float(r[0]) if r.size == 1 else r


def phase_margin(f, t):
    """Phase margin in degrees of a loop gain t(f) (complex; the loop is stable for t = -1 + ...
    avoided): 180 + phase(t) at the first frequency where |t| falls through 1, phase unwrapped
    from the lowest frequency. Returns (pm_deg, f_unity)."""
    f, = _check("phase_margin", f, minlen=3)
    t = np.asarray(t)
    if t.ndim != 1 or t.size != f.size or not np.all(np.isfinite(t)):
        raise MeasError("phase_margin: loop gain is not finite or differs in length")
    _increasing("phase_margin", f)
    mag = np.abs(t)
    idx = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    if idx.size == 0:
        raise MeasError("phase_margin: |T| never falls through 1 in the data")
    i = idx[0]
    lm = np.log(mag)
    x = (0.0 - lm[i]) / (lm[i + 1] - lm[i])
    fu = float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))
    ph = _loop_phase(t)
    phu = ph[i] + x * (ph[i + 1] - ph[i])
    return float(180.0 + phu), fu


def _loop_phase(t):
    """Phase of t in degrees, unwrapped from the lowest frequency. The loop gain of a negative-feedback
    loop starts at 0 deg (T = A*beta > 0 at DC or in band): the unwrapped start is folded into
    (-180, 180]."""
    ph = np.degrees(np.unwrap(np.angle(t)))
    return ph - 360.0 * np.round(ph[0] / 360.0)


def least_margin(f, t):
    """The least of 180 + phase(t) over every frequency up to the one where |T| first falls through 1
    (phase unwrapped as in phase_margin), and where it falls: a loop whose phase reaches -180 deg
    while |T| > 1 is conditionally stable. Returns (margin_deg, f_at)."""
    pm, fu = phase_margin(f, t)
    f = np.asarray(f, dtype=float)
    ph = _loop_phase(np.asarray(t))
    inside = f <= fu
    k = int(np.argmin(ph[inside]))
    if 180.0 + ph[inside][k] < pm:
        return float(180.0 + ph[inside][k]), float(f[inside][k])
    return pm, fu


def middlebrook_ports(y, series, shunt, w):
    """Loop gain by Middlebrook's double injection, from the admittance matrix y[f, n, n] of the
    ports of an sp analysis: each break is a series port (driver side to load side, v = V(driver) -
    V(load)) and a shunt port (load side to ground). series, shunt: the two ports' indices of each
    break; w: the loop's weight on each break (+1, -1 or 0). Breaks outside the loop stay closed
    (series port shorted, shunt port open).
    Voltage injection w on the series ports: Tv = -w.V(driver) / w.V(load).
    Current injection w into the load sides: Ti = -w.I / (w.I + w.w), I the current through each
    series port from driver to load. T = (Tv Ti - 1) / (Tv + Ti + 2). Returns (t, tv, ti)."""
    y = np.asarray(y)
    series, shunt = list(series), list(shunt)
    w = np.asarray(w, dtype=complex)
    if y.ndim != 3 or y.shape[1] != y.shape[2] or not np.all(np.isfinite(y)):
        raise MeasError("middlebrook_ports: admittance matrix is not finite or not square")
    if not (len(series) == len(shunt) == w.size) or not np.any(w):
        raise MeasError("middlebrook_ports: one series port, one shunt port and one weight a break")
    ss, sh = y[:, series][:, :, series], y[:, series][:, :, shunt]
    hs, hh = y[:, shunt][:, :, series], y[:, shunt][:, :, shunt]

    def solve(vs, ih):
        # known: series port voltages vs, shunt port currents ih (into the load nodes)
        vh = np.linalg.solve(hh, (ih - hs @ vs)[..., None])[..., 0]
        i_s = ss @ vs + (sh @ vh[..., None])[..., 0]
        return vh, i_s

    zero = np.zeros_like(w)
    vh, _ = solve(w, zero)
    tv = -((w + vh) @ w) / (vh @ w)
    _, i_s = solve(zero, w)
    i_w = -i_s @ w          # current through the series ports, driver to load
    ti = -i_w / (i_w + w @ w)
    t = (tv * ti - 1.0) / (tv + ti + 2.0)
    if not np.all(np.isfinite(t)):
        raise MeasError("middlebrook_ports: the loop gain is not finite")
    return t, tv, ti


def read_ports(path, ports_path):
    """Read an ngspice wrdata file of an sp analysis's Y_i_j (wr_singlescale, wr_vecnames) and the
    ports map (number, break, kind a line) into (f, y[f, n, n], {break: (series, shunt)}) with
    0-based port indices."""
    brk = {}
    for r in _rows(ports_path):
        if len(r) != 3 or r[2] not in ("series", "shunt"):
            raise MeasError(f"{ports_path}: a line is not 'number break series|shunt'")
        brk.setdefault(r[1], {})[r[2]] = int(r[0]) - 1
    if not brk or any(set(v) != {"series", "shunt"} for v in brk.values()):
        raise MeasError(f"{ports_path}: each break needs one series and one shunt port")
    n = 2 * len(brk)
    rows = _rows(path)
    if len(rows) < 4:
        raise MeasError(f"{path}: {len(rows)} rows, need a header and three points")
    head, data = rows[0], _numbers(path, rows[1:], 1 + 2 * n * n, 3)
    col = {}
    for k, name in enumerate(head):
        col.setdefault(name, k)
    y = np.zeros((data.shape[0], n, n), dtype=complex)
    for i in range(n):
        for j in range(n):
            name = f"Y_{i + 1}_{j + 1}"
            if name not in col:
                raise MeasError(f"{path}: no column {name}")
            y[:, i, j] = data[:, col[name]] + 1j * data[:, col[name] + 1]
    f = data[:, 0]
    _increasing("read_ports", f)
    return f, y, {b: (v["series"], v["shunt"]) for b, v in brk.items()}


def _rows(path):
    try:
        with open(path) as fh:
            return [ln.split() for ln in fh if ln.strip()]
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e.strerror}") from None


def _numbers(path, rows, ncols, minrows):
    if len(rows) < minrows:
        raise MeasError(f"{path}: {len(rows)} rows, need at least {minrows}")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise MeasError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or (ncols is not None and data.shape[1] < ncols):
        raise MeasError(f"{path}: expected {ncols} columns")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: non-finite values")
    return data


def read_columns(path, ncols=None, minrows=2):
    """Read an ngspice wrdata file (whitespace columns, no header) into a 2-D array."""
    return _numbers(path, _rows(path), ncols, minrows)


def read_table(path, names, minrows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames (a header line: the
    scale's name, then the vectors') into (scale, {name: column}); the header must name exactly
    the vectors in names, in that order."""
    rows = _rows(path)
    if not rows:
        raise MeasError(f"{path}: empty")
    if rows[0][1:] != list(names):
        raise MeasError(f"{path}: columns {rows[0][1:]} are not {list(names)}")
    data = _numbers(path, rows[1:], len(names) + 1, minrows)
    if data.shape[1] != len(names) + 1:
        raise MeasError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(names)}


def read_complex(path, minrows=2):
    """Read an ngspice wrdata file of one complex vector (f, Re, Im) into (f, h), h complex."""
    a = read_columns(path, 3, minrows)
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def falling_edge(t, v, level):
    """Time at which v first falls through level after having been above it (linear between samples)."""
    t, v = _check("falling_edge", t, v)
    _increasing("falling_edge", t)
    above = v > level
    if not above.any():
        raise MeasError(f"falling_edge: the record never rises above {level:g}")
    i = int(np.argmax(above))
    down = np.nonzero(~above[i:])[0]
    if down.size == 0:
        raise MeasError(f"falling_edge: the record never falls through {level:g}")
    j = i + int(down[0])
    return float(t[j - 1] + (v[j - 1] - level) / (v[j - 1] - v[j]) * (t[j] - t[j - 1]))


def windows(t, vd, vc, f0, t_from, step, nharm=10):
    """One-period windows of a differential output vd and a common-mode deviation vc (both against
    time t), starting every step from t_from until the record ends.

    Returns (starts, thd_pct, cm_mean, cm_peak, mean): each window's THD (harmonics 2..nharm of vd
    against its fundamental), the mean of vc and its largest |vc|, and the mean of vd.
    """
    t, vd, vc = _check("windows", t, vd, vc, minlen=16)
    _increasing("windows", t)
    if f0 <= 0 or step <= 0:
        raise MeasError("windows: fundamental and step must be > 0")
    period = 1.0 / f0
    if t_from < t[0]:
        raise MeasError(f"windows: start {t_from:g} s is before the record's {t[0]:g} s")
    count = int(np.floor((t[-1] - period - t_from) / step + 1e-9)) + 1
    if count < 1:
        raise MeasError(f"windows: the record holds no whole period after {t_from:g} s")
    starts = t_from + step * np.arange(count)
    out = np.empty((4, count))
    npts = max(64 * nharm, 4096)
    phase = np.arange(npts) / npts
    for k, s in enumerate(starts):
        tu = s + phase * period
        vu = np.interp(tu, t, vd)
        amps = [2.0 * abs(np.dot(vu, np.exp(-2j * np.pi * h * phase))) / npts for h in range(1, nharm + 1)]
        if amps[0] <= 0:
            raise MeasError(f"windows: no fundamental in the window at {s:g} s")
        inside = (t >= s) & (t <= s + period)
        cm = np.concatenate((np.interp([s, s + period], t, vc), vc[inside]))
        out[0, k] = 100.0 * np.sqrt(np.sum(np.square(amps[1:]))) / amps[0]
        out[1, k] = np.mean(np.interp(tu, t, vc))
        out[2, k] = np.max(np.abs(cm))
        out[3, k] = np.mean(vu)
    return starts, out[0], out[1], out[2], out[3]


def recovery(starts, ok, t_from, t_end):
    """Time from t_from to the first window start after which every window is ok; where the last
    window is not ok, the record's length after t_from (t_end - t_from). Returns (time, index of
    the first recovered window or None)."""
    starts, = _check("recovery", starts, minlen=1)
    ok = np.asarray(ok, dtype=bool)
    if ok.shape != starts.shape:
        raise MeasError("recovery: windows and verdicts differ in length")
    if not ok[-1]:
        return float(t_end - t_from), None
    bad = np.nonzero(~ok)[0]
    i = int(bad[-1]) + 1 if bad.size else 0
    return float(starts[i] - t_from), i


def decay_time(t, m):
    """Time from t[0] until |m| first falls to |m[0]| / e (linear between points); m must keep the
    sign of m[0] until then."""
    t, m = _check("decay_time", t, m, minlen=2)
    _increasing("decay_time", t)
    if m[0] == 0:
        raise MeasError("decay_time: nothing to decay")
    level = abs(m[0]) / np.e
    below = np.nonzero((np.abs(m) <= level) | (np.sign(m) != np.sign(m[0])))[0]
    if below.size == 0:
        raise MeasError(f"decay_time: the record never falls to 1/e of {m[0]:g}")
    j = int(below[0])
    if np.sign(m[j]) != np.sign(m[0]):
        raise MeasError("decay_time: the record crosses zero before it falls to 1/e")
    a, b = abs(m[j - 1]), abs(m[j])
    return float(t[j - 1] - t[0] + (a - level) / (a - b) * (t[j] - t[j - 1]))
