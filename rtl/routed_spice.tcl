# Routed decoder as sky130_fd_sc_hd cells in SPICE

if {$argc != 4} {
    error "usage: tcl routed_spice.tcl SOURCE NETLIST SPEF OUTPUT"
}
lassign $argv source netlist spef output
set include [file dirname [file normalize $source]]
source [file join [file dirname [file normalize [info script]]] kit_spice.tcl]
set name decoder_routed
set floating [kit_outputs $lib [file dirname $output]]

# Prove the routed netlist equal to the RTL, with the cells' functions from the liberty
yosys read_slang -I $include $source
yosys prep -top soard_decoder -flatten
yosys async2sync
yosys design -stash gold
yosys read_verilog $netlist
yosys read_liberty -ignore_miss_func $lib
yosys hierarchy -top soard_decoder
yosys flatten
yosys async2sync
yosys design -stash gate
yosys design -copy-from gold -as gold soard_decoder
yosys design -copy-from gate -as gate soard_decoder
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq 5
yosys equiv_induct -seq 5
yosys equiv_status -assert

# Write the routed netlist with its power pins joined to four ports
# No opt_clean here: it removes the clock tree's load cell, whose output is left open.
set cells [kit_read $kit_spice]
set stubs [file join [file dirname $output] ${name}_stubs.v]
kit_write_stubs $stubs $cells $power
yosys design -reset
yosys read_verilog $netlist
yosys splitnets -ports -format _
kit_write_spice $output $name $stubs $power

# Check the ports and every cell against the kit
lassign [kit_check_spice $output $name [decoder_ports $power] $cells $power $floating] count transistors nodes

# Check that every instance of the routed netlist was written
# 6_final.v holds no tap or fill cells, which have no transistors in the kit.
set handle [open $netlist]
set instances [llength [regexp -all -line -inline {^\s*sky130_fd_sc_hd__\S+\s+\S+\s*\(} [read $handle]]]
close $handle
if {$instances != $count} {
    error "routed_spice: $netlist holds $instances cells, $output $count"
}

# Read each net's total capacitance from the SPEF
set handle [open $spef]
set lines [split [read $handle] "\n"]
close $handle
set unit ""
set names [dict create]
set wires [list]
set in_map 0
foreach line $lines {
    if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> scale symbol]} {
        set unit [expr {$scale * [dict get {PF 1e-12 FF 1e-15} [string toupper $symbol]]}]
    } elseif {[string match {\*NAME_MAP*} $line]} {
        set in_map 1
    } elseif {$in_map && [regexp {^(\*\d+)\s+(\S+)} $line -> key net]} {
        dict set names $key $net
    } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> key total]} {
        set in_map 0
        lappend wires [expr {[dict exists $names $key] ? [dict get $names $key] : $key}] $total
    } elseif {[regexp {^\*[A-Z]} $line]} {
        set in_map 0
    }
}
if {$unit eq "" || [llength $wires] == 0} {
    error "routed_spice: no unit or no nets read from $spef"
}

# Give each net its wire capacitance to VGND
# SPEF escapes brackets with a backslash; write_spice names a port bit name_bit and turns
# other brackets and dollars into underscores.
set known [dict create]
foreach node $nodes {
    dict set known $node 1
}
set elements [list]
set total 0.0
foreach {net value} $wires {
    set net [string map {\\ ""} $net]
    if {[regexp {^(code|d)\[(\d+)\]$} $net -> bus bit]} {
        set node ${bus}_$bit
    } else {
        set node [regsub -all {[][$\\()<>=]} $net _]
    }
    if {![dict exists $known $node]} {
        error "routed_spice: net $net of $spef is not a node of $output"
    }
    set farad [expr {$value * $unit}]
    set total [expr {$total + $farad}]
    lappend elements [format "CWIRE%d %s VGND %.4gf" [llength $elements] $node [expr {$farad * 1e15}]]
}
set handle [open $output]
set text [read $handle]
close $handle
set end ".ENDS $name"
if {[string first $end $text] < 0} {
    error "routed_spice: no '$end' in $output"
}
set text [string map [list $end "* wire capacitance from [file tail $spef]\n[join $elements "\n"]\n$end"] $text]
set handle [open $output w]
puts -nonewline $handle $text
close $handle

puts [format "routed_spice: %s holds %d kit cells with %d transistors and %d wire capacitors, %.1f fF in all, ports checked against %s" \
          $output $count $transistors [llength $elements] [expr {$total * 1e15}] $kit_spice]
