# ---------------------------------------------------------------------------
# tests/test_step_window.py   window after a DAC step: figures and timing
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from sicora import detector, detector_deck

BENCH = Path(__file__).resolve().parent.parent / "benches" / "step_window.py"
spec = importlib.util.spec_from_file_location("step_window", BENCH)
step_window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_window)

PERIOD = detector_deck.PERIOD


def found(upper, lower):
    return {"thr_a": (upper, upper - 0.1, upper + 0.1), "thr_b": (lower, lower - 0.1, lower + 0.1),
            "width": upper - lower}


# ----------------------------------------------------------------- figures
def test_centred_windows():
    result = step_window.figures({"above": found(1.8, -1.7), "below": found(1.6, -2.0)})
    assert result == pytest.approx({"narrow_mv": 3.5, "wide_mv": 3.6, "inner_mv": 1.6, "outer_mv": 2.0})


def test_window_moved_past_zero_gives_negative_inner():
    result = step_window.figures({"above": found(-0.4, -3.9), "below": found(1.7, -1.8)})
    assert result["inner_mv"] == pytest.approx(-0.4)
    assert result["outer_mv"] == pytest.approx(3.9)


def test_worst_taken_in_both_orders():
    first = step_window.figures({"above": found(1.2, -3.0), "below": found(2.5, -1.0)})
    second = step_window.figures({"above": found(2.5, -1.0), "below": found(1.2, -3.0)})
    assert first == second
    assert first["inner_mv"] == pytest.approx(1.0)
    assert first["outer_mv"] == pytest.approx(3.0)
    assert first["narrow_mv"] == pytest.approx(3.5)
    assert first["wide_mv"] == pytest.approx(4.2)


def test_missing_direction_fails():
    with pytest.raises(detector.MeasurementError):
        step_window.figures({"above": found(1.8, -1.7)})


# ----------------------------------------------------------------- timing
def test_second_comparison_a_cycle_after_the_first():
    one, two = detector_deck.frames(1, 1)[0], detector_deck.frames(1, 2)[0]
    assert two.evaluate - one.evaluate == pytest.approx(PERIOD)
    assert two.read - two.evaluate == pytest.approx(PERIOD / 2)
    assert two.first_read == pytest.approx(one.read)
    assert detector_deck.frames(2, 2)[1].sample - two.sample == pytest.approx(6 * PERIOD)


def test_step_selects_follow_each_other():
    frame = detector_deck.frames(1, 2)[0]
    first = detector_deck.select_changes([frame], 1)
    second = detector_deck.select_changes([frame], 2)
    assert first[1][0] < frame.evaluate - PERIOD < first[2][0]
    assert first[2][0] == pytest.approx(second[1][0])
    assert second[1][0] < frame.evaluate < second[2][0]


def test_held_array_refused_when_a_step_moves():
    class Setup:
        header, netlist, corner = "*", "*", {"vdd": 1.2}
    with pytest.raises(ValueError):
        detector_deck.deck(Setup(), [0.0, 1e-3], "t", "t.dat", array="cdac_held", comparisons=2)
