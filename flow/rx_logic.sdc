# ----------------------------------------------------------------------------
# rx_logic.sdc  --  clocks and port delays of the lane logic
# ----------------------------------------------------------------------------

# Times in ps and capacitances in fF, as in the ASAP7 libraries

# ============================================================================
# Clocks
# ============================================================================

create_clock -name clk2g -period 500 [get_ports clk2g]

# The word clock is made on the inverter that follows the divider register,
# because the tree builder fails on a generated clock at a register's own
# output. The inverter is found from the register, whose name synthesis keeps.
# The flow adds a second inverter there for the front end's enables
# (word_clk_enable_inverter), which carries no clock. Synthesis may buffer
# the divider's output ahead of the inverter, so the search goes through
# buffers one rank at a time and takes the first rank that holds inverters.
set divider      [get_cells {u_frontend.word_clk*}]
set outputs      [get_pins -of_objects $divider -filter "direction == output"]
set word_clk_pin {}
while {[llength $word_clk_pin] == 0 && [llength $outputs] > 0} {
    set buffer_outputs {}
    foreach output $outputs {
        foreach load [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"] {
            set gate   [get_cells -of_objects $load]
            set master [get_property $gate ref_name]
            if {[string match INV* $master] && [get_full_name $gate] ne "word_clk_enable_inverter"} {
                lappend word_clk_pin [get_pins -of_objects $gate -filter "direction == output"]
            } elseif {[string match BUF* $master]} {
                lappend buffer_outputs [get_pins -of_objects $gate -filter "direction == output"]
            }
        }
    }
    set outputs $buffer_outputs
}
if {[llength $word_clk_pin] != 1} {
    error "rx_logic.sdc: no single inverter after the word clock divider"
}
create_generated_clock -name word_clk -source [get_ports clk2g] -master_clock clk2g \
    -divide_by 2 $word_clk_pin

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ============================================================================
# On-chip variation
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Drive and load
# ============================================================================

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ============================================================================
# Demux outputs
# ============================================================================

# The rx bits change 50 to 400 ps after clk2g at the boundary
set_input_delay -clock clk2g -min  50 [get_ports {rx_even_data[*]}]
set_input_delay -clock clk2g -max 400 [get_ports {rx_even_data[*]}]
set_input_delay -clock clk2g -min  50 [get_ports {rx_odd_data[*]}]
set_input_delay -clock clk2g -max 400 [get_ports {rx_odd_data[*]}]
set_input_delay -clock clk2g -min  50 [get_ports {rx_even_error[*]}]
set_input_delay -clock clk2g -max 400 [get_ports {rx_even_error[*]}]

# The pair registers load on the clk2g edge that takes word_clk low and hold
# still for the whole word clock around its rising edge, so the word
# registers of the front end capture them with half a word clock of hold
# margin. The hold check moves one clk2g cycle from the edge that raises
# word_clk, at which the pairs never change.
set pair_registers [get_cells -filter "ref_name =~ *DFF*" {u_frontend.pair_early* u_frontend.pair_late*}]
if {[llength $pair_registers] != 56} {
    error "rx_logic.sdc: [llength $pair_registers] pair registers found, 56 expected"
}
set_multicycle_path -hold 1 -from $pair_registers -to [get_clocks word_clk]

# ============================================================================
# Register port and analog controls
# ============================================================================

set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock word_clk -min  50 $register_inputs
set_input_delay -clock word_clk -max 300 $register_inputs

set word_outputs [get_ports {reg_rdata[*] gain_code[*] thr_code[*] input_short loop_fast loop_preset
                             word[*] ready timeout_flag code_flag[*]}]
set_output_delay -clock word_clk -min   0 $word_outputs
set_output_delay -clock word_clk -max 300 $word_outputs

# The word clock leaves through its port as data launched by the divider,
# and must reach it within one clk2g period
set_output_delay -clock clk2g -min 0 [get_ports word_clk]
set_output_delay -clock clk2g -max 0 [get_ports word_clk]

# ============================================================================
# Reset
# ============================================================================

# rst_n is asynchronous and its release is synchronised in each domain, so
# only its recovery keeps a bound
set_input_delay -clock clk2g 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
