#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/datasheet.py   datasheet tables and plots from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import contextlib
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sicora import model  # noqa: E402

CONFIG = ROOT / "signoff" / "sicora.toml"
SAMPLE = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[\d.]+)_sample_(?P<sample>\d+)$")
ERROR_LINE = re.compile(r"^\* error\s+(?P<name>\S+)\s+(?P<vin>\S+)\s+(?P<error>[-+]?[\d.]+) LSB$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")
CORNER_ORDER = ("tt", "slow", "fast")
POWER_PARTS = [("pump_uw", "boost pump"), ("logic_uw", "control logic"), ("detector_uw", "level detector"),
               ("clock_buffers_uw", "clock buffers"), ("enables_uw", "step enables"),
               ("vref_uw", "reference"), ("dac_uw", "DAC drivers"), ("switches_uw", "sampling switches"),
               ("interface_uw", "interface buffers"), ("vcm_uw", "common-mode source"),
               ("clock_uw", "bench clock source")]


class DatasheetError(ValueError):
    pass


# ---------------------------------------------------------------- limits
def rows_of(config=CONFIG):
    """Each spec row of the configuration and its includes: limits, unit and words."""
    rows = {}
    text = tomllib.loads(Path(config).read_text())
    for include in [text.get("include")] if text.get("include") else []:
        rows.update(rows_of(ROOT / include))
    for spec in text.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "printed"
    return text + (" (stretch)" if spec.get("stretch") else "")


