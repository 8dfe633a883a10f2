#!/usr/bin/env python3
# zq_tdc_fine thermal jitter bench
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import zqbench as zb  # noqa: E402
import zqspice  # noqa: E402

CELL = "zq_tdc_fine"
HELD = "zq_tdc_fine_held"
SCHEMATIC = zb.ROOT / "analog/zq_tdc_fine.spice"
BOLTZMANN = 1.380649e-23

# Stimulus: a constant residue x, so the error feedback settles, and the last conversion is measured
TREF = 6.4e-9
CONVERSIONS = 6
RESIDUE = "0p"
SPOT_HZ = 1e9
SAMPLE_S = 20e-12

# Nets by role, each with the names it may carry: the schematic's, then a flat extraction's for a
# cell port (x1/n becomes x1_n)
CHANNEL_NETS = {
    "a": {"x": ["vxa", "xxa_v"], "error": ["vea", "xea_v"],
          "x_arm": ["armxa", "xxa_arm"], "x_en": ["enxa", "xxa_en"],
          "error_arm": ["armea", "xea_arm"], "error_en": ["enea", "xea_en"],
          "select": ["g", "xxa_pre"],
          "drive": [["sxa"], ["txa"], ["awkba"], ["sea"], ["tea"]]},
    "b": {"x": ["vxb", "xxb_v"], "error": ["veb", "xeb_v"],
          "x_arm": ["armxb", "xxb_arm"], "x_en": ["enxb", "xxb_en"],
          "error_arm": ["armeb", "xeb_arm"], "error_en": ["eneb", "xeb_en"],
          "select": ["gbb", "xxb_pre"],
          "drive": [["sxb"], ["txb"], ["awkbb"], ["seb"], ["teb"]]},
}
DETECTORS = {"x": ["ox"], "error": ["oe"]}
INPUTS = ["ref", "rs_a", "rs_b"]


class FineError(zb.BenchError):
    pass


# Netlist reading

def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise FineError(f"subcircuit {name} is defined twice")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise FineError(f"no subcircuit {name} in the netlist")
    if inside:
        raise FineError(f"subcircuit {name} has no .ends")
    return ports, body


def nets(ports, body):
    """Every name that an element line of the body connects, with the ports."""
    found = set(ports)
    for line in body:
        words = [w.lower() for w in line.split() if "=" not in w]
        kind = words[0][0]
        if kind == ".":
            continue

        # two-terminal elements, MOS and subcircuits (whose last word names the model or subcircuit)
        if kind in "crlvidb":
            found.update(words[1:3])
        elif kind == "m":
            found.update(words[1:5])
        else:
            found.update(words[1:-1])
    return found


def resolve(known, names):
    """The first of the names that the netlist holds; a role with none fails."""
    for name in names:
        if name.lower() in known:
            return name.lower()
    raise FineError(f"the netlist holds none of {', '.join(names)}")


