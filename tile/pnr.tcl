# Place and route of an omber12t tile, run from the project root with openroad -exit

set start_time [clock milliseconds]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# inputs and outputs
set tech_lef   [setting TILE_TECH_LEF $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef]
set site_lef   [setting TILE_SITE_LEF lef/omber12t_site.lef]
set cell_lefs  [setting TILE_CELL_LEFS [lsort [glob build/lef/*.lef]]]
set netlist    [setting TILE_NETLIST tile/omber12t_tile.v]
set top        [setting TILE_TOP omber12t_tile]
set out_dir    [setting TILE_DIR build/tile]
set row_count  [setting TILE_ROWS 4]
set threads    [setting NUM_CORES 2]

# The core keeps whole sites and whole met1 tracks from the die corner, so the
# cells' li1 pins and met1 signal tracks stay on the routing grid.
set site_name  unit12t
set margin_x   1.38
set margin_y   1.36

set_thread_count $threads
file mkdir $out_dir
foreach result {6_final.odb 6_final.def 6_final.v route_drc.rpt} {
    file delete $out_dir/$result
}

read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_verilog $netlist
link_design $top

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# supply nets
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect

# core size from the cells
set site NULL
foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite $site_name]] ne "NULL"} {
        set site $found
    }
}
if {$site eq "NULL"} {
    error "pnr: site $site_name is not defined"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

set instances {}
set total_width 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getHeight] != $row_height} {
        error "pnr: [$master getName] is not one row high"
    }
    lappend instances [list [$inst getName] [$master getWidth]]
    incr total_width [$master getWidth]
}
set instances [lsort -dictionary -index 0 $instances]

if {$total_width % ($row_count * $site_width) != 0} {
    error "pnr: [llength $instances] cells do not fill $row_count rows of whole sites"
}
set row_width [expr {$total_width / $row_count}]

# floorplan
# initialize_floorplan snaps the core corner to whole row heights, so the rows
# are made here to keep a die margin of a few tracks. Row 0 is unflipped.
set margin_x_dbu [expr {round($margin_x * $dbu)}]
set margin_y_dbu [expr {round($margin_y * $dbu)}]
set core_width   $row_width
set core_height  [expr {$row_count * $row_height}]
$block setDieArea [odb::new_Rect 0 0 \
    [expr {$core_width + 2 * $margin_x_dbu}] [expr {$core_height + 2 * $margin_y_dbu}]]
$block setCoreArea [odb::new_Rect $margin_x_dbu $margin_y_dbu \
    [expr {$margin_x_dbu + $core_width}] [expr {$margin_y_dbu + $core_height}]]

set rows {}
for {set index 0} {$index < $row_count} {incr index} {
    set orient [expr {$index % 2 ? "MX" : "R0"}]
    lappend rows [odb::dbRow_create $block ROW_$index $site $margin_x_dbu \
        [expr {$margin_y_dbu + $index * $row_height}] $orient HORIZONTAL \
        [expr {$row_width / $site_width}] $site_width]
}

make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# placement, abutted in name order
# A gap of one to three sites inside a row breaks nwell.2a, so every row must
# be filled exactly.
set next 0
foreach row $rows {
    lassign [$row getOrigin] x y
    set row_end [expr {$x + $row_width}]
    set orient [$row getOrient]
    while {$next < [llength $instances]} {
        lassign [lindex $instances $next] name width
        if {$x + $width > $row_end} {
            break
        }
        place_inst -name $name -location [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
            -orientation $orient -status FIRM
        incr x $width
        incr next
    }
    if {$x != $row_end} {
        error "pnr: row [$row getName] is not filled, [expr {double($row_end - $x) / $dbu}] um left"
    }
}
if {$next != [llength $instances]} {
    error "pnr: [expr {[llength $instances] - $next}] cells left over"
}

# power grid
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 0.96 -spacing 3.68 -pitch 9.28 -offset 1.38 -starts_with POWER
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# IO pins
set_pin_length -hor_length 1.0 -ver_length 1.0
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 1.0 -min_distance 0.92
check_placement -verbose

# routing
set route_start [clock milliseconds]
set_routing_layers -signal met1-met5
global_route -verbose
if {![grt::have_routes]} {
    error "pnr: global routing left no routes"
}

detailed_route -output_drc $out_dir/route_drc.rpt \
    -droute_end_iter 64 -or_seed 1 -verbose 1

set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "pnr: detailed routing left $violations violations, see $out_dir/route_drc.rpt"
}
if {![design_is_routed -verbose]} {
    error "pnr: detailed routing left open nets"
}

set route_seconds [expr {([clock milliseconds] - $route_start) / 1000.0}]

# results
write_db $out_dir/6_final.odb
write_def $out_dir/6_final.def
write_verilog -include_pwr_gnd $out_dir/6_final.v
set seconds [expr {([clock milliseconds] - $start_time) / 1000.0}]
puts [format "pnr: %d cells in %d rows of %.2f um, routed with no violations in %.1f s, %.1f s in all" \
    [llength $instances] $row_count [expr {double($row_width) / $dbu}] $route_seconds $seconds]
