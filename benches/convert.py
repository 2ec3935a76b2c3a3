#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/convert.py   Whole-circuit DC conversions on transistors
# ---------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import cells, detector, frames, linearity, model, model_params, spice  # noqa: E402

ROOT = spice.ROOT
CELLS = ["boost_pump", "bootstrap_switch", "dac_driver", "level_detector"]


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


def deck(setup, delays, values, stop):
    saves = " ".join(f"v({name})" for name in frames.OUTPUT_BITS) + " v(xadc.trk_a)"
    return f"""* sicora dc conversions
{setup.header}
{frames.cosim_models(setup.corner["vdd"], delays)}
{frames.sources(values)}
{frames.converter(setup, "cosim")}
* KLU gave the same codes as the default solver, 15% faster (demo inputs, tt).
* The d_cosim logic drops trtol to 1 for the whole circuit. xtrtol=3 runs
* about a third faster with the same figures; 7 moved codes at fast (paired
* runs in the design notes, section 3).
.options interp klu
.tran 0.25n {stop:.4e}
.control
set num_threads=1
set xtrtol=3
save {saves}
run
wrdata outputs.txt {saves}
.endc
.end
"""


def read_waves(path):
    names = frames.OUTPUT_BITS + ["trk"]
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--inputs", default=str(ROOT / "tests/cases/convert_inputs.csv"))
    parser.add_argument("--fit", default=str(ROOT / "tests/cases/fit_groups.csv"))
    parser.add_argument("--no-model", action="store_true", help="skip the model's block runs and codes")
    arguments = parser.parse_args()

    setup = spice.Setup.from_environment(arguments.corner, CELLS)
    vdd = setup.corner["vdd"]
    delays = cells.clock_to_q(setup)

    fit_rows = read_inputs(arguments.fit) if arguments.fit else []
    test_rows = read_inputs(arguments.inputs)
    rows = fit_rows + test_rows
    values = [rows[0][1]] * frames.STARTUP_FRAMES + [vin for _, vin in rows]
    stop = frames.frame_edge(len(values) - 1, 10)

    spice.run(deck(setup, delays, values, stop), "convert")
    times, waves = read_waves(spice.workdir() / "outputs.txt")
    by_frame = {frames.frame_of(sampled_at): (code, steps)
                for sampled_at, code, steps in linearity.strobed_words(times, waves, vdd, frames.PERIOD)}

    codes = []
    print(f"* {'input':<12} {'vin_v':>10} {'code':>5} {'steps':>5}")
    for index, (name, vin) in enumerate(rows):
        code, steps = by_frame.get(frames.STARTUP_FRAMES + index, (None, None))
        codes.append(code)
        shown = "-" if code is None else f"{code:5d} {steps:5d}"
        print(f"* {name:<12} {vin:10.5f} {shown}")
    early = sorted(frame for frame in by_frame if 0 <= frame < frames.STARTUP_FRAMES)
    if early:
        print(f"* valid strobed in start-up frames {early}")
    print(f"startup_strobes = {len(early)}")

    test_inputs = [vin for _, vin in test_rows]
    test_codes = codes[len(fit_rows):]
    print(f"good_conversions = {linearity.good_conversions(test_inputs, test_codes)}")
    if fit_rows and None not in codes:
        half = len(fit_rows) // 2
        line = linearity.fit_line([v for _, v in fit_rows[:half]], codes[:half],
                                  [v for _, v in fit_rows[half:]], codes[half:len(fit_rows)])
        errors = linearity.errors_lsb(test_inputs, test_codes, line)
        for (name, vin), error in zip(test_rows, errors):
            print(f"* error {name:<12} {vin:10.5f} {error:+.4f} LSB")
        print(f"* fit gain {line.gain * linearity.LSB_V:.4f} LSB per LSB, offset {line.offset - 256:.3f} LSB")
        print(f"max_error_lsb = {max(abs(e) for e in errors):.4f}")
        print(f"reach_v = {linearity.reach_v(line):.4f}")
    elif fit_rows:
        print("* no fit line: a fit conversion gave no code")
        return 1

    if not arguments.no_model:
        _, words = model.run_at_corner(setup, [vin for _, vin in rows], "convert_model")
        predicted = [code for code, _ in words[len(fit_rows):]]
        print(f"* {'input':<12} {'circuit':>7} {'model':>5}")
        for (name, _), circuit, code in zip(test_rows, test_codes, predicted):
            print(f"* {name:<12} {'-' if circuit is None else circuit:>7} {code:>5}")
        if None in test_codes:
            print("* no model gap: a test conversion gave no code")
            return 1
        print(f"model_gap_lsb = {model.code_gap(predicted, test_codes)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, detector.MeasurementError, model.MeasurementError,
            model_params.MeasurementError) as error:
        print(f"convert failed: {error}", file=sys.stderr)
        sys.exit(1)