def held_copy(text, extra):
    """The netlist with the stage's subcircuit renamed and the extra nets brought out as ports."""
    pattern = re.compile(rf"^([ \t]*\.subckt[ \t]+){CELL}(\s)", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise FineError(f"expected one .subckt {CELL} line")
    ports, body = subcircuit(text, CELL)
    known = nets(ports, body)
    missing = [n for n in extra if n not in known]
    if missing:
        raise FineError(f"no net {', '.join(missing)} in {CELL}")
    added = [n for n in extra if n not in ports]
    header_end = pattern.search(text).start()
    line_end = text.index("\n", header_end)

    # a continued header ends at the first line that does not begin with +
    while text[line_end + 1:line_end + 2] == "+":
        line_end = text.index("\n", line_end + 1)
    renamed = pattern.sub(rf"\g<1>{HELD}\g<2>", text[header_end:line_end], count=1)
    return text[:header_end] + renamed + " " + " ".join(added) + text[line_end:], ports + added


# Waveforms

def read_waves(path):
    """Columns of a wrdata file with one time column and named vectors."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise FineError(f"wave file {path} is empty")
    names = [n.lower() for n in lines[0].split()]
    columns = {n: [] for n in names}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise FineError(f"garbled line in {path}: {line}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    for name in list(columns):
        short = re.sub(r"^v\(xdut\.(.*)\)$", r"\1", name)
        short = re.sub(r"^v\((.*)\)$", r"\1", short)
        columns[short] = columns.pop(name)
    return columns


def value_at(time, values, at):
    """Linear interpolation at time at; outside the wave fails."""
    if not time[0] <= at <= time[-1]:
        raise FineError(f"time {at:.4e} outside the wave")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (at - time[low]) / span * (values[high] - values[low]) if span > 0 else values[low]


def crossing(time, values, level, start, rising):
    """First time after start where values cross level in the given direction."""
    for i in range(1, len(time)):
        if time[i] <= start:
            continue
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1])
    raise FineError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {start:.4e} s")


def slope_at(time, values, at, half=2e-12):
    """dv/dt by a central difference over 2 half."""
    return (value_at(time, values, at + half) - value_at(time, values, at - half)) / (2 * half)


def discharge_segments(time, values, start, stop, grid=1e-12, share=0.1):
    """Spans in start..stop where the node falls at more than share of its fastest rate there."""
    count = int(round((stop - start) / grid))
    if count < 2:
        raise FineError("discharge span too short")
    points = [start + i * grid for i in range(count + 1)]
    rates = [-slope_at(time, values, t, grid / 2) for t in points]
    fastest = max(rates)
    if fastest <= 0:
        raise FineError("the node does not fall in the span")
    segments, opened = [], None
    for t, rate in zip(points, rates):
        if rate > share * fastest and opened is None:
            opened = t
        elif rate <= share * fastest and opened is not None:
            segments.append((opened, t))
            opened = None
    if opened is not None:
        segments.append((opened, points[-1]))
    return segments


def precharged(time, values, start, stop, margin=0.02):
    """Time in start..stop at which the node last began to fall from within margin of its highest level."""
    inside = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise FineError("no wave in the span")
    top = max(v for _, v in inside)
    last = max(k for k, (_, v) in enumerate(inside) if v >= top - margin)

    # back to where the fall began
    while last > 0 and inside[last - 1][1] > inside[last][1]:
        last -= 1
    return inside[last][0]


def settled(time, gates, at, vhigh, level=0.8, slew=3e9):
    """Whether every gate stands high and still at time at.

    A driver on an edge has both halves conducting and a high output impedance, and .noise at that
    bias point reads it as a stationary source 10 to 100 times the settled one. Its noise there moves
    the edge, which the bench leaves out, so those samples count the cell's own devices alone.
    """
    return all(value_at(time, gate, at) >= level * vhigh and abs(slope_at(time, gate, at)) < slew
               for gate in gates)


def samples(segments, step=SAMPLE_S):
    """Midpoints and spans of equal parts of each segment, at most step apart."""
    points = []
    for begin, end in segments:
        parts = max(1, math.ceil((end - begin) / step - 1e-9))
        width = (end - begin) / parts
        points += [(begin + (k + 0.5) * width, begin + k * width, begin + (k + 1) * width) for k in range(parts)]
    return points


# Noise arithmetic

def integrated(points, spectra, until):
    """Sum of S dt / 2 over the parts of the samples before until (A^2 s, one-sided S)."""
    total = 0.0
    for (_, begin, end), spectrum in zip(points, spectra):
        if spectrum < 0 or not math.isfinite(spectrum):
            raise FineError(f"noise spectrum {spectrum} at a bias point")
        width = min(end, until) - begin
        if width > 0:
            total += spectrum * width / 2
    return total


def cell_jitter(charge_var, cap, slope, kelvin):
    """Jitter (s) of a node that integrated charge_var and carries kT/C, read at the given slope."""
    current = cap * slope
    if current <= 0 or cap <= 0:
        raise FineError(f"no discharge current at the trip (C {cap:.3e} F, slope {slope:.3e} V/s)")
    return math.sqrt(charge_var) / current, math.sqrt(BOLTZMANN * kelvin * cap) / current


# Decks

def transient_deck(names):
    probes = " ".join(f"v(xdut.{n})" for n in names)
    return f"""* zq_tdc_fine conversions for the fine bench
.param tref={TREF}
.param tedge=30p
.param nconv={CONVERSIONS}
.param tres=0.7n
.param residue={RESIDUE}

Vdd vdd 0 {{vdd}}
Vss vss 0 0

* residue edges through kit drivers, as in the fine stage's own bench
Vref refsrc 0 PULSE(0 {{vdd}} 1n {{tedge}} {{tedge}} {{tref/2-tedge}} {{tref}})
Vrsa rsasrc 0 PULSE({{vdd}} 0 {{1n+tres}} {{tedge}} {{tedge}} {{tref/2-tres+0.3n}} {{tref}})
Vrsb rsbsrc 0 PULSE({{vdd}} 0 {{1n+tres+residue}} {{tedge}} {{tedge}} {{tref/2-tres+0.3n}} {{tref}})
XBref ref refsrc vdd vss sg13g2_buf_4
XIrsa rs_a rsasrc vdd vss sg13g2_inv_2
XIrsb rs_b rsbsrc vdd vss sg13g2_inv_2
Cwref ref vss 5f
Cwrsa rs_a vss 8f
Cwrsb rs_b vss 8f

XDUT vdd vss rs_a rs_b ref qa0 qa1 qb0 qb1 {CELL}
XLa0 vss qa0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLa1 vss qa1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLb0 vss qb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLb1 vss qb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

.options method=trap
.csparam nconv={{nconv}}
.csparam tref={{tref}}
.control
let tstop = 1n + nconv*tref
tran 1p $&tstop 0 8p uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref) v(rs_a) v(rs_b) {probes}
quit
.endc
.end
"""


def noise_deck(ports, held, cell, gates, detector, points, vhigh):
    """The stage with its nets held at every sample, and the cell's net read through a zero-volt source.

    A current-controlled source turns the cell's current into the output and adds no noise. The cell's
    arm and en gates are held through 1 H, a short at DC and open at the spot frequency, so their bias
    is the transient's even on an edge, where the drivers lag their inputs, and their drivers' noise
    still reaches them. Each bias point is run twice: with the drivers live, then with 1 nF on both
    gates, which shorts the drivers' noise and leaves the bias point as it was.
    """
    def connection(port):
        return port if port in ("vdd", "vss") else f"h_{port}"

    fixed = [n for n in held if n != cell and n not in gates]
    lines = [f"* zq_tdc_fine noise at the bias points of {cell}", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "Xh " + " ".join(connection(p) for p in ports) + f" {HELD}"]
    lines += [f"Vh_{n} h_{n} 0 {held[n][0]:.6f}" for n in fixed]
    lines += [f"Vm h_{cell} cellsrc 0", f"Vcell cellsrc 0 DC {held[cell][0]:.6f} AC 1", "Hcell ncell 0 Vm 1"]
    lines += [f"Lgate{k} h_{gate} g{k}src 1" for k, gate in enumerate(gates)]
    lines += [f"Vgate{k} g{k}src 0 {held[gate][0]:.6f}" for k, gate in enumerate(gates)]
    lines += [f"Cgate{k} h_{gate} 0 1e-18" for k, gate in enumerate(gates)]
    lines += [f"Rl_{p} h_{p} 0 1g" for p in ports if p not in held and p not in ("vdd", "vss")]
    lines += ["",
              "* readout check: a 10 kohm resistor's current noise is 4kT/R",
              "Rchk nchk 0 10k", "Vmk nchk nchksrc 0", "Vchk nchksrc 0 DC 0 AC 1", "Hk nk 0 Vmk 1", "",
              "* the corner's temperature as a voltage", "Btemp ntemp 0 V=temper", "Rtemp ntemp 0 1meg", "",
              "* The stage has no easy operating point: gmin stepping fails on it and costs seconds, so",
              "* source stepping goes first.",
              ".options gminsteps=0",
              ".control", "op", "let celsius = v(ntemp)", "set celsius = $&celsius",
              f"noise v(nk) Vchk lin 1 {SPOT_HZ} {SPOT_HZ}", "let s_check = onoise_spectrum^2",
              "set s_check = $&s_check"]

    # the detector's trip, from a sweep of the cell at the last sample's state
    last = len(points) - 1
    lines += [f"alter Vh_{n} dc = {held[n][last]:.6f}" for n in fixed]
    lines += [f"dc Vcell {vhigh:.4f} 0 -1m",
              f"meas dc trip_v when v(h_{detector})={vhigh / 2:.4f} cross=1", "set trip_v = $&trip_v"]

    for k in range(len(points)):
        lines += [f"alter Vh_{n} dc = {held[n][k]:.6f}" for n in fixed]
        lines += [f"alter Vcell dc = {held[cell][k]:.6f}"]
        lines += [f"alter Vgate{g} dc = {held[gate][k]:.6f}" for g, gate in enumerate(gates)]
        lines += ["op", f"let i_{k} = abs(i(Vm))", f"set i_{k} = $&i_{k}"]
        lines += [f"noise v(ncell) Vcell lin 1 {SPOT_HZ} {SPOT_HZ}", f"let st_{k} = onoise_spectrum^2",
                  f"set st_{k} = $&st_{k}"]
        lines += [f"alter Cgate{g} = 1e-9" for g in range(len(gates))]
        lines += [f"noise v(ncell) Vcell lin 1 {SPOT_HZ} {SPOT_HZ}", f"let sc_{k} = onoise_spectrum^2",
                  f"set sc_{k} = $&sc_{k}"]
        lines += [f"alter Cgate{g} = 1e-18" for g in range(len(gates))]

    # figures last, clear of the simulator's notes
    names = ["celsius", "s_check", "trip_v"] + [f"{p}_{k}" for k in range(len(points)) for p in ("i", "st", "sc")]
    lines += [f"echo {n} = ${n}" for n in names]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Bench
#
# One conversion counts both cells of the owning channel (the x cell's window and release, the error
# cell's write in the conversion before and its release), the NAND gates that drive their arm and en
# gates, and the kT/C of each cell's precharge. Left out: flicker noise (the white level at 1 GHz is
# taken), the drivers' noise while they switch, which moves the window and release edges rather than the
# discharge current, the residue edges, the release NAND and the pre-drivers, the detectors, the arbiters,
# the DTC chain, and noise that reaches both cells alike and drops out of t(oe) - t(ox).

def netlist_path():
    return Path(os.environ.get("SIGNOFF_NETLIST") or SCHEMATIC)


def run():
    corner = zb.corner_from_arguments("Thermal jitter of one fine-stage conversion")
    text = netlist_path().read_text()
    ports, body = subcircuit(text, CELL)
    known = nets(ports, body)
    roles = {ch: {role: (resolve(known, names) if role != "drive" else [resolve(known, n) for n in names])
                  for role, names in table.items()} for ch, table in CHANNEL_NETS.items()}
    detectors = {cell: resolve(known, names) for cell, names in DETECTORS.items()}
    for name in INPUTS:
        resolve(known, [name])
    held_nets = sorted({n for table in roles.values() for role, v in table.items()
                        for n in (v if role == "drive" else [v])}) + INPUTS
    watched = [n for n in held_nets if n not in INPUTS] + sorted(detectors.values())

    with zb.Bench("fine", corner, slots=2) as bench:
        figures = bench.figures

        # transient of the whole stage
        folder = zb.run_folder(corner, "fine_tran")
        deck = folder / "fine_tran.sp"
        deck.write_text(transient_deck(watched))
        with bench.slot(zb.RANK_LONG, "fine_tran"):
            ok, _, cpu = zqspice.run(deck, corner, folder, {}, netlist=netlist_path())
        if not ok:
            raise FineError(f"fine_tran: ngspice failed, see {folder / 'ngspice.log'}")
        waves = read_waves(folder / "waves.txt")
        time = waves["time"]
        vhigh = float(os.environ.get("SIGNOFF_VDD") or zqspice.corners()[corner]["vdd"])

        # The last conversion and the channel that owns it. The select is read a quarter period after ref,
        # because on the drawn stage at ss it toggles about 0.55 ns after ref.
        start = 1e-9 + (CONVERSIONS - 1) * TREF
        before = start - TREF
        owner = "a" if value_at(time, waves[roles["a"]["select"]], start + TREF / 4) > vhigh / 2 else "b"
        table = roles[owner]
        zb.log(f"fine {corner}: channel {owner} owns the last conversion")

        extra = [n for n in held_nets + sorted(detectors.values()) if n not in ports]
        copy_text, held_ports = held_copy(text, extra)
        copy_path = folder / "held.spice"
        copy_path.write_text(copy_text)

        jobs, plans, gates = {}, {}, {}
        for cell in ("x", "error"):
            node = table[cell]
            detector = detectors[cell]
            ends = crossing(time, waves[detector], vhigh / 2, start, rising=True)
            segments = discharge_segments(time, waves[node], precharged(time, waves[node], before, ends), ends)
            points = samples(segments)
            held = {n: [value_at(time, waves[n], t) for t, _, _ in points] for n in held_nets}
            gates[cell] = [table[f"{cell}_arm"], table[f"{cell}_en"]]
            deck_text = noise_deck(held_ports, held, node, gates[cell], detector, points, vhigh)
            plans[cell] = (node, points, segments)
            jobs[cell] = bench.submit(noise_run, bench, corner, cell, deck_text, copy_path)
        results = {cell: job.result() for cell, job in jobs.items()}

        # readout check first: a wrong scale withholds every figure
        kelvin = 273.15 + results["x"]["celsius"]
        readout = results["x"]["s_check"] / (4 * BOLTZMANN * kelvin / 10e3)
        figures["noise_readout"] = readout
        if abs(readout - 1) > 0.02:
            raise FineError(f"readout check off: {readout:.4f} of 4kT/R")

        parts = {"cells": 0.0, "drivers": 0.0, "precharge": 0.0}
        for cell, values in results.items():
            node, points, segments = plans[cell]
            trip_v = values["trip_v"]
            trip_t = crossing(time, waves[node], trip_v, segments[0][0], rising=False)
            slope = -slope_at(time, waves[node], trip_t)
            alone = [values[f"sc_{k}"] for k in range(len(points))]
            steady = [settled(time, [waves[g] for g in gates[cell]], t, vhigh) for t, _, _ in points]
            total = [values[f"st_{k}"] if steady[k] else alone[k] for k in range(len(points))]

            # capacitance of the node from the bias current and the transient's slope at the same time
            caps = [values[f"i_{k}"] / -slope_at(time, waves[node], t) for k, (t, _, _) in enumerate(points)
                    if segments[-1][0] <= t <= trip_t and -slope_at(time, waves[node], t) > 0]
            if not caps:
                raise FineError(f"{cell} cell: no bias point in its release before the trip")
            cap = sorted(caps)[len(caps) // 2]
            if not 0.5e-12 < cap < 3e-12:
                raise FineError(f"{cell} cell: {cap * 1e12:.3f} pF from the bias points, not a time-register cell")
            var_total = integrated(points, total, trip_t)
            var_alone = integrated(points, alone, trip_t)
            if var_alone > var_total * 1.02:
                raise FineError(f"{cell} cell: more noise with its gates held than with its drivers live")
            jitter_cell, jitter_pre = cell_jitter(var_alone, cap, slope, kelvin)
            jitter_total, _ = cell_jitter(var_total, cap, slope, kelvin)
            parts["cells"] += jitter_cell ** 2
            parts["drivers"] += max(jitter_total ** 2 - jitter_cell ** 2, 0.0)
            parts["precharge"] += jitter_pre ** 2
            figures[f"{cell}_trip_v"] = trip_v
            figures[f"{cell}_slope_v_per_ns"] = slope * 1e-9
            figures[f"{cell}_cap_pf"] = cap * 1e12
            figures[f"{cell}_discharge_ps"] = sum(min(e, trip_t) - b for b, e in segments if b < trip_t) * 1e12
            figures[f"{cell}_jitter_ps"] = math.sqrt(jitter_total ** 2 + jitter_pre ** 2) * 1e12
            figures[f"{cell}_samples"] = float(len(points))
            figures[f"{cell}_edge_ps"] = sum(min(e, trip_t) - b for (_, b, e), ok in zip(points, steady)
                                             if not ok and b < trip_t) * 1e12

        figures["jitter_ps"] = math.sqrt(sum(parts.values())) * 1e12
        for name, variance in parts.items():
            figures[f"jitter_{name}_ps"] = math.sqrt(variance) * 1e12
        figures["tran_cpu_s"] = cpu
        bench.report()


def noise_run(bench, corner, cell, deck_text, copy_path):
    folder = zb.run_folder(corner, f"fine_noise_{cell}")
    deck = folder / "fine_noise.sp"
    deck.write_text(deck_text)
    with bench.slot(zb.RANK_OTHER, f"fine_noise_{cell}"):
        ok, values, _ = zqspice.run(deck, corner, folder, {}, netlist=copy_path)
    if not ok:
        raise FineError(f"fine_noise_{cell}: ngspice failed, see {folder / 'ngspice.log'}")
    count = deck_text.count("let sc_")
    needed = ["celsius", "s_check", "trip_v"] + [f"{p}_{k}" for k in range(count) for p in ("i", "st", "sc")]
    missing = [n for n in needed if n not in values]
    if missing:
        raise FineError(f"fine_noise_{cell}: no figure {', '.join(missing[:5])}, see {folder / 'ngspice.log'}")
    return values


if __name__ == "__main__":
    zb.main("fine", run)
