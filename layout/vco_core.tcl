# ============================================================================
# vco_core.tcl        Magic layout of the VCO core (IHP SG13G2)
# ============================================================================
# Draws vco_core from the kit's device generators and writes
# build/layout/vco_core.mag (with its cells) and build/layout/vco_core.gds.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco_core.tcl
#
# Floor plan (x to the right, y up, um):
#   ring block   x 0..72     the four vco_stage cells in a row under their
#                            rail sources XMR1..4; the eight ring nets run as
#                            M3 tracks through the middle of every stage
#   dummies      below       four vco_lo_dummy cells, one under each stage
#   control      x < 0       three device rows, each over a channel of M3
#                            tracks; M4 risers join the channels, the ring
#                            block and the dummies
# Layers: M1 gate bars and taps, M2 device stubs and straps, M3 tracks,
# M4 risers, M5/TopMetal1 for the MIM capacitors.

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Every coordinate is snapped to the 5 nm grid.
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] \
               [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# horizontal and vertical wires by centre line and width
proc hw {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vw {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# via N X Y: one 0.19 um cut from metal N to metal N+1 (N = 1..4), on
# 0.3 um pads of both metals
proc via {n x y} {
    set lo m$n
    set hi m[expr {$n + 1}]
    rect $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a stack of vias from metal N1 up to metal N2 at one point
proc stack {n1 n2 x y} {
    for {set n $n1} {$n < $n2} {incr n} { via $n $x $y }
    for {set n [expr {$n1 + 1}]} {$n < $n2} {incr n} {
        rect m$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
}
# TopVia1 from M5 to TopMetal1 (m6), with the TopMetal1 pad at its least width
proc topvia {x y} {
    rect m5 [expr {$x-0.41}] [expr {$y-0.41}] [expr {$x+0.41}] [expr {$y+0.41}]
    rect m6 [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}

# taps: a contact strip of height 0.16 inside its implant, under metal 1
proc ptap {x1 x2 y} {
    box values [g $x1] [g $y] [g $x2] [g [expr {$y + 0.16}]]
    sg13g2::subconn_draw
}
proc ntap {x1 x2 y} {
    rect nsd [expr {$x1-0.07}] [expr {$y-0.07}] [expr {$x2+0.07}] [expr {$y+0.23}]
    rect nsc $x1 $y $x2 [expr {$y + 0.16}]
    rect m1 [expr {$x1-0.05}] $y [expr {$x2+0.05}] [expr {$y + 0.16}]
}

# a port label on metal in the cell being edited
proc pin {name layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
proc device {name type x y args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    units microns          ;# some generators leave the units internal
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x] [g $y]
    identify $name
    return $cell
}

# mos NAME TYPE X YE W L NF SIDE ?SHORT?
# A transistor of NF fingers of width W, centred on X, with its gate
# contacts on SIDE (top or bot) of the diffusion, whose edge on that side is
# at YE. The generator puts a via1 and an M2 stub on every source/drain
# column; column k is at colx NAME k (k = 0..NF), even columns being the
# generator's drains. The gate contacts are joined by an M1 bar at gatey
# NAME. With SHORT 1, the via1s cover 30% of a column only, at the end away
# from the gate on even columns and at the gate's end on odd ones, so that
# the M2 of drains and sources do not run side by side over the device.
proc mos {name type x ye w l nf side {short 0}} {
    global MOS
    set hw [expr {$w / 2.0}]
    if {$side eq "top"} {
        set yc [expr {$ye - $hw}]
        set oy [expr {$yc + 0.095}]
        set gy [expr {$ye + 0.22}]
        set tb {topc 1 botc 0}
        set far -1
    } else {
        set yc [expr {$ye + $hw}]
        set oy [expr {$yc - 0.095}]
        set gy [expr {$ye - 0.22}]
        set tb {topc 0 botc 1}
        set far 1
    }
    set vias {}
    set yd $yc
    set ys $yc
    if {$short} {
        # "+" anchors the vias at the bottom end of a column, "-" at the top
        # SHORT -1 swaps the two, for a single finger whose drain is column 1
        if {$far * $short < 0} {
            set vias {viadrn +30 viasrc -30}
        } else {
            set vias {viadrn -30 viasrc +30}
        }
        set yd [expr {$yc + $far * $short * ($hw - 0.3)}]
        set ys [expr {$yc - $far * $short * ($hw - 0.3)}]
    }
    device $name $type $x $oy w $w l $l nf $nf {*}$tb viagate 0 conn_gates 1 {*}$vias
    set p [expr {$l + 0.38}]
    set MOS($name) [list $x $p $nf $yc $hw $gy $yd $ys]
    # the gate bar, which also covers a single finger's small contact pad
    hw m1 [colx $name 0] [colx $name $nf] $gy 0.16
}
proc colx {name k} {
    lassign $::MOS($name) x p nf
    return [g [expr {$x + ($k - $nf / 2.0) * $p}]]
}
proc gatey {name} { return [lindex $::MOS($name) 5] }
proc nf {name} { return [lindex $::MOS($name) 2] }
# extend the M2 stub of column k to y
proc stub {name k y} {
    lassign $::MOS($name) x p nf yc hw gy yd ys
    vw m2 [colx $name $k] [expr {$k % 2 ? $ys : $yd}] $y 0.2
}
# a gate strip: the gate bar carried to xs, a via1, and an M2 strip to y
proc gatestrip {name xs y} {
    set gy [gatey $name]
    hw m1 $xs [colx $name 0] $gy 0.16
    hw m1 $xs [colx $name [nf $name]] $gy 0.16
    via 1 $xs $gy
    vw m2 $xs $gy $y 0.2
}
# via2 onto an M2 stripe of width 0.2, with a pad on the M3 side only
proc via2s {x y} {
    rect m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
# A fresh folder, so that no old cell is read and painted over.
file delete -force build/layout
file mkdir build/layout
cd build/layout
units microns
drc off

# ============================================================================
# vco_stage: one delay stage
# ============================================================================
# Origin at the stage's centre line. PMOS row on top (in the rail well),
# NMOS row below, and between them the middle zone that the eight M3 ring
# tracks cross. Every terminal that leaves the stage is an M2 stripe through
# the whole middle zone; the core places a via2 where a stripe meets its
# net's track. Left half: out_n; right half: its mirror for out_p.
#
# Ring track pitch (0.9 um between tracks, against 0.5 at 0.8 um, for less
# coupling); the PMOS row and all above it move up with it.
set TP 1.2
set DZ [expr {7 * ($TP - 0.8)}]
proc up {y} { return [expr {$y + $::DZ}] }
# The PMOS row grows up and the NMOS row down from the edges that face the
# middle zone, so the drain stripes keep their length whatever the fingers.
set S(pbot)  [up 7.3]  ;# bottom edge of the PMOS diffusions (gates above)
set S(ntop)  -0.8     ;# top edge of the NMOS diffusions (gates below)
set S(zbot)  -0.5     ;# middle zone: stripes run between these
set S(ztop)   [up 6.6]
set S(railtap) [up 16.1] ;# rail well tap
set S(rail)  [list [up 16.9] [up 18.1]]
set S(vsstap) -9.75   ;# substrate tap
set S(vss)   {-10.5 -9.45}
set S(half)   7.9     ;# half width of the straps

# stripes of the stage: x and the stage port that it carries
set STRIPES {}

load vco_stage
proc stage_half {sgn pdrain ndrain pgate ngate xgate} {
    # sgn -1: left half (out_n), +1: right half (out_p)
    global S STRIPES
    set tag [expr {$sgn < 0 ? "L" : "R"}]
    set big  [expr {$sgn * 5.01}]
    set small [expr {$sgn * 1.915}]
    # inverter pair: PMOS 4 x 8u, NMOS 2 x 8u; the NMOS drains lie under the
    # two inner PMOS drain columns
    mos p_inv$tag sg13_lv_pmos $big [expr {$S(pbot) + 8}] 8 0.13 4 top 1
    mos n_inv$tag sg13_lv_nmos [expr {$big - $sgn * 0.51}] [expr {$S(ntop) - 8}] 8 0.13 2 bot 1
    # cross-coupled pair: PMOS 1 x 6u over NMOS 1 x 5u, drains on the outer
    # column
    mos p_x$tag sg13_lv_pmos $small [expr {$S(pbot) + 6}] 6 0.13 1 top [expr {-$sgn}]
    mos n_x$tag sg13_lv_nmos $small [expr {$S(ntop) - 5}] 5 0.13 1 bot [expr {-$sgn}]
    # inverter PMOS: sources up to the rail; drains joined by an M1 bar under
    # the device, and those over an NMOS drain carried down through the zone
    set d p_inv$tag
    set through [expr {$sgn < 0 ? {2 4} : {0 2}}]
    set yb $S(pbot)
    hw m1 [expr {[colx $d 0] - 0.13}] [expr {[colx $d 4] + 0.13}] [expr {$yb - 0.25}] 0.2
    for {set k 0} {$k <= 4} {incr k} {
        if {$k % 2 == 0} {
            vw m1 [colx $d $k] [expr {$yb + 0.1}] [expr {$yb - 0.25}] 0.26
            if {$k in $through} {
                stub $d $k $S(zbot)
                lappend STRIPES [colx $d $k] $pdrain
            }
        } else {
            stub $d $k [lindex $S(rail) 1]
            via 1 [colx $d $k] [expr {$S(railtap) + 0.08}]
        }
    }
    # cross-coupled PMOS: drain down through the zone, source to the rail
    set kd [expr {$sgn < 0 ? 0 : 1}]
    stub p_x$tag $kd $S(zbot)
    lappend STRIPES [colx p_x$tag $kd] $pdrain
    stub p_x$tag [expr {1 - $kd}] [lindex $S(rail) 1]
    via 1 [colx p_x$tag [expr {1 - $kd}]] [expr {$S(railtap) + 0.08}]
    # NMOS columns: drains up into the zone (under a PMOS drain stripe),
    # sources down to vss
    for {set k 0} {$k <= 2} {incr k} {
        if {$k % 2 == 0} { stub n_inv$tag $k 0.0 } else {
            stub n_inv$tag $k [lindex $S(vss) 0]
            via 1 [colx n_inv$tag $k] [expr {$S(vsstap) + 0.08}]
        }
    }
    stub n_x$tag $kd 0.0
    stub n_x$tag [expr {1 - $kd}] [lindex $S(vss) 0]
    via 1 [colx n_x$tag [expr {1 - $kd}]] [expr {$S(vsstap) + 0.08}]
    # gate strips: inverter PMOS gate outside, NMOS gate beside its device,
    # cross-coupled gates joined through the zone
    set xs [expr {$sgn * 7.7}]
    gatestrip p_inv$tag $xs $S(zbot)
    lappend STRIPES $xs $pgate
    set xs [expr {$sgn * 6.9}]
    gatestrip n_inv$tag $xs $S(ztop)
    lappend STRIPES $xs $ngate
    set xs [expr {$sgn * 0.6}]
    gatestrip p_x$tag $xs [gatey n_x$tag]
    gatestrip n_x$tag $xs [gatey p_x$tag]
    lappend STRIPES $xs $xgate
}
stage_half -1 out_n out_n skew_p in_p out_p
stage_half  1 out_p out_p skew_n in_n out_n

# rail: well, its tap, and the M2 strap that the sources and XMR drains meet
rect nwell -$S(half) [up 6.99] $S(half) [up 16.7]
ntap [expr {-$S(half) + 0.6}] [expr {$S(half) - 0.6}] $S(railtap)
rect m2 -$S(half) [lindex $S(rail) 0] $S(half) [lindex $S(rail) 1]
# vss: substrate tap and M2 strap
ptap [expr {-$S(half) + 0.6}] [expr {$S(half) - 0.6}] $S(vsstap)
rect m2 -$S(half) [lindex $S(vss) 0] $S(half) [lindex $S(vss) 1]

# ============================================================================
# vco_core: ring block
# ============================================================================
load vco_core
set XM {9 27 45 63}                 ;# stage centres, one XMR over each
set RX1 0.6                         ;# straps of the ring block span RX1..RX2
set RX2 71.4
# Ring tracks span the stages' outer stripes.
set TX1 [expr {[lindex $XM 0] - 7.85}]
set TX2 [expr {[lindex $XM end] + 7.85}]
# Ring tracks in phase order, 45 degrees apart, so that neighbours couple
# least; bottom to top.
set TRACKS {lo_i_p ring2_p lo_q_p ring4_p lo_i_n ring2_n lo_q_n ring4_n}
proc tracky {net} { return [expr {0.4 + $::TP * [lsearch -exact $::TRACKS $net]}] }
# the nets of each stage: in_p in_n skew_p skew_n out_p out_n
set RING {
    {ring4_n ring4_p lo_q_n  lo_q_p  lo_i_p  lo_i_n}
    {lo_i_p  lo_i_n  ring4_n ring4_p ring2_p ring2_n}
    {ring2_p ring2_n lo_i_p  lo_i_n  lo_q_p  lo_q_n}
    {lo_q_p  lo_q_n  ring2_p ring2_n ring4_p ring4_n}
}
set ROLES {in_p in_n skew_p skew_n out_p out_n}

foreach xm $XM nets $RING n {1 2 3 4} {
    box values 0 0 0 0
    getcell vco_stage child 0 0 parent $xm 0
    identify X$n
    foreach {x role} $STRIPES {
        set net [lindex $nets [lsearch -exact $ROLES $role]]
        via2s [expr {$xm + $x}] [tracky $net]
    }
}
foreach net $TRACKS {
    hw m3 $TX1 $TX2 [tracky $net] 0.3
}

# rail sources XMR1..4, 13 x 12.31u: drains down to the rail strap, sources
# up to the vdd strap, gates on one M1 bar (pctl)
set YR [up 19.0]                    ;# bottom edge of the rail sources
set YE [expr {$YR + 12.31}]         ;# their top edge
foreach xm $XM n {1 2 3 4} {
    mos XMR$n sg13_lv_pmos $xm $YE 12.31 0.13 13 top
    for {set k 0} {$k <= 13} {incr k} {
        if {$k % 2 == 0} { stub XMR$n $k [up 17.0] } else {
            stub XMR$n $k [expr {$YE + 1.8}]
            via 1 [colx XMR$n $k] [expr {$YE + 0.68}]
        }
    }
}
rect nwell 0.3 [expr {$YR - 0.31}] 71.7 [expr {$YE + 1.2}]
ntap 0.8 71.2 [expr {$YE + 0.6}]
rect m2 $RX1 [up 16.9] $RX2 [up 18.1]                  ;# rail
rect m2 -3.5 [expr {$YE + 0.5}] $RX2 [expr {$YE + 1.8}] ;# vdd
rect m2 -3.5 -10.5 $RX2 -9.45                          ;# vss
hw m1 0.0 [colx XMR4 13] [gatey XMR1] 0.16             ;# pctl
vw m1 0.0 30.0 [expr {[gatey XMR1] + 0.08}] 0.3
stack 1 3 0.0 30.0

# sleep state, the same on every stage
# XMSP (1/2u) pulls out_p high from the rail sources' well and XMSN pulls out_n
# low from below the stage, each through an M4 drop to the ring track at
# 5.5 um from the stage's centre. XMSP1 has its gate on vdd: lo_i_p is held
# low in sleep by X1's own pull-down, whose gate is ring4_p.
foreach xm $XM nets $RING n {1 2 3 4} {
    set xd [expr {$xm + 5.5}]
    mos XMSP$n sg13_lv_pmos [expr {$xd + 1.19}] 25.0 1 2 1 top
    stub XMSP$n 1 [expr {$YE + 1.8}]
    stack 2 4 $xd 24.5
    vw m4 $xd [tracky [lindex $nets 4]] 24.5 0.3
    via 3 $xd [tracky [lindex $nets 4]]
    if {$n == 1} {
        gatestrip XMSP$n [expr {$xd + 1.0}] [expr {$YE + 1.8}]
    } else {
        gatestrip XMSP$n [expr {$xd + 1.0}] 22.85
        via2s [expr {$xd + 1.0}] 23.0
    }

    set xd [expr {$xm - 5.5}]
    mos XMSN$n sg13_lv_nmos [expr {$xd + 0.255}] -12.3 1 0.13 1 bot
    stub XMSN$n 1 -10.0
    stack 2 4 $xd -11.8
    vw m4 $xd -11.8 [tracky [lindex $nets 5]] 0.3
    via 3 $xd [tracky [lindex $nets 5]]
    gatestrip XMSN$n [expr {$xd - 1.0}] -13.35
    via2s [expr {$xd - 1.0}] -13.2
}
hw m3 [expr {[lindex $XM 1] + 6.5}] [expr {[lindex $XM end] + 6.5}] 23.0 0.3   ;# en
hw m3 [expr {[lindex $XM 0] - 6.5}] [expr {[lindex $XM end] - 6.5}] -13.2 0.3 ;# en_b

# ============================================================================
# Risers: M4 verticals left of the ring block that join the channels, the
# ring block and the dummies
# ============================================================================
array set RX {en_b -4.4 en -5.0 pctl -5.6 vdd -6.2 vss -6.8 ptune -7.4
              ntune -8.0 srca -8.6 srcb -9.2 vmid -9.8}
# tie NET Y LAYER X: carry NET on LAYER (m2 or m3) from X to its riser at Y
proc tie {net y layer x} {
    set xr $::RX($net)
    hw $layer $x $xr $y 0.3
    if {$layer eq "m2"} { stack 2 4 $xr $y } else { via 3 $xr $y }
    lappend ::RY($net) $y
}
tie pctl 30.0 m3 0.0
tie en   23.0 m3 [expr {[lindex $XM 1] + 6.5}]
tie en_b -13.2 m3 [expr {[lindex $XM 0] - 6.5}]
tie vdd  [expr {$YE + 1.15}] m2 -3.5
tie vss  -9.975 m2 -3.5

# ============================================================================
# Control block: rows of devices, each over a channel of M3 tracks
# ============================================================================
# row CH X0 YE TYPE SUPPLY ITEMS places devices left to right from X0 with
# their gates on top and the top diffusion edge at YE. Items:
#   {mos NAME NF W L GATE {NET of each column}}
#   {group GATE W L {NAME DRAIN ?W?} ...}  single fingers on one gate bar,
#                                       all drain left and source (SUPPLY)
#                                       right; a finger may have its own W
# Each device has a gate strip on its left. The columns and gate strips are
# joined to the channel's tracks by channel, below.
proc row {ch x0 ye type supply items} {
    global STUBS GATES ROW
    set STUBS($ch) {}
    set GATES($ch) {}
    set x $x0
    foreach it $items {
        set c0 [expr {$x + 0.55}]
        if {[lindex $it 0] eq "mos"} {
            lassign $it - name nf w l gate cols
            set p [expr {$l + 0.38}]
            mos $name $type [expr {$c0 + $nf * $p / 2.0}] $ye $w $l $nf top
            for {set k 0} {$k <= $nf} {incr k} {
                lappend STUBS($ch) [list $name $k [lindex $cols $k]]
            }
            set first $name
            set last $name
        } else {
            lassign $it - gate w l
            set p [expr {$l + 0.38}]
            set first ""
            foreach f [lrange $it 4 end] {
                lassign $f name drain fw
                if {$fw eq ""} { set fw $w }
                mos $name $type [expr {$c0 + $p / 2.0}] $ye $fw $l 1 top
                lappend STUBS($ch) [list $name 0 $drain] [list $name 1 $supply]
                if {$first eq ""} { set first $name }
                set last $name
                set c0 [expr {[colx $name 1] + 0.62}]
            }
            hw m1 [colx $first 0] [colx $last 1] [gatey $first] 0.16
        }
        lappend GATES($ch) [list $first $x $gate]
        set x [expr {[colx $last [nf $last]] + 0.55}]
    }
    # supply tap along the row, above the gate bars, dropped to the channel
    # at the left end
    set ty [expr {$ye + 0.62}]
    if {$type eq "sg13_lv_nmos"} { ptap [expr {$x0 - 0.8}] $x $ty } else {
        ntap [expr {$x0 - 0.8}] $x $ty
    }
    via 1 [expr {$x0 - 0.6}] [expr {$ty + 0.08}]
    lappend STUBS($ch) [list tap [expr {$x0 - 0.6}] $supply [expr {$ty + 0.08}]]
    set ROW($ch) [list $x0 $x $ye]
}

# channel CH YTOP NETS: one M3 track for each of NETS, from YTOP down at a
# 0.8 um pitch; every stub and gate strip of the row meets its net's track
# in a via2, and a net with a riser is carried to it.
proc channel {ch ytop nets} {
    global STUBS GATES TY RX
    set i 0
    foreach net $nets {
        set TY($ch,$net) [expr {$ytop - 0.8 * $i}]
        set XS($net) {}
        incr i
    }
    foreach s $STUBS($ch) {
        lassign $s name k net y0
        set y $TY($ch,$net)
        if {$name eq "tap"} {
            set x $k
            vw m2 $x $y0 [expr {$y - 0.15}] 0.2
        } else {
            set x [colx $name $k]
            stub $name $k [expr {$y - 0.15}]
        }
        via2s $x $y
        lappend XS($net) $x
    }
    foreach s $GATES($ch) {
        lassign $s name xs net
        set y $TY($ch,$net)
        gatestrip $name $xs [expr {$y - 0.15}]
        via2s $xs $y
        lappend XS($net) $xs
    }
    foreach net $nets {
        set xs [lsort -real $XS($net)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        set ::TXS($ch,$net) $x1
        if {[info exists RX($net)]} {
            tie $net $TY($ch,$net) m3 $x1
        } else {
            hw m3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $TY($ch,$net) 0.3
        }
    }
}

# ----------------------------------------------------------------------------
# Row A (PMOS, in a vdd well): tuned unit current and pctl
# ----------------------------------------------------------------------------
# The control rows take fingers up to 10 um long (12 um for XMD, which
# copies the rail sources' fingers).
# XMPT (ptune diode) and XMPM (ntune copy) interdigitated A B B A, one
# finger of 10u each, all the same way round, so both have their centroid
# in the middle.
row A -30.9 33.0 sg13_lv_pmos vdd [list \
    [list group ptune 10 0.5 {XMPT_1 ptune} {XMPM_1 ntune} {XMPM_2 ntune} {XMPT_2 ptune}] \
    {mos XMD  2 12  0.13 pctl {pctl vdd pctl}} \
    {mos XMDO 1 2   0.13 en   {pctl vdd}} \
    {mos XMEP 1 8   0.13 en   {en_b vdd}}]
rect nwell -32.2 20.69 [expr {[lindex $ROW(A) 1] + 0.5}] 34.2
channel A 20.2 {vdd ptune ntune pctl en en_b}

# ----------------------------------------------------------------------------
# Row B (NMOS): tuning V-to-I inputs and the enable inverter
# ----------------------------------------------------------------------------
row B -21.9 14.8 sg13_lv_nmos vss {
    {mos XMVA 2 10 0.5 vctrl {ptune srca ptune}}
    {mos XMVB 2 10 0.5 vmid  {vdd srcb vdd}}
    {mos XMEN 1 4 0.13 en    {en_b vss}}
}
channel B 4.0 {vss ptune srca srcb vdd vctrl vmid en en_b}

# ----------------------------------------------------------------------------
# Row C (NMOS): band current sources, tuning tails, band switches, enable
# ----------------------------------------------------------------------------
# ntune group, common centroid about its middle: XMB0 and XMNT at both ends,
# then the 3.93u unit fingers B3 B2 B3 B1 B3 B2 B3 (XMB1..3 = 1, 2, 4 units).
# nbias group: XMTA XMTB XMF XMF XMTB XMTA.
row C -51.6 -3.6 sg13_lv_nmos vss {
    {group ntune 3.93 0.5 {XMB0_1 dactop 3.4} {XMNT_1 ntune 4} {XMB3_1 dac2} {XMB2_1 dac1}
                          {XMB3_2 dac2} {XMB1_1 dac0} {XMB3_3 dac2} {XMB2_2 dac1} {XMB3_4 dac2}
                          {XMNT_2 ntune 4} {XMB0_2 dactop 3.4}}
    {group nbias 2 0.5 {XMTA_1 srca} {XMTB_1 srcb} {XMF_1 ptune} {XMF_2 ptune}
                       {XMTB_2 srcb} {XMTA_2 srca}}
    {mos XMS1 1 5  0.5 band0 {dactop dac0}}
    {mos XMS2 1 10 0.5 band1 {dactop dac1}}
    {mos XMS3 2 10 0.5 band2 {dactop dac2 dactop}}
    {mos XMED 2 10 0.5 en    {pctl dactop pctl}}
}
channel C -14.4 {vss dactop dac0 dac1 dac2 ntune nbias srca srcb ptune band0 band1 band2 en pctl}
puts "ROWS A $ROW(A) B $ROW(B) C $ROW(C)"


# ----------------------------------------------------------------------------
# Long rsil resistors: straight segments in series
# ----------------------------------------------------------------------------
# Magic does not extract the generator's bent (snake) rsil as one resistor,
# so a long one is N straight segments of length L, 0.68 um apart, joined
# end to end by M1 jumpers; LVS adds up resistors in series. Segment 0 ends
# at the top; the last one at the top for even N, at the bottom for odd N.
# Returns {x of segment 0, top contact y, x of the last segment, its end y}.
proc rsil_chain {name x y n l} {
    device $name rsil $x $y w 0.5 l $l nx $n snake 0 vias 0 bar 0 guard 0
    set yt [expr {$y + $l / 2.0 + 0.2}]
    set yb [expr {$y - $l / 2.0 - 0.2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$x + ($i - ($n - 1) / 2.0) * 0.68}]
        set yj [expr {$i % 2 == 0 ? $yb : $yt}]
        rect m1 [expr {$xa - 0.23}] [expr {$yj - 0.105}] [expr {$xa + 0.68 + 0.23}] [expr {$yj + 0.105}]
    }
    set x0 [expr {$x - ($n - 1) / 2.0 * 0.68}]
    set xn [expr {$x + ($n - 1) / 2.0 * 0.68}]
    return [list $x0 $yt $xn [expr {$n % 2 == 0 ? $yt : $yb}]]
}

# ----------------------------------------------------------------------------
# XRV, 36 kohm: 44 segments of 60 um below channel C
# ----------------------------------------------------------------------------
lassign [rsil_chain XRV -30 -56.6 44 60] xa ya xb yb
stack 1 3 $xa $ya
vw m3 $xa $ya -27.2 0.3
tie srca -27.2 m3 $xa
stack 1 3 $xb $yb
tie srcb $yb m3 $xb

# ----------------------------------------------------------------------------
# XCK, 20 x 20 MIM: top plate pctl, bottom plate en_b; left of rows A and B
# ----------------------------------------------------------------------------
device XCK cap_cmim -44.5 10 w 20 l 20
# a hook from a plate's via4 at (x, y) down or up to a channel's track
proc hook {ch net x y} {
    set ty $::TY($ch,$net)
    vw m4 $x $y $ty 0.3
    via 3 $x $ty
    hw m3 $x $::TXS($ch,$net) $ty 0.3
}
rect m6 -36.0 15.18 -31.78 16.82
topvia -32.6 16.0
via 4 -32.6 16.0
hook A pctl -32.6 16.0
rect m5 -34.0 1.7 -32.3 2.3
via 4 -32.6 2.0
hook B en_b -32.6 2.0

# ============================================================================
# vco_lo_dummy: the mixer LO input replica, one under each stage
# ============================================================================
load vco_lo_dummy
# XC1 8 x 8 MIM at the origin: top plate (lo) hooked up on TopMetal1 to a
# TopVia1 and via4, which the core's M4 drop meets; bottom plate (gate) on
# an M5 tab down to a via stack
device XC1 cap_cmim 0 0 w 8 l 8
rect m6 -0.82 3.0 0.82 6.62
topvia 0 5.8
via 4 0 5.8
rect m5 -0.3 -5.45 0.3 -4.6
stack 1 5 0 -5.3
# XM1, one 8u finger: every column on vss
mos XM sg13_lv_nmos 0 -6.2 8 0.13 1 top
vw m1 0 [gatey XM] -5.3 0.3
ptap -0.8 0.8 -15.0
for {set k 0} {$k <= 1} {incr k} {
    stub XM $k -15.2
    via 1 [colx XM $k] -14.92
}
rect m2 -9.05 -15.2 8.5 -14.6
vw m2 -8.9 -15.2 9.0 0.3               ;# up to the ring block's vss strap
# XR1, 20 kohm: 25 segments of 58.8 um; gate end on top, vmid end below
lassign [rsil_chain XR1 0 -45.6 25 58.8] xa ya xb yb
stack 1 3 $xa $ya
vw m3 $xa $ya -5.3 0.3
hw m3 $xa 0 -5.3 0.3
via 1 $xb $yb
vw m2 $xb $yb -76.15 0.3

load vco_core
set DUMMY {ring2_p ring2_n ring4_p ring4_n}
foreach xm $XM net $DUMMY n {1 2 3 4} {
    box values 0 0 0 0
    getcell vco_lo_dummy child 0 0 parent $xm -18.5
    identify XD$n
    via 3 $xm [tracky $net]
    vw m4 $xm -12.7 [tracky $net] 0.3
}
tie vmid -94.5 m2 [expr {[lindex $XM end] + 8.16 + 0.15}]

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
foreach net [lsort [array names RY]] {
    set ys [lsort -real $RY($net)]
    vw m4 $RX($net) [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
}

# ----------------------------------------------------------------------------
# Ports, each labelled once on metal
# ----------------------------------------------------------------------------
foreach net {lo_i_p lo_i_n lo_q_p lo_q_n} {
    set y [tracky $net]
    pin $net m3 [expr {$TX2 - 0.3}] [expr {$y - 0.15}] $TX2 [expr {$y + 0.15}]
}
pin vdd m2 -3.5 [expr {$YE + 0.5}] -3.0 [expr {$YE + 1.8}]
pin vss m2 -3.5 -10.5 -3.0 -9.45
# inputs: a stub from the left end of their channel track
foreach {ch net} {B vctrl B vmid B en C nbias C band0 C band1 C band2} {
    set x [expr {[lindex $ROW($ch) 0] - 1.5}]
    set y $TY($ch,$net)
    hw m3 $x $TXS($ch,$net) $y 0.3
    pin $net m3 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------
# Magic's rules are a quick pre-check (they flag the TopMetal1 hooks of the
# MIM top plates, MIM.e, which the kit's KLayout deck accepts).
select top cell
drc style drc(full)
drc check
drc catchup
puts "Magic DRC: [drc list count total] errors"
if {[info exists env(DRCWHY)]} {
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] at [lrange $boxes 0 2]" }
}
set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
writeall force {*}$cells
gds write vco_core.gds
quit -noprompt
