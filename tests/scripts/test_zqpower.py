#!/usr/bin/env python3
# Logic power readers against known answers
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import zqpower as zp  # noqa: E402
from zqbench import BenchError  # noqa: E402

from known import check, close, fails, finish  # noqa: E402

REPORT = """\
Annotated 168622 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.514446e-02 6.420480e-04 1.261883e-06 2.578777e-02  77.4%
Combinational        3.470554e-03 4.021418e-03 6.429425e-06 7.498402e-03  22.5%
Clock                7.978439e-06 1.140880e-05 1.008051e-09 1.938824e-05   0.1%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.862288e-02 4.674870e-03 7.692517e-06 3.330544e-02 100.0%
"""

# Read a known report in mW
groups = zp.read_power_report(REPORT)
check("total in mW", close(groups["Total"], 33.30544, 1e-6), f"{groups['Total']}")
check("sequential in mW", close(groups["Sequential"], 25.78777, 1e-6), f"{groups['Sequential']}")
check("pins annotated", zp.read_annotation(REPORT) == 168622)

# A missing, short or garbled report must fail
fails("empty report", lambda: zp.read_power_report(""), BenchError)
fails("no total row", lambda: zp.read_power_report(REPORT.replace("Total  ", "Sum    ")), BenchError)
fails("garbled number", lambda: zp.read_power_report(REPORT.replace("2.862288e-02", "2.86x288e-02")), BenchError)
fails("row that does not add up", lambda: zp.read_power_report(REPORT.replace("3.330544e-02", "6.661088e-02")),
      BenchError)
fails("group missing from the total", lambda: zp.read_power_report(
    "\n".join(line for line in REPORT.splitlines() if not line.startswith("Combinational"))), BenchError)
fails("no annotation line", lambda: zp.read_annotation(REPORT.replace("Annotated", "Read")), BenchError)

# Two inverters from a port bit through an escaped net to another port bit, and a constant
NETLIST = """\
module zq_top(inputs, outputs);
  input [1:0] inputs;
  wire [1:0] inputs;
  output [1:0] outputs;
  wire [1:0] outputs;
  wire \\mid.net ;
  sg13g2_inv_1 _1_ (
    .A(inputs[1]),
    .Y(\\mid.net )
  );
  sg13g2_inv_1 _2_ (
    .A(\\mid.net ),
    .Y(outputs[0])
  );
  sg13g2_tiehi _3_ (
    .L_HI(outputs[1])
  );
  sg13g2_inv_1 _4_ (
    .A(1'h0),
    .Y()
  );
endmodule
"""

pins = zp.netlist_pins(NETLIST)
check("pins by net", pins == {"inputs[1]": [("_1_", "A")], "mid.net": [("_1_", "Y"), ("_2_", "A")],
                              "outputs[0]": [("_2_", "Y")], "outputs[1]": [("_3_", "L_HI")]}, f"{pins}")
fails("garbled connection", lambda: zp.netlist_pins(NETLIST.replace(".A(inputs[1]),", "A inputs[1]")), BenchError)
fails("netlist cut inside a cell", lambda: zp.netlist_pins(NETLIST.split("    .Y(outputs[0])")[0]), BenchError)
fails("cell left unmapped", lambda: zp.netlist_pins(NETLIST.replace("sg13g2_inv_1 _2_", "\\$_NOT_  _2_")),
      BenchError)
fails("netlist without cells", lambda: zp.netlist_pins("module zq_top();\nendmodule\n"), BenchError)

# Over 100 ns, inputs[1] toggles four times and is high for 25 ns, mid.net toggles twice and is high for
# 50 ns, outputs[0] rises once at 75 ns; outputs[1] stays high
VCD = """\
$timescale 1ps $end
$scope module zq_power_tb $end
$var real 64 r at $end
$scope begin input_bit[0] $end
$var wire 1 a value $end
$upscope $end
$scope begin input_bit[1] $end
$var wire 1 b value $end
$upscope $end
$scope begin output_bit[0] $end
$var wire 1 c value $end
$upscope $end
$scope begin output_bit[1] $end
$var wire 1 d value $end
$upscope $end
$scope module dut $end
$var wire 2 e inputs [1:0] $end
$var wire 1 f \\mid.net $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0a
0b
0c
1d
b00 e
0f
r0 r
#10000
1b
#20000
0b
#50000
1f
#60000
1b
#75000
0b
1c
#100000
0f
"""

with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    (folder / "nets.vcd").write_text(VCD)
    (folder / "netlist.v").write_text(NETLIST)
    count = zp.pin_vcd(folder / "nets.vcd", NETLIST, folder / "pins.vcd")
    check("pins and port bits declared", count == 9, f"{count}")
    body = (folder / "pins.vcd").read_text().split("$enddefinitions $end\n", 1)[1]
    check("changes copied as they are", body == VCD.split("$enddefinitions $end\n", 1)[1])

    # Read the pins back in OpenSTA and print each one's activity
    probes = ["_1_/A", "_1_/Y", "_2_/A", "_2_/Y"]
    liberty = zp.CELLS / "lib" / zp.LIBERTY["tt"]
    script = zp.sta_script(liberty, folder / "netlist.v", folder / "pins.vcd").replace("report_power -digits 6\n", "")
    script += "".join(f'puts "{probe} [get_property [get_pins {probe}] activity]"\n' for probe in probes)
    (folder / "probe.tcl").write_text(script)
    proc = subprocess.run(["sta", "-no_init", "-exit", str(folder / "probe.tcl")], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    seen = {}
    for line in proc.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in probes:
            seen[words[0]] = (float(words[1]), float(words[2]), words[3])
    check("OpenSTA read every probe", proc.returncode == 0 and len(seen) == len(probes), proc.stdout[-300:])
    expected = {"_1_/A": (4e7, 0.25), "_1_/Y": (2e7, 0.5), "_2_/A": (2e7, 0.5), "_2_/Y": (1e7, 0.25)}
    for probe, (density, duty) in expected.items():
        got = seen.get(probe, (0.0, 0.0, "none"))
        check(f"{probe} density and duty from the VCD", close(got[0], density, 1e-3) and close(got[1], duty, 1e-3)
              and got[2] == "vcd", f"{got}")

    # A net without a variable, or a VCD cut before its definitions end, must fail
    fails("net without a variable", lambda: zp.pin_vcd(folder / "nets.vcd", NETLIST.replace("mid.net", "lost.net"),
                                                       folder / "pins.vcd"), BenchError)
    (folder / "cut.vcd").write_text(VCD.split("$enddefinitions")[0])
    fails("VCD without its definitions' end", lambda: zp.pin_vcd(folder / "cut.vcd", NETLIST, folder / "pins.vcd"),
          BenchError)
    fails("missing VCD", lambda: zp.pin_vcd(folder / "none.vcd", NETLIST, folder / "pins.vcd"), OSError)

finish()
