#!/usr/bin/env python3
# Block benches at the corner crossings
import argparse
import datetime
import json
import math
import resource
import subprocess
import sys
import threading
from pathlib import Path

import zqbench as zb
import zqspice

sys.path.insert(0, str(zb.ROOT / "benches"))
import blocks  # noqa: E402

# Crossings of the specification's ranges: MOS corner, supply, temperature and passives' corner
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "passives": "wcs"},
    "fast_hot_low": {"process": "ff", "vdd": 1.14, "temp": 125, "passives": "bcs"},
    "ss_bcs": {"process": "ss", "vdd": 1.14, "temp": 125, "passives": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "passives": "wcs"},
}

FOLDER = zb.ROOT / "build/crossings"
EXTRACTED = zb.ROOT / "build/extracted/zq_tdc_fine.spice"
DRAWN_CELL = "zq_tdc_fine"
SLOTS = 2

# Whole-TDC conversions: two to settle, then ten intervals in 140 ps steps, wider than any flash tap
# (at most 99 ps at these crossings), so the count must rise at every step until it saturates
TDC_DECK = "benches/zq_tdc.sp"
TDC_SETTLE = 2
TDC_PARAMS = {"nconv": 12, "first": "20p", "step": "140p"}
FLASH_TAPS = 16
REFERENCE_PERIOD_NS = 6.4

# Block decks, each with its bench name; the oscillator runs through blocks.Blocks
DECKS = {
    "div2": blocks.DECKS["div2"][:2],
    "buffer": blocks.DECKS["buffer"][:2],
    "div16": blocks.DECKS["div16"][:2],
    "retime": blocks.RETIME[:2],
    "iref": blocks.DECKS["iref"][:2],
    "pfd": blocks.DECKS["pfd"][:2],
    "flash": blocks.DECKS["flash"][:2],
    "fine": ("benches/zq_tdc_fine.sp", None),
    "coil": blocks.DECKS["coil"][:2],
}
ORDER = ["dco", "div2", "buffer", "div16", "retime", "iref", "pfd", "flash", "fine", "tdc", "coil"]

# Checks: figure, test, bound, kind and the pending key that already holds a miss at the CI corners.
# A failed "works" check or a missing figure means the block stops working there, and a failed "row"
# check that it misses a row or a stated target.
CHECKS = {
    "dco": [
        ("dco_fmin_ghz", "<=", 4.90, "row", None),
        ("dco_fmax_ghz", ">=", 5.10, "row", None),
        ("dco_overlap_pct", ">=", 10, "row", None),
        ("dco_vstress_v", "<=", 1.5, "row", None),
        ("dco_push_mhz_per_v", "<=", 44, "row", None),
    ],
    "div2": [
        ("fin_min_ghz", "<=", 4.90, "works", None),
        ("fin_max_ghz", ">=", 5.10, "works", None),
        ("iq_err_deg", "<=", 2.5, "row", None),
    ],
    "buffer": [
        ("rise_ps", "present", None, "works", None),
        ("fall_ps", "present", None, "works", None),
        ("duty_pct", "within", (40, 60), "works", None),
        ("delay_ps", "<=", 100, "row", "review_phase_buffer_budget"),
        ("push_fs_per_mv", "abs<=", 200, "row", "review_phase_buffer_budget"),
    ],
    "div16": [
        ("div16_works", "==", 1, "works", None),
        ("div16_restart_cycles", "==", 3, "works", None),
        ("div16_ck2q_ps", "<", 250, "row", None),
    ],
    "retime": [
        ("retime_fb_rises", "==", 4, "works", None),
        ("retime_step_ps", "within", (195, 205), "row", None),
        ("retime_setup_slack_ps", ">=", 30, "row", None),
        ("retime_hold_slack_ps", ">=", 30, "row", None),
        ("retime_ck2q_ps", "<", 80, "row", None),
    ],
    "iref": [
        ("iref_startup_ns", "present", None, "works", None),
        ("iref_dco_ua", "present", None, "works", None),
        ("iref_cml_ua", "present", None, "works", None),
        ("iref_buf_ua", "present", None, "works", None),
    ],
    "pfd": [
        ("pfd_read_errors", "==", 0, "works", None),
        ("pfd_reset_ps", "<", 200, "row", None),
    ],
    "flash": [
        ("flash_resets", ">", 0, "works", None),
        ("flash_reset_after_rs_ps", ">", 0, "works", None),
        ("flash_reset_start_ps", ">=", 500, "row", None),
        ("flash_reset_end_ps", ">=", 1000, "row", None),
    ],
    "fine": [
        ("fine_release_ns", "<", REFERENCE_PERIOD_NS, "works", "review_fine_error_write"),
        ("fine_g_delay_min_ns", "present", None, "works", None),
    ],
    "tdc": [
        ("tdc_conversions", "==", TDC_PARAMS["nconv"] - TDC_SETTLE, "works", None),
        ("tdc_count_falls", "==", 0, "works", None),
        ("tdc_count_stalls", "==", 0, "works", None),
    ],
    "coil": [
        ("coil_l_nh", "present", None, "works", None),
        ("coil_q", "present", None, "works", None),
    ],
}

