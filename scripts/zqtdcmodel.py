#!/usr/bin/env python3
# Measured TDC transfer for the model
import argparse
import math
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zqbench as zb  # noqa: E402

DECK = "benches/zq_tdc_model.sp"
FLASH_DECK = "benches/zq_tdc_flash.sp"

TREF_PS = 6400.0
EDGE_PS = 30.0
BLOCK = 16
CK180_PS = 200.0
CONVERSIONS = 64

# Two decks of 37 conversions side by side halve the chain of one deck of 64, which took about 700 CPU s at tt
# on the drawn stage, for ten more conversions of settling and capture.
MODEL_DECKS = 2

# The flash deck takes its tap in the second conversion, so 5 conversions give the tap of 16 to the last
# digit, and the model takes its flash_tap_ps from the same run. Its residue mean needs a conversion inside
# the flash after the first two, and with three conversions that mean divided by zero at tt.
FLASH_CONVERSIONS = 5

# Conversions dropped while both channels settle from power-up, as in the ramp script
SKIP = 4

# Random start points of the fine-stage search, from a fixed seed
SEED = 1
SEARCH_POINTS = 20000

# Lock point in half taps above the flash bottom (LOCK_CODE of the loop bench)
LOCK_CODE = 4

# Flash bottom in half taps of the corner's own tap: word 0 falls at 150 ps at tt, where a half tap is 35.3 ps
BOTTOM_HALF_TAPS = 150.0 / 35.3

# The stop driver is faster than the reference buffer, so a stop edge lands this much before its target (52 ps
# at tt). The ramp moves its targets up by the same amount.
STOP_LEAD_HALF_TAPS = 52.0 / 35.3

# Ramps in half taps about the flash bottom: ck0 from two below to six past the lock point, which holds the
# loss-of-lock window, and ck180 from four below to eight past the lock point, before its 200 ps
# The DCO normalization's fine steps carry the ck180 conversions up to 6.7 LSB past the ck180 point at ff in the
# model's cold starts, and every one of them must fall inside the measured span. Both ramps are 12 half taps
# long, so they share one step.
RAMP_LOW_HALF_TAPS = (-2.0, LOCK_CODE - 4.0)
RAMP_LENGTH_HALF_TAPS = 12.0

NAMES = (["tdc_offset_ps", "tdc_line_lsb_ps"] + [f"tdc_thr_{k}_ps" for k in range(1, 17)]
         + ["tdc_residue_offset_a_ps", "tdc_residue_offset_b_ps", "tdc_fine_step_ps", "tdc_fine_threshold_ps",
            "tdc_fine_gain", "tdc_span_a_low_ps", "tdc_span_a_high_ps", "tdc_span_b_low_ps", "tdc_span_b_high_ps",
            "tdc_fit_code_match_pct", "tdc_fit_word_rms_lsb"])


