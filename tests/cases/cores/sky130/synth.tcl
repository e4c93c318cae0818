# ------------------------------------------------------------------------------
# synth.tcl : SKY130 reference cores synthesised to Yosys JSON
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/cores/sky130/synth.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# power-gating, clock, delay, probe, scan and enable cells stay out of the
# cores; *clk* also covers the clock gates dlclkp and sdlclkp
set avoid {-dont_use *lpflow* -dont_use *clk* -dont_use *dly* -dont_use *probe* -dont_use *sdf*
    -dont_use *edf*}
# m of every instance, scaled to the target median current at tt, 27 C
array set multiplier {ref0p3u 4500 ref3u 35000 ref30u 180000}
foreach core {ref0p3u ref3u ref30u} {
    yosys design -reset
    yosys read_verilog ../$core.v
    yosys synth -top $core -flatten
    # dfflibmap legalises and maps flip-flops and latches alike
    yosys dfflibmap -liberty $liberty {*}$avoid
    yosys abc -liberty $liberty {*}$avoid
    yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    yosys opt_clean -purge
    yosys flatten
    yosys rename -enumerate -pattern gate_% t:*
    yosys setattr -set m $multiplier($core) t:*
    yosys write_json -noscopeinfo $core.json
}
