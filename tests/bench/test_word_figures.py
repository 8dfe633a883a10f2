#!/usr/bin/env python3
# Known answers for the settling run's word figures
import sys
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

print(f"test_word_figures: {failures} failed")
sys.exit(1 if failures else 0)
