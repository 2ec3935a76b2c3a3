# ---------------------------------------------------------------------------
# sicora/linearity.py   Codes, fit line and errors of DC conversions
# ---------------------------------------------------------------------------
from dataclasses import dataclass

FULL_SCALE_V = 1.8
LSB_V = FULL_SCALE_V / 512
MID_CODE = 256
MIN_CODE, MAX_CODE = 1, 511


class MeasurementError(ValueError):
    pass


@dataclass
class Line:
    gain: float     # codes per volt
    offset: float   # code at zero input

    def code_at(self, vin):
        return self.offset + self.gain * vin


def word(levels, vdd):
    """Integer from bit levels (least significant first); every bit must sit near a rail."""
    if not levels:
        raise MeasurementError("no bits")
    value = 0
    for position, level in enumerate(levels):
        if level < 0.2 * vdd:
            bit = 0
        elif level > 0.8 * vdd:
            bit = 1
        else:
            raise MeasurementError(f"bit {position} at {level:.3f} V is neither low nor high")
        value |= bit << position
    return value


def fit_line(low_inputs, low_codes, high_inputs, high_codes):
    """Two-point offset and gain fit through the means of the two end groups."""
    groups = [(low_inputs, low_codes), (high_inputs, high_codes)]
    points = []
    for inputs, codes in groups:
        if not inputs or len(inputs) != len(codes):
            raise MeasurementError("a fit group is empty or its codes are missing")
        points.append((sum(inputs) / len(inputs), sum(codes) / len(codes)))
    (v_low, c_low), (v_high, c_high) = points
    if v_high <= v_low:
        raise MeasurementError("the high fit group does not lie above the low one")
    gain = (c_high - c_low) / (v_high - v_low)
    if gain <= 0:
        raise MeasurementError(f"codes fall with the input (gain {gain:.1f} per volt)")
    return Line(gain=gain, offset=c_low - gain * v_low)


def errors_lsb(inputs, codes, line: Line):
    """Signed error of each code against the fit line, in LSB (codes are LSB)."""
    if len(inputs) != len(codes) or not inputs:
        raise MeasurementError("inputs and codes do not pair up")
    return [code - line.code_at(vin) for vin, code in zip(inputs, codes)]


def good_conversions(inputs, codes):
    """Count conversions with an in-range code that keeps order with every other input.

    A code of None is a conversion that gave no valid strobe in its frame.
    """
    if len(inputs) != len(codes):
        raise MeasurementError("inputs and codes do not pair up")
    count = 0
    for index, (vin, code) in enumerate(zip(inputs, codes)):
        if code is None or not MIN_CODE <= code <= MAX_CODE:
            continue
        ordered = all(
            other is None
            or (other_vin < vin and other <= code)
            or (other_vin > vin and other >= code)
            or other_vin == vin
            for other_index, (other_vin, other) in enumerate(zip(inputs, codes))
            if other_index != index
        )
        count += ordered
    return count


def reach_v(line: Line):
    """Smaller of the two inputs at which the fit line meets the first and last codes."""
    top = (MAX_CODE - line.offset) / line.gain
    bottom = (MIN_CODE - line.offset) / line.gain
    return min(top, -bottom)


def crossings(times, levels, threshold, rising):
    """Times at which a waveform crosses a threshold in one direction, interpolated."""
    if len(times) != len(levels) or len(times) < 2:
        raise MeasurementError("waveform too short or columns unequal")
    found = []
    for index in range(1, len(times)):
        before, after = levels[index - 1], levels[index]
        if (before < threshold <= after) if rising else (before >= threshold > after):
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def strobed_words(times, waves, vdd, period):
    """(sampling instant, code, steps) for each valid strobe.

    waves holds code0..code8, valid, steps0..steps3 and trk, each a list of levels
    on the common time grid. A word is read half a period after valid rises, and
    belongs to the last falling edge of trk before the strobe.
    """
    names = [f"code{i}" for i in range(9)] + ["valid"] + [f"steps{i}" for i in range(4)] + ["trk"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasurementError(f"waveforms missing: {missing}")
    samples = crossings(times, waves["trk"], vdd / 2, rising=False)
    words = []
    for rise in crossings(times, waves["valid"], vdd / 2, rising=True):
        at = rise + period / 2
        if at > times[-1]:
            break
        index = min(range(len(times)), key=lambda i: abs(times[i] - at))
        if waves["valid"][index] < 0.8 * vdd:
            raise MeasurementError(f"valid strobe at {rise:.4e} s is shorter than half a period")
        before = [t for t in samples if t < rise]
        if not before:
            raise MeasurementError(f"valid strobe at {rise:.4e} s precedes every sampling edge")
        code = word([waves[f"code{i}"][index] for i in range(9)], vdd)
        steps = word([waves[f"steps{i}"][index] for i in range(4)], vdd)
        words.append((before[-1], code, steps))
    return words
