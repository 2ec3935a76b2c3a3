# ---------------------------------------------------------------------------
# tests/test_detector.py   level detector thresholds and decision times
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from sicora import detector, detector_deck
from sicora.detector import MeasurementError
from sicora.spice import SimulationError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [-2.0, -1.0, 0.0, 1.0, 2.0]


# ----------------------------------------------------------------- thresholds
def test_threshold_up_between_last_off_and_first_on():
    assert detector.threshold_up(LEVELS, [False, False, True, True, True]) == (-0.5, -1.0, 0.0)


def test_threshold_up_scales_with_the_levels():
    doubled = [2 * level for level in LEVELS]
    assert detector.threshold_up(doubled, [False, False, False, True, True])[0] == pytest.approx(1.0)


def test_threshold_up_ignores_the_order_of_the_samples():
    levels = [1.0, -2.0, 2.0, 0.0, -1.0]
    flags = [True, False, True, False, False]
    assert detector.threshold_up(levels, flags)[0] == pytest.approx(0.5)


def test_threshold_up_takes_the_outward_edge_of_a_late_decision():
    # the off flag at 0.0 is an undecided latch above a decision that came in time
    assert detector.threshold_up(LEVELS, [False, True, False, True, True])[0] == pytest.approx(0.5)


def test_threshold_down_between_last_on_and_first_off():
    assert detector.threshold_down(LEVELS, [True, True, False, False, False]) == (-0.5, -1.0, 0.0)


def test_threshold_down_takes_the_outward_edge():
    assert detector.threshold_down(LEVELS, [True, False, True, False, False])[0] == pytest.approx(-1.5)


def test_threshold_outside_the_ramp_fails():
    with pytest.raises(MeasurementError):
        detector.threshold_up(LEVELS, [True] * 5)
    with pytest.raises(MeasurementError):
        detector.threshold_up(LEVELS, [False, False, False, True, False])
    with pytest.raises(MeasurementError):
        detector.threshold_down(LEVELS, [False, True, True, False, False])
    with pytest.raises(MeasurementError):
        detector.threshold_down(LEVELS, [True] * 5)


@pytest.mark.parametrize("levels, flags", [
    (LEVELS, [False, True, True]),
    (LEVELS[:2], [False, True]),
    ([-1.0, 0.0, 0.0, 1.0], [False, False, True, True]),
    ([-1.0, math.nan, 1.0], [False, True, True]),
])
def test_garbled_ramp_fails(levels, flags):
    with pytest.raises(MeasurementError):
        detector.threshold_up(levels, flags)


# ----------------------------------------------------------------- ramp ends
def test_beyond_finds_the_side_of_a_threshold_past_the_ramp():
    assert detector.beyond(LEVELS, [False] * 5, rising=True) == +1
    assert detector.beyond(LEVELS, [True] * 5, rising=True) == -1
    assert detector.beyond(LEVELS, [False, False, True, True, True], rising=True) == 0
    assert detector.beyond(LEVELS, [True] * 5, rising=False) == +1
    assert detector.beyond(LEVELS, [False] * 5, rising=False) == -1
    assert detector.beyond(LEVELS, [True, True, False, False, False], rising=False) == 0


def test_beyond_reads_an_off_flag_at_the_top_as_above():
    assert detector.beyond(LEVELS, [False, True, True, True, False], rising=True) == +1
    assert detector.beyond(LEVELS, [False, True, True, False, False], rising=False) == -1


def test_sides_beyond_lists_each_end_once():
    bracketed_a = [False, False, True, True, True]
    bracketed_b = [True, True, False, False, False]
    assert detector.sides_beyond(LEVELS, bracketed_a, bracketed_b) == []
    assert detector.sides_beyond(LEVELS, [False] * 5, bracketed_b) == [1]
    assert detector.sides_beyond(LEVELS, bracketed_a, [False] * 5) == [-1]
    assert detector.sides_beyond(LEVELS, [False] * 5, [True] * 5) == [1]
    assert detector.sides_beyond(LEVELS, [True] * 5, [True] * 5) == [-1, 1]


def test_sides_beyond_of_a_garbled_ramp_fails():
    with pytest.raises(MeasurementError):
        detector.sides_beyond(LEVELS, [False] * 4, [True] * 5)


def test_extension_carries_the_ramp_on_at_its_step():
    ramp = [-8.0 + 2.0 * k for k in range(9)]
    up = detector_deck.extension(ramp, +1)
    down = detector_deck.extension(ramp, -1)
    assert up[:2] == pytest.approx([10.0, 12.0]) and len(up) == detector_deck.EXTENSION_STEPS
    assert down[:2] == pytest.approx([-10.0, -12.0]) and down[-1] == pytest.approx(-24.0)


# ----------------------------------------------------------------- window
def test_window_width_is_a_minus_b():
    above_a = [False, False, False, True, True]
    below_b = [True, False, False, False, False]
    result = detector.window(LEVELS, above_a, below_b)
    assert result["thr_a"][0] == pytest.approx(0.5)
    assert result["thr_b"][0] == pytest.approx(-1.5)
    assert result["width"] == pytest.approx(2.0)


