# =============================================================================
# nartic_rect.tcl           drawn rectifier core for IHP SG13G2
# =============================================================================

drc off
units microns
set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build/layout
cellname rename (UNNAMED) nartic_rect
load nartic_rect

# Nets and sizes come from the schematic's netlist (make netlist)
set netlist [open $root/build/cells/nartic_rect.spice]
foreach line [split [read $netlist] \n] {
    if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
        set words [regexp -all -inline {\S+} $rest]
        set nodes [lrange $words 0 [expr {[lsearch -regexp $words {=}] - 2}]]
        set nets(X$name) $nodes
        foreach word $words {
            if {[regexp {^(w|l|ng)=([0-9.eE+-]+)(u?)$} $word -> key value micro]} {
                set param(X$name,$key) [expr {$micro eq "u" ? $value : $value * ($key eq "ng" ? 1 : 1e6)}]
            }
        }
    }
}
close $netlist

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic places a generator cell by its box, so each is moved to put its
# centre on (x, y).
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

# A pin is where a riser on Metal4 starts: net, x, y, width, the height of
# the Metal3 under it (0 where it starts on Metal4)
proc pin {row net x y {width 0.3} {height 0.2}} {
    global pins
    lappend pins($row) [list $net $x $y $width $height]
}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
set hv {guard 1 viagate 100}
# A flip of -1 mirrors a device and its wiring left to right.
proc mos {name row gen x y w l nf {net {}} {flip 1}} {
    global hv info
    dev $name $gen $x $y w $w l $l nf $nf {*}$hv
    if {$flip < 0} {
        select cell $name
        sideways
        select clear
    }
    set info($name) [list $row $gen $x $y $w $l $nf $net $flip]
}

# Straps on Metal3 join the drains and the sources, a bar above the guard
# ring joins the gates, and risers on Metal4 take them up to the channel.
proc wire_mos {name} {
    global info nets
    lassign $info($name) row gen cx cy w l nf net flip
    if {$net eq ""} {set net $name}
    lassign $nets($net) drain gate source body
    set pitch [expr {$l + 0.38}]
    set ringx [expr {$nf * $pitch / 2.0 + 0.59}]
    set ringy [expr {$w / 2.0 + 0.67}]
    set half  [expr {$w / 2.0 - 0.03}]
    set pad   [expr {$l / 2.0 - 0.11}]

    # Gates
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    set by [expr {$cy - $w / 2.0 - 0.22}]
    set bar [expr {$cy + $ringy + 0.5}]
    set gx [expr {$cx - $flip * ($ringx + 0.6)}]
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$cx + $flip * ($j + 0.5 - $nf / 2.0) * $pitch}]
        rect m2 [expr {$x - $pad}] [expr {$gy - 0.145}] [expr {$x + $pad}] [expr {$bar + 0.2}]
        rect m2 [expr {$x - $pad}] [expr {$cy - $ringy - 0.5}] [expr {$x + $pad}] [expr {$by + 0.145}]
        cut via2 $x $bar
    }
    rect m3 [expr {min($gx, $x) - 0.2}] [expr {$bar - 0.2}] [expr {max($gx, $x) + 0.2}] [expr {$bar + 0.2}]
    pin $row $gate $gx $bar

    # Drains and sources
    set x0 [expr {$cx - $flip * $nf * $pitch / 2.0}]
    set pitch [expr {$flip * $pitch}]
    if {$nf == 1} {
        foreach k {0 1} terminal [list $drain $source] side {-1 1} {
            set x [expr {$x0 + $k * $pitch}]
            if {$w < 1.0} {
                set outer [expr {$x + $flip * $side * 0.35}]
                rect m2 [expr {min($x, $outer)}] [expr {$cy - $half}] [expr {max($x, $outer)}] [expr {$cy + $half}]
            }
            rect m3 [expr {$x - 0.2}] [expr {$cy - 0.2}] [expr {$x + 0.2}] [expr {$cy + 0.2}]
            cut via2 $x $cy
            pin $row $terminal $x $cy
        }
    } else {
        # Drain risers stand on every fourth stripe and source risers halfway
        # between them, each nearly two stripes wide.
        set height [expr {min(2.0, $w / 5.0)}]
        set riser [expr {min(1.2, 2 * abs($pitch) - 0.3)}]
        foreach terminal [list $drain $source] first {0 1} level {-1 1} {
            set y [expr {$cy + $level * $w / 4.0}]
            for {set k $first} {$k <= $nf} {incr k 2} {
                set x [expr {$x0 + $k * $pitch}]
                rect via2 [expr {$x - 0.1}] [expr {$y - $height + 0.05}] [expr {$x + 0.1}] [expr {$y + $height - 0.05}]
            }
            for {set k [expr {2 * $first}]} {$k <= $nf} {incr k 4} {
                pin $row $terminal [expr {$x0 + $k * $pitch}] $y $riser [expr {2 * $height}]
            }
            set xn [expr {$x0 + $nf * $pitch}]
            set reach [expr {$riser / 2.0 + 0.05}]
            rect m3 [expr {min($x0, $xn) - $reach}] [expr {$y - $height}] [expr {max($x0, $xn) + $reach}] [expr {$y + $height}]
        }
    }

    # Body tab on the ring, for bodies that are not the substrate
    if {[string match *pmos $gen] || $body ne "VSS"} {
        set x [expr {$cx + $flip * ($ringx + 0.75)}]
        set edge [expr {$cx + $flip * ($ringx - 0.16)}]
        set end  [expr {$x + $flip * 0.3}]
        rect m1 [expr {min($edge, $end)}] [expr {$cy - 0.3}] [expr {max($edge, $end)}] [expr {$cy + 0.3}]
        rect m2 [expr {$x - 0.25}] [expr {$cy - 0.25}] [expr {$x + 0.25}] [expr {$cy + 0.25}]
        rect m3 [expr {$x - 0.25}] [expr {$cy - 0.25}] [expr {$x + 0.25}] [expr {$cy + 0.25}]
        cut via1 $x $cy
        cut via2 $x $cy
        pin $row $body $x $cy
    }
}

