# ---------------------------------------------------------------------------
# sicora/frames.py   Frame timing and sources of whole-circuit benches
# ---------------------------------------------------------------------------
from . import spice

PERIOD = 1 / 120e6
FIRST_EDGE = 4e-9
FRAME_CYCLES = 12
FIRST_FRAME_EDGE = 6       # rising edge that starts cycle 0 of the first frame
STARTUP_FRAMES = 5         # frames whose code the logic does not strobe
INPUT_CM = 0.45
SOURCE_OHMS = 50
EDGE = 100e-12
SUPPLY_RAMP = 1e-9
OUTPUT_BITS = [f"code{i}" for i in range(9)] + ["valid"] + [f"steps{i}" for i in range(4)]

# Reset is released between rising edges 1 and 2; the synchronizer then takes
# two edges and the counter three more (cycles 9, 10 and 11) before frame 0.


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def frame_edge(frame, cycle):
    return edge_time(FIRST_FRAME_EDGE + FRAME_CYCLES * frame + cycle)


def frame_of(sampled_at):
    return round((sampled_at - frame_edge(0, 0) - PERIOD / 2) / (FRAME_CYCLES * PERIOD))


def input_pwl(values, sign, ramp=None):
    """Input of each frame, changed at the start of the track phase before it."""
    points = [(0.0, INPUT_CM + sign * values[0] / 2)]
    if ramp:
        points = [(0.0, 0.0), (ramp, INPUT_CM + sign * values[0] / 2)]
    for frame in range(1, len(values)):
        start = frame_edge(frame - 1, 9) + 0.5e-9
        points.append((start, INPUT_CM + sign * values[frame - 1] / 2))
        points.append((start + 1e-9, INPUT_CM + sign * values[frame] / 2))
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def cosim_models(vdd, delays):
    # d_cosim delays its outputs by 1 ns unless told otherwise; the kit flop's
    # delay is applied by clock_to_q alone.
    return f"""\
.model sar_logic  d_cosim simulation="{spice.ROOT}/build/cosim/sar_control_cosim.so" delay=1e-12
.model logic_in   adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model logic_out  dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})
.model clock_to_q d_buffer(rise_delay={delays['rise']:.4e} fall_delay={delays['fall']:.4e})
"""


def sources(values, ramp=SUPPLY_RAMP):
    """Supplies, bench references through 2 ohm, clock, reset and the input pair.

    With ramp set, supplies, references and inputs rise from 0 V, so the boost
    pump starts discharged and the operating point is the trivial one.
    """
    half = PERIOD / 2
    reset_release = edge_time(1) + half
    if ramp:
        levels = {name: f"pwl(0 0 {ramp:.3e} {{{name}}})" for name in ("vdd", "vref", "vcm")}
    else:
        levels = {name: f"{{{name}}}" for name in ("vdd", "vref", "vcm")}
    return f"""\
vdd     vdd     0 {levels['vdd']}
vrefsrc vref_s  0 {levels['vref']}
vcmsrc  vcm_s   0 {levels['vcm']}
rref    vref_s  vref 2
rcm     vcm_s   vcm  2
vclk    clk_s   0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE} {EDGE} {half - EDGE:.4e} {PERIOD:.6e})
rclk    clk_s   clk {SOURCE_OHMS}
vrst    rst_s   0 pwl(0 0 {reset_release:.4e} 0 {reset_release + EDGE:.4e} {{vdd}})
rrst    rst_s   rst_n {SOURCE_OHMS}
vinp    inp_s   0 pwl({input_pwl(values, +1, ramp)})
vinn    inn_s   0 pwl({input_pwl(values, -1, ramp)})
rinp    inp_s   vinp {SOURCE_OHMS}
rinn    inn_s   vinn {SOURCE_OHMS}
"""


def converter(setup, logic, top=None, top_name="sicora"):
    """Cells, array, top level and one control: "cosim" or "cells" (synthesized)."""
    control = (f"{spice.ROOT}/spice/sar_control_cosim.spice" if logic == "cosim"
               else f"{spice.ROOT}/build/synth/sar_control.spice")
    outputs = " ".join(OUTPUT_BITS)
    loads = "\n".join(f"cload{name} {name} 0 5f" for name in OUTPUT_BITS)
    return f"""\
{setup.netlist}
.include {spice.ROOT}/spice/cdac.spice
.include {control}
.include {spice.ROOT}/spice/step_enables.spice
.include {top or spice.ROOT / "spice" / "sicora.spice"}
.include {spice.STDCELL_SPICE}
xadc    vinp vinn clk rst_n {outputs} vref vcm vdd 0 {top_name}
{loads}
"""
