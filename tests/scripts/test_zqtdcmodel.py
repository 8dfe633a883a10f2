#!/usr/bin/env python3
# Measured TDC fit against known answers
import random
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import zqbench as zb  # noqa: E402
import zqtdcmodel as tm  # noqa: E402

import known  # noqa: E402
from known import check, finish  # noqa: E402


def fails(name, action):
    known.fails(name, action, zb.BenchError)


# An ideal flash of 72 ps taps from 150 ps, and a fine stage whose channels are offset from half a tap
TAP = 72.0
OFFSET = 150.0
LEVEL = [None] + [OFFSET + (k - 1) * TAP for k in range(1, 17)]
TRUE = {"step": TAP, "threshold": TAP / 2, "h_a": 31.0, "h_b": 42.0, "error": 12.0}


def ideal_records(step_ps=5.7, low_ps=80.0, sign=1):
    targets = tm.schedule(128, low_ps, step_ps)
    records, error = [], TRUE["error"]
    for index, (sel, interval) in enumerate(targets):
        channel = index % 2
        count = tm.flash_count(interval, LEVEL)
        h = TRUE["h_b"] if channel else TRUE["h_a"]
        v = tm.residue(interval, count, LEVEL, h) + error
        q = 1 if v > TRUE["threshold"] else (-1 if v < -TRUE["threshold"] else 0)
        error = v - q * TRUE["step"]
        if index >= tm.SKIP:
            records.append(tm.Record(interval, sel, count, sign * q, channel, tm.raw_word(count, sign * q)))
    return records


# ABBA blocks and the ck180 step
targets = tm.schedule(64, 100.0, 5.0)
check("sel in ABBA blocks of 16", [tm.block_sel(i) for i in range(0, 128, 16)] == [0, 1, 1, 0, 0, 1, 1, 0])
check("sel 1 is 200 ps up", targets[16] == (1, 300.0) and targets[48] == (0, 180.0), f"{targets[16]} {targets[48]}")
check("each sel ramps on its own", targets[15][1] == 175.0 and targets[47][1] == 455.0)
pwl = tm.stop_pwl([(0, 100.0), (1, 350.0)])
check("stop edge one period apart", "1.100000e-09 {vdd}" in pwl and "7.750000e-09 {vdd}" in pwl)

# Flash steps from brackets, whatever the order of the records
records = ideal_records()
found = tm.centres(tm.brackets(records, 5.7))
worst = max(abs(found[k] - LEVEL[k]) for k in found)
check("flash steps within a ramp step", worst <= 5.7 and 1 in found, f"worst {worst:.2f} ps, steps {sorted(found)}")
shuffled = list(records)
random.Random(3).shuffle(shuffled)
check("flash steps independent of order", tm.brackets(shuffled, 5.7) == tm.brackets(records, 5.7))
check("steps up to the top of span b only", sorted(found) == list(range(1, 8)), f"{sorted(found)}")
coarse = tm.brackets(records, 1.0)
check("a step wider than two ramp steps is not bracketed", not coarse, f"{sorted(coarse)}")

# The fine stage fitted back from its own codes
ranges = tm.brackets(records, 5.7)
level = tm.full_thresholds(found, OFFSET, TAP / 2)
fine = tm.fit_fine(records, level, TAP, ranges)
print(f"# fitted D {fine.step:.2f}, theta {fine.threshold:.2f}, h_a {fine.h_a:.2f}, h_b {fine.h_b:.2f}, "
      f"e0 {fine.errors[0]:.2f}, {fine.matches} of {len(records)} codes", flush=True)
check("codes reproduced", fine.matches >= 0.95 * len(records) and fine.decisions >= 0.95 * len(records),
      f"{fine.matches} and {fine.decisions} of {len(records)}")
check("step and threshold tied to the tap", abs(fine.step - TAP) <= 1.0 and abs(fine.threshold - TAP / 2) <= 0.5,
      f"{fine.step:.2f} and {fine.threshold:.2f}")
worst = max(abs(fine.level[k] - LEVEL[k]) for k in found)
check("flash steps inside their brackets", worst <= 2.9, f"worst {worst:.2f} ps")
for name, tolerance in (("h_a", 5.0), ("h_b", 5.0)):
    value = getattr(fine, name)
    check(f"fitted {name}", abs(value - TRUE[name]) <= tolerance, f"{value:.2f} against {TRUE[name]}")

