# ---------------------------------------------------------------------------
# sicora/detector_deck.py   level detector testbench decks
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from sicora.spice import STDCELL_SPICE

PERIOD = 8.333e-9
EDGE = 100e-12
FIRST_EDGE = 10e-9          # rising edge of the first evaluated cycle
TRACK_START = 0.6e-9        # after the falling edge
TRACK_END = 1.4e-9          # before the next rising edge
INPUT_CM = 0.45
SHIFTED_CM = 0.34
SOURCE_OHMS = 50
OBSERVED = ("topp", "topn", "ua", "da", "ub", "db", "up", "dn")


@dataclass
class Cycle:
    """One evaluated cycle: rising edge, read (falling) edge and sampling instant."""
    rise: float
    read: float
    sample: float


def cycles(count):
    result = []
    for k in range(count):
        rise = FIRST_EDGE + k * PERIOD
        result.append(Cycle(rise=rise, read=rise + PERIOD / 2, sample=rise - TRACK_END))
    return result


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def input_sources(levels):
    """Differential input held at one level per cycle, stepped during the low phase."""
    plus, minus = [(0.0, INPUT_CM + levels[0] / 2)], [(0.0, INPUT_CM - levels[0] / 2)]
    for cycle, level in zip(cycles(len(levels)), levels):
        t_step = cycle.rise - PERIOD / 2 + 0.2e-9
        for points, sign in ((plus, 1), (minus, -1)):
            previous = points[-1][1]
            points.append((t_step, previous))
            points.append((t_step + EDGE, INPUT_CM + sign * level / 2))
    return pwl(plus), pwl(minus)


def track_points(count, vdd):
    """trk high through each low phase, falling 1.4 ns before the evaluating edge."""
    points = [(0.0, vdd)]
    for cycle in cycles(count):
        points += [(cycle.sample, vdd), (cycle.sample + EDGE, 0.0),
                   (cycle.read + TRACK_START, 0.0), (cycle.read + TRACK_START + EDGE, vdd)]
    return points


def deck(setup, levels, title, data_file):
    """Detector on the sampled DAC top plates, one sample and one evaluation a cycle."""
    count = len(levels)
    stop = cycles(count)[-1].read + 1e-9
    vdd = setup.corner["vdd"]
    vin_plus, vin_minus = input_sources(levels)
    clock_start = FIRST_EDGE - 2 * PERIOD - EDGE / 2
    lines = [
        f"* {title}",
        setup.header,
        f".include {STDCELL_SPICE}",
        setup.netlist,
        ".include spice/cdac.spice" if False else "",
        "",
        "* supplies and bench levels",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vref vref_src 0 {vref}",
        "Rref vref_src vref 2",
        "Vcm vcm_src 0 {vcm}",
        "Rcm vcm_src vcm 2",
        "",
        "* bit clock through 50 ohm",
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {clock_start:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"Rclk clk_src clk {SOURCE_OHMS}",
        "",
        "* controls from the logic through kit cells",
        f"Vcmp cmp_src 0 {pwl([(0, 0), (FIRST_EDGE - PERIOD / 2 + 0.5e-9, 0), (FIRST_EDGE - PERIOD / 2 + 0.6e-9, vdd)])}",
        "Xcmp cmp_en cmp_src vdd vss sg13g2_buf_1",
        f"Vtrk trk_src 0 {pwl(track_points(count, vdd))}",
        "Xtrk trk trk_src vdd vss sg13g2_buf_4",
        "",
        "* input through 50 ohm",
        f"Vinp inp_src 0 {vin_plus}",
        f"Vinn inn_src 0 {vin_minus}",
        f"Rinp inp_src vinp {SOURCE_OHMS}",
        f"Rinn inn_src vinn {SOURCE_OHMS}",
        "",
        front_end(),
        "",
        "* detector and its loads",
        "Xdut topp topn clk cmp_en up dn ua da ub db vdd vss level_detector",
        "Xlogic_up up_logic up vdd vss sg13g2_buf_1",
        "Xlogic_dn dn_logic dn vdd vss sg13g2_buf_1",
    ]
    for flag in ("ua", "da", "ub", "db"):
        lines.append(f"X{flag}_probe {flag}_logic {flag} vdd vss sg13g2_buf_1")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4",
        "save " + " ".join(OBSERVED),
        f"tran 20p {stop:.6e}",
        "set wr_singlescale",
        f"wrdata {data_file} " + " ".join(f"v({node})" for node in OBSERVED),
        "echo bench_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_end():
    """Stand-in top plates: 2.56 pF kit capacitors a side behind the 50 ohm source."""
    lines = ["* stand-in DAC top plates (to be replaced by the switches and cdac)",
             "Bshiftp vsp 0 V=v(vinp)-0.11",
             "Bshiftn vsn 0 V=v(vinn)-0.11",
             "Rsp vsp topp 50",
             "Rsn vsn topn 50"]
    for side in ("p", "n"):
        for k in range(4):
            lines.append(f"Xcap{side}{k} top{side} vss cap_cmim w=26.1e-6 l=16.3e-6")
    for side in ("p", "n"):
        for k in range(14):
            lines.append(f"Xdrv{side}{k} drv{side}{k} {'up' if side == 'p' else 'dn'} vdd vss sg13g2_inv_1")
    return "\n".join(lines)
