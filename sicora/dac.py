# ---------------------------------------------------------------------------
# sicora/dac.py   DAC settling, switch timing and power measurements
# ---------------------------------------------------------------------------
import math


class MeasurementError(ValueError):
    pass


def _check(time, values):
    if len(time) < 2 or len(time) != len(values):
        raise MeasurementError("waveform missing or of unequal length")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError("waveform holds a non-finite value")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise MeasurementError("time does not increase")


def _value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"instant {instant:g} outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            share = (instant - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# ---------------------------------------------------------------- edges
def crossings(time, values, level, rising=True, start=None, stop=None):
    """Interpolated times where values cross level in one direction."""
    _check(time, values)
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if rising and not (before < 0 <= after):
            continue
        if not rising and not (before > 0 >= after):
            continue
        instant = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if (start is None or instant >= start) and (stop is None or instant <= stop):
            found.append(instant)
    return found


def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    _check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} outside the waveform")
    points = [(start, _value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, _value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# ---------------------------------------------------------------- settling
def settle_time(time, values, start, deadline, final_window, tolerance):
    """Time after start when values last leave final +- tolerance before deadline.

    The final value is the average over final_window, a quiet stretch after the step.
    Returns (settle time after start, error at the deadline).
    """
    final = average(time, values, *final_window)
    last_out = start
    for t, v in zip(time, values):
        if start <= t <= deadline and abs(v - final) > tolerance:
            last_out = t
    if last_out == start and abs(_value_at(time, values, start) - final) <= tolerance:
        raise MeasurementError("no step after start: the waveform is already settled")
    error = _value_at(time, values, deadline) - final
    if abs(error) > tolerance:
        return math.inf, error
    return last_out - start, error


# ---------------------------------------------------------------- switch timing
def on_intervals(time, overdrive, threshold):
    """Intervals (start, stop) where a switch's gate overdrive exceeds threshold."""
    _check(time, overdrive)
    intervals = []
    start = time[0] if overdrive[0] > threshold else None
    for instant in sorted(crossings(time, overdrive, threshold, True) +
                          crossings(time, overdrive, threshold, False)):
        if start is None:
            start = instant
        else:
            intervals.append((start, instant))
            start = None
    if start is not None:
        intervals.append((start, math.inf))
    return intervals


def break_before_make(switches):
    """Shortest gap between one switch turning off and another turning on.

    switches maps a name to its on intervals. A negative gap is an overlap.
    Returns (gap, name turning on, time) or None when no switch hands over.
    """
    worst = None
    for name, intervals in switches.items():
        for on_start, _ in intervals:
            latest_off = None
            for other, other_intervals in switches.items():
                if other == name:
                    continue
                for other_start, other_stop in other_intervals:
                    if other_start < on_start and (latest_off is None or other_stop > latest_off):
                        latest_off = other_stop
            if latest_off is None:
                continue
            gap = on_start - latest_off
            if worst is None or gap < worst[0]:
                worst = (gap, name, on_start)
    return worst


def move_delay(time, decision, bottom, level, start, stop, departure):
    """Delay from the decision's rising crossing of level to the bottom plate moving.

    The plate has moved once it has gone departure (signed, negative for a fall) from
    its value at the decision, so a gate kick against the move is not taken for it.
    Returns None when the decision does not rise inside [start, stop].
    """
    _check(time, bottom)
    edges = crossings(time, decision, level, True, start, stop)
    if not edges:
        return None
    edge = edges[0]
    before = _value_at(time, bottom, edge)
    for t, v in zip(time, bottom):
        if edge <= t <= stop and (v - before) * math.copysign(1, departure) >= abs(departure):
            return t - edge
    raise MeasurementError(f"bottom plate does not move after the decision at {edge:g}")


# ---------------------------------------------------------------- sources
def pwl(events, high, edge, start=0):
    """PWL text from (time ns, level 0/1) changes, starting at start, with edges of edge ns."""
    points = [f"0 {start * high:g}"]
    level = start
    last = 0.0
    for instant, new in sorted(events):
        if new == level:
            continue
        if instant < last:
            raise MeasurementError(f"source changes at {instant:g} ns before its last edge ended")
        points.append(f"{instant:.4f}n {level * high:g}")
        points.append(f"{instant + edge:.4f}n {new * high:g}")
        level = new
        last = instant + edge
    return " ".join(points)


def level_at(time, values, instant):
    """Value at one instant, linearly interpolated."""
    _check(time, values)
    return _value_at(time, values, instant)


# ---------------------------------------------------------------- late-decision capture
def capture_summary(arrivals, counted, followed):
    """Compare the logic's read of a decision with the driver's, arrival by arrival.

    arrivals are decision times relative to the read edge (ns); counted says whether the
    logic's flop took the decision, followed whether the bottom plate left vcm. The band
    must start where both take it and end where neither does.
    Returns mismatches (counted, plate stayed), spurious (plate moved, not counted) and
    margin_ns, the last followed arrival less the last counted one.
    """
    if not arrivals or not len(arrivals) == len(counted) == len(followed):
        raise MeasurementError("capture sweep missing or of unequal length")
    order = sorted(range(len(arrivals)), key=lambda index: arrivals[index])
    arrivals = [arrivals[index] for index in order]
    counted = [bool(counted[index]) for index in order]
    followed = [bool(followed[index]) for index in order]
    if not (counted[0] and followed[0]):
        raise MeasurementError(f"earliest arrival {arrivals[0]:g} ns not taken by both: widen the band")
    if counted[-1] or followed[-1]:
        raise MeasurementError(f"latest arrival {arrivals[-1]:g} ns still taken: widen the band")

    last_counted = max(a for a, c in zip(arrivals, counted) if c)
    last_followed = max(a for a, f in zip(arrivals, followed) if f)
    return {
        "mismatches": sum(1 for c, f in zip(counted, followed) if c and not f),
        "spurious": sum(1 for c, f in zip(counted, followed) if f and not c),
        "margin_ns": last_followed - last_counted,
    }


def last_change(arrivals, taken):
    """Arrival midway between the last taken arrival and the next one."""
    pairs = sorted(zip(arrivals, taken))
    taken_at = [index for index, (_, was) in enumerate(pairs) if was]
    if not taken_at or taken_at[-1] == len(pairs) - 1:
        raise MeasurementError("the sweep has no arrival after the last one taken")
    index = taken_at[-1]
    return (pairs[index][0] + pairs[index + 1][0]) / 2


def supplies(vdd, ramp_ns):
    """Deck lines: core and logic rails ramped from zero, references through 2 ohm.

    The pump starts by itself from the ramp, because a preset rail leaves it with
    no operating point at slow.
    """
    return [
        f"vdd vdd 0 pwl(0 0 {ramp_ns}n {vdd})",
        f"vlogic vddl 0 pwl(0 0 {ramp_ns}n {vdd})",
        "vref vref_src 0 {vref}",
        "rref vref_src vref 2",
        "vcm vcm_src 0 {vcm}",
        "rcm vcm_src vcm 2",
    ]
