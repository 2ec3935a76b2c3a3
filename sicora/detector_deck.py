# ---------------------------------------------------------------------------
# sicora/detector_deck.py   level detector decks on the sampled front end
# ---------------------------------------------------------------------------
import sys
from dataclasses import dataclass

from sicora import detector
from sicora.spice import ROOT, STDCELL_SPICE, SimulationError, read_wrdata, run, workdir

# ----------------------------------------------------------------- timing
PERIOD      = 1 / 120e6
EDGE        = 100e-12
FIRST_EDGE  = 2e-9           # first rising edge of the bench clock
LEAD_CYCLES = 1              # track from the start before the first frame
FRAME       = 5              # cycles a frame with one comparison: sample, evaluate, read, hold, track
HOLD        = 1              # cycles from the read edge to the start of track
LOGIC_DELAY = 0.4e-9         # logic outputs after their clock edge
MAX_STEP    = 0.25e-9
RELTOL      = (1e-3, 1e-4)   # first try, then the retry after a stalled time step
SAMPLE_LEAD = 50e-12         # top plates read this long before the evaluating edge
EXTENSION_STEPS = 8          # coarse steps added beyond an end of the ramp, at most once a side

# ----------------------------------------------------------------- threshold search
COARSE_MV   = [-8.0 + 2.0 * k for k in range(9)]
FINE_COUNT  = 4              # levels across each coarse bracket, 0.4 mV apart

# ----------------------------------------------------------------- levels
INPUT_CM    = 0.45
SHIFT_STEP  = 2              # the shift group tracks at vref and moves after sampling
SOURCE_OHMS = 50
OBSERVED    = ("clk", "topp", "topn", "ua", "da", "ub", "db")


@dataclass
class Frame:
    """One sample and its comparisons: sampling instant, last evaluating edge, its read edge, next track.

    first_read is the read edge of comparison 1, which ends the first step's select.
    """
    sample: float
    evaluate: float
    read: float
    track: float
    first_read: float = None


def edge(index):
    return FIRST_EDGE + index * PERIOD


def frames(count, comparisons=1):
    result = []
    for number in range(count):
        rise = edge(LEAD_CYCLES + (FRAME + comparisons - 1) * number)
        read = rise + (comparisons + 0.5) * PERIOD
        result.append(Frame(sample=rise + PERIOD / 2, evaluate=rise + comparisons * PERIOD, read=read,
                            track=read + HOLD * PERIOD + LOGIC_DELAY, first_read=rise + 1.5 * PERIOD))
    return result


def stop_time(count, comparisons=1):
    return frames(count, comparisons)[-1].read + 0.5e-9


# ----------------------------------------------------------------- sources
def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(changes, vdd):
    """PWL points of a logic signal from (time, 0 or 1) changes, EDGE-long ramps."""
    points = [(0.0, changes[0][1] * vdd)]
    level = changes[0][1]
    for instant, new in changes[1:]:
        if new != level:
            points += [(instant, level * vdd), (instant + EDGE, new * vdd)]
            level = new
    return points


def track_changes(frame_list):
    """Track through the lead, then in the last cycles of every frame."""
    changes = [(0.0, 1)]
    for frame in frame_list:
        changes += [(frame.sample + LOGIC_DELAY, 0), (frame.track, 1)]
    return changes


def enable_changes(frame_list):
    changes = [(0.0, 0)]
    for frame in frame_list:
        changes += [(frame.sample + LOGIC_DELAY, 1), (frame.read + LOGIC_DELAY, 0)]
    return changes


def select_changes(frame_list, step):
    """Step 1 is selected from the sampling edge to the first read, step 2 from there to the second."""
    changes = [(0.0, 0)]
    for frame in frame_list:
        start, end = ((frame.sample, frame.first_read) if step == 1
                      else (frame.first_read, frame.first_read + PERIOD))
        changes += [(start + LOGIC_DELAY, 1), (end + LOGIC_DELAY, 0)]
    return changes