# -----------------------------------------------------------------------------
# Resistor chains
# -----------------------------------------------------------------------------
# Long rhigh resistors are straight segments in series joined on Metal2, an
# even number of them, so both ends of a chain lie at its top.
proc chain {name row x base count length} {
    global nets
    set top [expr {$base + $length + 0.24}]
    set low [expr {$base - 0.24}]
    for {set k 0} {$k < $count} {incr k} {
        set xk [expr {$x + 1.5 * $k}]
        dev ${name}_$k rhigh $xk [expr {$base + $length / 2.0}] w 0.5 l $length bar 0 guard 0
        if {$k + 1 < $count} {
            set y [expr {$k % 2 ? $top : $low}]
            rect m2 [expr {$xk - 0.18}] [expr {$y - 0.185}] [expr {$xk + 1.68}] [expr {$y + 0.185}]
        }
    }
    foreach k [list 0 [expr {$count - 1}]] net [lrange $nets($name) 0 1] {
        set xk [expr {$x + 1.5 * $k}]
        rect m2 [expr {$xk - 0.18}] [expr {$top - 0.185}] [expr {$xk + 0.18}] [expr {$top + 0.4}]
        rect m3 [expr {$xk - 0.2}] [expr {$top - 0.2}] [expr {$xk + 0.2}] [expr {$top + 0.2}]
        cut via2 $xk $top
        pin $row $net $xk $top
    }
    return [expr {$x + 1.5 * $count}]
}

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# Each column of an array has its own plates, so each column is taken up
# to the channel: the top plate (the first node) through TopVia1, the bottom
# plate on Metal5.
proc cap {name row x y w l nx ny} {
    global nets
    dev $name cap_cmim $x $y w $w l $l nx $nx ny $ny
    set top [expr {$y + $ny * ($l + 1.8) / 2.0 - ($ny == 1 ? 0.3 : 0.0)}]
    lassign $nets($name) upper lower
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x + ($i - ($nx - 1) / 2.0) * ($w + 1.8)}]
        set xb [expr {$xc - $w / 2.0}]
        rect m5 [expr {$xb - 0.4}] [expr {$top - 0.5}] [expr {$xb + 0.4}] [expr {$top + 1.5}]
        cut via4 $xb [expr {$top + 1.0}]
        rect m4 [expr {$xb - 0.2}] [expr {$top + 0.8}] [expr {$xb + 0.2}] [expr {$top + 1.2}]
        pin $row $lower $xb [expr {$top + 1.0}] 0.3 0

        rect m6 [expr {$xc - 1.0}] [expr {$top - 1.5}] [expr {$xc + 1.0}] [expr {$top + 4.0}]
        rect m5 [expr {$xc - 0.6}] [expr {$top + 2.4}] [expr {$xc + 1.6}] [expr {$top + 3.6}]
        cut via5 $xc [expr {$top + 3.0}] 0.62
        cut via4 [expr {$xc + 1.2}] [expr {$top + 3.0}]
        rect m4 [expr {$xc + 1.0}] [expr {$top + 2.8}] [expr {$xc + 1.4}] [expr {$top + 3.2}]
        pin $row $upper [expr {$xc + 1.2}] [expr {$top + 3.0}] 0.3 0
    }
}

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
# Each row of devices has a channel above it with one Metal3 track per net.
# Nets that reach several channels are joined by Metal4 trunks on the left.
# The bridge nets carry 23 mA at peak. In the bridge row their risers and
# tracks are doubled on Metal5, and their tracks come first.
set wide {LA LB VRECT VSS}

