#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/gen_sampling.py   types out the boost_pump and bootstrap_switch
# ---------------------------------------------------------------------------
"""Write xschem/boost_pump.sch and xschem/bootstrap_switch.sch from the
device tables below. Every pin is tied to its net by a lab_pin, so the
schematics carry no wires. Run from the repository root:
    python3 scripts/gen_sampling.py
"""
from pathlib import Path

LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"
MOS = (LV_N, LV_P, HV_N, HV_P)

# ---------------------------------------------------------------- boost_pump
# Cross-coupled doubler. The NMOS pair sits in one isolated p-well tied to
# vdd, the PMOS pair in an n-well tied to vboost, so no device sees more
# than vdd between any two terminals once the rail is up.
PUMP_PORTS = [("ipin", "clk"), ("opin", "vboost"), ("iopin", "vdd"), ("iopin", "vss")]

# MOS: name, model, drain, gate, source, bulk, w (um), l (um), fingers, reason
# cap_cmim: name, "cap_cmim", plus, minus, w (um), l (um), reason
# isolbox: name, "isolbox", p-well, n-well, substrate, w (um), l (um), reason
PUMP_DEVICES = [
    # clock phases
    ("MC1P", LV_P, "c1", "clk", "vdd", "vdd", 1.0, 0.13, 1, "input stage, light load on clk"),
    ("MC1N", LV_N, "c1", "clk", "vss", "vss", 0.5, 0.13, 1, "input stage"),
    ("MC2P", LV_P, "c2", "c1", "vdd", "vdd", 3.0, 0.13, 1, "second phase, fan-out 4 into MDA"),
    ("MC2N", LV_N, "c2", "c1", "vss", "vss", 1.5, 0.13, 1, "second phase"),
    ("MDAP", LV_P, "ba", "c2", "vdd", "vdd", 12.0, 0.13, 3, "drives 2 pF flying cap A in about 0.4 ns"),
    ("MDAN", LV_N, "ba", "c2", "vss", "vss", 6.0, 0.13, 2, "drives flying cap A"),
    ("MDBP", LV_P, "bb", "c1", "vdd", "vdd", 12.0, 0.13, 3, "drives flying cap B"),
    ("MDBN", LV_N, "bb", "c1", "vss", "vss", 6.0, 0.13, 2, "drives flying cap B"),

    # flying capacitors
    ("CFA", "cap_cmim", "ta", "ba", 36.0, 36.0, "2.0 pF: a quarter of the reservoir a cycle, start-up under 300 ns at slow"),
    ("CFB", "cap_cmim", "tb", "bb", 36.0, 36.0, "2.0 pF, matches CFA"),

    # transfer devices
    ("MNA", LV_N, "ta", "tb", "vdd", "vdd", 4.0, 0.13, 2, "LV in the isolated p-well at vdd: Vgs = vdd, no body effect"),
    ("MNB", LV_N, "tb", "ta", "vdd", "vdd", 4.0, 0.13, 2, "LV in the isolated p-well at vdd"),
    ("MPA", LV_P, "ta", "tb", "vboost", "vboost", 8.0, 0.13, 2, "LV, n-well at vboost; its junction also clamps ta at start-up"),
    ("MPB", LV_P, "tb", "ta", "vboost", "vboost", 8.0, 0.13, 2, "LV, n-well at vboost"),
    ("DISO", "isolbox", "vdd", "vboost", "vss", 10.0, 10.0, "isolated p-well of MNA and MNB, n-ring at vboost"),

    # reservoir
    ("CR1", "cap_cmim", "vboost", "vss", 30.0, 30.0, "reservoir, 1.35 pF each"),
    ("CR2", "cap_cmim", "vboost", "vss", 30.0, 30.0, "reservoir"),
    ("CR3", "cap_cmim", "vboost", "vss", 30.0, 30.0, "reservoir"),
    ("CR4", "cap_cmim", "vboost", "vss", 30.0, 30.0, "reservoir"),
    ("CR5", "cap_cmim", "vboost", "vss", 30.0, 30.0, "reservoir"),
    ("CR6", "cap_cmim", "vboost", "vss", 30.0, 30.0, "reservoir"),
    ("MR1", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide gate cap, about 1.8 pF: 26 pF in all keeps the vcm gate burst under 50 mV"),
    ("MR2", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR3", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR4", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR5", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR6", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR7", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR8", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR9", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
    ("MR10", HV_N, "vss", "vboost", "vss", "vss", 40.0, 10.0, 4, "thick-oxide reservoir"),
]

PUMP_WIRES = [("c1", 1.0), ("c2", 2.0), ("ba", 14.0), ("bb", 14.0), ("ta", 5.0), ("tb", 5.0),
              ("vboost", 30.0)]
PUMP_NOTE = "Wire loads include the MIM bottom plates (about 8 aF/um2 to substrate)."

# ---------------------------------------------------------------- bootstrap_switch
# The boosted gate rises only after a plain vdd-gated switch has pulled the
# top plate towards the new input, so the main switch never sees the full
# boot voltage plus a full-scale step between gate and drain.
SWITCH_PORTS = [("ipin", "vin"), ("opin", "vout"), ("ipin", "trk"), ("iopin", "vboost"),
                ("iopin", "vdd"), ("iopin", "vss")]

SWITCH_DEVICES = [
    # track buffer and the pre-charge switch
    ("MT1P", LV_P, "trkb", "trk", "vdd", "vdd", 0.6, 0.13, 1, "input stage"),
    ("MT1N", LV_N, "trkb", "trk", "vss", "vss", 0.3, 0.13, 1, "input stage"),
    ("MT2P", LV_P, "trkp", "trkb", "vdd", "vdd", 1.2, 0.13, 1, "drives the pre-charge gate"),
    ("MT2N", LV_N, "trkp", "trkb", "vss", "vss", 0.6, 0.13, 1, "drives the pre-charge gate"),
    ("MPRE", LV_N, "vout", "trkp", "vin", "vss", 4.0, 0.13, 2, "gate at vdd: top plate within 0.4 V of vin before the boost"),

    # boost delay: slow fall of nd, so bon rises a few ns after trk
    ("MD1P", LV_P, "nd", "trk", "vdd", "vdd", 0.3, 0.13, 1, "fast reset when trk falls"),
    ("MD1N", LV_N, "nd", "trk", "vss", "vss", 0.15, 2.0, 1, "long channel sets the delay, about 1.5 ns at fast"),
    ("CD", "cap_cmim", "nd", "vss", 5.0, 5.0, "38 fF delay load"),
    ("MD2P", LV_P, "trkd", "nd", "vdd", "vdd", 0.6, 0.13, 1, "delayed track"),
    ("MD2N", LV_N, "trkd", "nd", "vss", "vss", 0.3, 0.13, 1, "delayed track"),

    # boost enable: bonb falls with the delayed track, rises with trk
    ("MB1P", LV_P, "bonb", "trk", "vdd", "vdd", 3.0, 0.13, 1, "sampling edge path, one stage from trk"),
    ("MB2P", LV_P, "bonb", "trkd", "vdd", "vdd", 1.0, 0.13, 1, "NAND"),
    ("MB1N", LV_N, "bonb", "trk", "nb1", "vss", 2.0, 0.13, 1, "NAND"),
    ("MB2N", LV_N, "nb1", "trkd", "vss", "vss", 2.0, 0.13, 1, "NAND"),
    ("MB3P", LV_P, "bon", "bonb", "vdd", "vdd", 1.0, 0.13, 1, "boost enable"),
    ("MB3N", LV_N, "bon", "bonb", "vss", "vss", 0.5, 0.13, 1, "boost enable"),

    # level shifter to vboost: sa low while boosting
    ("MLNA", HV_N, "sa", "bon", "vss", "vss", 2.0, 0.45, 1, "gate at vdd only, wide to overpower the cross pair"),
    ("MLNB", HV_N, "sb", "bonb", "vss", "vss", 2.0, 0.45, 1, "gate at vdd only"),
    ("MLPA", HV_P, "sa", "sb", "vboost", "vboost", 0.3, 0.9, 1, "weak cross pair, long"),
    ("MLPB", HV_P, "sb", "sa", "vboost", "vboost", 0.3, 0.9, 1, "weak cross pair, long"),

    # boot capacitor and its charge path
    ("CB", "cap_cmim", "nt", "nb", 26.0, 26.0, "1.0 pF: gate swing about 0.87 of vdd against the gate load"),
    ("MCH", HV_P, "nt", "g", "vdd", "nt", 2.0, 0.45, 1, "recharges CB in hold; off while g = nt; n-well on nt avoids body effect"),
    ("MNB", LV_N, "nb", "bonb", "vss", "vss", 2.0, 0.13, 1, "CB bottom to ground in hold, nb stays below 0.9 V"),
    ("MIN", LV_N, "nb", "g", "vin", "vss", 4.0, 0.13, 1, "CB bottom to vin, sees at most the boot voltage"),
    ("MPG", HV_P, "g", "sa", "nt", "nt", 6.0, 0.45, 2, "boot top to gate, sees vin + vdd"),

    # gate discharge, cascoded so the LV pair stays within vdd
    ("MGC", LV_N, "g", "vdd", "gx", "vss", 6.0, 0.13, 2, "cascode: Vds at most vin + vdd - (vdd - Vth)"),
    ("MGO", LV_N, "gx", "bonb", "vss", "vss", 6.0, 0.13, 2, "sampling edge: gate down in about 100 ps"),

    # main switch
    ("MS", LV_N, "vout", "g", "vin", "vss", 32.0, 0.13, 8, "main switch, well under 100 ohm at slow"),
]

SWITCH_WIRES = [("g", 5.0), ("nt", 4.0), ("nb", 4.0), ("vout", 5.0), ("vin", 3.0), ("sa", 1.0),
                ("sb", 1.0), ("bonb", 2.0), ("trkp", 2.0)]
SWITCH_NOTE = "Wire loads include the MIM bottom plate of CB (about 8 aF/um2)."


# ---------------------------------------------------------------- writer
def schematic(title, note, ports, devices, wires):
    lines = ["v {xschem version=3.4.4 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}: typed out by scripts/gen_sampling.py}} 0 -400 0 0 0.4 0.4 {{}}",
             f"T {{{note}}} 0 -350 0 0 0.3 0.3 {{}}"]
    for index, (kind, net) in enumerate(ports):
        lines.append(f"C {{{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    labels = 0

    def pin(x, y, net):
        nonlocal labels
        labels += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}"

    for index, device in enumerate(devices):
        x, y = (index % 6) * 600, (index // 6) * 250
        name, model = device[0], device[1]
        reason = device[-1]
        if model in MOS:
            drain, gate, source, bulk, width, length, fingers = device[2:9]
            attrs = f"name={name} w={width}u l={length}u ng={fingers} m=1 model={model} spiceprefix=X"
            lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
            top, bottom = (source, drain) if model.endswith("pmos") else (drain, source)
            lines += [pin(x + 20, y - 30, top), pin(x - 20, y, gate), pin(x + 20, y + 30, bottom),
                      pin(x + 20, y, bulk)]
        elif model == "cap_cmim":
            plus, minus, width, length = device[2:6]
            attrs = f"name={name} model=cap_cmim w={width}e-6 l={length}e-6 m=1 spiceprefix=X"
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{{attrs}}}")
            lines += [pin(x, y - 30, plus), pin(x, y + 30, minus)]
        elif model == "isolbox":
            well, ring, substrate, width, length = device[2:7]
            attrs = f"name={name} model=isolbox l={length}u w={width}u spiceprefix=X"
            lines.append(f"C {{sg13g2_pr/isolbox.sym}} {x} {y} 0 0 {{{attrs}}}")
            lines += [pin(x, y - 60, well), pin(x, y, ring), pin(x, y + 60, substrate)]
        else:
            raise ValueError(f"{name}: unknown model {model}")
        lines.append(f"T {{{name}: {reason}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")

    base = (len(devices) // 6 + 1) * 250
    for index, (net, femto) in enumerate(wires):
        x = index * 200
        lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {base} 0 0 "
                     f"{{name=CW{index + 1} model=cparasitic C={femto}f spiceprefix=X}}")
        lines += [pin(x, base - 30, net), pin(x, base + 30, "vss")]
        lines.append(f"T {{estimated wire load of {net}}} {x + 20} {base + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    root = Path(__file__).resolve().parent.parent / "xschem"
    (root / "boost_pump.sch").write_text(
        schematic("boost_pump", PUMP_NOTE, PUMP_PORTS, PUMP_DEVICES, PUMP_WIRES))
    (root / "bootstrap_switch.sch").write_text(
        schematic("bootstrap_switch", SWITCH_NOTE, SWITCH_PORTS, SWITCH_DEVICES, SWITCH_WIRES))


if __name__ == "__main__":
    main()
