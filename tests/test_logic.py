# ---------------------------------------------------------------------------
# tests/test_logic.py   tests of the decode and the logic measurements
# ---------------------------------------------------------------------------
import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sicora import logic
from sicora.spice import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def grid(stop, step=0.001):
    return [i * step for i in range(int(round(stop / step)) + 1)]


def ramp(time, start, stop, low, high):
    """Straight edge from low at start to high at stop."""
    values = []
    for t in time:
        share = min(max((t - start) / (stop - start), 0.0), 1.0)
        values.append(low + share * (high - low))
    return values


# ---------------------------------------------------------------- decode
@pytest.mark.parametrize("value, code, used", [(100, 356, 7), (101, 357, 8), (0, 256, 1),
                                                (-32, 224, 4), (-247, 9, 8), (247, 503, 8)])
def test_decode_of_known_inputs(value, code, used):
    taken, comparisons = logic.decisions(value)
    assert (logic.code_of(taken), comparisons) == (code, used)


def test_code_extremes():
    assert logic.code_of([1] * 8) == 511
    assert logic.code_of([-1] * 8) == 1


def test_garbled_decision_fails():
    with pytest.raises(logic.MeasurementError):
        logic.code_of([1, 0, -1])
    with pytest.raises(logic.MeasurementError):
        logic.code_of([1] * 9)


