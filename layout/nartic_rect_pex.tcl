# =============================================================================
# nartic_rect_pex.tcl       rectifier core extraction for simulation
# =============================================================================
# Reads the GDS that nartic_rect.tcl wrote, since only there do the rhigh
# segments carry the layers that make Magic extract them as resistors.

set root [file normalize [file dirname [info script]]/..]
set work $root/build/layout/ext
file mkdir $work

gds readonly true
gds read $root/build/layout/nartic_rect.gds
load nartic_rect

# Capacitance only, with parallel fingers merged into one instance with m,
# so that a bench evaluates each device once rather than once per finger
extract path $work
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 1
ext2spice merge conservative
ext2spice -p $work -o $work/nartic_rect.spice

# The GDS carries labels but no ports, so the schematic's port list is put
# on the subcircuit line
set in [open $root/build/cells/nartic_rect.spice]
regexp -line {^\.subckt nartic_rect .*$} [read $in] header
close $in
set in [open $work/nartic_rect.spice]
set text [read $in]
close $in
if {![regsub -line {^\.subckt nartic_rect\s*$} $text $header text]} {
    error "no bare .subckt nartic_rect line in $work/nartic_rect.spice"
}
# Magic puts a net's whole diffusion area and perimeter on one device, and a
# merged device repeats it m times. Each transistor is written as one
# multi-finger device instead (w times m, ng = m) without as, ad, ps and pd,
# so that the kit's model draws its junctions as it does for the schematic.
set lines {}
foreach line [split $text \n] {
    if {[regexp {^X\S+ .* sg13_hv_[np]mos } $line]} {
        set fingers 1
        regexp -nocase { m=(\d+)} $line -> fingers
        regexp { w=([0-9.]+)u} $line -> width
        regsub -all -nocase { (as|ad|ps|pd|m)=\S+} $line {} line
        regsub { w=[0-9.]+u} $line " w=[expr {$width * $fingers}]u" line
        append line " ng=$fingers"
    }
    lappend lines $line
}
set text [join $lines \n]

set out [open $root/build/layout/nartic_rect_pex.spice w]
puts -nonewline $out $text
close $out
quit -noprompt
