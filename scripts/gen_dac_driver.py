#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/gen_dac_driver.py   types out the dac_driver schematic
# ---------------------------------------------------------------------------
"""Write xschem/dac_driver.sch from the device table below.

Every device pin is tied to its net by a lab_pin placed on the pin, so the
schematic carries no wires. Run from the repository root:
    python3 scripts/gen_dac_driver.py > xschem/dac_driver.sch
"""

# ---------------------------------------------------------------- ports
PORTS = [
    ("opin", "bot"),
    ("ipin", "hi"), ("ipin", "lo"), ("ipin", "en"), ("ipin", "trk"), ("ipin", "shift"),
    ("iopin", "vref"), ("iopin", "vcm"), ("iopin", "vboost"),
    ("iopin", "vdd"), ("iopin", "vss"),
]

# ---------------------------------------------------------------- devices
# name, model, drain, gate, source, bulk, w (um), l (um), fingers, reason
LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"

DEVICES = [
    # input inverters
    ("MTP", LV_P, "trkb", "trk", "vdd", "vdd", 0.6, 0.13, 1, "track inverter"),
    ("MTN", LV_N, "trkb", "trk", "vss", "vss", 0.3, 0.13, 1, "track inverter"),
    ("MSP", LV_P, "shiftb", "shift", "vdd", "vdd", 0.6, 0.13, 1, "shift inverter"),
    ("MSN", LV_N, "shiftb", "shift", "vss", "vss", 0.3, 0.13, 1, "shift inverter"),
    ("MEP", LV_P, "enb", "en", "vdd", "vdd", 0.6, 0.13, 1, "enable inverter"),
    ("MEN", LV_N, "enb", "en", "vss", "vss", 0.3, 0.13, 1, "enable inverter"),

    # decision latch, state HIGH (xh low)
    ("MHC", LV_P, "xh", "trkb", "vdd", "vdd", 0.5, 0.13, 1, "clears the state while trk is high"),
    ("MH1", LV_N, "xh", "hi", "nh1", "vss", 1.5, 0.13, 1, "hi last in time, so nearest the output"),
    ("MH2", LV_N, "nh1", "en", "nh2", "vss", 1.5, 0.13, 1, "step enable"),
    ("MH3", LV_N, "nh2", "xl", "vss", "vss", 1.5, 0.13, 1, "blocked once LOW is held: first decision wins"),
    ("MHQP", LV_P, "qh", "xh", "vdd", "vdd", 1.0, 0.13, 1, "state output"),
    ("MHQN", LV_N, "qh", "xh", "vss", "vss", 0.5, 0.13, 1, "state output"),
    ("MHKP", LV_P, "xh", "qh", "vdd", "vdd", 0.15, 0.5, 1, "keeper, long so the set stack wins"),
    ("MHKN", LV_N, "xh", "qh", "vss", "vss", 0.15, 0.5, 1, "keeper, long so the clear device wins"),

    # decision latch, state LOW (xl low)
    ("MLC", LV_P, "xl", "trkb", "vdd", "vdd", 0.5, 0.13, 1, "clears the state while trk is high"),
    ("ML1", LV_N, "xl", "lo", "nl1", "vss", 1.5, 0.13, 1, "lo last in time, so nearest the output"),
    ("ML2", LV_N, "nl1", "en", "nl2", "vss", 1.5, 0.13, 1, "step enable"),
    ("ML3", LV_N, "nl2", "xh", "vss", "vss", 1.5, 0.13, 1, "blocked once HIGH is held: first decision wins"),
    ("MLQP", LV_P, "ql", "xl", "vdd", "vdd", 1.0, 0.13, 1, "state output"),
    ("MLQN", LV_N, "ql", "xl", "vss", "vss", 0.5, 0.13, 1, "state output"),
    ("MLKP", LV_P, "xl", "ql", "vdd", "vdd", 0.15, 0.5, 1, "keeper, long so the set stack wins"),
    ("MLKN", LV_N, "xl", "ql", "vss", "vss", 0.15, 0.5, 1, "keeper, long so the clear device wins"),

    # vref gate: gp low when (qh or shift) and M off and N off; ms arrives last, so it sits at the output
    ("MPA1", LV_N, "gp", "ms", "np1", "vss", 4.0, 0.13, 2, "waits for the vcm switch to be off, last to arrive"),
    ("MPA2", LV_N, "np1", "qh", "np2", "vss", 4.0, 0.13, 2, "request from a held HIGH"),
    ("MPA3", LV_N, "np1", "shift", "np2", "vss", 4.0, 0.13, 2, "request from the shift group in track"),
    ("MPA4", LV_N, "np2", "gnb", "vss", "vss", 4.0, 0.13, 2, "waits for the ground switch to be off"),
    ("MPB1", LV_P, "gp", "qh", "np3", "vdd", 2.0, 0.13, 1, "series pair for the OR term"),
    ("MPB2", LV_P, "np3", "shift", "vdd", "vdd", 2.0, 0.13, 1, "series pair for the OR term"),
    ("MPB3", LV_P, "gp", "ms", "vdd", "vdd", 2.0, 0.13, 1, "turns P off at once when M is to turn on"),
    ("MPB4", LV_P, "gp", "gnb", "vdd", "vdd", 2.0, 0.13, 1, "turns P off at once when N is on"),

    # ground gate: gn high when ql and P off and M off
    ("MNA1", LV_N, "gnx", "ms", "nn1", "vss", 1.5, 0.13, 1, "waits for the vcm switch to be off, last to arrive"),
    ("MNA2", LV_N, "nn1", "ql", "nn2", "vss", 1.5, 0.13, 1, "request from a held LOW"),
    ("MNA3", LV_N, "nn2", "gp", "vss", "vss", 1.5, 0.13, 1, "waits for the vref switch to be off"),
    ("MNB1", LV_P, "gnx", "ql", "vdd", "vdd", 1.0, 0.13, 1, "fast release"),
    ("MNB2", LV_P, "gnx", "ms", "vdd", "vdd", 1.0, 0.13, 1, "fast release"),
    ("MNB3", LV_P, "gnx", "gp", "vdd", "vdd", 1.0, 0.13, 1, "fast release"),
    ("MNIP", LV_P, "gn", "gnx", "vdd", "vdd", 2.0, 0.13, 1, "drives the 4 um switch gate"),
    ("MNIN", LV_N, "gn", "gnx", "vss", "vss", 1.0, 0.13, 1, "drives the 4 um switch gate"),
    ("MGBP", LV_P, "gnb", "gn", "vdd", "vdd", 0.6, 0.13, 1, "ground gate sense"),
    ("MGBN", LV_N, "gnb", "gn", "vss", "vss", 0.3, 0.13, 1, "ground gate sense"),

    # vcm request: monb low when no decision, no shift, P off and N off
    ("MMA1", LV_N, "monb", "xh", "nm1", "vss", 1.5, 0.13, 1, "no HIGH held"),
    ("MMA2", LV_N, "nm1", "xl", "nm2", "vss", 1.5, 0.13, 1, "no LOW held"),
    ("MMA3", LV_N, "nm2", "shiftb", "nm3", "vss", 1.5, 0.13, 1, "shift released"),
    ("MMA4", LV_N, "nm3", "gp", "nm4", "vss", 1.5, 0.13, 1, "vref switch off"),
    ("MMA5", LV_N, "nm4", "gnb", "vss", "vss", 1.5, 0.13, 1, "ground switch off"),
    ("MMB1", LV_P, "monb", "xh", "vdd", "vdd", 3.0, 0.13, 1, "decision path to the vcm turn-off, one stage"),
    ("MMB2", LV_P, "monb", "xl", "vdd", "vdd", 3.0, 0.13, 1, "decision path to the vcm turn-off, one stage"),
    ("MMB3", LV_P, "monb", "shiftb", "vdd", "vdd", 0.5, 0.13, 1, "release"),
    ("MMB4", LV_P, "monb", "gp", "vdd", "vdd", 0.5, 0.13, 1, "release"),
    ("MMB5", LV_P, "monb", "gnb", "vdd", "vdd", 0.5, 0.13, 1, "release"),
    ("MMIP", LV_P, "mon", "monb", "vdd", "vdd", 1.0, 0.13, 1, "holds the armed vcm gate at vdd"),
    ("MMIN", LV_N, "mon", "monb", "vss", "vss", 2.0, 0.13, 1, "sinks the vcm gate charge at a decision"),

    # hold: while the step is enabled the vcm gate is lowered to mon (vdd), so a decision only has
    # to pull mon to ground and the boosted shifter is out of the decision path
    ("MRP1", LV_P, "holdb", "mon", "vdd", "vdd", 1.0, 0.13, 1, "NAND of mon and enb"),
    ("MRP2", LV_P, "holdb", "enb", "vdd", "vdd", 1.0, 0.13, 1, "NAND of mon and enb"),
    ("MRN1", LV_N, "holdb", "mon", "nr1", "vss", 1.0, 0.13, 1, "NAND of mon and enb"),
    ("MRN2", LV_N, "nr1", "enb", "vss", "vss", 1.0, 0.13, 1, "NAND of mon and enb"),
    ("MHIP", LV_P, "hold", "holdb", "vdd", "vdd", 1.0, 0.13, 1, "complement for the shifter"),
    ("MHIN", LV_N, "hold", "holdb", "vss", "vss", 0.5, 0.13, 1, "complement for the shifter"),

    # level shifter to vboost
    ("MLSNA", HV_N, "lsa", "hold", "vss", "vss", 6.0, 0.45, 2, "gate at vdd only, wide to overpower the cross pair"),
    ("MLSNB", HV_N, "lsb", "holdb", "vss", "vss", 6.0, 0.45, 2, "gate at vdd only, wide to overpower the cross pair"),
    ("MLSPA", HV_P, "lsa", "lsb", "vboost", "vboost", 1.0, 0.45, 1, "cross pair, weak against the pull-down"),
    ("MLSPB", HV_P, "lsb", "lsa", "vboost", "vboost", 1.0, 0.45, 1, "cross pair, charges lsb for the shift group's turn-on"),

    # vcm gate: vboost in track, mon (vdd) while armed, ground once decided
    ("MG1P", HV_P, "gmx", "lsb", "vboost", "vboost", 1.0, 0.45, 1, "releases the pull-up as soon as lsb falls"),
    ("MG1N", HV_N, "gmx", "lsb", "vss", "vss", 2.0, 0.45, 1, "turns the vcm switch on for the shift group within 4 ns at slow"),
    ("MGMP", HV_P, "gm", "gmx", "vboost", "vboost", 1.5, 0.45, 1, "charges the vcm gate in track"),
    ("MGMN", HV_N, "gm", "gmx", "mon", "vss", 4.0, 0.45, 2, "source at mon, gate at vboost: strong discharge"),

    # vcm switch off: gmx high (pull-down on, pull-up off) and mon low (pull-down source at ground)
    ("MSXP", HV_P, "msx", "gmx", "vdd", "vdd", 0.6, 0.45, 1, "HV input takes the boosted node"),
    ("MSXN", HV_N, "msx", "gmx", "vss", "vss", 1.0, 0.45, 1, "gate at vboost, fast fall"),
    ("MSP1", LV_P, "nsx", "msx", "vdd", "vdd", 8.0, 0.13, 2, "NOR of msx and mon"),
    ("MSP2", LV_P, "ms", "mon", "nsx", "vdd", 5.0, 0.13, 1, "mon last in time, so nearest the output"),
    ("MSN1", LV_N, "ms", "msx", "vss", "vss", 0.5, 0.13, 1, "NOR of msx and mon"),
    ("MSN2", LV_N, "ms", "mon", "vss", "vss", 0.5, 0.13, 1, "NOR of msx and mon"),

    # switches, one size for every group
    ("MREF", LV_P, "bot", "gp", "vref", "vdd", 10.0, 0.13, 4, "about 420 ohm at slow, settles the 64-unit step"),
    ("MGND", LV_N, "bot", "gn", "vss", "vss", 4.0, 0.13, 2, "about 320 ohm at slow, settles the 64-unit step"),
    ("MVCM", HV_N, "bot", "gm", "vcm", "vss", 12.0, 0.45, 4, "about 460 ohm at slow with gate at 1.9 V"),
]

