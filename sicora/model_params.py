# ---------------------------------------------------------------------------
# sicora/model_params.py   block runs giving the real-number model's parameters
# ---------------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from sicora import detector, detector_deck
from sicora.spice import ROOT, STDCELL_SPICE, SimulationError, read_wrdata, run, workdir

NAMES = [
    "temp_c", "vref_v", "array_ff",
    "cap1_ff", "cap2_ff", "cap3_ff", "cap4_ff", "cap5_ff", "cap6_ff", "cap7_ff",
    "attenuation", "sample_gain", "sample_offset_v", "sample_cubic_per_v2",
    "thr_a_v", "thr_b_v", "noise_a_v", "noise_b_v",
]

CELLS = ["boost_pump", "bootstrap_switch", "dac_driver", "level_detector"]

# ----------------------------------------------------------------- array
CDAC_SPICE       = ROOT / "spice" / "cdac.spice"
CAP_LINE         = re.compile(r"^XCp(\d)_\d+\s+topp\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)
GROUPS           = 8         # steps 1 to 7 and the last unit, which stays at vcm
AC_HZ            = 1e6

# ----------------------------------------------------------------- sampling
SAMPLE_LEVELS_MV = [-850.0 + 212.5 * k for k in range(9)]
HELD_ARRAY       = "cdac_held"
MOVING_STEP      = detector_deck.SHIFT_STEP
MIN_MOVE_V       = 0.05      # least residue move of a frame in which both latches decided
FIT_LIMIT_V      = 1e-3      # largest sample left off the cubic (0.24 mV at slow, schematic)

# ----------------------------------------------------------------- latch noise
OUTPUT_START     = 0.25      # of vdd: the outputs' common mode at which regeneration is taken to start
NOISE_BAND       = (10e6, 1e12)
NOISE_PER_DECADE = 20
FINE_PER_DECADE  = 2000
LATCH_STOP       = 1.5e-9    # after the evaluating edge
LOAD_OHMS        = 100
INPUT_LINE       = re.compile(r"^X\S+\s+p1_a\s+inp\s+tail_a\s+vdd\s+(sg13_lv_pmos\s.*)$", re.IGNORECASE)
LATCH_NODES      = ("clkb", "tail_a", "p1_a", "p2_a", "o1_a", "o2_a",
                    "tail_b", "p1_b", "p2_b", "o1_b", "o2_b")


class MeasurementError(detector.MeasurementError):
    pass


# ----------------------------------------------------------------- fits
def cubic_fit(inputs, outputs):
    """Least-squares gain, offset and cubic coefficient of outputs = g v + o + c3 v^3."""
    v = np.asarray(inputs, dtype=float)
    s = np.asarray(outputs, dtype=float)
    if v.shape != s.shape or v.ndim != 1 or len(v) < 4:
        raise MeasurementError("cubic fit needs at least four paired points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(s))):
        raise MeasurementError("cubic fit input holds a non-finite value")
    if len(set(v.tolist())) < 4:
        raise MeasurementError("cubic fit needs four distinct inputs")
    basis = np.vstack([v, np.ones_like(v), v ** 3]).T
    (gain, offset, cubic), *_ = np.linalg.lstsq(basis, s, rcond=None)
    if gain <= 0:
        raise MeasurementError(f"sampled level falls with the input (gain {gain:.4f})")
    worst = float(np.max(np.abs(basis @ np.array([gain, offset, cubic]) - s)))
    if worst > FIT_LIMIT_V:
        raise MeasurementError(f"a sample lies {worst * 1e3:.2f} mV off the cubic")
    return float(gain), float(offset), float(cubic)


def attenuation(sampled, residues, directions, nominal_move):
    """Mean of measured over nominal residue moves, over the frames in which both latches decided.

    directions: +1 where the detector said above (the residue falls), -1 below, 0 none.
    nominal_move: vref times the step's share of the array (V).
    """
    if not len(sampled) == len(residues) == len(directions) or nominal_move <= 0:
        raise MeasurementError("samples, residues and directions do not pair up")
    ratios = []
    for sample, residue, direction in zip(sampled, residues, directions):
        if not (math.isfinite(sample) and math.isfinite(residue)):
            raise MeasurementError("sample or residue is not a number")
        if direction == 0:
            continue
        move = direction * (sample - residue)
        if move < MIN_MOVE_V:
            raise MeasurementError(f"step moved the residue by {move * 1e3:.1f} mV against "
                                   f"a decision of {direction:+d}")
        ratios.append(move / nominal_move)
    if len(ratios) < 2:
        raise MeasurementError("fewer than two frames moved the step")
    result = sum(ratios) / len(ratios)
    if not 0.5 < result < 1.0:
        raise MeasurementError(f"attenuation {result:.4f} outside 0.5 to 1")
    return result


# ----------------------------------------------------------------- noise
def boxcar_noise_rms(frequencies, density, window, band=NOISE_BAND):
    """Rms of a noise of one-sided density (V/sqrt(Hz)) averaged over window seconds.

    The averaging weights the spectrum by sinc^2(pi f window), so a white density
    S gives a variance of S^2 / (2 window). The density is interpolated in log-log
    on a fine grid across band, because the sinc has zeros far closer together
    than the analysis points.
    """
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < 2:
        raise MeasurementError("noise spectrum missing or of unequal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s < 0) or np.any(f <= 0):
        raise MeasurementError("noise spectrum holds a negative or non-finite value")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("noise frequencies do not increase")
    if not window > 0:
        raise MeasurementError("integration window is not positive")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"noise spectrum {f[0]:.3g} to {f[-1]:.3g} Hz does not cover the band")

    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), int(decades * FINE_PER_DECADE) + 1)
    floor = max(float(s.max()) * 1e-30, 1e-300)
    power = np.exp(np.interp(np.log(grid), np.log(f), 2 * np.log(np.maximum(s, floor))))
    weight = np.sinc(grid * window) ** 2
    integrand = power * weight
    return math.sqrt(float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(grid))))


