#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# scripts/build_cosim.sh   Verilator library of sar_control for d_cosim
# ---------------------------------------------------------------------------
set -euo pipefail
out=${1:?output folder}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
cd "$out"
rm -rf sar_control_cosim_obj_dir sar_control_cosim.so

# vlnggen names its library after the first source ending in .v, so the
# SystemVerilog sources are copied under that ending and read with -sv.
cp "$root/rtl/sar_control_cosim.sv" sar_control_cosim.v
cp "$root/rtl/sar_control.sv"       sar_control.v
cp "$root/rtl/clock_gates.sv"       clock_gates.v
ngspice -b "$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/vlnggen" -- -sv --top-module sar_control_cosim \
    sar_control_cosim.v sar_control.v clock_gates.v > build.log 2>&1 || { cat build.log; exit 1; }
test -s sar_control_cosim.so || { cat build.log; echo "no library built" >&2; exit 1; }
