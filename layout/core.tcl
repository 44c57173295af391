# DEVRA core layout: Magic, batch.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# run in build/layout (make layout) -> core.gds. Devices come from the kit:
# MOS, rsil, rppd and cap_cmim from Magic's sg13g2 generators, npn13G2 from
# sg13g2_pr.gds read with 'gds readonly true' (the deck refuses Magic's npn).
# All coordinates in um; the origin is the core's lower-left corner.
#
# Floorplan (R23): four gain-cell sites at the lines' 100 um tap pitch, b pins
# on the bottom edge and c pins on the top edge at each cell's x; in each site
# the cell's four HBTs and one replica HBT in one row, each over its own 40 ohm
# emitter unit, replica left of the cell in sites 1 and 3 and right of it in 2
# and 4 (R C | C R | R C | C R), so the replica's centroid is the cells'.
# Layers: M1 inside devices, M2 vertical, M3 horizontal buses, M4 long verticals.

set PDK $::env(PDK_ROOT)/ihp-sg13g2
gds readonly true
gds read $PDK/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create core
load core -silent
units microns
snap internal

# ---------------------------------------------------------------- helpers
proc um {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# a via of n x n cuts centred at x y, with both metals around it
array set VBOT {via1 m1 via2 m2 via3 m3 via4 m4}
array set VTOP {via1 m2 via2 m3 via3 m4 via4 m5}
proc V {via x y {n 1}} {
    set h [expr {0.10 + 0.21 * ($n - 1)}]
    R $::VBOT($via) [expr {$x-$h-0.06}] [expr {$y-$h-0.06}] [expr {$x+$h+0.06}] [expr {$y+$h+0.06}]
    R $::VTOP($via) [expr {$x-$h-0.06}] [expr {$y-$h-0.06}] [expr {$x+$h+0.06}] [expr {$y+$h+0.06}]
    R $via [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# stacked vias from m1 (via1) up to the metal above `top` (via2 -> m3 ...)
proc VS {from to x y {n 1}} {
    foreach v {via1 via2 via3 via4} {
        set k [string index $v 3]
        if {$k >= $from && $k <= $to} { V $v $x $y $n }
    }
}
# place cell `c` with its origin at x y (orientation o), named `name`
proc place {c name x y {o 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $c $o child 0 0 parent [um $x] [um $y]
    identify $name
}
# a kit device from Magic's generator; returns the cell name
proc dev {type args} { return [magic::gencell_makecell sg13g2::$type {*}$args] }
# label a port on metal in the top cell
set ::portn 0
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make [incr ::portn]
}
# a p+ substrate ring (Activ, pSD, contacts, M1) on the box edges
proc pring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_guard_draw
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
# replica series RS: rppd w 5 l 1.656 (100 ohm), heads at y +-1.11
set RPS [dev rppd w 5 l 1.656 m 1 nx 1 guard 0 bar 0]
set RPSX [extblock 5 1.656]
load core

# ---------------------------------------------------------------- row
set PITCH 100.0        ;# the lines' tap pitch (R23)
set X0    50.0         ;# site 1 centre
set YQ    25.0         ;# HBT emitter centres
set HTOP  45.0         ;# top edge of the row (c pins); the DAC sets the core's
set VSSB  {3.0 9.0}    ;# vss bus (M3)
set IDB   {35.0 37.0}  ;# idac bus (M3)
set QP    8.0          ;# HBT pitch in a site
set XRB   18.0         ;# base stopper, opposite the replica
set XRR   20.0         ;# replica HBT, left (sites 1, 3) or right (2, 4)

proc hbt {name x} {
    global NPN RSE YQ VSSB
    place $NPN $name $x $YQ
    # emitter unit under it: top head at YQ-5, bottom head at YQ-9.9
    place $RSE ${name}_re $x [expr {$YQ - 7.45}]
    R m2 [expr {$x-0.43}] [expr {$YQ-5.1}] [expr {$x+0.43}] [expr {$YQ-0.6}]
    # bottom head down to the vss bus
    R m2 [expr {$x-0.43}] [expr {[lindex $VSSB 1]-1.0}] [expr {$x+0.43}] [expr {$YQ-9.8}]
    V via2 $x [expr {[lindex $VSSB 1]-0.6}]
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
    R m1 $xl [expr {$YQ-1.26}] $xh [expr {$YQ-1.02}]
    # RB: top head at the base line, bottom head to the b pin
    place $RSB g${k}_rb $xb [expr {$YQ - 1.14 - 5.32}]
    R m2 [expr {$xb-0.43}] 1.0 [expr {$xb+0.43}] [expr {$YQ-1.14-5.32-5.2}]
    R m2 [expr {min($xb,$xc)-0.5}] 0.0 [expr {max($xb,$xc)+0.5}] 1.5
    pin b$k m2 [expr {$xc-0.5}] 0.0 [expr {$xc+0.5}] 1.5
    # collector line: the four C bars, widened above them, M2 to the c pin
    R m1 [expr {$xc-12.925}] [expr {$YQ+1.01}] [expr {$xc+12.925}] [expr {$YQ+2.2}]
    V via1 $xc [expr {$YQ+1.7}] 2
    R m2 [expr {$xc-0.5}] [expr {$YQ+1.2}] [expr {$xc+0.5}] $HTOP
    pin c$k m2 [expr {$xc-0.5}] [expr {$HTOP-1.5}] [expr {$xc+0.5}] $HTOP
    # replica: B and C bars joined on its outer side, then up to the idac bus
    set xo [expr {$xr + $s*2.0}]
    R m1 [expr {min($xr,$xo)-0.3}] [expr {$YQ-1.26}] [expr {max($xr,$xo)+0.3}] [expr {$YQ-1.02}]
    R m1 [expr {min($xr,$xo)-0.3}] [expr {$YQ+1.01}] [expr {max($xr,$xo)+0.3}] [expr {$YQ+1.25}]
    R m1 [expr {$xo-0.3}] [expr {$YQ-1.26}] [expr {$xo+0.3}] [expr {$YQ+2.4}]
    V via1 $xo [expr {$YQ+2.0}]
    R m2 [expr {$xo-0.3}] [expr {$YQ+1.8}] [expr {$xo+0.3}] [lindex $IDB 1]
    V via2 $xo [expr {[lindex $IDB 0]+1.0}]
    # guard ring around the site, tied down to the vss bus
    pring [expr {$xc-25}] 11.0 [expr {$xc+25}] 31.0
    foreach dx {-24.5 24.5} {
        V via1 [expr {$xc+$dx}] 11.0
        R m2 [expr {$xc+$dx-0.3}] [expr {[lindex $VSSB 1]-1.0}] [expr {$xc+$dx+0.3}] 11.2
        V via2 [expr {$xc+$dx}] [expr {[lindex $VSSB 1]-0.6}]
    }
}

# replica series resistor RS (idac to vbias) at the row's right end, in a ring
set xs [expr {$X0 + 3*$PITCH + 35.0}]
place $RPS rep_rs $xs 20.0
place $RPSX rep_rs_x $xs 20.0
pring [expr {$xs-4.5}] 15.0 [expr {$xs+4.5}] 25.0
R m2 [expr {$xs-2.4}] 21.0 [expr {$xs+2.4}] 21.3
R m2 [expr {$xs-0.5}] 21.0 [expr {$xs+0.5}] [lindex $IDB 1]
V via2 $xs [expr {[lindex $IDB 0]+1.0}]
R m2 [expr {$xs-2.4}] 18.7 [expr {$xs+2.4}] 19.0
R m2 [expr {$xs-0.5}] 0.0 [expr {$xs+0.5}] 19.0
pin vbias m2 [expr {$xs-0.5}] 0.0 [expr {$xs+0.5}] 1.5

# buses along the row
set xend [expr {$X0 + 3*$PITCH + 45.0}]
R m3 [expr {$X0-27}] [lindex $VSSB 0] $xend [lindex $VSSB 1]
pin vss m3 [expr {$X0-27}] [lindex $VSSB 0] [expr {$X0-25}] [lindex $VSSB 1]
R m3 [expr {$X0-23}] [lindex $IDB 0] $xend [lindex $IDB 1]
pin idac m3 [expr {$xend-2}] [lindex $IDB 0] $xend [lindex $IDB 1]

# ---------------------------------------------------------------- out
select top cell
puts "core bbox (um): [box values]"
drc catchup
puts "magic drc count: [drc list count total]"
gds write core.gds
puts "core.tcl: done"
quit -noprompt
