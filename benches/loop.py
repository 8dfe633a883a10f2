#!/usr/bin/env python3
# zarquad closed-loop bench
import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import zqbench as zb  # noqa: E402
import zqtdcmodel as tm  # noqa: E402

FREF = 156.25e6
FNOM = 5.0e9
TREF = 1 / FREF
UI_PS = 1e12 / FNOM
TARGET_ERROR_PS = 50.0
CYCLES = 10

# Settling run length, past the latest hold with room for the other corners
# A hold needs 143 cycles after the gear shift. At the normalized gains on the drawn stage the shifts came at
# cycles 61 and 78 at ff, 105 and 188 at tt and never at ss (clean-clone CI runs of 79087de and 2b4a0f4), so
# 224 cycles give a hold to a shift up to cycle 81. The run is the longest link of the CI, and 270 cycles
# took it past its 90 minutes.
SETTLE_CYCLES = 224
HOLD_CYCLES = 128

# Reference phase step of the step run, which starts in tracking at the lock point
STEP_PS = 50.0
STEP_LEAD = 24
STEP_BEFORE = 16
STEP_AFTER = 24
STEP_AVERAGE = 4
STEP_CYCLE = STEP_LEAD + STEP_BEFORE
STEP_CYCLES = STEP_CYCLE + STEP_AFTER + 1

# Design values for the model's figures that this bench does not measure. The step run places its own
# oscillator line and starts in tracking, so these move only constant offsets of the interval: setting
# them all to other values (band step 30 MHz, lowest band 4.6 GHz, pushing 30 MHz/V, drift 0.3 MHz/K,
# retiming step 204 ps, clock to output 70 ps, TDC offset 10 ps) moved the model's 4-cycle averages
# by 0.45 ps at most, with the ff settling run's line.
MODEL_NOMINAL = {"dco_band_step_mhz": 23.0, "dco_fmin_ghz": 4.62, "dco_push_mhz_per_v": 15.0,
                 "dco_drift_mhz_per_k": 0.0, "div16_restart_cycles": 3, "retime_step_ps": 200.0,
                 "retime_ck2q_ps": 53.0, "tdc_offset_ps": 0.0}

# Reference buffer delay less the behavioural edge's shaping delay, from the settling run at tt
REFERENCE_PATH_PS = 26.0

# Divided edge to the buffered reference edge through the catch flip-flop and ramp, at tt
CATCH_DELAY_PS = 300.0

# Design-nominal figures, which set where the decks place the lock point
TDC_LSB_NOMINAL_PS = 35.3
LOCK_CODE = 4

# Interval at which the TDC word is zero, from the transfer run at tt
LOCK_INTERVAL_ZERO_PS = 150.0
FINE_UNIT_NOMINAL_HZ = 1.0e6

# Preset band nearest 5.0 GHz at each corner, from the DCO bench with the divider as load
PRESET_BAND = {"tt": 17, "ss": 25, "ff": 8}

WANDER_FIGURES = ("locked_wander_ps_pp", "locked_tone_dbc", "locked_tone_mhz")

# Normalization run, zq_tdc_norm's 128 conversions in ABBA blocks at the lock point
# Four decks of two blocks run side by side, each after its own settling conversions, because two decks of about
# 650 CPU s each were the longest link of the gain chain. The split is harmless because every block starts with
# guard samples that the normalization drops.
# The step stays at 32 ps, since 64 ps changed 55 of 128 ramp words at tt for 3 % less CPU.
NORM_CONVERSIONS = 128
NORM_DECKS = 4
NORM_MAX_STEP_PS = 32
NORM_USED = 48
NORM_BENCH = "benches/lib/zq_norm_bench.sv"
NORM_SOURCES = ("rtl/zq_tdc_norm.sv", "rtl/zq_dco_norm.sv", "rtl/zq_divide.sv")
NORM_FIGURES = ("tdc_norm_failed", "tdc_norm_sum", "tdc_gain", "dco_norm_failed", "dco_norm")

