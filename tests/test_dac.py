# ---------------------------------------------------------------------------
# tests/test_dac.py   tests of the DAC measurements
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from sicora import dac
from sicora.spice import SimulationError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def grid(stop, step=0.001):
    return [i * step for i in range(int(round(stop / step)) + 1)]


def exponential_step(time, start, tau, height):
    return [height * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in time]


# ---------------------------------------------------------------- edges and averages
def test_crossings_rising_and_falling_apart():
    time = grid(4)
    triangle = [t if t < 2 else 4 - t for t in time]
    assert dac.crossings(time, triangle, 0.5, True) == pytest.approx([0.5], abs=1e-6)
    assert dac.crossings(time, triangle, 0.5, False) == pytest.approx([3.5], abs=1e-6)


def test_average_of_a_ramp():
    time = grid(2)
    assert dac.average(time, time, 0.5, 1.5) == pytest.approx(1.0, rel=1e-6)


def test_average_window_outside_fails():
    time = grid(1)
    with pytest.raises(dac.MeasurementError):
        dac.average(time, time, 0.5, 2.0)


# ---------------------------------------------------------------- settling
def test_settle_time_of_known_exponential():
    time = grid(12)
    values = exponential_step(time, 1.0, 0.5, 1.0)
    settle, error = dac.settle_time(time, values, 1.0, 8.0, (10.0, 12.0), 1e-3)
    assert settle == pytest.approx(0.5 * math.log(1000), rel=0.01)
    assert abs(error) < 1e-3


def test_settle_time_misses_deadline():
    time = grid(12)
    values = exponential_step(time, 1.0, 1.0, 1.0)
    settle, error = dac.settle_time(time, values, 1.0, 3.0, (10.0, 12.0), 1e-3)
    assert settle == math.inf
    assert error == pytest.approx(-math.exp(-2.0), rel=0.01)


def test_settle_time_of_falling_step():
    time = grid(12)
    values = [-v for v in exponential_step(time, 1.0, 0.25, 0.5)]
    settle, _ = dac.settle_time(time, values, 1.0, 8.0, (10.0, 12.0), 1e-4)
    assert settle == pytest.approx(0.25 * math.log(5000), rel=0.01)


def test_settle_time_without_step_fails():
    time = grid(4)
    with pytest.raises(dac.MeasurementError):
        dac.settle_time(time, [0.2] * len(time), 1.0, 2.0, (3.0, 4.0), 1e-3)


# ---------------------------------------------------------------- switch hand-over
def pulse(time, start, stop):
    return [1.0 if start <= t < stop else 0.0 for t in time]


def test_on_intervals():
    time = grid(5)
    intervals = dac.on_intervals(time, pulse(time, 1.0, 2.0), 0.5)
    assert len(intervals) == 1
    assert intervals[0] == pytest.approx((1.0, 2.0), abs=2e-3)


def test_break_before_make_picks_shortest_gap_in_either_order():
    time = grid(10)
    vcm = dac.on_intervals(time, pulse(time, 0.0, 2.0), 0.5)
    ref = dac.on_intervals(time, pulse(time, 2.3, 5.0), 0.5)
    vcm_again = dac.on_intervals(time, pulse(time, 5.1, 10.0), 0.5)
    switches = {"vcm": vcm + vcm_again, "vref": ref}
    gap, name, _ = dac.break_before_make(switches)
    assert gap == pytest.approx(0.1, abs=3e-3)
    assert name == "vcm"
    gap_reversed, _, _ = dac.break_before_make(dict(reversed(list(switches.items()))))
    assert gap_reversed == pytest.approx(gap)


def test_break_before_make_reports_overlap_as_negative():
    time = grid(6)
    switches = {"vcm": dac.on_intervals(time, pulse(time, 0.0, 2.0), 0.5),
                "ground": dac.on_intervals(time, pulse(time, 1.8, 4.0), 0.5)}
    gap, name, _ = dac.break_before_make(switches)
    assert gap == pytest.approx(-0.2, abs=3e-3)
    assert name == "ground"


# ---------------------------------------------------------------- decision to plate moving
def test_move_delay_ignores_a_kick_against_the_move():
    time = grid(4)
    decision = [1.2 if t >= 1.0 else 0.0 for t in time]
    kick = [0.45 + (0.03 if 1.2 <= t < 1.4 else 0.0) for t in time]
    bottom = [k - (0.9 * (t - 1.5) if t > 1.5 else 0.0) for k, t in zip(kick, time)]
    delay = dac.move_delay(time, decision, bottom, 0.6, 0.5, 3.0, -0.01)
    assert delay == pytest.approx(0.5 + 0.01 / 0.9, abs=3e-3)


