# Decoder as sky130_fd_sc_hd cells in SPICE

if {$argc != 2} {
    error "usage: tcl synth_spice.tcl SOURCE OUTPUT"
}
lassign $argv source output
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lib $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set power {VPWR VGND VPB VNB}
# probe cells carry metal on every layer; lpflow cells have other power pins
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# Map the RTL onto the kit's cells
yosys read_slang $source
yosys synth -top soard_decoder -flatten
yosys dfflibmap -liberty $lib {*}$dont_use
yosys abc -liberty $lib {*}$dont_use
yosys opt_clean -purge
yosys design -save mapped

# Prove the mapped netlist equal to the RTL, with the cells' functions from the liberty
yosys design -reset
yosys read_slang $source
yosys prep -top soard_decoder -flatten
yosys async2sync
yosys design -stash gold
yosys design -load mapped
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

# Read each kit cell's ports in the order of its SPICE subcircuit
set handle [open $kit_spice]
set text [string map {"\n+" " "} [read $handle]]
close $handle
array set kit_ports {}
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name ports]} {
        set kit_ports($name) [regexp -all -inline {\S+} $ports]
    }
}
if {![info exists kit_ports(sky130_fd_sc_hd__dfrtp_1)]} {
    error "synth_spice: no cell subcircuits read from $kit_spice"
}

# Give write_spice one empty module a cell, ports in the kit's order
# They stay plain modules until the power pins are joined, because 'add -global_input'
# skips black boxes; then they become black boxes, which write_spice leaves out.
set stubs [file join [file dirname $output] decoder_cells_stubs.v]
set handle [open $stubs w]
foreach name [lsort [array names kit_ports]] {
    puts $handle "module $name ([join $kit_ports($name) {, }]);"
    foreach port $kit_ports($name) {
        if {$port in $power} {
            puts $handle "  input $port;"
        } else {
            puts $handle "  inout $port;"
        }
    }
    puts $handle "endmodule"
}
close $handle

# Write the mapped netlist with its power pins joined to four ports
yosys design -load mapped
yosys splitnets -ports -format _
yosys opt_clean -purge
yosys read_verilog -noblackbox $stubs
foreach pin $power {
    yosys add -global_input $pin 1 =*
}
yosys setattr -mod -set blackbox 1 =sky130_fd_sc_hd__*
yosys setattr -mod -unset top soard_decoder
yosys rename soard_decoder decoder_cells
yosys stat
yosys write_spice -inames -neg VGND -pos VPWR $output

# Check the written netlist: the port list, and every cell against its kit subcircuit
set expected [list clk rst_n]
for {set bit 0} {$bit < 10} {incr bit} { lappend expected code_$bit }
for {set bit 0} {$bit < 36} {incr bit} { lappend expected d_$bit }
lappend expected {*}$power
set handle [open $output]
set lines [split [read $handle] "\n"]
close $handle
set header [lsearch -inline -regexp $lines {^\.SUBCKT }]
if {[lrange $header 2 end] ne $expected} {
    error "synth_spice: the port list of decoder_cells is not $expected: $header"
}
set cells 0
foreach line $lines {
    if {![string match X* $line]} {
        continue
    }
    set nodes [lrange $line 1 end-1]
    set type [lindex $line end]
    if {![info exists kit_ports($type)]} {
        error "synth_spice: $type is not a kit subcircuit: $line"
    }
    if {[llength $nodes] != [llength $kit_ports($type)]} {
        error "synth_spice: $type has [llength $kit_ports($type)] ports in the kit: $line"
    }
    foreach node $nodes port $kit_ports($type) {
        if {$port in $power && $node ne $port} {
            error "synth_spice: port $port of $type is on $node: $line"
        }
        if {[string match _NC* $node]} {
            error "synth_spice: port $port of $type is not connected: $line"
        }
    }
    incr cells
}
if {$cells == 0} {
    error "synth_spice: $output holds no cells"
}
puts "synth_spice: $output holds $cells kit cells, ports checked against $kit_spice"