# Lock-point ramp ahead of that run, ck0 conversions from three LSB below the estimate to three above
# The drawn fine stage holds one word over a span of intervals. At tt a stop placed from the flash tap, one word
# above the lock point, gave the same ck0 word in all 64 conversions, so the gain rested on a whole-word step.
# The ramp has 32 conversions, 0.19 LSB apart, so the 16-conversion mean covers three LSB of it. With 48 it
# was a fifth of the gain runs' CPU, which comes ahead of the settling run in the CI's longest chain.
LOCATE_CONVERSIONS = 32
LOCATE_SPAN_LSB = 3.0

# Two decks of 16 take every other step of the ramp. More decks would add settling conversions for a link that
# is already shorter than the normalization run.
LOCATE_DECKS = 2

# Fixed step of the whole-deck run; the trapezoidal rule runs an LC tank slow by (w h)^2 / 12 there
# Against 4 ps, 6 ps kept every count, edge and sign figure at tt and ff, moved the correction by 0 and +0.17
# units and the start error by -1.3 and +1.9 ps, for 66 and 64 % of the CPU.
CYCLES_STEP_S = 6e-12

# The step and whole-deck runs yield the cores to the settling run, the longest of the sign-off
# At nice 10 the whole-deck runs were the last runs of the clean-clone CI run of 240c805, ending about 4 minutes
# after the settling runs and the TDC ramps, so they yield as much as the ramps do.
STEP_NICENESS = zb.SIDE_NICENESS


def fit_dco(corner):
    """Frequency against fine code in the preset band, from one DCO run with two codes."""
    coarse = PRESET_BAND[corner]
    figures, cpu, _ = zb.spice("benches/zq_dco.sp", corner, "loop_dco_fit",
                               {**zb.DCO_TWO_CODES, "coarse": coarse, "fineon": 16, "fineon2": 48},
                               required=["dco_f_ghz", "dco_f2_ghz"])
    f16, f48 = figures["dco_f_ghz"] * 1e9, figures["dco_f2_ghz"] * 1e9
    kfine = (f48 - f16) / 32
    return coarse, f16 - 16 * kfine, kfine, cpu


def tdc_lsb(corner):
    """Half-tap delay of the flash at this corner, the TDC word's LSB."""
    figures, cpu, _ = zb.spice(tm.FLASH_DECK, corner, "loop_tdc_flash", {"nconv": tm.FLASH_CONVERSIONS},
                               required=["flash_tap_ps"])
    return figures["flash_tap_ps"] / 2, cpu


def stop_lead(tap_ps):
    return tm.STOP_LEAD_HALF_TAPS * tap_ps / 2


def locate_targets(estimate_ps, tap_ps):
    """Stop targets of the locating ramp, three LSB either side of the estimate."""
    lsb_ps, lead = tap_ps / 2, stop_lead(tap_ps)
    step = 2 * LOCATE_SPAN_LSB * lsb_ps / (LOCATE_CONVERSIONS - 1)
    first = estimate_ps - LOCATE_SPAN_LSB * lsb_ps + lead
    return [(0, first + index * step) for index in range(LOCATE_CONVERSIONS)]


def norm_targets(lock_ps, tap_ps):
    """Stop targets of the normalization run: the lock point, and 200 ps later in the ck180 blocks."""
    start = lock_ps + stop_lead(tap_ps)
    return [(tm.block_sel(index), start + tm.CK180_PS * tm.block_sel(index)) for index in range(NORM_CONVERSIONS)]


def locate(records):
    """Interval at which the ramp's 16-conversion mean word crosses the lock code."""
    lock_ps = tm.lock_interval(records)
    if not math.isfinite(lock_ps):
        raise zb.BenchError(f"the lock code is outside the locating ramp's words "
                            f"{min(r.word for r in records)} to {max(r.word for r in records)}")
    return lock_ps


def norm_rows(records):
    """The normalization's inputs a conversion: sel, phase in sixteenths of an LSB, saturated."""
    if len(records) != NORM_CONVERSIONS:
        raise zb.BenchError(f"{len(records)} conversions for the normalizations, expected {NORM_CONVERSIONS}")
    rows = []
    for index, record in enumerate(records):
        if record.sel != tm.block_sel(index):
            raise zb.BenchError(f"conversion {index} has sel {record.sel}, out of the ABBA pattern")
        rows.append((record.sel, 16 * (record.word - LOCK_CODE), int(record.count in (0, 16))))
    return rows


