# ---------------------------------------------------------------------------
# tests/test_linearity.py   Fit line, errors, order and reach
# ---------------------------------------------------------------------------
import pytest

from sicora import linearity as lin
from sicora.linearity import LSB_V, MeasurementError


def ideal(vin, gain=1 / LSB_V, offset=256.0):
    return round(offset + gain * vin)


# ------------------------------------------------------------ bit words
def test_word_least_significant_first():
    assert lin.word([1.2, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.2], 1.2) == 257


def test_word_rejects_a_bit_between_rails():
    with pytest.raises(MeasurementError):
        lin.word([1.2, 0.6, 0.0], 1.2)


def test_word_rejects_no_bits():
    with pytest.raises(MeasurementError):
        lin.word([], 1.2)


# ------------------------------------------------------------ fit line
def fit_groups(gain, offset):
    low = [-0.8 + i * LSB_V / 4 for i in range(4)]
    high = [0.8 + i * LSB_V / 4 for i in range(4)]
    return (low, [offset + gain * v for v in low], high, [offset + gain * v for v in high])


def test_fit_recovers_gain_and_offset():
    line = lin.fit_line(*fit_groups(2 / LSB_V * 0.5 * 0.97, 255.0))
    assert line.gain == pytest.approx(0.97 / LSB_V, rel=1e-9)
    assert line.offset == pytest.approx(255.0, abs=1e-9)


def test_fit_catches_half_gain():
    line = lin.fit_line(*fit_groups(0.5 / LSB_V, 256.0))
    assert line.gain == pytest.approx(0.5 / LSB_V, rel=1e-6)
    assert line.gain != pytest.approx(1 / LSB_V, rel=0.1)


def test_fit_refuses_falling_codes():
    low, low_codes, high, high_codes = fit_groups(1 / LSB_V, 256.0)
    with pytest.raises(MeasurementError):
        lin.fit_line(low, high_codes, high, low_codes)


def test_fit_refuses_swapped_groups():
    low, low_codes, high, high_codes = fit_groups(1 / LSB_V, 256.0)
    with pytest.raises(MeasurementError):
        lin.fit_line(high, high_codes, low, low_codes)


def test_fit_refuses_missing_codes():
    low, low_codes, high, high_codes = fit_groups(1 / LSB_V, 256.0)
    with pytest.raises(MeasurementError):
        lin.fit_line(low, low_codes[:2], high, high_codes)


# ------------------------------------------------------------ errors
def test_errors_are_signed_and_in_lsb():
    line = lin.Line(gain=1 / LSB_V, offset=256.0)
    errors = lin.errors_lsb([0.0, 10 * LSB_V], [257, 264], line)
    assert errors == pytest.approx([1.0, -2.0])


def test_errors_refuse_unpaired():
    with pytest.raises(MeasurementError):
        lin.errors_lsb([0.0, 0.1], [256], lin.Line(1.0, 0.0))


# ------------------------------------------------------------ good conversions
def test_all_ordered_codes_count():
    inputs = [-0.5, 0.0, 0.5]
    assert lin.good_conversions(inputs, [ideal(v) for v in inputs]) == 3


def test_missing_and_out_of_range_codes_do_not_count():
    assert lin.good_conversions([-0.5, 0.0, 0.5], [None, 0, 400]) == 1


def test_a_code_out_of_order_does_not_count_in_either_order():
    inputs = [-0.5, 0.0, 0.5]
    assert lin.good_conversions(inputs, [100, 450, 400]) == 1
    assert lin.good_conversions(list(reversed(inputs)), [400, 450, 100]) == 1


# ------------------------------------------------------------ reach
def test_reach_of_an_ideal_line():
    assert lin.reach_v(lin.Line(gain=1 / LSB_V, offset=256.0)) == pytest.approx(255 * LSB_V)


def test_reach_takes_the_nearer_end_in_both_orders():
    assert lin.reach_v(lin.Line(gain=1 / LSB_V, offset=266.0)) == pytest.approx(245 * LSB_V)
    assert lin.reach_v(lin.Line(gain=1 / LSB_V, offset=246.0)) == pytest.approx(245 * LSB_V)


def test_reach_shrinks_with_gain():
    assert lin.reach_v(lin.Line(gain=2 / LSB_V, offset=256.0)) == pytest.approx(127.5 * LSB_V)


# ------------------------------------------------------------ strobes
PERIOD = 1 / 120e6
VDD = 1.2


def pulse(times, start, stop):
    return [VDD if start <= t < stop else 0.0 for t in times]


def strobe_waves(code, steps, valid_at, track_fall, span=200e-9, grid=0.25e-9):
    times = [i * grid for i in range(int(span / grid))]
    waves = {f"code{i}": [VDD * ((code >> i) & 1)] * len(times) for i in range(9)}
    waves.update({f"steps{i}": [VDD * ((steps >> i) & 1)] * len(times) for i in range(4)})
    waves["valid"] = pulse(times, valid_at, valid_at + PERIOD)
    waves["trk"] = pulse(times, 0.0, track_fall)
    return times, waves


def test_crossings_interpolate_and_keep_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    levels = [0.0, 1.0, 1.0, 0.0]
    assert lin.crossings(times, levels, 0.25, rising=True) == pytest.approx([0.25])
    assert lin.crossings(times, levels, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_refuse_unequal_columns():
    with pytest.raises(MeasurementError):
        lin.crossings([0.0, 1.0], [0.0], 0.5, rising=True)


def test_strobed_word_and_its_sampling_edge():
    times, waves = strobe_waves(357, 8, valid_at=120e-9, track_fall=40e-9)
    [(sampled_at, code, steps)] = lin.strobed_words(times, waves, VDD, PERIOD)
    assert (code, steps) == (357, 8)
    assert sampled_at == pytest.approx(40e-9, abs=0.3e-9)


def test_strobe_without_sampling_edge_fails():
    times, waves = strobe_waves(356, 7, valid_at=120e-9, track_fall=150e-9)
    with pytest.raises(MeasurementError):
        lin.strobed_words(times, waves, VDD, PERIOD)


def test_strobe_with_missing_wave_fails():
    times, waves = strobe_waves(356, 7, valid_at=120e-9, track_fall=40e-9)
    del waves["steps2"]
    with pytest.raises(MeasurementError):
        lin.strobed_words(times, waves, VDD, PERIOD)


def test_glitch_on_valid_fails():
    times, waves = strobe_waves(356, 7, valid_at=120e-9, track_fall=40e-9)
    waves["valid"] = pulse(times, 120e-9, 121e-9)
    with pytest.raises(MeasurementError):
        lin.strobed_words(times, waves, VDD, PERIOD)