def integration_window(times, clock_bar, out_plus, out_minus, vdd):
    """Integration phase of a latch: latch clock falling to the outputs' common mode
    reaching OUTPUT_START of the supply. Returns (start, end)."""
    start = detector.crossing(times, clock_bar, vdd / 2, times[0], times[-1], rising=False)
    if start is None:
        raise MeasurementError("latch clock never falls")
    common = [(a + b) / 2 for a, b in zip(out_plus, out_minus)]
    end = detector.crossing(times, common, OUTPUT_START * vdd, start, times[-1])
    if end is None:
        raise MeasurementError("latch outputs never leave reset")
    return start, end


# ----------------------------------------------------------------- parameter file
def write(path, params):
    missing = [name for name in NAMES if name not in params]
    extra = [name for name in params if name not in NAMES]
    if missing or extra:
        raise MeasurementError(f"parameters missing {missing} or unknown {extra}")
    for name in NAMES:
        if not math.isfinite(params[name]):
            raise MeasurementError(f"{name} is not a number")
    Path(path).write_text("".join(f"{name} {params[name]:.9e}\n" for name in NAMES))


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise MeasurementError(f"{path}: not readable ({exc.strerror})") from exc
    params = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NAMES or fields[0] in params:
            raise MeasurementError(f"{path}: unexpected line {line!r}")
        try:
            value = float(fields[1])
        except ValueError as exc:
            raise MeasurementError(f"{path}: unparsed value in {line!r}") from exc
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {fields[0]} is not a number")
        params[fields[0]] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasurementError(f"{path}: missing {missing}")
    return params


# ----------------------------------------------------------------- array capacitance
def array_units(text):
    """(group, w, l) of every p-side cap_cmim of the generated array, group 8 the last unit."""
    units = []
    for line in text.splitlines():
        match = CAP_LINE.match(line.strip())
        if match:
            units.append((int(match.group(1)), match.group(3), match.group(4)))
    groups = {group for group, _, _ in units}
    if groups != set(range(1, GROUPS + 1)):
        raise MeasurementError(f"array netlist holds groups {sorted(groups)}, not 1 to {GROUPS}")
    return units


