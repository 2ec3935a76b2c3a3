#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/enable_order.py   stale decision cleared before the next enable
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import dac, logic  # noqa: E402
from sicora.spice import ROOT, STDCELL_SPICE, Setup, SimulationError, read_wrdata, run, workdir  # noqa: E402

CELLS = ["level_detector"]

# ---------------------------------------------------------------- timing (ns)
T          = 1000 / 120
EDGE       = 0.1
LEAD       = 4.0
RAMP       = 1.0
FLOP_DELAY = 0.35

# ---------------------------------------------------------------- levels
TOP_CM     = 0.34
LEVEL      = 0.3
# residue of comparisons 1 to 6 (V, differential): each large one decides at
# once, so the new decision follows the edge as closely as it can
RESIDUES   = [-0.05, 0.2, -0.2, -0.2, -0.85, 0.85]

# largest hold of sg13g2_dfrbpq_1 in the kit's Liberty files (ns)
FLOP_HOLD  = 0.09

# ---------------------------------------------------------------- loads
# top plate: the 128 units of one side (20 fF each) as one kit capacitor
PLATE_SIDE = "40.8e-6"
# each decision drives one 1.5 x 0.13 um NMOS gate in each of the fourteen
# drivers (about 3.5 fF each) and the wire of the capture bench (24 fF)
DECISION_LOAD = "73f"
ENABLE_LOAD = "6f"

SAVED = ["clk_core", "clk_logic", "up", "dn", "up_a", "dn_a", "en1", "en2", "en3", "en4", "en5", "en6"]

# step whose enable is timed, stale decision, new decision
CASES = [(2, "dn", "up"), (3, "up", "dn"), (4, "dn", "dn"), (5, "dn", "dn"), (6, "dn", "up")]


def rising(cycle):
    return LEAD + cycle * T


def falling(cycle):
    return rising(cycle) + T / 2


