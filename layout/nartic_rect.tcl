# =============================================================================
# nartic_rect.tcl           drawn rectifier core for IHP SG13G2
# =============================================================================

drc off
units microns
set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build/layout
cellname rename (UNNAMED) nartic_rect
load nartic_rect
box 0 0 0 0

# -----------------------------------------------------------------------------
# Placement helpers
# -----------------------------------------------------------------------------
# Every device is a kit generator cell whose origin is its centre.
proc dev {name gen x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    return $def
}

proc span {name} {
    select cell $name
    set extent [box values]
    select clear
    return $extent
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

set hv {guard 1 viagate 100}

# -----------------------------------------------------------------------------
# Isolated p-wells of the upper switches
# -----------------------------------------------------------------------------
# Side A is drawn at x = 80..124 and side B mirrored about x = 180.
set axis 180.0
proc mirror {side x} {
    global axis
    expr {$side eq "A" ? $x : 2 * $axis - $x}
}

set well(A) {80 0 124 50}
set well(B) [list [mirror B 124] 0 [mirror B 80] 50]

foreach side {A B} {
    set upper [expr {$side eq "A" ? "MN3" : "MN4"}]
    for {set part 0} {$part < 4} {incr part} {
        dev ${upper}_$part sg13_hv_nmos [mirror $side 95] [expr {8 + 10 * $part}] \
            w 5 l 0.6 nf 20 {*}$hv
    }
    dev MS${side}1 sg13_hv_nmos [mirror $side 115] 12 w 10 l 0.45 nf 4 {*}$hv
    dev MS${side}2 sg13_hv_nmos [mirror $side 115] 28 w 10 l 0.45 nf 2 {*}$hv
    dev MNR$side   sg13_hv_nmos [mirror $side 115] 41 w 4 l 0.6 nf 1 {*}$hv

    lassign $well($side) x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::hvdeep_nwell_draw
}

# -----------------------------------------------------------------------------
# Bridge and shunt
# -----------------------------------------------------------------------------
dev MN1 sg13_hv_nmos 144 10 w 5 l 0.45 nf 16 {*}$hv
dev MN2 sg13_hv_nmos 216 10 w 5 l 0.45 nf 16 {*}$hv
dev MSH_0 sg13_hv_nmos $axis 10 w 10 l 0.45 nf 50 {*}$hv
dev MSH_1 sg13_hv_nmos $axis 27 w 10 l 0.45 nf 50 {*}$hv
dev MDR sg13_hv_nmos 144 27 w 5 l 0.6 nf 10 {*}$hv
dev MDS sg13_hv_nmos 216 27 w 5 l 0.6 nf 10 {*}$hv

# -----------------------------------------------------------------------------
# Bootstrap and well capacitors
# -----------------------------------------------------------------------------
# CBA and CBB sit side by side in the same orientation, each with a well
# capacitor on its outer side, so both see the same surroundings.
dev XCBA cap_cmim 128 110 w 30 l 30 nx 3 ny 3
dev XCBB cap_cmim 232 110 w 30 l 30 nx 3 ny 3
dev XCPA cap_cmim 41 110 w 30 l 30 nx 2 ny 2
dev XCPB cap_cmim 319 110 w 30 l 30 nx 2 ny 2

# -----------------------------------------------------------------------------
# High-resistance chains
# -----------------------------------------------------------------------------
# Long rhigh resistors are straight segments in series, an even number of
# them, so both ends of a chain lie at its top.
set resistors {
    XRL  40 100.0    XRGP 38 96.71    XRD1 12 87.085   XRD3  4 60.5
    XRD2  4 90.5     XRPB 10 100.0    XRT   2 75.0     XRDG  2 92.0
    XRKT  4 64.25    XRSH  2 46.0     XRSF  4 100.0    XRTW  8 91.75
    XRTD  8 91.75
}
set pitch 1.5
set x 10.0
set base 170.0
foreach {name count length} $resistors {
    for {set k 0} {$k < $count} {incr k} {
        dev ${name}_$k rhigh $x [expr {$base + $length / 2.0}] w 0.5 l $length bar 0 guard 0
        set chain($name,$k) [list $x [expr {$base + $length}] $base]
        set x [expr {$x + $pitch}]
    }
    set x [expr {$x + 3.0}]
}

# -----------------------------------------------------------------------------
# Limiter, reference and timer devices
# -----------------------------------------------------------------------------
# name generator w l nf, placed left to right in rows
set rows {
    {
        MRSA sg13_hv_nmos 1 0.45 1     MRSB sg13_hv_nmos 1 0.45 1
        MRCA sg13_hv_nmos 1 0.45 1     MRCB sg13_hv_nmos 1 0.45 1
        MBA  sg13_hv_nmos 2 0.45 1     MBB  sg13_hv_nmos 2 0.45 1
        MFR  sg13_hv_nmos 1 0.45 1     MF   sg13_hv_nmos 1 0.45 1
        MM3  sg13_hv_nmos 1 2 1        MM4  sg13_hv_nmos 1 2 1
        MOL  sg13_hv_nmos 1 1 1        MM5  sg13_hv_nmos 10 1 1
        MDG  sg13_hv_nmos 0.5 2 1      MDK  sg13_hv_nmos 1 0.45 1
        MKT  sg13_hv_nmos 1 2 1        MKTD sg13_hv_nmos 1 2 1
        MKM  sg13_hv_nmos 2 0.45 1     MNH  sg13_hv_nmos 8 1 1
        MLK  sg13_hv_nmos 0.5 5 1      MM5C sg13_hv_nmos 10 1 1
        MM5B sg13_hv_nmos 1 1 1        MTD  sg13_hv_nmos 1 2 1
        MT1  sg13_hv_nmos 5.2 2 1      MI1N sg13_hv_nmos 0.5 2 1
        MI2N sg13_hv_nmos 0.5 0.5 1    MDD  sg13_hv_nmos 1 2 1
        MDRL sg13_hv_nmos 4 2 1        MHY  sg13_hv_nmos 0.5 2 1
        MR4  sg13_hv_nmos 1 2 1        MRL  sg13_hv_nmos 1 0.5 1
        MRI  sg13_hv_nmos 10 2 1       MREP sg13_hv_nmos 0.5 2 1
    }
    {
        MPK1 sg13_hv_pmos 4 0.5 1      MPK2 sg13_hv_pmos 4 0.5 1
        MPK3 sg13_hv_pmos 4 0.5 1      MPK4 sg13_hv_pmos 8 0.5 1
        MPK5 sg13_hv_pmos 8 0.5 1      MPB  sg13_hv_pmos 2 2 1
        MP1  sg13_hv_pmos 10 1 2       MP2  sg13_hv_pmos 10 1 2
        MPD  sg13_hv_pmos 4 2 1        MPM  sg13_hv_pmos 4 2 1
        MKPD sg13_hv_pmos 2 0.45 1     MKPM sg13_hv_pmos 4 0.45 1
        MPTH sg13_hv_pmos 0.5 6 1      MPX  sg13_hv_pmos 4 0.45 1
        MPXM sg13_hv_pmos 2 0.45 1     MPRD sg13_hv_pmos 4 0.45 1
        MPR  sg13_hv_pmos 8 0.45 1     MPL  sg13_hv_pmos 0.5 2 1
        MI1P sg13_hv_pmos 0.5 2 1      MI2P sg13_hv_pmos 0.5 0.5 1
        MP3  sg13_hv_pmos 1 1 1        MP4  sg13_hv_pmos 1 1 1
        MP5  sg13_hv_pmos 1 1 1        MP6  sg13_hv_pmos 2 1 1
        MP7  sg13_hv_pmos 2 1 1
    }
}
set y 300.0
foreach row $rows {
    set x 10.0
    foreach {name gen w l nf} $row {
        set def [dev $name $gen 0 0 w $w l $l nf $nf {*}$hv]
        lassign [span $name] x1 y1 x2 y2
        set half [expr {($x2 - $x1) / 2.0}]
        select cell $name
        delete
        set x [expr {$x + $half}]
        box 0 0 0 0
        getcell $def child 0 0 parent ${x}um ${y}um
        identify $name
        select clear
        set x [expr {$x + $half + 3.0}]
    }
    set y [expr {$y + 25.0}]
}

# -----------------------------------------------------------------------------
# Small capacitors
# -----------------------------------------------------------------------------
set x 10.0
foreach {name w l nx ny} {
    XCVL 22.5 30 3 1   XCK 18 18 2 2   XCH 18 18 2 2   XCT 16 16 2 2
    XCSG 26 26 1 1     XCAP 15 15 1 1  XCG 10 10 1 1   XCL 10 10 1 1
    XCFF 8 8 1 1       XCSF 10 10 1 1
} {
    set def [dev $name cap_cmim 0 0 w $w l $l nx $nx ny $ny]
    lassign [span $name] x1 y1 x2 y2
    set half [expr {($x2 - $x1) / 2.0}]
    select cell $name
    delete
    set x [expr {$x + $half}]
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um 380um
    identify $name
    select clear
    set x [expr {$x + $half + 6.0}]
}

# -----------------------------------------------------------------------------
# Substrate guard ring
# -----------------------------------------------------------------------------
box -6um -6um 366um 410um
sg13g2::subconn_guard_draw

gds write $root/build/layout/nartic_rect.gds
quit -noprompt