def test_window_width_is_negative_when_the_thresholds_cross():
    above_a = [False, True, True, True, True]
    below_b = [True, True, True, True, False]
    assert detector.window(LEVELS, above_a, below_b)["width"] == pytest.approx(-3.0)


def test_reversals_are_zero_for_a_clean_edge():
    assert detector.reversals(LEVELS, [False, False, True, True, True]) == 0
    assert detector.reversals(LEVELS, [True, True, True, False, False]) == 0


def test_reversals_count_an_alternating_edge_in_any_sample_order():
    levels = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    flags = [False, False, True, False, True, False, True, True]
    assert detector.reversals(levels, flags) == 4
    order = [5, 2, 7, 0, 3, 6, 1, 4]
    assert detector.reversals([levels[k] for k in order], [flags[k] for k in order]) == 4


def test_window_adds_the_reversals_of_both_latches():
    above_a = [False, True, False, True, True]
    below_b = [True, False, False, False, False]
    assert detector.window(LEVELS, above_a, below_b)["reversals"] == 2


def test_reversals_without_an_edge_fail():
    with pytest.raises(MeasurementError):
        detector.reversals(LEVELS, [True] * 5)
    with pytest.raises(MeasurementError):
        detector.reversals(LEVELS, [True, False])


@pytest.mark.parametrize("width, expected", [(-1.75, 1), (8.75, 1), (3.5, 1), (-1.8, 0), (8.8, 0)])
def test_width_ok_bounds(width, expected):
    assert detector.width_ok(width) == expected


def test_width_ok_without_a_width_fails():
    with pytest.raises(MeasurementError):
        detector.width_ok(math.nan)
    with pytest.raises(MeasurementError):
        detector.width_ok(None)


def test_line_fit_known_line():
    source = [-4.0, -2.0, 0.0, 2.0, 4.0]
    sampled = [0.9 * x + 0.1 for x in source]
    assert detector.line_fit(source, sampled) == pytest.approx((0.9, 0.1))


def test_line_fit_falling_fails():
    with pytest.raises(MeasurementError):
        detector.line_fit([0.0, 1.0, 2.0], [2.0, 1.0, 0.0])


# ----------------------------------------------------------------- decision time
def ramp_output(edge, delay, start_high=False):
    """Output that starts high or low, clears 0.2 ns after the edge if high, and rises at edge + delay."""
    times = [0.0, edge, edge + 0.2e-9, edge + 0.3e-9, edge + delay - 0.05e-9, edge + delay + 0.05e-9, 20e-9]
    first = 1.2 if start_high else 0.0
    values = [first, first, first, 0.0, 0.0, 1.2, 1.2]
    return times, values


def test_decision_time_known_delay():
    times, values = ramp_output(10e-9, 2.5e-9)
    assert detector.decision_time(times, values, 10e-9, 14.17e-9, 0.6) == pytest.approx(2.5e-9)


def test_decision_time_after_the_previous_decision_clears():
    times, values = ramp_output(10e-9, 1.5e-9, start_high=True)
    assert detector.decision_time(times, values, 10e-9, 14.17e-9, 0.6) == pytest.approx(1.5e-9)


def test_decision_time_counts_no_falling_edge():
    times = [0.0, 10e-9, 11e-9, 11.1e-9, 20e-9]
    falling = [1.2, 1.2, 1.2, 0.0, 0.0]
    with pytest.raises(MeasurementError):
        detector.decision_time(times, falling, 10e-9, 14.17e-9, 0.6)


def test_decision_after_the_read_edge_fails():
    times, values = ramp_output(10e-9, 4.5e-9)
    with pytest.raises(MeasurementError):
        detector.decision_time(times, values, 10e-9, 14.17e-9, 0.6)


def test_held_output_never_cleared_fails():
    times = [0.0, 20e-9]
    with pytest.raises(MeasurementError):
        detector.decision_time(times, [1.2, 1.2], 10e-9, 14.17e-9, 0.6)


def test_slowest_picks_the_largest_in_both_orders():
    assert detector.slowest({"a_above": 1.0e-9, "b_below": 2.0e-9}) == ("b_below", 2.0e-9)
    assert detector.slowest({"b_below": 2.0e-9, "a_above": 1.0e-9}) == ("b_below", 2.0e-9)


@pytest.mark.parametrize("times", [{}, {"a_above": math.nan}, {"a_above": -1e-9}, {"a_above": None}])
def test_slowest_of_bad_times_fails(times):
    with pytest.raises(MeasurementError):
        detector.slowest(times)


