# ---------------------------------------------------------------------------
# tests/test_cdac.py   array netlist writer
# ---------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gen_cdac", ROOT / "scripts" / "gen_cdac.py")
gen_cdac = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_cdac)


def parameters(text):
    return {key: value for key, value in re.findall(r"(\w+)=([0-9.]+)", text)}


def test_one_group_keeps_its_own_widths():
    held = parameters(gen_cdac.held_instance([64]))
    assert float(held["wgnd"]) == 3.776
    assert float(held["wref"]) == 8.307
    assert int(held["nggnd"]) == 8
    assert int(held["ngvcm"]) == 4


def test_widths_and_fingers_add_over_groups():
    held = parameters(gen_cdac.held_instance([64, 1]))
    assert float(held["wgnd"]) == 3.926
    assert int(held["nggnd"]) == 9
    assert float(held["win"]) == 2.0
    assert float(held["wden"]) == 9.18


def test_held_array_keeps_every_unit(capsys):
    gen_cdac.main(held=True)
    text = capsys.readouterr().out
    for side in ("p", "n"):
        units = re.findall(rf"^XC{side}\d+_\d+ ", text, re.M)
        assert len(units) == 128
        assert len(re.findall(rf"^XD{side}\w* ", text, re.M)) == 2
    assert "dac_driver units=32" in text