def source_of(row, netlist):
    """Model, schematic or extracted, as the row's figure was made."""
    if row == "model_agreement":
        return "model against schematic"
    if row.startswith("model_"):
        return "model"
    if netlist == "configured" and row.startswith("logic_"):
        return "model (logic bench)"
    if netlist == "configured" and row.startswith("flow_"):
        return "extracted (routed logic)"
    if netlist not in ("schematic", "extracted"):
        raise DatasheetError(f"row {row}: netlist '{netlist}' is neither schematic nor extracted")
    return netlist


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no values file")
    with open(path, newline="") as handle:
        entries = list(csv.DictReader(handle))
    if not entries or set(entries[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not a values file")
    for entry in entries:
        try:
            entry["value"] = float(entry["value"])
        except ValueError as exc:
            raise DatasheetError(f"{path}: unreadable value in {entry}") from exc
    return entries


def values_table(entries, specs):
    """reStructuredText list-table of every figure of the run."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 14 12 8 22 14", "",
             "   * - Row", "     - Condition", "     - Value", "     - Unit", "     - Limit", "     - Source"]
    for entry in entries:
        spec = specs.get(entry["row"])
        if spec is None:
            raise DatasheetError(f"row {entry['row']} is in no configuration")
        lines += [f"   * - {entry['row']}", f"     - {entry['where']}", f"     - {entry['value']:g}",
                  f"     - {entry['unit'] or '-'}", f"     - {limit_text(spec)}",
                  f"     - {source_of(entry['row'], entry['netlist'])}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- run folders
def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def conversion_errors(spec_dir):
    """Signed error of each test input at each corner: {corner: [(vin, error)]}."""
    errors = {}
    for corner in CORNER_ORDER:
        log = spec_dir / "convert" / corner / "command.log"
        if not log.exists():
            raise DatasheetError(f"{log}: no conversion log")
        points = [(float(m.group("vin")), float(m.group("error")))
                  for m in map(ERROR_LINE.match, log.read_text().splitlines()) if m]
        if len(points) != 12:
            raise DatasheetError(f"{log}: {len(points)} errors, 12 expected")
        errors[corner] = points
    return errors


def window_samples(spec_dir):
    """Signed window width of each mismatch sample: {temperature: [mV]}."""
    widths = {}
    for folder in sorted((spec_dir / "window").iterdir()):
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        found = figures(folder / "command.log")
        if "width_mv" not in found:
            raise DatasheetError(f"{folder}: no width_mv")
        widths.setdefault(float(match.group("temp")), []).append(found["width_mv"])
    if not widths:
        raise DatasheetError(f"{spec_dir / 'window'}: no mismatch samples")
    return widths


def power_split(spec_dir):
    found = figures(spec_dir / "power" / "tt" / "post.log")
    missing = [name for name, _ in POWER_PARTS + [("total_uw", "")] if name not in found]
    if missing:
        raise DatasheetError(f"power log lacks {missing}")
    return [(label, found[name]) for name, label in POWER_PARTS], found["total_uw"]


def tone_codes(spec_dir, corner):
    words = model.read_codes(spec_dir / "model" / corner / "tone_codes.txt")
    return [code for code, _ in words]


# ---------------------------------------------------------------- plots
@contextlib.contextmanager
def plot(path, title, label):
    """Axes of one small datasheet figure, titled with the run and saved on leaving."""
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    try:
        yield axes
        axes.set_title(f"{title}\n{label}", fontsize=8)
        figure.tight_layout()
        figure.savefig(path)
    finally:
        plt.close(figure)


def plot_errors(errors, path, label):
    with plot(path, "Conversion error of the test inputs", label) as axes:
        for corner, points in errors.items():
            points = sorted(points)
            axes.plot([v for v, _ in points], [e for _, e in points], "o-", ms=4, label=corner)
        for bound in (-1.5, -1.25, 1.25, 1.5):
            axes.axhline(bound, color="grey", lw=0.6, ls="--" if abs(bound) == 1.5 else ":")
        axes.set_xlabel("differential input (V)")
        axes.set_ylabel("error after fit (LSB)")
        axes.legend(fontsize=7)


def plot_window(widths, path, label):
    with plot(path, "Window with mismatch, slow, 1.0 V", label) as axes:
        for temp, values in sorted(widths.items()):
            axes.hist(values, bins=16, range=(-8, 16), alpha=0.6, label=f"{temp:g} C, {len(values)} samples")
        for bound in (-1.75, 8.75):
            axes.axvline(bound, color="grey", lw=0.8, ls="--")
        axes.set_xlabel("signed window width (mV)")
        axes.set_ylabel("samples")
        axes.legend(fontsize=7)


def plot_spectrum(codes, path, label):
    import numpy as np
    spectrum = model.power_spectrum(codes, model.TONE_CYCLES)
    decibels = 10 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[model.TONE_CYCLES])
    with plot(path, "Model spectrum of the 1.7 Vpp tone, 128 samples", label) as axes:
        axes.plot(np.arange(len(decibels))[1:] * 10.0 / len(codes), decibels[1:], "-", lw=0.8)
        axes.set_ylim(-100, 5)
        axes.set_xlabel("frequency (MHz), 10 MS/s")
        axes.set_ylabel("power (dBc)")


def plot_power(parts, total, path, label):
    shown = [(name, value) for name, value in parts if value > 0]
    with plot(path, f"Power at tt, total {total:.1f} uW", label) as axes:
        axes.barh([name for name, _ in shown][::-1], [value for _, value in shown][::-1])
        axes.set_xlabel("power (uW)")
        axes.tick_params(labelsize=7)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off output folder, such as build/signoff/sicora")
    parser.add_argument("--label", required=True, help="name of the run for captions")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()

    run = Path(arguments.run)
    spec_dir = run / "spec"
    out = Path(arguments.out)
    entries = read_values(spec_dir / "values.csv")
    table = values_table(entries, rows_of())
    header = (f".. Generated by scripts/datasheet.py from spec/values.csv of the {arguments.label}.\n"
              ".. Do not edit; rerun the generator on a new sign-off run.\n\n")
    (out / "datasheet_values.rst").write_text(header + table)

    plot_errors(conversion_errors(spec_dir), out / "datasheet_error.png", arguments.label)
    plot_window(window_samples(spec_dir), out / "datasheet_window.png", arguments.label)
    plot_spectrum(tone_codes(spec_dir, "tt"), out / "datasheet_spectrum.png", arguments.label)
    parts, total = power_split(spec_dir)
    plot_power(parts, total, out / "datasheet_power.png", arguments.label)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, model.MeasurementError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
