#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/window.py   level detector window from one slow ramp
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import detector, detector_deck                     # noqa: E402
from sicora.spice import Setup, SimulationError, read_wrdata, run, workdir  # noqa: E402

CELLS = ["level_detector"]
SPAN = 10e-3                 # ramp from -SPAN to +SPAN, differential
STEPS = 12


def main():
    setup = Setup.from_environment(default_corner="tt", cells=CELLS)
    vdd = setup.corner["vdd"]
    levels = [-SPAN + 2 * SPAN * k / (STEPS - 1) for k in range(STEPS)]

    # simulate
    data = workdir() / "window.dat"
    figures = run(detector_deck.deck(setup, levels, "level detector window ramp", data.name),
                  "window")
    if figures.get("bench_done") != 1:
        raise SimulationError("window: deck did not finish")
    times, waves = detector.columns(read_wrdata(data), len(detector_deck.OBSERVED))
    wave = dict(zip(detector_deck.OBSERVED, waves))

    # sampled levels and held decisions
    cycles = detector_deck.cycles(STEPS)
    sampled = [1e3 * (detector.value_at(times, wave["topp"], c.rise - 50e-12)
                      - detector.value_at(times, wave["topn"], c.rise - 50e-12)) for c in cycles]
    reads = [c.read for c in cycles]
    above_a = detector.flags_at(times, wave["ua"], reads, vdd / 2)
    below_b = detector.flags_at(times, wave["db"], reads, vdd / 2)
    result = detector.window(sampled, above_a, below_b)

    # figures
    print(f"thr_a_mv = {result['thr_a'][0]:.4f}")
    print(f"thr_b_mv = {result['thr_b'][0]:.4f}")
    print(f"width_mv = {result['width']:.4f}")
    print(f"width_ok = {detector.width_ok(result['width'])}")
    print(f"step_mv = {(sampled[-1] - sampled[0]) / (STEPS - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, detector.MeasurementError) as error:
        print(f"window failed: {error}", file=sys.stderr)
        sys.exit(1)
