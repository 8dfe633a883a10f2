#!/usr/bin/env python3
# ngspice deck runner
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+[a-z]+=.*)?\s*$")
FATAL = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|run simulation\(s\) aborted")
# A failed measure shows as a missing figure, which the caller checks
MEASURE = re.compile(r"^Error: (measure|RHS|&\w+: no such variable)")


def corners():
    limits = tomllib.loads((ROOT / "signoff/zarquad.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff/zarquad.toml").read_text())
    return [ROOT / c["schematic"] for c in config.get("cell", []) if c.get("schematic")]


def header_text(corner, temp=None, vdd=None, process=None, passives=None):
    c = dict(corners()[corner])
    c["temp"] = c["temp"] if temp is None else temp
    c["vdd"] = c["vdd"] if vdd is None else vdd
    proc = c["process"] if process is None else process

    # the passives' corner moves resistors, capacitors and bipolars together, as the corners do
    res = c.get("res", "typ") if passives is None else passives
    cap = c.get("cap", "typ") if passives is None else passives
    hbt = c.get("hbt", "typ") if passives is None else passives
    lines = [
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{proc}",
        f".lib {MODELS}/cornerMOShv.lib mos_{proc}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{proc}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    return "\n".join(lines) + "\n"


def prepare(deck, corner, outdir, params, netlist=None, temp=None, vdd=None, process=None, passives=None):
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / ".spiceinit").write_text(spiceinit_text())

    # header: signoff's own where it matches this corner
    header = outdir / "header.spice"
    env_header = os.environ.get("SIGNOFF_HEADER")
    moved = any(v is not None for v in (temp, vdd, process, passives))
    if env_header and os.environ.get("SIGNOFF_CORNER") == corner and not moved:
        header.write_text(Path(env_header).read_text())
    else:
        header.write_text(header_text(corner, temp, vdd, process, passives))

    # leaf cells: signoff's netlist, or the schematics listed in the configuration
    cells = outdir / "cells.spice"
    if netlist:
        cells.write_text(Path(netlist).read_text())
    elif os.environ.get("SIGNOFF_NETLIST"):
        cells.write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    else:
        cells.write_text("".join(p.read_text() + "\n" for p in leaf_cells()))

    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]

    # parameter overrides replace the deck's own definitions
    for name, value in params.items():
        pattern = re.compile(rf"(?<![\w.]){name}\s*=\s*(\{{[^}}]*\}}|\S+)", re.IGNORECASE)
        hits = 0
        for i, line in enumerate(body):
            if line.lower().startswith(".param"):
                body[i], count = pattern.subn(f"{name}={value}", line)
                hits += count
        if not hits:
            body.insert(0, f".param {name}={value}")

    text = [title, f".include {header}", f".include {STDCELLS}", f".include {cells}"] + body
    run_deck = outdir / "deck.sp"
    run_deck.write_text("\n".join(text) + "\n")
    return run_deck


def run(deck, corner, outdir, params, netlist=None, quiet=False, temp=None, vdd=None, niceness=0, process=None,
        passives=None):
    run_deck = prepare(deck, corner, outdir, params, netlist, temp, vdd, process, passives)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", ROOT=str(ROOT))
    log = outdir / "ngspice.log"

    # wait for this child alone, so runs in parallel threads count their own CPU time
    with open(log, "w") as out:
        command = ["ngspice", run_deck.name]
        if niceness:
            command = ["nice", "-n", str(niceness)] + command
        proc = subprocess.Popen(command, cwd=outdir, env=env, stdin=subprocess.DEVNULL, stdout=out,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")

    figures = {}
    fatal = []
    for line in output.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
        elif FATAL.search(line) and not MEASURE.match(line):
            fatal.append(line.strip())
    ok = returncode == 0 and not fatal
    if not quiet:
        state = "ok" if ok else "FAILED"
        print(f"# {Path(deck).stem} {corner}: {state}, {cpu:.1f} s CPU, log {outdir / 'ngspice.log'}",
              file=sys.stderr)
        for line in fatal[:5]:
            print(f"#   {line}", file=sys.stderr)
    return ok, figures, cpu


def main():
    parser = argparse.ArgumentParser(description="Run one ngspice deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt")
    parser.add_argument("--out")
    parser.add_argument("--netlist")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--process", choices=["tt", "ss", "ff"], help="MOS corner, in place of the corner's")
    parser.add_argument("--passives", choices=["typ", "wcs", "bcs"],
                        help="resistor, capacitor and bipolar corner, in place of the corner's")
    args = parser.parse_args()

    params = dict(p.split("=", 1) for p in args.param)
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/run" / args.corner
    outdir = Path(args.out) if args.out else base / Path(args.deck).stem
    ok, figures, cpu = run(args.deck, args.corner, outdir.resolve(), params, args.netlist,
                           temp=args.temp, vdd=args.vdd, process=args.process, passives=args.passives)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.2f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
