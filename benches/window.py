#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/window.py   level detector window on the sampled front end
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import detector, detector_deck                     # noqa: E402
from sicora.spice import Setup, SimulationError                 # noqa: E402

CELLS       = ["boost_pump", "bootstrap_switch", "dac_driver", "level_detector"]

# No step moves after sampling here except the shift group, so every other
# driver is reduced to the devices that hold its plate at vcm.
ARRAY       = "cdac_held"


def main():
    setup = Setup.from_environment(default_corner="tt", cells=CELLS)
    result = detector_deck.search(setup, detector_deck.COARSE_MV, detector_deck.FINE_COUNT, ARRAY)
    thr_a, thr_b = result["thr_a"], result["thr_b"]

    print(f"thr_a_mv = {thr_a[0]:.4f}")
    print(f"thr_b_mv = {thr_b[0]:.4f}")
    print(f"width_mv = {result['width']:.4f}")
    print(f"width_ok = {detector.width_ok(result['width'])}")
    print(f"resolution_mv = {max(thr_a[2] - thr_a[1], thr_b[2] - thr_b[1]):.4f}")
    print(f"reversals = {result['reversals']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, detector.MeasurementError) as error:
        print(f"window failed: {error}", file=sys.stderr)
        sys.exit(1)
