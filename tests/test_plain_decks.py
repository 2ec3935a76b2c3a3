# ---------------------------------------------------------------------------
# tests/test_plain_decks.py   startup and stress decks and their post scripts
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import subprocess
import sys
from array import array
from pathlib import Path

import pytest

from sicora import sampling
from sicora.spice import SimulationError, parse_figures, read_raw

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def post_module(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(name, folder, **env):
    settings = dict(os.environ, SIGNOFF_DIR=str(folder), **env)
    return subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], cwd=ROOT, env=settings,
                          capture_output=True, text=True)


def deck_lines(name):
    """Logical lines of a deck, continuation lines joined."""
    lines = []
    for line in (BENCHES / name).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def deck_pwl(name, source, vdd=VDD):
    """(time, level) points of one PWL source of a deck, with {vdd} set."""
    line = next(line for line in deck_lines(name) if line.split()[:1] == [source])
    words = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", str(vdd)).split()
    return [(float(words[k]), float(words[k + 1])) for k in range(0, len(words), 2)]


def level_at(points, instant):
    return [level for time, level in points if time <= instant][-1]


# ---------------------------------------------------------------- startup
START_TAU = 50e-9
START_TOP = 1.9 * VDD
RIPPLE    = 0.02


def pump_rail(time, start):
    """Exponential rise from the first edge; a 10 ns sine ripple from 300 ns on."""
    if time < start:
        return 0.0
    value = START_TOP * (1 - math.exp(-(time - start) / START_TAU))
    if time >= 300e-9:
        value += RIPPLE * math.sin(2 * math.pi * (time - start) / 10e-9)
    return value


def rail_rows(post, stop=None):
    stop = stop or post.START + post.FRAMES * sampling.FRAME
    count = int(round(stop / 0.1e-9))
    return [[k * stop / count, pump_rail(k * stop / count, post.START)] for k in range(count + 1)]


def write_rows(path, rows):
    path.write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in rows))


def test_startup_figures_of_a_known_rail():
    post = post_module("startup_post")
    found = post.figures(rail_rows(post), VDD)
    settle = START_TAU * math.log(START_TOP / (START_TOP - 1.7 * VDD))
    last = post.START + (post.FRAMES - 1) * sampling.FRAME
    average = START_TOP - START_TOP * START_TAU / sampling.FRAME * (
        math.exp(-(last - post.START) / START_TAU) - math.exp(-(last + sampling.FRAME - post.START) / START_TAU))
    assert found["settle_ns"] == pytest.approx(settle * 1e9, rel=1e-3)
    assert found["rail_v"] == pytest.approx(average, rel=1e-4)
    assert found["ripple_mv"] == pytest.approx(2 * RIPPLE * 1e3, rel=0.03)


def test_startup_post_prints_the_three_figures(tmp_path):
    post = post_module("startup_post")
    write_rows(tmp_path / "startup.dat", rail_rows(post))
    result = run_post("startup_post", tmp_path, SIGNOFF_VDD=str(VDD))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"settle_ns", "rail_v", "ripple_mv"}
    assert figures["settle_ns"] == pytest.approx(112.56, abs=0.02)


def test_startup_post_threshold_follows_vdd(tmp_path):
    post = post_module("startup_post")
    write_rows(tmp_path / "startup.dat", rail_rows(post))
    result = run_post("startup_post", tmp_path, SIGNOFF_VDD="1.25")
    assert result.returncode == 0, result.stderr
    settle = START_TAU * math.log(START_TOP / (START_TOP - 1.7 * 1.25))
    assert parse_figures(result.stdout)["settle_ns"] == pytest.approx(settle * 1e9, abs=0.02)


@pytest.mark.parametrize("content", [None, "", (CASES / "sampling_rail_garbled.dat").read_text(),
                                     " 0.0 0.0\n 1.0e-9 nan\n"])
def test_startup_post_fails_without_a_good_waveform(tmp_path, content):
    if content is not None:
        (tmp_path / "startup.dat").write_text(content)
    result = run_post("startup_post", tmp_path, SIGNOFF_VDD=str(VDD))
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}


def test_startup_post_fails_on_a_short_run(tmp_path):
    post = post_module("startup_post")
    write_rows(tmp_path / "startup.dat", rail_rows(post, stop=450e-9))
    assert run_post("startup_post", tmp_path, SIGNOFF_VDD=str(VDD)).returncode != 0


