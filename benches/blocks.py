#!/usr/bin/env python3
# zarquad block benches
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import zqbench as zb  # noqa: E402
import zqpower  # noqa: E402

WINDOW_LOW_GHZ = 4.90
WINDOW_HIGH_GHZ = 5.10

# Fine code 0, then 64, in one DCO run, in windows of eight periods
# Each window ends before the next switch even at ss band 0 (4.41 GHz), whatever the phase at its
# start. Against the ten-period windows, the 13 band runs at tt moved by 0.09 MHz at most, 0.4 % of
# the band step, and bands 0, 25 and 31 at ss by 0.06 MHz, at 88 % of the CPU. Six periods moved
# band 31 by 0.22 MHz at tt and band 0 by 0.34 MHz at ss, up to 1.4 % of the band step.
BAND_RUN = {"tstart": "2n", "ncycles": 8, "tswitch": "4.1n", "tstop": "7.2n", "divider": 1}

# A few conversions of the whole TDC for its power, averaged from the third on
# Against eight conversions the power moved by -0.02, -0.50 and -0.27 % at tt, ss and ff.
TDC_CONVERSIONS = 6

# The retiming deck, then the rest longest first: deck, parameters and the figures it must print
RETIME = ("benches/zq_retime.sp", None, ["retime_power_mw", "retime_step_ps", "retime_ck2q_ps"])
DECKS = {
    "div16": ("benches/zq_tspc_div16.sp", None, ["div16_power_mw", "div16_ck2q_ps"]),
    "tdc_power": ("benches/zq_tdc.sp", {"nconv": TDC_CONVERSIONS}, ["tdc_power_mw"]),
    "flash": ("benches/zq_tdc_flash.sp", None,
              ["flash_reset_start_ps", "flash_reset_after_rs_ps", "flash_reset_end_ps"]),
    "div2": ("benches/zq_cml_div2.sp", None, ["div_power_mw", "iq_err_deg"]),
    "pfd": ("benches/zq_tdc_pfd.sp", None, ["pfd_reset_ps"]),
    "buffer": ("benches/zq_c2c_buf.sp", None, ["power_mw", "delay_ps", "push_fs_per_mv"]),
    "iref": ("benches/zq_iref.sp", None, ["iref_power_mw"]),
    "coil": ("benches/zq_coil.sp", None, []),
}


