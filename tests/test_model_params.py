# ---------------------------------------------------------------------------
# tests/test_model_params.py   model parameter fits, noise and file
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from sicora import detector, detector_deck, model_params
from sicora.model_params import MeasurementError
from sicora.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
INPUTS = [-0.85 + 0.2125 * k for k in range(9)]


def example_params():
    return {name: 0.001 * (index + 1) for index, name in enumerate(model_params.NAMES)}


# ----------------------------------------------------------------- cubic fit
@pytest.mark.parametrize("gain, offset, cubic", [(0.9925, 2.0e-4, -1.2e-3), (1.03, -3.0e-4, 4.0e-3)])
def test_cubic_fit_recovers_a_known_polynomial(gain, offset, cubic):
    sampled = [gain * v + offset + cubic * v ** 3 for v in INPUTS]
    result = model_params.cubic_fit(INPUTS, sampled)
    assert result == pytest.approx((gain, offset, cubic), rel=1e-9, abs=1e-12)


def test_cubic_fit_keeps_the_sign_of_each_term():
    sampled = [0.99 * v - 1e-4 + 2e-3 * v ** 3 for v in INPUTS]
    mirrored = [0.99 * v + 1e-4 - 2e-3 * v ** 3 for v in INPUTS]
    gain, offset, cubic = model_params.cubic_fit(INPUTS, sampled)
    _, offset_mirrored, cubic_mirrored = model_params.cubic_fit(INPUTS, mirrored)
    assert offset == pytest.approx(-offset_mirrored) and offset < 0
    assert cubic == pytest.approx(-cubic_mirrored) and cubic > 0


def test_cubic_fit_refuses_a_sampler_it_cannot_describe():
    clipped = [0.99 * v + 5e-3 * v ** 5 / 0.85 ** 5 * (1 if v > 0 else 0) for v in INPUTS]
    with pytest.raises(MeasurementError):
        model_params.cubic_fit(INPUTS, clipped)


def test_cubic_fit_refuses_too_few_or_bad_points():
    with pytest.raises(MeasurementError):
        model_params.cubic_fit([0.0, 0.1, 0.2], [0.0, 0.1, 0.2])
    with pytest.raises(MeasurementError):
        model_params.cubic_fit(INPUTS, INPUTS[:-1])
    with pytest.raises(MeasurementError):
        model_params.cubic_fit(INPUTS, INPUTS[:-1] + [math.nan])
    with pytest.raises(MeasurementError):
        model_params.cubic_fit(INPUTS, [-v for v in INPUTS])


# ----------------------------------------------------------------- attenuation
def test_attenuation_in_both_directions():
    move = 0.9 * 0.25
    sampled = [-0.6, -0.2, 0.0, 0.2, 0.6]
    decided = [-1, -1, 0, +1, +1]
    residues = [s - d * 0.97 * move for s, d in zip(sampled, decided)]
    assert model_params.attenuation(sampled, residues, decided, move) == pytest.approx(0.97)


def test_attenuation_refuses_a_step_against_the_decision():
    with pytest.raises(MeasurementError):
        model_params.attenuation([0.3, 0.5], [0.52, 0.28], [+1, +1], 0.225)


def test_attenuation_needs_two_moved_frames():
    with pytest.raises(MeasurementError):
        model_params.attenuation([0.0, 0.3], [0.0, 0.08], [0, +1], 0.225)


def test_attenuation_refuses_a_factor_of_two():
    with pytest.raises(MeasurementError):
        model_params.attenuation([0.3, 0.5], [0.3 - 0.45, 0.5 - 0.45], [+1, +1], 0.225)


def test_directions_need_both_latches():
    flags = {"ua": [True, True, False, False], "ub": [True, True, True, False],
             "da": [False, False, False, True], "db": [False, False, False, True]}
    flags["ua"][1] = True
    flags["ub"][1] = False
    assert model_params.directions(flags) == [+1, 0, 0, -1]


