#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/dac_settle.py   DAC array settling, switch timing and power
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import dac  # noqa: E402
from sicora.spice import ROOT, STDCELL_SPICE, Setup, SimulationError, read_wrdata, run, workdir  # noqa: E402

# ---------------------------------------------------------------- timing (ns)
T = 1000 / 120
EDGE = 0.1
LEAD = 300.0
RAMP = 5
FRAME = 12 * T
FRAMES = 2
STOP = LEAD + FRAMES * FRAME + 1.0
FLOP_DELAY = 0.35
CLEAR_DELAY = 0.15
LATE_DECISION = 3.9
ENABLED_DECISION = 2.5

# ---------------------------------------------------------------- limits and levels
LSB = 1.8 / 512
TOLERANCE = 0.1 * LSB
ON_LV = 0.25
ON_HV = 0.4
DEPARTURE = 0.01

# frame 0 the MSB alone decided late, frame 1 eight decisions taken after the enable
# has risen, so the move delay counts from the decision alone
PATTERNS = [
    ["up"],
    ["up", "dn", "up", "up", "dn", "dn", "up", "dn"],
]

CELLS = ["dac_driver", "boost_pump"]
SIDES = ("p", "n")
GROUPS = range(1, 8)


def rising(frame, cycle):
    return LEAD + frame * FRAME + cycle * T


def falling(frame, cycle):
    return rising(frame, cycle) + T / 2


def control_events():
    trk = []
    selects = {k: [] for k in GROUPS}
    decisions = {"up": [], "dn": []}
    for frame, pattern in enumerate(PATTERNS):
        trk.append((falling(frame, 0) + FLOP_DELAY, 0))
        trk.append((rising(frame, 9) + FLOP_DELAY, 1))
        delay = LATE_DECISION if frame == 0 else ENABLED_DECISION
        for k in range(1, min(len(pattern) + 1, 7) + 1):
            selects[k].append((falling(frame, k - 1) + FLOP_DELAY, 1))
            selects[k].append((falling(frame, k) + FLOP_DELAY, 0))
        for k, name in enumerate(pattern, start=1):
            decisions[name].append((rising(frame, k) + delay, 1))
            decisions[name].append((rising(frame, k + 1) + CLEAR_DELAY, 0))
    return trk, selects, decisions