proc channel {row base} {
    global pins wide tracks
    set names [lsort -unique [lmap one $pins($row) {lindex $one 0}]]
    set names [concat [lmap net $wide {expr {$net in $names ? $net : [continue]}}] \
                      [lmap net $names {expr {$net in $wide ? [continue] : $net}}]]
    set y $base
    foreach net $names {
        set width [expr {$net in $wide ? ($row eq "bridge" ? 12.0 : 2.0) : 0.5}]
        set track($net) [expr {$y + $width / 2.0}]
        set size($net) $width
        set y [expr {$y + $width + 0.8}]
    }
    foreach net $names {
        set xs {}
        foreach one $pins($row) {
            lassign $one name x y0 width height
            if {$name ne $net} continue
            lappend xs $x
            set half [expr {$width / 2.0}]
            set top [expr {$track($net) + $size($net) / 2.0}]
            rect m4 [expr {$x - $half}] [expr {$y0 - max(0.2, $height / 2.0)}] [expr {$x + $half}] $top
            foreach level [list $track($net) $y0] tall [list $size($net) $height] {
                if {$tall == 0} continue
                set reach [expr {max(0.1, $tall / 2.0 - 0.05)}]
                rect via3 [expr {$x - $half + 0.05}] [expr {$level - $reach}] [expr {$x + $half - 0.05}] [expr {$level + $reach}]
            }
            if {$row eq "bridge" && $net in $wide && $width > 1.0} {
                rect m5 [expr {$x - $half}] [expr {$y0 - $height / 2.0}] [expr {$x + $half}] [expr {$base - 0.5}]
                rect via4 [expr {$x - $half + 0.05}] [expr {$y0 - $height / 2.0 + 0.05}] [expr {$x + $half - 0.05}] [expr {$base - 0.6}]
                rect via4 [expr {$x - $half + 0.05}] [expr {$track($net) - $size($net) / 2.0 + 0.05}] [expr {$x + $half - 0.05}] [expr {$top - 0.05}]
            }
        }
        if {$row eq "bridge" && $net in $wide} {
            rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {$track($net) - $size($net) / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}] $top
        }
        set half [expr {$size($net) / 2.0}]
        lappend tracks($net) [list $row [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $track($net) $half]
    }
    return [expr {$y + 2.0}]
}

# -----------------------------------------------------------------------------
# Bridge row: isolated p-wells of the upper switches, bridge and shunt
# -----------------------------------------------------------------------------
# Side A is drawn at x = 80..130 and side B mirrored about x = 180.
set axis 180.0
proc mirror {side x} {
    global axis
    expr {$side eq "A" ? $x : 2 * $axis - $x}
}

foreach side {A B} upper {MN3 MN4} flip {1 -1} {
    for {set part 0} {$part < 4} {incr part} {
        mos ${upper}_$part bridge sg13_hv_nmos [mirror $side 95] [expr {8 + 10 * $part}] 5 0.6 20 X$upper $flip
    }
    mos XMS${side}1 bridge sg13_hv_nmos [mirror $side 113] 10 10 0.45 4 {} $flip
    mos XMS${side}2 bridge sg13_hv_nmos [mirror $side 120.5] 10 10 0.45 2 {} $flip
    mos XMNR$side   bridge sg13_hv_nmos [mirror $side 126] 7 4 0.6 1 {} $flip

    set x1 [expr {min([mirror $side 80], [mirror $side 131])}]
    set x2 [expr {max([mirror $side 80], [mirror $side 131])}]
    box ${x1}um 0um ${x2}um 50um
    sg13g2::hvdeep_nwell_draw
    set well($side) [list $x1 $x2]

    # Tie of the isolating n-well to VRECT
    set x [mirror $side 81.5]
    rect m1 [expr {$x - 0.3}] 49.9 [expr {$x + 0.3}] 50.8
    rect m2 [expr {$x - 0.3}] 50.2 [expr {$x + 0.3}] 50.8
    rect m3 [expr {$x - 0.3}] 50.2 [expr {$x + 0.3}] 50.8
    cut via1 $x 50.5
    cut via2 $x 50.5
    pin bridge VRECT $x 50.5
}