# ---------------------------------------------------------------- power
def test_power_of_a_known_current():
    time = grid(100e-9, 1e-10)
    current = [-50e-6 if (i // 10) % 2 else -150e-6 for i in range(len(time))]
    assert logic.supply_power_uw(time, current, 1.2, 10e-9, 90e-9) == pytest.approx(120.0, rel=0.02)


def test_power_with_wrong_sign_fails():
    time = grid(10e-9, 1e-10)
    with pytest.raises(logic.MeasurementError):
        logic.supply_power_uw(time, [80e-6] * len(time), 1.2, 1e-9, 9e-9)


def test_power_window_outside_fails():
    time = grid(10e-9, 1e-10)
    with pytest.raises(logic.MeasurementError):
        logic.supply_power_uw(time, [-80e-6] * len(time), 1.2, 1e-9, 20e-9)


def test_bus_value_least_significant_first():
    assert logic.bus_value([1.2, 0.0, 0.0, 1.2], 0.6) == 9
    assert logic.bus_value([0.0, 0.0, 0.0, 1.2, 1.2], 0.6) == 24


def test_bus_value_of_a_middle_level_fails():
    with pytest.raises(logic.MeasurementError):
        logic.bus_value([1.2, 0.62], 0.6)


def test_garbled_waveform_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "logic_garbled.dat")


# ---------------------------------------------------------------- enable order
def test_margin_of_known_edges():
    time = grid(3.0)
    stale = ramp(time, 0.8, 1.2, 1.0, 0.0)      # through 0.3 V at 1.08 ns
    enable = ramp(time, 1.25, 1.45, 0.0, 1.0)   # through 0.3 V at 1.31 ns
    assert logic.enable_margin(time, stale, enable, 0.3, 0.0, 3.0) == pytest.approx(0.23, abs=2e-3)


def test_swapped_order_is_negative():
    time = grid(3.0)
    stale = ramp(time, 1.25, 1.45, 1.0, 0.0)
    enable = ramp(time, 0.8, 1.2, 0.0, 1.0)
    assert logic.enable_margin(time, stale, enable, 0.3, 0.0, 3.0) == pytest.approx(-0.47, abs=2e-3)


def test_enable_that_never_rises_fails():
    time = grid(3.0)
    with pytest.raises(logic.MeasurementError, match="enable"):
        logic.enable_margin(time, ramp(time, 0.8, 1.2, 1.0, 0.0), [0.0] * len(time), 0.3, 0.0, 3.0)


def test_decision_that_never_clears_fails():
    time = grid(3.0)
    with pytest.raises(logic.MeasurementError, match="stale"):
        logic.enable_margin(time, [1.0] * len(time), ramp(time, 1.2, 1.4, 0.0, 1.0), 0.3, 0.0, 3.0)


def test_missing_waveform_fails():
    with pytest.raises(logic.MeasurementError):
        logic.enable_margin([], [], [], 0.3, 0.0, 3.0)


def synthetic_steps(enable_order, vdd):
    """Decisions, enables and clocks of steps 1 to 6, with known edges (ns)."""
    time = grid(70.0, 0.002)
    r = {k: enable_order.rising(k) for k in range(1, 8)}
    f = {k: enable_order.falling(k) for k in range(1, 8)}

    def clock(shift):
        return [vdd if (t - enable_order.LEAD - shift) % enable_order.T < enable_order.T / 2
                and t >= enable_order.LEAD + shift else 0.0 for t in time]

    def pulses(spans):
        return [vdd if any(start < t < stop for start, stop in spans) else 0.0 for t in time]

    wave = {"clk_core": clock(0.0), "clk_logic": clock(0.1)}
    # dn from step 1 cleared 1.0 ns after its read, up from step 2 after 0.6 ns,
    # dn from steps 3, 4 and 5 after 0.8, 0.9 and 0.7 ns, up decided in step 6
    wave["dn"] = pulses([(r[1] + 1.5, f[1] + 1.0), (r[3] + 1.5, f[3] + 0.8),
                         (r[4] + 1.2, f[4] + 0.9), (r[5] + 1.3, f[5] + 0.7)])
    wave["up"] = pulses([(r[2] + 1.5, f[2] + 0.6), (r[6] + 1.2, f[6] + 1.0)])
    for name in ("up", "dn"):
        wave[f"{name}_a"] = [wave[name][max(0, index - 25)] for index in range(len(time))]
    delays = {1: 1.0, 2: 1.2, 3: 0.6, 4: 0.95, 5: 1.6, 6: 1.0}
    for k, delay in delays.items():
        wave[f"en{k}"] = pulses([(r[k] + delay, f[k] + (0.7 if k == 1 else 0.5))])
    return time, wave


def test_bench_reports_each_case():
    enable_order = bench("enable_order")
    time, wave = synthetic_steps(enable_order, 1.0)
    found = enable_order.margins(time, wave, 1.0)
    half = enable_order.T / 2 * 1e3
    assert found["margin2_dn_up_ps"] == pytest.approx(half + 200, abs=5)
    assert found["margin3_up_dn_ps"] == pytest.approx(half, abs=5)
    assert found["margin5_dn_dn_ps"] == pytest.approx(half + 700, abs=5)
    assert found["enable2_dn_up_ps"] == pytest.approx(1200, abs=5)
    assert found["enable5_dn_dn_ps"] == pytest.approx(1600, abs=5)
    assert found["hold2_dn_up_ps"] == pytest.approx(950 - 90, abs=5)
    assert found["hold3_up_dn_ps"] == pytest.approx(550 - 90, abs=5)
    assert found["outlast2_dn_up_ps"] == pytest.approx(300, abs=5)
    assert found["outlast3_up_dn_ps"] == pytest.approx(100, abs=5)
    assert found["clear6_dn_up_ps"] == pytest.approx(700, abs=5)


def test_worst_case_is_the_smallest_in_either_order():
    enable_order = bench("enable_order")
    assert enable_order.worst({"hold2": 300.0, "hold3": -20.0, "outlast2": -500.0}, "hold") == -20.0
    assert enable_order.worst({"hold3": -20.0, "hold2": 300.0}, "hold") == -20.0
    with pytest.raises(logic.MeasurementError):
        enable_order.worst({"margin2": 10.0}, "hold")


def test_bench_with_an_enable_that_never_rises_fails():
    enable_order = bench("enable_order")
    time, wave = synthetic_steps(enable_order, 1.0)
    wave["en5"] = [0.0] * len(time)
    with pytest.raises(logic.MeasurementError, match="never rose"):
        enable_order.margins(time, wave, 1.0)


def test_bench_with_an_enable_past_the_clear_goes_negative():
    enable_order = bench("enable_order")
    time, wave = synthetic_steps(enable_order, 1.0)
    f2 = enable_order.falling(2)
    wave["en2"] = [1.0 if level or f2 < t < f2 + 0.9 else 0.0 for t, level in zip(time, wave["en2"])]
    found = enable_order.margins(time, wave, 1.0)
    assert found["outlast3_up_dn_ps"] == pytest.approx(-300, abs=5)


def up_held_into_step_3(enable_order, after_edge):
    """Steps whose up from step 2 stays high until after_edge ns past edge 3."""
    time, wave = synthetic_steps(enable_order, 1.0)
    r2, r3 = enable_order.rising(2), enable_order.rising(3)
    wave["up"] = [1.0 if r2 + 1.5 < t < r3 + after_edge else level for t, level in zip(time, wave["up"])]
    return time, wave


def test_bench_with_a_late_clear_goes_negative():
    enable_order = bench("enable_order")
    found = enable_order.margins(*up_held_into_step_3(enable_order, 4.0), 1.0)
    assert found["margin3_up_dn_ps"] == pytest.approx(-3400, abs=5)


def test_bench_with_a_decision_that_never_clears_fails():
    enable_order = bench("enable_order")
    with pytest.raises(logic.MeasurementError, match="never falls"):
        enable_order.margins(*up_held_into_step_3(enable_order, 5.0), 1.0)


def test_bench_without_the_stale_decision_fails():
    enable_order = bench("enable_order")
    time = grid(50.0, 0.002)
    wave = {name: [0.0] * len(time) for name in enable_order.SAVED}
    wave["clk_core"] = [1.0 if (t - enable_order.LEAD) % enable_order.T < enable_order.T / 2
                        and t >= enable_order.LEAD else 0.0 for t in time]
    with pytest.raises(logic.MeasurementError, match="not held"):
        enable_order.margins(time, wave, 1.0)


# ---------------------------------------------------------------- logic against the decode
def icarus(sources, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = Path(folder) / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    if "failures" not in figures:
        pytest.fail(f"no result from the check:\n{result.stdout}")
    return int(figures["failures"]), result.stdout


CHECK = ROOT / "tests" / "logic" / "sar_control_check.sv"
RTL = [ROOT / "rtl" / "sar_control.sv", ROOT / "rtl" / "clock_gates.sv"]


def test_rtl_follows_the_decode(tmp_path):
    failures, text = icarus([CHECK, *RTL], tmp_path)
    assert failures == 0, text


def test_check_catches_swapped_decisions(tmp_path):
    swapped = tmp_path / "sar_control.sv"
    source = RTL[0].read_text()
    assert "above_bit <= running & up & ~dn;" in source
    swapped.write_text(source.replace("above_bit <= running & up & ~dn;", "above_bit <= running & dn & ~up;")
                       .replace("below_bit <= running & dn & ~up;", "below_bit <= running & up & ~dn;"))
    failures, _ = icarus([CHECK, swapped, RTL[1]], tmp_path)
    assert failures > 0


def test_synthesized_netlist_follows_the_decode(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("Yosys is not installed")
    script = (ROOT / "scripts" / "synth.ys").read_text().replace("build/synth/sar_control.v",
                                                                   str(tmp_path / "sar_control.v"))
    (tmp_path / "synth.ys").write_text(script)
    subprocess.run(["yosys", "-q", str(tmp_path / "synth.ys")], cwd=ROOT, check=True, capture_output=True,
                   env=dict(os.environ, TMPDIR="/tmp"))
    failures, text = icarus([CHECK, tmp_path / "sar_control.v", KIT_VERILOG / "sg13g2_stdcell.v",
                             KIT_VERILOG / "sg13g2_udp.v"], tmp_path)
    assert failures == 0, text


# ---------------------------------------------------------------- logic power post-processing
def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def power_waves(power, code_of_frame, vdd=1.2):
    from sicora import frames
    stop = frames.frame_edge(len(power.INPUTS) - 1, 10)
    time = grid(stop, 0.5e-9)
    wave = {"i(vlogic)": [-50e-6] * len(time), "i(venables)": [-5e-6] * len(time), "clk": [0.0] * len(time)}
    loads = [frames.frame_edge(frame, 9) + 0.3e-9 for frame in range(len(power.INPUTS))]
    words, used, strobe = [], [], []
    for t in time:
        frame = max([index for index, instant in enumerate(loads) if instant <= t], default=None)
        code, steps = code_of_frame(frame) if frame is not None else (256, 0)
        words.append(code)
        used.append(steps)
        strobe.append(frame is not None and frame >= frames.STARTUP_FRAMES and t < loads[frame] + frames.PERIOD)
    for bit in range(9):
        wave[f"code{bit}"] = [vdd * ((word >> bit) & 1) for word in words]
    for bit in range(4):
        wave[f"steps{bit}"] = [vdd * ((steps >> bit) & 1) for steps in used]
    wave["valid"] = [vdd * flag for flag in strobe]
    return time, wave


def test_logic_power_results_of_known_waves():
    power = script("logic_power")

    def right(frame):
        taken, used = logic.decisions(power.INPUTS[frame])
        return logic.code_of(taken), used

    time, wave = power_waves(power, right)
    found = power.results(time, wave, 1.2)
    assert found["logic_uw"] == pytest.approx(60.0, rel=1e-3)
    assert found["enables_uw"] == pytest.approx(6.0, rel=1e-3)
    assert (found["code_misses"], found["strobes"]) == (0, 1)


def test_logic_power_results_count_a_wrong_code():
    power = script("logic_power")

    def off_by_one(frame):
        taken, used = logic.decisions(power.INPUTS[frame])
        return logic.code_of(taken) + (frame == 2), used

    time, wave = power_waves(power, off_by_one)
    assert power.results(time, wave, 1.2)["code_misses"] == 1
