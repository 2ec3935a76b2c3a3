# ---------------------------------------------------------------------------
# tests/test_model.py   real-number model runs and spectrum figures
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from sicora import model

CASES = Path(__file__).resolve().parent / "cases"
LSB_V = 1.8 / 512


def tone_with_spurs(spurs, amplitude=200.0, samples=128, cycles=13):
    """Codes of a tone plus sines of the given (bin, amplitude)."""
    codes = []
    for n in range(samples):
        value = 256 + amplitude * math.sin(2 * math.pi * cycles * n / samples + 0.3)
        for bin_, size in spurs:
            value += size * math.sin(2 * math.pi * bin_ * n / samples + 1.1)
        codes.append(value)
    return codes


# ---------------------------------------------------------------- spectrum
def test_sndr_of_one_known_spur():
    assert model.sndr_db(tone_with_spurs([(39, 2.0)])) == pytest.approx(40.0, abs=0.01)


def test_sndr_falls_6_db_when_the_spur_doubles():
    assert model.sndr_db(tone_with_spurs([(39, 4.0)])) == pytest.approx(33.98, abs=0.01)


def test_sndr_sums_every_spur():
    expected = 10 * math.log10(200.0 ** 2 / (2.0 ** 2 + 1.0 ** 2))
    assert model.sndr_db(tone_with_spurs([(26, 2.0), (39, 1.0)])) == pytest.approx(expected, abs=0.01)


def test_sfdr_takes_the_largest_spur_in_either_order():
    assert model.sfdr_db(tone_with_spurs([(26, 2.0), (39, 1.0)])) == pytest.approx(40.0, abs=0.01)
    assert model.sfdr_db(tone_with_spurs([(26, 1.0), (39, 2.0)])) == pytest.approx(40.0, abs=0.01)


def test_wrong_tone_bin_fails():
    with pytest.raises(model.MeasurementError):
        model.sndr_db(tone_with_spurs([(39, 2.0)]), cycles=12)


def test_too_few_codes_fail():
    with pytest.raises(model.MeasurementError):
        model.sndr_db([256, 257, 255])


def test_enob_of_a_known_sndr():
    assert model.enob(55.94) == pytest.approx(9.0, abs=0.01)


def test_tone_is_coherent_and_full():
    samples = model.tone()
    assert len(samples) == 128
    assert max(samples) == pytest.approx(0.85, abs=0.005)
    assert sum(samples) == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- codes
def test_code_gap_in_either_order():
    assert model.code_gap([356, 100, 9], [356, 102, 9]) == 2
    assert model.code_gap([356, 102, 9], [356, 100, 9]) == 2


def test_code_gap_with_a_missing_code_fails():
    with pytest.raises(model.MeasurementError):
        model.code_gap([356, 100], [356, None])
    with pytest.raises(model.MeasurementError):
        model.code_gap([356], [356, 100])


def test_garbled_code_file_fails():
    with pytest.raises(model.MeasurementError, match="unreadable"):
        model.read_codes(CASES / "model_codes_garbled.txt")


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(model.MeasurementError):
        model.read_codes(tmp_path / "none.txt")


# ---------------------------------------------------------------- model runs
def test_model_gives_the_worked_decodes(tmp_path):
    binary = model.compile_bench(tmp_path)
    words = model.run(binary, CASES / "model_params_ideal.txt",
                      [100 * LSB_V, 101 * LSB_V, -32 * LSB_V, 0.0, 0.95, -0.95], 1, tmp_path)
    assert words == [(356, 7), (357, 8), (224, 4), (256, 1), (511, 8), (1, 8)]


def test_model_with_the_same_seed_repeats(tmp_path):
    params = (CASES / "model_params_ideal.txt").read_text()
    params = params.replace("noise_a_v 0.000000000e+00", "noise_a_v 2.000000000e-03")
    (tmp_path / "noisy.txt").write_text(params)
    binary = model.compile_bench(tmp_path)
    first = model.run(binary, tmp_path / "noisy.txt", model.tone(), 5, tmp_path)
    again = model.run(binary, tmp_path / "noisy.txt", model.tone(), 5, tmp_path)
    other = model.run(binary, tmp_path / "noisy.txt", model.tone(), 6, tmp_path)
    assert first == again
    assert first != other


def test_model_with_garbled_parameters_fails(tmp_path):
    binary = model.compile_bench(tmp_path)
    with pytest.raises(model.MeasurementError, match="unreadable"):
        model.run(binary, CASES / "model_params_garbled.txt", [0.0], 1, tmp_path)


def test_model_with_a_missing_parameter_fails(tmp_path):
    lines = (CASES / "model_params_ideal.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(line for line in lines if not line.startswith("thr_b")) + "\n")
    binary = model.compile_bench(tmp_path)
    with pytest.raises(model.MeasurementError, match="17 parameters"):
        model.run(binary, tmp_path / "short.txt", [0.0], 1, tmp_path)
