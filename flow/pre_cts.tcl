# ----------------------------------------------------------------------------
# pre_cts.tcl  --  word clock network ready for the tree builder
# ----------------------------------------------------------------------------

set sources [get_property [get_clocks word_clk] sources]
set block   [ord::get_db_block]

# The tree step clones clock inverters next to their loads and deletes the
# original, and word_clk is defined on one. With its pin gone the tree
# builder crashes, so the inverter is kept as it is.
foreach pin $sources {
    set_dont_touch [get_cells -of_objects $pin]
}

# ============================================================================
# Buffers and data loads of the word clock
# ============================================================================

# Synthesis buffered the divided clock as a data net, and the front end uses
# it as a load enable too. The tree builder takes each buffered branch as a
# subtree and balances their latencies with chains of delay buffers, so the
# network is cut back to the inverter's net, and the enables move to a copy
# of the inverter on the divider's output. The copy has the same function,
# so the logic is unchanged.
set buffers {}
set data_loads {}
set pending $sources
while {[llength $pending] > 0} {
    set pin     [lindex $pending 0]
    set pending [lrange $pending 1 end]
    foreach load [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        if {[string match BUF* [get_property $cell ref_name]]} {
            lappend buffers $cell
            foreach output [get_pins -of_objects $cell -filter "direction == output"] {
                lappend pending $output
            }
        } elseif {![get_property $load is_clock]} {
            lappend data_loads [sta::sta_to_db_pin $load]
        }
    }
}

set inverter [sta::sta_to_db_inst [get_cells -of_objects [lindex $sources 0]]]
set copy     [odb::dbInst_create $block [$inverter getMaster] word_clk_enable_inverter]
set copy_net [odb::dbNet_create $block word_clk_enable]
[$copy findITerm A] connect [[$inverter findITerm A] getNet]
[$copy findITerm Y] connect $copy_net
$copy setLocation {*}[$inverter getLocation]
$copy setPlacementStatus PLACED

foreach iterm $data_loads {
    $iterm disconnect
    $iterm connect $copy_net
}
if {[llength $buffers] > 0} {
    remove_buffers {*}$buffers
}
puts "word clock: [llength $buffers] buffers removed, [llength $data_loads] enables moved to word_clk_enable"
