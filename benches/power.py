#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/power.py   Whole-circuit power at 10 MS/s, logic as kit cells
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import frames, spice  # noqa: E402

CELLS = ["boost_pump", "bootstrap_switch", "dac_driver", "level_detector"]
INPUTS = [0.3, -0.55, 0.1]
MEASURED_FRAMES = 3

# source name, level, figure
SUPPLIES = [("vdd", "vdd", "supply_uw"), ("vrefsrc", "vref", "vref_uw"),
            ("vcmsrc", "vcm", "vcm_uw"), ("vclk", None, "clock_uw")]


def deck(setup, start, stop):
    corner = setup.corner
    measures = []
    for source, level, figure in SUPPLIES:
        if level is None:
            # clock source: power delivered is the integral of v times i
            measures.append(f"meas tran e_{source} integ p_{source} from={start:.4e} to={stop:.4e}")
        else:
            measures.append(f"meas tran q_{source} integ i({source}) from={start:.4e} to={stop:.4e}")
    lets = []
    for source, level, figure in SUPPLIES:
        if level is None:
            lets.append(f"let {figure} = -e_{source} / {stop - start:.6e} * 1e6")
        else:
            lets.append(f"let {figure} = -q_{source} * {level} / {stop - start:.6e} * 1e6")
    echoes = [f'echo "{figure} = $&{figure}"' for _, _, figure in SUPPLIES]
    total = " + ".join(figure for _, _, figure in SUPPLIES)
    return f"""* sicora power
{setup.header}
{frames.sources(INPUTS + [INPUTS[-1]], ramp=None)}
{frames.converter(setup, "cells")}
* The boost rail starts charged, so three frames give the steady power.
.ic v(xadc.vboost)={{2 * vdd - 0.1}}
.tran 0.1n {stop:.4e}
.control
set num_threads=1
save i(vdd) i(vrefsrc) i(vcmsrc) i(vclk) v(clk_s)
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
    start = frames.frame_edge(0, 0)
    stop = frames.frame_edge(MEASURED_FRAMES, 0)
    figures = spice.run(deck(setup, start, stop), "power")
    names = ["total_uw"] + [figure for _, _, figure in SUPPLIES]
    missing = [name for name in names if name not in figures]
    if missing:
        print(f"* not measured: {missing}")
        return 1
    if figures["total_uw"] <= 0:
        print("* total power not positive: the supply currents were not read")
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