def block_sel(index):
    """sel of one conversion: ABBA blocks of 16, as zq_tdc_norm toggles it."""
    return 1 if (index // BLOCK) % 4 in (1, 2) else 0


def schedule(count, low_ps, step_ps, ck180_low_ps=None):
    """Target interval of every conversion: each sel ramps on its own, and sel 1 adds the ck180 step."""
    lows = (low_ps, low_ps if ck180_low_ps is None else ck180_low_ps)
    done = [0, 0]
    rows = []
    for index in range(count):
        sel = block_sel(index)
        rows.append((sel, lows[sel] + step_ps * done[sel] + CK180_PS * sel))
        done[sel] += 1
    return rows


def stop_pwl(targets, first_ps=1000.0):
    """Stop source: a falling edge at each target after its reference edge, high again half a period later."""
    points = [(0.0, "{vdd}")]
    for index, (_, target) in enumerate(targets):
        fall = first_ps + index * TREF_PS + target
        rise = first_ps + index * TREF_PS + TREF_PS / 2
        points += [(fall, "{vdd}"), (fall + EDGE_PS, "0"), (rise, "0"), (rise + EDGE_PS, "{vdd}")]
    for (early, _), (late, _) in zip(points, points[1:]):
        if late <= early:
            raise zb.BenchError(f"stop edges out of order at {late:.1f} ps")
    lines = ["Vfb fbsrc 0 PWL("]
    lines += [f"+ {time * 1e-12:.6e} {value}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def place_ramp(tap_ps, count):
    """First target of each sel's ramp and their step, from the corner's flash tap."""
    half_tap = tap_ps / 2
    bottom = BOTTOM_HALF_TAPS * half_tap + STOP_LEAD_HALF_TAPS * half_tap
    lows = tuple(bottom + low * half_tap for low in RAMP_LOW_HALF_TAPS)
    step = RAMP_LENGTH_HALF_TAPS * half_tap / (count // 2 - 1)
    return lows, step


def write_schedule(path, tap_ps, step_ps, targets):
    with open(path, "w") as out:
        out.write(f"# flash_tap_ps {tap_ps:.4f} step_ps {step_ps:.4f}\n")
        out.write("conversion sel target_ps\n")
        for index, (sel, target) in enumerate(targets):
            out.write(f"{index} {sel} {target:.4f}\n")


def read_schedule(path):
    lines = Path(path).read_text().splitlines()
    try:
        head = lines[0].split()
        tap_ps, step_ps = float(head[2]), float(head[4])
        targets = []
        for index, line in enumerate(lines[2:]):
            fields = line.split()
            if len(fields) != 3 or int(fields[0]) != index or fields[1] not in ("0", "1"):
                raise ValueError(line)
            targets.append((int(fields[1]), float(fields[2])))
    except (IndexError, ValueError) as error:
        raise zb.BenchError(f"{path}: garbled schedule ({error})")
    return tap_ps, step_ps, targets


def split(count, decks, interleave=False):
    """Conversion indices of each deck: consecutive runs, or every decks-th conversion."""
    if not 1 <= decks <= count:
        raise zb.BenchError(f"{count} conversions cannot run in {decks} decks")
    if interleave:
        return [list(range(part, count, decks)) for part in range(decks)]
    return [list(range(part * count // decks, (part + 1) * count // decks)) for part in range(decks)]


def deck_targets(targets):
    """Stop targets that a deck runs: settling conversions at its first target, its own, then one more whose
    rising edge captures the last channel code."""
    return targets[:1] * SKIP + targets + targets[-1:]


def run_deck(deck, name, targets, tap_ps, max_step_ps, number):
    """One deck of the whole TDC and the records of its own conversions."""
    run_targets = deck_targets(targets)

    # Write the stop edges into the run folder before the run
    def prepare(folder):
        (folder / "stop.pwl").write_text(stop_pwl(run_targets))
        write_schedule(folder / "schedule.txt", tap_ps, 0.0, run_targets)

    params = {"nconv": len(run_targets), "maxstep": f"{max_step_ps}p"}
    figures, folder = deck(DECK, name, params=params, required=["conversions"], prepare=prepare)
    if int(figures["conversions"]) != len(run_targets):
        raise zb.BenchError(f"{name}: {figures['conversions']} conversions, expected {len(run_targets)}")
    samples, words, intervals = sample_folder(Path(folder))
    captured = run_targets[:len(samples)]
    records = make_records(samples, words, intervals, captured, STOP_LEAD_HALF_TAPS * tap_ps / 2, deck=number)
    if len(records) != len(targets):
        raise zb.BenchError(f"{name}: {len(records)} conversions kept of {len(targets)}")
    return records


def run_tdc(deck, name, targets, decks, tap_ps, pool, interleave=False, max_step_ps=32):
    """The whole TDC at the stop targets, split into decks that run side by side; the records in conversion order.

    Each deck runs under the name plus its number, so the deck runner keeps its CPU apart.
    """
    parts = split(len(targets), decks, interleave)
    jobs = [pool.submit(run_deck, deck, f"{name}{number}", [targets[i] for i in part], tap_ps, max_step_ps, number)
            for number, part in enumerate(parts)]
    records = [None] * len(targets)
    for part, job in zip(parts, jobs):
        for index, record in zip(part, job.result()):
            records[index] = record
    return records


def run_decks(deck, corner, name="tdc_model", max_step_ps=32, count=CONVERSIONS):
    """Flash deck for the tap, then the whole TDC under the ABBA ramp placed from it; the folder of the records."""
    if count % 32 or count < 64:
        raise zb.BenchError(f"{count} conversions: need a multiple of 32, at least 64")
    figures, _ = deck(FLASH_DECK, f"{name}_flash", {"nconv": FLASH_CONVERSIONS}, required=["flash_tap_ps"])
    tap_ps = figures["flash_tap_ps"]
    if not 20.0 < tap_ps < 200.0:
        raise zb.BenchError(f"flash tap {tap_ps:.1f} ps is not a tap")
    (low, ck180_low), step = place_ramp(tap_ps, count)
    targets = schedule(count, low, step, ck180_low)
    zb.log(f"{corner}: flash tap {tap_ps:.2f} ps, ramp from {low:.1f} ps by {step:.2f} ps a conversion of each sel "
           f"in {MODEL_DECKS} decks")

    with ThreadPoolExecutor(max_workers=MODEL_DECKS) as pool:
        records = run_tdc(deck, name, targets, MODEL_DECKS, tap_ps, pool, max_step_ps=max_step_ps)
    folder = zb.run_folder(corner, name)
    write_schedule(folder / "schedule.txt", tap_ps, step, targets)
    write_records(folder / "records.txt", records)
    return folder


class Record:
    __slots__ = ("interval", "sel", "count", "q", "channel", "word", "deck")

    def __init__(self, interval, sel, count, q, channel, word, deck=0):
        self.interval, self.sel, self.count, self.q, self.channel, self.word = interval, sel, count, q, channel, word
        self.deck = deck

    def line(self):
        return f"{self.interval:.4f} {self.sel} {self.count} {self.q} {'ab'[self.channel]} {self.word} {self.deck}"


RECORD_HEADER = "interval_ps sel count q channel word deck"


def raw_word(count, q):
    return 2 * count - 1 + 2 * q


def fine_code(bits):
    """Channel code to -1, 0, +1 as zq_tdc_decode maps it; None for the idle code."""
    return {(0, 0): -1, (0, 1): 0, (1, 1): 1}.get(bits)


def make_records(samples, words, intervals, targets, lead_ps, deck=0):
    """Pair each sampled conversion with its RTL word, interval and sel; drop the settling conversions."""
    count = len(targets)
    if not (len(samples) == len(words) == len(intervals) == count):
        raise zb.BenchError(f"{len(samples)} samples, {len(words)} words and {len(intervals)} intervals "
                            f"for {count} conversions")
    records = []
    last_b = False
    for index, (bits, word, interval, (sel, target)) in enumerate(zip(samples, words, intervals, targets)):
        if len(bits) != 20 or any(b not in (0, 1) for b in bits):
            raise zb.BenchError(f"conversion {index}: garbled sample {bits}")

        # Follow the channel that shows a code, as the decode does
        code_a, code_b = (bits[17], bits[16]), (bits[19], bits[18])
        valid_a, valid_b = fine_code(code_a) is not None, fine_code(code_b) is not None
        use_b = valid_b if valid_a != valid_b else not last_b
        last_b = use_b
        q = fine_code(code_b if use_b else code_a)
        q = 0 if q is None else q
        flash = sum(bits[:16])
        if index < SKIP:
            continue

        if valid_a == valid_b:
            raise zb.BenchError(f"conversion {index}: channel codes {code_a} and {code_b}, not one idle")
        if word != raw_word(flash, q):
            raise zb.BenchError(f"conversion {index}: RTL word {word}, count {flash} and fine code {q} disagree")
        if abs(interval - (target - lead_ps)) > CK180_PS / 4:
            raise zb.BenchError(f"conversion {index}: interval {interval:.1f} ps against a target of "
                                f"{target - lead_ps:.1f} ps, so the pairing or the sel is off")
        records.append(Record(interval, sel, flash, q, int(use_b), word, deck))

    for earlier, later in zip(records, records[1:]):
        if earlier.channel == later.channel:
            raise zb.BenchError("the fine channels do not alternate")
    return records


def write_records(path, records):
    Path(path).write_text(RECORD_HEADER + "\n" + "".join(r.line() + "\n" for r in records))


def read_records(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise zb.BenchError(f"cannot read records: {error}")
    if not lines or lines[0].split() != RECORD_HEADER.split():
        raise zb.BenchError(f"{path}: no record header")
    records = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 7 or fields[4] not in ("a", "b"):
                raise ValueError
            record = Record(float(fields[0]), int(fields[1]), int(fields[2]), int(fields[3]),
                            "ab".index(fields[4]), int(fields[5]), int(fields[6]))
        except ValueError:
            raise zb.BenchError(f"{path}:{number}: garbled record {line!r}")
        if (record.sel not in (0, 1) or not 0 <= record.count <= 16 or record.q not in (-1, 0, 1)
                or record.word != raw_word(record.count, record.q) or not math.isfinite(record.interval)
                or record.deck < 0):
            raise zb.BenchError(f"{path}:{number}: record out of range {line!r}")
        records.append(record)
    return records


def brackets(records, step_ps):
    """Interval range in which the count reaches each K, where conversions of one sel bracket it within two steps."""
    found = {}
    for k in range(1, 17):
        edges = []
        for sel in (0, 1):
            below = [r.interval for r in records if r.sel == sel and r.count < k]
            above = [r.interval for r in records if r.sel == sel and r.count >= k]
            if below and above and abs(min(above) - max(below)) <= 2 * step_ps:
                edges.append((max(below), min(above)))
        if edges:
            low, high = max(e[0] for e in edges), min(e[1] for e in edges)
            found[k] = (min(low, high), max(low, high))
    return found


def centres(ranges):
    return {k: (low + high) / 2 for k, (low, high) in ranges.items()}


def full_thresholds(found, offset_ps, lsb_ps):
    """Every step of the flash: the bracketed ones, and the fitted line elsewhere."""
    return [None] + [found.get(k, offset_ps + 2 * (k - 1) * lsb_ps) for k in range(1, 17)]


def residue(interval, count, level, h):
    if count == 0:
        return -h
    if count == 16:
        return min(interval - level[16] - h, h)
    return interval - level[count] - h


def deck_starts(records):
    """Index of the first record of each deck's run, where the circuit's carried error starts afresh."""
    return [i for i, record in enumerate(records) if i == 0 or record.deck != records[i - 1].deck]


def fine_codes(records, level, h_a, h_b, step, threshold, errors, counts=None):
    """Fine codes of the error-feedback recursion over the records, channels as recorded, each deck's run
    from its own starting error."""
    starts = deck_starts(records)
    if len(errors) != len(starts):
        raise zb.BenchError(f"{len(errors)} starting errors for {len(starts)} decks")
    first = dict(zip(starts, errors))
    codes = []
    error = 0.0
    for index, record in enumerate(records):
        error = first.get(index, error)
        count = record.count if counts is None else counts[index]
        v = residue(record.interval, count, level, h_b if record.channel else h_a) + error
        q = 1 if v > threshold else (-1 if v < -threshold else 0)
        error = v - q * step
        codes.append(q)
    return codes


def flash_count(interval, level):
    return sum(1 for k in range(1, 17) if interval >= level[k])


class FineFit:
    __slots__ = ("step", "threshold", "h_a", "h_b", "errors", "level", "decisions", "matches")

    def __init__(self, step, threshold, h_a, h_b, errors, level, decisions, matches):
        self.step, self.threshold, self.h_a, self.h_b, self.errors = step, threshold, h_a, h_b, errors
        self.level, self.decisions, self.matches = level, decisions, matches


def constraints(records, level, h_guess, free):
    """Each measured fine code as linear bounds g . p + d >= 0 on p = (e0, h_a, h_b, D, theta, then a shift of
    each flash step in free, then the starting error of each deck after the first).

    The error is carried with the measured codes, as the circuit carries its own, so every bound is linear.
    """
    starts = deck_starts(records)
    size = 5 + len(free) + len(starts) - 1
    error, error_constant = [1.0] + [0.0] * (size - 1), 0.0
    bounds = []
    for index, record in enumerate(records):
        if index in starts[1:]:
            error, error_constant = [0.0] * size, 0.0
            error[4 + len(free) + starts.index(index)] = 1.0
        h_axis = 2 if record.channel else 1
        v, constant = list(error), error_constant

        # Residue: -h below the flash, h where a full flash clips it
        base = record.interval - level[record.count] if record.count else 0.0
        if record.count == 16 and base > 2 * h_guess:
            v[h_axis] += 1.0
        else:
            v[h_axis] -= 1.0
            constant += base
            if record.count in free:
                v[5 + free.index(record.count)] -= 1.0

        # Quantizer bounds on v against theta
        negative = [-c for c in v]
        above, below = list(v), list(negative)
        above[4] = below[4] = -1.0
        over, under = list(negative), list(v)
        over[4] = under[4] = 1.0
        bounds += {1: [(above, constant)], -1: [(below, -constant)],
                   0: [(over, -constant), (under, constant)]}[record.q]

        v[3] -= record.q
        error, error_constant = v, constant
    return bounds


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if abs(rows[column][column]) < 1e-300:
            raise zb.BenchError("singular system in the fine-stage fit")
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (rows[i][size] - sum(rows[i][j] * result[j] for j in range(i + 1, size))) / rows[i][i]
    return result


def soft_hinge(bounds, point, width):
    """Sum of width * softplus(-g / width) over the bounds, with its gradient and Hessian."""
    size = len(point)
    total, gradient, hessian = 0.0, [0.0] * size, [[0.0] * size for _ in range(size)]
    for weights, constant in bounds:
        g = sum(w * p for w, p in zip(weights, point)) + constant
        z = -g / width
        if z > 30:
            total += width * z
            sigma, curve = 1.0, 0.0
        elif z < -30:
            sigma = math.exp(z)
            total += width * sigma
            curve = sigma / width
        else:
            total += width * math.log1p(math.exp(z))
            sigma = 1.0 / (1.0 + math.exp(-z))
            curve = sigma * (1 - sigma) / width
        if not sigma:
            continue
        used = [i for i in range(size) if weights[i]]
        for i in used:
            gradient[i] -= sigma * weights[i]
            if curve:
                for j in used:
                    hessian[i][j] += curve * weights[i] * weights[j]
    return total, gradient, hessian


def residue_correlation(records, level):
    """Correlation of the fine codes with the interval past the flash step, over the unsaturated conversions."""
    points = [(r.interval - level[r.count], r.q) for r in records if 1 <= r.count <= 15]
    if len(points) < 2:
        return float("nan")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_q = sum(q for _, q in points) / len(points)
    cross = sum((x - mean_x) * (q - mean_q) for x, q in points)
    spread = math.sqrt(sum((x - mean_x) ** 2 for x, _ in points) * sum((q - mean_q) ** 2 for _, q in points))
    return cross / spread if spread else float("nan")


def fit_fine(records, level, scale_ps, ranges=None):
    """D, theta, h_a, h_b, the starting error of each deck and the bracketed flash steps that best reproduce the
    fine codes.

    The gain g is held at 1: scaling g, theta, D and the error together leaves every code as it is.
    """
    if len(records) < 32:
        raise zb.BenchError(f"{len(records)} conversions are too few for the fine-stage fit")
    half = scale_ps / 2
    ranges = ranges or {}
    free = sorted(k for k in ranges if any(r.count == k for r in records))
    bounds = constraints(records, level, half, free)

    # Keep each flash step near its bracket. The carried error integrates a step's offset over every
    # conversion of that count, so the bracket centre alone leaves the codes drifting.
    decks = len(deck_starts(records))
    size = 5 + len(free) + decks - 1
    for index, k in enumerate(free):
        low, high = (edge - level[k] for edge in ranges[k])
        for sign, edge in ((1.0, -low), (-1.0, high)):
            weights = [0.0] * size
            weights[5 + index] = 10.0 * sign
            bounds.append((weights, 10.0 * edge))

    # Minimise a softened hinge over the bounds, narrowing it from a tenth of a tap. The Hessian is damped
    # because the violated bounds add no curvature and leave it nearly singular.
    point = [0.0, half, half, scale_ps, half] + [0.0] * (len(free) + decks - 1)
    width = 0.1 * scale_ps
    while width > 0.001 * scale_ps:
        damping = 1e-3
        value, gradient, hessian = soft_hinge(bounds, point, width)
        for _ in range(200):
            scale = max(hessian[i][i] for i in range(size))
            damped = [[hessian[i][j] + (damping * scale if i == j else 0.0) for j in range(size)]
                      for i in range(size)]
            move = solve(damped, [-g for g in gradient])
            trial = [p + m for p, m in zip(point, move)]
            trial_value, trial_gradient, trial_hessian = soft_hinge(bounds, trial, width)
            if trial_value < value:
                point, value, gradient, hessian = trial, trial_value, trial_gradient, trial_hessian
                damping = max(damping / 10, 1e-9)
                if max(abs(m) for m in move) < 1e-4 * scale_ps:
                    break
            else:
                damping *= 10
                if damping > 1e9:
                    break
        width /= 3

    fitted = list(level)
    for index, k in enumerate(free):
        low, high = ranges[k]
        fitted[k] = min(max(level[k] + point[5 + index], low), high)

    # Search the free recursion around that start and at random points, then refine the best by a pattern
    # search. A transfer that the structure does not hold exactly integrates its misfit in the carried error,
    # which the free recursion corrects as the circuit does.
    def matches(values):
        codes = fine_codes(records, fitted, values[2], values[3], values[0], values[1], values[4:])
        return sum(1 for q, r in zip(codes, records) if q == r.q)

    # Tie the DTC step to the measured tap and the threshold to half of it, and search the offsets and the
    # starting error alone. The run sets the step and threshold only weakly (a 64 ps run at tt gave a step of
    # 89.5 ps against 66.5 ps), and a free step of 136 ps against a 101 ps tap at ss put the model's lock
    # point on a flash step, where its loop bandwidth rose to 3.4 MHz.
    measured = sorted(free)
    if len(measured) < 2:
        raise zb.BenchError(f"the run brackets {len(measured)} flash steps, too few to measure the tap")
    tap = (fitted[measured[-1]] - fitted[measured[0]]) / (measured[-1] - measured[0])
    start = [tap, tap / 2, point[1], point[2], point[0]] + point[5 + len(free):]
    generator = random.Random(SEED)
    candidates = [start] + [[tap, tap / 2, scale_ps * generator.uniform(0.0, 1.2),
                             scale_ps * generator.uniform(0.0, 1.2)]
                            + [scale_ps * generator.uniform(-1.0, 1.0) for _ in range(decks)]
                            for _ in range(SEARCH_POINTS)]
    ranked = sorted(((matches(c), i, c) for i, c in enumerate(candidates)), key=lambda item: (-item[0], item[1]))
    leaders = [(score, values) for score, _, values in ranked[:5]]
    if not any(values is start for _, values in leaders):
        leaders.append((matches(start), start))
    best = None
    for score, values in leaders:
        move = 0.05 * scale_ps
        while move > 0.001 * scale_ps:
            improved = False
            for axis in range(2, 4 + decks):
                for sign in (1.0, -1.0):
                    trial = list(values)
                    trial[axis] += sign * move
                    if trial[0] <= 0 or trial[1] <= 0:
                        continue
                    hits = matches(trial)
                    if hits > score:
                        score, values, improved = hits, trial, True
            if not improved:
                move /= 2
        if best is None or score > best[0]:
            best = (score, values)
    matched, (step, threshold, h_a, h_b, *errors) = best
    if not (step > 0 and threshold > 0):
        raise zb.BenchError(f"fine-stage fit gave a step of {step:.1f} ps and a threshold of {threshold:.1f} ps")

    # Count the decisions reproduced with the measured error carried
    decisions = 0
    first = dict(zip(deck_starts(records), errors))
    carried = 0.0
    for index, record in enumerate(records):
        carried = first.get(index, carried)
        v = residue(record.interval, record.count, fitted, h_b if record.channel else h_a) + carried
        decisions += (1 if v > threshold else (-1 if v < -threshold else 0)) == record.q
        carried = v - record.q * step
    return FineFit(step, threshold, h_a, h_b, tuple(errors), fitted, decisions, matched)


def pair_samples(therm_rows, code_rows):
    """Each falling-edge thermometer row joined with the codes of the first rising edge after it."""
    for rows, name in ((therm_rows, "thermometer"), (code_rows, "channel code")):
        if not rows or rows[0][0] != "time":
            raise zb.BenchError(f"zq_sample: no header on the {name} samples")
    try:
        rises = [(float(row[0]), row[1:]) for row in code_rows[1:]]
        falls = [(float(row[0]), row[1:]) for row in therm_rows[1:]]
    except ValueError:
        raise zb.BenchError("zq_sample: garbled time")
    header = therm_rows[0] + code_rows[0][1:]
    joined = []
    k = 0
    for at, bits in falls:
        while k < len(rises) and rises[k][0] <= at:
            k += 1
        if k == len(rises):
            break
        joined.append([f"{at:.12g}"] + bits + rises[k][1])
    return header, joined


def sample_folder(folder):
    """Thermometer at each falling reference edge and channel codes at the next rising one, RTL words and
    intervals from the run's waveforms, for the conversions that have that rising edge."""
    waves = folder / "tdc.txt"
    if not waves.exists():
        raise zb.BenchError(f"{waves} missing")
    therm = [f"v(therm{i})" for i in range(16)]
    codes = ["v(qa0)", "v(qa1)", "v(qb0)", "v(qb1)"]
    _, therm_rows = zb.tool("zq_sample", waves, "--clock", "v(ref)", "--fall", *therm)
    _, code_rows = zb.tool("zq_sample", waves, "--clock", "v(ref)", *codes)
    header, rows = pair_samples(therm_rows, code_rows)
    try:
        samples = [[int(v) for v in row[1:]] for row in rows]
    except ValueError:
        raise zb.BenchError("zq_sample: garbled row")
    with open(folder / "samples.txt", "w") as out:
        out.write(" ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows))

    # Decode with the RTL
    decode = folder / "decode.vvp"
    for command in (["iverilog", "-g2012", "-s", "zq_tdc_decode_bench", "-o", str(decode),
                     str(zb.ROOT / "benches/lib/zq_tdc_decode_bench.sv"), str(zb.ROOT / "rtl/zq_tdc_decode.sv")],
                    ["vvp", "-n", str(decode), f"+in={folder / 'samples.txt'}", f"+out={folder / 'words.txt'}"]):
        proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if proc.returncode != 0:
            raise zb.BenchError(f"{command[0]} failed: {proc.stdout.strip()[-400:]}")
    try:
        words = [int(line.split()[0]) for line in (folder / "words.txt").read_text().splitlines()]
    except (ValueError, IndexError):
        raise zb.BenchError("words.txt: garbled word")

    if len(words) != len(samples):
        raise zb.BenchError(f"{len(words)} RTL words for {len(samples)} sampled conversions")

    # Keep the intervals of the conversions whose codes were captured
    _, rows = zb.tool("zq_interval", waves, "--start", "v(ref)", "--stop", "v(fb)")
    intervals = [float(row[0]) for row in rows if len(row) == 1]
    if len(intervals) < len(samples):
        raise zb.BenchError(f"{len(intervals)} intervals for {len(samples)} sampled conversions")
    return samples, words, intervals[:len(samples)]


def line_fit(folder, records):
    """Raw word against interval over the unsaturated conversions, with zq_fit."""
    pairs = [r for r in records if 1 <= r.count <= 15]
    if len(pairs) < 16:
        raise zb.BenchError(f"only {len(pairs)} unsaturated conversions")
    path = folder / "pairs.txt"
    path.write_text("".join(f"{r.word} {r.interval:.4f}\n" for r in pairs))
    figures, _ = zb.tool("zq_fit", path)
    for name in ("gain", "offset"):
        if name not in figures:
            raise zb.BenchError(f"zq_fit: no {name}")
    return figures["gain"], figures["offset"]


def fit_records(records, step_ps, lsb_ps, offset_ps):
    """Every parameter of the measured TDC from the records and the fitted line."""
    ranges = brackets(records, step_ps)
    if 1 not in ranges:
        raise zb.BenchError("the run does not bracket the flash bottom")

    # Fit from the first conversion after the ramp leaves the flash bottom. Below it the fine stage still
    # resolves the interval, which the structure's fixed residue of -h there does not follow.
    start = 1 + max(i for i, r in enumerate(records) if r.count == 0)
    fitted = records[start:]
    level = full_thresholds(centres(ranges), offset_ps, lsb_ps)

    # Fine codes must rise with the residue; a swapped sign shows as a negative correlation
    correlation = residue_correlation(fitted, level)
    if not correlation > 0:
        raise zb.BenchError(f"fine codes against the residue correlate by {correlation:.2f}, not positively")

    fine = fit_fine(fitted, level, 2 * lsb_ps, ranges)
    level = fine.level
    found = {k: level[k] for k in ranges}

    # Require the fit to beat a guess of the commonest code
    commonest = max(sum(1 for r in fitted if r.q == q) for q in (-1, 0, 1))
    if fine.matches <= commonest:
        raise zb.BenchError(f"the fitted fine stage reproduces {fine.matches} of {len(fitted)} codes, "
                            f"no more than the {commonest} of the commonest code")

    # Reproduce the words with the whole structure, counts from the thresholds included
    counts = [flash_count(r.interval, level) for r in fitted]
    codes = fine_codes(fitted, level, fine.h_a, fine.h_b, fine.step, fine.threshold, fine.errors, counts=counts)
    errors = [raw_word(c, q) - r.word for c, q, r in zip(counts, codes, fitted)]

    result = {"tdc_offset_ps": offset_ps, "tdc_line_lsb_ps": lsb_ps}
    result.update({f"tdc_thr_{k}_ps": value for k, value in found.items()})
    result.update({
        "tdc_residue_offset_a_ps": fine.h_a, "tdc_residue_offset_b_ps": fine.h_b,
        "tdc_fine_step_ps": fine.step, "tdc_fine_threshold_ps": fine.threshold, "tdc_fine_gain": 1.0,
        "tdc_fit_code_match_pct": 100.0 * sum(1 for e in errors if e == 0) / len(fitted),
        "tdc_fit_word_rms_lsb": math.sqrt(sum(e * e for e in errors) / len(fitted)),
    })
    for sel, side in ((0, "a"), (1, "b")):
        spans = [r.interval for r in records if r.sel == sel]
        if not spans:
            raise zb.BenchError(f"no conversions of sel {sel}")
        result[f"tdc_span_{side}_low_ps"] = min(spans)
        result[f"tdc_span_{side}_high_ps"] = max(spans)
    return result, fine, len(fitted)


def check_spans(result):
    """The run must hold the lock point and the ck180 point, three LSB either side."""
    lsb = result["tdc_line_lsb_ps"]
    lock = result["tdc_offset_ps"] + LOCK_CODE * lsb
    for side, centre in (("a", lock), ("b", lock + CK180_PS)):
        low, high = result[f"tdc_span_{side}_low_ps"], result[f"tdc_span_{side}_high_ps"]
        if low > centre - 3 * lsb or high < centre + 3 * lsb:
            raise zb.BenchError(f"span {side} {low:.1f} to {high:.1f} ps misses {centre:.1f} ps +- 3 LSB")


def lock_interval(records):
    """Interval where the raw word, averaged over 16 conversions of sel 0, crosses the lock code."""
    ramp = sorted((r.interval, r.word) for r in records if r.sel == 0)
    means = []
    for start in range(len(ramp) - 15):
        window = ramp[start:start + 16]
        means.append((sum(x for x, _ in window) / 16, sum(w for _, w in window) / 16))
    for (x0, w0), (x1, w1) in zip(means, means[1:]):
        if w0 < LOCK_CODE <= w1:
            return x0 + (LOCK_CODE - w0) * (x1 - x0) / (w1 - w0)
    return float("nan")


def analyse(folder, corner):
    """Fit the joined records of one finished run."""
    folder = Path(folder)
    tap_ps, step_ps, targets = read_schedule(folder / "schedule.txt")
    records = read_records(folder / "records.txt")
    if len(records) != len(targets) or any(r.sel != sel for r, (sel, _) in zip(records, targets)):
        raise zb.BenchError(f"{len(records)} records do not follow the {len(targets)} conversions of the schedule")
    lsb_ps, offset_ps = line_fit(folder, records)
    result, fine, fitted = fit_records(records, step_ps, lsb_ps, offset_ps)
    check_spans(result)

    # Log the fit and where the lock and ck180 points fall
    zb.log(f"{corner}: {len(records)} conversions, line {lsb_ps:.3f} ps a word from {offset_ps:.2f} ps, "
           f"flash steps bracketed {sorted(k for k in range(1, 17) if f'tdc_thr_{k}_ps' in result)}")
    zb.log(f"{corner}: fit over {fitted} conversions: decisions with the measured error carried "
           f"{fine.decisions}, fine codes of the free recursion {fine.matches}, words of the whole structure "
           f"{result['tdc_fit_code_match_pct']:.1f} %, word rms {result['tdc_fit_word_rms_lsb']:.3f} LSB")
    lock = lock_interval(records)
    line_lock = offset_ps + LOCK_CODE * lsb_ps
    zb.log(f"{corner}: lock point {lock:.1f} ps (line {line_lock:.1f} ps) in span a "
           f"{result['tdc_span_a_low_ps']:.1f} to {result['tdc_span_a_high_ps']:.1f} ps, ck180 point "
           f"{lock + CK180_PS:.1f} ps in span b {result['tdc_span_b_low_ps']:.1f} to "
           f"{result['tdc_span_b_high_ps']:.1f} ps")
    missing = [name for name in NAMES if name not in result and not name.startswith("tdc_thr_")]
    if missing:
        raise zb.BenchError(f"no figure {', '.join(missing)}")
    return result, {"conversions": len(targets), "decks": len(deck_starts(records)), "fitted_records": fitted,
                    "lock_interval_ps": lock, "line_lock_interval_ps": line_lock,
                    "fit_decisions": fine.decisions, "fit_fine_matches": fine.matches,
                    "ramp_step_ps": step_ps, "flash_tap_ps": tap_ps}


def measure(deck, corner, name="tdc_model", max_step_ps=32):
    """Run the flash deck and the ABBA ramp at one corner and return the measured TDC parameters."""
    folder = run_decks(deck, corner, name=name, max_step_ps=max_step_ps)
    result, _ = analyse(folder, corner)
    return result


class Runner:
    """Deck adapter over zqbench.spice that counts CPU seconds."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def __call__(self, deck, name, params=None, required=(), prepare=None):
        figures, cpu, folder = zb.spice(deck, self.corner, name, params, required, prepare=prepare)
        self.cpu[name] = cpu
        return figures, folder

    def total(self, name, decks):
        return sum(self.cpu[f"{name}{number}"] for number in range(decks))


def main():
    parser = argparse.ArgumentParser(description="Measured TDC transfer for the model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt")
    parser.add_argument("--name", default="tdc_model", help="run folder name")
    parser.add_argument("--max-step-ps", type=int, default=32)
    parser.add_argument("--analyse", metavar="FOLDER", help="fit the records of a finished run again, without ngspice")
    args = parser.parse_args()

    try:
        if args.analyse:
            result, extra = analyse(args.analyse, args.corner)
            cpu = {}
        else:
            runner = Runner(args.corner)
            folder = run_decks(runner, args.corner, name=args.name, max_step_ps=args.max_step_ps)
            result, extra = analyse(folder, args.corner)
            cpu = runner.cpu
    except zb.BenchError as error:
        print(f"zqtdcmodel: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        if name in result:
            print(f"{name} = {result[name]:.4f}")
    for name, value in extra.items():
        print(f"{name} = {value:.4f}")
    if cpu:
        ramp = runner.total(args.name, MODEL_DECKS)
        print(f"cpu_s = {sum(cpu.values()):.1f}")
        print(f"cpu_s_per_conversion = {ramp / extra['conversions']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
