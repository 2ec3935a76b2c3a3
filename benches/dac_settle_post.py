#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/dac_settle_post.py   DAC settling, switch timing and power figures
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import dac  # noqa: E402
from sicora.spice import SimulationError, corner_levels, read_wrdata, run_folder  # noqa: E402

# ---------------------------------------------------------------- timing of benches/dac_settle.sp (ns)
T = 1000 / 120
LEAD = 300.0
FRAME = 12 * T
FRAMES = 2

# ---------------------------------------------------------------- limits and levels
LSB = 1.8 / 512
TOLERANCE = 0.1 * LSB
ON_LV = 0.25
ON_HV = 0.4
DEPARTURE = 0.01

SIDES = ("p", "n")
GROUPS = range(1, 8)

# columns of dac_settle.dat after the time, as the deck's wrdata line names them
SAVED = (["topp", "topn", "up", "dn", "vref", "vcm", "i(vdd)", "i(vref)", "i(vcm)", "vboost"]
         + [f"x1.bot{side}{k}" for side in SIDES for k in GROUPS]
         + [f"x1.xd{side}{k}.{gate}" for side in SIDES for k in GROUPS for gate in ("gp", "gn", "gm")])


def rising(frame, cycle):
    return LEAD + frame * FRAME + cycle * T


def falling(frame, cycle):
    return rising(frame, cycle) + T / 2


def columns(path, names=SAVED):
    rows = read_wrdata(path)
    if any(len(row) != len(names) + 1 for row in rows):
        raise SimulationError(f"{path}: expected {len(names) + 1} columns")
    time = [row[0] * 1e9 for row in rows]
    return time, {name: [row[i + 1] for row in rows] for i, name in enumerate(names)}


# ---------------------------------------------------------------- measurements
def measure(time, wave, levels):
    vdd = levels["vdd"]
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
        "power_vref_uw": (wave["i(vref)"], levels["vref"]),
        "power_vcm_uw": (wave["i(vcm)"], levels["vcm"]),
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
    try:
        levels = corner_levels()
        time, wave = columns(run_folder() / "dac_settle.dat")
        figures, worst_gap = measure(time, wave, levels)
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
