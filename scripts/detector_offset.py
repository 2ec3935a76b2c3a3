#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/detector_offset.py   level detector thresholds from a slow ramp
# ---------------------------------------------------------------------------
import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import detector                                          # noqa: E402
from sicora.spice import (MODELS, ROOT, STDCELL_SPICE, CORNERS,      # noqa: E402
                          SimulationError, read_wrdata, run)

# ----------------------------------------------------------------- timing
PERIOD      = 1 / 120e6
EDGE        = 100e-12
FIRST_EDGE  = 2e-9
LEAD_CYCLES = 2
SAMPLE_LEAD = 50e-12

# ----------------------------------------------------------------- levels
TOP_CM      = 0.34          # top-plate common mode after the shift group moves
TOP_LOAD    = "41.6u"       # cap_cmim side of about 2.6 pF, the array's top plate
SOURCE_OHMS = 1000
RAMP_MV     = 10.0
STEP_MV     = 0.4
RELTOL      = (1e-3, 1e-4)   # first try, then the retry after a stalled time step

# At a 0.25 ns ceiling the extracted detector decided up to 3.7 mV the wrong way
# at reltol 1e-3, so the step is held to 20 ps.
MAX_STEP    = 20e-12
OBSERVED    = ("inp", "inn", "ua", "da", "ub", "db")

# ----------------------------------------------------------------- device groups
# Each group is named by the nets of the devices in it, so the same masks serve
# the schematic netlist and the extracted one.
GROUPS = ("pair", "cross_p", "cross_n", "tail", "reset", "load", "logic")
LATCH_NODE = r"(p1|p2|o1|o2)_[ab]"


def group_of(kind, nodes):
    """Device group of one MOS (d g s b) or capacitor (plus minus) instance."""
    if kind == "cap":
        return "load" if re.fullmatch(LATCH_NODE, nodes[0]) else "logic"
    drain, gate, source = nodes[:3]
    if gate in ("inp", "inn"):
        return "pair"
    if re.fullmatch(r"o[12]_[ab]", gate) and re.fullmatch(r"p[12]_[ab]", source):
        return "cross_p"
    if re.fullmatch(r"o[12]_[ab]", gate) and re.fullmatch(r"o[12]_[ab]", drain):
        return "cross_n"
    if gate == "clkb" and re.fullmatch(r"tail_[ab]", drain):
        return "tail"
    if gate == "clkb" and re.fullmatch(LATCH_NODE, drain):
        return "reset"
    return "logic"


def mask(netlist, keep):
    """Netlist with mismatch switched off (mm_ok=0) in every device outside the groups kept."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 3:
            model = next((w for w in words if re.fullmatch(r"sg13_(lv|hv)_[np]mos|cap_cmim", w)), None)
            if model:
                kind = "cap" if model == "cap_cmim" else "mos"
                count = 2 if kind == "cap" else 4
                if group_of(kind, words[1:1 + count]) not in keep:
                    line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------- deck
def levels_mv(ramp_mv=RAMP_MV, step_mv=STEP_MV):
    count = int(round(2 * ramp_mv / step_mv)) + 1
    return [-ramp_mv + step_mv * k for k in range(count)]


def edge(index):
    return FIRST_EDGE + index * PERIOD


def header(corner, seed=None):
    """Kit models at a corner of sicora.spice; a seed draws one mismatch sample."""
    end = "_mismatch" if seed else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}{end}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}{end}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}{end}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".option seed={seed or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def deck(model_header, netlist, vdd, ramp=None, reltol=RELTOL[0]):
    """Detector alone on two top-plate loads, one decision a cycle on a slow ramp."""
    ramp = ramp or levels_mv()
    points_p, points_n = [], []
    for k, level in enumerate(ramp):
        instant = edge(LEAD_CYCLES + k) - PERIOD / 2
        points_p.append((instant, TOP_CM + level * 0.5e-3))
        points_n.append((instant, TOP_CM - level * 0.5e-3))
    points_p.insert(0, (0.0, points_p[0][1]))
    points_n.insert(0, (0.0, points_n[0][1]))
    stop = edge(LEAD_CYCLES + len(ramp) - 1) + PERIOD
    high = PERIOD / 2 - EDGE

    def pwl(points):
        return "pwl(" + " ".join(f"{t:.6e} {v:.7g}" for t, v in points) + ")"

    lines = [
        "* level detector offset ramp",
        model_header,
        f".include {STDCELL_SPICE}",
        netlist,
        "",
        "* ------------------------------------------------------------ supplies and clock",
        "vdd     vdd     0 {vdd}",
        "vss     vss     0 0",
        f"vclk    clk_src 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} "
        f"{high:.6e} {PERIOD:.6e})",
        "rclk    clk_src clk_in 50",
        "xclkbuf clk     clk_in vdd vss sg13g2_buf_4",
        "ven     en_src  0 {vdd}",
        "xenbuf  cmp_en  en_src vdd vss sg13g2_buf_1",
        "",
        "* ------------------------------------------------------------ inputs on top-plate loads",
        f"vinp inp_src 0 {pwl(points_p)}",
        f"vinn inn_src 0 {pwl(points_n)}",
        f"rinp inp_src inp {SOURCE_OHMS}",
        f"rinn inn_src inn {SOURCE_OHMS}",
        f"xtopp inp vss cap_cmim w={TOP_LOAD} l={TOP_LOAD}",
        f"xtopn inn vss cap_cmim w={TOP_LOAD} l={TOP_LOAD}",
        "",
        "* ------------------------------------------------------------ detector and its readers",
        "xdet inp inn clk cmp_en up dn ua da ub db vdd vss level_detector",
        "xupbuf up_a up vdd vss sg13g2_buf_1",
        "xdnbuf dn_a dn vdd vss sg13g2_buf_1",
        "",
        ".control",
        "set num_threads=1",
        f"option method=gear reltol={reltol:g}",
        "save " + " ".join(f"v({node})" for node in OBSERVED),
        f"tran 20p {stop:.6e} 0 {MAX_STEP:g}",
        "rusage time",
        "set wr_singlescale",
        "set numdgt=15",
        "wrdata ramp.dat " + " ".join(f"v({node})" for node in OBSERVED),
        "echo ramp_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------- measurement
def thresholds(rows, vdd, count):
    """Threshold of each latch (mV) from the ramp's wrdata rows, and the sampled levels."""
    times, columns = detector.columns(rows, len(OBSERVED))
    waves = dict(zip(OBSERVED, columns))
    edges = [edge(LEAD_CYCLES + k) for k in range(count)]
    sampled = detector.differential_mv(times, waves["inp"], waves["inn"],
                                       [t - SAMPLE_LEAD for t in edges])
    reads = [t + PERIOD / 2 for t in edges]
    flags = {name: detector.flags_at(times, waves[name], reads, vdd / 2)
             for name in ("ua", "da", "ub", "db")}
    result = detector.window(sampled, flags["ua"], flags["db"])
    return {"thr_a": result["thr_a"][0], "thr_b": result["thr_b"][0], "width": result["width"],
            "reversals": result["reversals"]}


