#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/gen_level_detector.py   types out xschem/level_detector.sch
# ---------------------------------------------------------------------------
"""Run from the repository root: python3 scripts/gen_level_detector.py > xschem/level_detector.sch"""
import sys

PR = "sg13g2_pr"
PORTS = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("ipin", "cmp_en"),
         ("opin", "up"), ("opin", "dn"), ("opin", "ua"), ("opin", "da"),
         ("opin", "ub"), ("opin", "db"), ("iopin", "vdd"), ("iopin", "vss")]

# ----------------------------------------------------------------- sizes
INPUT_PAIR  = dict(w="8u",   l="0.54u", ng=4)
TAIL        = dict(w="4u",   l="0.13u", ng=2)
CROSS_P     = dict(w="2u",   l="0.13u", ng=1)
CROSS_N     = dict(w="1u",   l="0.13u", ng=1)
RESET       = dict(w="0.5u", l="0.13u", ng=1)
LOAD_WIDTH  = "1.14e-6"
LOAD_BASE   = "1.14e-6"     # every p and output node carries one load capacitor
SKEW_PAIR   = "1.40e-6"     # integration node of the handicapped side
SKEW_OUTPUT = "1.422e-6"    # output node of the other side, against the corner spread

REASONS = {
    "pair":  "input pair 8u/0.54u (4.3 um2): 1.5 mV offset sigma, wide for weak inversion at 0.34 V common mode",
    "tail":  "tail 4u/0.13u: sets the integration current and the decision time at slow 1.0 V",
    "crossp": "cross PMOS 2u: regeneration speed against its share of node capacitance",
    "crossn": "cross NMOS 1u: half the PMOS, pulls the losing output back to ground",
    "reset": "reset 0.5u: clears the nodes within the 4 ns low phase at slow",
    "load":  "load capacitor 1.14u square: smallest cap_cmim, the matched base of every node",
    "skew":  "integration node 1.14u x 1.40u: moves the threshold outward, more at fast than at slow",
    "counter": "output node 1.14u x 1.422u: pulls it back, much more at fast, so the window is nearly equal at every corner",
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {level_detector: typed out by scripts/gen_level_detector.py} 0 -400 0 0 0.4 0.4 {}"]
        self.count = {}
        self.x = 0
        self.y = 0

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def place(self):
        x, y = self.x, self.y
        self.x += 260
        if self.x > 2600:
            self.x = 0
            self.y += 200
        return x, y

    def label(self, x, y, net):
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name={self.name('l')} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.15 0.15 {{}}")

    def mos(self, kind, drain, gate, source, bulk, size, reason):
        x, y = self.place()
        name = self.name("M")
        model = f"sg13_lv_{kind}"
        self.lines.append(
            f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name} l={size['l']} w={size['w']} "
            f"ng={size.get('ng', 1)} m=1 model={model} spiceprefix=X}}")
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, bulk)
        if reason:
            self.text(x + 60, y + 40, reason)

    def cmim(self, plus, minus, size, reason):
        x, y = self.place()
        self.lines.append(f"C {{{PR}/cap_cmim.sym}} {x} {y} 0 0 {{name={self.name('C')} model=cap_cmim "
                          f"w={size['w']} l={size['l']} m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.text(x + 20, y + 40, reason)

    def wire_load(self, net, farads, reason="estimated wire load"):
        x, y = self.place()
        self.lines.append(f"C {{{PR}/cap_cpara.sym}} {x} {y} 0 0 {{name={self.name('C')} model=cparasitic "
                          f"C={farads} spiceprefix=X}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text(x + 20, y + 40, reason)

    def port(self, kind, net, x, y):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={self.name('p')} lab={net}}}")

    # logic gates, static CMOS
    def inverter(self, out, inp, wn, wp, reason, length="0.13u"):
        self.mos("nmos", out, inp, "vss", "vss", dict(w=wn, l=length), reason)
        self.mos("pmos", out, inp, "vdd", "vdd", dict(w=wp, l=length), "")

    def nand2(self, out, a, b, wn, wp, reason):
        mid = f"{out}_s"
        self.mos("nmos", out, a, mid, "vss", dict(w=wn, l="0.13u"), reason)
        self.mos("nmos", mid, b, "vss", "vss", dict(w=wn, l="0.13u"), "")
        self.mos("pmos", out, a, "vdd", "vdd", dict(w=wp, l="0.13u"), "")
        self.mos("pmos", out, b, "vdd", "vdd", dict(w=wp, l="0.13u"), "")


