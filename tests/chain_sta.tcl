# OpenSTA on four chained dmux4 (tests/cases/chain/dmux4_chain.v), run from the project root
# with sta -no_init -no_splash -exit. scripts/chain_timing.py writes the SDC and reads the log.

proc stop {message} {
    puts "chain: $message"
    exit 1
}

foreach name {CHAIN_LIB CHAIN_NETLIST CHAIN_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
    if {![file readable $::env($name)]} {
        stop "cannot read $::env($name)"
    }
}

# design
if {[catch {read_liberty $::env(CHAIN_LIB)} message]} {
    stop "Liberty $::env(CHAIN_LIB): $message"
}
if {[catch {read_verilog $::env(CHAIN_NETLIST); link_design dmux4_chain} message]} {
    stop "netlist $::env(CHAIN_NETLIST): $message"
}
if {[catch {read_sdc $::env(CHAIN_SDC)} message]} {
    stop "SDC $::env(CHAIN_SDC): $message"
}

# Every setup check in full, with the clock paths stage by stage. The report also brings the
# arrivals up to date, which the arrival property needs: OpenSTA 3.1.0 crashes when it is read
# before any timing.
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
sta::redirect_string_begin
report_check_types -min_pulse_width -max_count 1000 -digits 4
set pulse_report [sta::redirect_string_end]
puts $pulse_report

# summary, read by scripts/chain_timing.py
foreach stage {1 2 3 4} {
    set arrival [get_property [get_pins stage_$stage/Y] arrival_max_fall]
    puts "chain: fall arrival at stage_$stage/Y [format %.4f $arrival] ns"
}
set checks 0
set violated 0
foreach path [find_timing_paths -path_delay max -group_path_count 100 -endpoint_path_count 1] {
    set slack [get_property $path slack]
    incr checks
    if {$slack < 0} {
        incr violated
    }
    puts "chain: setup check at [get_full_name [get_property $path endpoint]] slack [format %.4f $slack] ns"
}
set pulses 0
set pulses_violated 0
set rows {^(\S+) \((low|high)\)\s+\S+\s+\S+\s+(\S+) \((MET|VIOLATED)\)$}
foreach {row pin level slack state} [regexp -all -inline -line $rows $pulse_report] {
    incr pulses
    if {$state eq "VIOLATED"} {
        incr pulses_violated
    }
    puts "chain: pulse width check at $pin $level slack $slack ns"
}
puts "chain: $checks setup checks, $violated violated, $pulses pulse width checks, $pulses_violated violated"