def normalize(folder, rows, kfine):
    """Register values that zq_tdc_norm and zq_dco_norm set from the run's words and the fitted fine unit."""
    path = folder / "norm_words.txt"
    path.write_text("sel phase saturated\n" + "".join(f"{s} {p} {q}\n" for s, p, q in rows))

    # Run the RTL itself on the words
    bench = folder / "norm.vvp"
    sources = [str(zb.ROOT / NORM_BENCH)] + [str(zb.ROOT / name) for name in NORM_SOURCES]
    for command in (["iverilog", "-g2012", "-s", "zq_norm_bench", "-o", str(bench), *sources],
                    ["vvp", "-n", str(bench), f"+in={path}", f"+kfine={kfine:.6e}"]):
        proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if proc.returncode != 0:
            raise zb.BenchError(f"{command[0]} failed: {proc.stdout.strip()[-400:]}")
    printed = {}
    for line in proc.stdout.splitlines():
        match = zb.zqspice.FIGURE.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    if printed.get("tdc_norm_failed") == 1:
        raise zb.BenchError(f"zq_tdc_norm failed on the run's words (sum {printed.get('tdc_norm_sum')})")
    if printed.get("dco_norm_failed") == 1:
        raise zb.BenchError("zq_dco_norm failed at the fitted fine unit")
    missing = [name for name in NORM_FIGURES if name not in printed]
    if missing:
        raise zb.BenchError(f"the normalization bench printed no {', '.join(missing)}")
    return {name: int(printed[name]) for name in NORM_FIGURES}


def gains_from(printed, kfine, flash_lsb_ps, rows):
    """Gains the logic is built with, and how they compare with the flash tap and the design loop gain."""
    tdc_gain, dco_norm = printed["tdc_gain"], printed["dco_norm"]
    lsb_ps = tdc_gain * UI_PS / 65536
    unit_hz = FREF * 64 / dco_norm
    step_lsb_ps = UI_PS * 16 * NORM_USED / printed["tdc_norm_sum"]
    words_a = [phase / 16 + LOCK_CODE for sel, phase, _ in rows if sel == 0]
    gains = {
        "tdc_gain": tdc_gain,
        "dco_norm": dco_norm,
        "lsb_reg": round(lsb_ps * 256),
        "lsb_ps": lsb_ps,
        "figures": {
            "gain_tdc_lsb_ps": lsb_ps,
            "gain_flash_tap_lsb_ps": flash_lsb_ps,
            "gain_flash_error_pct": 100 * (flash_lsb_ps / lsb_ps - 1),
            "gain_dco_unit_mhz": unit_hz / 1e6,
            "gain_tdc_reg": tdc_gain,
            "gain_dco_reg": dco_norm,
            "gain_lock_word": sum(words_a) / len(words_a),
            "gain_loop_ratio": (lsb_ps / step_lsb_ps) * (kfine / unit_hz),
            "gain_nominal_loop_ratio": (TDC_LSB_NOMINAL_PS / step_lsb_ps) * (kfine / FINE_UNIT_NOMINAL_HZ),
        },
    }
    return gains


def measure_gains(corner, pool, flash_lsb_ps, estimate_ps, fit):
    """Lock point and normalization runs beside the DCO fit, then both normalizations on the RTL."""
    tap_ps = 2 * flash_lsb_ps
    runner = tm.Runner(corner)
    ramp = tm.run_tdc(runner, "loop_tdc_locate", locate_targets(estimate_ps, tap_ps), LOCATE_DECKS, tap_ps, pool,
                      interleave=True, max_step_ps=NORM_MAX_STEP_PS)
    cpu_locate = runner.total("loop_tdc_locate", LOCATE_DECKS)
    lock_ps = locate(ramp)
    zb.log(f"gains: lock point at {lock_ps:.1f} ps against {estimate_ps:.1f} ps from the flash tap")

    # Time the normalization run, the longest link of the chain
    started = time.monotonic()
    records = tm.run_tdc(runner, "loop_tdc_norm", norm_targets(lock_ps, tap_ps), NORM_DECKS, tap_ps, pool,
                         max_step_ps=NORM_MAX_STEP_PS)
    cpu_norm = runner.total("loop_tdc_norm", NORM_DECKS)
    zb.log(f"gains: normalization run in {NORM_DECKS} decks, {cpu_norm:.0f} CPU s, "
           f"{time.monotonic() - started:.0f} s wall")
    coarse, fzero, kfine, cpu_fit = fit.result()
    rows = norm_rows(records)
    printed = normalize(zb.run_folder(corner, "loop_gains"), rows, kfine)
    gains = gains_from(printed, kfine, flash_lsb_ps, rows)
    gains["figures"].update({"gain_lock_interval_ps": lock_ps, "gain_lock_estimate_ps": estimate_ps,
                             "gain_cpu_s": cpu_locate + cpu_norm})
    return (coarse, fzero, kfine, cpu_fit), gains, cpu_locate + cpu_norm