def capacitance_deck(setup, units, title):
    lines = [f"* {title}", setup.header, "",
             "* ------------------------------------------------------------ one side's units",
             "vtop top 0 dc 0 ac 1"]
    for index, (group, width, length) in enumerate(units):
        lines.append(f"xc{group}_{index} top bottom{group} cap_cmim w={width} l={length}")
    lines.append("")
    lines += [f"vgroup{group} bottom{group} 0 0" for group in range(1, GROUPS + 1)]
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for group in range(1, GROUPS + 1):
        lines.append(f"let group{group}_ff = imag(i(vgroup{group})) / (2 * pi * {AC_HZ:g}) * 1e15")
        lines.append(f"print group{group}_ff")
    lines += ["echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(setup, name):
    units = array_units(CDAC_SPICE.read_text())
    figures = run(capacitance_deck(setup, units, f"array capacitance {name}"), name)
    if figures.get("bench_done") != 1:
        raise SimulationError(f"{name}: deck did not finish")
    groups = []
    for group in range(1, GROUPS + 1):
        value = figures.get(f"group{group}_ff")
        if value is None or not value > 0:
            raise MeasurementError(f"{name}: no capacitance for group {group}")
        groups.append(value)
    return groups, units


# ----------------------------------------------------------------- sampling and attenuation
def residues(run_result, vdd):
    """Top-plate difference (V) just before the edge after each comparison."""
    values = []
    for frame in run_result.frames:
        later = dataclasses.replace(frame, evaluate=frame.evaluate + detector_deck.PERIOD)
        edge = detector_deck.clock_edge(run_result.times, run_result.waves["clk"], later, vdd)
        values += detector.differential_mv(run_result.times, run_result.waves["topp"],
                                           run_result.waves["topn"],
                                           [edge - detector_deck.SAMPLE_LEAD])
    return [value * 1e-3 for value in values]


def common_mode(run_result, index, vdd):
    """Top-plate common mode (V) just before the evaluating edge of one frame."""
    frame = run_result.frames[index]
    edge = detector_deck.clock_edge(run_result.times, run_result.waves["clk"], frame, vdd)
    instant = edge - detector_deck.SAMPLE_LEAD
    return (detector.value_at(run_result.times, run_result.waves["topp"], instant)
            + detector.value_at(run_result.times, run_result.waves["topn"], instant)) / 2


def directions(flags):
    return [+1 if ua and ub else -1 if da and db else 0
            for ua, da, ub, db in zip(flags["ua"], flags["da"], flags["ub"], flags["db"])]


def sampling(setup, name, step_share):
    """Sample fit, attenuation from the moving step, and the common mode at zero input."""
    vdd = setup.corner["vdd"]

    # The first frame starts from the operating point and samples about 1.3 mV
    # short (tt, schematic), so the first level is run once more as a lead frame.
    levels = [SAMPLE_LEVELS_MV[0]] + SAMPLE_LEVELS_MV
    result = detector_deck.simulate(setup, levels, name, HELD_ARRAY, moving_step=MOVING_STEP)
    inputs = [level * 1e-3 for level in result.source_mv[1:]]
    sampled = [level * 1e-3 for level in result.sampled_mv[1:]]
    moved = residues(result, vdd)[1:]
    decided = directions(result.flags)[1:]

    gain, offset, cubic = cubic_fit(inputs, sampled)
    ratio = attenuation(sampled, moved, decided, setup.corner["vref"] * step_share)
    centre = 1 + SAMPLE_LEVELS_MV.index(0.0)
    return {"sample_gain": gain, "sample_offset_v": offset, "sample_cubic_per_v2": cubic,
            "attenuation": ratio}, common_mode(result, centre, vdd)


# ----------------------------------------------------------------- latch noise
def input_loads(units):
    """One cap_cmim a side with the area of the whole array."""
    area = sum(float(width) * float(length) for _, width, length in units)
    side = math.sqrt(area)
    return [f"xloadp topp vss cap_cmim w={side:.4e} l={side:.4e}",
            f"xloadn topn vss cap_cmim w={side:.4e} l={side:.4e}"]


def latch_deck(setup, common, loads, title, data_file):
    """Detector alone, inputs balanced at the top-plate common mode, one evaluating edge."""
    vdd = setup.corner["vdd"]
    period, edge = detector_deck.PERIOD, detector_deck.EDGE
    first = detector_deck.FIRST_EDGE
    observed = " ".join(f"v(xdetector.{node})" for node in LATCH_NODES)
    lines = [
        f"* {title}",
        setup.header,
        f".include {STDCELL_SPICE}",
        setup.netlist,
        "",
        "* ------------------------------------------------------------ supplies",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* ------------------------------------------------------------ clock and enable",
        f"vclk clk_src 0 pulse(0 {vdd} {first - edge / 2:.6e} {edge:.1e} {edge:.1e} "
        f"{period / 2 - edge:.6e} {period:.6e})",
        f"rclk clk_src clk {detector_deck.SOURCE_OHMS}",
        "xclkbuf clk_core clk vdd vss sg13g2_buf_4",
        "vcmp cmp_en_l 0 {vdd}",
        "xcmpbuf cmp_en cmp_en_l vdd vss sg13g2_buf_1",
        "",
        "* ------------------------------------------------------------ inputs at the top-plate common mode",
        f"vtop top_src 0 {common:.6f}",
        f"rinp top_src topp {detector_deck.SOURCE_OHMS}",
        f"rinn top_src topn {detector_deck.SOURCE_OHMS}",
        *loads,
        "",
        "xdetector topp topn clk_core cmp_en up dn ua da ub db vdd vss level_detector",
        "xupbuf up_a up vdd vss sg13g2_buf_1",
        "xdnbuf dn_a dn vdd vss sg13g2_buf_1",
        "",
        ".control",
        "set num_threads=1",
        "option method=gear reltol=1e-4",
        "save " + observed,
        f"tran 2p {first + LATCH_STOP:.6e} 0 10p",
        "set wr_singlescale",
        "set numdgt=12",
        f"wrdata {data_file} {observed}",
        "echo bench_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def latch_bias(setup, common, loads, name):
    """Integration window of each latch and its input pair's bias at the window's middle."""
    vdd = setup.corner["vdd"]
    data = f"{name}.dat"
    figures = run(latch_deck(setup, common, loads, f"latch integration {name}", data), name)
    if figures.get("bench_done") != 1:
        raise SimulationError(f"{name}: deck did not finish")
    times, columns = detector.columns(read_wrdata(workdir() / data), len(LATCH_NODES))
    waves = dict(zip(LATCH_NODES, columns))
    biases = {}
    for latch in ("a", "b"):
        start, end = integration_window(times, waves["clkb"], waves[f"o1_{latch}"],
                                        waves[f"o2_{latch}"], vdd)
        middle = (start + end) / 2
        tail = detector.value_at(times, waves[f"tail_{latch}"], middle)
        drain = (detector.value_at(times, waves[f"p1_{latch}"], middle)
                 + detector.value_at(times, waves[f"p2_{latch}"], middle)) / 2
        biases[latch] = {"window": end - start, "tail": tail, "drain": drain}
    return biases


def input_device(netlist):
    """Model and sizes of latch A's input device on inp, from the detector's netlist."""
    found = [match.group(1).strip() for match in map(INPUT_LINE.match, netlist.splitlines()) if match]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} input devices on inp and tail_a in the detector netlist")
    return found[0]


def device_noise_deck(setup, common, biases, title, data_stem):
    """Copies of one input device at each latch's mid-integration bias, for .noise."""
    low, high = NOISE_BAND
    device = input_device(setup.netlist)
    lines = [f"* {title}", setup.header, "", "vdd vdd 0 {vdd}", ""]
    for latch, bias in biases.items():
        lines += [
            f"* ------------------------------------------------------------ latch {latch.upper()}",
            f"vsource{latch} source{latch} 0 {bias['tail']:.6f}",
            f"vgate{latch} gate{latch} 0 dc {common:.6f} ac 1",
            f"vdrain{latch} supply{latch} 0 {bias['drain']:.6f}",
            f"rdrain{latch} supply{latch} drain{latch} {LOAD_OHMS} noisy=0",
            f"xdevice{latch} drain{latch} gate{latch} source{latch} vdd {device}",
            "",
        ]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12"]
    # each noise run adds a spectrum plot and a totals plot, noise1 and noise2 first
    for index, latch in enumerate(biases):
        lines += [
            f"noise v(drain{latch}) vgate{latch} dec {NOISE_PER_DECADE} {low:g} {high:g}",
            f"setplot noise{2 * index + 1}",
            f"wrdata {data_stem}_{latch}.dat inoise_spectrum",
        ]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_noise(setup, common, units, prefix):
    """Input-referred rms noise of latches A and B (V), an estimate.

    ngspice has no periodic noise analysis and its devices are silent in
    transient. The noise is therefore estimated for the phase that sets it in
    a StrongARM latch, the integration on the input pair's drains before the
    cross-coupled devices regenerate. The regeneration is taken as a gain that
    amplifies signal and this noise alike, so it leaves the input-referred
    figure unchanged.

    Operating point: a transient of the detector alone, its inputs balanced at
    the top-plate common mode of the sampling deck at zero input, gives each
    latch's integration window (latch clock falling through vdd/2 to the
    outputs' common mode reaching vdd/4) and the tail and drain voltages of its
    input pair at the window's middle.

    Output and gain: .noise on a copy of the input device at that bias (source
    at the tail, bulk at vdd, gate at the common mode, drain held through a
    noiseless resistor), output at its drain. ngspice refers the output by the
    device's own gain, so inoise is the gate-referred density.

    Bandwidth: the pair doubles the density, and averaging over the window T
    weights it by sinc^2(pi f T) from 10 MHz (the conversion rate) to 1 THz.
    A white density S gives a variance of S^2 / (2 T).
    """
    loads = input_loads(units)
    biases = latch_bias(setup, common, loads, f"{prefix}latch")
    name = f"{prefix}noise"
    figures = run(device_noise_deck(setup, common, biases, f"input pair noise {name}", name), name)
    if figures.get("bench_done") != 1:
        raise SimulationError(f"{name}: deck did not finish")
    result = {}
    for latch, bias in biases.items():
        rows = read_wrdata(workdir() / f"{name}_{latch}.dat")
        if any(len(row) != 2 for row in rows):
            raise MeasurementError(f"{name}_{latch}.dat: expected frequency and density")
        frequencies = [row[0] for row in rows]
        pair = [math.sqrt(2) * row[1] for row in rows]
        result[f"noise_{latch}_v"] = boxcar_noise_rms(frequencies, pair, bias["window"])
    return result


# ----------------------------------------------------------------- all block runs
def measure(setup, prefix="model_"):
    """Every parameter of NAMES at the setup's corner."""
    params = {"temp_c": float(setup.corner["temp"]), "vref_v": float(setup.corner["vref"])}

    groups, units = capacitances(setup, f"{prefix}array")
    params["array_ff"] = sum(groups)
    for step in range(1, 8):
        params[f"cap{step}_ff"] = groups[step - 1]

    sampled, common = sampling(setup, f"{prefix}sample",
                               params[f"cap{MOVING_STEP}_ff"] / params["array_ff"])
    params.update(sampled)

    params.update(latch_noise(setup, common, units, prefix))

    window = detector_deck.search(setup, detector_deck.COARSE_MV, detector_deck.FINE_COUNT,
                                  HELD_ARRAY, prefix=prefix)
    params["thr_a_v"] = window["thr_a"][0] * 1e-3
    params["thr_b_v"] = window["thr_b"][0] * 1e-3
    return {name: params[name] for name in NAMES}
