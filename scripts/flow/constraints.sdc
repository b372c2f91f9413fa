# Timing constraints of pulser_logic
set period 16.0
set io_budget [expr {0.3 * $period}]

# REFCLK at 62.5 MHz
create_clock -name refclk -period $period [get_ports refclk]

# Clock gate. Synthesis picks and names the gate's cells freely, so the gate is found as the only
# load of clk_en.
set enable_net [get_nets clk_en]
set enable_pin [get_pins -of_objects $enable_net -filter "direction == input"]
set enable_flop [get_cells -of_objects [get_pins -of_objects $enable_net -filter "direction == output"]]
set gate [get_cells -of_objects $enable_pin]
set gate_output [get_pins -of_objects $gate -filter "direction == output"]
set gate_clock_pin {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $enable_pin]} {
        lappend gate_clock_pin $pin
    }
}
if {[llength $enable_pin] != 1 || [llength $gate_clock_pin] != 1 || [llength $gate_output] != 1} {
    error "the clock gate is not a two-input cell with clk_en as its only load"
}

# The gated clock is defined on the gate's output, where it branches to every flop on gclk,
# inverted where synthesis made the gate a NAND. It is -combinational so that OpenSTA takes its
# latency through the gate alone and not through the enable flop. The flow's clock inverter
# repair replaces the cells after the gate, so no clock may be defined there.
set gate_sense [get_property [lindex [get_timing_edges -from $gate_clock_pin -to $gate_output] 0] sense]
switch $gate_sense {
    positive_unate { set invert {} }
    negative_unate { set invert -invert }
    default { error "the clock gate is $gate_sense from its clock input" }
}
create_generated_clock -name gclk -source [get_ports refclk] -combinational {*}$invert $gate_output

# The enable flop is clocked by the gate's own output, so the enable's arc through the gate closes
# a loop. We cut the loop at that arc, which carries no clock, and write the gating check that
# OpenSTA no longer infers there: the enable, launched on a falling edge, must settle before the
# next rising edge at the gate and must not move before the falling edge has passed it. A data
# check is a zero-cycle check, so the multicycle moves its setup edge to the next rising edge.
set_disable_timing -from [get_property $enable_pin lib_pin_name] \
    -to [get_property $gate_output lib_pin_name] $gate
set_data_check -rise_from $gate_clock_pin -to $enable_pin -setup 0
set_data_check -fall_from $gate_clock_pin -to $enable_pin -hold 0
set_multicycle_path -setup 1 -from $enable_flop
set_multicycle_path -hold -1 -from $enable_flop

# RESAMPLE clocks the request toggle alone. Every path to and from that flop is a crossing with
# the bound below, so the period given here only names the clock.
create_clock -name resample -period $period [get_ports resample]

# Crossings between RESAMPLE and REFCLK. The toggle is read through the two-flop synchroniser and
# sets the clock gate asynchronously, and it reads the acknowledge that moves only after a request
# was taken. Each way is bounded to half a period, so that READY falls and the gate opens well
# within a REFCLK cycle; the edges are unrelated, so hold is not checked.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_clocks resample] -to [get_clocks {refclk gclk}]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_clocks {refclk gclk}] -to [get_clocks resample]
set_false_path -hold -from [get_clocks resample] -to [get_clocks {refclk gclk}]
set_false_path -hold -from [get_clocks {refclk gclk}] -to [get_clocks resample]

# Asynchronous inputs. RESET_N clears the reset synchroniser and the request toggle and sets the
# clock gate; its release reaches the search only through the synchroniser. Q comes from the
# divider on the ring's clock and is read through two flops, after the count has stopped. Both are
# bounded to half a period from the pin, with no hold check.
set async_inputs [get_ports {reset_n q[*]}]
set_input_delay 0 -clock refclk $async_inputs
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# WINDOW and TARGET are static while a search runs. They get the setup budget of a register
# elsewhere on the chip clocked by REFCLK, 30% of a period. The host changes them only while the
# pulser is in reset or idle, so hold is not checked; a hold check against the gated clock's
# latency put some 20 delay cells on these pins, and each leaks in standby.
set static_inputs [get_ports {window[*] target[*]}]
set_input_delay -max $io_budget -clock refclk $static_inputs
set_input_delay -min 0 -clock refclk $static_inputs
set_false_path -hold -from $static_inputs

# Outputs go to the DAC, the hold switches, the sequencer and the divider, none of them clocked,
# and to the transmitter's controller. Each must settle 30% of a period ahead of the next rising
# edge of REFCLK, so the analog side sees every step at a fixed point of the cycle. RUN, DIV_EN
# and CNT_EN leave on the falling edge and have the rest of that half period.
set_output_delay -max $io_budget -clock refclk [all_outputs]
set_output_delay -min 0 -clock refclk [all_outputs]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