# Figures printed beside the checked ones
SHOWN = {
    "dco": ["dco_band_step_mhz", "dco_fine_unit_mhz", "dco_push_band", "dco_power_mw"],
    "div2": ["iq_swing_v", "div_power_mw"],
    "buffer": ["power_mw"],
    "div16": ["div16_fmax_ghz", "div16_power_mw"],
    "retime": ["retime_flop2_margin_ps", "retime_power_mw"],
    "iref": ["iref_dco_push_pct_per_v", "iref_power_mw"],
    "pfd": [],
    "flash": ["flash_tap_ps", "flash_range_ps"],
    "fine": ["fine_g_delay_max_ns", "fine_power_mw"],
    "tdc": ["tdc_count_first", "tdc_count_last", "tdc_interval_first_ps", "tdc_interval_last_ps", "tdc_power_mw"],
    "coil": [],
}


def check(figures, figure, test, bound):
    """Whether one figure passes its test; a missing or non-finite figure never does."""
    value = figures.get(figure)
    if value is None or not math.isfinite(value):
        return False
    if test == "present":
        return True
    if test == "within":
        return bound[0] <= value <= bound[1]
    if test == "abs<=":
        return abs(value) <= bound
    return {"<=": value <= bound, ">=": value >= bound, "<": value < bound, ">": value > bound,
            "==": value == bound}[test]


def describe(figure, test, bound):
    if test == "present":
        return f"{figure} measured"
    if test == "within":
        return f"{figure} within {bound[0]:g} to {bound[1]:g}"
    if test == "abs<=":
        return f"|{figure}| <= {bound:g}"
    return f"{figure} {test} {bound:g}"


def judge(block, figures, error=None):
    """Verdict of one block at one crossing: pass, misses or fails, with the checks that did not pass."""
    if block not in CHECKS:
        raise KeyError(f"no checks for block {block}")
    failed = []
    verdict = "pass"
    if error:
        failed.append(f"run failed: {error}")
        verdict = "fails"
    for figure, test, bound, kind, pending in CHECKS[block]:
        if check(figures, figure, test, bound):
            continue
        value = figures.get(figure)
        if value is not None and not math.isfinite(value):
            value = None
        seen = "missing" if value is None else f"{value:.4g}"
        note = f"{describe(figure, test, bound)}: {seen}" + (f" (open: {pending})" if pending else "")
        failed.append(note)
        if kind == "works" or value is None:
            verdict = "fails"
        elif verdict == "pass":
            verdict = "misses"
    return verdict, failed


def count_rises(counts):
    """Falls and stalls of the thermometer count over conversions of rising interval, and its ends."""
    if not counts:
        raise zb.BenchError("no thermometer count")
    steps = list(zip(counts, counts[1:]))
    return {"tdc_count_falls": sum(1 for before, after in steps if after < before),
            "tdc_count_stalls": sum(1 for before, after in steps if after == before < FLASH_TAPS),
            "tdc_count_first": counts[0], "tdc_count_last": counts[-1]}


