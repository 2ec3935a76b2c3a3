# ---------------------------------------------------------------------------
# sicora/detector.py   level detector thresholds and decision times
# ---------------------------------------------------------------------------
import math
from bisect import bisect_left


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------- waveforms

def columns(rows, count):
    """Split single-scale wrdata rows (t y1 y2 ...) into a time axis and `count` columns."""
    if not rows:
        raise MeasurementError("no samples")
    for row in rows:
        if len(row) != count + 1:
            raise MeasurementError(f"expected {count + 1} fields, got {len(row)}")
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError("waveform holds a non-finite value")
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasurementError("time axis not increasing")
    return times, [[row[k + 1] for row in rows] for k in range(count)]


def value_at(times, values, t):
    if not times or t < times[0] or t > times[-1]:
        raise MeasurementError(f"time {t:.4g} outside the waveform")
    index = bisect_left(times, t)
    if times[index] == t:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def crossing(times, values, level, start, stop, rising=True):
    """First time in [start, stop] at which the waveform passes level in one direction, or None."""
    sign = 1 if rising else -1
    previous = value_at(times, values, start)
    t_prev = start
    index = bisect_left(times, start)
    while index < len(times) and times[index] <= stop:
        t, v = times[index], values[index]
        if sign * (previous - level) < 0 <= sign * (v - level):
            return t_prev + (level - previous) * (t - t_prev) / (v - previous)
        t_prev, previous = t, v
        index += 1
    return None


def differential_mv(times, plus, minus, instants):
    return [1e3 * (value_at(times, plus, t) - value_at(times, minus, t)) for t in instants]


def flags_at(times, values, instants, level):
    return [value_at(times, values, t) > level for t in instants]


# ----------------------------------------------------------------- window

def _sorted(levels, flags):
    if len(levels) != len(flags) or len(levels) < 3:
        raise MeasurementError("levels and flags differ in length or are too few")
    if any(math.isnan(level) for level in levels):
        raise MeasurementError("level is NaN")
    pairs = sorted(zip(levels, flags))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasurementError("two samples at the same level")
    return [level for level, _ in pairs], [flag for _, flag in pairs]


def threshold_up(levels, flags):
    """Level above which a flag is on everywhere: (midpoint, low, high).

    An off flag anywhere (an undecided latch included) holds the threshold above it,
    so a late or missing decision widens the window.
    """
    levels, flags = _sorted(levels, flags)
    off = [k for k, flag in enumerate(flags) if not flag]
    if not off:
        raise MeasurementError("flag on over the whole ramp, threshold below its start")
    last = off[-1]
    if last == len(flags) - 1:
        raise MeasurementError("flag off at the top of the ramp, threshold above its end")
    low, high = levels[last], levels[last + 1]
    return (low + high) / 2, low, high


def threshold_down(levels, flags):
    """Level below which a flag is on everywhere: (midpoint, low, high)."""
    levels, flags = _sorted(levels, flags)
    off = [k for k, flag in enumerate(flags) if not flag]
    if not off:
        raise MeasurementError("flag on over the whole ramp, threshold above its end")
    first = off[0]
    if first == 0:
        raise MeasurementError("flag off at the bottom of the ramp, threshold below its start")
    low, high = levels[first - 1], levels[first]
    return (low + high) / 2, low, high


def beyond(levels, flags, rising):
    """+1 where a threshold lies above the ramp, -1 below it, 0 where the ramp brackets it.

    rising: the flag turns on above its threshold (ua); otherwise below it (db).
    """
    levels, flags = _sorted(levels, flags)
    off = [k for k, flag in enumerate(flags) if not flag]
    if rising:
        if not off:
            return -1
        return +1 if off[-1] == len(flags) - 1 else 0
    if not off:
        return +1
    return -1 if off[0] == 0 else 0


def sides_beyond(levels, above_a, below_b):
    """Ends of the ramp past which a threshold of latch A or B lies, each side once."""
    sides = {beyond(levels, above_a, True), beyond(levels, below_b, False)} - {0}
    return sorted(sides)


def window(levels, above_a, below_b):
    """Thresholds of latch A (from ua) and latch B (from db), the signed width A - B,
    and the flag reversals of both latches."""
    thr_a = threshold_up(levels, above_a)
    thr_b = threshold_down(levels, below_b)
    return {"thr_a": thr_a, "thr_b": thr_b, "width": thr_a[0] - thr_b[0],
            "reversals": reversals(levels, above_a) + reversals(levels, below_b)}


def reversals(levels, flags):
    """Flag changes beyond the one at the threshold, over the levels in order.

    A latch without memory or noise changes its decision once along a ramp, so any
    further change shows a decision that depends on the one before.
    """
    levels, flags = _sorted(levels, flags)
    changes = sum(1 for a, b in zip(flags, flags[1:]) if a != b)
    if changes == 0:
        raise MeasurementError("flag never changes over the levels")
    return changes - 1


def width_ok(width_mv, low=-1.75, high=8.75):
    if width_mv is None or math.isnan(width_mv):
        raise MeasurementError("no window width")
    return 1 if low <= width_mv <= high else 0


def line_fit(x, y):
    """Least-squares slope and offset of y against x."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasurementError("too few points for a line")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        raise MeasurementError("no spread in x")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    if slope <= 0:
        raise MeasurementError("sampled level does not rise with the input")
    return slope, mean_y - slope * mean_x


# ----------------------------------------------------------------- decision

def decision_time(times, values, edge, read, level):
    """Time from a clock edge to a held output rising through level, before the read edge.

    An output still holding the previous decision must first be cleared by the edge.
    """
    start = edge
    if value_at(times, values, edge) > level:
        start = crossing(times, values, level, edge, read, rising=False)
        if start is None:
            raise MeasurementError("held output not cleared after the clock edge")
    found = crossing(times, values, level, start, read)
    if found is None:
        raise MeasurementError("no decision before the read edge")
    return found - edge


def slowest(times):
    """Name and value of the largest decision time."""
    if not times:
        raise MeasurementError("no decision times")
    for name, value in times.items():
        if value is None or math.isnan(value) or value < 0:
            raise MeasurementError(f"bad decision time for {name}")
    name = max(times, key=times.get)
    return name, times[name]
