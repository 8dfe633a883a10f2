#!/usr/bin/env python3
# Fine bench helpers against known answers
import importlib.util
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from known import check, close, fails, finish  # noqa: E402

spec = importlib.util.spec_from_file_location("fine", ROOT / "benches/fine.py")
fine = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fine)

HIERARCHICAL = """* stage
.subckt zq_tdc_fine_cell v pre arm en vdd vss
XN1 v arm m vss sg13_lv_nmos w=9u l=0.13u
XN2 m en vss vss sg13_lv_nmos w=9u l=0.13u
.ends zq_tdc_fine_cell

.subckt zq_tdc_fine vdd vss rs_a rs_b
+ ref
Xxa vxa g armxa enxa vdd vss zq_tdc_fine_cell
XP1 armxa sxa vdd vdd sg13_lv_pmos w=5u l=0.13u
.ends zq_tdc_fine
"""

FLAT = """* extracted
.subckt zq_tdc_fine vdd vss rs_a rs_b ref
X0 xxa_v armxa xxa_m vss sg13_lv_nmos w=9u l=0.13u
X1 xxa_m enxa vss vss sg13_lv_nmos w=9u l=0.13u
X2 armxa sxa vdd vdd sg13_lv_pmos w=5u l=0.13u
C0 xxa_v vss 1.05p
.ends
"""

# Nets by name in both forms
print("netlist reading", flush=True)
ports, body = fine.subcircuit(HIERARCHICAL, "zq_tdc_fine")
check("continued header read", ports == ["vdd", "vss", "rs_a", "rs_b", "ref"], str(ports))
known = fine.nets(ports, body)
check("schematic cell net", fine.resolve(known, ["vxa", "xxa_v"]) == "vxa")
check("model and instance names are not nets", "sg13_lv_pmos" not in known and "xxa" not in known)
ports, body = fine.subcircuit(FLAT, "zq_tdc_fine")
known = fine.nets(ports, body)
check("flat cell net", fine.resolve(known, ["vxa", "xxa_v"]) == "xxa_v")
fails("missing net fails", lambda: fine.resolve(known, ["vea", "xea_v"]), fine.FineError)
fails("missing subcircuit fails", lambda: fine.subcircuit(FLAT, "zq_tdc_flash"), fine.FineError)
fails("unterminated subcircuit fails", lambda: fine.subcircuit(FLAT.replace(".ends", ""), "zq_tdc_fine"),
      fine.FineError)

# Held copy: renamed, nets brought out after the continued header
text, held_ports = fine.held_copy(HIERARCHICAL, ["armxa", "vxa"])
ports, _ = fine.subcircuit(text, fine.HELD)
check("held copy ports", ports == ["vdd", "vss", "rs_a", "rs_b", "ref", "armxa", "vxa"], str(ports))
check("held copy keeps the cell subcircuit", ".subckt zq_tdc_fine_cell" in text)
check("held copy has no stage of the old name", "subckt zq_tdc_fine vdd" not in text)
fails("bringing out a missing net fails", lambda: fine.held_copy(HIERARCHICAL, ["vea"]), fine.FineError)
fails("two definitions fail", lambda: fine.held_copy(HIERARCHICAL + HIERARCHICAL, ["vxa"]), fine.FineError)

# A cell node: precharge from 0.6 V, held high, a 60 ps window at 2 V/ns, a hold, a release at 2 V/ns
print("waveforms", flush=True)
step = 0.5e-12
time = [k * step for k in range(2001)]


def cell(t):
    if t < 100e-12:
        return 0.6 + 0.5 * t / 100e-12
    if t < 300e-12:
        return 1.1 + 0.1 * (t - 100e-12) / 200e-12 if t < 300e-12 else 1.2
    if t < 400e-12:
        return 1.2
    if t < 460e-12:
        return 1.2 - 2e9 * (t - 400e-12)
    if t < 600e-12:
        return 1.08
    return max(1.08 - 2e9 * (t - 600e-12), 0.0)


