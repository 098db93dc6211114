# DRAWING HELPERS

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {cut x y half pad lower upper} {
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} { via via1 $x $y 0.13 0.18 m1 m2 }
proc via2 {x y} { via via2 $x $y 0.14 0.19 m2 m3 }
proc via3 {x y} { via via3 $x $y 0.16 0.21 m3 m4 }

proc generate {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args]
}

proc place {name cell x y {turn 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $turn child 0 0
    identify $name
}

# Each row sends its gates one way and its source and drain columns the other, as metal-1 stubs
# into a channel of metal-2 tracks, one a net. Metal-3 spines join a net's tracks across channels.
proc stub {channel net x y} {
    global track span
    set ty $track($channel,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
    via1 $x $ty
    lappend span($channel,$net) $x
}

# metal-3 spine at x joining the tracks (channel net pairs), plus any other via points
proc spine {x net channels {extra {}}} {
    global track span
    set ys $extra
    foreach channel $channels {
        lappend ys $track($channel,$net)
        lappend span($channel,$net) $x
        via2 $x $track($channel,$net)
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

proc tracks {} {
    global track span
    foreach key [array names span] {
        set xs [lsort -real $span($key)]
        set y $track($key)
        rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.18}] [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.18}]
    }
}

# tap strip along x at height y: diffusion, contacts, local interconnect and metal 1
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.24}] [expr {$y - 0.145}] [expr {$x2 - 0.24}] [expr {$y + 0.145}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# the same, along y at x
proc tap_vertical {kind x y1 y2} {
    rect ${kind}sd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.24}] [expr {$x + 0.145}] [expr {$y2 - 0.24}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

# shorted dummy: one metal-1 plate over both columns and the gate contact
proc dummy {x y1 y2 column} {
    rect m1 [expr {$x - $column - 0.115}] $y1 [expr {$x + $column + 0.115}] $y2
}

load invslope_ota
box 0 0 0 0

# DEVICES
set source_unit     [generate sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 1 guard 0 topc 1 botc 0]
set pair_unit_up    [generate sky130_fd_pr__pfet_01v8_lvt w 50 l 5 nf 1 guard 0 topc 1 botc 0]
set pair_unit_down  [generate sky130_fd_pr__pfet_01v8_lvt w 50 l 5 nf 1 guard 0 topc 0 botc 1]
set mirror_unit     [generate sky130_fd_pr__nfet_01v8 w 6 l 20 nf 1 guard 0 topc 1 botc 0]
set stage2_unit     [generate sky130_fd_pr__nfet_01v8 w 10 l 1 nf 4 guard 0 topc 1 botc 0]
set pmos_switch     [generate sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
set nmos_short      [generate sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
set nmos_long       [generate sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0]
set nmos_wide       [generate sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0]
set rlev_strips     [generate sky130_fd_pr__res_high_po_0p35 l 90.2 nx 6 guard 0]
set rz_strip        [generate sky130_fd_pr__res_high_po_0p69 l 130 guard 0]
set cc_unit         [generate sky130_fd_pr__cap_mim_m3_1 w 30 l 28.3]

# CHANNELS
# track heights; the spine corridor lies left of x = 0
foreach {channel net y} {
    stage2 VSSA 63.0  stage2 OUT 63.8  stage2 TAIL 64.6  stage2 Y 65.4  stage2 EN_I 66.2
    stage2 X 67.0  stage2 XD 67.8
    stage2_gates X 80.5  stage2_gates ENB 81.3
    mirror VSSA 84.0  mirror Y 84.8  mirror X 85.6  mirror VX 86.4  mirror VY 87.2
    mirror_gates Y 96.0  mirror_gates INP 96.8  mirror_gates INN 97.6
    pair_bottom TAIL 150.3  pair_bottom XD 151.1  pair_bottom Y 151.9
    pair_top TAIL 152.9  pair_top XD 153.7  pair_top Y 154.5
    pair_gates INP 207.3  pair_gates INN 208.1
    sources VDDA 170.0  sources IB 170.8  sources TAIL 171.6  sources OUT 172.4  sources EN_I 173.2
    source_gates IB 180.0  source_gates ENB 180.8  source_gates EN_I 181.6
} {
    set track($channel,$net) $y
}

# COMPENSATION CAPACITOR
# 2 x 7 units; bottom plates merged on metal 3 (OUT), top plates strapped on metal 4 to the Z bus
set n 1
foreach row {0 1} {
    for {set i 0} {$i < 7} {incr i} {
        set x [expr {15.93 + 31.86 * $i}]
        set y [expr {14.35 + 29.5 * $row}]
        place XCc$n $cc_unit $x $y
        rect m4 [expr {$x - 8}] [expr {$y + 13}] [expr {$x + 8}] [expr {$y + 16.5 + 1.8 * $row}]
        incr n
    }
}
rect m3 0 0 223.02 58.2
rect m4 0 60 223.02 61.5

# RESISTORS
# Rz along x at y = 69.5, Rlev's six strips above it joined end to end
place XRz $rz_strip 72 69.5 90
place XRlev $rlev_strips 60 74.5 90
foreach {end first} {1 -2.075 1 -0.415 1 1.245 -1 -1.245 -1 0.415} {
    set x1 [expr {60 + $end * 45.045}]
    set x2 [expr {60 + $end * 47.15}]
    rect m1 [expr {min($x1, $x2)}] [expr {74.5 + $first - 0.125}] [expr {max($x1, $x2)}] [expr {74.5 + $first + 0.955}]
}
# Rz's far end to the Z bus
via1 138 69.5
via2 138 69.5
via3 138 69.5
rect m3 137.7 69.2 138.3 69.8
rect m4 137.79 60 138.21 69.71
stub stage2 X 6 69.5
stub stage2 XD 13.9 72.425
stub stage2_gates X 13.9 76.575

# SECOND STAGE AND PARKING SWITCHES
# M6 as four fingers: sources at the outer and middle columns
place XM6 $stage2_unit 155 74.155
foreach dx {-2.58 0 2.58} { stub stage2 VSSA [expr {155 + $dx}] 69.0 }
foreach dx {-1.29 1.29} { stub stage2 OUT [expr {155 + $dx}] 69.0 }
rect m1 152.585 79.16 157.415 79.39
stub stage2_gates X 155 79.39
foreach {name cell x column drain} {
    XMIn nmos_short 165 0.395 EN_I  XMNy nmos_long 168 0.645 Y  XMNx nmos_long 171 0.645 X
    XMNt nmos_long 174 0.645 TAIL  XMNo nmos_wide 177 0.395 OUT
} {
    if {$cell eq "nmos_wide"} { set y 69.655; set gate 0.735 } else { set y 69.365; set gate 0.445 }
    place $name [set $cell] $x $y
    stub stage2 VSSA [expr {$x - $column}] 69.0
    stub stage2 $drain [expr {$x + $column}] 69.0
    stub stage2_gates ENB $x [expr {$y + $gate}]
}
tap p -10.7 180 62.2
via1 -10.5 62.2
via2 -10.5 62.2

# MIRROR
# D M3a M4a M3b M4b ... M3e M4e D, each side five devices in series, drains on the left
set order {D 3a 4a 3b 4b 3c 4c 3d 4d 3e 4e D}
set below {3 Y 4 X}
for {set k 0} {$k < 12} {incr k} {
    set x [expr {12 + 21.2 * $k}]
    set device [lindex $order $k]
    place XM$device$k $mirror_unit $x 91.555
    if {$device eq "D"} {
        dummy $x 94.1 94.79 10.145
        stub mirror VSSA [expr {$x - 10.145}] 88.4
        continue
    }
    set side [string index $device 0]
    set net [expr {$side eq "3" ? "VY" : "VX"}]
    set left [expr {$x - 10.145}]
    set right [expr {$x + 10.145}]
    if {[string index $device 1] eq "a"} {
        stub mirror [dict get $below $side] $left 88.4
    } else {
        rect m1 [expr {$left - 0.115}] $track(mirror,$net) [expr {$left + 0.115}] 88.4
        via1 $left $track(mirror,$net)
        rect m2 $previous($side) [expr {$track(mirror,$net) - 0.18}] $left [expr {$track(mirror,$net) + 0.18}]
    }
    if {[string index $device 1] eq "e"} {
        stub mirror VSSA $right 88.4
    } else {
        rect m1 [expr {$right - 0.115}] $track(mirror,$net) [expr {$right + 0.115}] 88.4
        via1 $right $track(mirror,$net)
        set previous($side) $right
    }
}
rect m1 23.22 94.56 233.98 94.79
stub mirror_gates Y 120 94.79
tap p -10.7 256 82.8
via1 -10.5 82.8
via2 -10.5 82.8

# INPUT PAIR
# ABBA over BAAB with a dummy at each end, in its own n-well on TAIL; sources on the left
# taps at both sides and down the middle keep every p-diffusion within 15 um of one
rect nwell 1.6 98.3 52.4 207.0
foreach {row cell y order} {
    pair_bottom pair_unit_down 123.955 {D B A A B D}
    pair_top pair_unit_up 180.88 {D A B B A D}
} {
    for {set j 0} {$j < 6} {incr j} {
        set x [expr {9 + 6.6 * $j + ($j > 2 ? 3 : 0)}]
        set device [lindex $order $j]
        place X[dict get {D D A M1 B M2} $device]_$row$j [set $cell] $x $y
        if {$row eq "pair_bottom"} {
            set column [expr {$y + 25.18}]
            set gate [expr {$y - 25.255}]
            set gates mirror_gates
            set plate [list $gate [expr {$y - 24.5}]]
        } else {
            set column [expr {$y - 25.18}]
            set gate [expr {$y + 25.255}]
            set gates pair_gates
            set plate [list [expr {$y + 24.5}] $gate]
        }
        if {$device eq "D"} {
            dummy $x {*}$plate 2.645
            stub $row TAIL [expr {$x - 2.645}] $column
            continue
        }
        stub $row TAIL [expr {$x - 2.645}] $column
        stub $row [expr {$device eq "A" ? "XD" : "Y"}] [expr {$x + 2.645}] $column
        stub $gates [expr {$device eq "A" ? "INP" : "INN"}] $x $gate
    }
}
foreach x {2.5 27 51.5} { tap_vertical n $x 99.5 205.5 }
foreach row {pair_bottom pair_top} {
    foreach x {2.5 27 51.5} {
        via1 $x $track($row,TAIL)
        lappend span($row,TAIL) $x
    }
}

# CURRENT SOURCES
# one row of 4/4 units around the diode M0, a dummy at each end; drains on the right
set order {D M7a MT1 M7b M7c MT2 M7d M7e MT3 M0 M7f M7g MT4 M7h M7i MT5 M7j M7k D}
rect nwell 54.5 173.9 171.5 183.6
for {set k 0} {$k < 19} {incr k} {
    set x [expr {58.5 + 5.5 * $k}]
    set device [lindex $order $k]
    place X$device$k $source_unit $x 176.58
    stub sources VDDA [expr {$x - 2.145}] 174.4
    switch -glob $device {
        D   { dummy $x 177.9 178.835 2.145 }
        M0  { stub sources IB [expr {$x + 2.145}] 174.4 }
        MT* { stub sources TAIL [expr {$x + 2.145}] 174.4 }
        M7* { stub sources OUT [expr {$x + 2.145}] 174.4 }
    }
}
rect m1 62.02 178.605 153.98 178.835
stub source_gates IB 107.5 178.835
# ENB inverter and the IB pull-up, in the same well
place XMIp $pmos_switch 165 174.79
place XMPu $pmos_switch 168 174.79
stub sources VDDA 164.605 174.4
stub sources EN_I 165.395 174.4
stub sources VDDA 167.605 174.4
stub sources IB 168.395 174.4
stub source_gates ENB 165 175.255
stub source_gates EN_I 168 175.255
tap n 55 171 183.0
via1 170.0 183.0
via2 170.0 183.0
spine 170.0 VDDA sources 183.0
spine 171.0 IB {sources source_gates}

# SPINES
spine -1.5 OUT {sources stage2} 29.0
rect m3 -1.7 28.8 0.5 29.2
spine -2.5 TAIL {stage2 pair_bottom pair_top sources}
spine -3.5 EN_I {stage2 sources source_gates}
spine -4.5 ENB {stage2_gates source_gates}
spine -5.5 Y {stage2 mirror mirror_gates pair_bottom pair_top}
spine -6.5 X {stage2 stage2_gates mirror}
spine -7.5 XD {stage2 pair_bottom pair_top}
spine -8.5 INP {mirror_gates pair_gates}
spine -9.5 INN {mirror_gates pair_gates}
spine -10.5 VSSA {stage2 mirror} {62.2 82.8}
tracks

# PORTS
foreach {name x y layer} {
    VSSA -10.5 70 m3  OUT -1.5 45 m3  INP -8.5 120 m3  INN -9.5 120 m3  ENB -4.5 120 m3
    VDDA 120 170.0 m2  IB 120 170.8 m2
} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
}

gds write invslope_ota
quit -noprompt
