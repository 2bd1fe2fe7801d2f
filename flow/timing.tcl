# ==============================================================================
# timing.tcl   Routed timing of the test logic at one corner
# ==============================================================================

# Inputs from the environment
set corner  $::env(TIMING_CORNER)
set liberty $::env(TIMING_LIBERTY)
set results $::env(TIMING_RESULTS)
set sdc     $::env(TIMING_SDC)

proc fail {message} {
    puts "timing error: $message"
    exit 1
}

proc figure {name value} {
    puts [format "%s_%s = %.4f" $name $::corner $value]
}

# ------------------------------------------------------------------------------
# Design, one Liberty corner and the flow's parasitics
# ------------------------------------------------------------------------------

read_liberty $liberty
read_db      $results/6_final.odb
read_sdc     $sdc
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# Only drivers without loads (tie cells, dummy clock loads) may lack parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]} {
    fail "no parasitic annotation report"
}
set loaded_unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name == "" || [string match "Found *" $name]} {
        continue
    }
    set pin [get_pins -quiet $name]
    if {[llength $pin] == 1} {
        set net [get_nets -quiet -of_objects $pin]
    } elseif {[llength [get_ports -quiet $name]] == 1} {
        set net [get_nets -quiet $name]
    } else {
        fail "unannotated driver $name not found"
    }
    if {$net == "" || $net == "NULL"} {
        continue
    }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        incr loaded_unannotated
    }
}
puts "parasitics unannotated drivers $unannotated, with loads $loaded_unannotated"
if {$loaded_unannotated != 0} {
    fail "$loaded_unannotated loaded nets without parasitics"
}

foreach clock {clk_out clk_div ref_clk} {
    if {[llength [get_clocks -quiet $clock]] != 1} {
        fail "clock $clock missing"
    }
}
puts [format "clk_out_period_%s = %.4f" $corner [get_property [get_clocks clk_out] period]]

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

# Every endpoint must be constrained before the worst slack means anything
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
set problem_lines [expr {$problems == "" ? 0 : [llength [split $problems "\n"]]}]
puts "check_setup lines $problem_lines"
if {$problem_lines != 0} {
    puts $problems
    fail "check_setup reports problems"
}

foreach {kind delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        fail "no $kind paths"
    }
    figure ${kind}_slack_ns [get_property [lindex $paths 0] slack]

    foreach path $paths {
        set endpoint [get_full_name [get_property $path endpoint]]
        set clock    [get_name [get_property $path endpoint_clock]]
        puts [format "%s path %.4f at %s (%s)" $kind [get_property $path slack] $endpoint $clock]
    }
}

# ------------------------------------------------------------------------------
# Prescaler inverting path
# ------------------------------------------------------------------------------

# Synthesis names the second flop after the divided clock that it drives
proc prescaler_flop {names} {
    set found {}
    foreach cell [get_cells -quiet u_prescaler.*] {
        foreach name $names {
            if {[string first "u_prescaler.$name" [get_full_name $cell]] == 0} {
                lappend found $cell
            }
        }
    }
    if {[llength $found] != 1} {
        fail "prescaler flop $names found [llength $found] times"
    }
    return [lindex $found 0]
}

set launch  [prescaler_flop {johnson_1}]
set capture [prescaler_flop {johnson_0 clk_div}]

# Both flops hang on one clock net, with one inverting gate between them
set clock_nets {}
foreach flop [list $launch $capture] {
    lappend clock_nets [get_full_name [get_nets -of_objects [get_pins -of_objects $flop -filter "direction == input && is_clock"]]]
}
if {[llength [lsort -unique $clock_nets]] != 1} {
    fail "prescaler flops on clock nets $clock_nets"
}
set clock_driver [get_cells -of_objects [get_pins -of_objects [get_nets [lindex $clock_nets 0]] -filter "direction == output"]]
set driver_cell  [get_property $clock_driver ref_name]
puts "prescaler clock buffer [get_full_name $clock_driver] ($driver_cell)"
if {![string match "*clkbuf*" $driver_cell]} {
    fail "prescaler clock net driven by $driver_cell"
}

set paths [find_timing_paths -path_delay max -from $launch -to $capture]
if {[llength $paths] != 1} {
    fail "prescaler path not found"
}
set drivers {}
foreach point [get_property [lindex $paths 0] points] {
    set pin [get_property $point pin]
    if {[get_property $pin direction] == "output"} {
        lappend drivers [get_cells -of_objects $pin]
    }
}
set cells {}
foreach driver $drivers {
    lappend cells [get_property $driver ref_name]
}
puts "prescaler path cells [join $cells { }]"
if {[llength $cells] != 2} {
    fail "prescaler path is not one inverting gate between the flops"
}

# Spread of the two flops and the gate
set gate     [lindex $drivers 1]
set microns  [[ord::get_db_block] getDbUnitsPerMicron]
set x_list {}
set y_list {}
foreach cell [list $launch $capture $gate] {
    set box [[sta::sta_to_db_inst $cell] getBBox]
    lappend x_list [$box xMin] [$box xMax]
    lappend y_list [$box yMin] [$box yMax]
}
set width  [expr {([tcl::mathfunc::max {*}$x_list] - [tcl::mathfunc::min {*}$x_list]) / double($microns)}]
set height [expr {([tcl::mathfunc::max {*}$y_list] - [tcl::mathfunc::min {*}$y_list]) / double($microns)}]
puts [format "prescaler spread %.1f by %.1f um" $width $height]
figure prescaler_slack_ns [get_property [lindex $paths 0] slack]
