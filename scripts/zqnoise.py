# Oscillator phase noise from kicks and device noise
import math
from pathlib import Path


class NoiseError(RuntimeError):
    pass


def read_columns(path):
    """Columns of a wrdata file whose first line names the vectors."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise NoiseError(f"empty wave file {path}")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise NoiseError(f"garbled line in {path}: {line}")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def rising_crossings(time, values):
    """Times where values cross zero upwards, linearly interpolated."""
    crossings = []
    for i in range(1, len(values)):
        if values[i - 1] < 0 <= values[i]:
            fraction = -values[i - 1] / (values[i] - values[i - 1])
            crossings.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return crossings


def sample(time, values, at):
    """Value at time at, linearly interpolated."""
    low, high = 0, len(time) - 1
    if not time[low] <= at <= time[high]:
        raise NoiseError(f"time {at:.4e} outside the wave")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = (at - time[low]) / span if span > 0 else 0.0
    return values[low] + fraction * (values[high] - values[low])


def period_before(crossings, end, count):
    """Mean period of the last count cycles that end before end."""
    earlier = [c for c in crossings if c < end]
    if len(earlier) < count + 1:
        raise NoiseError(f"only {len(earlier)} crossings before {end:.4e}")
    return (earlier[-1] - earlier[-count - 1]) / count, earlier[-1]


def phase_step(before, after):
    """Phase change in cycles between two runs of crossings (index, time) that share one period."""
    groups = [before, after]
    means = [(sum(n for n, _ in g) / len(g), sum(t for _, t in g) / len(g)) for g in groups]
    spread = sum((n - mn) ** 2 for g, (mn, _) in zip(groups, means) for n, _ in g)
    if spread <= 0:
        raise NoiseError("too few crossings to fit a period")
    period = sum((n - mn) * (t - mt) for g, (mn, mt) in zip(groups, means) for n, t in g) / spread
    intercepts = [mt - period * mn for mn, mt in means]
    return (intercepts[0] - intercepts[1]) / period, period


def impulse_sensitivity(crossings, kicks, charge, settle=2):
    """Phase change a coulomb against the kick's phase in the cycle, one (phase, rad/C) pair a kick.

    Each kick is judged from the crossings between it and the next kick, less the first settle of them
    while the amplitude recovers, against the same set of the kick before. Both sets share one fitted
    period, so a slow drift of the frequency does not read as a phase step. An advance of the
    crossings is a positive phase.
    """
    indexed = list(enumerate(crossings))
    # the last kick gets the same span as the others, away from the end of the run
    bounds = list(kicks) + [kicks[-1] + (kicks[-1] - kicks[-2] if len(kicks) > 1 else math.inf)]
    first = [(n, c) for n, c in indexed if c < kicks[0]]
    if len(first) < 2:
        raise NoiseError(f"fewer than two crossings before the first kick at {kicks[0]:.4e}")
    sets = [first[-2:]]
    for kick, until in zip(kicks, bounds[1:]):
        run = [(n, c) for n, c in indexed if kick < c < until][settle:]
        if len(run) < 2:
            raise NoiseError(f"fewer than {settle + 2} crossings after the kick at {kick:.4e}")
        sets.append(run)

    points = []
    for kick, before, after in zip(kicks, sets, sets[1:]):
        cycles, period = phase_step(before, after)
        last = before[-1][1]
        phase = ((kick - last) / period) % 1.0
        points.append((phase, 2 * math.pi * cycles / charge))
    return sorted(points)


def periodic_value(points, phase):
    """Linear interpolation in a sorted (phase, value) list that wraps at 1."""
    extended = [(p - 1, v) for p, v in points[-1:]] + points + [(p + 1, v) for p, v in points[:1]]
    for (p0, v0), (p1, v1) in zip(extended, extended[1:]):
        if p0 <= phase <= p1:
            return v0 + (phase - p0) / (p1 - p0) * (v1 - v0) if p1 > p0 else v0
    raise NoiseError(f"phase {phase} not covered")


def phase_noise(points, white, flicker):
    """Single-sideband phase noise terms from the sensitivity and the sources at evenly spaced phases.

    points is the sensitivity to a charge kicked from tn to tp, white the PSD of half the difference of
    the currents into tp and tn (A^2/Hz), flicker the 1/f coefficient of the current into tp alone
    (A^2), one of each a bias point. The device on tn is taken as the mirror of the one on tp, half a
    cycle later. Returns the 1/f^2 level at 1 MHz (dBc/Hz) and the 1/f^3 corner (Hz).
    """
    count = len(white)
    if count == 0 or len(flicker) != count:
        raise NoiseError("white and flicker need one value for each bias point")
    gains = [periodic_value(points, j / count) for j in range(count)]

    # white noise folds through the whole sensitivity
    weighted = sum(g * g * s for g, s in zip(gains, white)) / count
    offset = 2 * math.pi * 1e6
    level = weighted / (2 * offset ** 2)

    # flicker upconverts through the mean of the sensitivity; current into tp alone is half a kick
    mean = sum(g / 2 * math.sqrt(max(k, 0.0)) for g, k in zip(gains, flicker)) / count
    corner = 2 * mean ** 2 / weighted
    return 10 * math.log10(level), corner
