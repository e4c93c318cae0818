# ------------------------------------------------------------------------------
# synth.tcl : SKY130 names core synthesised to Yosys JSON
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/names/synth.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# power-gating, clock, delay, probe, scan and enable cells stay out
set avoid {-dont_use *lpflow* -dont_use *clk* -dont_use *dly* -dont_use *probe* -dont_use *sdf*
    -dont_use *edf*}
yosys read_verilog names.v
# no -flatten: each slice keeps its escaped instance name as a prefix
yosys synth -top names
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys flatten
# m of every instance, for a background near 1 uA at tt, 27 C
yosys setattr -set m 36000 t:*
yosys write_json -noscopeinfo names.json
