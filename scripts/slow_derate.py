#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# scripts/slow_derate.py   Kit inverter delay at 1.0 V against 1.08 V
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sicora import derate, detector                                   # noqa: E402
from sicora.spice import ROOT, STDCELL_SPICE, Setup, SimulationError, read_wrdata, run  # noqa: E402

# ----------------------------------------------------------------- chain
SHAPING  = 2
MEASURED = 6
EDGE     = "100p"
STOP     = "12n"

# ----------------------------------------------------------------- cases
# The kit's slow Liberty is characterized at ss, 1.08 V, 125 C. The supply of
# Sicora reaches 1.0 V between -20 and 85 C.
REFERENCE = ("ss_1p08v_125c", 1.08, 125)
CASES     = [("ss_1p00v_125c", 1.0, 125),
             ("ss_1p00v_m20c", 1.0, -20),
             ("ss_1p00v_85c",  1.0, 85)]


def build_deck(setup):
    stages = SHAPING + MEASURED
    lines = [
        "* kit inverter chain, each stage loaded by the next",
        setup.header,
        f".include {STDCELL_SPICE}",
        "vdd vdd 0 {vdd}",
        f"vin n0 0 pulse(0 {{vdd}} 1n {EDGE} {EDGE} 2.9n 6n)",
    ]
    lines += [f"xinv{k} n{k + 1} n{k} vdd 0 sg13g2_inv_1" for k in range(stages)]
    lines += [
        f"xload nload n{stages} vdd 0 sg13g2_inv_1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {STOP}",
        f"wrdata chain.dat v(n{SHAPING}) v(n{stages})",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chain_delay(name, vdd, temp, folder):
    setup = Setup.standalone("slow", temp=temp, vdd=vdd)
    run(build_deck(setup), "chain", folder)
    times, (first, last) = detector.columns(read_wrdata(folder / "chain.dat"), 2)
    return derate.stage_delay(times, first, last, MEASURED, vdd)


def main():
    base = ROOT / "build" / "slow_derate"
    try:
        reference = chain_delay(*REFERENCE, base / REFERENCE[0])
        delays = {name: chain_delay(name, vdd, temp, base / name) for name, vdd, temp in CASES}
        _, ratio = derate.largest_ratio(delays, reference)
    except (SimulationError, detector.MeasurementError) as error:
        print(f"slow_derate: {error}", file=sys.stderr)
        return 1

    print(f"{REFERENCE[0]}_ps = {reference * 1e12:.2f}")
    for name, delay in delays.items():
        print(f"{name}_ps = {delay * 1e12:.2f}")
        print(f"{name}_ratio = {delay / reference:.4f}")
    print(f"slow_derate = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
