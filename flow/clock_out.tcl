# ==============================================================================
# clock_out.tcl   One clock buffer for every clk_out register
# ==============================================================================

# The tree builder splits even four sinks over two leaf buffers. The
# prescaler's inverting path and its reset release have no margin for that
# skew, so clk_out gets one buffer among its registers before the tree is built.
# A strong buffer gives the sharp clock edge that keeps the prescaler's
# clock-to-Q short at the slow corner.
set clk_out_sinks [get_pins -of_objects [get_nets clk_out] -filter "direction == input"]
if {[llength $clk_out_sinks] == 0} {
    error "clk_out has no sinks"
}

set block [ord::get_db_block]
set x_sum 0
set y_sum 0
foreach pin $clk_out_sinks {
    set box [[sta::sta_to_db_inst [get_cells -of_objects $pin]] getBBox]
    incr x_sum [expr {([$box xMin] + [$box xMax]) / 2}]
    incr y_sum [expr {([$box yMin] + [$box yMax]) / 2}]
}
set microns [$block getDbUnitsPerMicron]
set x [expr {double($x_sum) / [llength $clk_out_sinks] / $microns}]
set y [expr {double($y_sum) / [llength $clk_out_sinks] / $microns}]

set buffer [insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_16 -net clk_out \
    -location [list $x $y] -buffer_name clk_out_root -net_name clk_out_leaf]
set_dont_touch $buffer
puts "clk_out buffer [get_full_name $buffer] at $x $y"
