# ------------------------------------------------------------------------------
# synth.tcl : SKY130 reference cores synthesised to Yosys JSON
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/cores/sky130/synth.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# power-gating, clock, delay and probe cells stay out of the cores
set avoid {-dont_use *lpflow* -dont_use *clk* -dont_use *dly* -dont_use *probe*}
# m of every instance, set from the tt, 27 C background of one instance each
array set multiplier {ref0p3u 12000 ref3u 83000 ref30u 320000}
foreach core {ref0p3u ref3u ref30u} {
    yosys design -reset
    yosys read_verilog ../$core.v
    yosys synth -top $core -flatten
    yosys dfflibmap -liberty $liberty {*}$avoid
    yosys abc -liberty $liberty {*}$avoid
    yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    yosys opt_clean -purge
    yosys flatten
    yosys rename -enumerate -pattern gate_% t:*
    yosys setattr -set m $multiplier($core) t:*
    yosys write_json -noscopeinfo $core.json
}
