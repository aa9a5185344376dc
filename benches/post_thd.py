"""Post script of the thd bench: thd_pct of V(OUTP,OUTN), harmonics 2 to 10 against the 1 kHz
fundamental, over the eight whole periods from 2 ms to 10 ms (thd_out.txt: t, v)."""
import os
import sys

sys.path.insert(0, os.getcwd())
from meas import MeasError, read_columns, thd  # noqa: E402

try:
    a = read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "thd_out.txt"), 2)
    if a[-1, 0] < 10e-3 * (1 - 1e-6):
        raise MeasError(f"the transient stops at {a[-1, 0]:g} s, before 10 ms")
    print(f"thd_pct = {thd(a[:, 0], a[:, 1], 1e3, 2e-3, nharm=10):.5f}")
except MeasError as e:
    print(f"error: {e}", file=sys.stderr)
    sys.exit(1)