def build_logic(folder, coarse, fine_preset, gains, start_gear=0):
    parameters = {
        "COARSE_PRESET": coarse,
        "FINE_PRESET": round(fine_preset * 32),
        "TDC_GAIN": gains["tdc_gain"],
        "DCO_NORM": gains["dco_norm"],
        "LSB_PS": gains["lsb_reg"],
        "LOCK_CODE": LOCK_CODE,
        "START_GEAR": start_gear,
    }
    args = ["bash", str(zb.ROOT / "scripts/build_logic.sh"), str(folder / "zq_cosim.vvp")]
    for name, value in parameters.items():
        args += ["-P", f"{name}={value}"]
    proc = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise zb.BenchError(f"logic build failed: {proc.stdout}")


def read_trace(folder):
    rows = []
    path = folder / "logic_trace.txt"
    if not path.exists():
        raise zb.BenchError(f"no logic trace in {folder}")
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 9:
            raise zb.BenchError(f"garbled trace line in {path}: {line}")
        rows.append({"cycle": int(fields[0]), "phase": int(fields[1]), "saturated": int(fields[2]),
                     "gear": int(fields[3]), "fine": int(fields[4]), "dith": int(fields[5]),
                     "word": float(fields[6]), "clamped": int(fields[7])})
    return rows


def word_figures(words):
    """Swing of the tracking word and the amplitude of its tone at fref/2, in fine units."""
    if len(words) < 2:
        raise zb.BenchError(f"too few tracking words for the tone: {len(words)}")
    tone = abs(sum(word if index % 2 == 0 else -word for index, word in enumerate(words))) / len(words)
    return {"settle_word_swing_units": max(words) - min(words), "settle_tone_units": tone}


def hold_codes(window):
    """DCO code applied in each cycle of the hold, in fine units."""
    return [r["fine"] + r["dith"] for r in window]


def wander_figures(folder, codes, kfine):
    """Locked wander and largest tone of the hold's codes, from zq_wander at the fitted fine unit."""
    path = folder / "hold_codes.txt"
    path.write_text("".join(f"{code}\n" for code in codes))
    printed, _ = zb.tool("zq_wander", path, "--unit-hz", f"{kfine:.6e}")
    missing = [name for name in WANDER_FIGURES if name not in printed]
    if missing:
        raise zb.BenchError(f"zq_wander printed no {', '.join(missing)}")
    return {name: printed[name] for name in WANDER_FIGURES}


def behavioural_run(corner, name, coarse, fzero, kfine, gains, lock_interval_ps, start_error_ps, cycles, start_gear,
                    step_cycle=None, niceness=0):
    """One run of the settling deck: behavioural oscillator and dividers, TDC and logic as built."""
    fine_preset = (FNOM - fzero) / kfine
    folder = zb.run_folder(corner, name)
    build_logic(folder, coarse, fine_preset, gains, start_gear)

    # place the first divided edge the lock interval plus the start error after the reference
    tref0 = 3.2e-9
    interval = (lock_interval_ps + start_error_ps + REFERENCE_PATH_PS) * 1e-12
    phase0 = -(tref0 + interval) * FREF
    phase0 -= math.floor(phase0)
    params = {"fzero": f"{fzero:.6e}", "kfine": f"{kfine:.6e}", "phase0": f"{phase0:.9f}",
              "tref0": f"{tref0:.4e}", "trelease": f"{tref0 + 2.5 * TREF:.4e}",
              "tstop": f"{tref0 + cycles * TREF:.4e}"}
    if step_cycle is not None:
        params.update({"jump": f"{STEP_PS:.1f}p", "tjump": f"{tref0 + step_cycle * TREF - 1.5e-9:.6e}"})
    return zb.spice("benches/loop_settle.sp", corner, name, params, niceness=niceness)