mos XMN1 bridge sg13_hv_nmos 144 10 5 0.45 16
mos XMN2 bridge sg13_hv_nmos 216 10 5 0.45 16 {} -1
mos MSH_0 bridge sg13_hv_nmos $axis 10 10 0.45 50 XMSH
mos MSH_1 bridge sg13_hv_nmos $axis 27 10 0.45 50 XMSH

foreach name [array names info] { wire_mos $name }
set next [channel bridge 56.0]

# -----------------------------------------------------------------------------
# Bootstrap and well capacitors
# -----------------------------------------------------------------------------
# CBA and CBB sit side by side in the same orientation, each with a well
# capacitor on its outer side, so both see the same surroundings.
set y [expr {$next + 50.0}]
cap XCBA caps 128 $y 30 30 3 3
cap XCBB caps 232 $y 30 30 3 3
cap XCPA caps 41 $y 30 30 2 2
cap XCPB caps 319 $y 30 30 2 2
set next [channel caps [expr {$y + 53.0}]]

# -----------------------------------------------------------------------------
# High-resistance chains
# -----------------------------------------------------------------------------
set x 10.0
foreach {name count length} {
    XRL  40 100.0    XRGP 38 96.71    XRD1 12 87.085   XRD3  4 60.5
    XRD2  4 90.5     XRPB 10 100.0    XRT   2 75.0     XRDG  2 92.0
    XRKT  4 64.25    XRSH  2 46.0     XRSF  4 100.0    XRTW  8 91.75
    XRTD  8 91.75
} {
    set x [expr {[chain $name resistors $x [expr {$next + 3.0}] $count $length] + 3.0}]
}
set next [channel resistors [expr {$next + 106.0}]]

# -----------------------------------------------------------------------------
# Limiter, reference and timer devices
# -----------------------------------------------------------------------------
# placed left to right, at the schematic's sizes; the n-channel row holds the
# diode loads of the bridge drive (MDR, MDS) too.
set rows {
    nmos sg13_hv_nmos {
        XMDR  XMDS  XMRSA XMRSB XMRCA XMRCB XMBA  XMBB  XMFR  XMF   XMM3  XMM4
        XMOL  XMM5  XMDG  XMDK  XMKT  XMKTD XMKM  XMNH  XMLK  XMM5C XMM5B XMTD
        XMT1  XMI1N XMI2N XMDD  XMDRL XMHY  XMR4  XMRL  XMRI  XMREP
    }
    pmos sg13_hv_pmos {
        XMPK1 XMPK2 XMPK3 XMPK4 XMPK5 XMPB  XMP1  XMP2  XMPD  XMPM  XMKPD XMKPM
        XMPTH XMPX  XMPXM XMPRD XMPR  XMPL  XMI1P XMI2P XMP3  XMP4  XMP5  XMP6
        XMP7
    }
}
foreach {row gen list} $rows {
    array unset info
    set x 10.0
    set y [expr {$next + 8.0}]
    foreach name $list {
        set nf $param($name,ng)
        set l $param($name,l)
        set w [expr {double($param($name,w)) / $nf}]
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 1.6}]
        set x [expr {$x + $half}]
        mos $name $row $gen $x $y $w $l $nf
        set x [expr {$x + $half + 3.0}]
    }
    foreach name [array names info] { wire_mos $name }
    set next [channel $row [expr {$y + 8.0}]]
}

# -----------------------------------------------------------------------------
# Small capacitors
# -----------------------------------------------------------------------------
set x 10.0
set y [expr {$next + 30.0}]
foreach {name w l nx ny} {
    XCVL 22.5 30 3 1   XCK 18 18 2 2   XCH 18 18 2 2   XCT 16 16 2 2
    XCSG 26 26 1 1     XCAP 15 15 1 1  XCG 10 10 1 1   XCL 10 10 1 1
    XCFF 8 8 1 1       XCSF 10 10 1 1
} {
    set half [expr {$nx * ($w + 1.8) / 2.0 + 0.6}]
    set x [expr {$x + $half}]
    cap $name smallcaps $x $y $w $l $nx $ny
    set x [expr {$x + $half + 6.0}]
}
set next [channel smallcaps [expr {$y + 28.0}]]

