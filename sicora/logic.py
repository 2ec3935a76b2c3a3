# ---------------------------------------------------------------------------
# sicora/logic.py   Decode, decision patterns and logic measurements
# ---------------------------------------------------------------------------
from . import dac

COMPARISONS = 8
DAC_STEPS = 7
MID_CODE = 256


class MeasurementError(ValueError):
    pass


# ---------------------------------------------------------------- decode
def decisions(input_lsb, window_lsb=1.0):
    """Decisions (+1 above, -1 below) of one conversion, up to the first inside the window.

    Returns the decisions and the comparisons used.
    """
    residue = float(input_lsb)
    taken = []
    for k in range(1, COMPARISONS + 1):
        if abs(residue) < window_lsb / 2:
            return taken, k
        sign = 1 if residue > 0 else -1
        taken.append(sign)
        if k <= DAC_STEPS:
            residue -= sign * 2 ** (8 - k)
    return taken, COMPARISONS


def code_of(taken):
    """256 + sum d 2^(8-k) over the DAC steps, plus d for an eighth decision."""
    if len(taken) > COMPARISONS:
        raise MeasurementError(f"{len(taken)} decisions in one conversion")
    code = MID_CODE
    for k, sign in enumerate(taken, start=1):
        if sign not in (-1, 1):
            raise MeasurementError(f"decision {sign!r} is neither +1 nor -1")
        code += sign * (2 ** (8 - k) if k <= DAC_STEPS else 1)
    return code


# ---------------------------------------------------------------- logic power
def supply_power_uw(time, current, volts, start, stop):
    """Mean power drawn from a supply whose source current is current (ngspice sign)."""
    if volts <= 0:
        raise MeasurementError(f"supply of {volts} V")
    try:
        mean = dac.average(time, current, start, stop)
    except dac.MeasurementError as error:
        raise MeasurementError(str(error)) from error
    power = -mean * volts * 1e6
    if power <= 0:
        raise MeasurementError(f"supply delivers {power:.3g} uW: sense source or sign wrong")
    return power


def bus_value(levels, threshold):
    """Unsigned value of bits given least significant first."""
    value = 0
    for bit, level in enumerate(levels):
        if abs(level - threshold) < 0.1 * threshold:
            raise MeasurementError(f"bit {bit} at {level:.3f} V is neither high nor low")
        value |= (level > threshold) << bit
    return value


# ---------------------------------------------------------------- enable order
def enable_margin(time, stale, enable, level, start, stop):
    """Time from the stale decision falling through level to the enable rising through it.

    Positive when the decision has cleared before the enable rises. Times in the
    unit of time; the first crossing of each after start counts.
    """
    try:
        falls = dac.crossings(time, stale, level, False, start, stop)
        rises = dac.crossings(time, enable, level, True, start, stop)
    except dac.MeasurementError as error:
        raise MeasurementError(str(error)) from error
    if not falls:
        raise MeasurementError("the stale decision never falls through the level")
    if not rises:
        raise MeasurementError("the enable never rises through the level")
    return rises[0] - falls[0]
