# ---------------------------------------------------------------------------
# tests/test_sampling.py   tests of the sampling measurements
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from sicora import sampling
from sicora.spice import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def tone(count, cycles, amplitude=1.0, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * cycles * n / count + phase) for n in range(count)]


# ---------------------------------------------------------------- rail start-up
def test_settle_time_of_an_exponential_rail():
    times, (rail,) = sampling.columns(read_wrdata(CASES / "sampling_rail.dat"), 1)
    expected = 100e-9 * math.log(2.2 / (2.2 - 2.04))
    assert sampling.settle_time(times, rail, 2.04, 0.0) == pytest.approx(expected, rel=2e-3)
    assert sampling.settle_time(times, rail, 2.04, 50e-9) == pytest.approx(expected - 50e-9, rel=3e-3)


def test_settle_time_takes_the_last_dip():
    times = [i * 1e-9 for i in range(100)]
    rail = [2.1 if 20 <= i < 40 or i >= 60 else 1.5 for i in range(100)]
    assert sampling.settle_time(times, rail, 2.0, 0.0) == pytest.approx(59.833e-9, rel=1e-3)


def test_settle_time_fails_when_the_rail_ends_low():
    times = [i * 1e-9 for i in range(100)]
    rail = [2.1 if i < 90 else 1.9 for i in range(100)]
    with pytest.raises(sampling.MeasurementError):
        sampling.settle_time(times, rail, 2.0, 0.0)


def test_settle_time_fails_on_nan():
    times = [i * 1e-9 for i in range(10)]
    rail = [2.1] * 5 + [math.nan] + [2.1] * 4
    with pytest.raises(sampling.MeasurementError):
        sampling.settle_time(times, rail, 2.0, 0.0)


def test_garbled_rail_file_fails():
    with pytest.raises(sampling.MeasurementError):
        sampling.columns(read_wrdata(CASES / "sampling_rail_garbled.dat"), 1)


def test_ripple_and_mean_of_a_sine():
    times = [i * 1e-10 for i in range(1001)]
    rail = [2.0 + 0.02 * math.sin(2 * math.pi * t / 10e-9) for t in times]
    assert sampling.ripple(times, rail, 0.0, 100e-9) == pytest.approx(0.04, rel=1e-3)
    assert sampling.mean(times, rail, 0.0, 100e-9) == pytest.approx(2.0, abs=1e-6)


def test_ripple_window_without_points_fails():
    with pytest.raises(sampling.MeasurementError):
        sampling.ripple([0.0, 1.0], [1.0, 1.0], 2.0, 3.0)


# ---------------------------------------------------------------- spectrum
def test_sfdr_of_a_third_harmonic():
    main = tone(128, 13)
    third = tone(128, 39, amplitude=10 ** (-70 / 20), phase=1.1)
    assert sampling.sfdr_db([a + b for a, b in zip(main, third)], 13) == pytest.approx(70.0, abs=0.01)


def test_sfdr_picks_the_larger_of_two_spurs_in_both_orders():
    main = tone(128, 13)
    for low, high in ((26, 39), (39, 26)):
        spurs = [a + b for a, b in zip(tone(128, low, 10 ** (-80 / 20)), tone(128, high, 10 ** (-60 / 20)))]
        assert sampling.sfdr_db([a + b for a, b in zip(main, spurs)], 13) == pytest.approx(60.0, abs=0.01)


def test_sfdr_of_a_spur_at_nyquist():
    main = tone(128, 13)
    spur = [10 ** (-60 / 20) * (-1) ** n for n in range(128)]
    assert sampling.sfdr_db([a + b for a, b in zip(main, spur)], 13) == pytest.approx(57.0, abs=0.02)


def test_sfdr_ignores_offset():
    samples = [0.45 + s for s in tone(128, 13, phase=0.0)]
    third = tone(128, 39, amplitude=1e-3)
    assert sampling.sfdr_db([a + b for a, b in zip(samples, third)], 13) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("samples, cycles", [
    (tone(8, 1), 1),
    (tone(128, 16), 16),
    (tone(128, 13)[:127] + [math.nan], 13),
    ([0.0] * 128, 13),
])
def test_sfdr_refuses_bad_records(samples, cycles):
    with pytest.raises(sampling.MeasurementError):
        sampling.sfdr_db(samples, cycles)


# ---------------------------------------------------------------- waveforms
def test_value_at_interpolates_and_refuses_outside():
    assert sampling.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 1.5) == pytest.approx(2.5)
    with pytest.raises(sampling.MeasurementError):
        sampling.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


# ---------------------------------------------------------------- device stress
def walker_case():
    return (CASES / "sampling_hierarchy.spice").read_text()


