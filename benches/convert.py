#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/convert.py   Whole-circuit DC conversions on transistors
# ---------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import cells, linearity, spice  # noqa: E402

ROOT = spice.ROOT
CELLS = ["boost_pump", "bootstrap_switch", "dac_driver", "level_detector"]
PERIOD = 1 / 120e6
FIRST_EDGE = 4e-9
FRAME_CYCLES = 12
FIRST_FRAME_EDGE = 6       # rising edge that starts cycle 0 of the first frame
STARTUP_FRAMES = 5         # frames whose code the logic does not strobe
INPUT_CM = 0.45
SOURCE_OHMS = 50
EDGE = 100e-12
OUTPUT_BITS = [f"code{i}" for i in range(9)] + ["valid"] + [f"steps{i}" for i in range(4)]


def read_inputs(path):
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            try:
                rows.append((row["name"], float(row["vin_v"])))
            except (KeyError, TypeError, ValueError) as exc:
                raise SystemExit(f"{path}: unreadable row {row}") from exc
    if not rows:
        raise SystemExit(f"{path}: no inputs")
    return rows


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def frame_edge(frame, cycle):
    return edge_time(FIRST_FRAME_EDGE + FRAME_CYCLES * frame + cycle)


def input_pwl(values, sign):
    """Input of each frame, changed at the start of the track phase before it."""
    points = [(0.0, INPUT_CM + sign * values[0] / 2)]
    for frame in range(1, len(values)):
        start = frame_edge(frame - 1, 9) + 0.5e-9
        points.append((start, INPUT_CM + sign * values[frame - 1] / 2))
        points.append((start + 1e-9, INPUT_CM + sign * values[frame] / 2))
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def deck(setup, delays, values, stop):
    vdd = setup.corner["vdd"]
    half = PERIOD / 2
    reset_release = edge_time(1) + half
    outputs = " ".join(OUTPUT_BITS)
    saves = " ".join(f"v({name})" for name in OUTPUT_BITS) + " v(xadc.trk_a)"
    return f"""* sicora dc conversions
{setup.header}
{setup.netlist}
.include {ROOT}/spice/cdac.spice
.include {ROOT}/spice/sar_control_cosim.spice
.include {ROOT}/spice/sicora.spice
.include {spice.STDCELL_SPICE}

* ------------------------------------------------------------ logic models
.model sar_logic  d_cosim simulation="{ROOT}/build/cosim/sar_control_cosim.so"
.model logic_in   adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model logic_out  dac_bridge(out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE})
.model clock_to_q d_buffer(rise_delay={delays['rise']:.4e} fall_delay={delays['fall']:.4e})

* ------------------------------------------------------------ supplies and sources
vdd     vdd     0 {{vdd}}
vrefsrc vref_s  0 {{vref}}
vcmsrc  vcm_s   0 {{vcm}}
rref    vref_s  vref 2
rcm     vcm_s   vcm  2
vclk    clk_s   0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE} {EDGE} {half - EDGE:.4e} {PERIOD:.6e})
rclk    clk_s   clk {SOURCE_OHMS}
vrst    rst_s   0 pwl(0 0 {reset_release:.4e} 0 {reset_release + EDGE:.4e} {{vdd}})
rrst    rst_s   rst_n {SOURCE_OHMS}
vinp    inp_s   0 pwl({input_pwl(values, +1)})
vinn    inn_s   0 pwl({input_pwl(values, -1)})
rinp    inp_s   vinp {SOURCE_OHMS}
rinn    inn_s   vinn {SOURCE_OHMS}

* ------------------------------------------------------------ converter
xadc    vinp vinn clk rst_n {outputs} vref vcm vdd 0 sicora
{chr(10).join(f"cload{name} {name} 0 5f" for name in OUTPUT_BITS)}

.options interp
.tran 0.25n {stop:.4e}
.control
set num_threads=1
save {saves}
run
wrdata outputs.txt {saves}
.endc
.end
"""


def read_waves(path):
    names = OUTPUT_BITS + ["trk"]
    rows = spice.read_wrdata(path)
    times = []
    waves = {name: [] for name in names}
    for row in rows:
        if len(row) != 2 * len(names):
            raise spice.SimulationError(f"{path}: row of {len(row)} fields, expected {2 * len(names)}")
        times.append(row[0])
        for name, level in zip(names, row[1::2]):
            waves[name].append(level)
    return times, waves


def frame_of(sampled_at):
    return round((sampled_at - frame_edge(0, 0) - PERIOD / 2) / (FRAME_CYCLES * PERIOD))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--inputs", default=str(ROOT / "tests/cases/convert_inputs.csv"))
    parser.add_argument("--fit", default=str(ROOT / "tests/cases/fit_groups.csv"))
    arguments = parser.parse_args()

    setup = spice.Setup.from_environment(arguments.corner, CELLS)
    vdd = setup.corner["vdd"]
    delays = cells.clock_to_q(setup)

    fit_rows = read_inputs(arguments.fit) if arguments.fit else []
    test_rows = read_inputs(arguments.inputs)
    rows = fit_rows + test_rows
    values = [rows[0][1]] * STARTUP_FRAMES + [vin for _, vin in rows]
    stop = frame_edge(len(values) - 1, 10)

    spice.run(deck(setup, delays, values, stop), "convert")
    times, waves = read_waves(spice.workdir() / "outputs.txt")
    by_frame = {frame_of(sampled_at): (code, steps)
                for sampled_at, code, steps in linearity.strobed_words(times, waves, vdd, PERIOD)}

    codes = []
    print(f"* {'input':<12} {'vin_v':>10} {'code':>5} {'steps':>5}")
    for index, (name, vin) in enumerate(rows):
        code, steps = by_frame.get(STARTUP_FRAMES + index, (None, None))
        codes.append(code)
        shown = "-" if code is None else f"{code:5d} {steps:5d}"
        print(f"* {name:<12} {vin:10.5f} {shown}")
    early = sorted(frame for frame in by_frame if frame < STARTUP_FRAMES)
    if early:
        print(f"* valid strobed in start-up frames {early}")

    test_inputs = [vin for _, vin in test_rows]
    test_codes = codes[len(fit_rows):]
    print(f"good_conversions = {linearity.good_conversions(test_inputs, test_codes)}")
    if fit_rows and None not in codes:
        half = len(fit_rows) // 2
        line = linearity.fit_line([v for _, v in fit_rows[:half]], codes[:half],
                                  [v for _, v in fit_rows[half:]], codes[half:len(fit_rows)])
        errors = linearity.errors_lsb(test_inputs, test_codes, line)
        print(f"* fit gain {line.gain * linearity.LSB_V:.4f} LSB per LSB, offset {line.offset - 256:.3f} LSB")
        print(f"max_error_lsb = {max(abs(e) for e in errors):.4f}")
        print(f"reach_v = {linearity.reach_v(line):.4f}")
    elif fit_rows:
        print("* no fit line: a fit conversion gave no code")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
