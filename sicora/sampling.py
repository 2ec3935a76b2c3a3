# ---------------------------------------------------------------------------
# sicora/sampling.py   Sampling benches: frame timing and measurements
# ---------------------------------------------------------------------------
import cmath
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CDAC_SPICE = ROOT / "spice" / "cdac.spice"

# ------------------------------------------------------------ frame timing
BIT_PERIOD = 1 / 120e6
FRAME      = 12 * BIT_PERIOD

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------ waveforms
def columns(rows, count):
    """Split wrdata rows (x1 y1 x2 y2 ...) into one time axis and count traces."""
    if not rows or any(len(row) != 2 * count for row in rows):
        raise MeasurementError(f"expected {2 * count} columns in every row")
    times = [row[0] for row in rows]
    return times, [[row[2 * k + 1] for row in rows] for k in range(count)]


def value_at(times, values, instant):
    if len(times) < 2 or not times[0] <= instant <= times[-1]:
        raise MeasurementError(f"no waveform at {instant:.4e} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (instant - times[low]) / span


def settle_time(times, values, threshold, start):
    """Time after start from which values stay above threshold to the end."""
    if len(times) < 2 or times[-1] <= start:
        raise MeasurementError("waveform ends before the start instant")
    if any(math.isnan(v) for v in values):
        raise MeasurementError("waveform holds NaN")
    if values[-1] <= threshold:
        raise MeasurementError(f"still at {values[-1]:.4f} V at the end, below {threshold:.4f} V")
    last = None
    for index in range(len(times) - 1, -1, -1):
        if values[index] <= threshold:
            last = index
            break
    if last is None or times[last] < start:
        return 0.0
    fraction = (threshold - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def ripple(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start <= t <= stop]
    if len(window) < 2:
        raise MeasurementError("too few points in the ripple window")
    return max(window) - min(window)


def mean(times, values, start, stop):
    """Time average by the trapezoid rule."""
    if stop <= start or times[0] > start or times[-1] < stop:
        raise MeasurementError("averaging window outside the waveform")
    area = 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right > left:
            area += (right - left) * (value_at(times, values, left) + value_at(times, values, right)) / 2
    return area / (stop - start)


# ------------------------------------------------------------ spectrum
def sfdr_db(samples, cycles):
    """Spurious-free range of a coherent record: tone bin against the largest other bin."""
    count = len(samples)
    if count < 16 or not 0 < cycles < count // 2:
        raise MeasurementError(f"{count} samples cannot hold {cycles} cycles")
    if math.gcd(count, cycles) != 1:
        raise MeasurementError("tone cycles and record length share a factor")
    if any(math.isnan(s) or math.isinf(s) for s in samples):
        raise MeasurementError("samples hold NaN")
    average = sum(samples) / count
    power = []
    for k in range(1, count // 2 + 1):
        bin_sum = sum((s - average) * cmath.exp(-2j * math.pi * k * n / count)
                      for n, s in enumerate(samples))
        power.append(abs(bin_sum) ** 2)

    # The Nyquist bin has no mirror image, so it holds twice the power of a tone there.
    power[-1] /= 2
    tone = power[cycles - 1]
    spur = max(p for k, p in enumerate(power, start=1) if k != cycles)
    if tone <= 0:
        raise MeasurementError("no tone in the record")
    if spur <= 0:
        return math.inf
    return 10 * math.log10(tone / spur)


# ------------------------------------------------------------ device stress
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of every .subckt in a netlist."""
    cells, current = {}, None
    for line in _logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = cells[words[1]] = {"ports": ports, "body": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return cells


def lv_devices(netlist, instances):
    """Every LV MOSFET under the given top-level X lines, as (path, model, drain, gate, source, bulk)."""
    cells = subcircuits(netlist)
    found = []

    def walk(path, words, nets):
        name = words[0]
        positional = [w for w in words[1:] if "=" not in w]
        cell = positional[-1]
        pins = [nets.get(p, p) for p in positional[:-1]]
        full = f"{path}.{name}" if path else name
        if cell in LV_MODELS:
            if len(pins) != 4:
                raise MeasurementError(f"{full}: {len(pins)} terminals on {cell}")
            found.append((full, cell, *pins))
            return
        if cell not in cells:
            return
        ports = cells[cell]["ports"]
        if len(ports) != len(pins):
            raise MeasurementError(f"{full}: {len(pins)} nets on {cell} of {len(ports)} ports")
        inner = dict(zip(ports, pins))
        for line in cells[cell]["body"]:
            if not line[0].startswith("x"):
                continue
            local = {}
            for word in line[1:]:
                if "=" in word:
                    continue
                local[word] = inner.get(word, word if word == "0" else f"{full}.{word}")
            walk(full, line, local)

    for line in _logical_lines(instances.lower()):
        words = line.split()
        if words[0].startswith("x"):
            walk("", words, {})
    if not found:
        raise MeasurementError("no LV device under the given instances")
    return found


STRESS_LABELS = ("gs", "gd", "ds", "gb", "db", "sb")


def terminal_pairs(device):
    """The six terminal pairs of a device, in the order of STRESS_LABELS."""
    _, _, drain, gate, source, bulk = device
    return ((gate, source), (gate, drain), (drain, source), (gate, bulk), (drain, bulk), (source, bulk))


def stress_pairs(devices):
    """Distinct node pairs to be measured: gate, drain and source to each other and to the bulk."""
    pairs = []
    for device in devices:
        for pair in terminal_pairs(device):
            key = tuple(sorted(pair))
            if key[0] != key[1] and key not in pairs:
                pairs.append(key)
    return pairs


def worst_stress(devices, pair_values):
    """Largest terminal voltage over the devices: (volts, device path, terminal pair)."""
    worst = None
    for device in devices:
        path = device[0]
        for label, pair in zip(STRESS_LABELS, terminal_pairs(device)):
            key = tuple(sorted(pair))
            if key[0] == key[1]:
                continue
            if key not in pair_values:
                raise MeasurementError(f"{path}: no value for {key[0]} to {key[1]}")
            value = pair_values[key]
            if math.isnan(value):
                raise MeasurementError(f"{path}: NaN for {key[0]} to {key[1]}")
            if worst is None or value > worst[0]:
                worst = (value, path, label)
    if worst is None:
        raise MeasurementError("no device to judge")
    return worst
