# DEVRA core layout, drawn by Magic in batch into build/layout/core.gds.

set OUT [file join [file dirname [file dirname [file normalize [info script]]]] build layout]
file mkdir $OUT
cd $OUT

set PDK $::env(PDK_ROOT)/ihp-sg13g2
# npn13G2 from the kit's cells (the deck refuses Magic's npn); the rest from Magic's generators
gds readonly true
gds read $PDK/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create core
load core -silent
units microns           ;# um throughout, origin at the core's lower-left corner
snap internal

# ---------------------------------------------------------------- procedures
proc um {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# a via of n x n cuts centred at x y, both metals around it: 0.03 um past the
# cut area sideways and 0.08 um (end cap) above and below. Metal painted over a
# contact breaks it in Magic, so the cut areas are painted last (flushvias).
array set VBOT {via1 m1 via2 m2 via3 m3 via4 m4}
array set VTOP {via1 m2 via2 m3 via3 m4 via4 m5}
set ::VIAS {}
proc V {via x y {n 1}} {
    set h [expr {0.10 + 0.21 * ($n - 1)}]
    foreach m [list $::VBOT($via) $::VTOP($via)] {
        R $m [expr {$x-$h-0.03}] [expr {$y-$h-0.08}] [expr {$x+$h+0.03}] [expr {$y+$h+0.08}]
    }
    lappend ::VIAS [list $via [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]]
}
proc flushvias {} {
    foreach v {via1 via2 via3 via4 via5} {
        foreach c $::VIAS { if {[lindex $c 0] eq $v} { R {*}$c } }
    }
}
# stacked vias from metal `from` up to metal `to`+1 at x y; the metals between
# get a pad of minimum area (0.3 x 0.5 um)
proc VS {from to x y {n 1}} {
    for {set k $from} {$k <= $to} {incr k} {
        V via$k $x $y $n
        if {$k > $from} { R m$k [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}] }
    }
}
# TopMetal1 down to Metal4 at x y: TopVia1 (on the list of cuts), its Metal5 pad, Via4
proc topvia {x y} {
    lappend ::VIAS [list via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]]
    R m5 [expr {$x-0.41}] [expr {$y-0.41}] [expr {$x+0.41}] [expr {$y+0.41}]
    V via4 $x $y
}
# place cell `c` with its origin at x y (orientation o), named `name`
proc place {c name x y {o 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $c $o child 0 0 parent [um $x] [um $y]
    identify $name
}
# a kit device from Magic's generator; returns the cell name
proc dev {type args} {
    set key "$type $args"
    if {![info exists ::DEV($key)]} {
        set c [magic::gencell_makecell sg13g2::$type {*}$args]
        set ::DEV($key) $c
        # read its outline and terminal labels now, in its own coordinates
        load $c -silent
        units microns
        select top cell
        set ::BB($c) [box values]
        foreach name {D S G B D0 S1 D2 C1 C2 R1 R2} {
            box values -999 -999 -999 -999
            findlabel $name
            set b [box values]
            if {[lindex $b 0] != -999} { set ::LAB($c,$name) [lrange $b 0 1] }
        }
        load core -silent
        units microns
    }
    return $::DEV($key)
}
# a MOS from Magic's generator, W per finger w and L l (um), nf fingers
# (their gates joined if more than one), no vias or guard ring of its own;
# opts: {botc 0} drops the bottom gate contact (all but the DAC's unit array)
proc mos {type w l nf {opts {botc 0}}} {
    return [dev $type w $w l $l nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}[expr {$nf > 1 ? {conn_gates 1} : {}}] {*}$opts]
}
# label a port on metal in the top cell
set ::portn 0
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make [incr ::portn]
}
# label an inner net on metal in the top cell, for probes: a label, not a port
proc netlabel {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3 0 0 0 c $layer
}
# a tap ring (contacts, diffusion, M1) on the box edges: ctype/dtype psc/psd
# (p+ in the substrate), hvpsc/hvpsd, nsc/nsd or hvnsc/hvnsd
# (n+ in a well); with wellm > 0, in an n-well wellm past the ring
proc ring {ctype dtype x1 y1 x2 y2 {wellm 0}} {
    if {$wellm > 0} { R nwell [expr {$x1-$wellm}] [expr {$y1-$wellm}] [expr {$x2+$wellm}] [expr {$y2+$wellm}] }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    tech unlock *
    sg13g2::guard_ring_draw $ctype $dtype
    tech revert
}
proc pring {x1 y1 x2 y2} { ring psc psd $x1 $y1 $x2 $y2 }
# a straight tap bar from x1 to x2 at y, drawn as guard_ring_draw draws a side
proc tapbar {ctype dtype x1 x2 y} {
    tech unlock *
    R m1 $x1 [expr {$y-0.08}] $x2 [expr {$y+0.08}]
    R $ctype [expr {$x1+0.3}] [expr {$y-0.08}] [expr {$x2-0.3}] [expr {$y+0.08}]
    R $dtype [expr {$x1-0.07}] [expr {$y-0.15}] [expr {$x2+0.07}] [expr {$y+0.15}]
    tech revert
}
# a cell's bounding box and its labels, in its own coordinates (um), as dev read them
proc bb {c} { return $::BB($c) }
proc lab {c name} { return $::LAB($c,$name) }
proc hw {c} { set b [bb $c]; return [expr {([lindex $b 2]-[lindex $b 0])/2.0}] }
# a horizontal line of width w at y from x1 to x2
proc hline {layer y x1 x2 {w 0.3}} { R $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
# an M1 tie 0.16 um wide at x from y1 to y2 (a source stripe to its ring)
proc tie {x y1 y2} { R m1 [expr {$x-0.08}] [expr {min($y1,$y2)}] [expr {$x+0.08}] [expr {max($y1,$y2)}] }
# stripes of an nf-finger device of length l: k = 0..nf, even = drain
proc stripe {nf l k} { set p [expr {$l+0.38}]; return [expr {($k - $nf/2.0)*$p}] }
# a via1 on every stripe of an nf-finger device of length l at x y: sources
# (odd k) at y+dy, drains (even k) at y-dy; all at y+dy if all
proc stripevias {x y nf l dy {all 0}} {
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + [stripe $nf $l $k]}]
        if {$k % 2 || $all} { V via1 $xs [expr {$y+$dy}] } else { V via1 $xs [expr {$y-$dy}] }
    }
}
# M3 verticals are recorded with their net (where known), so that a line can
# step aside from another net's, or lie on its own net's
proc m3v {x y1 y2 {w 0.4} {net ""}} {
    R m3 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}]
    lappend ::M3SEG [list $x [expr {min($y1,$y2)-0.2}] [expr {max($y1,$y2)+0.2}] $net]
}
proc freex {x y1 y2 {step 0.5} {tries 12} {net ""}} {
    set lo [expr {min($y1,$y2)}]; set hi [expr {max($y1,$y2)}]
    set hit {}
    for {set t 0} {$t < 2*$tries} {incr t} {
        set hit {}; set snap {}
        foreach sg $::M3SEG {
            lassign $sg sx sl sh sn
            if {abs($sx-$x) < 0.85 && $sl < $hi && $sh > $lo} {
                if {$net ne "" && $sn eq $net} { set snap $sx } else { set hit $sg; break }
            }
        }
        if {$hit eq {}} {
            if {$snap eq {} || $snap == $x} { return $x }
            set x $snap
            continue
        }
        set x [expr {$x + $step}]
    }
    error "no free M3 track near $x ($y1..$y2): $hit"
}
set ::M3SEG {}
# an M3 line at x from y to yl (as m3v), ending in `via` at yl: via2 onto an
# M2 line, via3 onto an M4 line (n x n cuts)
proc m3to {via x y yl {w 0.4} {net ""} {n 1}} {
    m3v $x $y $yl $w $net
    V $via $x $yl $n
}
# a device terminal at (x, y) taken down or up on M3 to the M2 line at yl
proc drop {x y yl {net ""}} {
    VS 1 2 $x $y
    m3to via2 $x $y $yl 0.26 $net
}
# a gate contact at (x, gy): M1 up 0.35 um off the stripes, for a via1 at gy+0.35
proc gstub {x gy} { R m1 [expr {$x-0.13}] [expr {$gy-0.1}] [expr {$x+0.13}] [expr {$gy+0.53}] }
# a gate at (x, gy) to the M2 line at yl
proc gate {x gy yl {net ""}} {
    gstub $x $gy
    drop $x [expr {$gy+0.35}] $yl $net
}

