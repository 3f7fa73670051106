# Kit-cell SPICE for the decoder netlists

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lib $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set power {VPWR VGND VPB VNB}

# Read each kit cell's ports in the order of its SPICE subcircuit, and count its transistors
proc kit_read {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set cells [dict create]
    set name ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name ports]} {
            dict set cells $name ports [regexp -all -inline {\S+} $ports]
            dict set cells $name transistors 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^[xm]\S*\s.*sky130_fd_pr__\S*[np]fet} $line]} {
            dict set cells $name transistors [expr {[dict get $cells $name transistors] + 1}]
        }
    }
    if {![dict exists $cells sky130_fd_sc_hd__dfrtp_1]} {
        error "kit_spice: no cell subcircuits read from $path"
    }
    return $cells
}

# List the output pins of the liberty's cells as CELL/PIN
proc kit_outputs {lib folder} {
    set list [file join $folder kit_outputs.txt]
    yosys design -reset
    yosys read_liberty -lib $lib
    yosys select -write $list =sky130_fd_sc_hd__*/o:*
    yosys design -reset
    set handle [open $list]
    set outputs [split [string trim [read $handle]] "\n"]
    close $handle
    return $outputs
}

# Write one empty module a cell, ports in the kit's order
# They stay plain modules until the power pins are joined, because 'add -global_input'
# skips black boxes; then they become black boxes, which write_spice leaves out.
proc kit_write_stubs {path cells power} {
    set handle [open $path w]
    foreach name [lsort [dict keys $cells]] {
        set ports [dict get $cells $name ports]
        puts $handle "module $name ([join $ports {, }]);"
        foreach port $ports {
            if {$port in $power} {
                puts $handle "  input $port;"
            } else {
                puts $handle "  inout $port;"
            }
        }
        puts $handle "endmodule"
    }
    close $handle
}

# Write the loaded netlist as subcircuit NAME with its power pins joined to four ports
# The netlist's cells must still be unknown modules, so that the stubs give them their ports.
proc kit_write_spice {output name stubs power} {
    yosys read_verilog -noblackbox $stubs
    foreach pin $power {
        yosys add -global_input $pin 1 =*
    }
    yosys setattr -mod -set blackbox 1 =sky130_fd_sc_hd__*
    yosys setattr -mod -unset top soard_decoder
    yosys rename soard_decoder $name
    yosys stat
    yosys write_spice -inames -neg VGND -pos VPWR $output
}

# Check a written netlist: the port list, and every cell against its kit subcircuit
# Floating pins are refused, except the outputs listed in floating (CELL/PIN), such as a
# clock tree's load cell. Returns the cell and transistor counts and the nodes.
proc kit_check_spice {output name expected cells power {floating {}}} {
    set handle [open $output]
    set lines [split [read $handle] "\n"]
    close $handle
    set header [lsearch -inline -regexp $lines {^\.SUBCKT }]
    if {[lindex $header 1] ne $name || [lrange $header 2 end] ne $expected} {
        error "kit_spice: the port list of $name is not $expected: $header"
    }
    set count 0
    set transistors 0
    set nodes [dict create]
    foreach node $expected {
        dict set nodes $node 1
    }
    foreach line $lines {
        if {![string match X* $line]} {
            continue
        }
        set pins [lrange $line 1 end-1]
        set type [lindex $line end]
        if {![dict exists $cells $type]} {
            error "kit_spice: $type is not a kit subcircuit: $line"
        }
        set ports [dict get $cells $type ports]
        if {[llength $pins] != [llength $ports]} {
            error "kit_spice: $type has [llength $ports] ports in the kit: $line"
        }
        foreach node $pins port $ports {
            if {$port in $power && $node ne $port} {
                error "kit_spice: port $port of $type is on $node: $line"
            }
            if {[string match _NC* $node] && "$type/$port" ni $floating} {
                error "kit_spice: port $port of $type is not connected: $line"
            }
            dict set nodes $node 1
        }
        incr count
        incr transistors [dict get $cells $type transistors]
    }
    if {$count == 0} {
        error "kit_spice: $output holds no cells"
    }
    return [list $count $transistors [dict keys $nodes]]
}

# Return the decoder's SPICE ports, bus bits split as name_bit
proc decoder_ports {power} {
    set ports [list clk rst_n seq]
    for {set bit 0} {$bit < 10} {incr bit} { lappend ports code_$bit }
    for {set bit 0} {$bit < 36} {incr bit} { lappend ports d_$bit }
    return [concat $ports $power]
}
