# Bench helpers shared by the command benches
import argparse
import heapq
import itertools
import math
import os
import resource
import subprocess
import sys
import threading
import time
from concurrent import futures
from contextlib import contextmanager
from pathlib import Path

import zqspice

ROOT = zqspice.ROOT
BIN = ROOT / "build/bin"


# Two codes in one DCO run: windows of 25 periods before and after the fine code switches at 7.5 ns
DCO_TWO_CODES = {"tstart": "2n", "ncycles": 25, "tswitch": "7.5n", "tstop": "14.5n", "divider": 1}

# The same in windows of 10 periods, for band tables
# Against the 25-period windows at tt, bands 0, 15 and 31 moved by 0.26 MHz at most, which held the
# band step within 0.05 % and the fine unit within 0.4 %, at 60 % of the CPU.
DCO_SHORT_CODES = {"tstart": "2n", "ncycles": 10, "tswitch": "4.5n", "tstop": "8n", "divider": 1}

# One code in a window of 25 periods from 4 ns, for pushing and drift
# Against 50 periods from 3 ns at tt, band 15 gave the same pushing to the printed digit and a drift
# 0.5 % lower, at 65 % of the CPU. Windows from 2 or 3 ns moved the pushing by 2 to 4 %.
DCO_ONE_CODE = {"tstart": "4n", "ncycles": 25, "tstop": "9.5n"}

# DCO runs of the block and model benches
# The frequency runs take 50 steps a cycle. Against 2 ps, band 24 at ss moved by -0.02 and -0.04 MHz
# and the pushing run by -0.03 MHz, so the fine unit and the pushing stay within 0.1 %.
DCO_DECK = "benches/zq_dco.sp"
DCO_STEP = "4p"
DCO_BANDS = 32
FINE_UNITS = 64
PUSH_STEP_V = 0.03
TARGET_GHZ = 5.0

# Simulator runs at once, and the ranks that order them: the long single-thread runs, the oscillator's
# longest run, the oscillator's others, then the rest
SLOTS = 3
RANK_LONG, RANK_ISF, RANK_DCO, RANK_OTHER = range(4)
SIDE_NICENESS = 5


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def run_folder(corner, name):
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/run" / corner
    folder = (base / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spice(deck, corner, name, params=None, required=(), prepare=None, temp=None, niceness=0):
    """Run one deck in its own folder; fail on a simulator error or a missing figure."""
    folder = run_folder(corner, name)
    if prepare:
        prepare(folder)
    ok, figures, cpu = zqspice.run(ROOT / deck, corner, folder, {k: str(v) for k, v in (params or {}).items()},
                                   temp=temp, niceness=niceness)
    if not ok:
        raise BenchError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    missing = [r for r in required if r not in figures]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)}, see {folder / 'ngspice.log'}")
    return figures, cpu, folder


def parse_figures(text, source):
    """`name = number` lines of a script's output; comments and blank lines aside, any other line fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = zqspice.FIGURE.match(line)
        if not m:
            raise BenchError(f"{source}: unparsed line: {line}")
        figures[m.group(1)] = float(m.group(2))
    return figures


def tool(name, *args, cwd=None):
    """Run a measurement tool; return its `name = number` lines and its plain lines."""
    exe = BIN / name
    if not exe.exists():
        raise BenchError(f"missing tool {exe}: run make tools")
    proc = subprocess.run([str(exe), *map(str, args)], cwd=cwd, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    if proc.returncode != 0:
        raise BenchError(f"{name} failed: {proc.stderr.strip()}")
    figures, rows = {}, []
    for line in proc.stdout.splitlines():
        m = zqspice.FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
        elif line.strip() and not line.startswith("#"):
            rows.append(line.split())
    return figures, rows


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


class Bench:
    """Simulator runs of one command bench at one corner, with the figures it prints."""

    def __init__(self, name, corner, slots=SLOTS, long_niceness=0):
        self.name = name
        self.corner = corner
        self.long_niceness = long_niceness
        self.cores = Cores(slots)
        self.started = time.monotonic()
        self.figures = {}
        self.groups = {}
        self.lock = threading.Lock()
        self.stopping = threading.Event()

        # Threads only wait here, so the pool is wide; the slots bound the simulator runs
        self.pool = futures.ThreadPoolExecutor(max_workers=32)

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.stopping.set()
        self.pool.shutdown(wait=True, cancel_futures=True)

    def submit(self, function, *args, **kwargs):
        return self.pool.submit(function, *args, **kwargs)

    def wait(self, jobs):
        """Results of the jobs; the first failure stops the runs not yet started and is raised."""
        done, _ = futures.wait(jobs, return_when=futures.FIRST_EXCEPTION)
        for job in done:
            if job.exception():
                self.stopping.set()
                raise job.exception()
        return [job.result() for job in jobs]

    @contextmanager
    def slot(self, rank, name):
        with self.cores.slot(rank):
            if self.stopping.is_set():
                raise BenchError(f"{name}: not started, the bench is stopping")
            log(f"{self.name} {self.corner}: running {name}")
            yield

    def deck(self, deck, name, params=None, required=(), prepare=None, rank=RANK_OTHER, temp=None, group=None):
        """Run one deck in a slot; return its figures and its run folder."""
        # Runs off the bench's longest chain yield the cores to it when the machine is full
        niceness = self.long_niceness if rank == RANK_LONG else SIDE_NICENESS
        with self.slot(rank, name):
            figures, cpu, folder = spice(deck, self.corner, name, params, required, prepare=prepare, temp=temp,
                                         niceness=niceness)
        if group:
            with self.lock:
                self.groups[group] = self.groups.get(group, 0.0) + cpu
        return figures, folder

    def script(self, args, name, rank=RANK_OTHER):
        """Run a script in a slot; return the figures it prints, failing on any other line."""
        with self.slot(rank, name):
            proc = subprocess.run([str(a) for a in args], cwd=ROOT, stdout=subprocess.PIPE, text=True)
        if proc.returncode != 0:
            raise BenchError(f"{name} failed with exit status {proc.returncode}")
        return parse_figures(proc.stdout, name)

    def group_cpu(self, group):
        return self.groups.get(group, 0.0)

    def report(self):
        """Print every figure, then the CPU of the bench and its children and the wall time."""
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        garbled = [name for name, value in self.figures.items() if not math.isfinite(value)]
        if garbled:
            raise BenchError(f"no finite value for {', '.join(garbled)}")
        for name, value in self.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"cpu_s = {cpu:.1f}")
        print(f"wall_s = {time.monotonic() - self.started:.1f}")
        log(f"{self.name} {self.corner}: {cpu:.0f} s CPU, {time.monotonic() - self.started:.0f} s wall")


def corner_from_arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt")
    args = parser.parse_args()
    if args.corner not in zqspice.corners():
        raise BenchError(f"unknown corner {args.corner}")
    return args.corner


def main(name, body):
    """Run a bench's body and exit non-zero on any bench failure."""
    try:
        body()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)


