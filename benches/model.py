#!/usr/bin/env python3
# zarquad model bench
import importlib
import math
import os
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import zqbench as zb  # noqa: E402
import zqnoise  # noqa: E402

# Parameters that zq_model rows reads, and the divider's own pushing beside its output path's
ROW_PARAMETERS = ["dco_fmin_ghz", "dco_band_step_mhz", "dco_fine_unit_mhz", "dco_push_mhz_per_v",
                  "dco_drift_mhz_per_k", "corner_temp_c", "dco_pn_1mhz_dbc_hz", "dco_flicker_corner_khz",
                  "flash_tap_ps", "tdc_noise_ps", "div16_restart_cycles", "retime_step_ps", "retime_ck2q_ps",
                  "tdc_offset_ps", "divbuf_jitter_fs", "retime_jitter_fs", "divbuf_delay_push_fs_per_mv",
                  "retime_push_fs_per_mv", "tdc_push_fs_per_mv"]
PARAMETERS = ROW_PARAMETERS + ["div_delay_push_fs_per_mv"]

# Supply runs of the retiming flops and the flash, either side of the corner's supply
# A one-sided step from the nominal run read the flash tap's pushing 13 % low at tt, because the line slows
# faster below the supply than it speeds up above it.
SUPPLY_STEPS = {"low": -zb.PUSH_STEP_V, "high": zb.PUSH_STEP_V}
RETIME_SUPPLY_RUN = {"searches": 0, "ck2q": 1}
FLASH_SUPPLY_RUN = {"nconv": 2}
FLASH_PATHS = ("flash_start_path_ps", "flash_tap_ps", "flash_stop_path_ps")

# Lock point in taps past tap 0, where the flash count leaves 0
LOCK_TAPS = 2.0

# DCO runs
BAND_RUN = zb.DCO_SHORT_CODES
PUSH_RUN = zb.DCO_ONE_CODE

# The end bands give only the band line, so they take windows of 5 periods. Against 10 periods, bands 0 and 31
# moved by -0.1 and +0.03 MHz at mid-code at tt and the band step by 0.02 % (0.05 % at ss), for about 70 % of the
# CPU. The fine unit of band 16 moved by 0.5 % in such windows, so the bands near 5.0 GHz keep 10 periods.
END_RUN = {"tstart": "2n", "ncycles": 5, "tswitch": "3.5n", "tstop": "6n", "divider": 1}

# Charge kicks for the impulse sensitivity, 200 steps a period
# The flicker corner moves with the time grid. Against 200 steps it moved by +0.6 % at tt and -24 % at ss with
# 175 steps, and by +1.6, -89 and +72 % at tt with 150, 100 and 50, while the 1/f^2 level stayed within 0.6 dB.
ISF_STEPS = 200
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


class Recorder:
    """Deck runner handed to a measurement module, noting the decks it runs."""

    def __init__(self, bench, rank, group):
        self.bench = bench
        self.rank = rank
        self.group = group
        self.decks = []
        self.figures = {}

    def __call__(self, path, name, params=None, required=(), prepare=None):
        if str(path) not in self.decks:
            self.decks.append(str(path))
        figures, folder = self.bench.deck(path, name, params, required, prepare=prepare, rank=self.rank,
                                          group=self.group)
        self.figures[str(path)] = figures
        return figures, folder