# -----------------------------------------------------------------------------
# Trunks, guard ring and ports
# -----------------------------------------------------------------------------
set left -4.0
set ports {LA LB VRECT VREF06 ILIM IBR VSS}
foreach net [lsort [array names tracks]] {
    set spans $tracks($net)
    if {[llength $spans] == 1 && $net ni $ports} {
        lassign [lindex $spans 0] row x1 x2 y half
        rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        continue
    }
    set width [expr {$net in $wide ? 6.0 : 0.5}]
    set xt [expr {$left - $width / 2.0}]
    set left [expr {$left - $width - 1.0}]
    set ys {}
    foreach span $spans {
        lassign $span row x1 x2 y half
        rect m3 [expr {$xt - $width / 2.0}] [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect via3 [expr {$xt - $width / 2.0 + 0.05}] [expr {$y - $half + 0.05}] [expr {$xt + $width / 2.0 - 0.05}] [expr {$y + $half - 0.05}]
        lappend ys $y
    }
    set low [tcl::mathfunc::min {*}$ys]
    if {$net eq "VSS"} {set low -5.0}
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect m4 [expr {$xt - $width / 2.0}] [expr {$low - 0.5}] [expr {$xt + $width / 2.0}] $high
    if {$net in $wide} {
        rect m5 [expr {$xt - $width / 2.0}] [expr {$low - 0.5}] [expr {$xt + $width / 2.0}] $high
        rect via4 [expr {$xt - $width / 2.0 + 0.05}] [expr {$low - 0.45}] [expr {$xt + $width / 2.0 - 0.05}] [expr {$high - 0.05}]
    }
    set trunk($net) $xt
    if {$net in $ports} {
        box ${xt}um [expr {[tcl::mathfunc::max {*}$ys]}]um ${xt}um [expr {[tcl::mathfunc::max {*}$ys]}]um
        label $net c metal4
        port make
    }
}

# Substrate ring, tied to the VSS trunk at its bottom side
set ring [list [expr {$left - 2.0}] -6.0 370.0 [expr {$next + 4.0}]]
box [lindex $ring 0]um [lindex $ring 1]um [lindex $ring 2]um [lindex $ring 3]um
sg13g2::subconn_guard_draw
set xt $trunk(VSS)
rect m1 [expr {$xt - 1.0}] -6.1 [expr {$xt + 1.0}] -3.5
rect m2 [expr {$xt - 1.0}] -5.6 [expr {$xt + 1.0}] -3.5
rect m3 [expr {$xt - 1.0}] -5.6 [expr {$xt + 1.0}] -3.5
rect via1 [expr {$xt - 0.9}] -5.0 [expr {$xt + 0.9}] -4.0
rect via2 [expr {$xt - 0.9}] -5.0 [expr {$xt + 0.9}] -4.0
rect via3 [expr {$xt - 0.9}] -5.0 [expr {$xt + 0.9}] -4.0

gds write $root/build/layout/nartic_rect.gds

# -----------------------------------------------------------------------------
# GDS layers that Magic does not write
# -----------------------------------------------------------------------------
# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), so both are added
# over each segment's pSD. Its ThickGateOx on the top side of an isolating
# ring comes out 10 nm under TGO.f, so that side is widened to 0.86 um.
set fix {
import sys, klayout.db as db
path, wells = sys.argv[1], [float(v) for v in sys.argv[2:]]
layout = db.Layout()
layout.read(path)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        psd = db.Region(cell.shapes(layout.layer(14, 0)))
        for layer in (7, 111):
            cell.shapes(layout.layer(layer, 0)).insert(psd)
top = layout.cell("nartic_rect")
for x1, x2, y in zip(wells[0::3], wells[1::3], wells[2::3]):
    top.shapes(layout.layer(44, 0)).insert(db.DBox(x1 - 0.46, y - 0.4, x2 + 0.46, y + 0.46))
layout.write(path)
}
set sides {}
foreach side {A B} { lappend sides {*}$well($side) 50.03 }
exec $env(PYTHON_EXE) -c $fix $root/build/layout/nartic_rect.gds {*}$sides
quit -noprompt
