# Synthesis of spirec_ctrl onto sky130_fd_sc_hd, run as: yosys -c rtl/synth.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build build/ctrl

# Ordinary logic cells only. Clock buffers, delay cells, scan and low-power cells are left out.
# Constants go straight to the vdd and vss nets in the SPICE netlist, so conb is left out too.
set excluded {
    *__clk* *__dly* *__lpflow_* *__probe* *__macro_* *__sdf* *__sdl* *__edf* *__sedf*
    *__dfbb* *__conb* *__einv* *__ebuf* *__fa_* *__fah* *__ha_* *__mux4*
}
set dont_use {}
foreach pattern $excluded { lappend dont_use -dont_use $pattern }

# Kit port order
read_verilog -lib $build/kit_stubs.v

read_verilog -sv rtl/spirec_ctrl.sv
hierarchy -check -top spirec_ctrl
synth -top spirec_ctrl -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -zero
# Two output ports carry the same signal, and a SPICE subcircuit cannot alias two ports, so
# rst_b gets its own buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X w:rst_b
stat -liberty $liberty
check -assert

write_verilog -noattr -noexpr $build/spirec_ctrl.v
write_spice -inames -neg vss -pos vdd $build/spirec_ctrl.raw.spice

# Copy for the OpenROAD flow, without the supply ports. They carry no logic and exist for the
# SPICE subcircuit. In a placed block the cells are supplied by the power grid, and constants
# come from a tie cell.
delete -port spirec_ctrl/vdd spirec_ctrl/vss
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
write_verilog -noattr -noexpr $build/spirec_ctrl_flow.v
