# Logic power from its own synthesis
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import zqspice
from zqbench import BenchError, log

ROOT = zqspice.ROOT
CELLS = zqspice.KIT / "libs.ref/sg13g2_stdcell"
MODEL = ROOT / "build/bin/zq_model"
TESTBENCH = ROOT / "benches/lib/zq_power_tb.sv"
SCOPE = "zq_power_tb/dut"

# The kit has no Liberty at 1.14 or 1.26 V, so ss and ff take its slow (1.08 V) and fast (1.32 V) files
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

REFERENCE_PS = 6400
TAP4_NS = 1.6

# Reference cycles of activity after lock, about nine of the ck180 probes of tracking
# Against 512 cycles at tt, 256 moved the logic's power by -0.09 % for 85 % of the replay's CPU.
WINDOW_CYCLES = 320

# One technology mapping pass without the fraig, scorr and dch rounds of the default script, which had
# not finished after ten minutes on the multipliers and dividers of the filter and the normalizations
ABC_SCRIPT = "+strash;&get,-n;&nf;&put"

INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\($")
CONNECTION = re.compile(r"^\s*\.(\w+)\((.*)\),?$")
CONSTANT = re.compile(r"^\d+'[bh][01xz]+$")
POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
PORT_BIT = re.compile(r"^(inputs|outputs)\[\d+\]$")
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$", re.M)


def net_name(text):
    """A netlist or VCD reference with its escape and spaces removed (`\\a.b [3]` is `a.b[3]`)."""
    return text.replace("\\", "").replace(" ", "")


def netlist_pins(text):
    """Cell pins of a flat mapped netlist, as {net: [(instance, pin)]}; constants and open pins are left out."""
    pins = {}
    instance = None
    cells = 0
    for number, line in enumerate(text.splitlines(), 1):
        if instance is None:
            found = INSTANCE.match(line)
            if found:
                if not found.group(1).startswith("sg13g2_"):
                    raise BenchError(f"netlist line {number}: {found.group(1)} is not a kit cell")
                instance = found.group(2)
                cells += 1
            continue
        if line.strip() == ");":
            instance = None
            continue
        found = CONNECTION.match(line)
        if not found:
            raise BenchError(f"netlist line {number}: unparsed connection: {line.strip()}")
        pin, net = found.group(1), found.group(2).strip()
        if not net or CONSTANT.match(net):
            continue
        if "{" in net or ":" in net:
            raise BenchError(f"netlist line {number}: {instance}.{pin} takes more than one bit: {net}")
        pins.setdefault(net_name(net), []).append((instance, pin))
    if instance is not None:
        raise BenchError(f"netlist ends inside instance {instance}")
    if not cells:
        raise BenchError("netlist has no kit cells")
    return pins


def vcd_header(lines):
    """One-bit variables of the replay's VCD header, as {net: id}, with each port bit under its port's name."""
    scope = []
    ids = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            scope.append(words[2])
        elif words[0] == "$upscope":
            if not scope:
                raise BenchError("VCD header closes a scope it never opened")
            scope.pop()
        elif words[0] == "$var":
            if len(words) < 6 or words[-1] != "$end":
                raise BenchError(f"garbled VCD variable: {line.strip()}")
            if words[2] != "1":
                continue
            name = net_name("".join(words[4:-1]))
            path = "/".join(scope)
            port = re.fullmatch(r"zq_power_tb/(input|output)_bit\[(\d+)\]", path)
            if path == SCOPE:
                ids[name] = words[3]
            elif port and name == "value":
                ids[f"{port.group(1)}s[{port.group(2)}]"] = words[3]
    if scope:
        raise BenchError("VCD header leaves a scope open")
    return ids


def pin_vcd(vcd_in, netlist_text, vcd_out):
    """Rewrite the replay's VCD with every cell pin as a variable of its own, since OpenSTA's read_vcd
    annotates pins and not nets. Each pin shares the identifier of its net, so the changes are copied as
    they are. Returns the number of pins and port bits; a pin whose net has no variable fails."""
    pins = netlist_pins(netlist_text)
    with open(vcd_in, "r") as source:
        header = []
        for line in source:
            header.append(line)
            if line.startswith("$enddefinitions"):
                break
        else:
            raise BenchError(f"{vcd_in} has no end of definitions")
        ids = vcd_header(header)
        missing = sorted(net for net in pins if net not in ids)
        if missing:
            raise BenchError(f"{len(missing)} nets have no VCD variable, first {', '.join(missing[:3])}")
        timescale = "".join(header).split("$timescale", 1)
        if len(timescale) < 2:
            raise BenchError(f"{vcd_in} has no timescale")
        by_instance = {}
        for net, connections in pins.items():
            for instance, pin in connections:
                by_instance.setdefault(instance, []).append((pin, ids[net]))

        with open(vcd_out, "w") as target:
            target.write("$timescale " + timescale[1].split("$end", 1)[0].strip() + " $end\n")
            for level in SCOPE.split("/"):
                target.write(f"$scope module {level} $end\n")
            ports = sorted(name for name in ids if PORT_BIT.match(name))
            for port in ports:
                target.write(f"$var wire 1 {ids[port]} {port} $end\n")
            for instance in sorted(by_instance):
                target.write(f"$scope module {instance} $end\n")
                for pin, code in sorted(by_instance[instance]):
                    target.write(f"$var wire 1 {code} {pin} $end\n")
                target.write("$upscope $end\n")
            for _ in SCOPE.split("/"):
                target.write("$upscope $end\n")
            target.write("$enddefinitions $end\n")
            shutil.copyfileobj(source, target)
    return len(ports) + sum(len(connections) for connections in pins.values())


def read_power_report(text):
    """Groups of an OpenSTA report_power in mW; the total must be there and add up."""
    groups = {}
    for line in text.splitlines():
        found = POWER_ROW.match(line.strip())
        if not found:
            continue
        try:
            internal, switching, leakage, total = (float(found.group(k)) * 1e3 for k in range(2, 6))
        except ValueError:
            raise BenchError(f"garbled power row: {line.strip()}")
        if found.group(1) in groups:
            raise BenchError(f"power row {found.group(1)} given twice")
        groups[found.group(1)] = total
        if abs(internal + switching + leakage - total) > 0.01 * max(abs(total), 1e-6):
            raise BenchError(f"power row {found.group(1)} does not add up: {line.strip()}")
    if "Total" not in groups:
        raise BenchError("no Total row in the power report")
    parts = sum(value for name, value in groups.items() if name != "Total")
    if abs(parts - groups["Total"]) > 0.01 * max(groups["Total"], 1e-6):
        raise BenchError(f"power groups add to {parts:.4g} mW against a total of {groups['Total']:.4g} mW")
    return groups


def read_annotation(text):
    """Pins that read_vcd annotated."""
    found = ANNOTATED.findall(text)
    if len(found) != 1:
        raise BenchError("the STA log does not say how many pins read_vcd annotated")
    return int(found[0])


def run(args, folder, name, niceness=0):
    """Run one tool with its output in a log; return its log text and its CPU seconds."""
    path = folder / f"{name}.log"
    with open(path, "w") as output:
        process = subprocess.Popen([str(a) for a in args], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = path.read_text()
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{name} failed with exit status {process.returncode}, see {path}:\n{tail}")
    return text, usage.ru_utime + usage.ru_stime


def figures_of(text, source):
    figures = {}
    for line in text.splitlines():
        found = zqspice.FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if not figures:
        raise BenchError(f"{source} printed no figures")
    return figures


def synthesis_script(liberty, netlist):
    rtl = " ".join(str(p) for p in sorted((ROOT / "rtl").glob("*.sv")))
    return "\n".join([
        f"read_slang -G COLD_START=1 --top zq_top {rtl}",
        "synth -top zq_top -flatten -noabc",
        f"dfflibmap -liberty {liberty}",
        f"abc -script {ABC_SCRIPT} -liberty {liberty}",
        "opt_clean",
        "splitnets",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {netlist}",
        "",
    ])


def sta_script(liberty, netlist, vcd):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design zq_top",
        f"create_clock -name ref -period {REFERENCE_PS / 1000} [get_ports {{inputs[0]}}]",
        f"create_clock -name tap4 -period {TAP4_NS} [get_ports {{inputs[24]}}]",
        f"read_vcd -scope {SCOPE} {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
        "",
    ])


