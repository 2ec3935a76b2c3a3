#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/decision.py   level detector decision time beyond each threshold
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import detector, detector_deck                     # noqa: E402
from sicora.spice import Setup, SimulationError                 # noqa: E402

CELLS        = ["dac_driver", "level_detector", "bootstrap_switch", "boost_pump"]
OVERDRIVE_MV = 1.75
MISS_MV      = 0.25          # largest error of the sampled overdrive

# held output that must rise at each test level: (name, threshold, side)
CASES = [("b_below", "thr_b", -1, "db"), ("b_above", "thr_b", +1, "ub"),
         ("a_below", "thr_a", -1, "da"), ("a_above", "thr_a", +1, "ua")]


def main():
    setup = Setup.from_environment(default_corner="tt", cells=CELLS)
    vdd = setup.corner["vdd"]
    found = detector_deck.search(setup, detector_deck.COARSE_MV, detector_deck.FINE_COUNT)

    # Each level is sampled twice and timed on the second, so the track phase
    # starts from the same level and the sampled overdrive lands close.
    targets = [found[threshold][0] + side * OVERDRIVE_MV for _, threshold, side, _ in CASES]
    levels = []
    for target in targets:
        source = (target - found["offset"]) / found["slope"]
        levels += [source, source]
    run = detector_deck.simulate(setup, levels, "decision")

    times = {}
    for index, (name, threshold, side, flag) in enumerate(CASES):
        timed = 2 * index + 1
        frame = run.frames[timed]
        overdrive = side * (run.sampled_mv[timed] - found[threshold][0])
        if abs(overdrive - OVERDRIVE_MV) > MISS_MV:
            raise detector.MeasurementError(f"{name}: sampled overdrive {overdrive:.3f} mV")
        edge = detector_deck.clock_edge(run.times, run.waves["clk"], frame, vdd)
        times[name] = detector.decision_time(run.times, run.waves[flag], edge, frame.read, vdd / 2)
        print(f"overdrive_{name}_mv = {overdrive:.4f}")

    for name, value in times.items():
        print(f"{name}_ns = {value * 1e9:.4f}")
    worst, value = detector.slowest(times)
    print(f"thr_a_mv = {found['thr_a'][0]:.4f}")
    print(f"thr_b_mv = {found['thr_b'][0]:.4f}")
    print(f"slowest_ns = {value * 1e9:.4f}")
    print(f"# slowest: {worst}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, detector.MeasurementError) as error:
        print(f"decision failed: {error}", file=sys.stderr)
        sys.exit(1)
