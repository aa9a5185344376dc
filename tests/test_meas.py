"""Known-answer tests of meas/ on the generated inputs in tests/cases/ (exact answers in
tests/cases/answers.txt, from tests/cases/make_cases.py), and its refusals of bad input."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import (MeasError, corners, decay_time, falling_edge, integrated_noise, least_margin,  # noqa: E402
                  middlebrook_ports, nef, phase_margin, read_columns, read_complex, read_table, recovery, rejection_db, thd, windows)

CASES = os.path.join(ROOT, "tests", "cases")


def case(name, ncols=None):
    return read_columns(os.path.join(CASES, name), ncols)


def test_thd_sine_with_set_harmonics():
    d = case("sine_harmonics.txt", 2)
    got = thd(d[:, 0], d[:, 1], 1e3, t_start=1e-3)
    exact = 100 * np.sqrt(0.010**2 + 0.005**2 + 0.002**2)   # the 11th harmonic is outside 2..10
    assert got == pytest.approx(exact, rel=2e-3)


def test_thd_pure_sine_is_zero():
    t = np.linspace(0, 4e-3, 8001)
    assert thd(t, np.sin(2 * np.pi * 1e3 * t), 1e3, 0.0) < 1e-4


def test_noise_white_and_flicker():
    d = case("psd_white_flicker.txt", 2)
    exact = np.sqrt(4e-16 * (1e4 - 1.0) + 1e-13 * np.log(1e4))
    # each 1/25-decade segment is integrated as one power law: exact for either part alone,
    # within 1e-4 for their sum at 25 points a decade
    assert integrated_noise(d[:, 0], d[:, 1], 1.0, 1e4) == pytest.approx(exact, rel=1e-4)


def test_noise_pure_flicker_is_exact():
    f = np.logspace(-1, 5, 61)
    assert integrated_noise(f, 1e-13 / f, 1.0, 1e4) == pytest.approx(np.sqrt(1e-13 * np.log(1e4)), rel=1e-9)


def test_noise_white():
    d = case("psd_white.txt", 2)
    assert integrated_noise(d[:, 0], d[:, 1], 1.0, 1e4) == pytest.approx(np.sqrt(4e-16 * 9999), rel=1e-9)


def test_corners_first_order_high_and_low_pass():
    d = case("hp_lp_first_order.txt", 3)
    g, fl, fh = corners(d[:, 0], d[:, 1] + 1j * d[:, 2])
    assert g == pytest.approx(39.989138815, abs=1e-3)
    assert fl == pytest.approx(1.995010732, rel=1e-4)
    assert fh == pytest.approx(20050.017457, rel=1e-4)


def test_corner_not_reached_is_none():
    f = np.logspace(1, 4, 31)
    g, fl, fh = corners(f, np.full(f.size, 3.0 + 0j))
    assert fl is None and fh is None and g == pytest.approx(20 * np.log10(3))


def test_rejection():
    assert rejection_db(1000.0, 0.001) == pytest.approx(120.0)
    assert rejection_db(600 + 0j, 0.3j) == pytest.approx(20 * np.log10(2000))


def test_phase_margin_two_pole_loop():
    d = case("loop_two_pole.txt", 3)
    pm, fu = phase_margin(d[:, 0], d[:, 1] + 1j * d[:, 2])
    assert pm == pytest.approx(84.374869065, abs=0.05)
    assert fu == pytest.approx(9950.849942, rel=2e-3)


def test_least_margin_lag_loop():
    # two poles at 10 Hz and a zero at 1 kHz: the phase dips to -2 atan(f/10) + atan(f/1e3) at
    # f = sqrt(1.99e7 / 980) = 142.5 Hz, a margin of 16.13 deg, while |T| is some 500
    f = np.logspace(0, 7, 1401)
    s = 2j * np.pi * f
    t = 1e4 / (1 + s / (2 * np.pi * 10)) ** 2 * (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 1e6))
    fd = np.sqrt(1.99e7 / 980)
    exact = 180 - 2 * np.degrees(np.arctan(fd / 10)) + np.degrees(np.arctan(fd / 1e3)) - np.degrees(np.arctan(fd / 1e6))
    lm, at = least_margin(f, t)
    assert lm == pytest.approx(exact, abs=0.02)
    assert at == pytest.approx(fd, rel=0.02)
    assert phase_margin(f, t)[0] > lm + 30


def test_least_margin_is_the_phase_margin_without_a_dip():
    d = case("loop_two_pole.txt", 3)
    t = d[:, 1] + 1j * d[:, 2]
    assert least_margin(d[:, 0], t) == phase_margin(d[:, 0], t)
    with pytest.raises(MeasError):
        least_margin(d[:, 0], t * 1e-4)


def test_middlebrook_ports_known_loop():
    # a driver of gain A behind Go into a load GL: T = A Go / (Go + GL) = 20 for any frequency.
    # port 0 in series from driver a to load b, port 1 from b to ground: i0 = ia, i1 = i0 + ib
    go, gl, a = 1e-3, 4e-3, 100.0
    y = np.zeros((3, 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1] = go, go + a * go
    y[:, 1, 0], y[:, 1, 1] = go, go + a * go + gl
    t, tv, ti = middlebrook_ports(y, [0], [1], [1])
    assert np.allclose(t, 20.0)
    # two breaks, a loop on the first alone: the second stays closed and loads nothing
    y2 = np.zeros((3, 4, 4), dtype=complex)
    y2[:, :2, :2] = y
    y2[:, 2:, 2:] = y
    assert np.allclose(middlebrook_ports(y2, [0, 2], [1, 3], [1, 0])[0], 20.0)
    with pytest.raises(MeasError):
        middlebrook_ports(y, [0], [1], [0])


@pytest.mark.parametrize("name", ["bad_empty.txt", "bad_short.txt", "bad_nan.txt"])
def test_bad_files_are_refused(name):
    with pytest.raises(MeasError):
        d = read_columns(os.path.join(CASES, name), 2)
        integrated_noise(d[:, 0], d[:, 1], 1.0, 100.0)


@pytest.mark.parametrize("f,psd", [([], []), ([1.0], [1e-16]), ([1.0, 2.0, 3.0], [1e-16, np.inf, 1e-16]),
                                   ([1.0, 10.0, 100.0], [1e-16, np.nan, 1e-16])])
def test_bad_psd_is_refused(f, psd):
    with pytest.raises(MeasError):
        integrated_noise(f, psd, 1.0, 100.0)


def test_band_outside_data_is_refused():
    with pytest.raises(MeasError):
        integrated_noise([10.0, 100.0, 1000.0], [1e-16] * 3, 1.0, 1000.0)


@pytest.mark.parametrize("t,v", [([], []), (np.linspace(0, 1e-3, 8), np.zeros(8)),
                                 (np.linspace(0, 4e-3, 100), np.r_[np.zeros(99), np.nan])])
def test_bad_waveform_is_refused(t, v):
    with pytest.raises(MeasError):
        thd(t, v, 1e3, 0.0)


def test_short_record_is_refused():
    t = np.linspace(0, 0.5e-3, 1000)
    with pytest.raises(MeasError):
        thd(t, np.sin(2 * np.pi * 1e3 * t), 1e3, 0.0)


def test_command_line_refuses_bad_input_with_nonzero_exit():
    for name in ("bad_empty.txt", "bad_short.txt", "bad_nan.txt"):
        r = subprocess.run([sys.executable, "-m", "meas", "noise", os.path.join(CASES, name), "1", "100"],
                           cwd=ROOT, capture_output=True, text=True)
        assert r.returncode != 0
        assert "error" in r.stderr.lower()
        assert "=" not in r.stdout


def test_command_line_noise_known_answer():
    r = subprocess.run([sys.executable, "-m", "meas", "noise", os.path.join(CASES, "psd_white.txt"), "1", "1e4"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    name, value = r.stdout.strip().split("=")
    assert float(value) == pytest.approx(np.sqrt(4e-16 * 9999) * 1e6, rel=1e-6)


def test_read_complex(tmp_path):
    p = tmp_path / "h.txt"
    p.write_text(" 1.0 2.0 -1.0\n 10.0 0.5 0.25\n")
    f, h = read_complex(str(p))
    assert np.allclose(f, [1.0, 10.0])
    assert np.allclose(h, [2.0 - 1.0j, 0.5 + 0.25j])
    p.write_text(" 1.0 2.0 -1.0\n")
    with pytest.raises(MeasError):
        read_complex(str(p))


def test_read_table(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("time a b\n 0.0 1.0 2.0\n 1e-3 3.0 -4.0\n")
    t, col = read_table(str(p), ["a", "b"])
    assert np.allclose(t, [0.0, 1e-3])
    assert np.allclose(col["a"], [1.0, 3.0]) and np.allclose(col["b"], [2.0, -4.0])
    for text in ("", "time a b\n 0.0 1.0 2.0\n", "time b a\n 0 1 2\n 1 3 4\n",
                 "time a b\n 0 1 2\n 1 3 nan\n", "time a b\n 0 1 2 5\n 1 3 4 5\n", "time a b\n 0 1\n 1 3\n"):
        p.write_text(text)
        with pytest.raises(MeasError):
            read_table(str(p), ["a", "b"])


SETTLE_NAMES = ["vop", "von", "vset", "vmark", "vsup"]


def settle_case():
    return read_table(os.path.join(CASES, "settle_record.txt"), SETTLE_NAMES)


def post_settle(folder):
    return subprocess.run([sys.executable, "benches/post_settle.py"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figures_of(stdout):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in stdout.splitlines() if "=" in ln)}


def test_falling_edge_takes_the_fall_not_the_rise():
    t, col = settle_case()
    assert falling_edge(t, col["vset"], 0.6) == pytest.approx(2.25e-3 + 5e-9, abs=1e-10)
    with pytest.raises(MeasError):
        falling_edge(t, np.zeros_like(t), 0.6)
    with pytest.raises(MeasError):
        falling_edge(t, np.where(t > 1e-3, 1.2, 0.0), 0.6)


def test_settle_post_known_answer(tmp_path):
    (tmp_path / "settle_out.txt").write_text(open(os.path.join(CASES, "settle_record.txt")).read())
    done = post_settle(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures_of(done.stdout)
    assert got["settle_recovery_ms"] == pytest.approx(0.600, abs=0.011)
    assert got["held_offset_mv"] == pytest.approx(-300.0, abs=0.5)
    assert got["cm_last_mv"] == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "header", "short", "nan"])
def test_settle_post_refuses_bad_records(tmp_path, damage):
    lines = open(os.path.join(CASES, "settle_record.txt")).read().splitlines()
    if damage == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "header":
        lines[0] = "time vop von vmark vset vsup"
    elif damage == "short":
        lines = [ln for ln in lines[:1] + lines[1:] if ln.startswith("time") or float(ln.split()[0]) < 11e-3]
    elif damage == "nan":
        words = lines[900].split()
        lines[900] = " ".join(words[:1] + ["nan"] + words[2:])
    if damage != "missing":
        (tmp_path / "settle_out.txt").write_text("\n".join(lines) + "\n")
    done = post_settle(tmp_path)
    assert done.returncode != 0
    assert "error" in done.stderr.lower()
    assert "settle_recovery_ms" not in done.stdout


def test_windows_common_mode_of_either_sign():
    t = np.linspace(0.0, 6e-3, 60001)
    vd = 0.3 * np.sin(2 * np.pi * 1e3 * t)
    for sign in (-1, 1):
        vc = sign * 0.05 * (t < 0.735e-3)
        starts, pct, cm_mean, cm_peak, mean = windows(t, vd, vc, 1e3, 0.0, 10e-6)
        rec, first = recovery(starts, np.abs(cm_mean) <= 0.03, 0.0, 6e-3)
        # a window's mean is 50 mV times its share before 0.735 ms: at most 30 mV from 0.135 ms,
        # so from the window at 0.14 ms on the 10 us grid
        assert rec == pytest.approx(0.14e-3, abs=1e-9)
        assert cm_peak[0] == pytest.approx(0.05) and cm_peak[first] == pytest.approx(0.05)
        assert np.all(pct < 1e-3) and np.all(np.abs(mean) < 1e-6)


def test_a_record_that_never_recovers_gives_its_length():
    t = np.linspace(0.0, 5e-3, 20001)
    vd = np.sin(2 * np.pi * 1e3 * t) + 0.1 * np.sin(2 * np.pi * 3e3 * t)
    starts, pct, *_ = windows(t, vd, np.zeros_like(t), 1e3, 0.5e-3, 10e-6)
    assert pct == pytest.approx(10.0, rel=1e-3)
    assert recovery(starts, pct <= 0.5, 0.5e-3, 5e-3) == (pytest.approx(4.5e-3), None)


def test_recovery_needs_every_later_window():
    starts = np.arange(6) * 1e-4
    assert recovery(starts, [False, True, False, True, True, True], 0.0, 1e-3) == (pytest.approx(3e-4), 3)
    assert recovery(starts, [True] * 6, 0.0, 1e-3) == (0.0, 0)
    with pytest.raises(MeasError):
        recovery(starts, [True] * 5, 0.0, 1e-3)


def test_decay_time_known_answer():
    t = np.linspace(2e-3, 12e-3, 10001)
    assert decay_time(t, -0.3 * np.exp(-(t - 2e-3) / 5.7e-3)) == pytest.approx(5.7e-3, rel=1e-6)
    assert decay_time(t, 0.3 * np.exp(-(t - 2e-3) / 1.2e-3)) == pytest.approx(1.2e-3, rel=1e-6)
    with pytest.raises(MeasError):
        decay_time(np.arange(4) * 1e-3, [-0.3, -0.2, 0.25, 0.1])      # jumps over zero first
    with pytest.raises(MeasError):
        decay_time(t, -0.3 * np.exp(-(t - 2e-3) / 50e-3))          # too slow for the record


def test_nef_known_answer():
    # 1 uA at 300 K, 1 Hz to 10 kHz: a lone bipolar transistor's noise, 2.5937 uVrms, is NEF 1
    assert nef(2.5936870e-6, 1e-6, 26.85) == pytest.approx(1.0, rel=1e-6)
    assert nef(2.5936870e-6, 4e-6, 26.85) == pytest.approx(2.0, rel=1e-6)
    assert nef(2 * 2.5936870e-6, 1e-6, 26.85) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("vn, itot", [(0.0, 1e-6), (1e-6, 0.0), (1e-6, -1e-6), (float("nan"), 1e-6)])
def test_nef_refuses_input_without_a_figure(vn, itot):
    with pytest.raises(MeasError):
        nef(vn, itot, 27.0)