# DCO runs

def dco_band(bench, coarse, settings=DCO_SHORT_CODES, name=None, rank=RANK_DCO):
    """Fine code 0, then all units, in one run of one band."""
    params = {**settings, "coarse": coarse, "fineon": 0, "fineon2": FINE_UNITS, "divider": 1, "tstep": DCO_STEP}
    figures, _ = bench.deck(DCO_DECK, name or f"dco_band{coarse}", params,
                            required=["dco_f_ghz", "dco_f2_ghz", "dco_vstress_v"], rank=rank)
    return figures


def dco_code(bench, coarse, settings=DCO_ONE_CODE, vdelta=0.0, temp=None, name=None, rank=RANK_DCO):
    """Half the fine units set, the supply offset by vdelta or the die at another temperature."""
    if name is None:
        name = f"dco_c{coarse}_f32" + (f"_v{vdelta * 1000:+.0f}mv" if vdelta else "")
    params = {**settings, "coarse": coarse, "fineon": FINE_UNITS // 2, "vdelta": vdelta, "divider": 1,
              "tstep": DCO_STEP}
    figures, _ = bench.deck(DCO_DECK, name, params, required=["dco_f_ghz", "dco_vstress_v", "dco_power_mw"],
                            rank=rank, temp=temp)
    return figures


def dco_pushing(bench, coarse, settings=DCO_ONE_CODE):
    """Supply pushing in MHz/V from runs PUSH_STEP_V either side, with the two runs' figures."""
    runs = [bench.submit(dco_code, bench, coarse, settings, v) for v in (-PUSH_STEP_V, PUSH_STEP_V)]
    low, high = [r.result() for r in runs]
    return pushing(low["dco_f_ghz"], high["dco_f_ghz"]), low, high


def pushing(low_ghz, high_ghz):
    """Pushing magnitude in MHz/V from the frequencies at -PUSH_STEP_V and +PUSH_STEP_V."""
    return abs(high_ghz - low_ghz) * 1000 / (2 * PUSH_STEP_V)


def band_line(low, high):
    """Centre of band 0 in GHz and the band step in GHz from the two end bands' fine codes 0 and 64."""
    mid_low = (low["dco_f_ghz"] + low["dco_f2_ghz"]) / 2
    mid_high = (high["dco_f_ghz"] + high["dco_f2_ghz"]) / 2
    return mid_low, (mid_high - mid_low) / (DCO_BANDS - 1)


def nearest_band(mid_low, step, target=TARGET_GHZ):
    """Band whose centre on the line through the ends lies nearest the target."""
    if step <= 0:
        raise BenchError(f"band step {step * 1000:.3f} MHz: the bands do not rise with the code")
    return min(max(round((target - mid_low) / step), 0), DCO_BANDS - 1)


def band_toward(band, mid_ghz, target=TARGET_GHZ):
    """The neighbouring band on the target's side of this band's mid-code frequency, None past the ends."""
    neighbour = band + 1 if mid_ghz < target else band - 1
    return neighbour if 0 <= neighbour < DCO_BANDS else None


def nearest_measured(mids, target=TARGET_GHZ):
    """Band whose measured mid-code frequency lies nearest the target; the frequencies must rise with the band."""
    order = sorted(mids)
    for low, high in zip(order, order[1:]):
        if not mids[high] > mids[low]:
            raise BenchError(f"band {high} at {mids[high]:.5f} GHz is not above band {low} at {mids[low]:.5f} GHz")
    if not order:
        raise BenchError("no band measured")
    return min(order, key=lambda band: abs(mids[band] - target))
