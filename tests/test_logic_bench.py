# ---------------------------------------------------------------------------
# tests/test_logic_bench.py   output reading of the logic bench
# ---------------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULT = ROOT / "tests" / "faults" / "eighth_comparison_skipped.patch"


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench_command", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load_bench()


def text(name):
    return (CASES / name).read_text()


def needs_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


# ---------------------------------------------------------------- bench output
def test_clean_run_counts():
    assert logic.bench_result(text("logic_bench_clean.txt")) == (61, 0, [])


def test_failing_cases_are_counted_with_their_lines():
    cases, failures, lines = logic.bench_result(text("logic_bench_failing.txt"))
    assert (cases, failures) == (61, 2)
    assert lines[1].startswith("FAIL rtl case 15 (code 1)")


def test_missing_failure_count_fails():
    output = text("logic_bench_clean.txt").replace("failures = 0\n", "")
    with pytest.raises(logic.BenchError, match="failures"):
        logic.bench_result(output)


def test_missing_case_count_fails():
    output = text("logic_bench_clean.txt").replace("cases = 61\n", "")
    with pytest.raises(logic.BenchError, match="cases"):
        logic.bench_result(output)


@pytest.mark.parametrize("garbled", ["failures = two", "failures = -1", "failures = 1.5", "failures = "])
def test_garbled_count_fails(garbled):
    output = text("logic_bench_clean.txt").replace("failures = 0", garbled)
    with pytest.raises(logic.BenchError):
        logic.bench_result(output)


def test_count_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.bench_result(text("logic_bench_clean.txt") + "failures = 0\n")


def test_count_that_disagrees_with_the_failing_lines_fails():
    output = text("logic_bench_failing.txt").replace("failures = 2", "failures = 1")
    with pytest.raises(logic.BenchError, match="failing cases printed"):
        logic.bench_result(output)


def test_run_without_cases_fails():
    output = text("logic_bench_clean.txt").replace("cases = 61", "cases = 0")
    with pytest.raises(logic.BenchError, match="no cases"):
        logic.bench_result(output)


# ---------------------------------------------------------------- reset output
def test_reset_unknowns_are_counted():
    count, lines = logic.reset_result(text("logic_reset_unknown.txt"))
    assert count == 3
    assert lines[2] == "UNKNOWN rtl valid at 27.55 ns"


def test_reset_count_that_disagrees_with_its_lines_fails():
    output = text("logic_reset_unknown.txt").replace("reset_unknowns = 3", "reset_unknowns = 0")
    with pytest.raises(logic.BenchError):
        logic.reset_result(output)


def test_missing_reset_count_fails():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.reset_result(text("logic_bench_clean.txt"))


# ---------------------------------------------------------------- totals
def result(failures, unknowns):
    return {"cases": 10, "failures": failures, "reset_unknowns": unknowns, "lines": []}


def test_totals_add_both_controls_in_either_order():
    one = logic.totals({"rtl": result(3, 0), "netlist": result(0, 2)})
    other = logic.totals({"netlist": result(3, 0), "rtl": result(0, 2)})
    assert (one["failures"], one["failures_rtl"], one["failures_netlist"]) == (3, 3, 0)
    assert (other["failures"], other["failures_rtl"], other["failures_netlist"]) == (3, 0, 3)
    assert (one["reset_unknowns"], one["cases"]) == (2, 20)


def test_totals_without_the_netlist_fail():
    with pytest.raises(logic.BenchError):
        logic.totals({"rtl": result(0, 0)})


def test_failed_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    def broken(control, folder):
        raise logic.BenchError("iverilog failed")

    monkeypatch.setattr(logic, "run_control", broken)
    monkeypatch.setattr("sys.argv", ["logic.py", "--directory", str(tmp_path)])
    assert logic.main() == 1
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.MULTILINE)


# ---------------------------------------------------------------- parameters
def test_parameters_are_the_names_the_model_reads():
    source = (ROOT / "model" / "sicora_model.sv").read_text()
    names = set(re.findall(r'^\s*"(\w+)":', source, re.MULTILINE))
    assert len(names) == 18
    assert set(logic.PARAMETERS) == names
    lines = logic.parameter_text(0.4e-3).splitlines()
    assert "noise_a_v 0.0004" in lines and "cap3_ff 320" in lines


# ---------------------------------------------------------------- Icarus
def test_failed_compile_fails(tmp_path):
    needs_icarus()
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.compile_bench([CASES / "logic_broken.sv"], "logic_broken", tmp_path / "broken.vvp")


def test_failed_run_fails(tmp_path):
    needs_icarus()
    binary = logic.compile_bench([logic.MODEL, logic.BENCH, *logic.RTL], "logic_bench", tmp_path / "bench.vvp")
    with pytest.raises(logic.BenchError, match="run failed"):
        logic.simulate(binary, ["+control=rtl"], tmp_path / "run.log")


def test_rtl_passes_and_the_planted_fault_is_caught(tmp_path, monkeypatch):
    needs_icarus()
    clean = logic.run_control("rtl", tmp_path / "clean")
    assert (clean["failures"], clean["reset_unknowns"]) == (0, 0)
    assert clean["cases"] > logic.RANDOM_FRAMES

    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    monkeypatch.setattr(logic, "RTL", [copy / "rtl" / "sar_control.sv", copy / "rtl" / "clock_gates.sv"])
    faulty = logic.run_control("rtl", tmp_path / "fault")
    assert faulty["failures"] > 0
    assert any("cmp_en 0 in cycle 8" in line for line in faulty["lines"])
