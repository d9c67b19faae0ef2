# Magic: write GDS and LEF for one generated cell.
# Run as: CELL=name MAGDIR=build/mag OUTDIR=build magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/mag2views.tcl

foreach var {CELL MAGDIR OUTDIR} {
    if {![info exists ::env($var)]} {
        puts stderr "mag2views: $var is not set"
        exit 1
    }
}
# Magic without the kit's rc file starts on its own default technology and still
# writes views, so stop unless sky130A is loaded
if {[tech name] ne "sky130A"} {
    puts stderr "mag2views: Magic has loaded the technology [tech name], not sky130A; start it with the kit's sky130A.magicrc"
    exit 1
}
set cell $::env(CELL)
set outdir $::env(OUTDIR)
file mkdir $outdir/gds $outdir/lef

addpath $::env(MAGDIR)
if {[catch {load $cell -dereference} message]} {
    puts stderr "mag2views: cannot load $cell: $message"
    exit 1
}
select top cell
set bbox [box values]
if {[lindex $bbox 2] <= [lindex $bbox 0] || [lindex $bbox 3] <= [lindex $bbox 1]} {
    puts stderr "mag2views: $cell is empty"
    exit 1
}

# views
gds write $outdir/gds/$cell.gds
lef write $outdir/lef/$cell.lef

puts "mag2views: wrote $outdir/gds/$cell.gds and $outdir/lef/$cell.lef"
quit -noprompt