def settle_run(corner, coarse, fzero, kfine, gains, lock_interval_ps):
    """Acquisition from the start error, the gear shift and the hold."""
    lsb_ps = gains["lsb_ps"]
    _, cpu, folder = behavioural_run(corner, "loop_settle", coarse, fzero, kfine, gains, lock_interval_ps,
                                     TARGET_ERROR_PS, SETTLE_CYCLES, start_gear=0)

    # judge the trace: shift to tracking, then 128 cycles of 16-sample average within 15 ps
    trace = read_trace(folder)
    shift = next((r["cycle"] for r in trace if r["gear"] == 1), None)
    errors = folder / "phase_error_ps.txt"
    after = [r for r in trace if shift is not None and shift <= r["cycle"]]
    errors.write_text("".join(f"{r['phase'] * lsb_ps:.3f}\n" for r in after))
    figures = {"settle_shift_cycle": -1 if shift is None else shift, "settle_held": 0}
    window = []
    if after:
        settled, _ = zb.tool("zq_settle", errors, "--avg", 16, "--window", 15, "--hold", HOLD_CYCLES)
        start = settled.get("settle_cycle", -1)
        window = after[int(start):int(start) + HOLD_CYCLES] if start >= 0 else []
        clamped = any(r["clamped"] for r in window)
        figures["settle_held"] = int(settled.get("held", 0) == 1 and not clamped)
        figures["settle_worst_avg_ps"] = settled.get("worst_avg", float("nan"))
        figures["settle_hold_start_cycle"] = shift + start if start >= 0 else -1
        if window:
            figures.update(word_figures([r["word"] for r in window]))

    # wander over the same hold, left out where there is none so that its rows fail
    if window:
        try:
            figures.update(wander_figures(folder, hold_codes(window), kfine))
            zb.log(f"settle: locked wander {figures['locked_wander_ps_pp']:.2f} ps pp, largest tone "
                   f"{figures['locked_tone_dbc']:.1f} dBc at {figures['locked_tone_mhz']:.2f} MHz")
        except zb.BenchError as error:
            print(f"loop: no locked wander: {error}", file=sys.stderr)
    else:
        print("loop: no locked wander: the settling run has no hold window", file=sys.stderr)

    _, rows = zb.tool("zq_interval", folder / "waves.txt", "--start", "v(ref)", "--stop", "v(fb)")
    figures["settle_start_error_ps"] = float(rows[0][0]) - lock_interval_ps
    return figures, cpu


def step_response(intervals):
    """Interval change from its mean over the cycles before the step, for the cycles after it."""
    if len(intervals) < STEP_BEFORE + STEP_AFTER:
        raise zb.BenchError(f"step response needs {STEP_BEFORE + STEP_AFTER} cycles, got {len(intervals)}")
    base = sum(intervals[:STEP_BEFORE]) / STEP_BEFORE
    return [v - base for v in intervals[STEP_BEFORE:STEP_BEFORE + STEP_AFTER]]


def moving_average(values, length):
    return [sum(values[i:i + length]) / length for i in range(len(values) - length + 1)]


def step_error_pct(measured, model):
    """Largest gap of the two responses, each averaged over STEP_AVERAGE cycles, as a share of the step."""
    gaps = [abs(a - b) for a, b in zip(moving_average(measured, STEP_AVERAGE), moving_average(model, STEP_AVERAGE))]
    return 100 * max(gaps) / STEP_PS


