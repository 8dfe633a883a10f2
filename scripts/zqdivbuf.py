#!/usr/bin/env python3
# Divider and buffer edge jitter
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zqbench as zb  # noqa: E402

EDGE_DECK = "benches/zq_divbuf_edges.sp"
NOISE_DECK = "benches/zq_divbuf_noise.sp"

# Divider output, then the buffer's pair, two inverters and output stage
STAGES = ["div", "buf1", "buf2", "buf3", "buf4"]
BIAS = ["div_ckp_v", "div_ckn_v", "div_qp_v", "div_qn_v", "div_cross_v",
        "buf1_ip_v", "buf1_in_v", "buf2_in_v", "buf3_in_v", "buf4_in_v"]
EDGE_FIGURES = BIAS + [f"{stage}_window_ps" for stage in STAGES]
NOISE_FIGURES = (["temp_c", "hold_min_ua", "chk_noise_1g"] + [f"{stage}_edge_ua" for stage in STAGES]
                 + [f"{stage}_noise_{point}" for stage in STAGES for point in ("10k", "1meg", "1g")])

FLICKER_LOW_HZ = 1e4
FLICKER_HIGH_HZ = 1e6
BAND_LOW_HZ = 1e4
BAND_HIGH_HZ = 40e6
CHECK_OHMS = 10e3
HOLD_MIN_UA = 1.0
BOLTZMANN = 1.380649e-23


def figure(figures, name):
    """One figure, present and finite."""
    if name not in figures:
        raise zb.BenchError(f"divbuf: no figure {name}")
    value = float(figures[name])
    if not math.isfinite(value):
        raise zb.BenchError(f"divbuf: {name} = {value}")
    return value


def positive(figures, name):
    value = figure(figures, name)
    if value <= 0:
        raise zb.BenchError(f"divbuf: {name} = {value:.6g}, must be above zero")
    return value


def check_readout(density, temp_c, ohms=CHECK_OHMS, tolerance=0.01):
    """The check resistor's current noise against 4kT/R."""
    expected = math.sqrt(4 * BOLTZMANN * (273.15 + temp_c) / ohms)
    if not abs(density / expected - 1) <= tolerance:
        raise zb.BenchError(f"divbuf: noise readout {density:.4e} A/rtHz against {expected:.4e} for 4kT/R")


def edge_jitter(density, window, current):
    """White noise current (A/rtHz) integrated over window (s), over the edge current (A)."""
    return math.sqrt(density ** 2 * window / 2) / current


def flicker_jitter(low, high, window, current):
    """In-band rms of a 1/f noise current that holds still over the window, from densities at two frequencies."""
    coefficient = max(low ** 2 - high ** 2, 0.0) / (1 / FLICKER_LOW_HZ - 1 / FLICKER_HIGH_HZ)
    return math.sqrt(coefficient * math.log(BAND_HIGH_HZ / BAND_LOW_HZ)) * window / current


def root_sum_square(values):
    return math.sqrt(sum(v * v for v in values))


def measure(deck):
    """Edge jitter of the divider and one phase buffer, in fs rms."""
    edges, _ = deck(EDGE_DECK, "divbuf_edges", None, EDGE_FIGURES)
    bias = {name: f"{figure(edges, name):.6f}" for name in BIAS}
    noise, _ = deck(NOISE_DECK, "divbuf_noise", bias, NOISE_FIGURES)

    # check the readout on a known resistor and the holds on inner nodes
    check_readout(positive(noise, "chk_noise_1g"), figure(noise, "temp_c"))
    if not figure(noise, "hold_min_ua") >= HOLD_MIN_UA:
        raise zb.BenchError(f"divbuf: a hold on an inner node carries {noise['hold_min_ua']} uA, so it holds nothing")

    # jitter of every stage at its own edge
    # A wrong sign in an edge current means the deck held the wrong edge, so it fails here.
    results = {}
    white, flicker = {}, {}
    for stage in STAGES:
        window = positive(edges, f"{stage}_window_ps") * 1e-12
        current = positive(noise, f"{stage}_edge_ua") * 1e-6
        density = positive(noise, f"{stage}_noise_1g")
        white[stage] = 1e15 * edge_jitter(density, window, current)
        flicker[stage] = 1e15 * flicker_jitter(positive(noise, f"{stage}_noise_10k"),
                                               positive(noise, f"{stage}_noise_1meg"), window, current)
        if edges.get(f"{stage}_slope_v_per_ps"):
            load = current / abs(figure(edges, f"{stage}_slope_v_per_ps") * 1e12)
            zb.log(f"divbuf: {stage} {white[stage]:.1f} fs, edge current over slope {load * 1e15:.0f} fF")
        results[f"{stage}_jitter_fs"] = white[stage]

    # combine the buffer stages, then the divider
    buffers = [white[s] for s in STAGES[1:]]
    results["buf_jitter_fs"] = root_sum_square(buffers)
    results["divbuf_jitter_fs"] = root_sum_square([white["div"], results["buf_jitter_fs"]])

    # Flicker stays out of divbuf_jitter_fs, because the model spreads that figure flat over the band as
    # white noise and a 1/f term needs its own shape. Its share from 10 kHz to 40 MHz is returned as
    # divbuf_flicker_fs, taken as a slow current that holds still over each window.
    results["divbuf_flicker_fs"] = root_sum_square(flicker.values())

    for name, value in results.items():
        if not math.isfinite(value) or value < 0:
            raise zb.BenchError(f"divbuf: {name} = {value}")
    return results


def main():
    parser = argparse.ArgumentParser(description="Divider and buffer edge jitter at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt")
    args = parser.parse_args()
    spent = []

    # run each deck in its own folder at this corner
    def deck(path, name, params=None, required=()):
        zb.log(f"divbuf: running {name} at {args.corner}")
        figures, cpu, folder = zb.spice(path, args.corner, name, params, required)
        spent.append(cpu)
        return figures, folder

    results = measure(deck)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {sum(spent):.2f}")
    return 0


if __name__ == "__main__":
    zb.main("divbuf", main)