# Magic writes rppd without its EXTBlock (111/0) and has no such layer: a
# marker cell holding that layer over an rppd of width w and length l (the
# outline of the kit's own rppd: pSD 0.18 um and SalBlock 0.2 um past the body,
# heads 0.43 um long), written by KLayout's Python and read readonly like the
# npn. Returns the marker cell's name; place it at the rppd's origin.
proc extblock {w l} {
    set name [format "extblock_rppd_%dx%d" [expr {round($w*1000)}] [expr {round($l*1000)}]]
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set hx [expr {$w/2.0}]
    set hy [expr {round($l/0.01)*0.005}]   ;# Magic's 5 nm grid
    exec $py -c "import klayout.db as db
L = db.Layout(); L.dbu = 0.001; c = L.create_cell('$name'); k = L.layer(111, 0)
r = db.Region(db.DBox(-$hx-0.18, -$hy-0.61, $hx+0.18, $hy+0.61).to_itype(L.dbu))
r += db.Region(db.DBox(-$hx-0.2, -$hy, $hx+0.2, $hy).to_itype(L.dbu))
c.shapes(k).insert(r.merged()); L.write('$name.gds')"
    gds read $name.gds
    return $name
}

# ---------------------------------------------------------------- devices
# npn13G2 Nx=1 from the kit's cell: origin at the emitter centre.
# E on M1/M2 (-0.925..0.925, -0.785..0.77), B on the M1 bar y -1.26..-1.02,
# C on the M1 bar y 1.01..1.25; outline (pSD) +-3.35 x -3.33..3.78.
set NPN npn13G2
# emitter unit RE: rsil w 1 l 4.5 (40 ohm), heads (M1+via1+M2) at y +-2.45
set RSE [dev rsil w 1 l 4.5 m 1 nx 1 guard 0 bar 0]
# base stopper RB: rsil w 1 l 10.24 (80 ohm), heads at y +-5.32
set RSB [dev rsil w 1 l 10.24 m 1 nx 1 guard 0 bar 0]
load core

# ---------------------------------------------------------------- row
# Four gain-cell sites at the lines' tap pitch (R23), b pins on the bottom edge
# and c pins on the top edge; in each site the cell's four HBTs and one replica
# HBT in a row, each over its own emitter unit, replica left in sites 1 and 3,
# right in 2 and 4 (R C | C R | R C | C R), so the replica's centroid is the cells'.
# M1 inside devices, M2 straps, M3 verticals and the row's buses, M4 the DAC's
# buses, M5/TopMetal1 CREF.
set PITCH 100.0        ;# the lines' tap pitch (R23)
set X0    27.0         ;# site 1 centre (its guard ring and the vss pin reach x = 0)
set YQ    25.0         ;# HBT emitter centres
set HTOP  91.5         ;# top edge (c pins), set by the DAC beside the row
set VSSB  {3.0 9.0}    ;# vss bus (M3)
set VBB   {35.0 37.0}  ;# vbias bus (M3): the replica's and the cells' base node, MF's source (R31)
set REPCB {35.3 36.7}  ;# repc bus (M4, R31): the replica's collectors, fed through RCR,
                       ;# over the vbias bus, which shields the c straps from it
set VBN   0.24         ;# the vbias bus narrowed by this on each side where a c strap
                       ;# crosses (xc +- 3 um): takes off the repc bus's fringe to the
                       ;# strap (0.068 fF), so each tap keeps its C_ce (42.85 fF, the
                       ;# value the lines are synthesised from, run LY2)
set YRCJ  33.4         ;# the replica's collector steps up to M4 here, under the vbias bus
set QP    8.0          ;# HBT pitch in a site
set XRB   18.0         ;# base stopper, opposite the replica
set XRR   20.0         ;# replica HBT, left (sites 1, 3) or right (2, 4)

# an M2 strap (half-width hw) at x from yt down to the vss bus, via2 onto it
proc tovss {x yt hw} {
    set yb [lindex $::VSSB 1]
    R m2 [expr {$x-$hw}] [expr {$yb-1.0}] [expr {$x+$hw}] $yt
    V via2 $x [expr {$yb-0.6}]
}
# the npn's base bar (M1, y-1.26..-1.02) and collector bar (M1, y+1.01 to
# y+top: 1.25 is the cell's own bar, 2.2 widened for a via1 above it), x1 to x2
proc bbar {x1 x2 y} { R m1 $x1 [expr {$y-1.26}] $x2 [expr {$y-1.02}] }
proc cbar {x1 x2 y {top 1.25}} { R m1 $x1 [expr {$y+1.01}] $x2 [expr {$y+$top}] }
proc hbt {name x} {
    global NPN RSE YQ
    place $NPN $name $x $YQ
    # emitter unit under it: top head at YQ-5, bottom head at YQ-9.9
    place $RSE ${name}_re $x [expr {$YQ - 7.45}]
    R m2 [expr {$x-0.43}] [expr {$YQ-5.1}] [expr {$x+0.43}] [expr {$YQ-0.6}]
    # bottom head down to the vss bus
    tovss $x [expr {$YQ-9.8}] 0.43
}

for {set k 1} {$k <= 4} {incr k} {
    set xc [expr {$X0 + ($k-1)*$PITCH}]
    # replica left in odd sites, right in even ones; RB on the other side
    set s [expr {($k % 2) ? -1 : 1}]
    set xr [expr {$xc + $s*$XRR}]
    set xb [expr {$xc - $s*$XRB}]
    # cell HBTs
    foreach i {1 2 3 4} dx {-12 -4 4 12} { hbt g${k}_q$i [expr {$xc+$dx}] }
    hbt r${k}_q [expr {$xr}]
    # base line bi: the four B bars and RB's top head
    set xl [expr {min($xc-12.975, $xb-0.5)}]
    set xh [expr {max($xc+12.975, $xb+0.5)}]
    bbar $xl $xh $YQ
    # RB: top head at the base line, bottom head to the b pin
    place $RSB g${k}_rb $xb [expr {$YQ - 1.14 - 5.32}]
    R m2 [expr {$xb-0.43}] 1.0 [expr {$xb+0.43}] [expr {$YQ-1.14-5.32-5.2}]
    R m2 [expr {min($xb,$xc)-0.5}] 0.0 [expr {max($xb,$xc)+0.5}] 1.5
    pin b$k m2 [expr {$xc-0.5}] 0.0 [expr {$xc+0.5}] 1.5
    # collector line: the four C bars, widened above them, M2 to the c pin
    cbar [expr {$xc-12.925}] [expr {$xc+12.925}] $YQ 2.2
    V via1 $xc [expr {$YQ+1.7}] 2
    R m2 [expr {$xc-0.5}] [expr {$YQ+1.2}] [expr {$xc+0.5}] $HTOP
    pin c$k m2 [expr {$xc-0.5}] [expr {$HTOP-1.5}] [expr {$xc+0.5}] $HTOP
    # replica (R31): the B bar out on its outer side and up to the vbias bus;
    # the C bar out on its inner side, up to M4 under the vbias bus and onto
    # the repc bus over it; no device moves, so the centroid stays the cells'
    set xo [expr {$xr + $s*2.0}]
    set xi [expr {$xr - $s*2.0}]
    bbar [expr {min($xr,$xo)-0.3}] [expr {max($xr,$xo)+0.3}] $YQ
    R m1 [expr {$xo-0.3}] [expr {$YQ-1.26}] [expr {$xo+0.3}] [expr {$YQ+2.4}]
    V via1 $xo [expr {$YQ+2.0}]
    R m2 [expr {$xo-0.3}] [expr {$YQ+1.8}] [expr {$xo+0.3}] [lindex $VBB 1]
    V via2 $xo [expr {[lindex $VBB 0]+1.0}]
    cbar [expr {min($xr,$xi)-0.3}] [expr {max($xr,$xi)+0.3}] $YQ
    R m1 [expr {$xi-0.4}] [expr {$YQ+1.01}] [expr {$xi+0.4}] [expr {$YQ+2.6}]
    V via1 $xi [expr {$YQ+2.0}] 2
    R m2 [expr {$xi-0.4}] [expr {$YQ+1.6}] [expr {$xi+0.4}] [expr {$YRCJ+0.4}]
    VS 2 3 $xi $YRCJ 2
    R m4 [expr {$xi-0.4}] [expr {$YRCJ-0.4}] [expr {$xi+0.4}] [lindex $REPCB 1]
    # guard ring around the site, tied down to the vss bus
    pring [expr {$xc-25}] 11.0 [expr {$xc+25}] 31.0
    foreach dx {-24.5 24.5} {
        V via1 [expr {$xc+$dx}] 11.0
        tovss [expr {$xc+$dx}] 11.2 0.3
    }
}