class Model:
    def __init__(self, bench):
        self.bench = bench
        self.params = {}
        self.lock = threading.Lock()

        # the rest waits until the oscillator has asked for its last runs, which it needs first
        self.oscillator_queued = threading.Event()

    def put(self, name, value, source):
        value = float(value)
        with self.lock:
            if name in self.params:
                raise zb.BenchError(f"{name} comes from both {self.params[name][1]} and {source}")
            if not math.isfinite(value):
                raise zb.BenchError(f"{name} from {source} is {value}")
            self.params[name] = (value, source)

    # oscillator: band line, fine unit, pushing, drift and phase noise at the band nearest 5.0 GHz
    def oscillator(self):
        try:
            self.oscillator_runs()
        finally:
            self.oscillator_queued.set()

    def oscillator_runs(self):
        bench = self.bench
        ends = bench.wait([bench.submit(zb.dco_band, bench, c, END_RUN) for c in (0, zb.DCO_BANDS - 1)])
        mid, step = zb.band_line(*ends)
        nearest = zb.nearest_band(mid, step)
        zb.log(f"model: band line {mid:.5f} GHz + {step * 1000:.3f} MHz a band, nearest 5.0 GHz band {nearest}")
        source = f"{zb.DCO_DECK} (bands 0 and {zb.DCO_BANDS - 1})"
        self.put("dco_fmin_ghz", min(f for e in ends for f in (e["dco_f_ghz"], e["dco_f2_ghz"])), source)
        self.put("dco_band_step_mhz", 1000 * step, source)

        # measure the line's band, since the bands are not evenly spaced, then its neighbour toward 5.0 GHz, and
        # keep the one whose mid-code frequency lies nearer, as the blocks bench does over the window
        # The bands rise with the code, so the neighbour on the far side of 5.0 GHz can never be the nearer one.
        bands = {0: ends[0], zb.DCO_BANDS - 1: ends[1]}
        if nearest not in bands:
            bands[nearest] = zb.dco_band(bench, nearest, BAND_RUN)
        neighbour = zb.band_toward(nearest, mid_code(bands[nearest]))
        if neighbour is not None and neighbour not in bands:
            bands[neighbour] = zb.dco_band(bench, neighbour, BAND_RUN)
        measured = {c: mid_code(bands[c]) for c in (nearest, neighbour) if c is not None}
        nearest = zb.nearest_measured(measured)
        figures = bands[nearest]
        zb.log(f"model: band {nearest} measured nearest 5.0 GHz, {mid_code(figures):.5f} GHz at mid-code")

        # every run at that band, the kicks at its measured mid-code frequency
        # The kick run is asked for first, since it is the oscillator's longest chain.
        noise = bench.submit(self.noise, nearest, mid_code(figures) * 1e9)
        pushed = bench.submit(zb.dco_pushing, bench, nearest, PUSH_RUN)
        drift = bench.submit(self.drift, nearest)
        self.oscillator_queued.set()

        (push, low, high), (moved, offset), _ = bench.wait([pushed, drift, noise])
        self.put("dco_fine_unit_mhz", 1000 * (figures["dco_f2_ghz"] - figures["dco_f_ghz"]) / zb.FINE_UNITS,
                 f"{zb.DCO_DECK} (band {nearest})")
        self.put("dco_push_mhz_per_v", push, f"{zb.DCO_DECK} (band {nearest}, {zb.PUSH_STEP_V * 1000:.0f} mV "
                                             f"either side)")

        # drift against the mean of the two pushing runs, which sits at the nominal supply
        nominal = (low["dco_f_ghz"] + high["dco_f_ghz"]) / 2
        self.put("dco_drift_mhz_per_k", (moved - nominal) * 1000 / offset,
                 f"{zb.DCO_DECK} (band {nearest}, {offset:+.0f} K and the pushing pair)")

    def noise(self, coarse, fosc):
        try:
            self.noise_runs(coarse, fosc)
        except zqnoise.NoiseError as error:
            raise zb.BenchError(f"DCO phase noise: {error}") from error

    def noise_runs(self, coarse, fosc):
        """Phase noise at 32 units from charge kicks and .noise at the cycle's bias points."""
        period = 1 / fosc
        params = {"coarse": coarse, "qkick": f"{KICK_CHARGE:.3e}", "width": f"{KICK_WIDTH:.3e}",
                  "nkicks": KICKS, "spacing": KICK_SPACING, "period": f"{period:.6e}",
                  "tfirst": f"{KICK_FIRST:.3e}", "tstep": f"{period / ISF_STEPS:.4e}"}
        _, folder = self.bench.deck("benches/zq_dco_isf.sp", "dco_isf", params, rank=zb.RANK_ISF)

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
        sources, _ = self.bench.deck("benches/zq_dco_noise.sp", "dco_noise",
                                     {"coarse": coarse, "fosc": f"{1 / measured:.6e}",
                                      "flow": f"{FLICKER_LOW_HZ:g}", "fhigh": f"{FLICKER_HIGH_HZ:g}", **bias},
                                     required=names, rank=zb.RANK_DCO)
        white = [sources[f"noise_white{j}"] for j in range(BIAS_POINTS)]
        flicker = [(sources[f"noise_low{j}"] - sources[f"noise_high{j}"]) / (1 / FLICKER_LOW_HZ - 1 / FLICKER_HIGH_HZ)
                   for j in range(BIAS_POINTS)]
        level, corner = zqnoise.phase_noise(points, white, flicker)
        source = f"benches/zq_dco_isf.sp and benches/zq_dco_noise.sp (band {coarse})"
        self.put("dco_pn_1mhz_dbc_hz", level, source)
        self.put("dco_flicker_corner_khz", corner / 1e3, source)
        self.bench.figures["dco_isf_rms_rad_per_pc"] = 1e-12 * (sum(g * g for _, g in points) / len(points)) ** 0.5

    def drift(self, coarse):
        """Frequency at 32 units with the die DRIFT_STEP_K away from the corner's temperature."""
        temp = zb.zqspice.corners()[self.bench.corner]["temp"]
        other = temp + DRIFT_STEP_K if temp < 100 else temp - DRIFT_STEP_K
        figures = zb.dco_code(self.bench, coarse, PUSH_RUN, temp=other, name="dco_drift")
        return figures["dco_f_ghz"], other - temp

    # output path and feedback pushing, TDC noise, retiming and restart
    def others(self):
        decks = {
            "retime": ("benches/zq_retime.sp", {"searches": 0}, ["retime_step_ps", "retime_ck2q_ps"]),
            "div16": ("benches/zq_tspc_div16.sp", {"sweep": 0}, ["div16_restart_cycles"]),
            "div2_supply": ("benches/zq_cml_div2_supply.sp", None,
                            ["div_delay_push_fs_per_mv", "divbuf_delay_push_fs_per_mv", "iref_cml_push_pct_per_v",
                             "iref_buf_push_pct_per_v"]),
            "tdc_noise": ("benches/zq_tdc_noise.sp", None, ["tdc_noise_ps"]),
            "retime_noise": ("benches/zq_retime_noise.sp", None, ["retime_edge_ua", "retime_noise_pa_per_rthz"]),
        }
        supply = {}
        for side, step in SUPPLY_STEPS.items():
            supply[f"retime_{side}"] = ("benches/zq_retime.sp", {**RETIME_SUPPLY_RUN, "dvret": f"{step:.3f}"},
                                        ["retime_ck2q_ps"])
            supply[f"flash_{side}"] = ("benches/zq_tdc_flash.sp", {**FLASH_SUPPLY_RUN, "dvflash": f"{step:.3f}"},
                                       list(FLASH_PATHS))
        self.oscillator_queued.wait()
        jobs = [self.bench.submit(self.bench.deck, deck, name, params, required)
                for name, (deck, params, required) in decks.items()]
        jobs += [self.bench.submit(self.bench.deck, deck, name, params, required, group="supply")
                 for name, (deck, params, required) in supply.items()]
        runs = {**decks, **supply}
        results = dict(zip(runs, (figures for figures, _ in self.bench.wait(jobs))))
        for name, figure in (("retime", "retime_step_ps"), ("retime", "retime_ck2q_ps"),
                             ("div16", "div16_restart_cycles"), ("div2_supply", "div_delay_push_fs_per_mv"),
                             ("div2_supply", "divbuf_delay_push_fs_per_mv"), ("tdc_noise", "tdc_noise_ps")):
            self.put(figure, results[name][figure], decks[name][0])

        # retimed edge jitter, the pull-up's noise charge over its current
        # The white noise current integrates over the clock-to-output time, which is the time
        # the pull-up takes to carry fb from low to the crossing.
        noise = results["retime_noise"]
        self.put("retime_jitter_fs", retime_jitter_fs(noise["retime_noise_pa_per_rthz"], noise["retime_edge_ua"],
                                                      results["retime"]["retime_ck2q_ps"]),
                 f"{decks['retime_noise'][0]} and {decks['retime'][0]}")

        # the reference's bias outputs, which the output path's run carries
        for figure in ("iref_cml_push_pct_per_v", "iref_buf_push_pct_per_v"):
            self.bench.figures[figure] = results["div2_supply"][figure]

        # retiming delay and TDC interval at the lock point, each against its own supply
        either = f"{zb.PUSH_STEP_V * 1000:.0f} mV either side"
        self.put("retime_push_fs_per_mv", delay_pushing(results["retime_low"]["retime_ck2q_ps"],
                                                        results["retime_high"]["retime_ck2q_ps"]),
                 f"benches/zq_retime.sp (ck2q=1, its own supply {either})")
        self.put("tdc_push_fs_per_mv", interval_pushing(results["flash_low"], results["flash_high"], LOCK_TAPS),
                 f"benches/zq_tdc_flash.sp (its own supply {either}, {LOCK_TAPS:g} taps past tap 0)")

    # parameters from the measurement modules, each with the decks it ran
    def module(self, module, figures_of, recorder, prefix=None, required=()):
        figures = figures_of(recorder)
        if not isinstance(figures, dict):
            raise zb.BenchError(f"{module.__name__}.measure gave {type(figures).__name__}, not a dict")
        if not recorder.decks:
            raise zb.BenchError(f"{module.__name__}.measure ran no deck")
        missing = [name for name in required if name not in figures]
        if missing:
            raise zb.BenchError(f"{module.__name__}.measure gave no {', '.join(missing)}")
        source = f"{', '.join(recorder.decks)} through {Path(module.__file__).name}"
        for name, value in figures.items():
            if prefix and not name.startswith(prefix):
                raise zb.BenchError(f"{module.__name__}.measure gave {name}, which does not begin with {prefix}")
            self.put(name, value, source)

    def divbuf(self, module):
        recorder = Recorder(self.bench, zb.RANK_OTHER, "divbuf")
        self.oscillator_queued.wait()
        self.module(module, module.measure, recorder, required=["divbuf_jitter_fs"])

    def tdc(self, module):
        recorder = Recorder(self.bench, zb.RANK_LONG, "tdc_model")
        self.module(module, lambda deck: module.measure(deck, self.bench.corner), recorder, prefix="tdc_",
                    required=["tdc_offset_ps"])

        # the flash run that placed the ramp gives the model its tap too
        flash = recorder.figures.get(module.FLASH_DECK, {})
        if "flash_tap_ps" not in flash:
            raise zb.BenchError(f"{module.__name__}.measure ran no {module.FLASH_DECK}, "
                                f"so the model has no flash tap")
        self.put("flash_tap_ps", flash["flash_tap_ps"], module.FLASH_DECK)

    # parameter file, then the loop rows
    def write(self, folder):
        missing = [name for name in PARAMETERS if name not in self.params]
        if missing:
            raise zb.BenchError(f"no deck of this run made {', '.join(missing)}")
        path = folder / "params.txt"
        path.write_text(parameter_text(self.bench.corner, self.params))
        return path


