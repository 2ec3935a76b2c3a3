#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/stress.py   worst LV terminal voltage, full-scale steps
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import sampling                                                  # noqa: E402
from sicora.spice import STDCELL_SPICE, Setup, SimulationError, run          # noqa: E402

CELLS  = ["boost_pump", "bootstrap_switch", "dac_driver"]
START  = 5e-9                # first rising clock edge
LEAD   = 1                   # frame for the preset pump to settle, not judged
FRAMES = 3
FULL   = 0.45                # each side, full-scale input


def frame_base(frame):
    return START + frame * sampling.FRAME


def input_points(sign):
    """Input at plus or minus full scale, reversed at the start of every track."""
    points = [(0.0, sign * FULL)]
    for frame in range(FRAMES):
        sign = -sign
        points.append((frame_base(frame) + 9 * sampling.BIT_PERIOD, sign * FULL))
    return points


def decision_points(vdd):
    """up while the held sample is positive, so every step moves the residue towards zero."""
    points = [(0.0, vdd)]
    for frame in range(1, FRAMES + 1):
        points.append((frame_base(frame), 0.0 if frame % 2 else vdd))
    return points


def node(name):
    return "0" if name == "0" else f"v({name})"


def difference(pair):
    first, second = pair
    if first == "0":
        return f"abs(v({second}))"
    if second == "0":
        return f"abs(v({first}))"
    return f"abs(v({first})-v({second}))"


def deck(setup, pairs):
    vdd = setup.corner["vdd"]
    stop = frame_base(FRAMES) + sampling.BIT_PERIOD
    judged = frame_base(LEAD)
    nodes = sorted({name for pair in pairs for name in pair if name != "0"})

    measures = [f"let stress_{index} = vecmax({difference(pair)})" for index, pair in enumerate(pairs)]
    prints = [f"print stress_{index}" for index in range(len(pairs))]
    saves = [" ".join(node(name) for name in nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    return f"""* LV device stress, full-scale step between samples
{setup.header}
{setup.netlist}
.include {STDCELL_SPICE}
{sampling.array_spice()}
* ------------------------------------------------------------ sources
{sampling.supplies(vdd)}
{sampling.clock(START, vdd)}
vinp_src vinp_src 0 {sampling.pwl([(time, 0.45 + level) for time, level in input_points(+1)])}
rinp vinp_src vinp 50
vinn_src vinn_src 0 {sampling.pwl([(time, 0.45 - level) for time, level in input_points(+1)])}
rinn vinn_src vinn 50

* ------------------------------------------------------------ controls
* Every step is taken, in the direction that a correct decision would give.
{sampling.controls(START, FRAMES + 1, vdd, decide=True, up=decision_points(vdd))}
* ------------------------------------------------------------ circuit
{sampling.sampler(pump=True)}
* The boot capacitors float while tracking, and the kit's isolbox model lets
* the switch wells settle on a false operating point, so both are preset with
* the rail. Without the presets the operating point fails at ss, -20 C.
.ic v(vboost)={1.8 * vdd:.3f}
.ic v(xswitchp.nt)={vdd + 0.45 + FULL:.3f} v(xswitchp.nb)={0.45 + FULL:.3f}
.ic v(xswitchn.nt)={vdd + 0.45 - FULL:.3f} v(xswitchn.nb)={0.45 - FULL:.3f}
.ic v(xswitchp.well)={0.45 + FULL:.3f} v(xswitchn.well)={0.45 - FULL:.3f}

.tran 1n {stop:.6e} {judged:.6e}
.control
set num_threads=1
* Gear, because the trapezoidal rule rings on the drivers' stack nodes and
* read 1.81 V against 1.64 V at fast.
option method=gear
{chr(10).join("save " + line for line in saves)}
run
{chr(10).join(measures)}
{chr(10).join(prints)}
.endc
.end
"""


def main():
    setup = Setup.from_environment(default_corner="fast", cells=CELLS)
    instances = sampling.sampler(pump=True)
    devices = sampling.lv_devices(setup.netlist + sampling.array_netlist(), instances)
    pairs = sampling.stress_pairs(devices)

    figures = run(deck(setup, pairs), "stress")
    values = {}
    for index, pair in enumerate(pairs):
        key = f"stress_{index}"
        if key not in figures:
            raise SimulationError(f"stress: no value for {pair[0]} to {pair[1]}")
        values[pair] = figures[key]

    volts, path, terminals = sampling.worst_stress(devices, values)
    print(f"* worst device {path}, V{terminals} = {volts:.4f} V, over {len(devices)} LV devices")
    print(f"worst_v = {volts:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, sampling.MeasurementError) as error:
        print(f"stress failed: {error}", file=sys.stderr)
        sys.exit(1)