def test_lv_devices_follow_the_hierarchy():
    devices = sampling.lv_devices(walker_case(), "xtop vin vout enable vb vdd 0 outer\n")
    assert [d[0] for d in devices] == ["xtop.xa.xmn", "xtop.xa.xmp", "xtop.xb.xmn", "xtop.xb.xmp", "xtop.xms"]
    assert devices[0] == ("xtop.xa.xmn", "sg13_lv_nmos", "vin", "enable", "xtop.xa.mid", "0")
    assert devices[1][5] == "vdd"
    assert devices[2][2] == "xtop.x"
    assert devices[4] == ("xtop.xms", "sg13_lv_nmos", "vout", "enable", "vin", "0")


def test_lv_devices_refuse_a_short_port_list():
    with pytest.raises(sampling.MeasurementError):
        sampling.lv_devices((CASES / "sampling_ports_garbled.spice").read_text(), "xtop a b c vdd 0 outer\n")


def test_lv_devices_refuse_an_empty_selection():
    with pytest.raises(sampling.MeasurementError):
        sampling.lv_devices(walker_case(), "xtop a b c d vdd 0 missing\n")


def test_stress_pairs_are_distinct_and_hold_the_bulk():
    devices = [("m1", "sg13_lv_nmos", "a", "g", "b", "0"), ("m2", "sg13_lv_nmos", "b", "g", "a", "0"),
               ("m3", "sg13_lv_nmos", "g", "g", "0", "0")]
    assert sampling.stress_pairs(devices) == [("b", "g"), ("a", "g"), ("a", "b"),
                                              ("0", "g"), ("0", "a"), ("0", "b")]


def test_boosted_gate_over_a_grounded_bulk_is_the_worst():
    devices = [("xms", "sg13_lv_nmos", "vout", "g", "vin", "0")]
    values = {("g", "vin"): 1.15, ("g", "vout"): 1.2, ("vin", "vout"): 0.9,
              ("0", "g"): 2.07, ("0", "vout"): 0.9, ("0", "vin"): 0.9}
    assert sampling.worst_stress(devices, values) == (2.07, "xms", "gb")


def test_bulk_pairs_follow_a_well_tied_to_the_source():
    devices = sampling.lv_devices((CASES / "sampling_well.spice").read_text(), "xw vin vout g well 0 well_switch\n")
    assert devices == [("xw.xms", "sg13_lv_nmos", "vout", "g", "vin", "well")]
    assert ("g", "well") in sampling.stress_pairs(devices)


@pytest.mark.parametrize("first, second", [(1.2, 1.7), (1.7, 1.2)])
def test_worst_stress_in_both_orders(first, second):
    devices = [("m1", "sg13_lv_nmos", "d1", "g", "0", "0"), ("m2", "sg13_lv_pmos", "d2", "g", "vdd", "vdd")]
    values = {("0", "g"): 0.5, ("d1", "g"): 0.3, ("0", "d1"): first,
              ("g", "vdd"): 0.4, ("d2", "g"): second, ("d2", "vdd"): 0.1}
    volts, path, terminals = sampling.worst_stress(devices, values)
    assert volts == max(first, second)
    assert (path, terminals) == (("m1", "ds") if first > second else ("m2", "gd"))


@pytest.mark.parametrize("first, second", [(1.3, 1.6), (1.6, 1.3)])
def test_worst_bulk_pair_in_both_orders(first, second):
    devices = [("m1", "sg13_lv_nmos", "d1", "g1", "s1", "w1"), ("m2", "sg13_lv_nmos", "d2", "g2", "s2", "w2")]
    values = {}
    for index, (drain, gate, source, bulk) in enumerate((("d1", "g1", "s1", "w1"), ("d2", "g2", "s2", "w2"))):
        for pair in ((gate, source), (gate, drain), (drain, source), (gate, bulk), (drain, bulk), (source, bulk)):
            values[tuple(sorted(pair))] = 0.2
    values[("d1", "w1")] = first
    values[("s2", "w2")] = second
    volts, path, terminals = sampling.worst_stress(devices, values)
    assert volts == max(first, second)
    assert (path, terminals) == (("m1", "db") if first > second else ("m2", "sb"))


def test_worst_stress_refuses_a_missing_or_nan_pair():
    devices = [("m1", "sg13_lv_nmos", "d", "g", "s", "0")]
    complete = {("g", "s"): 0.5, ("d", "g"): 0.5, ("d", "s"): 0.2,
                ("0", "g"): 0.5, ("0", "d"): 0.5, ("0", "s"): 0.1}
    assert sampling.worst_stress(devices, complete) == (0.5, "m1", "gs")
    for key in complete:
        with pytest.raises(sampling.MeasurementError):
            sampling.worst_stress(devices, {k: v for k, v in complete.items() if k != key})
    with pytest.raises(sampling.MeasurementError):
        sampling.worst_stress(devices, {**complete, ("0", "d"): math.nan})