# the vbias pin at the row's right end: the vbias bus itself (no series
# resistor since issue 11, for the low-frequency match; design notes), down
# on M2 to the bottom edge
set xs [expr {$X0 + 3*$PITCH + 35.0}]
R m2 [expr {$xs-0.5}] 0.0 [expr {$xs+0.5}] [lindex $VBB 1]
V via2 $xs [expr {[lindex $VBB 0]+1.0}]
pin vbias m2 [expr {$xs-0.5}] 0.0 [expr {$xs+0.5}] 1.5

# buses along the row: vss (M3) into the DAC's vss rail and up to its vss
# bus; vbias (M3, narrowed under each c strap) to the buffer's RSK; repc (M4,
# over vbias) to RCR. The DAC's iout bus (M4) no longer meets vbias: it is
# the idac pin (R31).
set XD [expr {$X0 + 3*$PITCH + 50.0}]   ;# the DAC's left edge, past the vbias pin
R m3 [expr {$X0-27}] [lindex $VSSB 0] [expr {$XD-1.0}] [lindex $VSSB 1]
pin vss m3 [expr {$X0-27}] [lindex $VSSB 0] [expr {$X0-25}] [lindex $VSSB 1]
set xv [expr {$X0-23}]
for {set k 1} {$k <= 4} {incr k} {
    set xc [expr {$X0 + ($k-1)*$PITCH}]
    R m3 $xv [lindex $VBB 0] [expr {$xc-3.0}] [lindex $VBB 1]
    R m3 [expr {$xc-3.0}] [expr {[lindex $VBB 0]+$VBN}] [expr {$xc+3.0}] [expr {[lindex $VBB 1]-$VBN}]
    set xv [expr {$xc+3.0}]
}
R m3 $xv [lindex $VBB 0] [expr {$XD-3.1}] [lindex $VBB 1]

# ---------------------------------------------------------------- vbias buffer
# xschem/vbuf.sch (R31), over the buses between site 4 and the DAC, in one p+
# ring (x 334 to 375.6, y 38.3 to 50.6), left to right: RCR (rppd, upright),
# MF (sg13_hv_nmos, 16 fingers of 5 um, in an hv p+ ring of its own: the
# thick oxide's ring), RSK (rppd, upright). MF carries about 1.5 mA into the
# vbias bus's 76 pF, so it stands just over the bus: its sources (the even
# stripes, four via1 each) on an M2 plate as wide as the device, straight down
# onto the bus (via2 rows over 13 um); its drains (odd stripes, four via1
# each) on an M2 strap with via2 rows to an M3 plate carried right into the
# DAC's vddh riser; its gate bar up on M2 to the rep line (M3). RCR's top head
# on an M2 plate to the rep line, which ends on the rep drop; RCR's bottom
# head down on a 5.9 um M2 plate to the repc bus; RSK's bottom head down to
# the vbias bus, its top head to the vss drop (which also ties the ring).
# rep, vbias and idac leave on M2 side by side at the bottom edge (rep and
# idac are joined outside the core). (The first cut was an npn13G2 follower;
# its transients failed in simulation, xschem/vbuf.sch.)
set XM 352.0  ;  set YM 43.3          ;# MF's centre
set XRREP 367.0                       ;# the rep drop (M2, 2 um) to its pin
set XIDAC [expr {$XD-6.0}]            ;# the idac drop (M2) from the iout bus to its pin
set XBVSS 373.5                       ;# the buffer's vss drop (M2) to the vss bus
set YREP {46.9 48.9}                  ;# the rep plate (M2) and line (M3)
# an rppd w x l upright at x yc with its EXTBlock marker; returns the M2 strip
# centres of its bottom and top heads (the kit generator's heads: l/2 + 0.24)
proc rppdup {name w l x yc} {
    set c [dev rppd w $w l $l m 1 nx 1 guard 0 bar 0]
    place $c $name $x $yc
    place [extblock $w $l] ${name}_x $x $yc
    set hc [expr {$l/2.0 + 0.24}]
    return [list [expr {$yc-$hc}] [expr {$yc+$hc}]]
}
# a rectangle of via cuts (painted last, as V's), the metals around it set by the caller
proc VR {via x1 y1 x2 y2} { lappend ::VIAS [list $via $x1 $y1 $x2 $y2] }
pring 334.0 38.3 375.6 50.6
# MF: 16 fingers of 5/0.45 um, stripes 0.83 um apart (-6.64 to 6.64), the gate
# bar (M1) 2.625 um over the centre; its hv ring 0.7 um round it, tied on M1
# to the buffer's ring below it
set MFB [mos sg13_hv_nmos 5 0.45 16]
place $MFB xbuf_mf $XM $YM
lassign [bb $MFB] bx1 by1 bx2 by2
set r [list [expr {$XM+$bx1-0.7}] [expr {$YM+$by1-0.7}] [expr {$XM+$bx2+0.7}] [expr {$YM+$by2+0.7}]]
ring hvpsc hvpsd {*}$r
foreach dx {-6.0 6.0} { R m1 [expr {$XM+$dx-0.15}] 38.3 [expr {$XM+$dx+0.15}] [lindex $r 1] }
foreach dy {0.5 1.0 1.5 2.0} { stripevias $XM $YM 16 0.45 $dy }
set xl [expr {$XM-6.77}]  ;  set xh [expr {$XM+6.77}]
# sources: the M2 plate down onto the vbias bus, via2 rows over the bus
R m2 $xl [expr {[lindex $VBB 0]+0.15}] $xh [expr {$YM-0.3}]
VR via2 [expr {$xl+0.2}] [expr {[lindex $VBB 0]+0.35}] [expr {$xh-0.2}] [expr {[lindex $VBB 1]-0.3}]
# drains: the M2 strap, via2 rows to the M3 plate, which runs into the vddh riser
R m2 $xl [expr {$YM+0.3}] $xh [expr {$YM+2.2}]
R m3 $xl [expr {$YM+0.3}] [expr {$XD+1.3}] [expr {$YM+2.2}]
VR via2 [expr {$xl+0.2}] [expr {$YM+0.5}] [expr {$xh-0.2}] [expr {$YM+2.0}]
# gate: a via1 on the gate bar between every other pair of stripes, an M2
# plate from them up to the rep line, a via2 row onto it
set gy [expr {$YM+2.625}]
for {set k 1} {$k < 16} {incr k 2} {
    set xg [expr {$XM + [stripe 16 0.45 $k] + 0.415}]
    gstub $xg $gy
    V via1 $xg [expr {$gy+0.35}]
}
R m2 [expr {$XM+[stripe 16 0.45 1]+0.415-0.13}] [expr {$gy+0.17}] [expr {$XM+[stripe 16 0.45 15]+0.415+0.13}] [lindex $YREP 1]
VR via2 [expr {$XM-5.5}] [expr {[lindex $YREP 0]+0.2}] [expr {$XM+5.5}] [expr {[lindex $YREP 1]-0.2}]
# RCR (6 x 6.84 um, rep to repc): its top head under the rep plate
set XRCR 339.4
lassign [rppdup xbuf_rcr 6 6.84 $XRCR 43.43] yb yt
# bottom head: an M2 plate 5.86 um wide down to just over the vbias bus, via2
# and via3 rows onto an M3 pad there, M4 down onto the repc bus
set yv [expr {[lindex $VBB 1]+0.3}]
R m2 [expr {$XRCR-2.93}] $yv [expr {$XRCR+2.93}] [expr {$yb+0.185}]
R m3 [expr {$XRCR-2.93}] $yv [expr {$XRCR+2.93}] [expr {$yv+1.4}]
R m4 [expr {$XRCR-2.93}] [lindex $REPCB 0] [expr {$XRCR+2.93}] [expr {$yv+1.4}]
VR via2 [expr {$XRCR-2.7}] [expr {$yv+0.2}] [expr {$XRCR+2.7}] [expr {$yv+0.6}]
VR via3 [expr {$XRCR-2.7}] [expr {$yv+0.8}] [expr {$XRCR+2.7}] [expr {$yv+1.2}]
# the repc bus: from site 1's replica to site 4's, past RCR's plate
R m4 [expr {$X0-20}] [lindex $REPCB 0] [expr {$X0 + 3*$PITCH + $XRR - 2.0 + 1.0}] [lindex $REPCB 1]
# rep: an M2 plate on RCR's top head, an M3 line from it over MF's gate plate
# to the rep drop, via2 rows at both ends
R m2 [expr {$XRCR-2.93}] [expr {$yt-0.185}] [expr {$XRCR+2.93}] [lindex $YREP 1]
VR via2 [expr {$XRCR-2.7}] [expr {[lindex $YREP 0]+0.2}] [expr {$XRCR+2.7}] [expr {[lindex $YREP 1]-0.2}]
R m3 [expr {$XRCR-2.93}] [lindex $YREP 0] [expr {$XRREP+1.0}] [lindex $YREP 1]
R m2 [expr {$XRREP-1.0}] 0.0 [expr {$XRREP+1.0}] [lindex $YREP 1]
VR via2 [expr {$XRREP-0.8}] [expr {[lindex $YREP 0]+0.2}] [expr {$XRREP+0.8}] [expr {[lindex $YREP 1]-0.2}]
pin rep m2 [expr {$XRREP-1.0}] 0.0 [expr {$XRREP+1.0}] 1.5
# RSK (3 x 6.9 um, vbias to vss): bottom head down onto the vbias bus, top
# head on M2 to the vss drop
set XRSK 371.0
lassign [rppdup xbuf_rsk 3 6.9 $XRSK 45.0] yb yt
R m2 [expr {$XRSK-1.43}] [expr {[lindex $VBB 0]+0.15}] [expr {$XRSK+1.43}] [expr {$yb+0.185}]
VR via2 [expr {$XRSK-1.2}] [expr {[lindex $VBB 0]+0.35}] [expr {$XRSK+1.2}] [expr {[lindex $VBB 1]-0.3}]
R m2 [expr {$XRSK+0.8}] [expr {$yt-0.185}] [expr {$XBVSS+0.5}] [expr {$yt+0.3}]
R m2 [expr {$XBVSS-0.5}] [expr {[lindex $VSSB 1]-1.0}] [expr {$XBVSS+0.5}] [expr {$yt+0.3}]
V via2 $XBVSS [expr {[lindex $VSSB 1]-0.6}] 2
V via1 $XBVSS 38.3

