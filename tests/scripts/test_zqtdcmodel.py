#!/usr/bin/env python3
# Measured TDC fit against known answers
import random
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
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


def ideal_records(step_ps=5.7, low_ps=80.0, sign=1, restart=None):
    """Codes of the ideal structure over a ramp; restart gives the second deck's first conversion and error."""
    targets = tm.schedule(128, low_ps, step_ps)
    records, error, deck = [], TRUE["error"], 0
    for index, (sel, interval) in enumerate(targets):
        if restart and index == restart[0]:
            error, deck = restart[1], 1
        channel = index % 2
        count = tm.flash_count(interval, LEVEL)
        h = TRUE["h_b"] if channel else TRUE["h_a"]
        v = tm.residue(interval, count, LEVEL, h) + error
        q = 1 if v > TRUE["threshold"] else (-1 if v < -TRUE["threshold"] else 0)
        error = v - q * TRUE["step"]
        if index >= tm.SKIP:
            records.append(tm.Record(interval, sel, count, sign * q, channel, tm.raw_word(count, sign * q), deck))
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

# Two decks, the second from its own starting error
print("test_zqtdcmodel: fit over two decks", flush=True)
joined = ideal_records(restart=(64, -25.0))
result, fine, fitted = tm.fit_records(joined, 5.7, TAP / 2, OFFSET)
print(f"# starting errors {', '.join(f'{e:.2f}' for e in fine.errors)}, {fine.matches} of {fitted} codes", flush=True)
check("one starting error a deck", len(fine.errors) == 2 and tm.deck_starts(joined) == [0, 64 - tm.SKIP])
check("codes of both decks reproduced", fine.matches >= 0.95 * fitted and result["tdc_fit_code_match_pct"] >= 95.0,
      f"{fine.matches} of {fitted}, words {result['tdc_fit_code_match_pct']:.1f} %")
fails("starting errors short of the decks", lambda: tm.fine_codes(joined, level, 31.0, 42.0, TAP, TAP / 2, [12.0]))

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

# Decks side by side, joined in conversion order
print("test_zqtdcmodel: decks side by side")
check("consecutive parts", tm.split(10, 3) == [[0, 1, 2], [3, 4, 5], [6, 7, 8, 9]], f"{tm.split(10, 3)}")
check("interleaved parts", tm.split(7, 2, interleave=True) == [[0, 2, 4, 6], [1, 3, 5]])
fails("more decks than conversions", lambda: tm.split(3, 4))
check("settling and capture conversions", tm.deck_targets([(1, 5.0), (0, 6.0)]) == [(1, 5.0)] * tm.SKIP
      + [(1, 5.0), (0, 6.0), (0, 6.0)])
RUN_TAP = 72.0
LEAD = tm.STOP_LEAD_HALF_TAPS * RUN_TAP / 2


def fake_deck(root):
    """Deck runner that only writes the stop edges, as a finished run folder would hold them."""
    def deck(path, name, params=None, required=(), prepare=None):
        folder = root / name
        folder.mkdir()
        prepare(folder)
        return {"conversions": params["nconv"]}, folder
    return deck


def fake_samples(drop=None):
    """Samples of every conversion with a capture edge, a count of 3 and alternating channels at code 0."""
    def sample(folder):
        _, _, targets = tm.read_schedule(folder / "schedule.txt")
        captured = targets[:-2] if folder.name == drop else targets[:-1]
        samples = [[1] * 3 + [0] * 13 + ([0, 1, 1, 0] if index % 2 else [1, 0, 0, 1])
                   for index in range(len(captured))]
        return samples, [tm.raw_word(3, 0)] * len(captured), [target - LEAD for _, target in captured]
    return sample