# ----------------------------------------------------------------- noise
def spectrum(density, low=1e6, high=2e12, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    frequencies = [low * 10 ** (k / per_decade) for k in range(count)]
    return frequencies, [density(f) for f in frequencies]


def test_white_noise_over_a_window():
    frequencies, density = spectrum(lambda f: 10e-9)
    rms = model_params.boxcar_noise_rms(frequencies, density, 200e-12)
    assert rms == pytest.approx(10e-9 / math.sqrt(2 * 200e-12), rel=1e-2)
    assert model_params.boxcar_noise_rms(frequencies, density, 400e-12) == pytest.approx(rms / math.sqrt(2),
                                                                                          rel=1e-2)


def test_flicker_noise_over_the_band():
    # with a window far shorter than the band the sinc is flat, and K/f integrates to K ln(high/low)
    frequencies, density = spectrum(lambda f: math.sqrt(1e-10 / f))
    low, high = model_params.NOISE_BAND
    rms = model_params.boxcar_noise_rms(frequencies, density, 1e-16)
    assert rms == pytest.approx(math.sqrt(1e-10 * math.log(high / low)), rel=1e-3)


def test_noise_spectrum_must_cover_the_band():
    frequencies, density = spectrum(lambda f: 10e-9, low=1e8)
    with pytest.raises(MeasurementError):
        model_params.boxcar_noise_rms(frequencies, density, 200e-12)


def test_noise_spectrum_must_be_clean():
    frequencies, density = spectrum(lambda f: 10e-9)
    with pytest.raises(MeasurementError):
        model_params.boxcar_noise_rms(frequencies, density[:-1], 200e-12)
    with pytest.raises(MeasurementError):
        model_params.boxcar_noise_rms(frequencies, density[:5] + [-1e-9] + density[6:], 200e-12)
    with pytest.raises(MeasurementError):
        model_params.boxcar_noise_rms(frequencies[::-1], density, 200e-12)
    with pytest.raises(MeasurementError):
        model_params.boxcar_noise_rms(frequencies, density, 0.0)


def ramps(clock_fall, output_rise, vdd=1.2, step=1e-12, stop=3e-9):
    """Latch clock falling at clock_fall and output common mode ramping 1 V/ns from output_rise."""
    times = [k * step for k in range(int(stop / step) + 1)]
    clock_bar = [vdd if t < clock_fall else max(0.0, vdd - (t - clock_fall) * 1e11) for t in times]
    output = [max(0.0, (t - output_rise) * 1e9) for t in times]
    return times, clock_bar, output


def test_integration_window_from_clock_to_outputs():
    times, clock_bar, output = ramps(1.0e-9, 1.1e-9)
    start, end = model_params.integration_window(times, clock_bar, output, output, 1.2)
    assert start == pytest.approx(1.0e-9 + 6e-12, abs=1e-13)
    assert end == pytest.approx(1.1e-9 + 0.3e-9, abs=1e-13)


def test_integration_window_needs_a_falling_clock():
    times, clock_bar, output = ramps(1.0e-9, 1.1e-9)
    with pytest.raises(MeasurementError):
        model_params.integration_window(times, [1.2 - v for v in clock_bar], output, output, 1.2)
    with pytest.raises(MeasurementError):
        model_params.integration_window(times, clock_bar, [0.0] * len(times), [0.0] * len(times), 1.2)


# ----------------------------------------------------------------- latch noise runs
def fake_noise_runs(monkeypatch, tmp_path, noise_file=None):
    vdd = 1.2
    times, clock_bar, output = ramps(2.2e-9, 2.3e-9, vdd)

    def fake_run(deck_text, name):
        if name.endswith("latch"):
            rows = []
            for t, clock, out in zip(times, clock_bar, output):
                values = [clock] + [1.1, 0.4, 0.4, out, out] * 2
                rows.append(" ".join(f"{v:.9e}" for v in [t] + values))
            (tmp_path / f"{name}.dat").write_text("\n".join(rows) + "\n")
        else:
            frequencies, density = spectrum(lambda f: 7e-9)
            text = "".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequencies, density))
            for latch in ("a", "b"):
                (tmp_path / f"{name}_{latch}.dat").write_text(text)
            if noise_file:
                (tmp_path / f"{name}_b.dat").write_text(noise_file.read_text())
        return {"bench_done": 1.0}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_params, "run", fake_run)

    class Setup:
        header, corner = "* header", {"vdd": vdd}
        netlist = "XM20 p1_a inp tail_a vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1"
    return Setup()


def test_latch_noise_from_fake_runs(monkeypatch, tmp_path):
    setup = fake_noise_runs(monkeypatch, tmp_path)
    units = [(1, "3.6e-6", "3.6e-6")] * 128
    result = model_params.latch_noise(setup, 0.33, units, "t_")
    window = 0.3e-9 + 0.1e-9 - 6e-12
    expected = math.sqrt(2) * 7e-9 / math.sqrt(2 * window)
    assert result["noise_a_v"] == pytest.approx(expected, rel=2e-2)
    assert result["noise_b_v"] == pytest.approx(expected, rel=2e-2)


def test_latch_noise_fails_on_a_garbled_spectrum(monkeypatch, tmp_path):
    setup = fake_noise_runs(monkeypatch, tmp_path, CASES / "model_noise_garbled.dat")
    with pytest.raises(SimulationError):
        model_params.latch_noise(setup, 0.33, [(1, "3.6e-6", "3.6e-6")], "t_")


def test_input_device_taken_from_the_netlist():
    netlist = "XM19 tail_a clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1\n" \
              "XM20 p1_a inp tail_a vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1\n" \
              "XM21 p2_a inn tail_a vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1\n"
    assert model_params.input_device(netlist) == "sg13_lv_pmos w=8u l=0.54u ng=4 m=1"
    with pytest.raises(MeasurementError):
        model_params.input_device(netlist.replace("inp", "inn"))


# ----------------------------------------------------------------- array
def test_array_units_of_the_generated_netlist():
    units = model_params.array_units((Path(model_params.CDAC_SPICE)).read_text())
    counts = [sum(1 for group, _, _ in units if group == k) for k in range(1, 9)]
    assert counts == [64, 32, 16, 8, 4, 2, 1, 1]


