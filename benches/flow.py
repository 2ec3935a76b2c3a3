#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/flow.py   sar_control through the stock ORFS flow
# ---------------------------------------------------------------------------
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import flow  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIB   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "sar_control.sdc"
DESIGN    = Path("ihp-sg13g2") / "sar_control" / "base"

# ----------------------------------------------------------------- corners
# Delay of a kit inverter chain at ss, 1.0 V over ss, 1.08 V, 125 C, the
# largest ratio of -20, 85 and 125 C (scripts/slow_derate.py, run slow_derate,
# ngspice, ss). It scales cell delays and checks of the slow Liberty.
SLOW_DERATE = 1.2790
OCV_LATE    = 1.05
OCV_EARLY   = 0.95

CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", SLOW_DERATE),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 1.0),
}

JUDGE = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

set_timing_derate -early {cell_early:.4f} -cell_delay
set_timing_derate -late  {cell_late:.4f} -cell_delay
set_timing_derate -early {ocv_early:.4f} -net_delay
set_timing_derate -late  {ocv_late:.4f} -net_delay
set_timing_derate -early {supply:.4f} -cell_check
set_timing_derate -late  {supply:.4f} -cell_check

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 3 > {paths}_setup.rpt
report_checks -path_delay min -group_path_count 3 -digits 3 > {paths}_hold.rpt
"""


class FlowError(RuntimeError):
    pass


def run_logged(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exit {result.returncode}, see {log}")


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    run_logged(command, work / "flow.log")


def judge(work, corner):
    liberty, supply = CORNERS[corner]
    script = work / f"judge_{corner}.tcl"
    report = work / f"timing_{corner}.rpt"
    script.write_text(JUDGE.format(
        liberty=KIT_LIB / liberty, results=work / "results" / DESIGN, sdc=SDC,
        paths=work / f"paths_{corner}", supply=supply,
        cell_early=OCV_EARLY * supply, cell_late=OCV_LATE * supply,
        ocv_early=OCV_EARLY, ocv_late=OCV_LATE))

    # One corner a session, so that no latency of one corner mixes into the other.
    env = dict(os.environ, TIMING_CORNER=corner)
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], report, env, work)
    return flow.worst_slacks(report)


def main():
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work = base / "flow"
    try:
        run_flow(work)
        slacks = {corner: judge(work, corner) for corner in CORNERS}
        worst, _, _ = flow.worst_of(slacks)
        logs = work / "logs" / DESIGN
        violations = flow.metric(logs / "5_2_route.json", "detailedroute__route__drc_errors", count=True)
        cells = flow.metric(logs / "6_report.json", "finish__design__instance__count__stdcell", count=True)
        area = flow.metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
        clock_buffers = flow.metric(logs / "6_report.json",
                                    "finish__design__instance__count__class:clock_buffer", count=True)
    except (FlowError, flow.ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"route_violations = {violations}")
    for corner, found in slacks.items():
        print(f"setup_slack_{corner}_ns = {found['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold']:.4f}")
    print(f"cells = {cells}")
    print(f"clock_buffers = {clock_buffers}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
