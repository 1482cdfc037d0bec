# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract_cell.tcl CELL OUTDIR
set cell [lindex $argv end-1]
set out_dir [file normalize [lindex $argv end]]
set mag_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set mag_file $mag_dir/$cell.mag

if {![file exists $mag_file]} {
    puts stderr "extract_cell: no layout $mag_file"
    exit 1
}
file mkdir $out_dir
set work_dir [file join $out_dir work.$cell]
file delete -force $work_dir
file mkdir $work_dir

# LOAD
drc off
load $mag_file
select top cell

# CELL AREA
# The placement boundary is the FIXED_BBOX property in internal units of 5 nm (magscale 1 2).
set bbox [property FIXED_BBOX]
if {[llength $bbox] != 4} {
    puts stderr "extract_cell: $cell has no FIXED_BBOX"
    exit 1
}
lassign $bbox x0 y0 x1 y1
set width_um [expr {($x1 - $x0) * 0.005}]
set height_um [expr {($y1 - $y0) * 0.005}]

# EXTRACT
# Capacitance only, and every coupling capacitor kept however small. ext2spice reads
# the .ext file from the current folder, so the run moves there.
cd $work_dir
extract path $work_dir
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $work_dir/$cell.spice

# PUBLISH
if {![file exists $work_dir/$cell.spice]} {
    puts stderr "extract_cell: ext2spice wrote no netlist for $cell"
    exit 1
}
set handle [open $work_dir/$cell.json w]
puts $handle [format "{\"cell\": \"%s\", \"width_um\": %.3f, \"height_um\": %.3f, \"area_um2\": %.6f}" \
    $cell $width_um $height_um [expr {$width_um * $height_um}]]
close $handle
file rename -force $work_dir/$cell.json $out_dir/$cell.json
file rename -force $work_dir/$cell.spice $out_dir/$cell.spice
file delete -force $work_dir
quit -noprompt
