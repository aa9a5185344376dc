"""Command line of the measurement functions, for quick use on a wrdata file:

    python3 -m meas noise FILE F1 F2          FILE: f, PSD (V^2/Hz)   -> vn_uvrms = ...
    python3 -m meas thd FILE F0 T_START       FILE: t, v              -> thd_pct = ...
    python3 -m meas corners FILE [F_REF]      FILE: f, Re, Im         -> gain_db, fl_hz, fh_hz
    python3 -m meas pm FILE                   FILE: f, Re, Im of T    -> pm_deg, fu_hz

Bad input prints 'error: ...' on stderr and exits 1, never a figure.
"""
import sys

from .core import MeasError, corners, integrated_noise, phase_margin, read_columns, read_complex, thd


def main(argv):
    if len(argv) < 2:
        raise MeasError("usage: python3 -m meas noise|thd|corners|pm FILE ...")
    cmd, path, rest = argv[0], argv[1], [float(x) for x in argv[2:]]
    if cmd == "noise":
        d = read_columns(path, 2)
        print(f"vn_uvrms = {1e6 * integrated_noise(d[:, 0], d[:, 1], rest[0], rest[1]):.6g}")
    elif cmd == "thd":
        d = read_columns(path, 2)
        print(f"thd_pct = {thd(d[:, 0], d[:, 1], rest[0], rest[1]):.6g}")
    elif cmd == "corners":
        f, h = read_complex(path)
        g, fl, fh = corners(f, h, *(rest[:1] or [1e3]))
        if fl is None or fh is None:
            raise MeasError("a -3 dB corner lies outside the data")
        print(f"gain_db = {g:.6g}\nfl_hz = {fl:.6g}\nfh_hz = {fh:.6g}")
    elif cmd == "pm":
        pm, fu = phase_margin(*read_complex(path))
        print(f"pm_deg = {pm:.6g}\nfu_hz = {fu:.6g}")
    else:
        raise MeasError(f"unknown command {cmd}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasError, ValueError, IndexError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