def build_deck(setup):
    vdd = setup.corner["vdd"]
    stop = rising(len(RESIDUES) + 1) + 1.0
    selects = {k: [(falling(k - 1) + FLOP_DELAY, 1), (falling(k) + FLOP_DELAY, 0)] for k in range(1, 8)}
    compare = [(falling(0) + FLOP_DELAY, 1)]
    residue = [(0.0, 0.0)]
    for k, value in enumerate(RESIDUES, start=1):
        residue.append((falling(k - 1) + 1.0, value))
    plates = {sign: " ".join(f"{t:.4f}n {TOP_CM + sign * v / 2:.4f}" for t, v in
                             _steps(residue, 0.5)) for sign in (+1, -1)}

    lines = [
        "* enable order: stale decision against the next step's enable",
        setup.header,
        setup.netlist,
        f".include {STDCELL_SPICE}",
        f".include {ROOT}/spice/step_enables.spice",
        "",
        "* ------------------------------------------------ supply, clock and top plates",
        f"vdd vdd 0 pwl(0 0 {RAMP}n {vdd})",
        f"vclk clk_s 0 pulse(0 {vdd} {LEAD - EDGE / 2:.4f}n {EDGE}n {EDGE}n {T / 2 - EDGE:.4f}n {T:.4f}n)",
        "rclk clk_s clk 50",
        "xclkbuf clk_core  clk      vdd 0 sg13g2_buf_4",
        "xclklog clk_logic clk_core vdd 0 sg13g2_buf_1",
        f"vtopp topp_s 0 pwl({plates[+1]})",
        "rtopp topp_s topp 50",
        f"vtopn topn_s 0 pwl({plates[-1]})",
        "rtopn topn_s topn 50",
        f"xplatep topp 0 cap_cmim w={PLATE_SIDE} l={PLATE_SIDE} m=1",
        f"xplaten topn 0 cap_cmim w={PLATE_SIDE} l={PLATE_SIDE} m=1",
        "",
        "* ------------------------------------------------ logic outputs through kit buffers",
        f"vcmp cmp_s 0 pwl({dac.pwl(compare, vdd, EDGE)})",
        "rcmp cmp_s cmp_l 50",
        "xcmpbuf cmp_en cmp_l vdd 0 sg13g2_buf_1",
    ]
    for k in range(1, 8):
        lines += [f"vsel{k} sel{k}_s 0 pwl({dac.pwl(selects[k], vdd, EDGE)})",
                  f"rsel{k} sel{k}_s sel{k}_l 50",
                  f"xselbuf{k} sel{k} sel{k}_l vdd 0 sg13g2_buf_1"]
    lines += [
        "",
        "* ------------------------------------------------ detector, decision loads and enable path",
        "xdetector topp topn clk_core cmp_en up dn ua da ub db vdd 0 level_detector",
        f"xwup up 0 cparasitic C={DECISION_LOAD}",
        f"xwdn dn 0 cparasitic C={DECISION_LOAD}",
        "xupbuf up_a up vdd 0 sg13g2_buf_1",
        "xdnbuf dn_a dn vdd 0 sg13g2_buf_1",
        "xlogin_up lin_up up_a vdd 0 sg13g2_inv_1",
        "xlogin_dn lin_dn dn_a vdd 0 sg13g2_inv_1",
        "xenables clk_logic up_a dn_a sel1 sel2 sel3 sel4 sel5 sel6 sel7",
        "+ en1 en2 en3 en4 en5 en6 en7 vdd 0 step_enables",
    ]
    lines += [f"xwen{k} en{k} 0 cparasitic C={ENABLE_LOAD}" for k in range(1, 8)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4",
        "set wr_singlescale",
        f"tran 5p {stop:.3f}n 0 10p",
        f"wrdata enable_order.dat {' '.join(SAVED)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _steps(changes, edge):
    points = []
    level = changes[0][1]
    for instant, value in changes:
        if instant > 0:
            points += [(instant, level), (instant + edge, value)]
        else:
            points.append((0.0, value))
        level = value
    return points


# ---------------------------------------------------------------- measurement
def columns(path):
    rows = read_wrdata(path)
    if any(len(row) != len(SAVED) + 1 for row in rows):
        raise logic.MeasurementError(f"{path}: expected {len(SAVED) + 1} columns")
    time = [row[0] * 1e9 for row in rows]
    return time, {name: [row[i + 1] for row in rows] for i, name in enumerate(SAVED)}


def margins(time, wave, vdd):
    """Per case (ps): enable delay, clear to enable, read hold and decision past its enable."""
    found = {}
    for step, stale, fresh in CASES:
        edge = dac.crossings(time, wave["clk_core"], vdd / 2, True, rising(step) - 1.0, rising(step) + 1.0)
        if len(edge) != 1:
            raise logic.MeasurementError(f"step {step}: no single clock edge")
        read = falling(step - 1)
        if dac.level_at(time, wave[stale], read) < vdd - LEVEL:
            raise logic.MeasurementError(f"step {step}: {stale} was not held at its read edge")
        if dac.level_at(time, wave[fresh], falling(step)) < vdd - LEVEL:
            raise logic.MeasurementError(f"step {step}: the new decision ({fresh}) was not taken")
        rise = dac.crossings(time, wave[f"en{step}"], LEVEL, True, edge[0] - 0.2, falling(step))
        if not rise:
            raise logic.MeasurementError(f"step {step}: the enable never rose")
        case = f"{step}_{stale}_{fresh}"
        found[f"enable{case}_ps"] = (rise[0] - edge[0]) * 1e3

        # clear of the stale decision, from the read edge of its own step
        span = (read - 1.0, falling(step))
        found[f"margin{case}_ps"] = logic.enable_margin(
            time, wave[stale], wave[f"en{step}"], LEVEL, read, falling(step)) * 1e3
        read_clock = first(time, wave["clk_logic"], vdd / 2, False, span, "read clock")
        held = first(time, wave[f"{stale}_a"], vdd / 2, False, (read, span[1]), f"{stale}_a")
        cleared = first(time, wave[stale], vdd / 2, False, (read, span[1]), stale)
        released = first(time, wave[f"en{step - 1}"], vdd / 2, False, (read, span[1]), f"en{step - 1}")
        core_read = first(time, wave["clk_core"], vdd / 2, False, span, "clk_core")
        found[f"hold{case}_ps"] = (held - read_clock - FLOP_HOLD) * 1e3
        found[f"outlast{case}_ps"] = (cleared - released) * 1e3
        found[f"clear{case}_ps"] = (cleared - core_read) * 1e3
    return found


def first(time, wave, level, rising_edge, span, name):
    found = dac.crossings(time, wave, level, rising_edge, *span)
    if not found:
        raise logic.MeasurementError(f"{name} never {'rises' if rising_edge else 'falls'} "
                                     f"through {level:.3g} V")
    return found[0]


def worst(found, prefix):
    values = [value for name, value in found.items() if name.startswith(prefix)]
    if not values:
        raise logic.MeasurementError(f"no {prefix} figure")
    return min(values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--directory")
    args = parser.parse_args()

    setup = Setup.from_environment(args.corner, CELLS)
    directory = Path(args.directory) if args.directory else workdir()
    try:
        run(build_deck(setup), "enable_order", directory)
        time, wave = columns(directory / "enable_order.dat")
        found = margins(time, wave, setup.corner["vdd"])
    except (SimulationError, logic.MeasurementError, dac.MeasurementError) as error:
        print(f"enable order failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.1f}")
    try:
        summary = {"margin_ps": worst(found, "margin"), "read_hold_ps": worst(found, "hold"),
                   "outlast_ps": worst(found, "outlast"), "clear_ps": worst(found, "clear")}
    except logic.MeasurementError as error:
        print(f"enable order failed: {error}", file=sys.stderr)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
