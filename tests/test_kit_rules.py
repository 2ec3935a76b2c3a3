# ---------------------------------------------------------------------------
# tests/test_kit_rules.py   tests of the kit-rule script
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit_rules  # noqa: E402

LAYERS = kit_rules.kit_layers()

# a substrate tie and a Metal1 strap far from everything, so each drawing holds
# the layers that every cell has
BASE = [("Activ", (0, -100, 2, -98)), ("pSD", (-1, -101, 3, -97)), ("Metal1", (0, -100, 0.5, -98))]


def draw(folder, name, shapes, base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in (BASE if base else []) + shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def nplus(x, y, w=2, h=2):
    return [("Activ", (x, y, x + w, y + h))]


def tie(x, y, w=2, h=2):
    return [("Activ", (x, y, x + w, y + h)), ("pSD", (x - 0.5, y - 0.5, x + w + 0.5, y + h + 0.5))]


def counts(folder, name, shapes):
    return kit_rules.check(draw(folder, name, shapes))


# ---------------------------------------------------------------- LU.b
@pytest.mark.parametrize("order", ["tie first", "nplus first"])
def test_tie_within_reach_passes(tmp_path, order):
    shapes = tie(0, 0) + nplus(15, 0, 4, 1) if order == "tie first" else nplus(0, 0, 4, 1) + tie(17, 0)
    assert counts(tmp_path, "near", shapes)["LU.b"] == 0


@pytest.mark.parametrize("order", ["tie first", "nplus first"])
def test_tie_out_of_reach_fails(tmp_path, order):
    shapes = tie(0, 0) + nplus(25, 0, 4, 1) if order == "tie first" else nplus(0, 0, 4, 1) + tie(28, 0)
    assert counts(tmp_path, "far", shapes)["LU.b"] == 1


def test_long_nplus_fails_at_its_far_end(tmp_path):
    assert counts(tmp_path, "long", tie(0, 0) + nplus(5, 0, 30, 1))["LU.b"] == 1


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [("NWell", (38, -2, 44, 4))]
    assert counts(tmp_path, "well", shapes)["LU.b"] == 0


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = nplus(0, -50) + tie(5, -50) + [("NWell", (3, -53, 10, -46))]
    assert counts(tmp_path, "welltie", shapes)["LU.b"] == 1


def test_reach_is_round_not_square(tmp_path):
    # 15 um along each axis is 21.2 um apart, beyond reach although each offset is within it
    shapes = tie(0, 0, 1, 1) + nplus(16, 16, 1, 1)
    assert counts(tmp_path, "diagonal", shapes)["LU.b"] == 1


# ---------------------------------------------------------------- wide-line spacing
def lines(layer, first, second, gap, run, offset=0.0, height=5.0):
    """Two vertical lines of the given widths, gap apart, overlapping over run."""
    x1 = first + gap
    return [(layer, (0, 0, first, height)), (layer, (x1, offset + height - run, x1 + second, offset + 2 * height - run))]


@pytest.mark.parametrize("widths", [(1.0, 0.2), (0.2, 1.0)])
def test_metal1_close_to_wide_line_fails(tmp_path, widths):
    assert counts(tmp_path, "m1close", lines("Metal1", *widths, 0.20, 5.0))["M1.e"] == 1


@pytest.mark.parametrize("widths", [(1.0, 0.2), (0.2, 1.0)])
def test_metal1_far_enough_passes(tmp_path, widths):
    assert counts(tmp_path, "m1far", lines("Metal1", *widths, 0.25, 5.0))["M1.e"] == 0


def test_short_parallel_run_passes(tmp_path):
    assert counts(tmp_path, "m1short", lines("Metal1", 1.0, 0.2, 0.20, 0.5))["M1.e"] == 0


def test_narrow_lines_are_not_wide_line_spacing(tmp_path):
    assert counts(tmp_path, "m1narrow", lines("Metal1", 0.25, 0.2, 0.20, 5.0))["M1.e"] == 0


def test_both_lines_wide_count_once(tmp_path):
    assert counts(tmp_path, "m1both", lines("Metal1", 1.0, 1.0, 0.20, 5.0))["M1.e"] == 1


@pytest.mark.parametrize("widths", [(1.0, 0.2), (0.2, 1.0)])
def test_metal3_uses_its_own_space(tmp_path, widths):
    # 0.23 um passes on Metal1 but not on Metal2 to Metal5
    found = counts(tmp_path, "m3", lines("Metal3", *widths, 0.23, 5.0) + lines("Metal1", 1.0, 0.2, 0.23, 5.0, 20))
    assert (found["M3.e"], found["M1.e"], found["M2.e"]) == (1, 0, 0)


def test_metal2_line_of_039_is_not_wide(tmp_path):
    assert counts(tmp_path, "m2edge", lines("Metal2", 0.39, 0.2, 0.20, 5.0))["M2.e"] == 0


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.65, 0)])
def test_very_wide_lines(tmp_path, space, expected):
    found = counts(tmp_path, "m5wide", lines("Metal5", 12.0, 0.5, space, 12.0, height=15.0))
    assert found["M5.f"] == expected
    assert found["M5.e"] == 0


@pytest.mark.parametrize("run, expected", [(60.0, 1), (40.0, 0)])
def test_topmetal2(tmp_path, run, expected):
    found = counts(tmp_path, "tm2", lines("TopMetal2", 6.0, 2.0, 4.0, run, height=70.0))
    assert found["TM2.bR"] == expected


# ---------------------------------------------------------------- command
def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "kit_rules.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_clean_layout_exits_zero(tmp_path):
    result = run_script(draw(tmp_path, "clean", tie(0, 0) + nplus(5, 0)))
    assert result.returncode == 0
    assert "LU.b     0" in result.stdout and "TM2.bR   0" in result.stdout
    assert "violated" not in result.stdout


def test_violation_exits_nonzero(tmp_path):
    result = run_script(draw(tmp_path, "bad", lines("Metal1", 1.0, 0.2, 0.2, 5.0)))
    assert result.returncode == 1
    assert "M1.e     1" in result.stdout
    assert "M1.e violated at 1 places" in result.stdout and "LU.b violated" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path / "none.gds").returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    assert run_script(path).returncode == 2


def test_layer_not_drawn_fails(tmp_path):
    path = draw(tmp_path, "nometal", [("Activ", (0, 0, 1, 1)), ("pSD", (-1, -1, 2, 2))], base=False)
    with pytest.raises(kit_rules.RuleError, match="Metal1"):
        kit_rules.check(path)


def test_layer_missing_from_map_fails(tmp_path):
    path = draw(tmp_path, "map", tie(0, 0))
    partial = {name: value for name, value in LAYERS.items() if name != "Metal3"}
    with pytest.raises(kit_rules.RuleError, match="Metal3"):
        kit_rules.check(path, partial)


def test_garbled_layer_map_fails(tmp_path):
    path = tmp_path / "map.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing")
    with pytest.raises(kit_rules.RuleError):
        kit_rules.kit_layers(path)
