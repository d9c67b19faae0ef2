# Static timing of the routed tile on our Liberty, run from the project root with openroad -exit

source [file join [file dirname [info script]] borrow.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc stop {message} {
    puts "sta: $message"
    exit 1
}

set liberty  [setting TILE_LIB lib/omber12t__tt_025C_1v80.lib]
set sdc      [setting TILE_SDC tile/omber12t_tile.sdc]
set odb      [setting TILE_ODB build/tile/6_final.odb]
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    stop "FLOW_HOME is not set, it names the OpenROAD flow's folder that holds platforms/sky130hd"
}
set platform $::env(FLOW_HOME)/platforms/sky130hd

foreach file [list $liberty $sdc $odb $platform/setRC.tcl $platform/rcx_patterns.rules] {
    if {![file readable $file]} {
        stop "cannot read $file"
    }
}

# design and parasitics
read_db $odb
if {[catch {read_liberty $liberty} message]} {
    stop "Liberty $liberty: $message"
}
read_sdc $sdc
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules

# reports
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks

# worst slack over the reported paths, because the worst-slack command leaves
# out latch paths that run past their time-borrowing limit
proc worst {kind} {
    set worst 1e30
    foreach path [find_timing_paths -path_delay $kind -group_path_count 1000 -endpoint_path_count 1] {
        set worst [expr {min($worst, [get_property $path slack])}]
    }
    return $worst
}
set setup [worst max]
set hold [worst min]
set latch_cells [get_cells -filter "ref_name == omber12t__cfglatch_1" *]
set latch_pins [get_pins -of_objects $latch_cells -filter "name == D"]
set latches [llength $latch_cells]
set timed 0
foreach pin $latch_pins {
    if {[llength [sta::find_timing_paths -to $pin -path_delay max]] > 0} {
        incr timed
    }
}
if {$latches == 0 || $timed != $latches} {
    stop "not every latch D pin has a timed path ($timed of $latches)"
}

# every dmux4 data pin is checked against the CLK rise, and every CLK pin's low pulse
set mux_cells [get_cells -filter "ref_name == omber12t__dmux4_1" *]
set mux_data [get_pins -of_objects $mux_cells -filter "name =~ D*"]
set muxes [llength $mux_cells]
set mux_timed 0
foreach pin $mux_data {
    if {[llength [sta::find_timing_paths -to $pin -path_delay max]] > 0} {
        incr mux_timed
    }
}
if {$mux_timed != 4 * $muxes} {
    stop "not every dmux4 D pin has a timed path ($mux_timed of [expr {4 * $muxes}])"
}
sta::redirect_string_begin
report_check_types -min_pulse_width -max_count 1000 -digits 4
set pulse_report [sta::redirect_string_end]
set pulse_rows [regexp -all -inline -line {^\S+/CLK \(low\)\s+\S+\s+\S+\s+(\S+) \((MET|VIOLATED)\)$} $pulse_report]
set pulses [expr {[llength $pulse_rows] / 3}]
if {$pulses != $muxes} {
    stop "OpenSTA checks the CLK low pulse of $pulses of $muxes dmux4"
}
set pulse_slack 1e30
foreach {row slack state} $pulse_rows {
    set pulse_slack [expr {min($pulse_slack, $slack)}]
}

# A latch path that borrows has zero slack however much room is left, so the
# margin is read from each path's report. D rising and falling are read apart,
# because their setup times differ.
set margins {}
foreach pin $latch_pins {
    set name [get_full_name $pin]
    foreach edge {rise fall} {
        sta::redirect_string_begin
        set failed [catch {report_checks -${edge}_to $pin -path_delay max -digits 6} message]
        set text [sta::redirect_string_end]
        if {$failed} {
            stop "$name $edge: report_checks failed: $message"
        }
        if {[catch {borrow_margin $text} figures]} {
            stop "$name $edge: cannot read the borrowing margin: $figures"
        }
        lappend margins [list $name $edge $pin [lindex $figures 0]]
    }
}
lassign [least_margin $margins] margin_name margin_edge margin_pin margin

# instances whose cell the Liberty lacks, which OpenSTA leaves untimed
set untimed {}
foreach cell [get_cells *] {
    if {[get_property $cell liberty_cell] in {"" NULL}} {
        dict incr untimed [get_property $cell ref_name]
    }
}
set untimed_text ""
dict for {name count} $untimed {
    append untimed_text ", $count $name untimed (no Liberty)"
}

proc shown {slack} {
    return [expr {$slack >= 1e29 ? "none" : [format "%.3f ns" $slack]}]
}

# the least-margin path in full, with the borrow figures that the margin comes from
report_checks -${margin_edge}_to $margin_pin -path_delay max -format full_clock_expanded -digits 3

puts "sta: $timed of $latches latch D pins timed, worst setup slack [shown $setup]\
(borrowing margin [shown $margin] at $margin_name $margin_edge), worst hold slack [shown $hold],\
$mux_timed of [expr {4 * $muxes}] dmux4 D pins timed, CLK low pulse slack [shown $pulse_slack]$untimed_text"
if {$pulse_slack < 0} {
    stop "negative CLK low pulse slack [shown $pulse_slack]"
}

set problems [timing_problems $setup $hold $margin]
if {[llength $problems] > 0} {
    stop [join $problems ", "]
}