class Blocks:
    def __init__(self, bench):
        self.bench = bench
        self.figures = bench.figures

        # the rest waits until the oscillator has asked for its last runs, which it needs first
        self.oscillator_queued = threading.Event()

    # oscillator: range, overlap, pushing and stress
    def oscillator(self):
        try:
            return self.oscillator_runs()
        finally:
            self.oscillator_queued.set()

    def oscillator_runs(self):
        bench = self.bench
        ends = {c: bench.submit(zb.dco_band, bench, c, BAND_RUN) for c in (0, zb.DCO_BANDS - 1)}
        ends = {c: v.result() for c, v in ends.items()}
        freqs = {}
        for c, figures in ends.items():
            freqs[(c, 0)], freqs[(c, zb.FINE_UNITS)] = figures["dco_f_ghz"], figures["dco_f2_ghz"]
        self.figures["dco_fmin_ghz"] = min(freqs.values())
        self.figures["dco_fmax_ghz"] = max(freqs.values())
        self.figures["dco_vstress_v"] = max(v["dco_vstress_v"] for v in ends.values())
        for (c, n), f in freqs.items():
            self.figures[f"dco_c{c}_f{n}_ghz"] = f

        # bands that can reach 4.90 to 5.10 GHz, from a straight line through the ends
        mid, step = zb.band_line(ends[0], ends[zb.DCO_BANDS - 1])
        reach = abs(freqs[(0, zb.FINE_UNITS)] - freqs[(0, 0)]) / 2 + abs(step) / 2
        bands = [c for c in range(zb.DCO_BANDS) if abs(mid + c * step - (WINDOW_LOW_GHZ + WINDOW_HIGH_GHZ) / 2)
                 <= (WINDOW_HIGH_GHZ - WINDOW_LOW_GHZ) / 2 + reach]
        runs = {c: bench.submit(zb.dco_band, bench, c, BAND_RUN) for c in bands if c not in ends}
        for c, job in runs.items():
            figures = job.result()
            freqs[(c, 0)], freqs[(c, zb.FINE_UNITS)] = figures["dco_f_ghz"], figures["dco_f2_ghz"]

        # least overlap of adjacent bands inside the window, as a share of the band step
        ranges = sorted((min(freqs[(c, 0)], freqs[(c, zb.FINE_UNITS)]), max(freqs[(c, 0)], freqs[(c, zb.FINE_UNITS)]), c)
                        for c in bands)
        worst = None
        for (lo1, hi1, c1), (lo2, hi2, c2) in zip(ranges, ranges[1:]):
            if hi2 < WINDOW_LOW_GHZ or lo1 > WINDOW_HIGH_GHZ:
                continue
            band_step = (lo2 + hi2) / 2 - (lo1 + hi1) / 2
            overlap = 100 * (hi1 - lo2) / band_step
            worst = overlap if worst is None else min(worst, overlap)
        covered = ranges[0][0] <= WINDOW_LOW_GHZ and ranges[-1][1] >= WINDOW_HIGH_GHZ
        gaps = [lo2 - hi1 for (lo1, hi1, _), (lo2, hi2, _) in zip(ranges, ranges[1:])
                if hi1 >= WINDOW_LOW_GHZ and lo2 <= WINDOW_HIGH_GHZ]
        self.figures["dco_overlap_pct"] = worst if (worst is not None and covered) else -100.0
        self.figures["dco_window_gap_mhz"] = 1000 * max(gaps) if gaps else 0.0

        # band step and fine unit nearest 5.0 GHz, pushing there
        nearest = min(bands, key=lambda c: abs((freqs[(c, 0)] + freqs[(c, zb.FINE_UNITS)]) / 2 - zb.TARGET_GHZ))
        self.figures["dco_band_step_mhz"] = 1000 * abs(step)
        self.figures["dco_fine_unit_mhz"] = 1000 * (freqs[(nearest, zb.FINE_UNITS)] - freqs[(nearest, 0)]) / zb.FINE_UNITS
        pushed = bench.submit(zb.dco_pushing, bench, nearest)
        self.oscillator_queued.set()
        push, low, high = pushed.result()
        self.figures["dco_push_mhz_per_v"] = push
        self.figures["dco_push_band"] = nearest
        self.figures["dco_power_mw"] = (low["dco_power_mw"] + high["dco_power_mw"]) / 2
        return self.figures["dco_power_mw"]

    # dividers, buffers, reference, PFD, coil and TDC, each at its load
    def others(self):
        bench = self.bench

        # The retiming deck is the longest single run, so it starts at once beside the oscillator's
        # two end bands and leaves the oscillator two slots.
        deck, params, required = RETIME
        retime = bench.submit(bench.deck, deck, "retime", params, required, rank=zb.RANK_LONG)

        self.oscillator_queued.wait()
        jobs = {"retime": retime}
        jobs.update({k: bench.submit(bench.deck, deck, k, params, req) for k, (deck, params, req) in DECKS.items()})
        results = {k: v.result()[0] for k, v in jobs.items()}

        # a few TDC conversions for its power
        self.figures["tdc_power_mw"] = results.pop("tdc_power")["tdc_power_mw"]

        for name, figures in results.items():
            for key, value in figures.items():
                key = key if key.startswith(name) or key.startswith(("iref", "div16", "retime", "pfd", "iq")) \
                    else f"{name}_{key}"
                self.figures[key] = value

        return (results["iref"]["iref_power_mw"] + results["div2"]["div_power_mw"]
                + 4 * results["buffer"]["power_mw"] + results["div16"]["div16_power_mw"]
                + results["retime"]["retime_power_mw"] + self.figures["tdc_power_mw"])

    # logic: its own synthesis at this corner, with the activity of a locked loop
    def logic(self):
        bench = self.bench
        self.oscillator_queued.wait()
        with bench.slot(zb.RANK_OTHER, "logic_power"):
            figures = zqpower.logic_power(zb.run_folder(bench.corner, "logic_power"), bench.corner,
                                          niceness=zb.SIDE_NICENESS)
        self.figures.update(figures)
        return figures["logic_power_mw"]


def run():
    corner = zb.corner_from_arguments("The block rows and the analog power at one corner")
    with zb.Bench("blocks", corner) as bench:
        blocks = Blocks(bench)
        parts = [bench.submit(blocks.oscillator), bench.submit(blocks.others)]
        logic_job = bench.submit(blocks.logic)
        analog = sum(p.result() for p in parts)
        logic = logic_job.result()

    bench.figures["analog_power_mw"] = analog
    bench.figures["power_mw"] = analog + logic
    bench.report()


if __name__ == "__main__":
    zb.main("blocks", run)