def test_array_units_need_every_group():
    text = "\n".join(f"XCp{k}_1 topp botp{k} cap_cmim w=3.6e-6 l=3.6e-6 m=1" for k in range(1, 8))
    with pytest.raises(MeasurementError):
        model_params.array_units(text)


def test_capacitances_need_every_group(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = {f"group{k}_ff": 20.0 * 2 ** max(0, 7 - k) for k in range(1, 9)}
    figures["bench_done"] = 1.0
    monkeypatch.setattr(model_params, "run", lambda deck, name: dict(figures))

    class Setup:
        header, netlist, corner = "* header", "* cells", {"vdd": 1.2}
    groups, _ = model_params.capacitances(Setup(), "t_array")
    assert groups[0] == 1280.0 and groups[-1] == 20.0
    del figures["group3_ff"]
    with pytest.raises(MeasurementError):
        model_params.capacitances(Setup(), "t_array")


# ----------------------------------------------------------------- residues
def test_residue_read_before_the_next_edge():
    vdd = 1.2
    frame = detector_deck.frames(1)[0]
    times = [k * 5e-12 for k in range(int((frame.evaluate + 2 * detector_deck.PERIOD) / 5e-12))]
    clock = [vdd if (t - detector_deck.FIRST_EDGE) % detector_deck.PERIOD < detector_deck.PERIOD / 2
             else 0.0 for t in times]
    moved = frame.evaluate + 1e-9
    topp = [0.55 if t < moved else 0.45 for t in times]
    topn = [0.35 if t < moved else 0.45 for t in times]
    result = detector_deck.Run([200.0], [200.0], {}, times, {"clk": clock, "topp": topp, "topn": topn},
                               [frame])
    assert model_params.residues(result, vdd) == pytest.approx([0.0], abs=1e-9)
    assert model_params.common_mode(result, 0, vdd) == pytest.approx(0.45)


def test_residue_fails_past_the_waveform():
    vdd = 1.2
    frame = detector_deck.frames(1)[0]
    times = [k * 5e-12 for k in range(int(frame.read / 5e-12))]
    clock = [vdd if (t - detector_deck.FIRST_EDGE) % detector_deck.PERIOD < detector_deck.PERIOD / 2
             else 0.0 for t in times]
    flat = [0.45] * len(times)
    result = detector_deck.Run([0.0], [0.0], {}, times, {"clk": clock, "topp": flat, "topn": flat}, [frame])
    with pytest.raises(detector.MeasurementError):
        model_params.residues(result, vdd)


# ----------------------------------------------------------------- parameter file
def test_write_and_read_round_trip(tmp_path):
    params = example_params()
    params["sample_offset_v"] = -2.5597312345e-05
    model_params.write(tmp_path / "params.txt", params)
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert [line.split()[0] for line in lines] == model_params.NAMES
    assert lines[12] == "sample_offset_v -2.559731235e-05"
    assert model_params.read(tmp_path / "params.txt") == pytest.approx(params, rel=1e-9)


def test_write_refuses_a_missing_name(tmp_path):
    params = example_params()
    del params["noise_b_v"]
    with pytest.raises(MeasurementError):
        model_params.write(tmp_path / "params.txt", params)


def test_read_refuses_a_missing_or_extra_line(tmp_path):
    params = example_params()
    model_params.write(tmp_path / "params.txt", params)
    lines = (tmp_path / "params.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    (tmp_path / "long.txt").write_text("\n".join(lines + ["window_v 3.5e-03"]) + "\n")
    (tmp_path / "twice.txt").write_text("\n".join(lines + lines[:1]) + "\n")
    for name in ("short.txt", "long.txt", "twice.txt", "absent.txt"):
        with pytest.raises(MeasurementError):
            model_params.read(tmp_path / name)


def test_read_refuses_a_garbled_value():
    with pytest.raises(MeasurementError):
        model_params.read(CASES / "model_params_bad_number.txt")


# ----------------------------------------------------------------- sampling deck
class DeckSetup:
    header, netlist, corner = "* header", "* cells", {"vdd": 1.2}


def test_moving_step_selected_at_the_comparison():
    deck = detector_deck.deck(DeckSetup(), [0.2, -0.2], "t", "t.dat", array="cdac_held", moving_step=2)
    plain = detector_deck.deck(DeckSetup(), [0.2, -0.2], "t", "t.dat", array="cdac_held")
    assert "step_enables.spice" in deck and "step_enables.spice" not in plain
    assert "xenables clk_logic up_a dn_a vss sel2 vss vss vss vss vss" in deck
    assert "ven2 en2_l 0 0" in plain and "ven2" not in deck
    stop = detector_deck.stop_time(2)
    assert f"tran 20p {stop + detector_deck.PERIOD:.6e} " in deck
    assert f"tran 20p {stop:.6e} " in plain


def test_moving_step_needs_a_whole_driver():
    with pytest.raises(ValueError):
        detector_deck.deck(DeckSetup(), [0.2, -0.2], "t", "t.dat", array="cdac_held", moving_step=1)
    with pytest.raises(ValueError):
        detector_deck.deck(DeckSetup(), [0.2, -0.2], "t", "t.dat", comparisons=2, moving_step=2)
