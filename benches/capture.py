#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/capture.py   late decisions: logic read against driver capture
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import dac  # noqa: E402
from sicora.spice import ROOT, STDCELL_SPICE, Setup, SimulationError, read_wrdata, run, workdir  # noqa: E402

# ---------------------------------------------------------------- timing (ns)
T          = 1000 / 120
EDGE       = 0.1
LEAD       = 420.0
RAMP       = 5
CYCLES     = 3
FRAME      = CYCLES * T
FLOP_DELAY = 0.35

# The detector clears its held decision 1.60 ns after clk_core falls at slow
# (run clr_enable_order_slow, schematic), so the sweep stops short of that.
CLEAR      = 1.60

# ---------------------------------------------------------------- sweeps (ns from the falling edge)
COARSE     = [-1.0 + 0.1 * index for index in range(25)]
FINE_STEP  = 0.01
FINE_SPAN  = 10

# ---------------------------------------------------------------- array
UNIT_SIDE  = "3.6e-6"
MSB_UNITS  = 64
REST_UNITS = 64
TOP_WIRE   = "25f"
UP_WIRE    = "24f"

SAVED = ["clk", "up", "q", "botn", "botp"]


# Each arrival gets a frame of three cycles: track in the first, the step in the
# second (enable at its rising edge, read at its falling edge), the plate judged
# at the rising edge of the third, where the next comparison would start.
def rising(frame, cycle):
    return LEAD + frame * FRAME + cycle * T


def falling(frame, cycle):
    return rising(frame, cycle) + T / 2


def sources(arrivals):
    trk, select, up = [], [], []
    for frame, offset in enumerate(arrivals):
        trk += [(rising(frame, 0) + FLOP_DELAY, 1), (falling(frame, 0) + FLOP_DELAY, 0)]
        select += [(falling(frame, 0) + FLOP_DELAY, 1), (falling(frame, 1) + FLOP_DELAY, 0)]
        up += [(falling(frame, 1) + offset, 1), (falling(frame, 1) + CLEAR, 0)]
    return trk, select, up