def model_step(corner, folder, fzero, kfine, gains, flash_lsb_ps, lock_interval_ps, fine_preset):
    """The model's interval error around the same reference step, one value a cycle."""
    exe = zb.BIN / "zq_model"
    if not exe.exists():
        raise zb.BenchError(f"missing {exe}: run make model-bin")

    # hand the model this bench's own figures under the block benches' names, and design values
    measured = {"dco_fine_unit_mhz": kfine / 1e6, "flash_tap_ps": 2 * flash_lsb_ps,
                "corner_temp_c": zb.zqspice.corners()[corner]["temp"]}
    params = folder / "model_params.txt"
    params.write_text("".join(f"{name} = {value:.6g}\n" for name, value in {**MODEL_NOMINAL, **measured}.items()))
    args = [str(exe), "step", "--params", str(params), "--fzero", f"{fzero:.6e}", "--kfine", f"{kfine:.6e}",
            "--lsb-ps", f"{gains['lsb_ps']:.4f}", "--lock-interval-ps", f"{lock_interval_ps:.3f}",
            "--fine-preset", f"{fine_preset:.4f}", "--step-ps", f"{STEP_PS:g}",
            "--before", str(STEP_BEFORE), "--after", str(STEP_AFTER), "--tdc-gain", str(gains["tdc_gain"]),
            "--dco-norm", str(gains["dco_norm"]), "--lsb-reg", str(gains["lsb_reg"])]
    proc = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if proc.returncode != 0:
        raise zb.BenchError(f"zq_model step failed: {proc.stderr.strip()}")

    errors = []
    for line in proc.stdout.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            errors.append(float(fields[1]))
        except (IndexError, ValueError):
            raise zb.BenchError(f"garbled zq_model step line: {line}")
    # the model may print the step's own cycle too; the first STEP_BEFORE rows are always before it
    return step_response(errors)


def step_run(corner, coarse, fzero, kfine, gains, flash_lsb_ps, lock_interval_ps):
    """A 50 ps reference step from tracking at the lock point, against the model's response."""
    _, cpu, folder = behavioural_run(corner, "loop_step", coarse, fzero, kfine, gains, lock_interval_ps, 0.0,
                                     STEP_CYCLES, start_gear=2, step_cycle=STEP_CYCLE, niceness=STEP_NICENESS)
    _, rows = zb.tool("zq_interval", folder / "waves.txt", "--start", "v(ref)", "--stop", "v(fb)")
    intervals = [float(r[0]) for r in rows[STEP_CYCLE - STEP_BEFORE:STEP_CYCLE + STEP_AFTER]]
    measured = step_response(intervals)
    figures = {"step_start_error_ps": float(rows[0][0]) - lock_interval_ps,
               "step_peak_ps": max(measured, key=abs),
               "step_last_ps": sum(measured[-STEP_AVERAGE:]) / STEP_AVERAGE}
    (folder / "step_response_ps.txt").write_text("".join(f"{v:.3f}\n" for v in measured))
    try:
        model = model_step(corner, folder, fzero, kfine, gains, flash_lsb_ps, lock_interval_ps,
                           (FNOM - fzero) / kfine)
    except zb.BenchError as error:
        print(f"loop: no step_error_pct: {error}", file=sys.stderr)
        return figures, cpu
    figures["step_error_pct"] = step_error_pct(measured, model)
    return figures, cpu


