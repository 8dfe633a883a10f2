#!/usr/bin/env python3
# Known answers for the loop's normalized gains
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402
import zqbench as zb  # noqa: E402
import zqtdcmodel as tm  # noqa: E402

failures = 0


def check(ok, name, detail):
    global failures
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + detail}", flush=True)
    failures += 0 if ok else 1


def fails(name, action, text=""):
    try:
        action()
    except zb.BenchError as error:
        check(text in str(error), name, str(error))
        return
    check(False, name, "did not fail")


def records(word_a, word_b, guard_word=None):
    """A run of ABBA blocks whose odd words are fixed on each edge, optionally garbage in the guard samples."""
    rows = []
    for index in range(loop.NORM_CONVERSIONS):
        sel = tm.block_sel(index)
        word = word_b if sel else word_a
        if guard_word is not None and index % tm.BLOCK in (0, 1, tm.BLOCK - 2, tm.BLOCK - 1):
            word = guard_word
        count, q = (word + 1) // 2, 0
        rows.append(tm.Record(300.0 + tm.CK180_PS * sel, sel, count, q, index % 2, tm.raw_word(count, q)))
    return rows


folder = Path(tempfile.mkdtemp(prefix="zq_gains_"))

# Check a ck180 step of 6 words: 2^16 / 6 UI a word, 33.3 ps
print("test_gains: step of 6 words at 1 MHz a unit")
try:
    rows = loop.norm_rows(records(3, 9))
    printed = loop.normalize(folder, rows, 1.0e6)
    check(printed["tdc_norm_sum"] == 48 * 16 * 6, "sum_six_words", str(printed))
    check(printed["tdc_gain"] == 65536 // 6, "gain_six_words", str(printed))
    check(abs(printed["dco_norm"] - 10000) <= 10, "dco_norm_one_mhz", str(printed))
    gains = loop.gains_from(printed, 1.0e6, 36.0, rows)
    check(abs(gains["lsb_ps"] - 200 / 6) < 0.01, "lsb_six_words", str(gains))
    check(gains["lsb_reg"] == round(gains["lsb_ps"] * 256), "lsb_register", str(gains))
    check(abs(gains["figures"]["gain_flash_error_pct"] - 8.0) < 0.05, "flash_error", str(gains))
    check(abs(gains["figures"]["gain_nominal_loop_ratio"] - 35.3 / (200 / 6)) < 1e-6, "nominal_ratio",
          str(gains))
    check(abs(gains["figures"]["gain_loop_ratio"] - 1) < 0.002, "loop_ratio", str(gains))
    check(gains["figures"]["gain_lock_word"] == 3, "lock_word", str(gains))
except zb.BenchError as error:
    check(False, "six_words", str(error))

# Check that half the step doubles the gain, whatever the guard samples hold
print("test_gains: steps of 8 and 4 words, garbage in the guard samples")
try:
    printed = loop.normalize(folder, loop.norm_rows(records(1, 9, guard_word=31)), 1.0e6)
    check(printed["tdc_gain"] == 65536 // 8, "gain_eight_words_guards_dropped", str(printed))
    printed = loop.normalize(folder, loop.norm_rows(records(3, 7, guard_word=-1)), 1.0e6)
    check(printed["tdc_gain"] == 65536 // 4, "gain_four_words_guards_dropped", str(printed))
except zb.BenchError as error:
    check(False, "eight_and_four_words", str(error))

# Check that a faster fine unit lowers the DCO normalization in proportion
print("test_gains: fine unit of 1.25 MHz")
try:
    printed = loop.normalize(folder, loop.norm_rows(records(3, 9)), 1.25e6)
    check(abs(printed["dco_norm"] - 8000) <= 8, "dco_norm_faster_unit", str(printed))
except zb.BenchError as error:
    check(False, "faster_unit", str(error))

# Refuse swapped edges, a saturated sample, a short run, a sel out of pattern and a garbled row
print("test_gains: inputs that must fail")
fails("swapped_edges_fail", lambda: loop.normalize(folder, loop.norm_rows(records(9, 3)), 1.0e6), "zq_tdc_norm")
saturated = records(3, 9)
saturated[40] = tm.Record(500.0, 1, 16, 0, 0, tm.raw_word(16, 0))
fails("saturated_fails", lambda: loop.normalize(folder, loop.norm_rows(saturated), 1.0e6), "zq_tdc_norm")
fails("short_run_fails", lambda: loop.norm_rows(records(3, 9)[:-1]), "expected 128")
swapped = records(3, 9)
swapped[20].sel = 0
fails("sel_out_of_pattern_fails", lambda: loop.norm_rows(swapped), "ABBA")
garbled = loop.norm_rows(records(3, 9))
garbled[7] = (0, "x", 0)
fails("garbled_row_fails", lambda: loop.normalize(folder, garbled, 1.0e6), "vvp")
fails("short_file_fails", lambda: loop.normalize(folder, loop.norm_rows(records(3, 9))[:100], 1.0e6), "vvp")
fails("no_fine_unit_fails", lambda: loop.normalize(folder, loop.norm_rows(records(3, 9)), 0.0), "vvp")

# Check the normalization run's stop targets, which lead the interval by the stop driver's lead
print("test_gains: stop targets")
lead = tm.STOP_LEAD_HALF_TAPS * 36.0
targets = loop.norm_targets(290.0, 72.0)
check(len(targets) == loop.NORM_CONVERSIONS, "target_count", str(len(targets)))
check([sel for sel, _ in targets] == [tm.block_sel(index) for index in range(loop.NORM_CONVERSIONS)], "abba_pattern",
      str([sel for sel, _ in targets]))
check(all(abs(target - 290.0 - lead - 200.0 * sel) < 1e-9 for sel, target in targets), "ck180_targets",
      str(targets[:20]))

# Check that every normalization deck holds whole blocks, so each starts with the guard samples
parts = tm.split(loop.NORM_CONVERSIONS, loop.NORM_DECKS)
check(all(part[0] % tm.BLOCK == 0 and len(part) % tm.BLOCK == 0 for part in parts), "whole_blocks_a_deck",
      str([(part[0], len(part)) for part in parts]))

# Check that the locating ramp runs three LSB either side of the estimate, and its decks share it
print("test_gains: locating ramp")
ramp = [target for _, target in loop.locate_targets(290.0, 72.0)]
check(len(ramp) == loop.LOCATE_CONVERSIONS, "ramp_count", str(len(ramp)))
check(abs(ramp[0] - (290.0 - 108.0 + lead)) < 1e-9 and abs(ramp[-1] - (290.0 + 108.0 + lead)) < 1e-9, "ramp_ends",
      f"{ramp[0]:.3f} to {ramp[-1]:.3f}")
steps = [b - a for a, b in zip(ramp, ramp[1:])]
check(min(steps) > 0 and max(steps) - min(steps) < 1e-9, "ramp_even", str(steps[:4]))
parts = tm.split(loop.LOCATE_CONVERSIONS, loop.LOCATE_DECKS, interleave=True)
spans = [(ramp[part[0]], ramp[part[-1]]) for part in parts]
check(all(high - low > 0.9 * (ramp[-1] - ramp[0]) for low, high in spans), "each_deck_spans_the_ramp", str(spans))


# Check the lock point of words that step from 3 to 5 at 23.5 ps, and refuse one that the ramp misses
def ramp_records(low_word, high_word):
    return [tm.Record(float(x), 0, 2, (low_word if x < 23.5 else high_word) // 2 - 1, x % 2,
                      low_word if x < 23.5 else high_word) for x in range(48)]


try:
    lock_ps = loop.locate(ramp_records(3, 5))
    check(abs(lock_ps - 23.5) <= 1.0, "lock_point_step", f"{lock_ps:.2f} ps")
except zb.BenchError as error:
    check(False, "lock_point_step", str(error))
fails("falling_words_fail", lambda: loop.locate(ramp_records(5, 3)), "outside the locating ramp")
fails("words_above_lock_fail", lambda: loop.locate(ramp_records(5, 7)), "outside the locating ramp")

# Check that the model's step takes the registers: half the DCO normalization halves the loop gain
print("test_gains: model step at the registers")
NOMINAL = {"tdc_gain": 11567, "dco_norm": 10000, "lsb_reg": 9037, "lsb_ps": 35.3}


def model_response(gains):
    return loop.model_step("tt", folder, 4.968e9, 1.0e6, gains, 35.3, 291.0, 32.0)


try:
    full = model_response(NOMINAL)
    half = model_response(dict(NOMINAL, dco_norm=5000))
    recovered_full, recovered_half = full[-1] - full[0], half[-1] - half[0]
    check(recovered_full > 25 and 0.3 < recovered_half / recovered_full < 0.75, "model_half_gain_slower",
          f"{recovered_full:.1f} and {recovered_half:.1f} ps recovered")
except zb.BenchError as error:
    check(False, "model_step", str(error))
fails("model_zero_register_fails", lambda: model_response(dict(NOMINAL, tdc_gain=0)), "16-bit register")

shutil.rmtree(folder)
print(f"test_gains: {failures} failed")
sys.exit(1 if failures else 0)