# ---------------------------------------------------------------- DAC
# dac5 beside the row (x >= XD). Bottom to top: supply rails (M2), the six
# level shifters, the iout and vss buses (M4), the switch row, the eight
# cell-node buses (M4), the unit array with CREF beside it, the vddh line (M4).
# Columns, left to right: the fixed cell F (MSF, MDF over XLF, R26), then
# cells 4 3 2 1 0 h, each its switch pair over its lshv.
set YR_VDDH {1.0 2.0}  ;  set YR_VDD {2.4 3.4}  ;  set YR_VSS {3.8 4.8}
set YL_LOW  {inb 5.6 outb 6.3 out 7.0}          ;# lshv drain tracks (M2)
set YL_HIGH {in 14.95 inb 15.65 out 16.35 outb 17.05 vss 17.75}  ;# lshv gate tracks (M2); vss: MK's gate
set YLSH 11.0          ;# lshv device centres
set YB_VSS 18.6  ;  set YB_IOUT 20.0            ;# M4 buses under the switches
set YSW 26.5           ;# switch centres
set YBUS {ckf 31.5 ck4 32.5 ck3 33.5 ck2 34.5 ck1 35.5 ck0 36.5 ckh 37.5 vg 38.5}
set YVDDH 90.3         ;# vddh line (M4) over the array and CREF
set COLS {F 4 3 2 1 0 h}   ;# columns left to right, each as wide as it needs

# the row's vss into the DAC's vss rail and vss bus; the iout bus down to
# the idac pin (M2 under the vss bus), no longer into vbias (R31)
V via2 [expr {$XD-1.5}] [expr {([lindex $YR_VSS 0]+[lindex $YR_VSS 1])/2}] 2
m3to via3 [expr {$XD-1.5}] [lindex $VSSB 1] $YB_VSS 0.8 "" 2
R m2 [expr {$XIDAC-0.6}] 0.0 [expr {$XIDAC+0.6}] [expr {$YB_IOUT+0.4}]
VS 2 3 $XIDAC $YB_IOUT 2
pin idac m2 [expr {$XIDAC-0.6}] 0.0 [expr {$XIDAC+0.6}] 1.5

# --- unit array: 16u/1u ng=4 sg13_hv_pmos units one by one (MR, MF, MU),
# the quarter (MFQ, one finger) and the half (MH, two fingers) in the same
# slots; 10 x 6 active slots in a ring of dummies (gate, source, drain on vddh),
# every cell placed in point-symmetric pairs about the array's centre.
set UNIT  [mos sg13_hv_pmos 4 1 4 {}]
set UNITQ [mos sg13_hv_pmos 4 1 1 {}]
set UNITH [mos sg13_hv_pmos 4 1 2 {}]
set PX 6.6  ;  set PY 5.6  ;  set NXA 12  ;  set NYA 8
set XA [expr {$XD + 40.0}]   ;# slot (0, *) centre
set YA 44.0                  ;# slot (*, 0) centre
# drain net of each group, and the M3 track offset of each net in a slot
array set GNET {MR vg MF ckf MFQ ckf MU0 ck0 MU1 ck1 MU2 ck2 MU3 ck3 MU4 ck4 MH ckh}
array set TRK {vg -2.07 ckf -2.8 ck0 -1.2 ck1 -0.4 ck2 0.4 ck3 1.2 ck4 2.0 ckh 2.8}
# pairs of slots, nearest the centre first; groups spread over the radii
set pairs {}
for {set j 1} {$j <= 3} {incr j} { for {set i 1} {$i <= 10} {incr i} {
    set d [expr {hypot(($i-5.5)*$PX, ($j-3.5)*$PY)}]
    lappend pairs [list $d $i $j [expr {11-$i}] [expr {7-$j}]]
} }
set pairs [lsort -real -index 0 $pairs]
# (group of the first slot, group of the mirror slot, pairs wanted)
set want {{MU4 MU4 8} {MU3 MU3 4} {MU2 MU2 2} {MU1 MU1 1} {MR MR 2} {MF MF 11} {MU0 MF 1} {MH MFQ 1}}
set order {}
foreach g $want {
    lassign $g a b n
    for {set k 0} {$k < $n} {incr k} { lappend order [list [expr {($k+0.5)/$n}] $a $b] }
}
set order [lsort -real -index 0 $order]
foreach p $pairs o $order {
    lassign $p d i j i2 j2
    set SLOT($i,$j) [lindex $o 1]
    set SLOT($i2,$j2) [lindex $o 2]
}
proc sx {i} { return [expr {$::XA + $i*$::PX}] }
proc sy {j} { return [expr {$::YA + $j*$::PY + ($j >= 4 ? 1.6 : 0.0)}] }
set gcount [dict create]
set tracks [dict create]     ;# net -> list of {x ytop}
for {set j 0} {$j < $NYA} {incr j} {
    set y [sx 0]; set y [sy $j]
    # the row's source strap (M2, vddh), continuous over the row
    R m2 [expr {[sx 0]-5.2}] [expr {$y+0.5}] [expr {[sx [expr {$NXA-1}]]+5.2}] [expr {$y+1.5}]
    for {set i 0} {$i < $NXA} {incr i} {
        set x [sx $i]
        set dummy [expr {$i == 0 || $j == 0 || $i == $NXA-1 || $j == $NYA-1}]
        set g [expr {$dummy ? "D" : $SLOT($i,$j)}]
        set nf [expr {$g eq "MFQ" ? 1 : ($g eq "MH" ? 2 : 4)}]
        set c [expr {$nf == 1 ? $UNITQ : ($nf == 2 ? $UNITH : $UNIT)}]
        dict incr gcount $g
        place $c u${i}_$j $x $y
        stripevias $x $y $nf 1.0 1.0 $dummy
        if {$dummy} {
            # gate to a source stripe on M1
            set xs [expr {$x + [stripe $nf 1.0 1]}]
            R m1 [expr {$xs-0.15}] [expr {$y+1.7}] [expr {$xs+0.15}] [expr {$y+2.3}]
            continue
        }
        # drain strap over the whole slot, down to the net's track
        set n $GNET($g)
        R m2 [expr {$x-3.05}] [expr {$y-1.2}] [expr {$x+3.05}] [expr {$y-0.8}]
        set xt [expr {$x + $TRK($n)}]
        V via2 $xt [expr {$y-1.0}]
        dict lappend tracks $n [list $xt [expr {$y-1.0}]]
        # gate: the row's gate line is joined to the vg track in every slot
        gate [expr {$x + $TRK(vg)}] [expr {$y+2.22}] [expr {$y+2.57}]
        V via2 [expr {$x + $TRK(vg)}] [expr {$y+2.57}]
        dict lappend tracks vg [list [expr {$x + $TRK(vg)}] [expr {$y+2.57}]]
    }
    # the row's gate line (M1) over the active slots
    if {$j > 0 && $j < $NYA-1} {
        R m1 [expr {[sx 1]-2.9}] [expr {$y+2.115}] [expr {[sx 10]+2.9}] [expr {$y+2.325}]
    }
}
puts "array: [dict get $gcount]"
# tracks (M3) from each unit down to its net's bus
dict for {n pts} $tracks {
    set top [dict create]
    foreach pt $pts { lassign $pt xt yt; if {![dict exists $top $xt] || [dict get $top $xt] < $yt} { dict set top $xt $yt } }
    dict for {xt yt} $top {
        m3to via3 $xt [expr {$yt+0.2}] [dict get $YBUS $n]
    }
}
# the array's n-well, its n+ ring and the vddh rails (M2) on both sides
set ax1 [expr {[sx 0]-3.53-0.8}]  ; set ax2 [expr {[sx 11]+3.53+0.8}]
set ay1 [expr {[sy 0]-2.62-0.8}]  ; set ay2 [expr {[sy 7]+2.62+0.8}]
ring hvnsc hvnsd $ax1 $ay1 $ax2 $ay2 0.8
set ymid [expr {([sy 3]+[sy 4])/2.0}]
tapbar hvnsc hvnsd $ax1 $ax2 $ymid
foreach xr [list $ax1 $ax2] {
    R m2 [expr {$xr-0.6}] $ay1 [expr {$xr+0.6}] $YVDDH
    for {set j 0} {$j < $NYA} {incr j} { V via1 $xr [expr {[sy $j]+1.0}] }
    V via1 $xr $ymid
    VS 2 3 $xr $YVDDH 2
}