sample_folder = tm.sample_folder
targets = tm.schedule(64, 100.0, 5.0)
with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max_workers=4) as pool:
    tm.sample_folder = fake_samples()
    for decks, interleave in ((2, False), (4, False), (3, False), (2, True)):
        root = Path(folder) / f"{decks}{'i' if interleave else 'c'}"
        root.mkdir()
        joined = tm.run_tdc(fake_deck(root), "tdc", targets, decks, RUN_TAP, pool, interleave=interleave)
        parts = tm.split(len(targets), decks, interleave)
        order = all(abs(r.interval + LEAD - target) < 1e-9 and r.sel == sel for r, (sel, target) in zip(joined, targets))
        check(f"{decks} decks{' interleaved' if interleave else ''} joined in conversion order",
              len(joined) == len(targets) and order)
        check(f"{decks} decks{' interleaved' if interleave else ''} numbered",
              all(joined[i].deck == number for number, part in enumerate(parts) for i in part))
    _, _, run = tm.read_schedule(Path(folder) / "2c" / "tdc1" / "schedule.txt")
    check("second deck settles at its first target", run == tm.deck_targets(targets[32:]), f"{run[:6]}")
    tm.sample_folder = fake_samples(drop="tdc1")
    root = Path(folder) / "missing"
    root.mkdir()
    fails("deck with a missing conversion", lambda: tm.run_tdc(fake_deck(root), "tdc", targets, 2, RUN_TAP, pool))
    tm.sample_folder = sample_folder

# A run of three conversions keeps the two whose codes a later rising edge captures
print("test_zqtdcmodel: sampling a run folder")
PERIOD, FIRST, EDGE = 6.4e-9, 1e-9, 30e-12
INTERVALS = (180e-12, 260e-12, 340e-12)


def level(t, rise, fall):
    """1.2 V between a rise and a fall, with linear edges."""
    up = min(max((t - rise) / EDGE, 0.0), 1.0)
    down = min(max((t - fall) / EDGE, 0.0), 1.0)
    return 1.2 * (up - down)


def waves_row(t):
    k = min(max(int((t - FIRST) // PERIOD), 0), len(INTERVALS) - 1)
    start = FIRST + k * PERIOD
    ref = level(t, start, start + PERIOD / 2) + (level(t, start - PERIOD, start - PERIOD / 2) if k else 0.0)
    fb = level(t, start + INTERVALS[k], start + PERIOD / 2)
    therm = [1.2 if i < 3 + k else 0.0 for i in range(16)]

    # Codes of conversion k settle 1 ns after its falling edge; channel a on even conversions at code 0
    settled = k if t > start + PERIOD / 2 + 1e-9 else k - 1
    a_owns = settled % 2 == 0
    codes = [1.2, 0.0, 0.0, 1.2] if a_owns else [0.0, 1.2, 1.2, 0.0]
    return [t, ref, fb] + therm + codes


with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    names = ["time", "v(ref)", "v(fb)"] + [f"v(therm{i})" for i in range(16)] + ["v(qa0)", "v(qa1)", "v(qb0)", "v(qb1)"]
    stop = FIRST + len(INTERVALS) * PERIOD
    rows = [waves_row(n * 10e-12) for n in range(int(stop / 10e-12))]
    (folder / "tdc.txt").write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n"
                                                                     for row in rows))
    samples, words, intervals = tm.sample_folder(folder)
    check("conversions with a capture edge", len(samples) == len(words) == len(intervals) == 2,
          f"{len(samples)} samples, {len(words)} words, {len(intervals)} intervals")
    check("counts in order", [sum(bits[:16]) for bits in samples] == [3, 4], f"{[sum(b[:16]) for b in samples]}")
    check("intervals in order", all(abs(x - 1e12 * i) < 1.0 for x, i in zip(intervals, INTERVALS)), f"{intervals}")
    check("words of count and code", words == [tm.raw_word(3, 0), tm.raw_word(4, 0)], f"{words}")
    (folder / "tdc.txt").unlink()
    fails("run without waveforms", lambda: tm.sample_folder(folder))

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
