# trim_reg on the kit's standard cells: a spice subcircuit with VDD and VSS ports, and the same
# netlist as gate-level verilog for the cells' own models
# yosys -c rtl/trim_reg_spice.tcl; env: PDK_ROOT, TRIM_REG_SPICE and TRIM_REG_VERILOG (the files to write)
yosys -import
set here [file dirname [file normalize [info script]]]
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(TRIM_REG_SPICE)

read_slang $here/trim_reg.sv
synth -top trim_reg -flatten
dfflibmap -liberty $lib -dont_use sg13g2_dfrbp_2
abc -liberty $lib
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys rename -enumerate -pattern u% t:sg13g2_*
yosys rename -enumerate -pattern n% w:*\$*
write_verilog -noattr $::env(TRIM_REG_VERILOG)

# blackboxes with the kit's pin order, from its spice
set stubs [open $out.stubs.v w]
set handle [open $cells/spice/sg13g2_stdcell.spice]
foreach line [split [read $handle] "\n"] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.+)$} $line -> name pins]} {
    set pins [join [string trim $pins] ", "]
    puts $stubs "(* blackbox *) module $name ($pins); inout $pins; endmodule"
  }
}
close $handle
close $stubs
read_verilog -lib $out.stubs.v

# supplies to every cell
add -input VDD 1 trim_reg
add -input VSS 1 trim_reg
yosys cd trim_reg
tee -q -o $out.cells select -list t:sg13g2_*
set handle [open $out.cells]
foreach cell [split [string trim [read $handle]] "\n"] {
  set cell [lindex [split $cell /] end]
  connect -port $cell VDD VDD
  connect -port $cell VSS VSS
}
close $handle
yosys cd ..
check -assert
setattr -mod -unset top trim_reg
write_spice -big_endian $out
