# ------------------------------------------------------------------------------
# synth.tcl : SG13G2 reference cores synthesised to Yosys JSON
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/cores/sg13g2/synth.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# clock-gate (lgcp, slgcp), delay, hold, three-state and scan cells stay out
# of the cores; dfrbpq, which dfflibmap takes for its smaller area, gives way
# to dfrbp
set avoid {-dont_use *gcp* -dont_use *dlygate* -dont_use *sighold* -dont_use *ebufn* -dont_use *einvn*
    -dont_use *sdf* -dont_use *dfrbpq*}
# m of every instance, scaled to the target median current at tt, 27 C
array set multiplier {ref0p3u 77 ref3u 590 ref30u 3000}
foreach core {ref0p3u ref3u ref30u} {
    yosys design -reset
    yosys read_verilog ../$core.v
    yosys synth -top $core -flatten
    # dfflibmap legalises and maps flip-flops and latches alike
    yosys dfflibmap -liberty $liberty {*}$avoid
    yosys abc -liberty $liberty {*}$avoid
    yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    yosys opt_clean -purge
    yosys flatten
    yosys rename -enumerate -pattern gate_% t:*
    yosys setattr -set m $multiplier($core) t:*
    yosys write_json -noscopeinfo $core.json
}