# A whole fit reproduces the words
result, _, fitted = tm.fit_records(records, 5.7, TAP / 2, OFFSET)
check("fit starts above the flash bottom", fitted == sum(1 for r in records if r.count > 0), f"{fitted}")
check("word match", result["tdc_fit_code_match_pct"] >= 95.0, f"{result['tdc_fit_code_match_pct']:.1f} %")
check("spans by sel", result["tdc_span_a_low_ps"] < 110 and 480 < result["tdc_span_b_high_ps"] < 700,
      f"{result['tdc_span_a_low_ps']:.1f} {result['tdc_span_b_high_ps']:.1f}")
check("gain held at 1", result["tdc_fine_gain"] == 1.0)

# A swapped fine sign cannot be reproduced
swapped = ideal_records(sign=-1)
check("fine codes rise with the residue", tm.residue_correlation(records, level) > 0.4)
check("a swapped sign falls", tm.residue_correlation(swapped, level) < -0.4)
fails("swapped fine sign", lambda: tm.fit_records(swapped, 5.7, TAP / 2, OFFSET))

# Failures
fails("too few conversions", lambda: tm.fit_fine(records[:20], level, TAP))
fails("run above the flash bottom", lambda: tm.fit_records([r for r in records if r.count > 0], 5.7, TAP / 2,
                                                               OFFSET))
narrow = dict(result, tdc_span_b_high_ps=result["tdc_span_b_low_ps"] + 50)
fails("span short of the ck180 point", lambda: tm.check_spans(narrow))
with tempfile.TemporaryDirectory() as folder:
    path = Path(folder) / "records.txt"
    tm.write_records(path, records)
    check("records read back", [r.line() for r in tm.read_records(path)] == [r.line() for r in records])
    lines = path.read_text().splitlines()
    for label, line in (("garbled record", "12.0 0 3 x a 5 0"), ("word against count and code", "300.0 0 3 1 a 4 0"),
                        ("unknown channel", "300.0 0 3 1 c 7 0"), ("negative deck", "300.0 0 3 1 a 7 -1"),
                        ("short record", "300.0 0 3 1 a 7")):
        path.write_text("\n".join(lines[:5] + [line] + lines[5:]) + "\n")
        fails(label, lambda: tm.read_records(path))
    path.write_text("\n".join(lines[1:]) + "\n")
    fails("missing header", lambda: tm.read_records(path))
fails("missing records", lambda: tm.read_records(Path("/nonexistent/records.txt")))

# Samples that do not pair up
samples = [[1] * 3 + [0] * 13 + [1, 1, 0, 1] for _ in range(8)]
fails("fewer intervals than conversions", lambda: tm.make_records(samples, [7] * 8, [100.0] * 7,
                                                                  tm.schedule(8, 100.0, 5.0), 0.0))
fails("both channels idle", lambda: tm.make_records([s[:16] + [0, 1, 0, 1] for s in samples], [5] * 8,
                                                    [100.0] * 8, tm.schedule(8, 100.0, 5.0), 0.0))

# Thermometer rows from falling edges joined with the codes of the next rising edge, not the one before
print("test_zqtdcmodel: pairing falling and rising samples")
therm_rows = [["time", "t0", "t1"], ["4.2e-09", "1", "0"], ["1.06e-08", "1", "1"], ["1.7e-08", "0", "0"]]
code_rows = [["time", "qa0", "qa1", "qb0", "qb1"], ["1e-09", "1", "1", "1", "1"], ["7.4e-09", "0", "1", "1", "1"],
             ["1.38e-08", "1", "0", "0", "0"]]
header, joined = tm.pair_samples(therm_rows, code_rows)
check("paired header", header == ["time", "t0", "t1", "qa0", "qa1", "qb0", "qb1"])
check("codes of the next rising edge", [row[1:] for row in joined] == [["1", "0", "0", "1", "1", "1"],
                                                                      ["1", "1", "1", "0", "0", "0"]])
check("last fall without a rise dropped", len(joined) == 2)
check("fall times kept", [float(row[0]) for row in joined] == [4.2e-9, 1.06e-8])
_, joined = tm.pair_samples(therm_rows, [code_rows[0], code_rows[1], code_rows[3]])
check("a missing rising edge takes the next one", [row[3:] for row in joined] == [["1", "0", "0", "0"]] * 2)
fails("garbled sample time", lambda: tm.pair_samples(therm_rows, code_rows[:2] + [["x", "0", "1", "1", "1"]]))
fails("samples without a header", lambda: tm.pair_samples(therm_rows[1:], code_rows))
fails("no code samples", lambda: tm.pair_samples(therm_rows, []))

finish()
