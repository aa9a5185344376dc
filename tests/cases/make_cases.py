"""Generator of the known-answer inputs in tests/cases/ (run from the repository root:
python3 tests/cases/make_cases.py). The files it writes are generated; their exact answers are
stated in tests/cases/answers.txt, which this script writes too."""
import os
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def save(name, cols):
    np.savetxt(os.path.join(HERE, name), np.column_stack(cols), fmt="%.10e")


answers = []

# 1. A 1 kHz sine of 1 V with set harmonics: 2nd 10 mV, 3rd 5 mV, 5th 2 mV, 11th 50 mV (outside
#    harmonics 2 to 10, so it must not count), on an uneven time grid like a simulator's; 4 ms.
rng = np.random.default_rng(7)
steps = rng.uniform(0.5e-6, 1.5e-6, 6000)
t = np.concatenate(([0.0], np.cumsum(steps)))
t = t[t <= 4e-3]
t = np.append(t, 4e-3)
harm = {1: 1.0, 2: 0.010, 3: 0.005, 5: 0.002, 11: 0.050}
v = sum(a * np.sin(2 * np.pi * 1e3 * h * t + 0.3 * h) for h, a in harm.items()) + 0.25
save("sine_harmonics.txt", [t, v])
thd_exact = 100 * np.sqrt(0.010**2 + 0.005**2 + 0.002**2) / 1.0
answers.append(f"sine_harmonics.txt thd_pct(2..10, from 1 ms) = {thd_exact:.9f}")

# 2. A white plus 1/f PSD: S(f) = 4e-16 + 1e-13/f V^2/Hz, 25 points a decade, 0.1 Hz to 100 kHz.
f = np.logspace(-1, 5, 6 * 25 + 1)
s = 4e-16 + 1e-13 / f
save("psd_white_flicker.txt", [f, s])
exact = np.sqrt(4e-16 * (1e4 - 1.0) + 1e-13 * np.log(1e4 / 1.0))
answers.append(f"psd_white_flicker.txt rms(1 Hz..10 kHz) = {exact:.12e} V")
save("psd_white.txt", [f, np.full_like(f, 4e-16)])
answers.append(f"psd_white.txt rms(1 Hz..10 kHz) = {np.sqrt(4e-16 * 9999.0):.12e} V")

# 3. First-order high pass (corner 2 Hz) times first-order low pass (corner 20 kHz), gain 100,
#    40 points a decade, 10 mHz to 10 MHz: columns f, Re, Im.
f = np.logspace(-2, 7, 9 * 40 + 1)
s = 1j * f
h = 100 * (s / 2.0) / (1 + s / 2.0) / (1 + s / 2e4)
save("hp_lp_first_order.txt", [f, h.real, h.imag])
# exact -3 dB points against |H(1 kHz)|, solved on the analytic |H|
mag = lambda x: np.abs(100 * (1j * x / 2.0) / (1 + 1j * x / 2.0) / (1 + 1j * x / 2e4))
g = mag(1e3)
def solve(lo, hi):
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        if (mag(mid) - g / np.sqrt(2)) * (mag(lo) - g / np.sqrt(2)) > 0:
            lo = mid
        else:
            hi = mid
    return np.sqrt(lo * hi)
answers.append(f"hp_lp_first_order.txt gain_db(1 kHz) = {20*np.log10(g):.9f}")
answers.append(f"hp_lp_first_order.txt f_low = {solve(0.1, 100.0):.9f} Hz")
answers.append(f"hp_lp_first_order.txt f_high = {solve(2e3, 2e5):.6f} Hz")

# 4. A loop gain T = 1000 / ((1 + s/10) (1 + s/1e5)): unity near 1e4 Hz*..., exact PM solved below.
f = np.logspace(0, 8, 8 * 40 + 1)
tt = 1000 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e5))
save("loop_two_pole.txt", [f, tt.real, tt.imag])
lo, hi = 10.0, 1e7
T = lambda x: 1000 / ((1 + 1j * x / 10) * (1 + 1j * x / 1e5))
for _ in range(200):
    mid = np.sqrt(lo * hi)
    lo, hi = (mid, hi) if abs(T(mid)) > 1 else (lo, mid)