# --- CREF: cap_cmim 45 x 45 um from vg (Metal5 plate) to vddh (top plate)
set CREF [dev cap_cmim w 45 l 45]
set XC [expr {$XD + 150.0}]  ;  set YC 64.0
place $CREF cref $XC $YC
# bottom plate's tab (Metal5) down to the vg bus on M4
V via4 [expr {$XC+22.6}] $YC 2
R m4 [expr {$XC+22.2}] [dict get $YBUS vg] [expr {$XC+23.0}] $YC
V via3 [expr {$XC+22.6}] [dict get $YBUS vg] 2
# top plate (TopMetal1) up past the plate, TopVia1 to Metal5, Via4 to the vddh line
R m6 [expr {$XC-1.0}] [expr {$YC+20.0}] [expr {$XC+1.0}] [expr {$YVDDH+0.63}]
topvia $XC $YVDDH
hline m4 $YVDDH [expr {$XD+0.4}] [expr {$XC+1.0}] 1.0
# vddh from the line down to the lshv rail, on M3 at the DAC's left edge; pin
m3to via3 [expr {$XD+1.0}] 0.0 $YVDDH 0.6
V via2 [expr {$XD+1.0}] [expr {([lindex $YR_VDDH 0]+[lindex $YR_VDDH 1])/2}]
pin vddh m3 [expr {$XD+0.7}] 0.0 [expr {$XD+1.3}] 1.0
m3to via2 [expr {$XD+2.2}] 0.0 [expr {([lindex $YR_VDD 0]+[lindex $YR_VDD 1])/2}] 0.6
pin vdd m3 [expr {$XD+1.9}] 0.0 [expr {$XD+2.5}] 1.0

# --- switch pairs: MS (cell node to iout) and MD (cell node to vss) in an
# n-well of their own on the cell node ck, with an n+ tap bar under them.
# Straps: source (ck) M2 at +1, drain M2 at -1, gate via 0.35 um over the
# gate strap and M2 to its line; lines on M3: drain drops left of each device,
# gate lines right of it, the ck line from its bus in the gap.
proc swdev {nf w} {
    return [mos sg13_hv_pmos $w 0.5 $nf]
}
# one switch: device at x, drain to the M4 bus at yd, gate to the M2 line at yg
# (lshv track; gate line at xg), returns nothing
proc swone {name c nf w x yd yg {gnet ""}} {
    global YSW
    place $c $name $x $YSW
    set h [hw $c]
    set sy [expr {$w/4.0}]    ;# straps at +-w/4 (+-1 um for 4 um fingers)
    stripevias $x $YSW $nf 0.5 $sy
    # drain strap, extended left to its drop
    set xdd [expr {$x-$h-0.6}]
    R m2 [expr {$xdd-0.2}] [expr {$YSW-$sy-0.15}] [expr {$x+[stripe $nf 0.5 $nf]+0.15}] [expr {$YSW-$sy+0.15}]
    V via2 $xdd [expr {$YSW-$sy}]
    m3to via3 $xdd [expr {$YSW-$sy}] $yd
    # gate: first finger, M2 right to the gate line
    set gy [expr {$YSW + [lindex [lab $c G] 1]}]
    set xf [expr {$x + [stripe $nf 0.5 0] + 0.44}]
    set xg [freex [expr {$x+$h+0.6}] [expr {$gy+0.35}] $yg 0.4 6 $gnet]
    gstub $xf $gy
    V via1 $xf [expr {$gy+0.35}]
    R m2 [expr {$xf-0.13}] [expr {$gy+0.2}] [expr {$xg+0.2}] [expr {$gy+0.5}]
    V via2 $xg [expr {$gy+0.35}]
    m3to [expr {$yg == $::YB_VSS ? "via3" : "via2"}] $xg [expr {$gy+0.35}] $yg 0.4 $gnet
    return [list [expr {$x-$h}] [expr {$x+$h}] [expr {$YSW+$sy}] $xg]
}
# a pair in column x0: ck is the cell node, devs a list of
# {name nf w yd yg}; returns the column's gate line positions
proc swpair {x0 ck devs} {
    global YSW YBUS
    set x [expr {$x0 + 1.6}]
    set spans {}
    foreach d $devs {
        lassign $d name nf w yd yg gnet
        set c [swdev $nf $w]
        set h [hw $c]
        set x [expr {$x + $h}]
        lappend spans [swone $name $c $nf $w $x $yd $yg $gnet]
        set x [expr {$x + $h + 3.0}]
    }
    set xl [expr {[lindex $spans 0 0]}]
    set xr [expr {[lindex $spans end 1]}]
    set ys [lindex $spans 0 2]
    # source strap over the pair, tap bar under it, n-well around both
    set ytap [expr {$YSW - 2.62 - 0.6}]
    set xt [expr {$xl - 1.4}]
    tapbar hvnsc hvnsd [expr {$xl-1.8}] $xr $ytap
    R nwell [expr {$xl-2.6}] [expr {$ytap-0.8}] [expr {$xr+0.8}] [expr {$YSW+2.62}]
    V via1 $xt $ytap
    R m2 [expr {$xt-0.2}] $ytap [expr {$xt+0.2}] $ys
    # the cell node from its bus, in the first gap
    set yb [dict get $YBUS $ck]
    set xk [freex [expr {[lindex $spans 0 1]+1.5}] $ys $yb]
    R m2 [expr {$xt-0.2}] [expr {$ys-0.15}] [expr {max($xr, $xk+0.2)}] [expr {$ys+0.15}]
    V via2 $xk $ys
    m3to via3 $xk $ys $yb
    # right edge of the pair's well and of its gate lines
    set xgm 0
    foreach sp $spans { set xgm [expr {max($xgm, [lindex $sp 3])}] }
    return [list [expr {$xr+0.8}] [expr {$xgm+0.3}]]
}

# --- lshv (xschem/lshv.sch), one a column: a row at YLSH of four groups, MI1
# (own n-well), MI2, the hv nmos in one p+ ring, the hv pmos in one n-well
# (abutting: one thick-oxide region). Gates up on M3 to the gate tracks (contacts
# on top only), drains and sources down; each source tied on M1 to its ring.
# A device is an entry {name cell fingers gap-after drain-track gate-track}; a
# new track net goes into YL_LOW / YL_HIGH, and into LSHV_JOINS if on both.
set MI1C [mos sg13_lv_pmos 1 0.13 1]
set MI2C [mos sg13_lv_nmos 0.5 0.13 1]
set MNC  [mos sg13_hv_nmos 2 0.45 2]
set MPC  [mos sg13_hv_pmos 0.5 1.5 1]
# MK (R26): the weak always-on pull-up of outb, gate on vss; as tall as MP1/MP2, so in their group
set MKC  [mos sg13_hv_pmos 0.5 10 1]
# group: {ring-contact ring-diffusion well-margin(0 = no well of its own) rail devices}
set LSHV_GROUPS [list \
    [list nsc nsd 0.5 vdd [list [list mi1 $MI1C 1 0 inb in]]] \
    [list psc psd 0 vss [list [list mi2 $MI2C 1 0 inb in]]] \
    [list hvpsc hvpsd 0 vss [list [list mn1 $MNC 2 1.04 outb in] [list mn2 $MNC 2 0 out inb]]] \
    [list hvnsc hvnsd 0.8 vddh [list [list mp1 $MPC 1 0 outb out] [list mp2 $MPC 1 0 out outb] [list mk $MKC 1 0 outb vss]]]]