wave = [cell(t) for t in time]
top = fine.precharged(time, wave, 0.0, 900e-12)
check("precharge end", abs(top - 400e-12) < 1e-12, f"{top * 1e12:.1f} ps")
segments = fine.discharge_segments(time, wave, top, 900e-12)
check("two discharge segments", len(segments) == 2, str([(round(a * 1e12), round(b * 1e12)) for a, b in segments]))
if len(segments) == 2:
    check("window edges", abs(segments[0][0] - 400e-12) < 2e-12 and abs(segments[0][1] - 460e-12) < 2e-12)
    check("release start", abs(segments[1][0] - 600e-12) < 2e-12)
trip = fine.crossing(time, wave, 0.6, 0.0, rising=False)
check("falling crossing", abs(trip - 840e-12) < 1e-13, f"{trip * 1e12:.2f} ps")
rise = fine.crossing(time, wave, 0.9, 0.0, rising=True)
check("rising crossing", abs(rise - 60e-12) < 1e-13, f"{rise * 1e12:.2f} ps")
slope = fine.slope_at(time, wave, 700e-12)
check("slope sign and size", close(slope, -2e9, 1e-6), f"{slope:.4e} V/s")
fails("no crossing fails", lambda: fine.crossing(time, wave, 1.5, 0.0, rising=True), fine.FineError)
fails("time outside the wave fails", lambda: fine.value_at(time, wave, 2e-9), fine.FineError)

# Samples cover each segment in parts of at most 20 ps
points = fine.samples([(0.0, 50e-12), (100e-12, 110e-12)])
check("sample count", len(points) == 4, str(len(points)))
check("samples cover the segments", close(sum(e - b for _, b, e in points), 60e-12, 1e-9))

# White noise on a capacitor: var(Q) = S T / 2, cut at the trip
print("noise arithmetic", flush=True)
spectrum = 1e-22
flat = fine.samples([(0.0, 400e-12)])
charge = fine.integrated(flat, [spectrum] * len(flat), 300e-12)
check("integrated charge variance", close(charge, spectrum * 300e-12 / 2, 1e-9), f"{charge:.4e}")
fails("negative spectrum fails", lambda: fine.integrated(flat, [-1.0] * len(flat), 1.0), fine.FineError)
fails("nan spectrum fails", lambda: fine.integrated(flat, [math.nan] * len(flat), 1.0), fine.FineError)

# Jitter: sqrt(var Q) / (C slope) and sqrt(kTC) / (C slope)
noise, precharge = fine.cell_jitter(1.5e-32, 1e-12, 2e9, 300.0)
check("device jitter", close(noise, math.sqrt(1.5e-32) / 2e-3, 1e-12), f"{noise * 1e12:.4f} ps")
check("precharge jitter", close(precharge, math.sqrt(fine.BOLTZMANN * 300 * 1e-12) / 2e-3, 1e-12),
      f"{precharge * 1e12:.4f} ps")
fails("no current fails", lambda: fine.cell_jitter(1e-32, 1e-12, 0.0, 300.0), fine.FineError)

# Settled gates: high and still, not on an edge
gate_time = [k * 1e-12 for k in range(101)]
gate = [min(1.2, 0.02 * k) for k in range(101)]
check("settled high gate", fine.settled(gate_time, [gate], 90e-12, 1.2))
check("rising gate is not settled", not fine.settled(gate_time, [gate], 50e-12, 1.2))
check("one low gate of two is not settled", not fine.settled(gate_time, [gate, [0.0] * 101], 90e-12, 1.2))

# Wave files: names shortened, a garbled line fails
with tempfile.TemporaryDirectory() as folder:
    good = Path(folder) / "good.txt"
    good.write_text(" time v(ref) v(xdut.vxa)\n 0 0 1.2\n 1e-12 0.1 1.1\n 2e-12 0.2 1.0\n")
    columns = fine.read_waves(good)
    check("wave names shortened", sorted(columns) == ["ref", "time", "vxa"], str(sorted(columns)))
    bad = Path(folder) / "bad.txt"
    bad.write_text(" time v(ref)\n 0 0\n 1e-12\n 2e-12 0.2\n")
    fails("garbled wave file fails", lambda: fine.read_waves(bad), fine.FineError)
    fails("missing wave file fails", lambda: fine.read_waves(Path(folder) / "none.txt"), OSError)

finish()
