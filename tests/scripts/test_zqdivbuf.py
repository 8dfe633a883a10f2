#!/usr/bin/env python3
# Divider and buffer jitter arithmetic against known answers
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import zqbench as zb  # noqa: E402
import zqdivbuf  # noqa: E402

import known  # noqa: E402
from known import check, finish  # noqa: E402


def close(a, b, tolerance=1e-9):
    return known.close(a, b, tolerance)


def fails(name, action):
    known.fails(name, action, zb.BenchError)


# 10 pA/rtHz over 50 ps is 50 aC rms, which is 100 fs at 500 uA
jitter = zqdivbuf.edge_jitter(10e-12, 50e-12, 500e-6)
check("white edge jitter", close(jitter, 100e-15), f"{jitter * 1e15:.4f} fs")

# A 1/f current with K = 1e-14 A^2 and nothing white: sqrt(K ln 4000) T / I
low = math.sqrt(1e-14 / 1e4)
high = math.sqrt(1e-14 / 1e6)
flicker = zqdivbuf.flicker_jitter(low, high, 50e-12, 500e-6)
expected = math.sqrt(1e-14 * math.log(4000)) * 50e-12 / 500e-6
check("flicker edge jitter", close(flicker, expected), f"{flicker * 1e15:.4f} fs")
check("flat noise has no flicker", zqdivbuf.flicker_jitter(1e-11, 1e-11, 50e-12, 500e-6) == 0)

# The readout passes 4kT/R at 27 C and fails a squared or doubled density
density = math.sqrt(4 * 1.380649e-23 * 300.15 / 10e3)
try:
    zqdivbuf.check_readout(density, 27.0)
    check("readout at 4kT/R", True)
except zb.BenchError as error:
    check("readout at 4kT/R", False, str(error))
fails("doubled readout fails", lambda: zqdivbuf.check_readout(2 * density, 27.0))
fails("squared readout fails", lambda: zqdivbuf.check_readout(density ** 2, 27.0))

# Figures for a whole run: every stage 10 pA/rtHz over 50 ps at 500 uA, so 100 fs each
EDGES = {name: 0.6 for name in zqdivbuf.BIAS}
EDGES.update({f"{stage}_window_ps": 50.0 for stage in zqdivbuf.STAGES})
NOISE = {"temp_c": 27.0, "hold_min_ua": 50.0, "chk_noise_1g": density}
for stage in zqdivbuf.STAGES:
    NOISE.update({f"{stage}_edge_ua": 500.0, f"{stage}_noise_10k": 1e-11, f"{stage}_noise_1meg": 1e-11,
                  f"{stage}_noise_1g": 10e-12})


def fake(edges, noise, seen=None):
    def deck(path, name, params=None, required=()):
        if seen is not None:
            seen[name] = params
        return dict(edges if "edges" in path else noise), Path("/nonexistent")
    return deck


seen = {}
results = zqdivbuf.measure(fake(EDGES, NOISE, seen))
check("divider", close(results["div_jitter_fs"], 100.0), f"{results['div_jitter_fs']:.4f} fs")
check("four buffer stages", close(results["buf_jitter_fs"], 200.0), f"{results['buf_jitter_fs']:.4f} fs")
check("divider and buffer", close(results["divbuf_jitter_fs"], math.sqrt(5) * 100), f"{results['divbuf_jitter_fs']:.4f} fs")
check("bias points reach the noise deck", seen["divbuf_noise"] == {k: "0.600000" for k in zqdivbuf.BIAS})

# A larger divider term moves only the divider and the sum
louder = dict(NOISE, div_noise_1g=20e-12)
results = zqdivbuf.measure(fake(EDGES, louder))
check("divider twice as loud", close(results["div_jitter_fs"], 200.0) and close(results["buf_jitter_fs"], 200.0),
      f"{results['div_jitter_fs']:.4f} fs")

# A missing, garbled or wrong-signed figure must fail
for name, edges, noise in [
        ("missing window", {k: v for k, v in EDGES.items() if k != "buf2_window_ps"}, NOISE),
        ("missing bias point", {k: v for k, v in EDGES.items() if k != "div_ckp_v"}, NOISE),
        ("missing noise", EDGES, {k: v for k, v in NOISE.items() if k != "buf4_noise_1g"}),
        ("edge current of the other edge", EDGES, dict(NOISE, buf3_edge_ua=-500.0)),
        ("negative window", dict(EDGES, div_window_ps=-50.0), NOISE),
        ("garbled noise", EDGES, dict(NOISE, div_noise_1g=float("nan"))),
        ("infinite edge current", EDGES, dict(NOISE, buf1_edge_ua=float("inf"))),
        ("wrong readout", EDGES, dict(NOISE, chk_noise_1g=density ** 2)),
        ("idle hold", EDGES, dict(NOISE, hold_min_ua=0.0))]:
    fails(f"{name} fails", lambda e=edges, n=noise: zqdivbuf.measure(fake(e, n)))

finish()