set LSHV_JOINS {inb outb out vss}
proc ylow {n} { return [expr {[dict exists $::YL_LOW $n] ? [dict get $::YL_LOW $n] : [yrail $n]}] }
proc yhigh {n} { return [dict get $::YL_HIGH $n] }
proc rmid {r} { return [expr {([lindex $r 0]+[lindex $r 1])/2.0}] }
proc yrail {n} { return [rmid [set ::YR_[string toupper $n]]] }
# a one- or two-finger device at x: drains down to the drain track d, the
# source tied on M1 to the ring bottom at yrb and down to the rail at ys, the
# gate up to the gate track g
proc lsdev {name c nf x d ys yrb g} {
    global YLSH
    place $c $name $x $YLSH
    if {$nf == 1} {
        set xs [expr {$x + [lindex [lab $c S] 0]}]
        set xds [list [expr {$x + [lindex [lab $c D] 0]}]]
    } else {
        set xs [expr {$x + [lindex [lab $c S1] 0]}]
        set xd0 [expr {$x + [lindex [lab $c D0] 0]}]
        set xds [list $xd0 [expr {2*$x - $xd0}]]
    }
    set yt [expr {$YLSH-0.1}]
    tie $xs $yrb $YLSH
    drop $xs $yt $ys
    foreach xd $xds { drop $xd $yt [ylow $d] $::LPFX$d }
    set gp [lab $c G]
    gate [expr {$x + [lindex $gp 0]}] [expr {$YLSH + [lindex $gp 1]}] [yhigh $g] $::LPFX$g
}
# one shifter with its left edge at x0; returns its right edge
proc lshv {k x0 in} {
    global YLSH LSHV_GROUPS LSHV_JOINS
    set ringm 0.7
    set ::LPFX l${k}_
    set x [expr {$x0 + 1.0}]
    foreach grp $LSHV_GROUPS {
        lassign $grp ct dt wellm rail devs
        set edge [expr {$wellm > 0 ? $wellm : 0.15}]
        set left [expr {$x + $edge + $ringm}]
        set hy 0
        set xl $left
        set places {}
        foreach d $devs {
            lassign $d n c nf gap dr g
            set h [hw $c]
            lappend places [expr {$left + $h}]
            set left [expr {$left + 2*$h + $gap}]
            set hy [expr {max($hy, [lindex [bb $c] 3])}]
        }
        set xr [expr {$left - [lindex $devs end 3]}]
        # (a device much shorter than the group's tallest leaves a hole in the
        # thick oxide and a strip under 0.86 um by the ring, TGO.f: give it a group)
        set y1 [expr {$YLSH-$hy-$ringm}]; set y2 [expr {$YLSH+$hy+$ringm}]
        ring $ct $dt [expr {$xl-$ringm}] $y1 [expr {$xr+$ringm}] $y2 $wellm
        foreach d $devs xd $places {
            lassign $d n c nf gap dr g
            lsdev l${k}_$n $c $nf $xd $dr [yrail $rail] $y1 $g
        }
        set x [expr {$xr + $ringm + $edge + 2.0}]
    }
    # joins of the drain tracks to the gate tracks, and the input from its pin
    set xj [expr {$x - 1.4}]
    foreach n $LSHV_JOINS {
        V via2 $xj [ylow $n]
        m3to via2 $xj [ylow $n] [yhigh $n] 0.4 l${k}_$n
        set xj [expr {$xj + 0.8}]
    }
    if {$in eq "vdd"} {
        # XLF (R26): the input is vdd itself, up from the vdd rail
        V via2 [expr {$x0+0.6}] [yrail vdd]
        m3to via2 [expr {$x0+0.6}] [yrail vdd] [yhigh in]
    } else {
        m3to via2 [expr {$x0+0.6}] 0.0 [yhigh in]
        pin $in m3 [expr {$x0+0.4}] 0.0 [expr {$x0+0.8}] 1.0
    }
    return [expr {$xj - 0.2}]
}

# --- the columns, left to right from XD + 3
set x0 [expr {$XD + 3.0}]
foreach col $COLS {
    # the fixed cell (R26): MSF and MDF, 23 fingers of 4.045 um (93 um), over
    # XLF, whose input is vdd itself (joined up from the vdd rail, no pin)
    set ck [dict get {F ckf 4 ck4 3 ck3 2 ck2 1 ck1 0 ck0 h ckh} $col]
    set nf [dict get {F 23 4 16 3 8 2 4 1 2 0 1 h 1} $col]
    set w  [dict get {F 4.045 4 4.0 3 4.0 2 4.0 1 4.0 0 4.0 h 2.0} $col]
    set in [dict get {F vdd 4 code4 3 code3 2 code2 1 code1 0 code0 h half} $col]
    set col [string tolower $col]
    set rl [lshv $col $x0 $in]
    puts "column $col: x0 [format %.2f $x0], lshv right [format %.2f $rl]"
    lassign [swpair $x0 $ck [list [list ms$col $nf $w $YB_IOUT [yhigh outb] l${col}_outb] [list md$col $nf $w $YB_VSS [yhigh out] l${col}_out]]] rw rg
    # the lshv's tracks (M2) span the block, the gate tracks also the switch gate lines
    foreach n [dict keys $YL_HIGH] { hline m2 [yhigh $n] [expr {$x0+0.3}] [expr {max($rl, $rg)}] }
    foreach n [dict keys $YL_LOW] { hline m2 [ylow $n] [expr {$x0+0.3}] $rl }
    # the iout switch's gate (lshv outb, xdac's sw$col) labelled for probes: a net name, not a port
    netlabel xdac_sw$col m2 [expr {$x0+0.4}] [expr {[yhigh outb]-0.15}] [expr {$x0+1.0}] [expr {[yhigh outb]+0.15}]
    set x0 [expr {max($rl, $rw) + 2.4}]
}
set XDR [expr {$x0 + 2.0}]   ;# the DAC's right edge

# rails under the lshv row and the M4 buses, from the row's end to the DAC's right edge
foreach r [list $YR_VDDH $YR_VDD $YR_VSS] { R m2 [expr {$XD-2.5}] [lindex $r 0] $XDR [lindex $r 1] }
hline m4 $YB_VSS [expr {$XD-2.0}] $XDR 0.8
hline m4 $YB_IOUT [expr {$XIDAC-0.4}] $XDR 0.8
dict for {n y} $YBUS { hline m4 $y [expr {$XD+2.0}] $XDR 0.5 }
# ---------------------------------------------------------------- dacref
# xschem/dacref.sch (vddh iref vss), drawn with dac5. The Delta-Vbe array
# (QA1..4 against QB1..32, in a ring of dummies) and QC1..4 stand over the
# buses right of CREF (the room the DAC left); the MOS, the rppd resistors and
# CC stand in an extension right of the DAC's right edge (XE). Nets between the
# parts run on a channel of M4 lines (y 41.4 to 48.6) from the HBTs to the
# extension's right end; the extension's upper devices use a short second
# channel (y 50.2 to 54.2) joined to the first at its left end, so that no M3
# line from above meets one from below. Each terminal comes to its line on M3
# with a via3. iref is the vg bus carried on; vddh the vddh line (M4) carried
# on; vss the riser at the DAC's right edge, joined to the channel's vss line.
set XRS [expr {$XDR-1.0}]   ;# the vss riser (M3), up from the vss bus
m3to via3 $XRS [expr {$YVDDH-1.5}] $YB_VSS 0.8 vss 2
set XE   [expr {$XDR + 1.5}]   ;# the extension's left edge
set XEND [expr {$XE + 118.0}]  ;# the core's right edge
set CH  [dict create a 41.4 f 42.2 e2 43.0 g 43.8 c 44.6 d 45.4 e 46.2 mfd 47.0 s 47.8 vss 48.6]
set CHU [dict create a 50.2 g 51.0 c 51.8 d 52.6 s 53.4 vss 54.2]
# the y of net n's line in the channel (the upper channel if up = 1)
proc chy {n {up 0}} { return [expr {$up ? [dict get $::CHU $n] : [dict get $::CH $n]}] }
dict for {n y} $CH { hline m4 $y [expr {$XC+26.0}] $XEND 0.4 }
dict for {n y} $CHU { hline m4 $y [expr {$XE-0.2}] [expr {$XE+80.0}] 0.4 }
set i 0
dict for {n y} $CHU {
    set xj [expr {$XE + 0.5 + $i}]
    V via3 $xj [chy $n]
    m3to via3 $xj [chy $n] $y 0.26 $n
    incr i
}
V via3 $XRS [chy vss]
hline m4 $YVDDH [expr {$XC+1.0}] $XEND 1.0
hline m4 [dict get $YBUS vg] $XDR [expr {$XE + 86.0}] 0.5
# a terminal on metal m (2, or 1) at x y up or down on M3 to its line
proc tochan {x y n {up 0} {m 2}} {
    VS $m 2 $x $y
    m3to via3 $x $y [chy $n $up] 0.26 $n
}
proc tochan1 {x y n {up 0}} { tochan $x $y $n $up 1 }
# a gate contact at x gy (the cell's G label) to its line
proc gatechan {x gy n {up 0}} {
    gstub $x $gy
    tochan1 $x [expr {$gy+0.35}] $n $up
}
# a ring 0.7 um round cell c placed at x y; returns its box
proc ringround {c x y ct dt {wellm 0}} {
    lassign [bb $c] bx1 by1 bx2 by2
    set r [list [expr {$x+$bx1-0.7}] [expr {$y+$by1-0.7}] [expr {$x+$bx2+0.7}] [expr {$y+$by2+0.7}]]
    ring $ct $dt {*}$r $wellm
    return $r
}
# a one-finger MOS c placed at x y in its ring r: the source stripe (x+xs)
# tied on M1 down to the ring, the drain stripe (x-xs, contact at yd) and the
# gate to their lines dn and gn
proc tied1 {c x y r xs yd dn gn {up 0}} {
    tie [expr {$x+$xs}] [lindex $r 1] $y
    tochan1 [expr {$x-$xs}] $yd $dn $up
    gatechan $x [expr {$y + [lindex [lab $c G] 1]}] $gn $up
}
# an M2 line at y from x1 to the connector (M3) at xc, via2 onto it
proc toconn {y x1 xc w} {
    hline m2 $y $x1 [expr {$xc+0.2}] $w
    V via2 $xc $y
}
# a vss line (M4) at y from x1, where it comes up from M1, to the vss riser
proc vssline {x1 y} {
    hline m4 $y $x1 [expr {$::XRS+0.3}] 0.4
    VS 1 3 $x1 $y
    V via3 $::XRS $y
}