def mid_code(figures):
    """Frequency in GHz halfway between fine codes 0 and 64 of one band run."""
    return (figures["dco_f_ghz"] + figures["dco_f2_ghz"]) / 2


def retime_jitter_fs(density_pa, current_ua, window_ps):
    """Jitter of the retimed edge from the pull-up's white noise density over the clock-to-output window."""
    density, current, window = density_pa * 1e-12, current_ua * 1e-6, window_ps * 1e-12
    if density <= 0 or current <= 0 or window <= 0:
        raise zb.BenchError(f"retime noise: density {density}, current {current}, window {window}")
    return 1e15 * (density ** 2 * window / 2) ** 0.5 / current


def delay_pushing(low_ps, high_ps):
    """Delay pushing in fs/mV from the delays at -PUSH_STEP_V and +PUSH_STEP_V, with its sign."""
    for delay in (low_ps, high_ps):
        if not (isinstance(delay, (int, float)) and math.isfinite(delay) and delay > 0):
            raise zb.BenchError(f"supply run delay {delay!r} ps is not a delay")
    return (high_ps - low_ps) * 1000 / (2 * zb.PUSH_STEP_V * 1000)


def lock_interval_ps(figures, taps):
    """Interval from the start pin to the stop pin at which the stop reaches the latches `taps` taps past tap 0."""
    missing = [name for name in FLASH_PATHS if name not in figures]
    if missing:
        raise zb.BenchError(f"flash supply run gave no {', '.join(missing)}")
    start, tap, stop = (figures[name] for name in FLASH_PATHS)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (start, tap, stop)):
        raise zb.BenchError(f"flash supply run gave {start!r}, {tap!r}, {stop!r} ps")
    if not 20.0 < tap < 200.0 or start <= 0 or stop <= 0:
        raise zb.BenchError(f"flash supply run: tap {tap:.1f} ps, start path {start:.1f} ps, stop path {stop:.1f} ps")
    return start + taps * tap - stop


