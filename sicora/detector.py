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


def crossing(times, values, level, start, stop):
    """First time in [start, stop] at which the waveform crosses level, either way."""
    previous = value_at(times, values, start)
    if previous == level:
        return start
    index = bisect_left(times, start)
    t_prev = start
    while index < len(times) and times[index] <= stop:
        t, v = times[index], values[index]
        if (v - level) * (previous - level) <= 0 and v != previous:
            return t_prev + (level - previous) * (t - t_prev) / (v - previous)
        t_prev, previous = t, v
        index += 1
    return None


# ----------------------------------------------------------------- window

def threshold_up(levels, flags):
    """Input at which a rising-ramp flag turns on for good: (midpoint, low, high).

    A flag that is off (including an undecided latch) at any level counts as below the
    threshold, so a late or missing decision moves the threshold outward.
    """
    _check_ramp(levels, flags)
    off = [k for k, flag in enumerate(flags) if not flag]
    if not off:
        raise MeasurementError("flag on over the whole ramp, threshold below its start")
    last = off[-1]
    if last == len(flags) - 1:
        raise MeasurementError("flag off at the end of the ramp, threshold above its end")
    low, high = levels[last], levels[last + 1]
    return (low + high) / 2, low, high


def threshold_down(levels, flags):
    """Input at which a rising-ramp flag turns off for good: (midpoint, low, high)."""
    _check_ramp(levels, flags)
    on = [k for k, flag in enumerate(flags) if flag]
    if not on:
        raise MeasurementError("flag off over the whole ramp, threshold below its start")
    last = on[-1]
    if last == len(flags) - 1:
        raise MeasurementError("flag on at the end of the ramp, threshold above its end")
    low, high = levels[last], levels[last + 1]
    return (low + high) / 2, low, high


def window(levels, above_a, below_b):
    """Thresholds of latch A (from ua) and latch B (from db), and the signed width A - B."""
    thr_a = threshold_up(levels, above_a)
    thr_b = threshold_down(levels, below_b)
    return {"thr_a": thr_a, "thr_b": thr_b, "width": thr_a[0] - thr_b[0]}


def width_ok(width_mv, low=-1.75, high=8.75):
    if width_mv is None or math.isnan(width_mv):
        raise MeasurementError("no window width")
    return 1 if low <= width_mv <= high else 0


def _check_ramp(levels, flags):
    if len(levels) != len(flags) or len(levels) < 3:
        raise MeasurementError("levels and flags differ in length or are too few")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasurementError("ramp levels not rising")


def flags_at(times, values, edges, level):
    return [value_at(times, values, t) > level for t in edges]


# ----------------------------------------------------------------- decision

def decision_time(times, values, edge, read, level):
    """Time from a clock edge to the output crossing level, within that cycle's read edge."""
    if value_at(times, values, edge) > level:
        raise MeasurementError("output already high at the clock edge")
    found = crossing(times, values, level, edge, read)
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