def test_move_delay_rising_plate():
    time = grid(4)
    decision = [1.2 if t >= 1.0 else 0.0 for t in time]
    bottom = [0.45 + (0.45 * (t - 1.3) if t > 1.3 else 0.0) for t in time]
    delay = dac.move_delay(time, decision, bottom, 0.6, 0.5, 3.0, 0.01)
    assert delay == pytest.approx(0.3 + 0.01 / 0.45, abs=3e-3)


def test_move_delay_without_decision_is_none_and_without_move_fails():
    time = grid(4)
    assert dac.move_delay(time, [0.0] * len(time), [0.45] * len(time), 0.6, 0.5, 3.0, 0.01) is None
    decision = [1.2 if t >= 1.0 else 0.0 for t in time]
    with pytest.raises(dac.MeasurementError):
        dac.move_delay(time, decision, [0.45] * len(time), 0.6, 0.5, 3.0, 0.01)


# ---------------------------------------------------------------- bad input
def test_unequal_lengths_fail():
    with pytest.raises(dac.MeasurementError):
        dac.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_non_finite_value_fails():
    with pytest.raises(dac.MeasurementError):
        dac.on_intervals([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5)


def test_missing_waveform_fails():
    with pytest.raises(dac.MeasurementError):
        dac.average([], [], 0.0, 1.0)


def test_garbled_wrdata_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "dac_garbled.dat")


# ---------------------------------------------------------------- sources
def test_pwl_edges_and_start_level():
    text = dac.pwl([(2.0, 1), (5.0, 0)], 1.2, 0.1)
    assert text == "0 0 2.0000n 0 2.1000n 1.2 5.0000n 1.2 5.1000n 0"
    assert dac.pwl([(3.0, 0)], 1.0, 0.1, start=1) == "0 1 3.0000n 1 3.1000n 0"


def test_pwl_overlapping_edges_fail():
    with pytest.raises(dac.MeasurementError):
        dac.pwl([(2.0, 1), (2.05, 0)], 1.2, 0.1)


# ---------------------------------------------------------------- late-decision capture
def sweep(start, stop, step):
    return [round(start + step * index, 4) for index in range(int(round((stop - start) / step)) + 1)]


def test_capture_driver_later_than_flop():
    arrivals = sweep(-0.5, 1.0, 0.05)
    counted = [a <= 0.1 for a in arrivals]
    followed = [a <= 0.4 for a in arrivals]
    summary = dac.capture_summary(arrivals, counted, followed)
    assert summary["mismatches"] == 0
    assert summary["spurious"] == 6
    assert summary["margin_ns"] == pytest.approx(0.3, abs=1e-9)


def test_capture_driver_earlier_than_flop_in_either_order():
    arrivals = sweep(-0.5, 1.0, 0.05)
    counted = [a <= 0.4 for a in arrivals]
    followed = [a <= 0.1 for a in arrivals]
    summary = dac.capture_summary(arrivals, counted, followed)
    assert summary["mismatches"] == 6
    assert summary["spurious"] == 0
    assert summary["margin_ns"] == pytest.approx(-0.3, abs=1e-9)
    shuffled = list(reversed(range(len(arrivals))))
    again = dac.capture_summary([arrivals[i] for i in shuffled], [counted[i] for i in shuffled],
                                [followed[i] for i in shuffled])
    assert again == summary


def test_capture_isolated_miss_is_counted():
    arrivals = sweep(-0.5, 1.0, 0.05)
    counted = [a <= 0.4 for a in arrivals]
    followed = [a <= 0.6 and a != 0.2 for a in arrivals]
    assert dac.capture_summary(arrivals, counted, followed)["mismatches"] == 1


def test_capture_band_not_covering_the_change_fails():
    arrivals = sweep(-0.5, 1.0, 0.05)
    with pytest.raises(dac.MeasurementError):
        dac.capture_summary(arrivals, [True] * len(arrivals), [a <= 0.4 for a in arrivals])
    with pytest.raises(dac.MeasurementError):
        dac.capture_summary(arrivals, [a <= 0.1 for a in arrivals], [False] * len(arrivals))


def test_capture_missing_or_unequal_input_fails():
    with pytest.raises(dac.MeasurementError):
        dac.capture_summary([], [], [])
    with pytest.raises(dac.MeasurementError):
        dac.capture_summary([0.0, 1.0], [True], [True, False])


def test_last_change():
    arrivals = sweep(-0.5, 1.0, 0.1)
    assert dac.last_change(arrivals, [a <= 0.2 for a in arrivals]) == pytest.approx(0.25)
    with pytest.raises(dac.MeasurementError):
        dac.last_change(arrivals, [True] * len(arrivals))
    with pytest.raises(dac.MeasurementError):
        dac.last_change(arrivals, [False] * len(arrivals))