def interval_pushing(low, high, taps):
    """TDC interval pushing in fs/mV at the lock point, from the flash runs at -PUSH_STEP_V and +PUSH_STEP_V."""
    return (lock_interval_ps(high, taps) - lock_interval_ps(low, taps)) * 1000 / (2 * zb.PUSH_STEP_V * 1000)


def parameter_text(corner, params):
    """The model's parameter file, one `name = value  # source` line a parameter."""
    lines = [f"# Model parameters at {corner}, every one from this run"]
    order = [name for name in PARAMETERS if name in params] + [name for name in params if name not in PARAMETERS]
    for name in order:
        value, source = params[name]
        if not math.isfinite(value):
            raise zb.BenchError(f"{name} is {value}")
        lines.append(f"{name} = {value:.8g}  # {source}")
    return "\n".join(lines) + "\n"


def corner_temperature(corner):
    """The temperature that this corner's decks run at."""
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(zb.zqspice.corners()[corner]["temp"])


def sources():
    """The divider and buffer jitter and the TDC transfer come from their own modules."""
    modules = []
    for name in ("zqdivbuf", "zqtdcmodel"):
        try:
            module = importlib.import_module(name)
        except ImportError as error:
            raise zb.BenchError(f"cannot import scripts/{name}.py ({error}), so the model has no figures from it")
        if not callable(getattr(module, "measure", None)):
            raise zb.BenchError(f"scripts/{name}.py has no measure()")
        modules.append(module)
    return modules


