# Static timing of the routed tile on our Liberty, run from the project root with openroad -exit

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
set latches [llength [get_cells -filter "ref_name == omber12t__cfglatch_1" *]]
set timed 0
foreach pin [get_pins -of_objects [get_cells -filter "ref_name == omber12t__cfglatch_1" *] -filter "name == D"] {
    if {[llength [sta::find_timing_paths -to $pin -path_delay max]] > 0} {
        incr timed
    }
}
proc shown {slack} {
    return [expr {$slack >= 1e29 ? "none" : [format "%.3f ns" $slack]}]
}
puts "sta: $timed of $latches latch D pins timed, worst setup slack [shown $setup], worst hold slack [shown $hold]"

if {$latches == 0 || $timed != $latches} {
    stop "not every latch D pin has a timed path"
}
if {$setup < 0 || $hold < 0} {
    stop "negative slack"
}