def strongarm(sheet, side, skew_above):
    """One latch. o1 rises when v(inp) < v(inn) (below), o2 when above."""
    tail, p1, p2, o1, o2 = (f"{n}_{side}" for n in ("tail", "p1", "p2", "o1", "o2"))
    sheet.mos("pmos", tail, "clkb", "vdd", "vdd", TAIL, REASONS["tail"])
    sheet.mos("pmos", p1, "inp", tail, "vdd", INPUT_PAIR, REASONS["pair"])
    sheet.mos("pmos", p2, "inn", tail, "vdd", INPUT_PAIR, "")
    sheet.mos("pmos", o1, o2, p1, "vdd", CROSS_P, REASONS["crossp"])
    sheet.mos("pmos", o2, o1, p2, "vdd", CROSS_P, "")
    sheet.mos("nmos", o1, o2, "vss", "vss", CROSS_N, REASONS["crossn"])
    sheet.mos("nmos", o2, o1, "vss", "vss", CROSS_N, "")
    for node in (p1, p2, o1, o2):
        sheet.mos("nmos", node, "clkb", "vss", "vss", RESET, REASONS["reset"] if node == p1 else "")

    # load capacitors, one per node for matching; the handicapped side's integration
    # node and the other side's output are longer
    if skew_above:
        lengths = {p1: LOAD_BASE, p2: SKEW_PAIR, o1: SKEW_OUTPUT, o2: LOAD_BASE}
    else:
        lengths = {p1: SKEW_PAIR, p2: LOAD_BASE, o1: LOAD_BASE, o2: SKEW_OUTPUT}
    for node, length in lengths.items():
        reason = ""
        if length == SKEW_PAIR:
            reason = REASONS["skew"]
        elif length == SKEW_OUTPUT:
            reason = REASONS["counter"]
        elif node == p1 and skew_above:
            reason = REASONS["load"]
        sheet.cmim(node, "vss", dict(w=LOAD_WIDTH, l=length), reason)
    for node in (p1, p2, o1, o2):
        sheet.wire_load(node, "1f")
    sheet.wire_load(tail, "2f")

    # decision buffers, active low set inputs
    sheet.inverter(f"sb_below_{side}", o1, "0.3u", "0.5u", "output inverters 0.3u/0.5u: light load on the latch nodes")
    sheet.inverter(f"sb_above_{side}", o2, "0.3u", "0.5u", "")


def held(sheet, flag, set_bar):
    """NAND set-reset latch; the clear pulse (clrb) resets, the latch decision sets."""
    q, q_bar = f"q_{flag}", f"qb_{flag}"
    sheet.nand2(q, set_bar, q_bar, "0.5u", "0.5u", "set-reset latch 0.5u: set wins when it overlaps the clear")
    sheet.nand2(q_bar, "clrb", q, "0.5u", "0.5u", "")
    sheet.inverter(flag, q_bar, "0.5u", "1u", "flag output 0.5u/1u: one kit gate of load")
    sheet.wire_load(flag, "2f")


def main():
    sheet = Sheet()
    for index, (kind, net) in enumerate(PORTS):
        sheet.port(kind, net, -400, index * 40)

    # gated latch clock
    sheet.nand2("gn", "clk", "cmp_en", "1u", "1u", "clock gate 1u: clk AND cmp_en")
    sheet.inverter("gclk", "gn", "1u", "2u", "gated clock 1u/2u")
    sheet.inverter("clkb", "gclk", "3u", "6u", "latch clock driver 3u/6u: two tails and eight reset gates")
    sheet.wire_load("gn", "2f")
    sheet.wire_load("gclk", "3f")
    sheet.wire_load("clkb", "8f")

    # clear pulse at each rising edge of the gated clock
    sheet.inverter("d1", "gclk", "0.3u", "0.5u", "delay inverters 0.5u long: clear pulse of about 0.2 ns", "0.5u")
    sheet.inverter("d2", "d1", "0.3u", "0.5u", "", "0.5u")
    sheet.inverter("d3", "d2", "0.3u", "0.5u", "", "0.5u")
    sheet.nand2("clrb", "gclk", "d3", "1u", "1u", "clear gate 1u: drives four latches")
    sheet.wire_load("clrb", "4f")

    # latches A (threshold +w/2) and B (threshold -w/2)
    strongarm(sheet, "a", skew_above=True)
    strongarm(sheet, "b", skew_above=False)
    sheet.wire_load("inp", "3f", "estimated wire load to the top plate")
    sheet.wire_load("inn", "3f", "estimated wire load to the top plate")

    held(sheet, "ua", "sb_above_a")
    held(sheet, "da", "sb_below_a")
    held(sheet, "ub", "sb_above_b")
    held(sheet, "db", "sb_below_b")

    # agreed decisions to the DAC drivers and the logic
    sheet.nand2("upn", "q_ua", "q_ub", "1u", "1u", "agreement gate 1u")
    sheet.nand2("dnn", "q_da", "q_db", "1u", "1u", "")
    sheet.inverter("up", "upn", "2u", "4u", "output driver 2u/4u: fourteen driver inputs and a kit buffer")
    sheet.inverter("dn", "dnn", "2u", "4u", "")
    sheet.wire_load("up", "10f", "estimated wire to the drivers")
    sheet.wire_load("dn", "10f", "estimated wire to the drivers")

    sys.stdout.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