def cell_netlist(path):
    """The leaf schematics with the drawn fine stage's extraction in place of its schematic."""
    if not EXTRACTED.is_file():
        raise zb.BenchError(f"missing {EXTRACTED}: run make layout-draw, then signoff extract")
    config = zqspice.tomllib.loads((zb.ROOT / "signoff/zarquad.toml").read_text())
    parts = []
    for cell in config["cell"]:
        source = EXTRACTED if cell["name"] == DRAWN_CELL else zb.ROOT / cell["schematic"]
        parts.append(source.read_text())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts) + "\n")
    return path


class CrossingBench(zb.Bench):
    """Block decks at one crossing, on the shared slots, each in its own folder."""

    def __init__(self, crossing, cores, netlist):
        super().__init__(f"crossings {crossing}", CROSSINGS[crossing]["process"])
        self.crossing = crossing
        self.cores = cores
        self.netlist = netlist

    def run_deck(self, deck, name, params=None, temp=None, rank=zb.RANK_OTHER):
        """Run one deck at the crossing; return success, its figures, its CPU and its folder."""
        settings = CROSSINGS[self.crossing]
        folder = FOLDER / self.crossing / name
        niceness = 0 if rank == zb.RANK_LONG else zb.SIDE_NICENESS
        with self.slot(rank, name):
            ok, figures, cpu = zqspice.run(zb.ROOT / deck, settings["process"], folder,
                                           {k: str(v) for k, v in (params or {}).items()}, netlist=self.netlist,
                                           quiet=True, temp=settings["temp"] if temp is None else temp,
                                           vdd=settings["vdd"], process=settings["process"],
                                           passives=settings["passives"], niceness=niceness)
        zb.log(f"{self.name}: {name} {'ok' if ok else 'FAILED'}, {cpu:.0f} s CPU")
        return ok, figures, cpu, folder

    def deck(self, deck, name, params=None, required=(), prepare=None, rank=zb.RANK_OTHER, temp=None, group=None):
        ok, figures, _, folder = self.run_deck(deck, name, params, temp, rank)
        if not ok:
            raise zb.BenchError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
        missing = [r for r in required if r not in figures]
        if missing:
            raise zb.BenchError(f"{name}: no figure {', '.join(missing)}, see {folder / 'ngspice.log'}")
        return figures, folder


def oscillator(bench):
    figures = {}
    try:
        oscillator = blocks.Blocks(bench)
        oscillator.oscillator()
        figures = dict(bench.figures)
        return figures, None
    except (zb.BenchError, KeyError) as error:
        return figures, str(error)


def block_deck(bench, name):
    deck, params = DECKS[name]
    rank = zb.RANK_LONG if name == "retime" else zb.RANK_OTHER
    ok, figures, _, folder = bench.run_deck(deck, name, params, rank=rank)
    return figures, None if ok else f"ngspice failed, see {folder / 'ngspice.log'}"


def tdc_conversions(bench):
    """A few whole-TDC conversions over the flash range: the thermometer count at each falling reference edge."""
    ok, figures, _, folder = bench.run_deck(TDC_DECK, "tdc", TDC_PARAMS)
    if not ok:
        return figures, f"ngspice failed, see {folder / 'ngspice.log'}"
    try:
        therm = [f"v(therm{i})" for i in range(16)]
        _, samples = zb.tool("zq_sample", folder / "tdc.txt", "--clock", "v(ref)", "--fall", *therm)
        _, intervals = zb.tool("zq_interval", folder / "tdc.txt", "--start", "v(ref)", "--stop", "v(fb)")
    except zb.BenchError as error:
        return figures, str(error)
    counts = [round(sum(float(bit) for bit in row[1:])) for row in samples if row[0] != "time"]
    spans = [float(row[0]) for row in intervals if len(row) == 1]
    pairs = list(zip(counts, spans))[TDC_SETTLE:]
    figures["tdc_conversions"] = len(pairs)
    if not pairs:
        return figures, "no conversion sampled"
    figures.update(count_rises([count for count, _ in pairs]))
    figures["tdc_interval_first_ps"] = pairs[0][1]
    figures["tdc_interval_last_ps"] = pairs[-1][1]
    (folder / "counts.txt").write_text("".join(f"{span:.1f} {count}\n" for count, span in pairs))
    return figures, None


