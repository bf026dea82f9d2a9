#!/bin/sh
# Synthesis of saat_ctrl to sky130_fd_sc_hd, run from the project root
set -eu

out=build/ctrl
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
mkdir -p "$out"

# The kit cells are read first, since the clock gates are instantiated by name. The isolation
# and probe cells need their own power domain, so they stay out.
yosys -q -l "$out/synth.log" -p "
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/saat_ctrl.sv --top saat_ctrl
synth -top saat_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
setundef -zero
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/saat_ctrl.v
write_json $out/saat_ctrl.json
"

python3 rtl/spice_netlist.py "$out/saat_ctrl.json" "$cells/spice/sky130_fd_sc_hd.spice" "$out/saat_ctrl.spice"
