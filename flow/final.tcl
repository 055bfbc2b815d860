# Timing, antennas and the SPICE netlist of the routed search logic
set work $::env(DECAL_WORK)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(DECAL_RESULTS)/6_final.odb
read_sdc $::env(DECAL_ROOT)/flow/decal_search.sdc
set_propagated_clock [all_clocks]

# parasitics
# The kit's extraction rules are nominal, and its other rule sets spread about 12% either way,
# so the slow corner gets 1.12 times the extracted capacitance and the fast corner 0.88 times.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $work/nominal.spef
set handle [open $work/nominal.spef]
set spef [read $handle]
close $handle
foreach {corner scale} {slow 1.12 fast 0.88} {
    if {[string first "*C_UNIT 1 PF" $spef] < 0} { error "no capacitance unit in the SPEF" }
    set handle [open $work/$corner.spef w]
    puts -nonewline $handle [string map [list "*C_UNIT 1 PF" "*C_UNIT $scale PF"] $spef]
    close $handle
    read_spef -corner $corner $work/$corner.spef
}

# slack and checks
set report $work/timing.rpt
close [open $report w]
sta::redirect_file_append_begin $report
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "== $check $corner"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
    }
}
puts "== check_setup"
check_setup -verbose
puts "== end"
sta::redirect_file_end

report_checks -path_delay max -scenes slow -group_path_count 3 > $work/paths.rpt
report_checks -path_delay min -scenes fast -group_path_count 3 >> $work/paths.rpt
check_antennas -report_file $work/antenna.rpt

# SPICE netlist
# Pins go in the order of the kit's SPICE cells and ports in the order of the analog benches.
# Nets keep their names with every character that ngspice might misread replaced.
set handle [open $cells]
foreach {line name pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} [read $handle]] {
    set order($name) $pins
}
close $handle

set ports {clk_sys rst_n en dec code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]
    strobe en_dtc en_pd en_comp en_rx done VDD VSS}
set block [ord::get_db_block]
foreach port $ports {
    if {[$block findNet $port] eq "NULL"} { error "port $port is missing from the layout" }
}

proc spice_name {net} {
    set name [$net getName]
    if {[lsearch -exact $::ports $name] >= 0} { return [string map {[ {} ] {}} $name] }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

set used {}
foreach net [$block getNets] {
    set name [spice_name $net]
    if {[dict exists $used $name]} { error "nets [$net getName] and [dict get $used $name] both become $name" }
    dict set used $name [$net getName]
}

set handle [open $work/decal_search.spice w]
puts $handle "* Search logic after place and route, written by flow/final.tcl from the routed layout"
puts $handle ".subckt decal_search [lmap port $ports {string map {[ {} ] {}} $port}]"
set count 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {![info exists order($master)]} { error "cell $master has no SPICE model" }
    set nets {}
    foreach pin $order($master) {
        set iterm [$inst findITerm $pin]
        if {$iterm eq "NULL"} { error "cell $master has no pin $pin in its LEF" }
        set net [$iterm getNet]
        if {$net ne "NULL"} {
            lappend nets [spice_name $net]
        } elseif {[$iterm isOutputSignal]} {
            # an unused output gets a node of its own
            lappend nets open_[incr count]
        } else {
            error "pin $pin of [$inst getName] ($master) is not connected"
        }
    }
    puts $handle "X[incr count] $nets $master"
}
puts $handle ".ends decal_search"
close $handle
puts "wrote the SPICE netlist to $work/decal_search.spice"
