# ------------------------------------------------------------------------------
# synth.tcl : SG13G2 UART test core synthesised to Yosys JSON
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/uart/sg13g2/synth.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# clock-gate (lgcp, slgcp), delay, hold, three-state and scan cells stay out;
# the kit has no flip-flop with enable, so an enable maps to a multiplexer
# before sg13g2_dfrbpq_1
set avoid {-dont_use *gcp* -dont_use *dlygate* -dont_use *sighold* -dont_use *ebufn* -dont_use *einvn*
    -dont_use *sdf*}
yosys read_verilog ../uart.v
# hierarchy kept through mapping, so that flatten prefixes the module path
yosys synth -top uart
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys flatten
yosys opt_clean -purge
# Yosys cell names kept
yosys setattr -set m 1 t:*
yosys write_json -noscopeinfo uart.json