def run_crossing(crossing, cores, netlist, only):
    bench = CrossingBench(crossing, cores, netlist)
    results = {}
    with bench:
        jobs = {}
        if "dco" in only:
            jobs["dco"] = bench.submit(oscillator, bench)
        if "tdc" in only:
            jobs["tdc"] = bench.submit(tdc_conversions, bench)
        for name in DECKS:
            if name in only:
                jobs[name] = bench.submit(block_deck, bench, name)
        for name, job in jobs.items():
            # Record a broken run as that block's failure, so the other blocks still report
            try:
                results[name] = job.result()
            except Exception as error:
                results[name] = ({}, f"{type(error).__name__}: {error}")
    return {name: {"figures": figures, "error": error} for name, (figures, error) in results.items()}


def commit():
    proc = subprocess.run(["git", "-C", str(zb.ROOT), "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE,
                          text=True)
    name = proc.stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "-C", str(zb.ROOT), "diff", "--quiet", "HEAD", "--", "analog", "benches",
                            "scripts", "layout"]).returncode
    return name + (" with local changes" if dirty else "")


def record_lines(results):
    """One line a crossing and block: verdict, figures, then each check that did not pass."""
    lines = []
    for crossing in CROSSINGS:
        for block in ORDER:
            if block not in results.get(crossing, {}):
                continue
            entry = results[crossing][block]
            figures = entry["figures"]
            verdict, failed = judge(block, figures, entry["error"])
            names = [c[0] for c in CHECKS[block]] + SHOWN[block]
            shown = " ".join(f"{n}={figures[n]:.4g}" for n in names if n in figures
                             and isinstance(figures[n], (int, float)) and math.isfinite(figures[n]))
            lines.append(f"{crossing} {block} {verdict}: {shown}" + ("" if not failed else " | " + "; ".join(failed)))
    return lines


def write_record(path, results):
    settings = ", ".join(f"{name} ({s['process']}, {s['vdd']} V, {s['temp']} C, {s['passives']} passives)"
                         for name, s in CROSSINGS.items())
    text = [
        "# Generated by make crossings (scripts/zqcrossings.py --record), do not edit",
        f"judged = {commit()}",
        f"crossings = {settings}",
        f"fine_stage = {EXTRACTED.relative_to(zb.ROOT)}, from signoff extract",
    ]
    for run in results["_runs"]:
        text.append(f"run = commit {run['commit']}, {run['started']} to {run['finished']}, {run['cpu_s']:.0f} s CPU, "
                    f"blocks {' '.join(run['blocks'])}, crossings {' '.join(run['crossings'])}")
    text += record_lines(results)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def now():
    return f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the corner crossings")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="default: all")
    parser.add_argument("--block", action="append", choices=ORDER, help="default: all")
    parser.add_argument("--record", type=Path, help="write the verdicts here")
    parser.add_argument("--judge", action="store_true", help="judge the last results again, running nothing")
    args = parser.parse_args()
    crossings = args.crossing or list(CROSSINGS)
    only = set(args.block or ORDER)
    saved = FOLDER / "results.json"

    # Run the crossings side by side on the shared slots, unless only judging
    results = json.loads(saved.read_text()) if saved.is_file() else {}
    if not args.judge:
        started = now()
        netlist = cell_netlist(FOLDER / "cells.spice")
        cores = zb.Cores(SLOTS)
        outcome = {}

        def one(crossing):
            outcome[crossing] = run_crossing(crossing, cores, netlist, only)

        threads = [threading.Thread(target=one, args=(c,)) for c in crossings]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        for crossing in crossings:
            results.setdefault(crossing, {}).update(outcome.get(crossing, {}))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        results.setdefault("_runs", []).append({
            "commit": commit(), "started": started, "finished": now(), "cpu_s": usage.ru_utime + usage.ru_stime,
            "blocks": [b for b in ORDER if b in only], "crossings": crossings})
        saved.parent.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps(results, indent=1))
    if "_runs" not in results:
        raise zb.BenchError(f"no results in {saved}: run without --judge first")

    # Judge and print
    for line in record_lines(results):
        print(line)
    if args.record:
        write_record(args.record, results)
        zb.log(f"crossings: record in {args.record}")


if __name__ == "__main__":
    zb.main("crossings", main)
