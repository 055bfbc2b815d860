# Synthesis of decal_search to SG13G2 standard cells, with a SPICE netlist for the power-down bench

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $kit/spice/sg13g2_stdcell.spice
set out build/logic
file mkdir $out

# read and map
yosys read_liberty -lib $liberty
yosys read_slang rtl/decal_search.sv --top decal_search
yosys synth -top decal_search -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys rename -enumerate
yosys check -assert
yosys tee -o $out/decal_search_cells.txt stat -liberty $liberty
yosys write_verilog -noattr $out/decal_search_netlist.v

# Replace the Liberty cell views with the SPICE pin order, supplies included, because
# write_spice connects instance pins in the order of the cell module ports.
yosys tee -q -o $out/decal_search_instances.txt select -list decal_search/t:sg13g2_*
set handle [open $out/decal_search_instances.txt]
set instances [read $handle]
close $handle
set handle [open $cell_spice]
set text [read $handle]
close $handle
set stubs [open $out/sg13g2_spice_pins.v w]
foreach {line name pins} [regexp -all -inline -line {^\.subckt\s+(sg13g2_\w+)\s+(.*)$} $text] {
    set pins [join [string trim $pins] ", "]
    puts $stubs "(* blackbox *) module $name ($pins);\n    inout $pins;\nendmodule"
}
close $stubs
yosys delete =A:blackbox
yosys read_verilog -lib $out/sg13g2_spice_pins.v

# supplies on every instance
yosys add -input VDD 1 decal_search
yosys add -input VSS 1 decal_search
yosys cd decal_search
foreach instance $instances {
    set name [lindex [split $instance /] end]
    yosys connect -port $name VDD VDD
    yosys connect -port $name VSS VSS
}
yosys cd
yosys setattr -mod -unset top decal_search
yosys write_spice -big_endian $out/decal_search.spice
