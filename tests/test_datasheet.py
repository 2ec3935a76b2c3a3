# ---------------------------------------------------------------------------
# tests/test_datasheet.py   datasheet tables and run-folder readings
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------- values
def test_values_table_marks_model_and_schematic_rows(tmp_path):
    values = write(tmp_path / "values.csv", HEADER + "model_sndr,slow,53.1,dB,schematic\n"
                                                     "power,tt,257.3,uW,schematic\n")
    table = datasheet.values_table(datasheet.read_values(values), datasheet.rows_of())
    model_part = table.split("* - model_sndr")[1].split("* - power")[0]
    power_part = table.split("* - power")[1]
    assert "- model\n" in model_part and "at least 52" in model_part
    assert "- schematic\n" in power_part and "at most 400" in power_part


def test_unknown_row_fails(tmp_path):
    values = write(tmp_path / "values.csv", HEADER + "nokit_row,tt,1,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no configuration"):
        datasheet.values_table(datasheet.read_values(values), datasheet.rows_of())


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "values.csv", HEADER + "power,tt,many,uW,schematic\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "other.csv", "a,b\n1,2\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_logic_and_flow_rows_name_their_source():
    assert datasheet.source_of("logic_bench", "configured") == "model (logic bench)"
    assert datasheet.source_of("flow_slack", "configured") == "extracted (routed logic)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of("power", "configured")


def test_unknown_netlist_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of("power", "guessed")
    assert datasheet.source_of("window_nominal", "extracted") == "extracted"


# ---------------------------------------------------------------- run folders
def conversion_log(errors):
    lines = ["* input vin_v code steps"]
    lines += [f"* error in{k:<10} {0.1 * k - 0.6:10.5f} {error:+.4f} LSB" for k, error in enumerate(errors)]
    return "\n".join(lines + ["max_error_lsb = 0.5"]) + "\n"


def test_conversion_errors_keep_sign_and_order(tmp_path):
    errors = [0.25 * (-1) ** k for k in range(12)]
    for corner in datasheet.CORNER_ORDER:
        write(tmp_path / "convert" / corner / "command.log", conversion_log(errors))
    found = datasheet.conversion_errors(tmp_path)
    assert [e for _, e in found["slow"]] == errors
    assert found["tt"][0][0] == pytest.approx(-0.6)


def test_conversion_with_a_missing_input_fails(tmp_path):
    for corner in datasheet.CORNER_ORDER:
        write(tmp_path / "convert" / corner / "command.log", conversion_log([0.1] * 11))
    with pytest.raises(datasheet.DatasheetError, match="11 errors"):
        datasheet.conversion_errors(tmp_path)


def test_window_samples_grouped_by_temperature(tmp_path):
    write(tmp_path / "window" / "slow_temp_-20_sample_1" / "command.log", "width_mv = 3.5\n")
    write(tmp_path / "window" / "slow_temp_85.0_sample_2" / "command.log", "width_mv = -2.25\n")
    write(tmp_path / "window" / "tt" / "command.log", "width_mv = 3.6\n")
    assert datasheet.window_samples(tmp_path) == {-20.0: [3.5], 85.0: [-2.25]}


def test_window_sample_without_width_fails(tmp_path):
    write(tmp_path / "window" / "slow_temp_-20_sample_1" / "command.log", "window failed\n")
    with pytest.raises(datasheet.DatasheetError, match="no width_mv"):
        datasheet.window_samples(tmp_path)


def test_power_split_needs_every_part(tmp_path):
    parts = "".join(f"{name} = 10.0\n" for name, _ in datasheet.POWER_PARTS)
    write(tmp_path / "power" / "tt" / "post.log", parts + "total_uw = 110.0\n")
    split, total = datasheet.power_split(tmp_path)
    assert total == 110.0 and len(split) == len(datasheet.POWER_PARTS)
    write(tmp_path / "power" / "tt" / "post.log", parts)
    with pytest.raises(datasheet.DatasheetError, match="total_uw"):
        datasheet.power_split(tmp_path)
