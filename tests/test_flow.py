# ---------------------------------------------------------------------------
# tests/test_flow.py   flow report readers and the slow derate
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from sicora import derate, flow
from sicora.detector import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------- timing reports
def test_slacks_of_a_met_corner():
    assert flow.worst_slacks(CASES / "flow_timing_met.rpt") == {"setup": 0.1295, "hold": 0.3789}


def test_negative_setup_in_swapped_order():
    assert flow.worst_slacks(CASES / "flow_timing_swapped.rpt") == {"setup": -0.0501, "hold": 0.1111}


@pytest.mark.parametrize("name", ["flow_timing_garbled.rpt", "flow_timing_no_hold.rpt",
                                  "flow_timing_untimed.rpt", "flow_timing_infinite.rpt",
                                  "flow_timing_missing.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(CASES / name)


def test_worst_of_takes_the_smallest_in_either_order():
    first = {"slow": {"setup": 0.13, "hold": 0.38}, "fast": {"setup": 0.19, "hold": -0.02}}
    second = {"fast": {"hold": -0.02, "setup": 0.19}, "slow": {"hold": 0.38, "setup": 0.13}}
    assert flow.worst_of(first) == (-0.02, "fast", "hold")
    assert flow.worst_of(second) == (-0.02, "fast", "hold")


def test_worst_of_nothing_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_of({})


# ----------------------------------------------------------------- metrics
def test_route_violations_read():
    assert flow.metric(CASES / "flow_route.json", "detailedroute__route__drc_errors", count=True) == 3


@pytest.mark.parametrize("name, key", [
    ("flow_route_garbled.json", "detailedroute__route__drc_errors"),
    ("flow_route.json", "finish__design__instance__count__stdcell"),
    ("flow_route_fraction.json", "detailedroute__route__drc_errors"),
    ("flow_route_fraction.json", "finish__design__instance__area__stdcell"),
    ("flow_route_missing.json", "detailedroute__route__drc_errors"),
])
def test_bad_metric_fails(name, key):
    with pytest.raises(flow.ReportError):
        flow.metric(CASES / name, key, count=key.endswith("errors"))


# ----------------------------------------------------------------- slow derate
def square_chain(delay, stages=6, vdd=1.0, edge=50e-12, step=1e-12, stop=8e-9):
    """Input and last node of a chain whose stages each take `delay`."""
    def level(t):
        value = 0.0
        for start, rising in ((1e-9, True), (4e-9, False)):
            share = min(max((t - start) / edge, 0.0), 1.0)
            value = value + share * vdd if rising else value - share * vdd
        return value

    times = [k * step for k in range(int(stop / step) + 1)]
    first = [level(t) for t in times]
    last = [level(t - stages * delay) for t in times]
    return times, first, last


def test_stage_delay_known_answer():
    times, first, last = square_chain(40e-12)
    assert derate.stage_delay(times, first, last, 6, 1.0) == pytest.approx(40e-12, rel=0.01)


def test_stage_delay_swapped_nodes_fail():
    times, first, last = square_chain(40e-12)
    with pytest.raises(MeasurementError):
        derate.stage_delay(times, last, first, 6, 1.0)


def test_stage_delay_without_edges_fails():
    times = [k * 1e-12 for k in range(1000)]
    with pytest.raises(MeasurementError):
        derate.stage_delay(times, [0.0] * 1000, [1.0] * 1000, 6, 1.0)


def test_odd_chain_fails():
    times, first, last = square_chain(40e-12)
    with pytest.raises(MeasurementError):
        derate.stage_delay(times, first, last, 5, 1.0)


def test_largest_ratio_in_either_order():
    assert derate.largest_ratio({"cold": 53.0, "hot": 51.0}, 41.5) == ("cold", pytest.approx(53.0 / 41.5))
    assert derate.largest_ratio({"hot": 51.0, "cold": 53.0}, 41.5) == ("cold", pytest.approx(53.0 / 41.5))


@pytest.mark.parametrize("delays, reference", [({}, 41.5), ({"cold": 53.0}, 0.0)])
def test_largest_ratio_bad_input_fails(delays, reference):
    with pytest.raises(MeasurementError):
        derate.largest_ratio(delays, reference)
