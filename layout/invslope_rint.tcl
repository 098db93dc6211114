drc off
units internal
snap internal
load invslope_rint
box 0 0 0 0

# HELPERS
# Coordinates are in um from the array's centre; Magic's internal unit is 5 nm.
proc iu {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    box values [iu [expr {$x - 0.13}]] [iu [expr {$y - 0.13}]] [iu [expr {$x + 0.13}]] [iu [expr {$y + 0.13}]]
    sky130::via1_draw
}

# STRIPS
# 42 strips at 0.83 um pitch: a dummy at each end, then R10 12, R8 4, R10 8, R8 4, R10 12, so the
# two share one centroid. R8's strips spread singly among R10's put an R8 head beside R10 heads at
# every end; R8 hangs off SUM, so that coupling fed SUM and cut R10's lag by 1%.
# Contact heads are centred 87.1 um from the middle, the guard ring's lines at 88.745 um and its
# sides 0.74 um beyond the outer strips.
set strips 42
set pitch 0.83
set head 87.1
set ring 88.745
set side [expr {($strips - 1) / 2.0 * $pitch + 0.74}]
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 RX w 0.35 l 172.2 nx $strips \
    viagl 100 viagr 100
select cell RX
set b [box values]
lassign $b llx lly urx ury
move to [expr {($llx - $urx) / 2}] [expr {($lly - $ury) / 2}]
select clear

proc stripx {i} {
    global pitch strips
    return [expr {($i - ($strips - 1) / 2.0) * $pitch}]
}

# each chain from its driven end to SUM
set chain(R10) {1 2 3 4 5 6 7 8 9 10 11 12 17 18 19 20 21 22 23 24 29 30 31 32 33 34 35 36 37 38 39 40}
set chain(R8) {13 14 15 16 25 26 27 28}

# metal-2 lane beyond the guard ring's line from the heads of strips i (at end sign)
proc lane {sign args} {
    global head ring
    set y [expr {$sign * ($ring + 0.85)}]
    set xs {}
    foreach i $args {
        set x [stripx $i]
        via1 $x [expr {$sign * $head}]
        rect metal2 [expr {$x - 0.15}] [expr {$sign * $head}] [expr {$x + 0.15}] $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.2}]
    return $y
}

# JOINTS
# Both chains enter at the bottom and alternate from the top. R10 joins on metal 1 over the guard
# ring's line, clear of the heads it passes; R8 joins on metal-2 lanes outside the ring, where it
# crosses R10 only at the stubs.
foreach resistor {R8 R10} {
    set order $chain($resistor)
    for {set k 0} {$k < [llength $order] - 1} {incr k} {
        set sign [expr {$k % 2 == 0 ? 1 : -1}]
        set i1 [lindex $order $k]
        set i2 [lindex $order [expr {$k + 1}]]
        if {$resistor eq "R10"} {
            set y [expr {$sign * $ring}]
            foreach x [list [stripx $i1] [stripx $i2]] {
                rect metal1 [expr {$x - 0.125}] [expr {$sign * ($head + 0.9)}] [expr {$x + 0.125}] $y
            }
            rect metal1 [expr {[stripx $i1] - 0.125}] [expr {$y - 0.115}] [expr {[stripx $i2] + 0.125}] [expr {$y + 0.115}]
        } else {
            lane $sign $i1 $i2
        }
    }
}

# DUMMIES
# both ends of each dummy strip tied to the guard ring's side metal
foreach {i edge} [list 0 -$side [expr {$strips - 1}] $side] {
    foreach sign {1 -1} {
        set y [expr {$sign * $head}]
        rect metal1 [stripx $i] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    }
}

# PORTS
# N10, N8 and SUM leave on metal 2 below the ring; SUM joins the two chains' last strips.
set index 1
foreach {name ends} [list SUM [list [lindex $chain(R8) end] [lindex $chain(R10) end]] \
        N8 [lindex $chain(R8) 0] N10 [lindex $chain(R10) 0]] {
    set y [lane -1 {*}$ends]
    set x [expr {[tcl::mathfunc::min {*}[lmap i $ends {stripx $i}]] + 0.15}]
    box values [iu [expr {$x - 0.1}]] [iu [expr {$y - 0.1}]] [iu [expr {$x + 0.1}]] [iu [expr {$y + 0.1}]]
    label $name c metal2
    port make $index
    incr index
}
box values [iu [expr {-$side - 0.1}]] [iu -0.1] [iu [expr {-$side + 0.1}]] [iu 0.1]
label SUB c metal1
port make $index

select top cell
gds write invslope_rint
quit -noprompt
