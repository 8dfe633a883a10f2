#!/usr/bin/env python3
# zarquad logic bench
import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/bin/zq_model"
CASES = ROOT / "tests/cases"
MISSES = CASES / "logic_misses.txt"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

LOCK_LIMIT_US = 20.0
TDC_GAIN_TOLERANCE = 0.03
DCO_GAIN_TOLERANCE = 0.05
LOCK_WINDOW_CYCLES = 144
DRIFT_LEG_CYCLES = 100000
TAP_DRIFT_CYCLES = 50000

# sequencer state codes in the status register: DCO gain normalization, tracking with lock detection
STATE_DCO_NORM = 7
STATE_TRACK = 9

# parameter changes from the command line, applied at every corner
OVERRIDES = {}


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def params_file(corner):
    path = CASES / f"params_{corner}.txt"
    if not path.exists():
        raise BenchError(f"missing parameter file {path}")
    if not OVERRIDES:
        return path

    # a later line wins, so the overrides are appended to a copy
    folder = ROOT / "build/logic"
    folder.mkdir(parents=True, exist_ok=True)
    changed = folder / path.name
    extra = "".join(f"{name} = {value}\n" for name, value in OVERRIDES.items())
    changed.write_text(path.read_text() + "# overrides from the command line\n" + extra)
    return changed


def run_case(corner, **options):
    """Run one model case and return its figures."""
    if not MODEL.exists():
        raise BenchError(f"missing {MODEL}: run make model-bin")
    args = [str(MODEL), "case", "--params", str(params_file(corner)), "--tdc-noise", "1"]
    for name, value in options.items():
        args += ["--" + name.replace("_", "-"), str(value)]
    proc = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if proc.returncode != 0:
        raise BenchError(f"zq_model case failed: {proc.stderr.strip()}")
    figures = {}
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line)
        if not m:
            raise BenchError(f"unparsed model line: {line}")
        figures[m.group(1)] = float(m.group(2))
    return figures


# judges: each returns a list of reasons, empty when the case passes
def cause(f):
    """Error cause field of the status register."""
    return (int(f["final_status"]) >> 8) & 7


def locks_cleanly(f):
    reasons = []
    if f["locked"] != 1:
        reasons.append("never locked" + (f" (error, cause {cause(f)})" if f["error"] else ""))
    elif f["lock_us"] > LOCK_LIMIT_US:
        reasons.append(f"lock after {f['lock_us']:.2f} us")
    elif f["error"]:
        reasons.append("error bit set")
    return reasons


def gains_normalized(f):
    reasons = []
    tdc = f["tdc_gain_reg"] / f["tdc_gain_true"] - 1
    dco = f["dco_norm_reg"] / f["dco_norm_true"] - 1
    if abs(tdc) > TDC_GAIN_TOLERANCE:
        reasons.append(f"TDC gain off by {100 * tdc:+.1f} %")
    if abs(dco) > DCO_GAIN_TOLERANCE:
        reasons.append(f"DCO gain off by {100 * dco:+.1f} %")
    return reasons


def cold_start(f):
    return locks_cleanly(f) + (gains_normalized(f) if f["locked"] else [])


def calibration_fails(f):
    reasons = []
    if f["error"] != 1:
        reasons.append("error bit not set")
    if f["locked"] == 1:
        reasons.append("declared lock")
    return reasons


def gear_shift(f):
    reasons = locks_cleanly(f)
    if f["tracking_cycle"] < 0:
        reasons.append("never shifted to tracking")
    elif f["shift_after_ps"] > f["shift_before_ps"]:
        reasons.append(f"averaged error {f['shift_after_ps']:.1f} ps after the shift, "
                       f"{f['shift_before_ps']:.1f} ps before")
    return reasons


def lock_window(f):
    reasons = locks_cleanly(f)
    track = f.get(f"state{STATE_TRACK}_first", -1)
    if f["locked"] == 1 and f["lock_cycle"] - track > LOCK_WINDOW_CYCLES:
        reasons.append(f"lock {f['lock_cycle'] - track:.0f} cycles after lock detection starts")
    return reasons


def holds_lock(f):
    reasons = locks_cleanly(f)
    if f["lost_lock"] > 0 or f["still_locked"] != 1:
        reasons.append(f"lost lock {f['lost_lock']:.0f} times")
    return reasons


def drift(f):
    reasons = holds_lock(f)
    if f["band_changes"] < 1:
        reasons.append("no band change")
    return reasons


def tap_drift(f):
    return holds_lock(f) + gains_normalized(f)


def no_saturation_in_dco_norm(f):
    reasons = locks_cleanly(f)
    key = f"state{STATE_DCO_NORM}_saturated"
    if f.get(f"state{STATE_DCO_NORM}_cycles", 0) == 0:
        reasons.append("no DCO normalization seen")
    elif f[key] > 0:
        reasons.append(f"{f[key]:.0f} saturated samples in the DCO normalization")
    return reasons


def no_saturation_after_restart(f):
    reasons = locks_cleanly(f)
    if f["saturated_after_restart"] > 0:
        reasons.append(f"{f['saturated_after_restart']:.0f} saturated samples after the restart")
    return reasons


