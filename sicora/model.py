# ---------------------------------------------------------------------------
# sicora/model.py   Real-number model runs in Icarus and their spectrum
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from sicora import model_params
from sicora.spice import workdir

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "sicora_model.sv", ROOT / "model" / "model_bench.sv"]
RTL_SOURCES = [ROOT / "rtl" / "sar_control.sv", ROOT / "rtl" / "clock_gates.sv"]

TONE_SAMPLES = 128
TONE_CYCLES = 13
TONE_AMPLITUDE_V = 0.85          # 1.7 Vpp differential
TONE_PHASE = 0.3                 # rad, keeps samples off the zero crossings
RUN_LIMIT_S = 300                # a model run takes well under a second


class MeasurementError(ValueError):
    pass


# ---------------------------------------------------------------- inputs
def tone(samples=TONE_SAMPLES, cycles=TONE_CYCLES, amplitude=TONE_AMPLITUDE_V, phase=TONE_PHASE):
    """Differential input of each sample of a coherent tone (V)."""
    return [amplitude * math.sin(2 * math.pi * cycles * n / samples + phase) for n in range(samples)]


# ---------------------------------------------------------------- runs
def compile_bench(folder, control=None):
    """Model and bench with the control's RTL, or the given control sources."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasurementError("iverilog or vvp not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    sources = MODEL_SOURCES + list(control or RTL_SOURCES)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise MeasurementError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def run(binary, params_path, inputs, seed, folder, name="model"):
    """Codes and comparison counts of the inputs, one frame each."""
    folder = Path(folder)
    input_path = folder / f"{name}_inputs.txt"
    code_path = folder / f"{name}_codes.txt"
    input_path.write_text("".join(f"{value:.9f}\n" for value in inputs))
    code_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+inputs={input_path}",
                           f"+codes={code_path}", f"+seed={int(seed)}"],
                          capture_output=True, text=True, timeout=RUN_LIMIT_S)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasurementError(f"model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    words = read_codes(code_path)
    if len(words) != len(inputs):
        raise MeasurementError(f"{len(words)} codes for {len(inputs)} inputs")
    return words


def run_at_corner(setup, inputs, name):
    """Block runs at the setup's corner, their parameter file, then the model on the inputs.

    Returns the parameters and the (code, comparisons) of each input.
    """
    folder = workdir()
    params = model_params.measure(setup)
    params_path = folder / "model_params.txt"
    model_params.write(params_path, params)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    return params, run(compile_bench(folder), params_path, inputs, seed, folder, name)


def read_codes(path):
    """(code, comparisons) of each line of a code file."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no code file")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            code, steps = (int(field) for field in fields)
        except ValueError as exc:
            raise MeasurementError(f"{path}:{number}: unreadable line '{line}'") from exc
        if not (0 <= code <= 511 and 1 <= steps <= 8):
            raise MeasurementError(f"{path}:{number}: code {code} or steps {steps} out of range")
        words.append((code, steps))
    if not words:
        raise MeasurementError(f"{path}: no codes")
    return words


# ---------------------------------------------------------------- spectrum
def power_spectrum(codes, cycles):
    """Power of each bin of the codes' spectrum, DC removed; no window (coherent tone)."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
        raise MeasurementError("too few or unreadable codes for a spectrum")
    if not 0 < cycles < len(values) // 2:
        raise MeasurementError(f"tone bin {cycles} outside the spectrum")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    spectrum[0] = 0.0
    if spectrum[cycles] <= 0 or spectrum[cycles] < spectrum.max() * 0.5:
        raise MeasurementError(f"bin {cycles} is not the tone")
    return spectrum


def sndr_db(codes, cycles=TONE_CYCLES):
    spectrum = power_spectrum(codes, cycles)
    rest = spectrum.sum() - spectrum[cycles]
    if rest <= 0:
        raise MeasurementError("no noise or distortion at all: not a quantized record")
    return 10 * math.log10(spectrum[cycles] / rest)


def sfdr_db(codes, cycles=TONE_CYCLES):
    spectrum = power_spectrum(codes, cycles)
    spurs = np.delete(spectrum, [0, cycles])
    return 10 * math.log10(spectrum[cycles] / spurs.max())


def enob(sndr):
    return (sndr - 1.76) / 6.02


def code_gap(model_codes, circuit_codes):
    """Largest code difference over inputs that both converted."""
    if len(model_codes) != len(circuit_codes) or not model_codes:
        raise MeasurementError("code lists differ in length or are empty")
    if any(code is None for code in model_codes):
        raise MeasurementError("model gave no code for an input")
    if any(code is None for code in circuit_codes):
        raise MeasurementError("the circuit gave no code for an input")
    return max(abs(a - b) for a, b in zip(model_codes, circuit_codes))
