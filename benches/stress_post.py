#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/stress_post.py   worst LV terminal voltage from the stress deck
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import sampling                                   # noqa: E402
from sicora.spice import SimulationError, read_raw            # noqa: E402

DECK      = Path(__file__).resolve().parent / "stress.sp"
DATA      = "stress.raw"
KIT_CELLS = "sg13g2_"        # the kit's logic cells drive the controls and are not judged


def judged_instances(deck_text):
    """Top-level X lines of the deck that place the project's own cells."""
    lines = []
    for line in deck_text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and not words[-1].lower().startswith(KIT_CELLS):
            lines.append(line)
    if not lines:
        raise sampling.MeasurementError("no instance of the project's cells in the deck")
    return "\n".join(lines) + "\n"


def pair_maxima(vectors, pairs):
    """Largest absolute voltage between the two nodes of every pair, over every stored point."""
    traces = {"0": [0.0] * len(vectors["time"])}
    for name in sorted({name for pair in pairs for name in pair} - {"0"}):
        if name not in vectors:
            raise sampling.MeasurementError(f"no waveform of {name}")
        if any(math.isnan(sample) for sample in vectors[name]):
            raise sampling.MeasurementError(f"NaN in the waveform of {name}")
        traces[name] = vectors[name]
    return {(first, second): max(abs(a - b) for a, b in zip(traces[first], traces[second]))
            for first, second in pairs}


def worst(vectors, netlist, deck_text):
    devices = sampling.lv_devices(netlist, judged_instances(deck_text))
    values = pair_maxima(vectors, sampling.stress_pairs(devices))
    return (*sampling.worst_stress(devices, values), len(devices))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_NETLIST" not in os.environ:
        raise SimulationError("SIGNOFF_NETLIST is not set")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + sampling.CDAC_SPICE.read_text()
    vectors = read_raw(folder / DATA)
    if "time" not in vectors:
        raise SimulationError(f"{folder / DATA}: no time axis")

    volts, path, terminals, count = worst(vectors, netlist, DECK.read_text())
    print(f"* worst device {path}, V{terminals} = {volts:.4f} V, over {count} LV devices")
    print(f"worst_v = {volts:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, SimulationError, sampling.MeasurementError) as error:
        print(f"stress failed: {error}", file=sys.stderr)
        sys.exit(1)
