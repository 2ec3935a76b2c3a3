#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/startup.py   boost pump start-up with its switch loads
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import sampling                                                  # noqa: E402
from sicora.spice import STDCELL_SPICE, Setup, SimulationError, read_wrdata, run, workdir  # noqa: E402

CELLS  = ["boost_pump", "bootstrap_switch", "dac_driver"]
RAMP   = 1e-9
START  = 5e-9                # first rising clock edge
FRAMES = 5
RATIO  = 1.7                 # rail target as a multiple of vdd


def deck(setup, data):
    vdd = setup.corner["vdd"]
    stop = START + FRAMES * sampling.FRAME
    return f"""* boost pump start-up from a discharged state
{setup.header}
{setup.netlist}
.include {STDCELL_SPICE}
{sampling.array_spice()}
* ------------------------------------------------------------ sources
{sampling.supplies(vdd, ramp=RAMP)}
{sampling.clock(START, vdd)}
vinp_src vinp_src 0 {sampling.level(0.9, RAMP)}
rinp vinp_src vinp 50
vinn_src vinn_src 0 0
rinn vinn_src vinn 50

* ------------------------------------------------------------ controls
* Every step is taken in every frame, so all fourteen shifters toggle.
* Controls rise with the supplies, as the logic's outputs would.
{sampling.controls(START, FRAMES, vdd, decide=True, ramp=RAMP)}
* ------------------------------------------------------------ circuit
{sampling.sampler(pump=True)}
* The switch wells start at ground, as at power-up. Left free, the kit's isolbox
* model lets the operating point at fast settle with a well at -1.15 V.
.ic v(xswitchp.well)=0 v(xswitchn.well)=0
* Gear at reltol 1e-3 stopped with a too-small time step in the isolated-well
* diodes at slow, -20 C; the trapezoidal rule is used instead.
.tran 1n {stop:.4e}
.control
set num_threads=1
option method=trap reltol=1e-3
save v(vboost)
run
wrdata {data} v(vboost)
.endc
.end
"""


def main():
    setup = Setup.from_environment(default_corner="tt", cells=CELLS)
    vdd = setup.corner["vdd"]
    data = workdir() / "startup.dat"
    data.unlink(missing_ok=True)
    run(deck(setup, data.name), "startup")
    if not data.exists():
        raise SimulationError("startup: no waveform written")
    times, (rail,) = sampling.columns(read_wrdata(data), 1)

    # figures
    last = START + (FRAMES - 1) * sampling.FRAME
    stop = START + FRAMES * sampling.FRAME
    settle = sampling.settle_time(times, rail, RATIO * vdd, START)
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"rail_v = {sampling.mean(times, rail, last, stop):.4f}")
    print(f"ripple_mv = {sampling.ripple(times, rail, last, stop) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, sampling.MeasurementError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
