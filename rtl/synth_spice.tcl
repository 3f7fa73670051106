# Decoder as sky130_fd_sc_hd cells in SPICE

if {$argc != 2} {
    error "usage: tcl synth_spice.tcl SOURCE OUTPUT"
}
lassign $argv source output
set include [file dirname [file normalize $source]]
source [file join [file dirname [file normalize [info script]]] kit_spice.tcl]

# probe cells carry metal on every layer; lpflow cells have other power pins
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# Map the RTL onto the kit's cells
yosys read_slang -I $include $source
yosys synth -top soard_decoder -flatten
yosys dfflibmap -liberty $lib {*}$dont_use
yosys abc -liberty $lib {*}$dont_use
yosys opt_clean -purge
yosys design -save mapped

# Prove the mapped netlist equal to the RTL, with the cells' functions from the liberty
yosys design -reset
yosys read_slang -I $include $source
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

# Write the mapped netlist with its power pins joined to four ports
set cells [kit_read $kit_spice]
set stubs [file join [file dirname $output] decoder_cells_stubs.v]
kit_write_stubs $stubs $cells $power
yosys design -load mapped
yosys splitnets -ports -format _
yosys opt_clean -purge
kit_write_spice $output decoder_cells $stubs $power

# Check the ports and every cell against the kit
lassign [kit_check_spice $output decoder_cells [decoder_ports $power] $cells $power] count transistors
puts "synth_spice: $output holds $count kit cells with $transistors transistors, ports checked against $kit_spice"
