#!/usr/bin/env python3
# Phase noise helpers against known answers
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import zqnoise  # noqa: E402

from known import check, close, finish  # noqa: E402


# Crossings and period of a 5 GHz sine sampled at 1 ps
period = 200e-12
time = [i * 1e-12 for i in range(2000)]
wave = [math.sin(2 * math.pi * (t - 30e-12) / period) for t in time]
crossings = zqnoise.rising_crossings(time, wave)
check("first rising crossing", abs(crossings[0] - 30e-12) < 1e-15, f"{crossings[0]:.4e}")
measured, last = zqnoise.period_before(crossings, 1.5e-9, 5)
check("period", abs(measured - period) < 1e-16, f"{measured:.6e}")
check("falling edges are not crossings", len(crossings) == 10, f"{len(crossings)}")

# A known sensitivity, g = G sin(2 pi x) + G/4, read back from shifted crossings
gain = 3e12
charge = 20e-15


def truth(x):
    return gain * math.sin(2 * math.pi * x) + gain / 4


kicks, edges, offset = [], [], 0.0
for k in range(20):
    kick_phase = (0.013 + k / 20) % 1.0
    for n in range(5):
        edges.append((5 * k + n) * period + offset)
    kicks.append((5 * k + 4) * period + offset + kick_phase * period)
    # a positive phase change brings later crossings earlier
    offset -= truth(kick_phase) * charge * period / (2 * math.pi)
edges += [(100 + n) * period + offset for n in range(5)]
points = zqnoise.impulse_sensitivity(edges, kicks, charge)
worst = max(abs(g - truth(x)) for x, g in points)
check("sensitivity and its sign", worst < 1e-3 * gain, f"worst error {worst:.3e} rad/C")
check("sensitivity sorted by phase", [p for p, _ in points] == sorted(p for p, _ in points))

# Constant sensitivity and white source: L = G^2 S / (2 (2 pi 1 MHz)^2); corner = K / (2 S)
flat = [(j / 8, gain) for j in range(8)]
white, flicker = 1e-22, 1e-14
level, corner = zqnoise.phase_noise(flat, [white] * 16, [flicker] * 16)
expected = 10 * math.log10(gain ** 2 * white / (2 * (2 * math.pi * 1e6) ** 2))
check("white level", abs(level - expected) < 0.01, f"{level:.2f} against {expected:.2f} dBc/Hz")
check("flicker corner", close(corner, flicker / (2 * white), 1e-6), f"{corner:.4e} Hz")

# An odd sensitivity cancels a flicker source that is the same all cycle
odd = [(j / 16, gain * math.sin(2 * math.pi * j / 16)) for j in range(16)]
_, corner = zqnoise.phase_noise(odd, [white] * 16, [flicker] * 16)
check("odd sensitivity, no flicker corner", corner < 1e-6 * flicker / white, f"{corner:.3e} Hz")

# A garbled or missing wave file must fail
with tempfile.TemporaryDirectory() as folder:
    bad = Path(folder) / "waves.txt"
    bad.write_text(" time v(tp)\n 1e-12 0.5\n 2e-12\n")
    try:
        zqnoise.read_columns(bad)
        check("garbled wave file fails", False)
    except zqnoise.NoiseError:
        check("garbled wave file fails", True)
    try:
        zqnoise.read_columns(Path(folder) / "none.txt")
        check("missing wave file fails", False)
    except OSError:
        check("missing wave file fails", True)
try:
    zqnoise.phase_noise(flat, [white] * 16, [flicker] * 15)
    check("uneven source lists fail", False)
except zqnoise.NoiseError:
    check("uneven source lists fail", True)

finish()
