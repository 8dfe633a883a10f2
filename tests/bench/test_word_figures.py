#!/usr/bin/env python3
# Known answers for the settling run's word and wander figures
import math
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402
import zqbench as zb  # noqa: E402

failures = 0


def check(ok, name, detail):
    global failures
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + detail}")
    failures += 0 if ok else 1


# Check a word alternating between 19.97 and 23.00 units
print("test_word_figures: alternating word")
figures = loop.word_figures([19.97 if index % 2 == 0 else 23.0 for index in range(128)])
check(abs(figures["settle_word_swing_units"] - 3.03) < 1e-9, "swing_alternating", str(figures))
check(abs(figures["settle_tone_units"] - 1.515) < 1e-9, "tone_alternating", str(figures))

# Check that a ramp has swing but no tone at fref/2
print("test_word_figures: ramp")
figures = loop.word_figures([21.0 + index / 64 for index in range(128)])
check(abs(figures["settle_word_swing_units"] - 127 / 64) < 1e-9, "swing_ramp", str(figures))
check(abs(figures["settle_tone_units"] - 0.5 / 64) < 1e-9, "tone_ramp", str(figures))

# Refuse a hold too short to judge
print("test_word_figures: short input")
try:
    loop.word_figures([21.0])
    check(False, "short_input_fails", "one word gave figures")
except zb.BenchError:
    check(True, "short_input_fails", "")

# Check the codes of a trace: the fine count plus the dither unit
print("test_word_figures: hold codes from a trace")
folder = Path(tempfile.mkdtemp(prefix="zq_wander_"))
lines = ["# cycle phase saturated gear fine dith word clamped integral"]
for index in range(128):
    fine, dith = (21, index % 2) if index % 4 < 2 else (20, 0)
    lines.append(f"{index} 0 0 1 {fine} {dith} 21.5 0 0")
(folder / "logic_trace.txt").write_text("\n".join(lines) + "\n")
codes = loop.hold_codes(loop.read_trace(folder))
check(codes[:4] == [21, 22, 20, 20] and len(codes) == 128, "codes_fine_plus_dith", str(codes[:8]))

# Check an alternating code of 21 +-1 units at 1 MHz a unit: 1.28 ps pp and half of it at fref/2
print("test_word_figures: wander of an alternating code")
try:
    figures = loop.wander_figures(folder, [22 if index % 2 == 0 else 20 for index in range(128)], 1.0e6)
    lane_dbc = 20 * math.log10(math.pi * 2.5e9 * 0.64e-12)
    check(abs(figures["locked_wander_ps_pp"] - 1.28) < 1e-6, "wander_alternating", str(figures))
    check(abs(figures["locked_tone_mhz"] - 78.125) < 1e-6, "tone_frequency_alternating", str(figures))
    check(abs(figures["locked_tone_dbc"] - lane_dbc) < 1e-4, "tone_dbc_alternating", str(figures))
    check(sorted(figures) == sorted(loop.WANDER_FIGURES), "wander_names", str(figures))
except zb.BenchError as error:
    check(False, "wander_alternating", str(error))

# Check that a slow square wave puts its tone at its own frequency and twice the unit doubles the wander
print("test_word_figures: wander of a slow square wave")
try:
    square = [31 if (index // 8) % 2 == 0 else 29 for index in range(128)]
    figures = loop.wander_figures(folder, square, 2.0e6)
    check(abs(figures["locked_wander_ps_pp"] - 8 * 2.56) < 1e-6, "wander_square", str(figures))
    check(abs(figures["locked_tone_mhz"] - 156.25 / 16) < 1e-6, "tone_frequency_square", str(figures))
except zb.BenchError as error:
    check(False, "wander_square", str(error))

# Refuse a garbled trace line and a record too short
print("test_word_figures: garbled trace and short record")
(folder / "logic_trace.txt").write_text("0 0 0 1 21 0 21.5 0\n")
try:
    loop.read_trace(folder)
    check(False, "garbled_trace_fails", "an eight-field line was read")
except zb.BenchError:
    check(True, "garbled_trace_fails", "")
try:
    loop.wander_figures(folder, [21, 22] * 4, 1.0e6)
    check(False, "short_record_fails", "eight codes gave figures")
except zb.BenchError as error:
    check("at least 16 codes" in str(error), "short_record_fails", str(error))

shutil.rmtree(folder)
print(f"test_word_figures: {failures} failed")
sys.exit(1 if failures else 0)