def staircase(levels, frame_list):
    """Differential input of each frame, stepped as the track phase before it starts."""
    points = [(0.0, levels[0])]
    for frame, level in zip(frame_list, levels[1:]):
        points += [(frame.track, points[-1][1]), (frame.track + EDGE, level)]
    return points


# ----------------------------------------------------------------- deck
def deck(setup, levels, title, data_file, reltol=RELTOL[0], array="cdac", comparisons=1,
         moving_step=None):
    """Detector on its DAC, sampled through both switches; one level a frame.

    With one comparison the step enables stay low, so the array holds each sample
    and the next track phase starts from the shifted level alone. The drivers
    still load up and dn. In the held array every driver but the shift group's is
    reduced to the devices that hold its plate, so only the shift group keeps its
    enable. With two comparisons the step enables come from the top level's
    gates, so the first decision moves step 1 and the second compares the residue.
    With moving_step and one comparison, that step alone is selected at the
    comparison, through the same gates, so its plates follow the decision and
    the residue can be read a cycle later. In the held array only the shift
    group can move.
    """
    vdd = setup.corner["vdd"]
    count = len(levels)
    frame_list = frames(count, comparisons)
    plus = [(t, INPUT_CM + v / 2) for t, v in staircase(levels, frame_list)]
    minus = [(t, INPUT_CM - v / 2) for t, v in staircase(levels, frame_list)]
    high = PERIOD / 2 - EDGE
    held = array != "cdac"
    if moving_step is not None and comparisons != 1:
        raise ValueError("a moving step is read a cycle after the first comparison, so it takes one")
    enables = []
    if comparisons == 2:
        if held:
            raise ValueError("a step moves after sampling, so every driver must be whole")
        for step in (1, 2):
            enables.append(f"vsel{step} sel{step} 0 {pwl(steps(select_changes(frame_list, step), vdd))}")
        enables.append("xenables clk_logic up_a dn_a sel1 sel2 vss vss vss vss vss "
                       "en1 en2 en3 en4 en5 en6 en7 vdd vss step_enables")
        steps_used = range(1, 8)
    elif moving_step is not None:
        steps_used = [SHIFT_STEP] if held else range(1, 8)
        if moving_step not in steps_used:
            raise ValueError(f"step {moving_step} has no whole driver in {array}")
        selects = " ".join(f"sel{k}" if k == moving_step else "vss" for k in range(1, 8))
        enables += [f"vsel{moving_step} sel{moving_step} 0 {pwl(steps(select_changes(frame_list, 1), vdd))}",
                    f"xenables clk_logic up_a dn_a {selects} "
                    "en1 en2 en3 en4 en5 en6 en7 vdd vss step_enables"]
    else:
        steps_used = [SHIFT_STEP] if held else range(1, 8)
        for k in steps_used:
            enables += [f"ven{k} en{k}_l 0 0",
                        f"xen{k} en{k} en{k}_l vdd vss sg13g2_dlygate4sd3_1"]
    enable_nodes = " ".join(f"en{k}" if k in steps_used else "vss" for k in range(1, 8))

    lines = [
        f"* {title}",
        setup.header,
        f".include {STDCELL_SPICE}",
        setup.netlist,
        *([f".include {ROOT / 'spice' / 'dac_driver_held.spice'}"] if held else []),
        *([f".include {ROOT / 'spice' / 'step_enables.spice'}"]
          if comparisons == 2 or moving_step is not None else []),
        f".include {ROOT / 'spice' / (array + '.spice')}",
        "",
        "* ------------------------------------------------------------ supplies",
        "vdd     vdd      0 {vdd}",
        "vss     vss      0 0",
        "vrefsrc vref_src 0 {vref}",
        "rref    vref_src vref 2",
        "vcmsrc  vcm_src  0 {vcm}",
        "rcm     vcm_src  vcm  2",
        "",
        "* ------------------------------------------------------------ clock",
        f"vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} "
        f"{high:.6e} {PERIOD:.6e})",
        f"rclk clk_src clk {SOURCE_OHMS}",
        "xclkbuf clk_core clk vdd vss sg13g2_buf_4",
        "xclklog clk_logic clk_core vdd vss sg13g2_buf_1",
        "",
        "* ------------------------------------------------------------ input",
        f"vinp inp_src 0 {pwl(plus)}",
        f"vinn inn_src 0 {pwl(minus)}",
        f"rinp inp_src vinp {SOURCE_OHMS}",
        f"rinn inn_src vinn {SOURCE_OHMS}",
        "",
        "* ------------------------------------------------------------ logic outputs",
        f"vtrk trk_l 0 {pwl(steps(track_changes(frame_list), vdd))}",
        "xtrkbuf trk trk_l vdd vss sg13g2_buf_8",
        f"vcmp cmp_en_l 0 {pwl(steps(enable_changes(frame_list), vdd))}",
        "xcmpbuf cmp_en cmp_en_l vdd vss sg13g2_buf_1",
        *enables,
        "",
        "* ------------------------------------------------------------ front end",
        "xpump clk_core vboost vdd vss boost_pump",
        "xswitchp vinp topp trk vboost vdd vss bootstrap_switch",
        "xswitchn vinn topn trk vboost vdd vss bootstrap_switch",
        f"xdac topp topn {enable_nodes} up dn trk vref vcm vboost vdd vss {array}",
        "",
        "* ------------------------------------------------------------ detector and logic inputs",
        "xdetector topp topn clk_core cmp_en up dn ua da ub db vdd vss level_detector",
        "xupbuf up_a up vdd vss sg13g2_buf_1",
        "xdnbuf dn_a dn vdd vss sg13g2_buf_1",
        "",
        "* The pump and the boot capacitors start charged, because start-up is a bench of its own.",
        "* The pump's flying-capacitor tops start in the clock-low state and the switch",
        "* wells at their inputs, because the kit's isolbox model let the operating point",
        "* fail at ss, 85 C without them.",
        f".ic v(vboost)={1.9 * vdd:.4f} v(xpump.ta)={1.9 * vdd:.4f} v(xpump.tb)={vdd:.4f}",
        f".ic v(xswitchp.nt)={vdd + plus[0][1]:.4f} v(xswitchp.nb)={plus[0][1]:.4f}",
        f".ic v(xswitchn.nt)={vdd + minus[0][1]:.4f} v(xswitchn.nb)={minus[0][1]:.4f}",
        f".ic v(xswitchp.well)={plus[0][1]:.4f} v(xswitchn.well)={minus[0][1]:.4f}",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"option method=gear reltol={reltol:g}",
        "save " + " ".join(f"v({node})" for node in OBSERVED),
        f"tran 20p {stop_time(count, comparisons) + (PERIOD if moving_step else 0):.6e} 0 {MAX_STEP:.3e}",
        "rusage time totiter traniter tranpoints tranaccept tranrejected",
        "set wr_singlescale",
        # at the default nine digits two points of a stalled time step print alike
        "set numdgt=15",
        f"wrdata {data_file} " + " ".join(f"v({node})" for node in OBSERVED),
        "echo bench_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------- runs
@dataclass
class Run:
    """Levels asked for, levels sampled at each evaluating edge (mV) and held decisions."""
    source_mv: list
    sampled_mv: list
    flags: dict
    times: list
    waves: dict
    frames: list


def simulate(setup, levels_mv, name, array="cdac", comparisons=1, moving_step=None):
    """One deck: sample each level, compare, and read the held decisions of the last comparison."""
    data = f"{name}.dat"
    levels = [level * 1e-3 for level in levels_mv]
    title = f"level detector {name}"

    # The pump's isolation-well diode can stall the time step at the looser
    # tolerance, so such a run is repeated once at the tighter one.
    try:
        figures = run(deck(setup, levels, title, data, array=array, comparisons=comparisons,
                           moving_step=moving_step), name)
    except SimulationError:
        if not stalled(workdir() / f"{name}.log"):
            raise
        print(f"# {name}: time step stalled, repeated at reltol={RELTOL[1]:g}", file=sys.stderr)
        figures = run(deck(setup, levels, title, data, RELTOL[1], array, comparisons, moving_step), name)
    if figures.get("bench_done") != 1:
        raise SimulationError(f"{name}: deck did not finish")
    times, columns = detector.columns(read_wrdata(workdir() / data), len(OBSERVED))
    waves = dict(zip(OBSERVED, columns))
    frame_list = frames(len(levels_mv), comparisons)
    sampled, flags = decisions(times, waves, frame_list, setup.corner["vdd"])
    return Run(list(levels_mv), sampled, flags, times, waves, frame_list)


def stalled(log_path):
    return log_path.exists() and "timestep too small" in log_path.read_text().lower()


def decisions(times, waves, frame_list, vdd):
    """Top-plate difference just before each evaluating edge (mV), and the decisions held at its read edge."""
    edges = [clock_edge(times, waves["clk"], frame, vdd) for frame in frame_list]
    sampled = detector.differential_mv(times, waves["topp"], waves["topn"],
                                       [edge - SAMPLE_LEAD for edge in edges])
    reads = [frame.read for frame in frame_list]
    flags = {flag: detector.flags_at(times, waves[flag], reads, vdd / 2)
             for flag in ("ua", "da", "ub", "db")}
    return sampled, flags


def clock_edge(times, clock, frame, vdd):
    """Evaluating edge at the clk pin, where it crosses half the supply."""
    found = detector.crossing(times, clock, vdd / 2, frame.evaluate - PERIOD / 4,
                              frame.evaluate + PERIOD / 4)
    if found is None:
        raise detector.MeasurementError(f"no clock edge near {frame.evaluate:.4e} s")
    return found


# ----------------------------------------------------------------- threshold search
def fine_levels(brackets, slope, offset, count):
    """Source levels across each bracket of sampled levels: a lead-in at its low end, then count more."""
    levels = []
    for low, high in sorted(set(brackets)):
        for k in range(count + 1):
            target = low + (high - low) * k / (count + 1)
            levels.append((target - offset) / slope)
    return levels


def search(setup, coarse_mv, fine_count, array="cdac", comparisons=1, prefix=""):
    """Both thresholds: a coarse ramp, extended where a threshold lies beyond it, then a fine one."""
    runs = [simulate(setup, coarse_mv, f"{prefix}coarse", array, comparisons)]
    for side in detector.sides_beyond(runs[0].sampled_mv, runs[0].flags["ua"], runs[0].flags["db"]):
        extended = f"{prefix}coarse_{'up' if side > 0 else 'down'}"
        runs.append(simulate(setup, extension(coarse_mv, side), extended, array, comparisons))
    source = [level for run in runs for level in run.source_mv]
    sampled = [level for run in runs for level in run.sampled_mv]
    above_a = [flag for run in runs for flag in run.flags["ua"]]
    below_b = [flag for run in runs for flag in run.flags["db"]]

    slope, offset = detector.line_fit(source, sampled)
    first = detector.window(sampled, above_a, below_b)
    brackets = [first["thr_a"][1:], first["thr_b"][1:]]
    fine = simulate(setup, fine_levels(brackets, slope, offset, fine_count), f"{prefix}fine", array,
                    comparisons)

    result = detector.window(sampled + fine.sampled_mv, above_a + fine.flags["ua"],
                             below_b + fine.flags["db"])
    result["slope"], result["offset"] = detector.line_fit(source + fine.source_mv,
                                                          sampled + fine.sampled_mv)
    return result


def extension(coarse_mv, side):
    """Levels that carry the coarse ramp on past its end (side +1) or start (side -1)."""
    step = (max(coarse_mv) - min(coarse_mv)) / (len(coarse_mv) - 1)
    start = max(coarse_mv) if side > 0 else min(coarse_mv)
    return [start + side * step * k for k in range(1, EXTENSION_STEPS + 1)]
