#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/step_window.py   level detector window after a real DAC step
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import detector, detector_deck                     # noqa: E402
from sicora.spice import Setup, SimulationError                 # noqa: E402

CELLS       = ["dac_driver", "level_detector", "bootstrap_switch", "boost_pump"]

# The first step moves the residue by 128 levels (0.45 V at the input). The
# input is divided by the fit gain of the conversions (1.019 at tt), so that
# the residue at comparison 2 lands near zero and the coarse ramp brackets it.
STEP_SOURCE_MV = 450.0 / 1.019

# comparison 1 decides above for a positive input, and step 1 then moves the residue down
DIRECTIONS  = (("above", +1), ("below", -1))


def figures(windows):
    """Narrowest and widest window, and the thresholds nearest to and farthest from zero residue."""
    if set(windows) != {name for name, _ in DIRECTIONS}:
        raise detector.MeasurementError("a direction has no window")
    reaches = [(found["thr_a"][0], -found["thr_b"][0]) for found in windows.values()]
    widths = [found["width"] for found in windows.values()]
    return {"narrow_mv": min(widths), "wide_mv": max(widths),
            "inner_mv": min(min(pair) for pair in reaches),
            "outer_mv": max(max(pair) for pair in reaches)}


def main():
    setup = Setup.from_environment(default_corner="tt", cells=CELLS)
    windows = {}
    for name, sign in DIRECTIONS:
        levels = [sign * STEP_SOURCE_MV + level for level in detector_deck.COARSE_MV]
        windows[name] = detector_deck.search(setup, levels, detector_deck.FINE_COUNT, "cdac",
                                             comparisons=2, prefix=f"{name}_")

    for name, found in windows.items():
        print(f"thr_a_{name}_mv = {found['thr_a'][0]:.4f}")
        print(f"thr_b_{name}_mv = {found['thr_b'][0]:.4f}")
        print(f"width_{name}_mv = {found['width']:.4f}")
        print(f"centre_{name}_mv = {(found['thr_a'][0] + found['thr_b'][0]) / 2:.4f}")
    for figure, value in figures(windows).items():
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, detector.MeasurementError) as error:
        print(f"step_window failed: {error}", file=sys.stderr)
        sys.exit(1)
