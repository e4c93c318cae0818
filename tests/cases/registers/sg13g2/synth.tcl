# ------------------------------------------------------------------------------
# synth.tcl : SG13G2 register reference case synthesised to Yosys JSON
# ------------------------------------------------------------------------------
# Run as: yosys -c tests/cases/registers/sg13g2/synth.tcl (PDK_ROOT set)
cd [file dirname [info script]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# clock-gate (lgcp, slgcp), delay, hold, three-state and scan cells stay
# out, as in the reference cores; dfrbpq is allowed, and as the kit has no
# flip-flop with enable, an enable maps to logic before the flip-flop
set avoid {-dont_use *gcp* -dont_use *dlygate* -dont_use *sighold* -dont_use *ebufn* -dont_use *einvn*
    -dont_use *sdf*}
yosys read_verilog ../registers.v
yosys synth -top registers -flatten
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys flatten
# each flip-flop reg_ and the name of the output it drives, every other
# cell gate_N
set listing [file tempfile listing_path]
close $listing
foreach output {left_enable_0 left_enable_1 left_plain_0 left_plain_1
        right_enable_0 right_enable_1 right_plain_0 right_plain_1} {
    yosys tee -q -o $listing_path select -list o:$output %x1 t:*df* %i
    set handle [open $listing_path]
    set found [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $found] != 1} {
        error "output $output: [llength $found] flip-flops drive it, not 1"
    }
    # rename finds a cell only inside its module
    yosys cd registers
    yosys rename [lindex [split [lindex $found 0] /] end] reg_$output
    yosys cd ..
}
file delete $listing_path
yosys rename -enumerate -pattern gate_% t:* t:*df* %d
yosys setattr -set m 1 t:*
yosys write_json -noscopeinfo registers.json