# --- the Delta-Vbe array: 4 rows of 11 npn13G2, 8 um apart, rows 8.5 um apart.
# The outer columns are dummies (C, B and E shorted on M1); of the 4 x 9 inside,
# QA1..4 are at rows 1, 2 and columns 4, 6, so their centroid is the array's
# centre and QB1..32's. Each row: the base line (M1, a) through its units, the
# f line (M2) above on QB's collectors, the e2 line (M2) below on QB's
# emitters; QA's collector joins its base on M1 (diode), its emitter goes up
# to a vss line (M4) along its row. The row lines reach the connectors (M3)
# right of the ring and go down to the channel.
set XQA [expr {$XC + 33.0}]
set YQA 54.0
proc qx {i} { return [expr {$::XQA + 8.0*$i}] }
proc qy {j} { return [expr {$::YQA + 8.5*$j}] }
set qr [list [expr {[qx 0]-5.0}] [expr {[qy 0]-5.0}] [expr {[qx 10]+5.0}] [expr {[qy 3]+5.4}]]
pring {*}$qr
set XCA [expr {[qx 10]+6.0}]  ;  set XCF [expr {$XCA+1.0}]  ;  set XCE [expr {$XCA+2.0}]
for {set j 0} {$j < 4} {incr j} {
    set y [qy $j]
    for {set i 0} {$i <= 10} {incr i} {
        set x [qx $i]
        if {$i == 0 || $i == 10} {
            set kind D
        } elseif {($i == 4 || $i == 6) && ($j == 1 || $j == 2)} {
            set kind A
        } else { set kind B }
        place $NPN dq${i}_$j $x $y
        switch $kind {
            D { R m1 [expr {$x-0.2}] [expr {$y-1.26}] [expr {$x+0.2}] [expr {$y+1.25}] }
            A {
                cbar [expr {$x-0.3}] [expr {$x+2.3}] $y
                R m1 [expr {$x+1.7}] [expr {$y-1.26}] [expr {$x+2.3}] [expr {$y+1.25}]
                VS 2 3 $x $y
            }
            B {
                cbar [expr {$x-0.925}] [expr {$x+0.925}] $y 2.2
                V via1 $x [expr {$y+1.7}]
                R m2 [expr {$x-0.3}] [expr {$y+1.5}] [expr {$x+0.3}] [expr {$y+3.2}]
                R m2 [expr {$x-0.43}] [expr {$y-2.8}] [expr {$x+0.43}] [expr {$y-0.6}]
            }
        }
    }
    bbar [expr {[qx 1]-0.975}] [expr {[qx 9]+2.6}] $y
    V via1 [expr {[qx 9]+2.3}] [expr {$y-1.3}]
    toconn [expr {$y-1.5}] [expr {[qx 9]+2.15}] $XCA 0.3
    toconn [expr {$y+3.0}] [expr {[qx 1]-0.5}] $XCF 0.4
    toconn [expr {$y-2.6}] [expr {[qx 1]-0.5}] $XCE 0.4
    if {$j == 1 || $j == 2} { vssline [lindex $qr 0] $y }
}
foreach xc [list $XCA $XCF $XCE] n {a f e2} {
    m3to via3 $xc [expr {[qy 3]+3.0}] [chy $n] 0.26 $n
}

# --- QC1..QC4 in a row in a ring of their own: base line (M1, e) and
# collector line (M1, c) through all four, taken down to the channel between
# QC2 and QC3; emitters up to a vss line (M4)
set XQC [expr {$XCE + 9.0}]  ;  set YQC 58.0
set cr [list [expr {$XQC-5.0}] [expr {$YQC-5.0}] [expr {$XQC+29.0}] [expr {$YQC+6.0}]]
pring {*}$cr
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$XQC + 8.0*$i}]
    place $NPN dqc$i $x $YQC
    VS 2 3 $x $YQC
}
bbar [expr {$XQC-0.975}] [expr {$XQC+24.975}] $YQC
cbar [expr {$XQC-0.925}] [expr {$XQC+24.925}] $YQC 2.2
tochan1 [expr {$XQC+11.6}] [expr {$YQC-1.14}] e
tochan1 [expr {$XQC+12.4}] [expr {$YQC+1.7}] c
vssline [lindex $cr 0] $YQC

# --- the extension, lower part: the NMOS mirror (MNA1, MNA2, MNB1..12: 4/4 um
# units) in two rows of nine, D B B B A B B B D, the A's in the middle of both
# rows (common centroid), dummies at the ends (gate, source, drain on vss);
# gate line d (M2) over each row, drain line e (M2) under it; sources tied on
# M1 to the ring (down from row 0, up from row 1).
set MNU [mos sg13_hv_nmos 4 4 1]
set YM0 8.0  ;  set YM1 14.5
proc mnx {k} { return [expr {$::XE + 9.5 + 5.8*$k}] }
set mr [list [expr {[mnx 0]-3.04}] [expr {$YM0-2.975}] [expr {[mnx 8]+3.04}] [expr {$YM1+2.975}]]
ring hvpsc hvpsd {*}$mr
set XMD [expr {[lindex $mr 2]+1.1}]  ;  set XME [expr {$XMD+1.0}]
foreach row {0 1} yr [list $YM0 $YM1] {
    set yring [expr {$row == 0 ? [lindex $mr 1] : [lindex $mr 3]}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [mnx $k]
        place $MNU dmn${row}_$k $x $yr
        # (the gate's contact bar spans the 4 um gate: ties on the stripes'
        # outer halves keep 0.18 um from its ends)
        set xd [expr {$x-2.19}]  ;  set xs [expr {$x+2.19}]
        set xtd [expr {$x-2.28}] ;  set xts [expr {$x+2.28}]
        if {$k == 0 || $k == 8} {
            tie $xtd $yr $yring
            R m1 [expr {$xts-0.08}] [expr {min($yr,$yring)}] [expr {$xts+0.08}] [expr {max($yr+2.205,$yring)}]
            R m1 [expr {$x+1.9}] [expr {$yr+2.045}] [expr {$x+2.36}] [expr {$yr+2.205}]
            continue
        }
        tie $xts $yr $yring
        R m1 [expr {$x-0.13}] [expr {$yr+2.025}] [expr {$x+0.13}] [expr {$yr+2.655}]
        V via1 $x [expr {$yr+2.475}]
        if {$k == 4} {
            V via1 $xd [expr {$yr+1.0}]
            R m2 [expr {$xd-0.15}] [expr {$yr+1.0}] [expr {$xd+0.15}] [expr {$yr+2.475}]
        } else {
            V via1 $xd [expr {$yr-1.0}]
        }
    }
    toconn [expr {$yr+2.475}] [expr {[mnx 1]-2.6}] $XMD 0.3
    toconn [expr {$yr-1.0}] [expr {[mnx 1]-2.6}] $XME 0.3
}
m3to via3 $XMD [expr {$YM0+2.475}] [chy d] 0.26 d
m3to via3 $XME [expr {$YM0-1.0}] [chy e] 0.26 e
tochan1 [lindex $mr 2] $YM1 vss

