# ---------------------------------------------------------------------------
# tests/test_plain_decks_sfdr.py   sfdr deck, track generator and post script
# ---------------------------------------------------------------------------
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sicora import sampling
from sicora.spice import parse_figures

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK = BENCHES / "sfdr.sp"
CASES = Path(__file__).resolve().parent / "cases"


def bench(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = bench("sfdr_post")
track = bench("sfdr_track")


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(BENCHES / "sfdr_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def deck_line(source):
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return next(line for line in lines if line.split()[:1] == [source])


# ---------------------------------------------------------------- synthetic waveform
FUNDAMENTAL = 0.8
HARMONIC    = 0.8e-3         # third harmonic 60 dB below the tone
STEP_LOSS   = 0.7e-3
CYCLES      = 13
SAMPLES     = 128


def held_samples(harmonic=HARMONIC, order=3):
    return [FUNDAMENTAL * math.sin(2 * math.pi * CYCLES * n / SAMPLES + 0.3)
            + harmonic * math.sin(2 * math.pi * order * CYCLES * n / SAMPLES + 1.1)
            for n in range(SAMPLES)]


def waveform(samples, frames=None):
    """Plates held flat in every frame: the full-scale step short by STEP_LOSS, then the samples."""
    frames = post.LEAD + post.SAMPLES if frames is None else frames
    period = sampling.BIT_PERIOD
    rows = []
    for frame in range(frames):
        index = frame - post.LEAD
        held = samples[index] if index >= 0 else 2 * post.FULL - STEP_LOSS
        for offset in (0.0, period / 2, period, 2 * period):
            rows.append((post.frame_base(frame) + offset, 0.45 + held / 2, 0.45 - held / 2,
                         0.45 + post.FULL, 0.45 - post.FULL))
    return rows


def wrdata(rows):
    """Rows as wrdata writes them: the time ahead of every trace."""
    return [[number for value in values for number in (time, value)] for time, *values in rows]


def write_rows(path, rows):
    path.write_text("".join(" " + "  ".join(f"{number:.12e}" for number in row) + " \n"
                            for row in wrdata(rows)))


# ---------------------------------------------------------------- post script
def test_post_prints_a_known_harmonic_and_step_error(tmp_path):
    samples = held_samples()
    write_rows(tmp_path / "sfdr.dat", waveform(samples))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert set(figures) == {"sfdr_db", "track_error_lsb", "held_vpp"}
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["track_error_lsb"] == pytest.approx(STEP_LOSS / (1.8 / 512), rel=1e-3)
    assert figures["held_vpp"] == pytest.approx(max(samples) - min(samples), abs=1e-4)


@pytest.mark.parametrize("order, harmonic, expected", [(2, 0.8e-2, 40.0), (4, 0.8e-4, 80.0)])
def test_post_finds_the_spur_in_its_own_bin(order, harmonic, expected):
    found = post.figures(wrdata(waveform(held_samples(harmonic, order))))
    assert found["sfdr_db"] == pytest.approx(expected, abs=0.01)


def test_track_error_reads_the_plates_against_the_source_at_sampling():
    period = sampling.BIT_PERIOD
    sampled, edge = post.frame_base(1) + period / 2, post.frame_base(1) + period
    times = [0.0, sampled, edge, post.frame_base(post.LEAD + post.SAMPLES)]
    # The plates are 1.5 mV short of the source by the comparison edge. The source
    # steps away after the sampling instant, which must not count.
    held = [1.7, 1.7, 1.7 - 1.5e-3, 1.7 - 1.5e-3]
    topp = [0.45 + value / 2 for value in held]
    topn = [0.45 - value / 2 for value in held]
    vinp = [0.45 + 0.85, 0.45 + 0.85, 0.45, 0.45]
    vinn = [0.45 - 0.85, 0.45 - 0.85, 0.45, 0.45]
    error, _ = post.measure(times, (topp, topn, vinp, vinn))
    assert error == pytest.approx(1.5e-3 / (1.8 / 512), rel=1e-6)


def test_step_that_is_not_full_scale_is_refused():
    times = [0.0, post.frame_base(post.LEAD + post.SAMPLES)]
    flat = [0.45, 0.45]
    with pytest.raises(sampling.MeasurementError):
        post.measure(times, (flat, flat, flat, flat))


@pytest.mark.parametrize("content", [None, "", (CASES / "sfdr_garbled.dat").read_text(),
                                     " 0.0 0.4 0.0 0.5 0.0 0.9 0.0 x\n"])
def test_post_fails_on_a_missing_empty_or_garbled_file(tmp_path, content):
    if content is not None:
        (tmp_path / "sfdr.dat").write_text(content)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sfdr failed" in result.stderr
    assert parse_figures(result.stdout) == {}


def test_post_fails_on_a_short_run_or_nan(tmp_path):
    write_rows(tmp_path / "sfdr.dat", waveform(held_samples(), frames=post.LEAD + 100))
    assert run_post(tmp_path).returncode != 0

    samples = held_samples()
    samples[40] = math.nan
    write_rows(tmp_path / "sfdr.dat", waveform(samples))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}


# ---------------------------------------------------------------- deck
def test_deck_track_source_is_current():
    text = DECK.read_text().splitlines()
    start = text.index(track.BEGIN)
    assert text[start:start + len(track.lines())] == track.lines()


def test_deck_timing_matches_the_post_script():
    assert track.START == post.START
    stop = float(deck_line(".tran").split()[2])
    assert stop == pytest.approx(post.frame_base(post.LEAD + post.SAMPLES - 1) + sampling.BIT_PERIOD + 0.5e-9,
                                 rel=1e-6)
    assert post.frame_base(track.FRAMES - 1) > stop

    words = deck_line("vinp_tone").split("sin(")[1].rstrip(")").split()
    assert float(words[2]) == pytest.approx(post.CYCLES / (post.SAMPLES * sampling.FRAME), rel=1e-9)
    assert float(words[3]) == pytest.approx(post.frame_base(1) + 9 * sampling.BIT_PERIOD, rel=1e-6)
    step = [float(word) for word in deck_line("vinp_step").split("pwl(")[1].rstrip(")").split()]
    assert step[2] == pytest.approx(post.frame_base(0) + 9 * sampling.BIT_PERIOD, rel=1e-6)
    assert step[6] == pytest.approx(float(words[3]), rel=1e-6)
    assert (step[1], step[5], step[9]) == (-post.FULL, post.FULL, 0.0)
