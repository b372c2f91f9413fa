# Routed logic for the RESAMPLE phase sweep at one corner: netlist, SDF and the clock pins to watch
read_liberty $::env(SWEEP_LIBERTY)
read_db $::env(SWEEP_ODB)
read_sdc $::env(SWEEP_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SWEEP_SPEF)

# Icarus's SDF reader splits instance names at dots, so every cell whose name is not a plain
# identifier is renamed before the netlist and the SDF are written.
set block [ord::get_db_block]
set names {}
foreach inst [$block getInsts] {
    dict set names [$inst getName] 1
}
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        continue
    }
    regsub -all {[^A-Za-z0-9_]} $name _ plain
    set plain "r_$plain"
    if {[dict exists $names $plain]} {
        error "renaming $name would give $plain twice"
    }
    dict set names $plain 1
    $inst rename $plain
}
write_verilog $::env(SWEEP_NETLIST)
write_sdf -include_typ -digits 4 -no_timestamp -no_version $::env(SWEEP_SDF)

# clock pins of every flop with their slew, and the clock gate's two inputs
set pins [open $::env(SWEEP_PINS) w]
foreach pin [all_registers -clock_pins] {
    set cell [get_cells -of_objects $pin]
    puts $pins "clock [get_full_name $cell] [get_property $pin lib_pin_name] [get_property $cell ref_name] [get_property $pin slew_max]"
}
set enable_pin [get_pins -of_objects [get_nets clk_en] -filter "direction == input"]
if {[llength $enable_pin] != 1} {
    error "clk_en does not have exactly one load"
}
set gate [get_cells -of_objects $enable_pin]
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    puts $pins "gate [get_full_name $gate] [get_property $pin lib_pin_name]"
}
close $pins
