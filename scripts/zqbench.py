# Bench helpers shared by the block and loop scripts
import os
import subprocess
import sys
from pathlib import Path

import zqspice

ROOT = zqspice.ROOT
BIN = ROOT / "build/bin"


# Two codes in one DCO run: windows of 25 periods before and after the fine code switches at 7.5 ns
DCO_TWO_CODES = {"tstart": "2n", "ncycles": 25, "tswitch": "7.5n", "tstop": "14.5n", "divider": 1}


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def run_folder(corner, name):
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/run" / corner
    folder = (base / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spice(deck, corner, name, params=None, required=(), prepare=None, temp=None):
    """Run one deck in its own folder; fail on a simulator error or a missing figure."""
    folder = run_folder(corner, name)
    if prepare:
        prepare(folder)
    ok, figures, cpu = zqspice.run(ROOT / deck, corner, folder, {k: str(v) for k, v in (params or {}).items()},
                                   temp=temp)
    if not ok:
        raise BenchError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    missing = [r for r in required if r not in figures]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)}, see {folder / 'ngspice.log'}")
    return figures, cpu, folder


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