def build_deck(setup):
    vdd = setup.corner["vdd"]
    trk, selects, decisions = control_events()
    bottoms = [f"x1.bot{s}{k}" for s in SIDES for k in GROUPS]
    gates = [f"x1.xd{s}{k}.{g}" for s in SIDES for k in GROUPS for g in ("gp", "gn", "gm")]
    saved = ["topp", "topn", "up", "dn", "vref", "vcm", "i(vdd)", "i(vref)", "i(vcm)",
             "vboost"] + bottoms + gates

    lines = [
        "* dac_settle: DAC array with its drivers",
        setup.header,
        setup.netlist,
        f".include {STDCELL_SPICE}",
        f".include {ROOT / 'spice' / 'cdac.spice'}",
        f".include {ROOT / 'spice' / 'step_enables.spice'}",
        "",
        "* supplies and bench levels",
        *dac.supplies(vdd, RAMP),
        "",
        "* clock and pump",
        f"vclk clk_src 0 pulse(0 {vdd} {LEAD % T:.4f}n {EDGE}n {EDGE}n {T / 2 - EDGE:.4f}n {T:.4f}n)",
        "rclk clk_src clk 50",
        "xclkbuf clk_core clk vddl 0 sg13g2_buf_4",
        "xclklog clk_logic clk_core vddl 0 sg13g2_buf_1",
        "xpump clk_core vboost vdd 0 boost_pump",
        "",
        "* track and step selects stand in for the logic's flops",
        f"vtrk trk_src 0 pwl({dac.pwl(trk, vdd, EDGE, start=1)})",
        "rtrk trk_src trk_l 50",
        "xbtrk trk trk_l vddl 0 sg13g2_buf_8",
        "xitrk trkb trk vddl 0 sg13g2_inv_4",
    ]
    for k in GROUPS:
        lines += [f"vsel{k} sel{k}_src 0 pwl({dac.pwl(selects[k], vdd, EDGE)})",
                  f"rsel{k} sel{k}_src sel{k}_in 50",
                  f"xbsel{k} sel{k} sel{k}_in vddl 0 sg13g2_buf_1"]
    lines.append("* detector output stages (inverter 2u/4u) and the logic's input buffers")
    for name in ("up", "dn"):
        lines += [f"v{name} {name}_src 0 pwl({dac.pwl(decisions[name], vdd, EDGE)})",
                  f"r{name} {name}_src {name}_in 50",
                  f"xi{name} {name}_n {name}_in vddl 0 sg13g2_inv_1",
                  f"xp{name} {name} {name}_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1",
                  f"xn{name} {name} {name}_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
                  f"xl{name} {name}_logic {name} vddl 0 sg13g2_buf_1"]
    selects_list = " ".join(f"sel{k}" for k in GROUPS)
    enables_list = " ".join(f"en{k}" for k in GROUPS)
    lines += [
        "",
        "* step enables as in the top level",
        f"xenables clk_logic up_logic dn_logic {selects_list} {enables_list} vddl 0 step_enables",
        "",
        "* input at the common mode through 50 ohm",
        "vinp inp_src 0 0.45",
        "rinp inp_src inp 50",
        "vinn inn_src 0 0.45",
        "rinn inn_src inn 50",
        "",
        "* stands in for the bootstrapped switches: transmission gates with their junctions",
        "xsnp inp trk topp 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1",
        "xspp inp trkb topp vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1",
        "xsnn inn trk topn 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1",
        "xspn inn trkb topn vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1",
        "",
        "* stands in for the two latch input devices on each top plate",
        "xlap vdd topp vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "xlbp vdd topp vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "xlan vdd topn vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "xlbn vdd topn vdd vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1",
        "",
        "x1 topp topn en1 en2 en3 en4 en5 en6 en7 up dn trk vref vcm vboost vdd 0 cdac",
        "",
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4",
        "set wr_singlescale",
        f"tran 50p {STOP:.3f}n 0 50p",
        f"wrdata dac_settle.dat {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def columns(path, names):
    rows = read_wrdata(path)
    if any(len(row) != len(names) + 1 for row in rows):
        raise SimulationError(f"{path}: expected {len(names) + 1} columns")
    time = [row[0] * 1e9 for row in rows]
    return time, {name: [row[i + 1] for row in rows] for i, name in enumerate(names)}


# ---------------------------------------------------------------- measurements
def measure(time, wave, vdd):
    figures = {}
    diff = [p - n for p, n in zip(wave["topp"], wave["topn"])]

    # shift group move after the sampling edge, on the common mode
    # The final value is taken late in the frame: the enabled step lowers its vcm gate to
    # vdd while armed, which moves the top-plate common mode by about a millivolt.
    common = [(p + n) / 2 for p, n in zip(wave["topp"], wave["topn"])]
    settle, error = dac.settle_time(time, common, falling(0, 0), rising(0, 1),
                                    (rising(0, 5), rising(0, 8)), TOLERANCE)
    figures["settle_shift_ns"] = settle
    figures["error_shift_mv"] = abs(error) * 1e3

    # largest step: capacitor 1 decided late in frame 0, nothing moves after it
    decision = dac.crossings(time, wave["up"], vdd / 2, True, rising(0, 1), rising(0, 2))
    if not decision:
        raise dac.MeasurementError("no MSB decision in frame 0")
    msb, msb_error = dac.settle_time(time, diff, decision[0], rising(0, 2),
                                     (rising(0, 5), rising(0, 8)), TOLERANCE)
    figures["settle_msb_ns"] = msb
    figures["settle_error_lsb"] = abs(msb_error) / LSB
    figures["settle_ns"] = max(figures["settle_shift_ns"], msb)

    # switch hand-over and decision to plate moving, every driver
    worst_gap, worst_move = None, 0.0
    for side in SIDES:
        for k in GROUPS:
            prefix = f"x1.xd{side}{k}"
            switches = {
                "vref": dac.on_intervals(time, [r - g for r, g in zip(wave["vref"], wave[f"{prefix}.gp"])], ON_LV),
                "ground": dac.on_intervals(time, wave[f"{prefix}.gn"], ON_LV),
                "vcm": dac.on_intervals(time, [g - c for g, c in zip(wave[f"{prefix}.gm"], wave["vcm"])], ON_HV),
            }
            gap = dac.break_before_make(switches)
            if gap is not None and (worst_gap is None or gap[0] < worst_gap[0]):
                worst_gap = (gap[0], f"{side}{k} {gap[1]}", gap[2])
            for frame in range(1, FRAMES):
                for name in ("up", "dn"):
                    falls = (side == "p") == (name == "up")
                    delay = dac.move_delay(time, wave[name], wave[f"x1.bot{side}{k}"], vdd / 2,
                                           rising(frame, k), falling(frame, k),
                                           -DEPARTURE if falls else DEPARTURE)
                    if delay is not None:
                        worst_move = max(worst_move, delay)
    if worst_gap is None or worst_move == 0.0:
        raise dac.MeasurementError("no switch hand-over or plate move found")
    figures["bbm_ns"] = worst_gap[0]
    figures["move_ns"] = worst_move

    # power over the full conversion
    start, stop = rising(1, 0), rising(2, 0)
    parts = {
        "power_vref_uw": (wave["i(vref)"], 0.9),
        "power_vcm_uw": (wave["i(vcm)"], 0.45),
        "power_vdd_uw": (wave["i(vdd)"], vdd),
    }
    total = 0.0
    for name, (current, level) in parts.items():
        value = -dac.average(time, current, start, stop) * level * 1e6
        figures[name] = value
        total += value
    figures["power_uw"] = total
    return figures, worst_gap


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--directory")
    args = parser.parse_args()

    if args.temp is not None:
        setup = Setup.standalone(args.corner, CELLS, temp=args.temp)
    else:
        setup = Setup.from_environment(args.corner, CELLS)
    directory = Path(args.directory) if args.directory else workdir()
    deck, saved = build_deck(setup)
    try:
        run(deck, "dac_settle", directory)
        time, wave = columns(directory / "dac_settle.dat", saved)
        figures, worst_gap = measure(time, wave, setup.corner["vdd"])
    except (SimulationError, dac.MeasurementError) as error:
        print(f"dac_settle failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.4g}")
        else:
            print(f"* {name}: not settled within the frame")
    print(f"# shortest hand-over at driver {worst_gap[1]}, {worst_gap[2]:.3f} ns", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
