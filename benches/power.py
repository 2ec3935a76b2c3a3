#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/power.py   Whole-circuit power at 10 MS/s, logic as kit cells
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import frames, spice, supplies  # noqa: E402

CELLS = ["boost_pump", "bootstrap_switch", "dac_driver", "level_detector"]
INPUTS = [0.3, -0.55, 0.1]
MEASURED_FRAMES = 3

# bench sources: name, level, figure
SOURCES = [("vdd", "vdd", "supply_uw"), ("vrefsrc", "vref", "vref_uw"),
           ("vcmsrc", "vcm", "vcm_uw"), ("vclk", None, "clock_uw")]

# The supply of each block is read from its sense source in the split top level,
# and the parts must add up to the bench supply within this share.
PART_TOLERANCE = 0.01


def deck(setup, top, groups, start, stop):
    corner = setup.corner
    span = stop - start
    senses = [f"v.xadc.vsense_{group}" for group in groups]
    measures, lets, echoes = [], [], []
    for source, level, figure in SOURCES:
        if level is None:
            measures.append(f"meas tran e_{source} integ p_{source} from={start:.4e} to={stop:.4e}")
            lets.append(f"let {figure} = -e_{source} / {span:.6e} * 1e6")
        else:
            measures.append(f"meas tran q_{source} integ i({source}) from={start:.4e} to={stop:.4e}")
            lets.append(f"let {figure} = -q_{source} * {level} / {span:.6e} * 1e6")
        echoes.append(f'echo "{figure} = $&{figure}"')
    for group, sense in zip(groups, senses):
        measures.append(f"meas tran q_{group} integ i({sense}) from={start:.4e} to={stop:.4e}")
        lets.append(f"let {group}_uw = q_{group} * vdd / {span:.6e} * 1e6")
        echoes.append(f'echo "{group}_uw = $&{group}_uw"')
    total = " + ".join(figure for _, _, figure in SOURCES)
    saves = " ".join(f"i({name})" for name in [source for source, _, _ in SOURCES] + senses)
    return f"""* sicora power
{setup.header}
{frames.sources([INPUTS[0]] + INPUTS + [INPUTS[-1]])}
{frames.converter(setup, "cells", top=top, top_name=supplies.SPLIT_TOP)}
* The supplies ramp from 0 V, so the operating point is the trivial one, and
* the boost rail starts charged. Frame 0 lets the pump's flying capacitors and
* the logic settle, and the three frames after it give the steady power.
.ic v(xadc.vboost)={{2 * vdd - 0.1}}
.options klu
.tran 0.1n {stop:.4e}
.control
set num_threads=1
save {saves} v(clk_s)
run
let vref = {corner["vref"]}
let vcm = {corner["vcm"]}
let vdd = {corner["vdd"]}
let p_vclk = -v(clk_s) * i(vclk)
{chr(10).join(measures)}
{chr(10).join(lets)}
let total_uw = {total}
{chr(10).join(echoes)}
echo "total_uw = $&total_uw"
.endc
.end
"""


def main():
    setup = spice.Setup.from_environment("tt", CELLS)
    top, groups = supplies.split((spice.ROOT / "spice" / "sicora.spice").read_text())
    top_path = spice.workdir() / "sicora_split.spice"
    top_path.write_text(top)

    start = frames.frame_edge(1, 0)
    stop = frames.frame_edge(1 + MEASURED_FRAMES, 0)
    figures = spice.run(deck(setup, top_path, groups, start, stop), "power")
    names = ["total_uw"] + [figure for _, _, figure in SOURCES] + [f"{group}_uw" for group in groups]
    if len(set(names)) != len(names):
        print(f"* a block figure takes the name of a bench source: {names}")
        return 1
    missing = [name for name in names if name not in figures]
    if missing:
        print(f"* not measured: {missing}")
        return 1
    if figures["total_uw"] <= 0:
        print("* total power not positive: the supply currents were not read")
        return 1

    parts = sum(figures[f"{group}_uw"] for group in groups)
    if abs(parts - figures["supply_uw"]) > PART_TOLERANCE * figures["supply_uw"]:
        print(f"* block supplies add up to {parts:.2f} uW, the bench supply gave {figures['supply_uw']:.2f} uW")
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
