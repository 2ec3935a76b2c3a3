#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/model.py   block runs, then the real-number model on the tone
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import detector, model, model_params                # noqa: E402
from sicora.spice import Setup, SimulationError                 # noqa: E402

CELLS = ["boost_pump", "bootstrap_switch", "dac_driver", "level_detector"]


def main():
    setup = Setup.from_environment(default_corner="tt", cells=CELLS)
    params, words = model.run_at_corner(setup, model.tone(), "tone")
    codes = [code for code, _ in words]
    sndr = model.sndr_db(codes)

    print("* model: real-number model in Icarus, parameters from this corner's block runs")
    print("* comparator noise: estimated from ngspice .noise at the latch's operating point;")
    print("* ngspice has no periodic noise analysis, so it is an estimate")
    for name in model_params.NAMES:
        print(f"param_{name} = {params[name]:.6e}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {model.sfdr_db(codes):.3f}")
    print(f"enob = {model.enob(sndr):.3f}")
    print(f"comparisons = {sum(steps for _, steps in words) / len(words):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, detector.MeasurementError, model.MeasurementError,
            model_params.MeasurementError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
