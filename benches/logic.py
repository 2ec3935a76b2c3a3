#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/logic.py   Logic bench and reset test of sar_control in Icarus
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"

MODEL = ROOT / "model" / "sicora_model.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET = ROOT / "benches" / "logic_reset.sv"
RTL = [ROOT / "rtl" / "sar_control.sv", ROOT / "rtl" / "clock_gates.sv"]
NETLIST = ROOT / "build" / "synth" / "sar_control.v"
NETLIST_INPUTS = RTL + [ROOT / "scripts" / "synth.ys"]
CELLS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
CONTROLS = ["rtl", "netlist"]

# ---------------------------------------------------------------- runs
RANDOM_FRAMES = 400
MODEL_SEED    = 3
INPUT_SEED    = 11
NOISE_V       = 0.4e-3

# Nominal model parameters. The logic bench has no corner, and the directed
# cases need a noiseless detector so that each input ends where its decode says.
PARAMETERS = {
    "temp_c":              27,
    "vref_v":              0.9,
    "array_ff":            2560,
    **{f"cap{k}_ff": 20 * 2 ** (7 - k) for k in range(1, 8)},
    "attenuation":         0.98,
    "sample_gain":         1,
    "sample_offset_v":     0,
    "sample_cubic_per_v2": 0,
    "thr_a_v":             1.75e-3,
    "thr_b_v":             -1.75e-3,
    "noise_a_v":           0,
    "noise_b_v":           0,
}

FIGURE = re.compile(r"^(\w+) = (.*)$")
COUNT = re.compile(r"^\d+$")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- parameters
def parameter_text(noise_v):
    values = dict(PARAMETERS, noise_a_v=noise_v, noise_b_v=noise_v)
    return "".join(f"{name} {value:.9g}\n" for name, value in values.items())


# ---------------------------------------------------------------- sources
def netlist_sources():
    """Synthesised netlist with the kit's cell models, built first if missing or stale."""
    stale = not NETLIST.exists() or any(NETLIST.stat().st_mtime < path.stat().st_mtime for path in NETLIST_INPUTS)
    if stale:
        done = subprocess.run(["make", "--no-print-directory", "synth"], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0 or not NETLIST.exists():
            raise BenchError(f"make synth failed: {(done.stdout + done.stderr).strip()[-600:]}")
    missing = [str(path) for path in CELLS if not path.exists()]
    if missing:
        raise BenchError(f"kit cell models missing: {', '.join(missing)}")
    return [NETLIST, *CELLS]


def control_sources(control):
    if control == "rtl":
        return list(RTL)
    if control == "netlist":
        return netlist_sources()
    raise BenchError(f"unknown control {control}")


# ---------------------------------------------------------------- Icarus
def compile_bench(sources, top, binary):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not found")
    binary = Path(binary)
    binary.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    binary.with_suffix(".compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.exists():
        errors = [line for line in done.stderr.splitlines() if "sorry:" not in line]
        raise BenchError(f"iverilog failed for {top}: {' | '.join(errors)[-600:]}")
    return binary


def simulate(binary, arguments, log):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0 or "FATAL" in text:
        raise BenchError(f"{Path(log).name}: run failed: {text.strip()[-600:]}")
    return done.stdout


# ---------------------------------------------------------------- output
def read_figures(text, names):
    """Each named count, printed exactly once as 'name = N'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not COUNT.match(value.strip()):
            raise BenchError(f"unreadable {name}: '{value}'")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


def marked_lines(text, mark):
    return [line.strip() for line in text.splitlines() if line.startswith(mark)]


def bench_result(text):
    """Cases and failing cases of one bench run, with the failing cases' lines."""
    found = read_figures(text, ["cases", "failures"])
    lines = marked_lines(text, "FAIL ")
    if len(lines) != found["failures"]:
        raise BenchError(f"{len(lines)} failing cases printed for failures = {found['failures']}")
    if found["cases"] == 0:
        raise BenchError("no cases checked")
    return found["cases"], found["failures"], lines


def reset_result(text):
    """Output bits unknown after reset, with their lines."""
    found = read_figures(text, ["reset_unknowns"])
    lines = marked_lines(text, "UNKNOWN ")
    if len(lines) != found["reset_unknowns"]:
        raise BenchError(f"{len(lines)} unknown bits printed for reset_unknowns = {found['reset_unknowns']}")
    return found["reset_unknowns"], lines


# ---------------------------------------------------------------- one control
def run_control(control, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = control_sources(control)
    bench = compile_bench([MODEL, BENCH, *sources], "logic_bench", folder / f"bench_{control}.vvp")
    reset = compile_bench([MODEL, RESET, *sources], "logic_reset", folder / f"reset_{control}.vvp")

    quiet = folder / "parameters_quiet.txt"
    noisy = folder / "parameters_noisy.txt"
    quiet.write_text(parameter_text(0.0))
    noisy.write_text(parameter_text(NOISE_V))

    common = [f"+control={control}", f"+seed={MODEL_SEED}"]
    directed = simulate(bench, [f"+params={quiet}", *common, "+set=directed"], folder / f"directed_{control}.log")
    drawn = simulate(bench, [f"+params={noisy}", *common, "+set=random", f"+frames={RANDOM_FRAMES}",
                             f"+input_seed={INPUT_SEED}"], folder / f"random_{control}.log")
    after_reset = simulate(reset, [f"+params={quiet}", *common], folder / f"reset_{control}.log")

    cases, failures, lines = 0, 0, []
    for text in (directed, drawn):
        run_cases, run_failures, run_lines = bench_result(text)
        cases += run_cases
        failures += run_failures
        lines += run_lines
    unknowns, unknown_lines = reset_result(after_reset)
    return {"cases": cases, "failures": failures, "reset_unknowns": unknowns, "lines": lines + unknown_lines}


def totals(results):
    """Figures of the whole bench from each control's counts."""
    if set(results) != set(CONTROLS):
        raise BenchError(f"results for {sorted(results)}, {CONTROLS} expected")
    figures = {"failures": sum(result["failures"] for result in results.values())}
    for control in CONTROLS:
        figures[f"failures_{control}"] = results[control]["failures"]
    figures["cases"] = sum(result["cases"] for result in results.values())
    figures["reset_unknowns"] = sum(result["reset_unknowns"] for result in results.values())
    for control in CONTROLS:
        figures[f"reset_unknowns_{control}"] = results[control]["reset_unknowns"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--directory")
    args = parser.parse_args()

    if args.directory:
        folder = Path(args.directory)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic"

    results = {}
    try:
        for control in CONTROLS:
            results[control] = run_control(control, folder)
        figures = totals(results)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for control in CONTROLS:
        for line in results[control]["lines"]:
            print(line)
    for control in CONTROLS:
        result = results[control]
        print(f"* {control}: {result['cases']} cases, {result['failures']} failing, "
              f"{result['reset_unknowns']} output bits unknown after reset")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