# MF (40/1 um, ng 4), MC (3/1), MS2 (4/1), MS3 (0.5/8): one ring each (thick
# oxide of one height in a ring), over the mirror; each ring tied up to vss
set YMS 30.0
set MFC  [mos sg13_hv_nmos 10 1 4]
set MCC  [mos sg13_hv_nmos 3 1 1]
set MS2C [mos sg13_hv_nmos 4 1 1]
set MS3C [mos sg13_hv_nmos 0.5 8 1]
proc nring {c x y} {
    set r [ringround $c $x $y hvpsc hvpsd]
    tochan1 [lindex $r 0] $y vss
    return $r
}
# MF: drains (mfd) on a strap at -2.5, sources (e) on a strap at +2.5, gate c
set x [expr {$XE + 11.0}]
place $MFC dmf $x $YMS
nring $MFC $x $YMS
stripevias $x $YMS 4 1.0 2.5
hline m2 [expr {$YMS-2.5}] [expr {$x-2.91}] [expr {$x+2.91}] 0.3
hline m2 [expr {$YMS+2.5}] [expr {$x-1.53}] [expr {$x+1.53}] 0.3
tochan [expr {$x+2.07}] [expr {$YMS-2.5}] mfd
tochan [expr {$x+0.69}] [expr {$YMS+2.5}] e
gatechan [expr {$x + [lindex [lab $MFC G] 0]}] [expr {$YMS + [lindex [lab $MFC G] 1]}] c
# MC: drain g, source f, gate c
set x [expr {$XE + 18.5}]
place $MCC dmc $x $YMS
nring $MCC $x $YMS
tochan1 [expr {$x-0.69}] [expr {$YMS-0.6}] g
tochan1 [expr {$x+0.69}] [expr {$YMS+0.6}] f
gatechan $x [expr {$YMS + [lindex [lab $MCC G] 1]}] c
# MS2: drain s, gate d, source vss (tied to the ring)
set x [expr {$XE + 24.0}]
place $MS2C dms2 $x $YMS
tied1 $MS2C $x $YMS [nring $MS2C $x $YMS] 0.69 [expr {$YMS-1.0}] s d
# MS3: drain g, gate s, source vss; its diffusions sit L/2 + 0.19 um either
# side of the gate's centre
set x [expr {$XE + 33.0}]
place $MS3C dms3 $x $YMS
set r [nring $MS3C $x $YMS]
# at W = 0.5 um the gate's contact row lies 0.2 um above the diffusion: the
# drain's via stack steps 0.7 um down on its own Metal1
R m1 [expr {$x-4.32}] [expr {$YMS-0.9}] [expr {$x-4.06}] $YMS
tied1 $MS3C $x $YMS $r 4.19 [expr {$YMS-0.7}] g s

# R2 (e to vss), R1 (e2 to vss), RD (iref to mfd): rppd 2 um wide, upright, in
# one p+ ring; top heads up on M3 (RD's to the vg bus), bottom heads stepped
# 1.9 um aside on M2 first. R1 23.2 um and R2 31.3 um set the reference's
# PTAT share for a fused current flat over temperature (R29); their top heads
# stay where the former 20 and 35.3 um bodies had them (y 38.0 and 38.15),
# the bottom heads move.
set XR2 [expr {$XE + 68.0}]  ;  set XR1 [expr {$XR2+5.0}]  ;  set XRD [expr {$XR2+10.0}]
set rr [list [expr {$XR2-9.0}] 1.2 [expr {$XRD+4.5}] 40.0]
pring {*}$rr
tochan1 [lindex $rr 2] 20.0 vss
foreach {nm x yc l top bot} [list R2 $XR2 22.5 31.3 e vss R1 $XR1 26.4 23.2 e2 vss RD $XRD 12.0 7.7 iref mfd] {
    set c [dev rppd w 2 l $l m 1 nx 1 guard 0 bar 0]
    place $c d$nm $x $yc
    place [extblock 2 $l] d${nm}_x $x $yc
    set yt [expr {$yc + [lindex [lab $c R1] 1]}]
    set yb [expr {$yc + [lindex [lab $c R2] 1]}]
    if {$yt < $yb} { lassign [list $yb $yt] yt yb }
    if {$top eq "iref"} {
        V via2 $x $yt
        m3to via3 $x $yt [dict get $YBUS vg] 0.26 iref
    } else { tochan $x $yt $top }
    R m2 [expr {$x-0.3}] [expr {$yb-0.15}] [expr {$x+1.9}] [expr {$yb+0.15}]
    tochan [expr {$x+1.9}] $yb $bot
}

# --- the extension, upper part: MP1..MP4 (16/8 um, ng 2) abutting in one
# n-well with an hv n+ ring on vddh, sources tied on M1 to the ring; drains on
# a strap at -2 um; then MS1 (0.5/20 um) in a well of its own under them
set MPU [mos sg13_hv_pmos 8 8 2]
set YMP 82.0
set hpx [expr {2*[hw $MPU]}]
set pr [list [expr {$XE+16.15-[hw $MPU]-0.7}] [expr {$YMP+[lindex [bb $MPU] 1]-0.7}] \
             [expr {$XE+16.15+3*$hpx+[hw $MPU]+0.7}] [expr {$YMP+[lindex [bb $MPU] 3]+0.7}]]
ring hvnsc hvnsd {*}$pr 0.8
V via1 [expr {$XE+40.0}] [lindex $pr 3]
R m2 [expr {$XE+39.8}] [lindex $pr 3] [expr {$XE+40.2}] $YVDDH
VS 2 3 [expr {$XE+40.0}] $YVDDH
foreach i {0 1 2 3} dn {a g c d} {
    set x [expr {$XE + 16.15 + $i*$hpx}]
    place $MPU dmp$i $x $YMP
    foreach k {0 2} { V via1 [expr {$x + [stripe 2 8.0 $k]}] [expr {$YMP-2.0}] }
    hline m2 [expr {$YMP-2.0}] [expr {$x-8.53}] [expr {$x+8.53}] 0.3
    tie $x [lindex $pr 1] $YMP
    tochan [expr {$x+4.19}] [expr {$YMP-2.0}] $dn 1
    gatechan [expr {$x + [lindex [lab $MPU G] 0]}] [expr {$YMP + [lindex [lab $MPU G] 1]}] g 1
}
set MS1C [mos sg13_hv_pmos 0.5 20 1]
set x [expr {$XE + 51.0}]  ;  set y 62.0
place $MS1C dms1 $x $y
set r [ringround $MS1C $x $y hvnsc hvnsd 0.8]
tied1 $MS1C $x $y $r 10.19 [expr {$y-0.1}] s vss 1
VS 1 2 [lindex $r 2] $y
m3to via3 [lindex $r 2] $y $YVDDH 0.26 vddh

# CC: cap_cmim 26 x 26 um, top plate c (TopMetal1, TopVia1 to Metal5, down to
# M4 and aside past the plate), bottom plate vss (its Metal5 tab down to M3)
set CCC [dev cap_cmim w 26 l 26]
set XCC [expr {$XE + 98.0}]  ;  set YCC 66.0
place $CCC dcc $XCC $YCC
R m6 [expr {$XCC-1.0}] [expr {$YCC+11.0}] [expr {$XCC+1.0}] [expr {$YCC+16.8}]
topvia $XCC [expr {$YCC+16.0}]
hline m4 [expr {$YCC+16.0}] [expr {$XCC-0.3}] [expr {$XCC+16.3}] 0.4
V via3 [expr {$XCC+16.0}] [expr {$YCC+16.0}]
m3to via3 [expr {$XCC+16.0}] [expr {$YCC+16.0}] [chy c] 0.26 c
set xt [expr {$XCC + [lindex [lab $CCC C2] 0]}]
V via4 $xt $YCC 2
V via3 $xt $YCC
m3to via3 $xt $YCC [chy vss] 0.26 vss

# ---------------------------------------------------------------- out
flushvias
units microns
select top cell
puts "core bbox (um): [box values]"
gds write core.gds
puts "core.tcl: done"
quit -noprompt
