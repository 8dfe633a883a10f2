#!/usr/bin/env python3
# zarquad block benches
import argparse
import heapq
import itertools
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import zqbench as zb  # noqa: E402
import zqnoise  # noqa: E402

BAND_LOW_GHZ = 4.90
BAND_HIGH_GHZ = 5.10
PUSH_STEP_V = 0.03

# Fine code 0, then 64, in one DCO run
# The frequency runs take 50 steps a cycle. Against 2 ps, band 24 at ss moved by -0.02 and -0.04 MHz
# and the pushing run by -0.03 MHz, so the fine unit and the pushing stay within 0.1 %.
DCO_STEP = "4p"
BAND_RUN = {**zb.DCO_TWO_CODES, "fineon": 0, "fineon2": 64, "tstep": DCO_STEP}

# Charge kicks for the impulse sensitivity, 200 steps a period
KICKS = 20
KICK_SPACING = 5
KICK_CHARGE = 20e-15
KICK_WIDTH = 4e-12
KICK_FIRST = 2e-9
BIAS_POINTS = 16
FLICKER_LOW_HZ = 1e4
FLICKER_HIGH_HZ = 1e6

# Temperature offset of the drift run, away from the corner's own temperature
DRIFT_STEP_K = 20.0

# Simulator runs at once, and their order: the TDC ramp, the oscillator's longest run, the
# oscillator's others, then the rest
CORES = 3
RANK_TDC, RANK_ISF, RANK_DCO, RANK_OTHER = range(4)


