#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/power_post.py   Source and block power from the power deck
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import frames, spice  # noqa: E402

MEASURED_FRAMES = 3

# bench sources: charge or energy in power.txt, level, figure
SOURCES = [("q_vdd", "vdd", "supply_uw"), ("q_vrefsrc", "vref", "vref_uw"),
           ("q_vcmsrc", "vcm", "vcm_uw"), ("e_vclk", None, "clock_uw")]

# sense sources of spice/sicora_split.spice, in its order
GROUPS = ["clock_buffers", "pump", "switches", "dac", "detector", "interface", "logic", "enables"]

# The parts must add up to the bench supply within this share.
PART_TOLERANCE = 0.01


class PowerError(ValueError):
    pass


def window():
    return frames.frame_edge(1, 0), frames.frame_edge(1 + MEASURED_FRAMES, 0)


def figures(measured, levels, span):
    """Power in uW of each source and block from the charges and energy over span seconds."""
    missing = [name for name in [source for source, _, _ in SOURCES] + [f"q_{group}" for group in GROUPS]
               if name not in measured]
    if missing:
        raise PowerError(f"not measured: {missing}")

    result = {}
    for source, level, figure in SOURCES:
        if level is None:
            result[figure] = -measured[source] / span * 1e6
        else:
            result[figure] = -measured[source] * levels[level] / span * 1e6
    for group in GROUPS:
        result[f"{group}_uw"] = measured[f"q_{group}"] * levels["vdd"] / span * 1e6
    total = sum(result[figure] for _, _, figure in SOURCES)

    if total <= 0:
        raise PowerError("total power not positive: the supply currents were not read")
    parts = sum(result[f"{group}_uw"] for group in GROUPS)
    if abs(parts - result["supply_uw"]) > PART_TOLERANCE * result["supply_uw"]:
        raise PowerError(f"block supplies add up to {parts:.2f} uW, the bench supply gave "
                         f"{result['supply_uw']:.2f} uW")
    return {"total_uw": total, **result}


def main():
    try:
        levels = spice.corner_levels()
        measured = spice.read_figures(spice.run_folder() / "power.txt")
        start, stop = window()
        result = figures(measured, levels, stop - start)
    except (spice.SimulationError, PowerError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