# estimated wire loads (fF)
WIRES = [("gp", 3.0), ("gn", 2.0), ("gm", 3.0), ("bot", 2.0), ("lsa", 1.0), ("lsb", 1.0), ("gmx", 1.0),
         ("monb", 2.0), ("ms", 2.0), ("holdb", 1.0), ("hold", 1.0)]

SIZE_NOTE = ("One driver size serves every group in this first cut, "
             "sized for the 64-unit step at slow; the smaller groups are overdriven.")


# ---------------------------------------------------------------- writer
def main():
    lines = ["v {xschem version=3.4.4 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {dac_driver: typed out by scripts/gen_dac_driver.py} 0 -400 0 0 0.4 0.4 {}")
    lines.append(f"T {{{SIZE_NOTE}}} 0 -350 0 0 0.3 0.3 {{}}")

    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} {-400} {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    label = 0

    def pin(x, y, net):
        nonlocal label
        label += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}"

    for index, (name, model, drain, gate, source, bulk, width, length, fingers, reason) in enumerate(DEVICES):
        x = (index % 6) * 600
        y = (index // 6) * 250
        pmos = model.endswith("pmos")
        attrs = (f"name={name} w={width}u l={length}u ng={fingers} m=1 model={model} spiceprefix=X")
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
        top, bottom = (source, drain) if pmos else (drain, source)
        lines.append(pin(x + 20, y - 30, top))
        lines.append(pin(x - 20, y, gate))
        lines.append(pin(x + 20, y + 30, bottom))
        lines.append(pin(x + 20, y, bulk))
        lines.append(f"T {{{name}: {reason}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")

    base = (len(DEVICES) // 6 + 1) * 250
    for index, (net, femto) in enumerate(WIRES):
        x = index * 200
        lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {base} 0 0 "
                     f"{{name=CW{index + 1} model=cparasitic C={femto}f spiceprefix=X}}")
        lines.append(pin(x, base - 30, net))
        lines.append(pin(x, base + 30, "vss"))
        lines.append(f"T {{estimated wire load of {net}}} {x + 20} {base + 40} 0 0 0.2 0.2 {{}}")

    print("\n".join(lines))


if __name__ == "__main__":
    main()