def rows(params):
    model = zb.BIN / "zq_model"
    if not model.exists():
        raise zb.BenchError(f"missing {model}: run make model-bin")
    zb.log(f"model: zq_model rows --params {params}")
    proc = subprocess.run([str(model), "rows", "--params", str(params)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    (params.parent / "rows.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise zb.BenchError(f"zq_model rows failed: {proc.stderr.strip()}")
    return zb.parse_figures(proc.stdout, "zq_model rows")


def run():
    corner = zb.corner_from_arguments("The decks that the model reads, then the model's rows, at one corner")
    divbuf, tdcmodel = sources()
    # Run every deck niced, the TDC runs too. In the clean-clone CI run of 240c805 this bench ended 40 minutes
    # before the sign-off did, while its TDC runs shared the cores with the loop's gain runs ahead of the
    # settling runs, the longest chain of the sign-off.
    with zb.Bench("model", corner, long_niceness=zb.SIDE_NICENESS) as bench:
        model = Model(bench)
        model.put("corner_temp_c", corner_temperature(corner), f"corner {corner}, whose temperature the decks run at")

        # the TDC decks first
        jobs = [bench.submit(model.tdc, tdcmodel), bench.submit(model.oscillator), bench.submit(model.others),
                bench.submit(model.divbuf, divbuf)]
        bench.wait(jobs)

    params = model.write(zb.run_folder(corner, "model"))
    figures = rows(params)
    clash = [name for name in figures if name in model.params or name in bench.figures]
    if clash:
        raise zb.BenchError(f"zq_model rows printed {', '.join(clash)}, which the bench prints already")
    for name, (value, source) in model.params.items():
        zb.log(f"model: {name} = {value:.6g} from {source}")
    bench.figures.update({name: value for name, (value, _) in model.params.items()})
    bench.figures.update(figures)
    bench.figures["model_estimated_figures"] = 0
    bench.figures["tdc_model_cpu_s"] = bench.group_cpu("tdc_model")
    bench.figures["supply_runs_cpu_s"] = bench.group_cpu("supply")
    bench.report()


if __name__ == "__main__":
    zb.main("model", run)