def logic_power(folder, corner, niceness=0):
    """Synthesise the logic at the corner's Liberty, replay a locked loop on it and take its power from
    OpenSTA. Returns the figures to print."""
    folder = Path(folder).resolve()
    if corner not in LIBERTY:
        raise BenchError(f"no Liberty for corner {corner}")
    liberty = CELLS / "lib" / LIBERTY[corner]
    params = ROOT / f"tests/cases/params_{corner}.txt"
    for needed in (liberty, params, MODEL, TESTBENCH):
        if not Path(needed).exists():
            raise BenchError(f"missing {needed}" + (": run make model-bin" if needed == MODEL else ""))
    cpu = 0.0

    # synthesise the cold-start logic onto the kit's cells
    log(f"logic power {corner}: synthesis at {liberty.name}")
    (folder / "synth.ys").write_text(synthesis_script(liberty, folder / "netlist.v"))
    text, seconds = run(["yosys", folder / "synth.ys"], folder, "yosys", niceness)
    cpu += seconds
    netlist_text = (folder / "netlist.v").read_text()
    cells = sum(1 for line in netlist_text.splitlines() if INSTANCE.match(line))

    # Run the model from a cold start to lock and on for the window, recording the logic's ports at every
    # evaluation. The model closes the Verilated RTL around its plant at this corner with TDC noise on, so
    # the window carries what the locked loop does: tracking with its ck180 probes, dither, lock detection,
    # the register read of the status and the tap4 counter at 625 MHz.
    log(f"logic power {corner}: model cold start with {WINDOW_CYCLES} cycles after lock")
    text, seconds = run([MODEL, "case", "--params", params, "--tdc-noise", 1, "--after-lock", WINDOW_CYCLES,
                         "--stimulus", folder / "stimulus.txt"], folder, "model", niceness)
    cpu += seconds
    model = figures_of(text, "zq_model case")
    if model.get("locked") != 1 or model.get("still_locked") != 1:
        raise BenchError(f"the model did not lock and hold lock at {corner}, see {folder / 'model.log'}")
    start = int(model["lock_cycle"]) * REFERENCE_PS
    end = start + WINDOW_CYCLES * REFERENCE_PS

    # replay the ports on the netlist in Icarus and dump the window
    log(f"logic power {corner}: gate-level replay of {cells} cells")
    verilog = CELLS / "verilog"
    text, seconds = run(["iverilog", "-g2012", "-s", "zq_power_tb", "-o", folder / "replay.vvp", TESTBENCH,
                         folder / "netlist.v", verilog / "sg13g2_udp.v", verilog / "sg13g2_stdcell.v"],
                        folder, "iverilog", niceness)
    cpu += seconds
    text, seconds = run(["vvp", "-n", folder / "replay.vvp", f"+stimulus={folder / 'stimulus.txt'}",
                         f"+vcd={folder / 'nets.vcd'}", f"+from={start}", f"+to={end}"], folder, "vvp", niceness)
    cpu += seconds
    (folder / "replay.vvp").unlink()
    replay = figures_of(text, "zq_power_tb")
    if replay.get("window_events", 0) < 2 * WINDOW_CYCLES:
        raise BenchError(f"the replay window holds {replay.get('window_events', 0):.0f} events")
    if replay.get("mismatches") != 0:
        raise BenchError(f"the netlist's outputs differ from the model's at {replay.get('mismatches'):.0f} events")

    # annotate the pins and report the power
    log(f"logic power {corner}: OpenSTA")
    started = time.thread_time()
    pins = pin_vcd(folder / "nets.vcd", netlist_text, folder / "pins.vcd")
    cpu += time.thread_time() - started
    (folder / "nets.vcd").unlink()
    (folder / "power.tcl").write_text(sta_script(liberty, folder / "netlist.v", folder / "pins.vcd"))
    text, seconds = run(["sta", "-no_init", "-exit", folder / "power.tcl"], folder, "sta", niceness)
    cpu += seconds
    (folder / "pins.vcd").unlink()
    annotated = read_annotation(text)
    groups = read_power_report(text)

    return {
        "logic_power_mw": groups["Total"],
        "logic_cells": cells,
        "logic_pins_annotated_pct": 100 * annotated / pins,
        "logic_power_cpu_s": cpu,
    }