def cycles_run(corner, coarse, fzero, kfine, gains, lock_interval_ps, scale):
    """Ten reference cycles of the whole transistor deck, started in lock."""
    slow = (2 * math.pi * FNOM * CYCLES_STEP_S) ** 2 / 12
    fine_preset = (FNOM / (1 - slow) - fzero) / kfine

    # the first divided edge after tprobe starts the reference, tlead later
    tprobe = 2e-9
    tlead = TREF - (lock_interval_ps + TARGET_ERROR_PS + CATCH_DELAY_PS * scale) * 1e-12
    folder = zb.run_folder(corner, "loop_cycles")
    build_logic(folder, coarse, fine_preset, gains)
    params = {"tprobe": f"{tprobe:.4e}", "tlead": f"{tlead:.6e}",
              "tstop": f"{tprobe + TREF + tlead + (CYCLES + 0.6) * TREF:.4e}", "tstep": f"{CYCLES_STEP_S:.3e}"}
    _, cpu, folder = zb.spice("benches/loop_cycles.sp", corner, "loop_cycles", params, niceness=STEP_NICENESS)

    _, rows = zb.tool("zq_interval", folder / "waves.txt", "--start", "v(ref)", "--stop", "v(fb)")
    values = [float(r[0]) for r in rows]
    ref_edges = [float(r[0]) for r in zb.tool("zq_edges", folder / "waves.txt", "v(ref)")[1]]
    fb_all = [float(r[0]) for r in zb.tool("zq_edges", folder / "waves.txt", "v(fb)")[1]]
    counts = [sum(1 for t in fb_all if a <= t < b) for a, b in zip(ref_edges, ref_edges[1:])]

    # judge the sign on the TDC's own words, since the lock interval in ps is an estimate
    trace = read_trace(folder)
    error_start = values[0] - lock_interval_ps if values else float("nan")
    error_end = values[-1] - lock_interval_ps if values else float("nan")
    early = [r["phase"] for r in trace[2:6]]
    phase_start = sum(early) / len(early) if early else 0.0
    # Each word follows its conversion a cycle later and carries that sample's proportional kick, so a
    # single word can lie on either side of the integrator; the mean word after the first conversion less
    # the preset is the correction.
    later = [r["word"] for r in trace[3:]]
    correction = sum(later) / len(later) - trace[0]["word"] if later else 0.0
    sign_ok = int(phase_start * correction * kfine > 0)
    figures = {
        "cycles_count": len(counts),
        "cycles_edges_min": min(counts) if counts else 0,
        "cycles_edges_max": max(counts) if counts else 0,
        "cycles_start_error_ps": error_start,
        "cycles_start_phase_lsb": phase_start,
        "cycles_end_error_ps": error_end,
        "cycles_correction_units": correction,
        "cycles_sign_ok": sign_ok,
    }
    figures["cycles_ok"] = int(len(counts) >= CYCLES - 1 and min(counts or [0]) == 1
                               and max(counts or [0]) == 1 and sign_ok == 1)
    return figures, cpu


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt")
    args = parser.parse_args()
    corner = args.corner
    started = time.monotonic()

    figures = {}
    cpu = 0.0
    # Leave a thread for the DCO fit beside every normalization deck, so none of them waits for another
    with ThreadPoolExecutor(max_workers=NORM_DECKS + 1) as pool:
        fit = pool.submit(fit_dco, corner)
        flash_lsb_ps, cpu_tdc = pool.submit(tdc_lsb, corner).result()

        # gate delays scale alike at a corner, so the tt offsets follow the tap
        scale = flash_lsb_ps / TDC_LSB_NOMINAL_PS
        lock_interval_ps = LOCK_INTERVAL_ZERO_PS * scale + LOCK_CODE * flash_lsb_ps
        (coarse, fzero, kfine, cpu_fit), gains, cpu_norm = measure_gains(corner, pool, flash_lsb_ps,
                                                                          lock_interval_ps, fit)
        cpu += cpu_fit + cpu_tdc + cpu_norm
        zb.log(f"fit: coarse {coarse}, f(0) {fzero / 1e9:.5f} GHz, {kfine / 1e6:.3f} MHz a unit, "
               f"flash tap LSB {flash_lsb_ps:.2f} ps")
        zb.log(f"gains: TDC {gains['tdc_gain']} ({gains['lsb_ps']:.2f} ps), DCO {gains['dco_norm']} "
               f"({gains['figures']['gain_dco_unit_mhz']:.3f} MHz), run of {cpu_norm:.0f} CPU s")
        figures.update({"fit_coarse": coarse, "fit_kfine_mhz": kfine / 1e6})
        figures.update(gains["figures"])

        # place every deck from the lock point that the ramp found, not from the tap's estimate
        lock_interval_ps = gains["figures"]["gain_lock_interval_ps"]

        # start all three at once; nice keeps the settling run on its core
        settle = pool.submit(settle_run, corner, coarse, fzero, kfine, gains, lock_interval_ps)
        step = pool.submit(step_run, corner, coarse, fzero, kfine, gains, flash_lsb_ps, lock_interval_ps)
        cycles = pool.submit(cycles_run, corner, coarse, fzero, kfine, gains, lock_interval_ps, scale)
        for job in (settle, cycles):
            result, job_cpu = job.result()
            figures.update(result)
            cpu += job_cpu
        try:
            result, job_cpu = step.result()
            figures.update(result)
            cpu += job_cpu
        except zb.BenchError as error:
            print(f"loop: no step figures: {error}", file=sys.stderr)
    figures["locked"] = int(figures.get("settle_held", 0) == 1 and figures.get("cycles_ok", 0) == 1)
    figures["cpu_s"] = cpu
    figures["wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except zb.BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