def cases():
    """(id, corner, options, judge, figures to print)"""
    listed = []
    for corner in ("tt", "ss", "ff"):
        for quarter in range(4):
            for seed in (1, 2, 3):
                listed.append((f"cold-{corner}-q{quarter}-s{seed}", corner,
                               {"shift_steps": quarter / 4, "seed": seed}, cold_start, ["lock_us", "lock_band"]))
    listed.append(("cold-tt-step0.9", "tt", {"shift_steps": 0.9}, cold_start, ["lock_us", "lock_band"]))

    listed += [
        ("cal-dead-tdc", "tt", {"dead_tdc": 1}, calibration_fails, ["error_cycle"]),
        ("cal-tdc-gain-high", "tt", {"lsb_ps": 100}, calibration_fails, ["error_cycle"]),
        ("cal-dco-gain-low", "tt", {"unit_scale": 0.4}, calibration_fails, ["error_cycle"]),
        ("cal-bands-unreachable", "tt", {"step_scale": 3.0, "shift_steps": 0.5}, calibration_fails,
         ["error_cycle"]),
    ]

    for seed in (1, 2, 3):
        listed.append((f"gear-shift-s{seed}", "tt", {"seed": seed}, gear_shift, ["shift_before_ps", "shift_after_ps"]))

    for lsb in (30, 54):
        for quarter in range(4):
            listed.append((f"lock-window-{lsb}ps-o{quarter}", "tt", {"lsb_ps": lsb, "origin_ps": lsb * quarter / 4},
                           lock_window, ["lock_cycle", f"state{STATE_TRACK}_first"]))

    for corner in ("tt", "ss", "ff"):
        listed.append((f"drift-{corner}", corner,
                       {"start_temp": -40, "ramp": "125,-40", "ramp_cycles": DRIFT_LEG_CYCLES,
                        "after_lock": 2 * DRIFT_LEG_CYCLES},
                       drift, ["band_changes", "worst_average_after_lock_ps", "worst_after_lock_ps"]))

    for share in (-0.2, 0.2):
        listed.append((f"tap-drift-{share:+.0%}", "tt",
                       {"tap_drift": share, "ramp_cycles": TAP_DRIFT_CYCLES, "after_lock": TAP_DRIFT_CYCLES},
                       tap_drift, ["tdc_gain_reg", "tdc_gain_true"]))

    for corner in ("tt", "ss", "ff"):
        listed.append((f"tap-hold-{corner}", corner, {"after_lock": TAP_DRIFT_CYCLES}, tap_drift,
                       ["tdc_gain_reg", "tdc_gain_true"]))

    for corner in ("tt", "ss", "ff"):
        listed.append((f"dco-norm-{corner}", corner, {}, no_saturation_in_dco_norm,
                       [f"state{STATE_DCO_NORM}_saturated"]))

    for units in (-12, 12):
        listed.append((f"offset{units:+d}", "tt", {"lock_offset_units": units}, cold_start, ["lock_us"]))
        listed.append((f"offset{units:+d}-unit-low", "tt", {"lock_offset_units": units, "unit_scale": 0.85},
                       cold_start, ["lock_us"]))

    for corner in ("tt", "ss", "ff"):
        for shift in (-0.4, 0.4):
            listed.append((f"residual-{corner}{shift:+.1f}", corner, {"shift_steps": shift},
                           no_saturation_after_restart, ["saturated_after_restart", "lock_us"]))
    return listed


def read_misses():
    misses = {}
    if not MISSES.exists():
        raise BenchError(f"missing list of misses {MISSES}")
    for line in MISSES.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        case_id, _, reason = line.partition(" ")
        misses[case_id] = reason.strip()
    return misses


def reset_unknowns():
    script = ROOT / "tests/rtl/reset.sh"
    if not script.exists():
        raise BenchError(f"missing reset test {script}")
    log("reset test in Icarus")
    proc = subprocess.run(["bash", str(script)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=ROOT)
    found = [FIGURE.match(line) for line in proc.stdout.splitlines()]
    values = [float(m.group(2)) for m in found if m and m.group(1) == "reset_unknowns"]
    if proc.returncode != 0:
        raise BenchError(f"reset test failed:\n{proc.stdout}")
    if not values:
        raise BenchError("reset test printed no reset_unknowns")
    return values[-1]


def main():
    parser = argparse.ArgumentParser(description="Logic bench, the loops closed around the model")
    parser.add_argument("--only", help="run only the cases whose id starts with this")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a model parameter at every corner, to explore past a known miss")
    args = parser.parse_args()
    for item in args.set:
        name, equals, value = item.partition("=")
        if not equals or not name.strip():
            raise BenchError(f"--set wants NAME=VALUE, got {item}")
        OVERRIDES[name.strip()] = value.strip()
        log(f"parameter {name.strip()} set to {value.strip()} at every corner")

    start = time.process_time()
    started = time.monotonic()
    misses = read_misses()
    failures, missed, passed = [], [], 0
    for case_id, corner, options, judge, shown in cases():
        if args.only and not case_id.startswith(args.only):
            continue
        figures = run_case(corner, **options)
        reasons = judge(figures)
        detail = ", ".join(f"{name} {figures.get(name, float('nan')):.4g}" for name in shown)
        if not reasons:
            passed += 1
            note = " (listed as a miss, now passes)" if case_id in misses else ""
            log(f"pass {case_id}: {detail}{note}")
        elif case_id in misses:
            missed.append(case_id)
            log(f"listed miss {case_id}: {'; '.join(reasons)} ({misses[case_id]})")
        else:
            failures.append(case_id)
            log(f"FAIL {case_id}: {'; '.join(reasons)}; {detail}")

    unknowns = reset_unknowns()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime

    for case_id in missed:
        print(f"# listed miss: {case_id}: {misses[case_id]}")
    if OVERRIDES:
        print(f"# parameters changed: {', '.join(f'{k} = {v}' for k, v in OVERRIDES.items())}")
    print(f"cases = {passed + len(missed) + len(failures)}")
    print(f"passed = {passed}")
    print(f"listed_misses = {len(missed)}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns:g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
