#!/usr/bin/env python3
# Noise deck's cell against the fine stage
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


def devices(path, name):
    text = path.read_text()
    found = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.S | re.M)
    if not found:
        sys.exit(f"FAIL: no subcircuit {name} in {path}")
    lines = [line.split() for line in found.group(1).splitlines() if line and not line.startswith("*")]
    return [line for line in lines[1:]], lines[0]


def main():
    print("test_noise_cell: comparing the noise deck's cell with the fine stage's")
    drawn, drawn_ports = devices(ROOT / "analog/zq_tdc_fine.spice", "zq_tdc_fine_cell")
    copy, copy_ports = devices(ROOT / "benches/zq_tdc_noise.sp", "zq_tdc_noise_cell")
    if drawn_ports != copy_ports or drawn != copy:
        sys.exit("FAIL: benches/zq_tdc_noise.sp's zq_tdc_noise_cell differs from zq_tdc_fine_cell")
    if len(drawn) != 4:
        sys.exit(f"FAIL: expected 4 devices in zq_tdc_fine_cell, found {len(drawn)}")
    print(f"test_noise_cell: {len(drawn)} devices agree")


if __name__ == "__main__":
    main()
