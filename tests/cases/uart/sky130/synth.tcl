# ------------------------------------------------------------------------------
# synth.tcl : SKY130 UART test core synthesised to Yosys JSON
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/uart/sky130/synth.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# power-gating, clock, delay, probe and scan cells stay out; the enable
# flip-flops edfxtp and edfxbp are allowed
set avoid {-dont_use *lpflow* -dont_use *clk* -dont_use *dly* -dont_use *probe* -dont_use *sdf*}
yosys read_verilog ../uart.v
# hierarchy kept through mapping, so that flatten prefixes the module path
yosys synth -top uart
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys flatten
yosys opt_clean -purge
# Yosys cell names kept
yosys setattr -set m 1 t:*
yosys write_json -noscopeinfo uart.json
