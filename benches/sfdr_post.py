#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/sfdr_post.py   SFDR and track error of the sfdr deck
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import sampling                                   # noqa: E402
from sicora.spice import SimulationError, read_wrdata, run_folder  # noqa: E402

START   = 5e-9               # first rising clock edge
LEAD    = 2                  # frames before the first tone sample
SAMPLES = 128
CYCLES  = 13
FULL    = 0.45               # each side, full-scale step
LSB     = 1.8 / 512
DATA    = "sfdr.dat"


def frame_base(frame):
    return START + frame * sampling.FRAME


def measure(times, traces):
    """Track error of the full-scale step (LSB) and the held tone samples (V).

    The step is held from the sampling instant of frame 1 and read at the first
    comparison edge, against the source ahead of its 50 ohm.
    """
    topp, topn, vinp, vinn = traces
    sampled = frame_base(1) + sampling.BIT_PERIOD / 2
    instant = frame_base(1) + sampling.BIT_PERIOD
    held = sampling.value_at(times, topp, instant) - sampling.value_at(times, topn, instant)
    source = sampling.value_at(times, vinp, sampled) - sampling.value_at(times, vinn, sampled)
    if not abs(source) >= 1.5 * FULL:
        raise sampling.MeasurementError(f"input at {source:.4f} V, not at full scale, at the step check")
    track_error = abs(held - source) / LSB
    if not math.isfinite(track_error):
        raise sampling.MeasurementError("held step is not a number")

    # held value at the rising edge of cycle 1, where the first comparison is made
    samples = []
    for index in range(SAMPLES):
        instant = frame_base(LEAD + index) + sampling.BIT_PERIOD
        samples.append(sampling.value_at(times, topp, instant) - sampling.value_at(times, topn, instant))
    return track_error, samples


def figures(rows):
    times, traces = sampling.columns(rows, 4)
    track_error, samples = measure(times, traces)
    return {
        "sfdr_db":         sampling.sfdr_db(samples, CYCLES),
        "track_error_lsb": track_error,
        "held_vpp":        max(samples) - min(samples),
    }


def main():
    data = run_folder() / DATA
    if not data.is_file():
        raise SimulationError(f"no waveform {data}")

    values = figures(read_wrdata(data))
    print(f"sfdr_db = {values['sfdr_db']:.2f}")
    print(f"track_error_lsb = {values['track_error_lsb']:.3e}")
    print(f"held_vpp = {values['held_vpp']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, sampling.MeasurementError) as error:
        print(f"sfdr failed: {error}", file=sys.stderr)
        sys.exit(1)
