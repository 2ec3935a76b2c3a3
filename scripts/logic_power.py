#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/logic_power.py   Power of the synthesized logic as kit cells
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import dac, frames, logic, spice  # noqa: E402

# one conversion a frame; the first five frames are not strobed
INPUTS = [37, -101, 100, 4, -247, 101, 0]
MEASURED = (2, 5)
DECISION_NS = 1.5
CLEAR_NS = 0.3
EDGE_NS = 0.1
OUTPUT_LOAD = "5f"
CODE_BITS = [f"code{i}" for i in range(9)]
STEP_BITS = [f"steps{i}" for i in range(4)]
SAVED = ["i(vlogic)", "i(venables)", "clk"] + CODE_BITS + STEP_BITS + ["valid"]


def ns(seconds):
    return seconds * 1e9


# ---------------------------------------------------------------- decision pattern
def decision_events():
    """(time ns, level) changes of up and dn for the conversions of INPUTS."""
    events = {"up": [], "dn": []}
    held = None
    for frame, value in enumerate(INPUTS):
        taken, used = logic.decisions(value)
        for k in range(1, used + 1):
            edge = ns(frames.frame_edge(frame, k))
            if held:
                events[held].append((edge + CLEAR_NS, 0))
                held = None
            if k <= len(taken):
                held = "up" if taken[k - 1] > 0 else "dn"
                events[held].append((edge + DECISION_NS, 1))
    return events


def build_deck(setup, stop, netlist):
    vdd = setup.corner["vdd"]
    events = decision_events()
    half = frames.PERIOD / 2
    release = frames.edge_time(1) + half
    outputs = CODE_BITS + ["valid"] + STEP_BITS
    ports = " ".join(["clk_logic", "rst_a", "up_a", "dn_a", "trk_l", "cmp_en_l"]
                     + [f"sel{k}" for k in range(1, 8)] + [f"{name}_l" for name in outputs])
    lines = [
        "* sar_control power, synthesized kit cells",
        setup.header,
        f".include {spice.STDCELL_SPICE}",
        f".include {netlist}",
        f".include {spice.ROOT}/spice/step_enables.spice",
        "",
        "* ------------------------------------------------ supplies, logic and enables sensed apart",
        "vdd      vdd  0 {vdd}",
        "vlogic   vddl 0 {vdd}",
        "venables vdde 0 {vdd}",
        "",
        "* ------------------------------------------------ clock, reset and decisions through 50 ohm",
        f"vclk clk_s 0 pulse(0 {vdd} {ns(frames.FIRST_EDGE) - EDGE_NS / 2:.4f}n {EDGE_NS}n {EDGE_NS}n "
        f"{ns(half) - EDGE_NS:.4f}n {ns(frames.PERIOD):.4f}n)",
        "rclk clk_s clk 50",
        f"vrst rst_s 0 pwl(0 0 {ns(release):.4f}n 0 {ns(release) + EDGE_NS:.4f}n {vdd})",
        "rrst rst_s rst_n 50",
        f"vup up_s 0 pwl({dac.pwl(events['up'], vdd, EDGE_NS)})",
        "rup up_s up 50",
        f"vdn dn_s 0 pwl({dac.pwl(events['dn'], vdd, EDGE_NS)})",
        "rdn dn_s dn 50",
        "",
        "* ------------------------------------------------ as in the top level",
        "xclkbuf clk_core  clk      vdd 0 sg13g2_buf_4",
        "xclklog clk_logic clk_core vdd 0 sg13g2_buf_1",
        "xrstbuf rst_a rst_n vdd 0 sg13g2_buf_1",
        "xupbuf  up_a  up    vdd 0 sg13g2_buf_1",
        "xdnbuf  dn_a  dn    vdd 0 sg13g2_buf_1",
        f"xlogic {ports} vddl 0 sar_control",
        "xenables clk_logic up_a dn_a sel1 sel2 sel3 sel4 sel5 sel6 sel7",
        "+ en1 en2 en3 en4 en5 en6 en7 vdde 0 step_enables",
        "xtrkbuf trk trk_l vdd 0 sg13g2_buf_8",
        "xcmpbuf cmp_en cmp_en_l vdd 0 sg13g2_buf_1",
    ]
    lines += [f"x{name}buf {name} {name}_l vdd 0 sg13g2_buf_1" for name in outputs]
    lines += [f"c{name} {name} 0 {OUTPUT_LOAD}" for name in outputs]
    # each enable drives the enable inputs of two drivers
    lines += [f"xwen{k} en{k} 0 cparasitic C=6f" for k in range(1, 8)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 0.1n {ns(stop):.3f}n",
        f"wrdata logic_power.dat {' '.join(SAVED)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- results
def columns(path):
    rows = spice.read_wrdata(path)
    if any(len(row) != len(SAVED) + 1 for row in rows):
        raise logic.MeasurementError(f"{path}: expected {len(SAVED) + 1} columns")
    time = [row[0] for row in rows]
    return time, {name: [row[i + 1] for row in rows] for i, name in enumerate(SAVED)}


def results(time, wave, vdd):
    """Power of logic and enables over the measured frames, and the code of each frame."""
    start, stop = (frames.frame_edge(frame, 0) for frame in MEASURED)
    figures = {
        "logic_uw": logic.supply_power_uw(time, wave["i(vlogic)"], vdd, start, stop),
        "enables_uw": logic.supply_power_uw(time, wave["i(venables)"], vdd, start, stop),
    }
    misses = 0
    strobes = 0
    for frame, value in enumerate(INPUTS[:-1]):
        taken, used = logic.decisions(value)
        instant = frames.frame_edge(frame, 9) + frames.PERIOD / 2
        code = logic.bus_value([dac.level_at(time, wave[bit], instant) for bit in CODE_BITS], vdd / 2)
        steps = logic.bus_value([dac.level_at(time, wave[bit], instant) for bit in STEP_BITS], vdd / 2)
        valid = logic.bus_value([dac.level_at(time, wave["valid"], instant)], vdd / 2)
        strobes += valid
        wanted_valid = int(frame >= frames.STARTUP_FRAMES)
        if code != logic.code_of(taken) or steps != used or valid != wanted_valid:
            misses += 1
            print(f"# frame {frame}: code {code} steps {steps} valid {valid}, decode gives "
                  f"{logic.code_of(taken)}, {used} and {wanted_valid}", file=sys.stderr)
    figures["code_misses"] = misses
    figures["strobes"] = strobes
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--directory", default=str(spice.ROOT / "build" / "logic_power"))
    parser.add_argument("--netlist", default=str(spice.ROOT / "build" / "synth" / "sar_control.spice"))
    args = parser.parse_args()

    setup = spice.Setup.from_environment(args.corner)
    directory = Path(args.directory)
    stop = frames.frame_edge(len(INPUTS) - 1, 10)
    try:
        spice.run(build_deck(setup, stop, args.netlist), "logic_power", directory)
        time, wave = columns(directory / "logic_power.dat")
        figures = results(time, wave, setup.corner["vdd"])
    except (spice.SimulationError, logic.MeasurementError, dac.MeasurementError) as error:
        print(f"logic power failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0 if figures["code_misses"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