def test_startup_deck_stops_at_the_end_of_the_last_frame():
    post = post_module("startup_post")
    tran = next(line for line in deck_lines("startup.sp") if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(post.START + post.FRAMES * sampling.FRAME, rel=1e-6)


# ---------------------------------------------------------------- raw files
def write_raw(path, names, rows):
    header = ["Title: * test", "Date: -", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    values = array("d", [value for row in rows for value in row])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def test_raw_vectors_by_node_name(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(x.b)"], [[0.0, 1.0, -2.0], [1e-9, 1.5, 0.25]])
    vectors = read_raw(tmp_path / "a.raw")
    assert list(vectors["time"]) == [0.0, 1e-9]
    assert list(vectors["a"]) == [1.0, 1.5]
    assert list(vectors["x.b"]) == [-2.0, 0.25]


def test_truncated_ascii_or_missing_raw_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 1.5]])
    (tmp_path / "short.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-4])
    (tmp_path / "ascii.raw").write_text((tmp_path / "a.raw").read_bytes().split(b"Binary:")[0].decode()
                                        + "Values:\n 0\t0.0\n\t1.0\n")
    for name in ("short.raw", "ascii.raw", "missing.raw"):
        with pytest.raises(SimulationError):
            read_raw(tmp_path / name)


# ---------------------------------------------------------------- stress
STRESS_NETLIST = """\
.subckt cell d g s vss
XM1 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""

STRESS_DECK = """\
* test deck
xdut a g b 0 cell
xbuf big a vdd 0 sg13g2_buf_1
"""


def test_stress_worst_of_a_known_device():
    post = post_module("stress_post")
    # gate to drain reaches 1.7 V only when the gate swings negative
    vectors = {"time": [0.0, 1e-9], "a": [0.2, 0.9], "g": [1.0, -0.8], "b": [0.1, 0.4],
               "big": [3.0, 3.0], "vdd": [1.2, 1.2]}
    volts, path, terminals, count = post.worst(vectors, STRESS_NETLIST, STRESS_DECK)
    assert volts == pytest.approx(1.7)
    assert (path, terminals, count) == ("xdut.xm1", "gd", 1)


def test_stress_pairs_refuse_a_node_without_waveform():
    post = post_module("stress_post")
    vectors = {"time": [0.0, 1e-9], "a": [0.2, 0.9], "g": [1.0, -0.8]}
    with pytest.raises(sampling.MeasurementError):
        post.worst(vectors, STRESS_NETLIST, STRESS_DECK)


def test_stress_pairs_refuse_nan():
    post = post_module("stress_post")
    vectors = {"time": [0.0, 1e-9], "a": [0.2, math.nan], "g": [1.0, -0.8], "b": [0.1, 0.4]}
    with pytest.raises(sampling.MeasurementError):
        post.worst(vectors, STRESS_NETLIST, STRESS_DECK)


def test_stress_deck_judges_the_own_cells_only():
    post = post_module("stress_post")
    cells = [line.split()[-1] for line in post.judged_instances((BENCHES / "stress.sp").read_text()).splitlines()]
    assert cells == ["boost_pump", "bootstrap_switch", "bootstrap_switch", "cdac"]


@pytest.mark.parametrize("content", [None, b"", b"Title: x\nNo. Variables: 2\nBinary:\n\x00\x01"])
def test_stress_post_fails_without_a_good_waveform(tmp_path, content):
    (tmp_path / "cells.spice").write_text(STRESS_NETLIST)
    if content is not None:
        (tmp_path / "stress.raw").write_bytes(content)
    result = run_post("stress_post", tmp_path, SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    assert result.returncode != 0
    assert "worst_v" not in result.stdout


def test_stress_deck_decides_towards_zero():
    frame_base = [5e-9 + frame * sampling.FRAME for frame in range(4)]
    vinp, vinn = deck_pwl("stress.sp", "vinp_src"), deck_pwl("stress.sp", "vinn_src")
    up, down = deck_pwl("stress.sp", "vup"), deck_pwl("stress.sp", "vdn")
    for base in frame_base[:3]:
        instant = base + sampling.BIT_PERIOD / 2
        sample = level_at(vinp, instant) - level_at(vinn, instant)
        assert abs(sample) == pytest.approx(0.9)
        step = base + sampling.FRAME / 2
        assert (level_at(up, step) == VDD) == (sample > 0)
        assert level_at(down, step) == pytest.approx(VDD - level_at(up, step))
