# ---------------------------------------------------------------------------
# tests/test_crossings.py   Crossing-run results and their verdicts
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def write_log(folder, bench, text, corner="slow"):
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_values_come_from_the_bench_log(tmp_path):
    write_log(tmp_path, "startup", "* comment\nsettle_ns = 213.5\nrail_v = 1.92\n")
    assert crossings.read_values(tmp_path, "startup") == {"settle_ns": 213.5, "rail_v": 1.92}


def test_values_of_a_deck_bench_come_from_its_run_and_post_logs(tmp_path):
    run = tmp_path / "spec" / "stress" / "fast"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Circuit: * run at fast\nNo. of Data Rows : 2253\n")
    (run / "post.log").write_text("* worst device xdac.xdp2.xmref, Vdb = 1.6143 V\nworst_v = 1.6143\n")
    assert crossings.read_values(tmp_path, "stress") == {"worst_v": 1.6143}


def test_missing_or_empty_or_doubled_logs_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path, "startup")
    write_log(tmp_path, "startup", "startup failed: no waveform\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path, "startup")
    write_log(tmp_path, "startup", "settle_ns = 1\n", corner="fast")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path, "startup")


def test_post_log_figures_join_the_run_log_and_a_failed_post_fails(tmp_path):
    run = tmp_path / "spec" / "dac_settle" / "slow"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Note: Simulation executed from .control section\nsteps = 3\n")
    (run / "post.log").write_text("move_ns = 0.457\nsettle_error_lsb = 0.031\n")
    assert crossings.read_values(tmp_path, "dac_settle") == {"steps": 3.0, "move_ns": 0.457,
                                                              "settle_error_lsb": 0.031}
    (run / "post.log").write_text("dac_settle failed: dac_settle.dat: no data\n")
    (run / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path, "dac_settle")


def test_verdict_holds_each_row_in_both_directions():
    # boost_startup: max 400 ns
    assert crossings.verdict("startup", {"settle_ns": 399.0}, "") == "rows met"
    assert "boost_startup missed" in crossings.verdict("startup", {"settle_ns": 401.0}, "")
    # window_nominal: 2.6 to 4.6 mV, window_yield: width_ok at least 0.92
    # window_reversals: at most 0
    met = {"width_mv": 3.5, "width_ok": 1, "reversals": 0}
    assert crossings.verdict("window", met, "") == "rows met"
    assert "window_nominal missed" in crossings.verdict("window", dict(met, width_mv=2.5), "")
    assert "window_nominal missed" in crossings.verdict("window", dict(met, width_mv=4.7), "")
    assert "window_reversals missed" in crossings.verdict("window", dict(met, reversals=1), "")


def test_verdict_of_a_missing_figure_or_failed_run_is_no_pass():
    assert "not printed" in crossings.verdict("startup", {"rail_v": 2.0}, "")
    assert crossings.verdict("startup", {"settle_ns": 100.0}, "signoff sim exit 1").startswith("no result")


def test_every_point_runs_every_block_bench_once():
    labels = [entry[0] for entry in crossings.runs()]
    assert len(labels) == len(set(labels))
    assert len(labels) == len(crossings.POINTS) * len(crossings.BLOCK_BENCHES) + len(crossings.EXTRA_RUNS)


def test_settings_become_at_options():
    words = crossings.command("startup", "fast", {"vdd": 1.0}, Path("/tmp/out"))
    assert words[words.index("--at") + 1] == "vdd=1.0"
    assert words[words.index("--corner") + 1] == "fast"
