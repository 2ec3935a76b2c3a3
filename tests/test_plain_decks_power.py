# ---------------------------------------------------------------------------
# tests/test_plain_decks_power.py   Post scripts of the power and dac_settle decks
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sicora import supplies

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
CORNER = {"SIGNOFF_VDD": "1.0", "SIGNOFF_VREF": "0.9", "SIGNOFF_VCM": "0.45"}


def bench(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def post(name, folder, corner=CORNER):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(corner, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    printed = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return result.returncode, printed, result.stderr


# ---------------------------------------------------------------- power
power = bench("power_post")
SPAN = 300e-9

# uW of each block, adding up to the supply's 300 uW
BLOCKS = {"clock_buffers": 12.0, "pump": 90.0, "switches": 18.0, "dac": 60.0,
          "detector": 45.0, "interface": 15.0, "logic": 51.0, "enables": 9.0}


def power_file(folder, supply_uw=300.0, vref_uw=27.0, vcm_uw=-4.5, clock_uw=6.0, vdd=1.0, skip=()):
    charges = {
        "q_vdd": -supply_uw * 1e-6 * SPAN / vdd,
        "q_vrefsrc": -vref_uw * 1e-6 * SPAN / 0.9,
        "q_vcmsrc": -vcm_uw * 1e-6 * SPAN / 0.45,
        "e_vclk": -clock_uw * 1e-6 * SPAN,
    }
    charges.update({f"q_{group}": uw * 1e-6 * SPAN / vdd for group, uw in BLOCKS.items()})
    lines = [f"{name} = {value:.10e}" for name, value in charges.items() if name not in skip]
    (folder / "power.txt").write_text("\n".join(lines) + "\n")


def test_power_window_is_frames_one_to_three():
    start, stop = power.window()
    assert (start, stop) == pytest.approx((154e-9, 454e-9), abs=1e-12)
    assert stop - start == pytest.approx(SPAN, rel=1e-9)


def test_power_of_known_charges(tmp_path):
    power_file(tmp_path)
    code, printed, _ = post("power_post", tmp_path)
    assert code == 0
    assert list(printed) == ["total_uw", "supply_uw", "vref_uw", "vcm_uw", "clock_uw"] + \
        [f"{group}_uw" for group in BLOCKS]
    assert printed["supply_uw"] == pytest.approx(300.0, abs=0.01)
    assert printed["vref_uw"] == pytest.approx(27.0, abs=0.01)
    assert printed["vcm_uw"] == pytest.approx(-4.5, abs=0.01)
    assert printed["clock_uw"] == pytest.approx(6.0, abs=0.01)
    assert printed["total_uw"] == pytest.approx(328.5, abs=0.01)
    for group, uw in BLOCKS.items():
        assert printed[f"{group}_uw"] == pytest.approx(uw, abs=0.01)


def test_power_scales_with_the_corner_supply(tmp_path):
    power_file(tmp_path, vdd=1.2)
    code, printed, _ = post("power_post", tmp_path, dict(CORNER, SIGNOFF_VDD="1.2"))
    assert code == 0
    assert printed["supply_uw"] == pytest.approx(300.0, abs=0.01)
    assert printed["pump_uw"] == pytest.approx(90.0, abs=0.01)


def test_power_with_the_supply_sign_swapped_fails(tmp_path):
    power_file(tmp_path, supply_uw=-300.0)
    code, printed, error = post("power_post", tmp_path)
    assert code != 0 and not printed
    assert "not positive" in error


def test_power_whose_blocks_miss_the_supply_fails(tmp_path):
    power_file(tmp_path, supply_uw=600.0)
    code, printed, error = post("power_post", tmp_path)
    assert code != 0 and not printed
    assert "add up" in error


def test_power_with_a_sense_source_missing_fails(tmp_path):
    power_file(tmp_path, skip=("q_logic",))
    code, _, error = post("power_post", tmp_path)
    assert code != 0 and "q_logic" in error


def test_power_without_its_file_fails(tmp_path):
    code, printed, error = post("power_post", tmp_path)
    assert code != 0 and not printed
    assert "power.txt" in error


def test_power_of_an_empty_file_fails(tmp_path):
    (tmp_path / "power.txt").write_text("")
    code, printed, _ = post("power_post", tmp_path)
    assert code != 0 and not printed


def test_power_of_a_garbled_file_fails(tmp_path):
    (tmp_path / "power.txt").write_text((CASES / "power_garbled.txt").read_text())
    code, printed, error = post("power_post", tmp_path)
    assert code != 0 and not printed
    assert "unparsed" in error


def test_power_without_a_corner_level_fails(tmp_path):
    power_file(tmp_path)
    code, printed, _ = post("power_post", tmp_path, {"SIGNOFF_VDD": "1.0", "SIGNOFF_VCM": "0.45"})
    assert code != 0 and not printed


def test_power_deck_matches_its_post_script():
    deck = (BENCHES / "power.sp").read_text()
    start, stop = power.window()
    windows = re.findall(r"^meas tran (\w+)\s+integ .* from=(\S+) to=(\S+)", deck, re.MULTILINE)
    assert sorted(name for name, _, _ in windows) == sorted(
        [source for source, _, _ in power.SOURCES] + [f"q_{group}" for group in power.GROUPS])
    for _, low, high in windows:
        assert (float(low), float(high)) == pytest.approx((start, stop), abs=1e-12)
    printed = " ".join(re.findall(r"^print (.*?) >>? power\.txt", deck, re.MULTILINE)).split()
    assert sorted(printed) == sorted(name for name, _, _ in windows)


def test_split_top_is_up_to_date_with_its_groups():
    split = (ROOT / "spice" / "sicora_split.spice").read_text()
    text, groups = supplies.split((ROOT / "spice" / "sicora.spice").read_text())
    assert text in split
    assert groups == power.GROUPS


# ---------------------------------------------------------------- dac_settle
settle = bench("dac_settle_post")
STEP = 0.05
CM_TAU, DIFF_TAU, DIFF_TAIL = 0.2, 0.3, 0.2e-3
MSB_EDGE = 312.30
MOVE_EDGE = 419.20


def ramp(t, start, stop, low, high):
    if t <= start:
        return low
    if t >= stop:
        return high
    return low + (high - low) * (t - start) / (stop - start)


def settle_waves():
    """Waves of the deck's columns with known settling, hand-over, move and power."""
    time = [index * STEP for index in range(int(round(501 / STEP)) + 1)]
    shift = settle.falling(0, 0)
    wave = {name: [] for name in settle.SAVED}
    for t in time:
        common = 0.45 if t <= shift else 0.46 - 0.01 * math.exp(-(t - shift) / CM_TAU)
        diff = 0.0
        if t > MSB_EDGE:
            diff = -0.45 + 0.45 * math.exp(-(t - MSB_EDGE) / DIFF_TAU)
            if t < settle.rising(0, 2) + 1:
                diff += DIFF_TAIL
        inside = settle.rising(1, 0) <= t <= settle.rising(2, 0)
        values = {
            "topp": common + diff / 2, "topn": common - diff / 2,
            "up": ramp(t, MSB_EDGE - 0.05, MSB_EDGE + 0.05, 0.0, 1.0) - ramp(t, 330, 330.1, 0.0, 1.0)
            + ramp(t, MOVE_EDGE - 0.05, MOVE_EDGE + 0.05, 0.0, 1.0) - ramp(t, 425, 425.1, 0.0, 1.0),
            "dn": 0.0, "vref": 0.9, "vcm": 0.45, "vboost": 1.9,
            "i(vdd)": -100e-6 if inside else -300e-6,
            "i(vref)": -20e-6 if inside else 50e-6,
            "i(vcm)": 10e-6 if inside else -40e-6,
        }
        for side in settle.SIDES:
            for k in settle.GROUPS:
                values[f"x1.bot{side}{k}"] = 0.45
                values[f"x1.xd{side}{k}.gp"] = 1.0
                values[f"x1.xd{side}{k}.gn"] = 0.0
                values[f"x1.xd{side}{k}.gm"] = 1.5
        # group 2 follows the up decision of frame 1, p falling and n rising
        values["x1.botp2"] = ramp(t, 419.40, 419.90, 0.45, 0.0)
        values["x1.botn2"] = ramp(t, 419.50, 420.00, 0.45, 0.9)
        # p3 hands from vcm to ground, n5 from vcm to vref, later
        values["x1.xdp3.gm"] = ramp(t, 410.0, 410.05, 1.5, 0.0)
        values["x1.xdp3.gn"] = ramp(t, 410.3, 410.35, 0.0, 1.0)
        values["x1.xdn5.gm"] = ramp(t, 420.0, 420.05, 1.5, 0.0)
        values["x1.xdn5.gp"] = ramp(t, 420.5, 420.55, 1.0, 0.0)
        for name in settle.SAVED:
            wave[name].append(values[name])
    return time, wave


@pytest.fixture(scope="module")
def waves():
    return settle_waves()


def expected_settle(height, tau, offset=0.0):
    """Last grid point before the wave enters the band, after a step of height."""
    exact = tau * math.log(height / (settle.TOLERANCE - offset))
    return math.floor(exact / STEP) * STEP


def test_settle_figures_of_known_waves(waves):
    time, wave = waves
    figures, worst = settle.measure(time, wave, {"vdd": 1.0, "vref": 0.9, "vcm": 0.45})

    shift_start = settle.falling(0, 0)
    first_point = math.ceil(shift_start / STEP) * STEP - shift_start
    assert figures["settle_shift_ns"] == pytest.approx(
        first_point + expected_settle(0.01 * math.exp(-first_point / CM_TAU), CM_TAU), abs=STEP)
    assert figures["error_shift_mv"] == pytest.approx(0.0, abs=1e-3)

    assert figures["settle_msb_ns"] == pytest.approx(expected_settle(0.45, DIFF_TAU, DIFF_TAIL), abs=STEP)
    assert figures["settle_error_lsb"] == pytest.approx(DIFF_TAIL / settle.LSB, rel=0.01)
    assert figures["settle_ns"] == max(figures["settle_shift_ns"], figures["settle_msb_ns"])

    # vcm off at 410.0217, ground on at 410.3125
    assert figures["bbm_ns"] == pytest.approx(0.2908, abs=1e-3)
    assert worst[1] == "p3 ground"
    assert figures["move_ns"] == pytest.approx(0.35, abs=1e-6)

    assert figures["power_vdd_uw"] == pytest.approx(100.0, rel=1e-3)
    assert figures["power_vref_uw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["power_vcm_uw"] == pytest.approx(-4.5, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(113.5, rel=1e-3)


def write_settle(folder, time, wave):
    rows = (" ".join(f"{value:.9e}" for value in [t * 1e-9] + [wave[name][index] for name in settle.SAVED])
            for index, t in enumerate(time))
    (folder / "dac_settle.dat").write_text("\n".join(rows) + "\n")


def test_settle_post_prints_every_figure(tmp_path, waves):
    write_settle(tmp_path, *waves)
    code, printed, error = post("dac_settle_post", tmp_path)
    assert code == 0, error
    assert list(printed) == ["settle_shift_ns", "error_shift_mv", "settle_msb_ns", "settle_error_lsb",
                             "settle_ns", "bbm_ns", "move_ns", "power_vref_uw", "power_vcm_uw",
                             "power_vdd_uw", "power_uw"]
    assert printed["move_ns"] == pytest.approx(0.35, abs=1e-3)
    assert printed["power_uw"] == pytest.approx(113.5, rel=1e-3)


def test_settle_step_past_the_edge_is_left_unprinted(tmp_path, waves):
    time, wave = waves
    late = dict(wave, topp=[p + 0.01 * (settle.rising(0, 2) - 1 < t < settle.rising(0, 3))
                            for t, p in zip(time, wave["topp"])])
    write_settle(tmp_path, time, late)
    code, printed, _ = post("dac_settle_post", tmp_path)
    assert code == 0
    assert "settle_msb_ns" not in printed and "settle_ns" not in printed
    assert printed["settle_error_lsb"] == pytest.approx((0.01 + DIFF_TAIL) / settle.LSB, rel=0.01)
    assert "move_ns" in printed


def test_settle_without_its_file_fails(tmp_path):
    code, printed, error = post("dac_settle_post", tmp_path)
    assert code != 0 and not printed
    assert "dac_settle.dat" in error


def test_settle_of_a_garbled_file_fails(tmp_path):
    (tmp_path / "dac_settle.dat").write_text((CASES / "dac_garbled.dat").read_text())
    code, printed, _ = post("dac_settle_post", tmp_path)
    assert code != 0 and not printed


def test_settle_of_an_empty_file_fails(tmp_path):
    (tmp_path / "dac_settle.dat").write_text("")
    code, printed, _ = post("dac_settle_post", tmp_path)
    assert code != 0 and not printed


def test_settle_of_a_short_row_fails(tmp_path):
    (tmp_path / "dac_settle.dat").write_text("0 0.45 0.45\n1e-9 0.45 0.45\n")
    code, printed, error = post("dac_settle_post", tmp_path)
    assert code != 0 and "columns" in error


def test_settle_deck_saves_the_columns_of_its_post_script():
    deck = (BENCHES / "dac_settle.sp").read_text()
    saved = re.search(r"^wrdata dac_settle\.dat (.*)$", deck, re.MULTILINE).group(1).split()
    assert saved == settle.SAVED
