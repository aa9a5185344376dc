"""Known-answer tests of the model's fit (model/fit.py, tools/model_bench.py): synthetic block
responses with known poles, steering law and noise, written at test time in the block runs' file
formats, must give those parameters back; the model bench's figure must use the chain as its
reference in both orders; missing and garbled inputs must fail."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from meas import MeasError, corners  # noqa: E402
from model.fit import noise_err_pct, noise_moments, poles, settle_pole, steer, tune_law  # noqa: E402
import model_bench  # noqa: E402

F_AC = np.geomspace(1e-6, 1e6, 12 * 25 + 1)     # the block decks' ac grid, 25 points a decade
F_NOISE = np.geomspace(1.0, 1e4, 4 * 25 + 1)


def stage(f, a, fl, fh):
    s = 1j * f
    return a * (s / fl) / (1 + s / fl) / (1 + s / fh)


def test_poles_of_a_first_order_stage():
    a, fl, fh = 79.0, 3e-3, 7.4e4
    g, lo, hi = corners(F_AC, stage(F_AC, a, fl, fh))
    got = poles(g, lo, hi)
    assert got == pytest.approx((a, fl, fh), rel=1e-4)


def test_poles_refuses_corners_that_do_not_bracket():
    with pytest.raises(MeasError):
        poles(20.0, 2e3, 5e4)
    with pytest.raises(MeasError):
        poles(20.0, None, 5e4)
    with pytest.raises(MeasError):
        poles(float("nan"), 1.0, 5e4)


def test_settle_pole_known_answer():
    a, fl, fh = 7.8, 1.7e3, 5.2e4
    for f in (1.0, 10.0, 100.0):
        assert settle_pole(f, stage(f, a, fl, fh), a, fh) == pytest.approx(fl, rel=1e-9)
    with pytest.raises(MeasError):
        settle_pole(1e4, stage(1e4, a, fl, fh), a, fh)         # above the pole
    with pytest.raises(MeasError):
        settle_pole(10.0, float("nan"), a, fh)


def test_card_has_the_cell_ports(tmp_path):
    path = str(tmp_path / "card.spice")
    model_bench.card(dict(KNOWN), path)
    lines = open(path).read().splitlines()
    ports = "VDD VSS INP INN OUTP OUTN IREF G1 G0 VTUNE SETTLE"
    assert f".subckt pilnoa {ports}" in lines
    assert any(ln.startswith(f"npilnoa {ports} ") for ln in lines)


def test_tune_law_known_answer():
    dv = np.linspace(0.3, -0.2, 11)
    fl_max, ratio, off, slope = 26.0, 98.0, 0.004, 0.032
    x = steer(dv, off, slope)
    fl = fl_max * (x + (1 - x) / ratio)
    got = tune_law(dv, fl)
    assert got["fl_max"] == pytest.approx(fl_max, rel=2e-3)
    assert got["ratio"] == pytest.approx(ratio, rel=1e-2)
    assert got["vt_off"] == pytest.approx(off, abs=5e-4)
    assert got["vt_slope"] == pytest.approx(slope, rel=1e-2)
    assert got["rms_err_pct"] < 0.5


def test_tune_law_point_order_does_not_matter():
    dv = np.linspace(-0.2, 0.3, 11)
    x = steer(dv, -0.01, 0.04)
    fl = 20.0 * (x + (1 - x) / 60.0)
    a, b = tune_law(dv, fl), tune_law(dv[::-1], fl[::-1])
    for k in ("fl_max", "ratio", "vt_off", "vt_slope"):
        assert a[k] == pytest.approx(b[k], rel=1e-9, abs=1e-12)


def test_tune_law_refuses_bad_points():
    with pytest.raises(MeasError):
        tune_law([0.1, 0.0, -0.1], [1.0, 5.0, 10.0])          # too few
    with pytest.raises(MeasError):
        tune_law(np.linspace(0.3, -0.2, 11), np.r_[np.ones(10), np.nan])
    with pytest.raises(MeasError):
        tune_law(np.linspace(0.3, -0.2, 11), -np.ones(11))


def test_noise_moments_white_and_flicker():
    sw, kf = 6.2e-16, 7.8e-13
    got = noise_moments(F_NOISE, sw + kf / F_NOISE)
    assert got == pytest.approx((sw, kf), rel=1e-6)


def test_noise_moments_refuses_a_rising_spectrum():
    with pytest.raises(MeasError):
        noise_moments(F_NOISE, 1e-20 * F_NOISE ** 2)


def test_noise_err_takes_the_chain_as_reference_in_both_orders():
    assert noise_err_pct(4.0, 5.0) == pytest.approx(20.0)
    assert noise_err_pct(5.0, 4.0) == pytest.approx(25.0)
    with pytest.raises(MeasError):
        noise_err_pct(4.0, 0.0)


def write_complex(path, f, *hs):
    cols = []
    for h in hs:
        cols += [f, h.real, h.imag]
    np.savetxt(path, np.stack(cols, axis=1))


def synthetic_blocks(d, p):
    """The block runs' files for a chain with the parameters p (the model's own equations)."""
    # stage 1 from the pins, its pins behind the electrode's 1 nF (the 10 kOhm left out) with cin
    div = model_bench.CE / (model_bench.CE + p["cin"])
    hpin = div * np.ones_like(F_AC) + 0j
    hel = (1 - div) * np.ones_like(F_AC) + 0j
    write_complex(os.path.join(d, "s1_ac.txt"), F_AC, stage(F_AC, p["a1"], p["fl1"], p["fh1"]) * hpin, hpin, hel)
    low, high = model_bench.vtune_offsets()
    x0 = steer(low, p["vt_off"], p["vt_slope"])
    xh = steer(high, p["vt_off"], p["vt_slope"])
    fl_max = p["fl2_0"] / (x0 + (1 - x0) / p["fl2_ratio"])
    for c in range(4):
        kh, kl = (1.0, 1.0) if c == 0 else (p[f"kh2_{c}"], p[f"k2_{c}"])
        fl2 = fl_max * (kh * x0 + kl * (1 - x0) / p["fl2_ratio"])
        write_complex(os.path.join(d, f"s2_ac_c{c}.txt"), F_AC, stage(F_AC, p[f"a2_{c}"], fl2, p[f"fh2_{c}"]))
        if c:
            fl2 = fl_max * (kh * xh + kl * (1 - xh) / p["fl2_ratio"])
            write_complex(os.path.join(d, f"s2_hi_c{c}.txt"), F_AC, stage(F_AC, p[f"a2_{c}"], fl2, p[f"fh2_{c}"]))
    f10 = F_AC[F_AC <= 1e4 * (1 + 1e-9)]
    for k in range(1, model_bench.N_VT + 1):
        x = steer(low + k / model_bench.N_VT * (high - low), p["vt_off"], p["vt_slope"])
        fl2 = fl_max * (x + (1 - x) / p["fl2_ratio"])
        write_complex(os.path.join(d, f"s2_vt{k}.txt"), f10, stage(f10, p["a2_0"], fl2, p["fh2_0"]))
    # the settle runs: stage 1 from the pins and stage 2 at code 0 with their settle poles
    write_complex(os.path.join(d, "s1_set.txt"), F_AC, stage(F_AC, p["a1"], p["fl1_set"], p["fh1"]) * hpin, hpin)
    write_complex(os.path.join(d, "s2_set.txt"), F_AC, stage(F_AC, p["a2_0"], p["fl2_set"], p["fh2_0"]))
    # noise: stage 1's output noise and stage 2's input noise, split 9 to 1, at the pins sw + kf / f
    a1 = np.abs(stage(F_NOISE, p["a1"], p["fl1"], p["fh1"]))
    s = p["sw"] + p["kf"] / F_NOISE
    np.savetxt(os.path.join(d, "s1_noise.txt"), np.stack([F_NOISE, np.sqrt(0.9 * s) * a1], axis=1))
    np.savetxt(os.path.join(d, "s2_noise.txt"), np.stack([F_NOISE, np.sqrt(0.1 * s) * a1], axis=1))
    return fl_max


KNOWN = {"cin": 24.7e-12, "a1": 79.0, "fl1": 3e-3, "fh1": 7.4e4,
         "a2_0": 7.8, "a2_1": 3.95, "a2_2": 1.99, "a2_3": 0.997,
         "fh2_0": 5.2e4, "fh2_1": 1.0e5, "fh2_2": 1.9e5, "fh2_3": 4.0e5,
         "k2_1": 0.505, "k2_2": 0.253, "k2_3": 0.127, "kh2_1": 1.02, "kh2_2": 0.97, "kh2_3": 0.88,
         "fl2_0": 0.28, "fl2_ratio": 95.0, "vt_off": 0.002, "vt_slope": 0.032,
         "fl1_set": 2.3e4, "fl2_set": 1.7e3,
         "sw": 6.2e-16, "kf": 7.8e-13}


def test_fit_gives_back_a_synthetic_chain(tmp_path):
    fl_max = synthetic_blocks(str(tmp_path), KNOWN)
    p, rep = model_bench.fit(str(tmp_path))
    for k in ("cin", "a1", "fl1", "fh1", "a2_0", "a2_1", "a2_2", "a2_3", "fh2_0", "fh2_1", "fh2_2", "fh2_3",
              "k2_1", "k2_2", "k2_3", "kh2_1", "kh2_2", "kh2_3", "sw", "kf", "fl1_set", "fl2_set"):
        assert p[k] == pytest.approx(KNOWN[k], rel=2e-3), k
    assert p["fl2_max"] == pytest.approx(fl_max, rel=5e-3)
    assert p["fl2_ratio"] == pytest.approx(KNOWN["fl2_ratio"], rel=2e-2)
    assert p["vt_slope"] == pytest.approx(KNOWN["vt_slope"], rel=2e-2)
    assert rep["fit_stage2_noise_share_pct"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("name", ["s2_vt7.txt", "s2_set.txt"])
def test_fit_fails_on_a_missing_block_file(tmp_path, name):
    synthetic_blocks(str(tmp_path), KNOWN)
    os.remove(tmp_path / name)
    with pytest.raises(MeasError):
        model_bench.fit(str(tmp_path))


def test_fit_fails_on_a_garbled_block_file(tmp_path):
    synthetic_blocks(str(tmp_path), KNOWN)
    lines = (tmp_path / "s1_noise.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "s1_noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        model_bench.fit(str(tmp_path))


def test_fit_fails_on_noise_runs_on_different_grids(tmp_path):
    synthetic_blocks(str(tmp_path), KNOWN)
    a = np.loadtxt(tmp_path / "s2_noise.txt")
    np.savetxt(tmp_path / "s2_noise.txt", a[1:])
    with pytest.raises(MeasError):
        model_bench.fit(str(tmp_path))


def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "tools/model_bench.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_" in done.stderr
