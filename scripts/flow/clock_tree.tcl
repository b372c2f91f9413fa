# Clock tree set-up before CTS: the gated clock alone, with low-leakage inverters
set block [ord::get_db_block]
set enable_net [$block findNet clk_en]
if {$enable_net eq "NULL"} {
    error "no net clk_en"
}
set gates {}
foreach iterm [$enable_net getITerms] {
    if {[$iterm isInputSignal]} {
        lappend gates [$iterm getInst]
    }
}
if {[llength $gates] != 1} {
    error "clk_en has [llength $gates] loads where the clock gate is the only one"
}
set gated_net {}
foreach iterm [[lindex $gates 0] getITerms] {
    if {[$iterm isOutputSignal]} {
        set gated_net [$iterm getNet]
    }
}
if {$gated_net eq ""} {
    error "the clock gate has no output net"
}

# Synthesis puts an inverter after the gate to the flops of one clock edge, and the flow then
# copies that inverter beside every flop. We make it the kit's long-channel clkinvlp_2 first, so
# that the copies leak about a thirtieth as much while the clock is stopped.
set swapped 0
foreach load [$gated_net getITerms] {
    set inst [$load getInst]
    if {[$load isInputSignal] && [string match sky130_fd_sc_hd__*inv_* [[$inst getMaster] getName]]} {
        replace_cell [$inst getName] sky130_fd_sc_hd__clkinvlp_2
        incr swapped
    }
}
puts "clock inverters made clkinvlp_2: $swapped"

# REFCLK reaches the gate and the gate's wake-up logic. A tree there would toggle in standby, so
# only the gated clock is built.
append ::env(CTS_ARGS) " -clk_nets [$gated_net getName]"
puts "CTS arguments: $::env(CTS_ARGS)"