def simulate(folder, model_header, netlist, vdd, ramp=None):
    ramp = ramp or levels_mv()
    folder = Path(folder)

    # A stalled time step in the clock buffer is repeated once at the tighter tolerance.
    try:
        run(deck(model_header, netlist, vdd, ramp), "ramp", folder)
    except SimulationError:
        if "timestep too small" not in (folder / "ramp.log").read_text().lower():
            raise
        run(deck(model_header, netlist, vdd, ramp, RELTOL[1]), "ramp", folder)
    return thresholds(read_wrdata(folder / "ramp.dat"), vdd, len(ramp))


# ----------------------------------------------------------------- analysis
def analysis(args):
    corner = dict(CORNERS[args.corner])
    if args.temp is not None:
        corner["temp"] = args.temp
    netlist = Path(args.netlist).read_text()
    out = Path(args.out)
    groups = args.groups.split(",")
    jobs = [(group, seed) for group in groups for seed in range(1, args.samples + 1)]
    if "nominal" in groups:
        jobs = [("nominal", 0)] + [job for job in jobs if job[0] != "nominal"]

    def one(job):
        group, seed = job
        keep = set(GROUPS) if group == "all" else {group}
        folder = out / f"{group}_{seed}"
        try:
            figures = simulate(folder, header(corner, seed or None), mask(netlist, keep), corner["vdd"])
        except (SimulationError, detector.MeasurementError) as error:
            print(f"{group} {seed}: {error}", file=sys.stderr)
            return group, seed, None
        print(f"{group} {seed}: thr_a {figures['thr_a']:.3f} thr_b {figures['thr_b']:.3f} "
              f"width {figures['width']:.3f}", flush=True)
        return group, seed, figures

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    print(f"{'group':10s} {'n':>3s} {'sigma_a':>8s} {'sigma_b':>8s} {'mean_w':>8s} {'sigma_w':>8s}")
    for group in dict.fromkeys(group for group, _, _ in results):
        good = [f for g, _, f in results if g == group and f]
        if len(good) < 2:
            print(f"{group:10s} {len(good):3d}")
            continue
        sigma = {key: statistics.stdev(f[key] for f in good) for key in ("thr_a", "thr_b", "width")}
        mean_w = statistics.mean(f["width"] for f in good)
        print(f"{group:10s} {len(good):3d} {sigma['thr_a']:8.3f} {sigma['thr_b']:8.3f} "
              f"{mean_w:8.3f} {sigma['width']:8.3f}")


def bench():
    """One ramp on signoff's models and cells; prints both thresholds and the window."""
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "ramp")
    try:
        figures = simulate(folder, header_text, netlist, float(os.environ["SIGNOFF_VDD"]))
    except (SimulationError, detector.MeasurementError) as error:
        print(f"ramp failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"thr_a_mv = {figures['thr_a']:.4f}")
    print(f"thr_b_mv = {figures['thr_b']:.4f}")
    print(f"width_mv = {figures['width']:.4f}")
    print(f"reversals = {figures['reversals']}")


def main():
    if "--bench" in sys.argv[1:]:
        bench()
        return
    parser = argparse.ArgumentParser(description="level detector offset by device group")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "xschem" / "level_detector.spice"))
    parser.add_argument("--corner", default="slow", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--groups", default="nominal,all," + ",".join(GROUPS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "offset"))
    analysis(parser.parse_args())


if __name__ == "__main__":
    main()
