#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/startup_post.py   boost rail figures of the startup deck
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import sampling                                   # noqa: E402
from sicora.spice import SimulationError, read_wrdata         # noqa: E402

START  = 5e-9                # first rising clock edge
FRAMES = 5
RATIO  = 1.7                 # rail target as a multiple of vdd
DATA   = "startup.dat"


def figures(rows, vdd):
    """settle_ns, rail_v and ripple_mv from the wrdata rows of v(vboost)."""
    times, (rail,) = sampling.columns(rows, 1)
    last = START + (FRAMES - 1) * sampling.FRAME
    stop = START + FRAMES * sampling.FRAME
    return {
        "settle_ns": sampling.settle_time(times, rail, RATIO * vdd, START) * 1e9,
        "rail_v":    sampling.mean(times, rail, last, stop),
        "ripple_mv": sampling.ripple(times, rail, last, stop) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise SimulationError("SIGNOFF_VDD is not set")
    data = folder / DATA
    if not data.is_file():
        raise SimulationError(f"no waveform {data}")

    values = figures(read_wrdata(data), float(os.environ["SIGNOFF_VDD"]))
    print(f"settle_ns = {values['settle_ns']:.2f}")
    print(f"rail_v = {values['rail_v']:.4f}")
    print(f"ripple_mv = {values['ripple_mv']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, sampling.MeasurementError, ValueError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
