#!/bin/sh
# Verilator build of saat_ctrl for ngspice d_cosim, run from the project root.
# An argument sets the conversion length in cycles, for the recorded runs, and names the library after it.
set -eu

cycles=${1:-}
name=saat_ctrl_cosim${cycles:+_$cycles}

root=$(pwd)
out="$root/build/ctrl"
shim=$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/src
rm -rf "$out/_obj_dir" "$out/src" "$out/.so" "$out/$name.so"
mkdir -p "$out/src"
cd "$out"

# The installed shim tests output bits with (1 << i), an int, so bits 32 and up of our 56-bit
# vector read wrong. vlnggen looks in ./src first, so we build with a copy that shifts 64 bits.
cp -r "$shim/ngspice" "$shim/verilator_main.cpp" src/
sed 's/(1 << /(1ULL << /g' "$shim/verilator_shim.cpp" > src/verilator_shim.cpp
grep -q '1ULL << i' src/verilator_shim.cpp

ngspice -- vlnggen --top-module saat_ctrl_cosim ${cycles:+-GCONVERSION_CYCLES=$cycles} "-I$root/rtl" \
  "$root/rtl/saat_ctrl.sv" "$root/rtl/saat_ctrl_cosim.sv"

# vlnggen names the library after a .v source and leaves it as ".so" for SystemVerilog
test -f .so
mv .so $name.so
