# ---------------------------------------------------------------------------
# tests/test_detector_offset.py   device groups, masks and the offset ramp
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import detector_offset as offset                                      # noqa: E402
from sicora.detector import MeasurementError                          # noqa: E402
from sicora.spice import SimulationError, read_wrdata                 # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.0


# ----------------------------------------------------------------- groups
@pytest.mark.parametrize("kind, nodes, group", [
    ("mos", ["p1_a", "inp", "tail_a", "vdd"], "pair"),
    ("mos", ["p2_b", "inn", "tail_b", "vdd"], "pair"),
    ("mos", ["o1_a", "o2_a", "p1_a", "vdd"], "cross_p"),
    ("mos", ["o2_b", "o1_b", "vss", "vss"], "cross_n"),
    ("mos", ["tail_a", "clkb", "vdd", "vdd"], "tail"),
    ("mos", ["p2_a", "clkb", "vss", "vss"], "reset"),
    ("mos", ["clkb", "gclk", "vss", "vss"], "logic"),
    ("mos", ["sb_below_a", "o1_a", "vss", "vss"], "logic"),
    ("cap", ["o2_b", "vss"], "load"),
    ("cap", ["inp", "vss"], "logic"),
])
def test_group_of_each_device(kind, nodes, group):
    assert offset.group_of(kind, nodes) == group


NETLIST = """\
.subckt level_detector inp inn clk cmp_en up dn ua da ub db vdd vss
XM1 p1_a inp tail_a vdd sg13_lv_pmos w=8u l=0.54u ng=4 m=1
XM2 o1_a o2_a p1_a vdd sg13_lv_pmos w=4u l=0.25u ng=2 m=1
XC1 p1_a vss cap_cmim w=1.14e-6 l=1.14e-6 m=1
XC2 p1_a vss cparasitic C=1f
.ends
"""


def test_mask_keeps_mismatch_in_the_chosen_group_only():
    lines = offset.mask(NETLIST, {"pair"}).splitlines()
    assert "mm_ok" not in lines[1]
    assert lines[2].endswith("mm_ok=0")
    assert lines[3].endswith("mm_ok=0")
    assert "mm_ok" not in lines[4]


def test_mask_of_every_group_changes_nothing():
    assert offset.mask(NETLIST, set(offset.GROUPS)) == NETLIST


# ----------------------------------------------------------------- ramp
def test_levels_span_the_ramp_in_equal_steps():
    levels = offset.levels_mv(2.0, 0.5)
    assert levels == pytest.approx([-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0])


def test_header_draws_mismatch_only_with_a_seed():
    corner = {"process": "ss", "res": "wcs", "cap": "wcs", "temp": -20, "vdd": 1.0}
    assert "mos_ss_mismatch" in offset.header(corner, 7)
    assert ".option seed=7" in offset.header(corner, 7)
    assert "_mismatch" not in offset.header(corner)


def ramp_rows(thr_a, thr_b, levels, swap=False):
    """wrdata rows of a ramp whose latches switch at thr_a (ua) and thr_b (db)."""
    rows = []
    for k, level in enumerate(levels):
        edge = offset.edge(offset.LEAD_CYCLES + k)
        for t in (edge - 2e-9, edge + 6e-9):
            ua = VDD if level > thr_a else 0.0
            db = VDD if level < thr_b else 0.0
            da, ub = VDD - ua, VDD - db
            if swap:
                ua, db = db, ua
            rows.append([t, 0.34 + level * 0.5e-3, 0.34 - level * 0.5e-3, ua, da, ub, db])
    return rows


def test_thresholds_of_a_known_ramp():
    levels = offset.levels_mv(4.0, 0.2)
    found = offset.thresholds(ramp_rows(1.75, -1.75, levels), VDD, len(levels))
    assert found["thr_a"] == pytest.approx(1.7, abs=0.11)
    assert found["thr_b"] == pytest.approx(-1.7, abs=0.11)
    assert found["width"] == pytest.approx(3.4, abs=0.21)


def test_thresholds_keep_their_sign_when_the_latches_cross():
    levels = offset.levels_mv(4.0, 0.2)
    found = offset.thresholds(ramp_rows(-1.0, 2.0, levels), VDD, len(levels))
    assert found["width"] == pytest.approx(-3.0, abs=0.21)


def test_swapped_flags_fail():
    levels = offset.levels_mv(4.0, 0.2)
    with pytest.raises(MeasurementError):
        offset.thresholds(ramp_rows(1.75, -1.75, levels, swap=True), VDD, len(levels))


def test_threshold_beyond_the_ramp_fails():
    levels = offset.levels_mv(4.0, 0.2)
    with pytest.raises(MeasurementError):
        offset.thresholds(ramp_rows(5.0, -1.75, levels), VDD, len(levels))


def test_garbled_ramp_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "detector_garbled.dat")


def test_short_ramp_fails():
    levels = offset.levels_mv(4.0, 0.2)
    rows = ramp_rows(1.75, -1.75, levels)[: len(levels)]
    with pytest.raises(MeasurementError):
        offset.thresholds(rows, VDD, len(levels))


# ----------------------------------------------------------------- bench
def test_bench_without_its_models_fails(tmp_path):
    import os
    import subprocess
    script = Path(__file__).resolve().parent.parent / "scripts" / "detector_offset.py"
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "missing.lib"),
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_VDD="1.2",
               SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(script), "--bench"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "width_mv" not in result.stdout
