#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/sfdr.py   sampling switches and array: held-sample SFDR
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import sampling                                                  # noqa: E402
from sicora.spice import STDCELL_SPICE, Setup, SimulationError, read_wrdata, run, workdir  # noqa: E402

CELLS     = ["bootstrap_switch", "boost_pump", "dac_driver"]
START     = 5e-9             # first rising clock edge
LEAD      = 2                # frames before the first tone sample
SAMPLES   = 128
CYCLES    = 13
AMPLITUDE = 0.425            # each side, 1.7 Vpp differential
FULL      = 0.45             # each side, full-scale step
LSB       = 1.8 / 512

FREQUENCY = CYCLES / (SAMPLES * sampling.FRAME)


def frame_base(frame):
    return START + frame * sampling.FRAME


def step_source(sign):
    """Full-scale step at the start of track in frame 0, then zero when the tone starts."""
    step = frame_base(0) + 9 * sampling.BIT_PERIOD
    tone = frame_base(1) + 9 * sampling.BIT_PERIOD
    return sampling.pwl([(0.0, -sign * FULL), (step, sign * FULL), (tone, 0.0)])


def deck(setup, data):
    vdd = setup.corner["vdd"]
    frames = LEAD + SAMPLES
    stop = frame_base(frames - 1) + sampling.BIT_PERIOD + 0.5e-9
    tone = frame_base(1) + 9 * sampling.BIT_PERIOD
    return f"""* sampling switches and array, 1.7 Vpp tone
{setup.header}
{setup.netlist}
.include {STDCELL_SPICE}
{sampling.held_array_spice()}
* ------------------------------------------------------------ sources
{sampling.supplies(vdd)}
{sampling.clock(START, vdd)}

* The step and the tone are in series, so one source pair serves both tests.
vinp_step vinp_src vinp_mid {step_source(+1)}
vinp_tone vinp_mid 0 sin({{vcm}} {AMPLITUDE} {FREQUENCY:.9e} {tone:.6e})
rinp vinp_src vinp 50
vinn_step vinn_src vinn_mid {step_source(-1)}
vinn_tone vinn_mid 0 sin({{vcm}} {-AMPLITUDE} {FREQUENCY:.9e} {tone:.6e})
rinn vinn_src vinn 50

* ------------------------------------------------------------ controls
* No decisions: only the shift group moves after sampling, so every other
* driver is held at vcm by its plate devices alone.
{sampling.controls(START, frames + 1, vdd, decide=False)}
* ------------------------------------------------------------ circuit
{sampling.sampler(pump=True, array="cdac_held")}
* Pump preset near its running level; its start-up is timed by the startup bench.
.ic v(vboost)={1.8 * vdd:.3f}
.options klu

* Trapezoidal at reltol 1e-3 runs 2.7 times faster than gear at 1e-4, and its held
* samples agreed within 0.1 mV in a four-sample schematic run at slow, 85 C.
.tran 1n {stop:.6e}
.control
set num_threads=1
option method=trap reltol=1e-3
save v(topp) v(topn) v(vinp_src) v(vinn_src)
run
wrdata {data} v(topp) v(topn) v(vinp_src) v(vinn_src)
.endc
.end
"""


def measure(times, traces):
    """Track error of the full-scale step (LSB) and the held tone samples (V).

    The step is held from the sampling instant of frame 1 and read at the first
    comparison edge, against the source ahead of its 50 ohm.
    """
    topp, topn, vinp, vinn = traces
    sampled = frame_base(1) + sampling.BIT_PERIOD / 2
    instant = frame_base(1) + sampling.BIT_PERIOD
    held = sampling.value_at(times, topp, instant) - sampling.value_at(times, topn, instant)
    source = sampling.value_at(times, vinp, sampled) - sampling.value_at(times, vinn, sampled)
    if abs(source) < 1.5 * FULL:
        raise sampling.MeasurementError(f"input at {source:.4f} V, not at full scale, at the step check")
    track_error = abs(held - source) / LSB

    # held value at the rising edge of cycle 1, where the first comparison is made
    samples = []
    for index in range(SAMPLES):
        instant = frame_base(LEAD + index) + sampling.BIT_PERIOD
        samples.append(sampling.value_at(times, topp, instant) - sampling.value_at(times, topn, instant))
    return track_error, samples


def main():
    setup = Setup.from_environment(default_corner="slow", cells=CELLS)
    data = workdir() / "sfdr.dat"
    data.unlink(missing_ok=True)
    run(deck(setup, data.name), "sfdr")
    if not data.exists():
        raise SimulationError("sfdr: no waveform written")
    times, traces = sampling.columns(read_wrdata(data), 4)
    track_error, samples = measure(times, traces)

    print(f"sfdr_db = {sampling.sfdr_db(samples, CYCLES):.2f}")
    print(f"track_error_lsb = {track_error:.3e}")
    print(f"held_vpp = {max(samples) - min(samples):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, sampling.MeasurementError) as error:
        print(f"sfdr failed: {error}", file=sys.stderr)
        sys.exit(1)