def build_deck(setup, arrivals):
    vdd = setup.corner["vdd"]
    trk, select, up = sources(arrivals)
    stop = rising(len(arrivals), 0)
    side = UNIT_SIDE

    lines = [
        "* capture: late decision read by the logic and taken by the MSB drivers",
        setup.header,
        setup.netlist,
        f".include {STDCELL_SPICE}",
        f".include {ROOT / 'spice' / 'step_enables.spice'}",
        "",
        "* ------------------------------------------------ supplies and references",
        *dac.supplies(vdd, RAMP),
        "",
        "* ------------------------------------------------ clock, pump and logic timing",
        f"vclk clk_src 0 pulse(0 {vdd} {LEAD % T:.4f}n {EDGE}n {EDGE}n {T / 2 - EDGE:.4f}n {T:.4f}n)",
        "rclk clk_src clk 50",
        "xclkbuf clk_core clk vddl 0 sg13g2_buf_4",
        "xclklog clk_logic clk_core vddl 0 sg13g2_buf_1",
        "xpump clk_core vboost vdd 0 boost_pump",
        "",
        "* track and step select stand in for the logic's flops",
        f"vtrk trk_src 0 pwl({dac.pwl(trk, vdd, EDGE, start=1)})",
        "rtrk trk_src trk_l 50",
        "xtrkbuf trk trk_l vddl 0 sg13g2_buf_8",
        f"vsel sel_src 0 pwl({dac.pwl(select, vdd, EDGE)})",
        "rsel sel_src sel_in 50",
        "xselbuf sel sel_in vddl 0 sg13g2_buf_1",
        "",
        "* step enables as in the top level, step 1 alone selected",
        "xenables clk_logic up_a dn_a sel 0 0 0 0 0 0 en en2 en3 en4 en5 en6 en7 vddl 0 step_enables",
        "",
        "* detector output stage (inverter 2u/4u) and its wire to the fourteen drivers",
        f"vup up_src 0 pwl({dac.pwl(up, vdd, EDGE)})",
        "rup up_src up_in 50",
        "xupinv upn up_in vddl 0 sg13g2_inv_1",
        "xupp up upn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1",
        "xupn up upn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
        f"xwup up 0 cparasitic C={UP_WIRE}",
        "xdnn dn vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
        "",
        "* logic read: kit buffer, then a falling-edge flop as synthesized (inverter on the clock)",
        "xupbuf up_a up vddl 0 sg13g2_buf_1",
        "xdnbuf dn_a dn vddl 0 sg13g2_buf_1",
        "xclkinv clk_n clk_logic vddl 0 sg13g2_inv_1",
        "xread q clk_n up_a vddl vddl 0 sg13g2_dfrbpq_1",
        "",
        "* ------------------------------------------------ MSB drivers and array",
        "xdn botn up dn en trk 0 vref vcm vboost vdd 0 dac_driver units=64",
        "xdp botp dn up en trk 0 vref vcm vboost vdd 0 dac_driver units=64",
    ]
    for plate, top in (("botn", "topn"), ("botp", "topp")):
        lines += [f"xc{plate}_{unit} {top} {plate} cap_cmim w={side} l={side} m=1"
                  for unit in range(1, MSB_UNITS + 1)]
        lines += [f"xr{plate}_{unit} {top} vcm cap_cmim w={side} l={side} m=1"
                  for unit in range(1, REST_UNITS + 1)]
        lines.append(f"xw{top} {top} 0 cparasitic C={TOP_WIRE}")
    lines += [
        "",
        "* sampling switches and latch input devices on the top plates",
        "xitrk trkb trk vddl 0 sg13g2_inv_4",
        "vin in_src 0 0.45",
        "rin in_src in 50",
        "xsnp in trk topp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1",
        "xspp in trkb topp vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1",
        "xsnn in trk topn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1",
        "xspn in trkb topn vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1",
        "xlap vdd topp vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "xlbp vdd topp vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "xlan vdd topn vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "xlbn vdd topn vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "",
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4",
        "set wr_singlescale",
        f"tran 20p {stop:.3f}n 0 20p",
        f"wrdata capture.dat {' '.join(SAVED)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def columns(path):
    rows = read_wrdata(path)
    if any(len(row) != len(SAVED) + 1 for row in rows):
        raise SimulationError(f"{path}: expected {len(SAVED) + 1} columns")
    time = [row[0] * 1e9 for row in rows]
    return time, {name: [row[i + 1] for row in rows] for i, name in enumerate(SAVED)}


# ---------------------------------------------------------------- outcome of each frame
def outcomes(time, wave, frames, vdd, vcm):
    half = vdd / 2
    swing = 0.225
    arrivals, counted, followed = [], [], []
    for frame in range(frames):
        read = dac.crossings(time, wave["clk"], half, False, falling(frame, 1) - 1.0, falling(frame, 1) + 1.0)
        rise = dac.crossings(time, wave["up"], half, True, falling(frame, 1) - 3.0, rising(frame, 2))
        if len(read) != 1 or len(rise) != 1:
            raise dac.MeasurementError(f"frame {frame}: no single read edge or decision")
        judge = rising(frame, 2)
        arrivals.append(rise[0] - read[0])
        counted.append(dac.level_at(time, wave["q"], judge - 0.1) > half)
        followed.append(dac.level_at(time, wave["botn"], judge) - vcm > swing and
                        vcm - dac.level_at(time, wave["botp"], judge) > swing)
    return arrivals, counted, followed


def sweep(setup, offsets, name, directory):
    run(build_deck(setup, offsets), name, directory)
    time, wave = columns(directory / "capture.dat")
    return outcomes(time, wave, len(offsets), setup.corner["vdd"], setup.corner["vcm"])


def fine_offsets(taken):
    centre = dac.last_change(COARSE, taken)
    return [round(centre + FINE_STEP * step, 4) for step in range(-FINE_SPAN, FINE_SPAN + 1)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--directory")
    args = parser.parse_args()

    setup = Setup.from_environment(args.corner, ["dac_driver", "boost_pump"])
    directory = Path(args.directory) if args.directory else workdir()
    try:
        arrivals, counted, followed = sweep(setup, COARSE, "capture_coarse", directory)
        fine = sorted(set(fine_offsets(counted) + fine_offsets(followed)))
        more = sweep(setup, fine, "capture_fine", directory)
        arrivals, counted, followed = (a + b for a, b in zip((arrivals, counted, followed), more))
        summary = dac.capture_summary(arrivals, counted, followed)
    except (SimulationError, dac.MeasurementError) as error:
        print(f"capture failed: {error}", file=sys.stderr)
        return 1

    print(f"mismatches = {summary['mismatches']}")
    print(f"spurious = {summary['spurious']}")
    print(f"margin_ns = {summary['margin_ns']:.4g}")
    print(f"# {len(arrivals)} arrivals, last counted {dac.last_change(arrivals, counted):.3f} ns, last followed "
          f"{dac.last_change(arrivals, followed):.3f} ns after the falling edge", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