# ----------------------------------------------------------------- bench waveforms
# detector_frames.dat holds three frames of three cycles, the first rising edge at
# 2 ns and the first frame one cycle later; the levels are -3, 0.5 and 4 mV.
PERIOD = 1 / 120e6
CASE_FRAMES = [detector_deck.Frame(sample=rise + PERIOD / 2, evaluate=rise + PERIOD,
                                   read=rise + 1.5 * PERIOD, track=rise + 2.5 * PERIOD)
               for rise in (2e-9 + PERIOD, 2e-9 + 4 * PERIOD, 2e-9 + 7 * PERIOD)]


def frames_case():
    times, columns = detector.columns(read_wrdata(CASES / "detector_frames.dat"),
                                      len(detector_deck.OBSERVED))
    return times, dict(zip(detector_deck.OBSERVED, columns))


def test_frames_give_sampled_levels_and_held_decisions():
    times, waves = frames_case()
    sampled, flags = detector_deck.decisions(times, waves, CASE_FRAMES, 1.2)
    assert sampled == pytest.approx([-3.0, 0.5, 4.0], abs=1e-6)
    assert flags["ua"] == [False, False, True]
    assert flags["da"] == [True, True, False]
    assert flags["ub"] == [False, True, True]
    assert flags["db"] == [True, False, False]


def test_frames_give_decision_times_from_the_clock_pin():
    times, waves = frames_case()
    frame = CASE_FRAMES[2]
    edge = detector_deck.clock_edge(times, waves["clk"], frame, 1.2)
    assert edge == pytest.approx(frame.evaluate, abs=1e-12)
    assert detector.decision_time(times, waves["ua"], edge, frame.read, 0.6) == pytest.approx(1.05e-9)
    assert detector.decision_time(times, waves["ub"], edge, frame.read, 0.6) == pytest.approx(0.85e-9)


def test_frames_beyond_the_waveform_fail():
    times, waves = frames_case()
    frame = CASE_FRAMES[-1]
    with pytest.raises(MeasurementError):
        later = detector_deck.Frame(*(t + 3 * PERIOD for t in (frame.sample, frame.evaluate,
                                                               frame.read, frame.track)))
        detector_deck.decisions(times, waves, CASE_FRAMES + [later], 1.2)


def test_short_row_fails():
    with pytest.raises(MeasurementError):
        detector.columns([[0.0, 1.0], [1.0, 1.0, 2.0]], 2)


def test_garbled_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "detector_garbled.dat")


def test_missing_file_fails():
    with pytest.raises((SimulationError, OSError)):
        read_wrdata(CASES / "detector_missing.dat")


# ----------------------------------------------------------------- stimulus
def test_staircase_steps_at_each_track_start():
    points = detector_deck.staircase([-1e-3, 2e-3], detector_deck.frames(2))
    frame = detector_deck.frames(2)[0]
    assert points[0] == (0.0, -1e-3)
    assert points[-2] == (frame.track, -1e-3)
    assert points[-1][1] == 2e-3
    assert frame.read < points[-1][0] < detector_deck.frames(2)[1].sample


def test_fine_levels_cross_each_bracket_once():
    levels = detector_deck.fine_levels([(0.0, 2.0), (-4.0, -2.0), (0.0, 2.0)], 0.5, 1.0, 3)
    assert levels == pytest.approx([-10.0, -9.0, -8.0, -7.0, -2.0, -1.0, 0.0, 1.0])


# ----------------------------------------------------------------- retry after a stalled step
class FakeSetup:
    header = "* header"
    netlist = "* cells"
    corner = {"vdd": 1.2}


def fake_runs(monkeypatch, tmp_path, failures):
    decks = []

    def fake_run(deck_text, name):
        decks.append(deck_text)
        if len(decks) <= len(failures):
            (tmp_path / f"{name}.log").write_text(failures[len(decks) - 1])
            raise SimulationError(f"{name}: ngspice exit 1")
        (tmp_path / f"{name}.dat").write_text((CASES / "detector_frames.dat").read_text())
        return {"bench_done": 1.0}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(detector_deck, "FRAME", 3)
    monkeypatch.setattr(detector_deck, "run", fake_run)
    return decks


def test_stalled_step_is_repeated_at_the_tighter_tolerance(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 2e-08"])
    result = detector_deck.simulate(FakeSetup(), [-3.0, 0.5, 4.0], "retry")
    assert len(decks) == 2
    assert "reltol=0.001" in decks[0] and "reltol=0.0001" in decks[1]
    assert result.sampled_mv == pytest.approx([-3.0, 0.5, 4.0], abs=1e-6)


def test_other_failures_are_not_repeated(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["Error: unknown subckt"])
    with pytest.raises(SimulationError):
        detector_deck.simulate(FakeSetup(), [-3.0, 0.5, 4.0], "retry")
    assert len(decks) == 1


def test_a_second_stall_fails(monkeypatch, tmp_path):
    stall = "doAnalyses: TRAN:  Timestep too small"
    fake_runs(monkeypatch, tmp_path, [stall, stall])
    with pytest.raises(SimulationError):
        detector_deck.simulate(FakeSetup(), [-3.0, 0.5, 4.0], "retry")