class Cores:
    """Slots for simulator runs, handed out lowest rank first, then in order of asking."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.lock = threading.Lock()

    @contextmanager
    def slot(self, rank):
        with self.lock:
            event = None
            if self.free:
                self.free -= 1
            else:
                event = threading.Event()
                heapq.heappush(self.waiting, (rank, next(self.order), event))
        if event:
            event.wait()
        try:
            yield
        finally:
            with self.lock:
                if self.waiting:
                    heapq.heappop(self.waiting)[2].set()
                else:
                    self.free += 1


class Blocks:
    def __init__(self, corner, pool, cores):
        self.corner = corner
        self.pool = pool
        self.cores = cores
        self.cpu = 0.0
        self.cpu_lock = threading.Lock()
        self.figures = {}

        # the rest waits until the oscillator has asked for its last runs, which it needs first
        self.oscillator_queued = threading.Event()

    def count(self, cpu):
        with self.cpu_lock:
            self.cpu += cpu

    def deck(self, deck, name, params=None, required=(), rank=RANK_OTHER, temp=None):
        with self.cores.slot(rank):
            figures, cpu, folder = zb.spice(deck, self.corner, name, params, required, temp=temp)
        self.count(cpu)
        return figures, folder

    def dco(self, coarse, fineon, vdelta=0.0):
        name = f"dco_c{coarse}_f{fineon}" + (f"_v{vdelta * 1000:+.0f}mv" if vdelta else "")
        figures, _ = self.deck("benches/zq_dco.sp", name,
                               {"coarse": coarse, "fineon": fineon, "vdelta": vdelta, "divider": 1,
                                "tstep": DCO_STEP},
                               required=["dco_f_ghz", "dco_vstress_v", "dco_power_mw"], rank=RANK_DCO)
        return figures

    def band(self, coarse):
        """Fine code all 0, then all 1, in one run."""
        figures, _ = self.deck("benches/zq_dco.sp", f"dco_band{coarse}", {**BAND_RUN, "coarse": coarse},
                               required=["dco_f_ghz", "dco_f2_ghz", "dco_vstress_v"], rank=RANK_DCO)
        return figures

    def noise(self, coarse, fosc):
        """Phase noise at 32 units from charge kicks and .noise at the cycle's bias points."""
        period = 1 / fosc
        params = {"coarse": coarse, "qkick": f"{KICK_CHARGE:.3e}", "width": f"{KICK_WIDTH:.3e}",
                  "nkicks": KICKS, "spacing": KICK_SPACING, "period": f"{period:.6e}",
                  "tfirst": f"{KICK_FIRST:.3e}", "tstep": f"{period / 200:.4e}"}
        _, folder = self.deck("benches/zq_dco_isf.sp", "dco_isf", params, rank=RANK_ISF)

        # sensitivity a coulomb at each kick's phase
        waves = zqnoise.read_columns(folder / "waves.txt")
        time = waves["time"]
        difference = [p - n for p, n in zip(waves["v(tp)"], waves["v(tn)"])]
        crossings = zqnoise.rising_crossings(time, difference)
        measured, last = zqnoise.period_before(crossings, KICK_FIRST, 8)
        kicks = [KICK_FIRST + KICK_WIDTH / 2 + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]
        points = zqnoise.impulse_sensitivity(crossings, kicks, KICK_CHARGE)

        # tank voltages over the last free cycle, then the sources there
        bias = {}
        for j in range(BIAS_POINTS):
            at = last - measured + j * measured / BIAS_POINTS
            for node in ("tp", "tn", "ct"):
                bias[f"{node}{j}"] = f"{zqnoise.sample(time, waves[f'v({node})'], at):.6f}"
        names = [f"noise_{kind}{j}" for j in range(BIAS_POINTS) for kind in ("white", "low", "high")]
        sources, _ = self.deck("benches/zq_dco_noise.sp", "dco_noise",
                               {"coarse": coarse, "fosc": f"{1 / measured:.6e}", "flow": f"{FLICKER_LOW_HZ:g}",
                                "fhigh": f"{FLICKER_HIGH_HZ:g}", **bias}, required=names, rank=RANK_DCO)
        white = [sources[f"noise_white{j}"] for j in range(BIAS_POINTS)]
        flicker = [(sources[f"noise_low{j}"] - sources[f"noise_high{j}"]) / (1 / FLICKER_LOW_HZ - 1 / FLICKER_HIGH_HZ)
                   for j in range(BIAS_POINTS)]
        level, corner = zqnoise.phase_noise(points, white, flicker)
        self.figures["dco_pn_1mhz_dbc_hz"] = level
        self.figures["dco_flicker_corner_khz"] = corner / 1e3
        self.figures["dco_isf_rms_rad_per_pc"] = 1e-12 * (sum(g * g for _, g in points) / len(points)) ** 0.5

    def drift(self, coarse):
        """Frequency at 32 units with the die DRIFT_STEP_K away from the corner's temperature."""
        temp = zb.zqspice.corners()[self.corner]["temp"]
        other = temp + DRIFT_STEP_K if temp < 100 else temp - DRIFT_STEP_K
        figures, _ = self.deck("benches/zq_dco.sp", "dco_drift",
                               {"coarse": coarse, "fineon": 32, "divider": 1, "tstep": DCO_STEP},
                               required=["dco_f_ghz"], rank=RANK_DCO, temp=other)
        return figures["dco_f_ghz"], other - temp

    # oscillator: range, overlap, pushing and stress
    def oscillator(self):
        try:
            return self.oscillator_runs()
        finally:
            self.oscillator_queued.set()

    def oscillator_runs(self):
        ends = {c: self.pool.submit(self.band, c) for c in (0, 31)}
        ends = {c: v.result() for c, v in ends.items()}
        freqs = {}
        for c, figures in ends.items():
            freqs[(c, 0)], freqs[(c, 64)] = figures["dco_f_ghz"], figures["dco_f2_ghz"]
        self.figures["dco_fmin_ghz"] = min(freqs.values())
        self.figures["dco_fmax_ghz"] = max(freqs.values())
        self.figures["dco_vstress_v"] = max(v["dco_vstress_v"] for v in ends.values())
        for (c, n), f in freqs.items():
            self.figures[f"dco_c{c}_f{n}_ghz"] = f

        # bands that can reach 4.90 to 5.10 GHz, from a straight line through the ends
        mid = {c: (freqs[(c, 0)] + freqs[(c, 64)]) / 2 for c in (0, 31)}
        step = (mid[31] - mid[0]) / 31
        reach = abs(freqs[(0, 64)] - freqs[(0, 0)]) / 2 + abs(step) / 2
        bands = [c for c in range(32) if abs(mid[0] + c * step - (BAND_LOW_GHZ + BAND_HIGH_GHZ) / 2)
                 <= (BAND_HIGH_GHZ - BAND_LOW_GHZ) / 2 + reach]
        runs = {c: self.pool.submit(self.band, c) for c in bands if c not in ends}
        for c, job in runs.items():
            figures = job.result()
            freqs[(c, 0)], freqs[(c, 64)] = figures["dco_f_ghz"], figures["dco_f2_ghz"]

        # least overlap of adjacent bands inside the window, as a share of the band step
        ranges = sorted((min(freqs[(c, 0)], freqs[(c, 64)]), max(freqs[(c, 0)], freqs[(c, 64)]), c) for c in bands)
        worst = None
        for (lo1, hi1, c1), (lo2, hi2, c2) in zip(ranges, ranges[1:]):
            if hi2 < BAND_LOW_GHZ or lo1 > BAND_HIGH_GHZ:
                continue
            band_step = (lo2 + hi2) / 2 - (lo1 + hi1) / 2
            overlap = 100 * (hi1 - lo2) / band_step
            worst = overlap if worst is None else min(worst, overlap)
        covered = ranges[0][0] <= BAND_LOW_GHZ and ranges[-1][1] >= BAND_HIGH_GHZ
        gaps = [lo2 - hi1 for (lo1, hi1, _), (lo2, hi2, _) in zip(ranges, ranges[1:])
                if hi1 >= BAND_LOW_GHZ and lo2 <= BAND_HIGH_GHZ]
        self.figures["dco_overlap_pct"] = worst if (worst is not None and covered) else -100.0
        self.figures["dco_window_gap_mhz"] = 1000 * max(gaps) if gaps else 0.0

        # band step and fine unit nearest 5.0 GHz, pushing there
        nearest = min(bands, key=lambda c: abs((freqs[(c, 0)] + freqs[(c, 64)]) / 2 - 5.0))
        self.figures["dco_band_step_mhz"] = 1000 * abs(step)
        self.figures["dco_fine_unit_mhz"] = 1000 * (freqs[(nearest, 64)] - freqs[(nearest, 0)]) / 64
        middle = (freqs[(nearest, 0)] + freqs[(nearest, 64)]) / 2 * 1e9
        noise = self.pool.submit(self.noise, nearest, middle)
        pushed = [self.pool.submit(self.dco, nearest, 32, d) for d in (-PUSH_STEP_V, PUSH_STEP_V)]
        drift = self.pool.submit(self.drift, nearest)
        self.oscillator_queued.set()
        low, high = [p.result() for p in pushed]
        self.figures["dco_push_mhz_per_v"] = abs(high["dco_f_ghz"] - low["dco_f_ghz"]) * 1000 / (2 * PUSH_STEP_V)

        # drift against the mean of the two pushing runs, which sits at the nominal supply
        moved, step = drift.result()
        self.figures["dco_drift_mhz_per_k"] = (moved - (low["dco_f_ghz"] + high["dco_f_ghz"]) / 2) * 1000 / step
        noise.result()
        self.figures["dco_power_mw"] = (low["dco_power_mw"] + high["dco_power_mw"]) / 2
        return self.figures["dco_power_mw"]

    # dividers, buffers, reference and TDC, each at its load
    def others(self):
        # longest first
        benches = {
            "retime": ("benches/zq_retime.sp", ["retime_power_mw", "retime_step_ps", "retime_ck2q_ps"]),
            "div16": ("benches/zq_tspc_div16.sp", ["div16_power_mw", "div16_ck2q_ps"]),
            "div2": ("benches/zq_cml_div2.sp", ["div_power_mw", "iq_err_deg"]),
            "pfd": ("benches/zq_tdc_pfd.sp", ["pfd_reset_ps"]),
            "buffer": ("benches/zq_c2c_buf.sp", ["power_mw", "delay_ps", "push_fs_per_mv"]),
            "iref": ("benches/zq_iref.sp", ["iref_power_mw"]),
            "retime_noise": ("benches/zq_retime_noise.sp", ["retime_edge_ua", "retime_noise_pa_per_rthz"]),
            "coil": ("benches/zq_coil.sp", []),
        }
        self.oscillator_queued.wait()
        jobs = {k: self.pool.submit(self.deck, deck, k, None, req) for k, (deck, req) in benches.items()}
        flash = self.pool.submit(self.deck, "benches/zq_tdc_flash.sp", "model_tdc_flash", required=["flash_tap_ps"])
        results = {k: v.result()[0] for k, v in jobs.items()}
        self.figures["flash_tap_ps"] = flash.result()[0]["flash_tap_ps"]
        for name, figures in results.items():
            for key, value in figures.items():
                if key in ("cpu_s",):
                    continue
                key = key if key.startswith(name) or key.startswith(("iref", "div16", "retime", "pfd", "iq", "fin")) \
                    else f"{name}_{key}"
                self.figures[key] = value

        # retimed edge jitter, the pull-up's noise charge over its current
        # The white noise current integrates over the clock-to-output time, which is the time
        # the pull-up takes to carry fb from low to the crossing.
        noise = results["retime_noise"]
        density = noise["retime_noise_pa_per_rthz"] * 1e-12
        current = noise["retime_edge_ua"] * 1e-6
        window = results["retime"]["retime_ck2q_ps"] * 1e-12
        if density <= 0 or current <= 0 or window <= 0:
            raise zb.BenchError(f"retime noise: density {density}, current {current}, window {window}")
        self.figures["retime_jitter_fs"] = 1e15 * (density ** 2 * window / 2) ** 0.5 / current

        return (results["iref"]["iref_power_mw"] + results["div2"]["div_power_mw"]
                + 4 * results["buffer"]["power_mw"] + results["div16"]["div16_power_mw"]
                + results["retime"]["retime_power_mw"])

    def tdc(self):
        folder = zb.run_folder(self.corner, "tdc_transfer")
        with self.cores.slot(RANK_TDC):
            proc = subprocess.run(["bash", str(zb.ROOT / "benches/tdc_transfer.sh"), "--corner", self.corner,
                                   "--out", str(folder)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        sys.stderr.write(proc.stderr)
        if proc.returncode != 0:
            raise zb.BenchError(f"TDC transfer failed, see {folder}")
        figures = {}
        for line in proc.stdout.splitlines():
            m = zb.zqspice.FIGURE.match(line)
            if m:
                figures[m.group(1)] = float(m.group(2))
        self.count(figures.pop("cpu_s", 0.0))
        self.figures.update(figures)
        return figures.get("tdc_power_mw", 0.0)

    # model: parameter file from this run's figures, then the loop rows
    def model(self):
        import resource

        names = ["dco_fmin_ghz", "dco_band_step_mhz", "dco_fine_unit_mhz", "dco_push_mhz_per_v",
                 "dco_drift_mhz_per_k", "dco_pn_1mhz_dbc_hz", "dco_flicker_corner_khz", "corner_temp_c",
                 "flash_tap_ps", "tdc_noise_ps", "div16_restart_cycles", "retime_step_ps", "divbuf_jitter_fs",
                 "retime_jitter_fs", "buffer_push_fs_per_mv", "retime_ck2q_ps", "tdc_offset_ps"]
        estimated = {"tdc_offset_ps", "dco_drift_mhz_per_k", "dco_pn_1mhz_dbc_hz", "dco_flicker_corner_khz",
                     "tdc_noise_ps", "divbuf_jitter_fs", "retime_jitter_fs"}

        self.figures["corner_temp_c"] = zb.zqspice.corners()[self.corner]["temp"]

        # figures no bench prints yet come from the marked estimates of the typed parameter file
        typed = zb.ROOT / f"tests/cases/params_{self.corner}.txt"
        estimates = {}
        for line in typed.read_text().splitlines():
            name, equals, value = line.partition("=")
            if equals and not line.lstrip().startswith("#"):
                estimates[name.strip()] = float(value.split("#")[0])
        lines = [f"# Model parameters at {self.corner}, from this blocks run unless marked estimate"]
        used = 0
        for name in names:
            if name in self.figures:
                lines.append(f"{name} = {self.figures[name]:.8g}")
            elif name in estimated and name in estimates:
                lines.append(f"{name} = {estimates[name]:.8g}  # estimate, from {typed.name}")
                used += 1
            else:
                raise zb.BenchError(f"no figure {name} for the model")
        folder = zb.run_folder(self.corner, "model")
        params = folder / "params.txt"
        params.write_text("\n".join(lines) + "\n")
        zb.log(f"model: {params}, {used} estimated figures")

        model = zb.BIN / "zq_model"
        if not model.exists():
            raise zb.BenchError(f"missing {model}: run make model-bin")
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        proc = subprocess.run([str(model), "rows", "--params", str(params)], stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True)
        finished = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / "rows.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise zb.BenchError(f"zq_model rows failed: {proc.stderr.strip()}")
        for line in proc.stdout.splitlines():
            m = zb.zqspice.FIGURE.match(line)
            if m:
                self.figures[m.group(1)] = float(m.group(2))
            elif not line.startswith("#"):
                raise zb.BenchError(f"unparsed model line: {line}")
        self.figures["model_estimated_figures"] = used
        self.count((finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime))


def main():
    parser = argparse.ArgumentParser(description="Every block bench at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt")
    parser.add_argument("--model-only", action="store_true", help="skip the TDC ramp, fit the model and run it")
    args = parser.parse_args()

    # Threads only wait here, so the pool is wide; Cores bounds the simulator runs
    with ThreadPoolExecutor(max_workers=32) as pool:
        blocks = Blocks(args.corner, pool, Cores(CORES))
        with ThreadPoolExecutor(max_workers=3) as top:
            parts = [top.submit(blocks.oscillator), top.submit(blocks.others)]
            if not args.model_only:
                parts.append(top.submit(blocks.tdc))
            power = sum(p.result() for p in parts)

        # a model that cannot run leaves its rows without figures, so they fail, and the block figures stand
        try:
            blocks.model()
        except zb.BenchError as error:
            zb.log(f"model: {error}")

    # The logic's power is not simulated yet, so the analog sum is printed under its own name
    if not args.model_only:
        blocks.figures["analog_power_mw"] = power
    blocks.figures["cpu_s"] = blocks.cpu
    for name, value in blocks.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except zb.BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
