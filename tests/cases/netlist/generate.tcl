# ------------------------------------------------------------------------------
# generate.tcl : Yosys JSON netlists of the netlist test cases
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/netlist/generate.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set kits [list \
    sky130_small $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    sg13g2_small $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
foreach {case liberty} $kits {
    yosys design -reset
    yosys read_liberty -lib $liberty
    yosys read_verilog $case.v
    yosys hierarchy -check -top $case
    yosys select $case
    yosys write_json -selected -noscopeinfo $case.json
}