fu = np.sqrt(lo * hi)
answers.append(f"loop_two_pole.txt pm_deg = {180 + np.degrees(np.angle(T(fu))):.9f} at {fu:.6f} Hz")

# 5. Bad inputs: empty, one line, a NaN.
open(os.path.join(HERE, "bad_empty.txt"), "w").close()
save("bad_short.txt", [np.array([1.0]), np.array([1e-16])])
save("bad_nan.txt", [np.array([1.0, 10.0, 100.0]), np.array([1e-16, np.nan, 1e-16])])

# 6. A settle record as benches/settle.sp writes it (header: time vop von vset vmark vsup), VDD 1.2 V.
#    SETTLE high from 0.5 ms, falling from 2.25 ms over 10 ns (mid-edge 2.250005 ms); the mark alike.
#    After the fall: vd = 0.3 (cos(w (t - 2.25 ms)) - 1) V, a tone released at its positive peak, so
#    a held offset of -300 mV, with a third harmonic of 30 mV (10 %) that stops 0.6 ms after the fall;
#    common mode 10 mV under VDD/2. Before the fall: a 1 V square wave and a 40 mV common-mode shift.
#    The recovery is the first window start (10 us grid from the fall) after which every window's THD
#    is at most 0.5 %, found here by dense quadrature of the analytic waveform, not by meas.
VDD, F0, T_REL, T_GATE = 1.2, 1e3, 2.25e-3, 0.6e-3
T_FALL = T_REL + 5e-9
W0 = 2 * np.pi * F0


def settle_vd(t):
    after = 0.3 * (np.cos(W0 * (t - T_REL)) - 1) + 0.03 * np.sin(3 * W0 * (t - T_REL)) * (t < T_REL + T_GATE)
    return np.where(t >= T_REL, after, np.sign(np.sin(W0 * t)))


def window_thd(s):
    tq = s + np.linspace(0.0, 1.0 / F0, 200001)
    vq = settle_vd(tq)
    amps = [abs(np.trapezoid(vq * np.exp(-1j * h * W0 * (tq - s)), tq)) * 2 * F0 for h in range(1, 11)]
    return 100 * np.sqrt(np.sum(np.square(amps[1:]))) / amps[0]


edges = [0.5e-3, 0.5e-3 + 10e-9, T_REL, T_REL + 10e-9, T_REL + T_GATE]
steps = rng.uniform(0.5e-6, 3e-6, 8000)
t = np.unique(np.concatenate(([0.0], np.cumsum(steps), edges, [12.3e-3])))
t = t[t <= 12.3e-3]
vd = settle_vd(t)
vc = np.where(t >= T_REL, -0.010, 0.030)
ramp = np.interp(t, [0.0, 0.5e-3, 0.5e-3 + 10e-9, T_REL, T_REL + 10e-9, 1.0], [0, 0, 1, 1, 0, 0])
with open(os.path.join(HERE, "settle_record.txt"), "w") as fh:
    fh.write("time vop von vset vmark vsup\n")
    for row in zip(t, VDD / 2 + vc + vd / 2, VDD / 2 + vc - vd / 2, VDD * ramp, ramp, np.full_like(t, VDD)):
        fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")
starts = T_FALL + 10e-6 * np.arange(0, 101)
bad = [k for k, s in enumerate(starts) if window_thd(s) > 0.5]
answers.append(f"settle_record.txt settle_recovery_ms = {(starts[bad[-1] + 1] - T_FALL) * 1e3:.3f}")
answers.append("settle_record.txt held_offset_mv = -300.000")

with open(os.path.join(HERE, "answers.txt"), "w") as fh:
    fh.write("# generated by tests/cases/make_cases.py; exact answers of the known-answer inputs\n")
    fh.write("\n".join(answers) + "\n")
