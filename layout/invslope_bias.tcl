drc off

# DRAWING HELPERS

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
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
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
    via1 $x $ty
    lappend span($channel,$net) $x
}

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

# shorted dummy: one metal-1 plate over gate, both columns and the ring's sides
proc dummy {x y half_width half_height} {
    rect m1 [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

load invslope_bias
box 0 0 0 0

# DEVICES
set core_nmos  [generate sky130_fd_pr__nfet_01v8 w 4 l 4 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set core_pmos  [generate sky130_fd_pr__pfet_01v8 w 4 l 4 nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100]
set weak_pmos  [generate sky130_fd_pr__pfet_01v8 w 0.42 l 16 nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100]
set small_nmos [generate sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set small_pmos [generate sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set rb_strips  [generate sky130_fd_pr__res_high_po_0p35 l 50 nx 6 guard 1 viagl 100 viagr 100]
set cy_unit    [generate sky130_fd_pr__cap_mim_m3_1 w 7 l 7]

# CHANNELS
# track heights
# The spine corridor lies left of the rows, between x = 4 and x = 7.
foreach {channel net y} {
    nmos VSSA 6.9  nmos RS 7.7  nmos PB 8.5  nmos NB 9.3  nmos IB_OTA 10.1
    gates NB 17.3  gates PB 18.1
    pmos VDDA 25.2  pmos PB 26.0  pmos NB 26.8  pmos IB_CMP 27.6  pmos Y 28.4
    switch VSSA 29.6  switch VDDA 30.4  switch PB 31.2  switch NB 32.0  switch XN 32.8
    switch X 33.6  switch Y 34.4
    switch_gates X 38.0  switch_gates Y 38.8  switch_gates ENB 39.6  switch_gates EN 40.4
} {
    set track($channel,$net) $y
}

# RB
# Six strips lie along x at y = 3. Strips 0 and 5 are dummies tied to the ring at both ends, and
# RB1 to RB4 on strips 1 to 4 join at alternating ends (R1 right, R2 left, R3 right).
place XRB $rb_strips 30 3 90
proc strip {k} { return [expr {0.925 + 0.83 * $k}] }
set left {2.95 5.055}
set right {54.945 57.05}
foreach end [list $left $right] {
    rect m1 [lindex $end 0] 0.07 [lindex $end 1] [expr {[strip 0] + 0.125}]
}
rect m1 [lindex $right 0] [expr {[strip 5] - 0.125}] [lindex $right 1] 5.93
rect m1 [lindex $right 0] [expr {[strip 1] - 0.125}] [lindex $right 1] [expr {[strip 2] + 0.125}]
rect m1 [lindex $left 0] [expr {[strip 2] - 0.125}] [lindex $left 1] [expr {[strip 3] + 0.125}]
rect m1 [lindex $right 0] [expr {[strip 3] - 0.125}] [lindex $right 1] [expr {[strip 4] + 0.125}]
# RB4's far end goes to the ring with dummy strip 5
rect m1 [lindex $left 0] [expr {[strip 4] - 0.125}] [lindex $left 1] 5.93
# RS leaves strip 1 across the ring's end
rect m1 1.385 [expr {[strip 1] - 0.125}] [lindex $left 1] [expr {[strip 1] + 0.125}]
stub nmos RS 1.5 [expr {[strip 1] - 0.125}]
stub nmos VSSA 16 5.8
stub nmos VSSA 44 5.8

# CORE NMOS
# D MNO MN2a MN2b MN1 MN2c MN2d D with shared rings, sources on the left
set y 13.83
set order {D MNO MN2a MN2b MN1 MN2c MN2d D}
set columns {MNO {VSSA IB_OTA} MN2a {RS PB} MN2b {RS PB} MN1 {VSSA NB} MN2c {RS PB} MN2d {RS PB}}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {10.715 + 5.43 * $k}]
    set device [lindex $order $k]
    if {$device eq "D"} {
        place XDN$k $core_nmos $x $y
        dummy $x $y 2.715 2.43
        continue
    }
    place X$device $core_nmos $x $y
    lassign [dict get $columns $device] source drain
    stub nmos $source [expr {$x - 2.145}] [expr {$y - 2.0}]
    stub nmos $drain [expr {$x + 2.145}] [expr {$y - 2.0}]
    stub gates NB $x [expr {$y + 2.1}]
}
stub nmos VSSA 8.0 $y
stub nmos VSSA 51.44 $y

# CORE PMOS
# D MP4 MP3 MPO D with shared rings, sources on the left
# MP5 does not fit the 4/4 pitch, so it sits in its own ring past the right dummy, in the same well.
set y 21.655
set order {D MP4 MP3 MPO D}
set columns {MP4 {VDDA NB} MP3 {VDDA PB} MPO {VDDA IB_CMP}}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {10.715 + 5.43 * $k}]
    set device [lindex $order $k]
    if {$device eq "D"} {
        place XDP$k $core_pmos $x $y
        dummy $x $y 2.715 2.455
        continue
    }
    place X$device $core_pmos $x $y
    lassign [dict get $columns $device] source drain
    stub pmos $source [expr {$x - 2.145}] [expr {$y + 2.0}]
    stub pmos $drain [expr {$x + 2.145}] [expr {$y + 2.0}]
    stub gates PB $x [expr {$y - 2.1}]
}
place XMP5 $weak_pmos 44.365 $y
stub pmos VDDA 36.22 [expr {$y + 0.2}]
stub pmos Y 52.51 [expr {$y + 0.2}]
stub gates PB 44.365 [expr {$y - 0.35}]
# rings of unequal height stand 0.5 um apart, joined on metal 1 over MP5's whole ring side
rect m1 35.035 [expr {$y - 0.84}] 35.765 [expr {$y + 0.84}]
stub pmos VDDA 8.0 $y
stub pmos VDDA 35.15 $y

# START-UP AND POWER-DOWN SWITCHES
# NMOS and PMOS groups stand 2 um apart, each ring tied to its own rail
foreach {name x nets} {
    MNPD 9.215 {VSSA ENB NB}  MNS 11.645 {VSSA X PB}  MNRY 14.075 {VSSA ENB Y}
    MNXB 16.505 {VSSA ENB X}  MNXA 18.935 {VSSA Y X}
    MPXA 23.365 {VDDA ENB XN}  MPXB 25.795 {XN Y X}  MPPU 28.225 {VDDA EN PB}
} {
    if {[string index $name 1] eq "N"} {
        set y 36.24
        place X$name $small_nmos $x $y
    } else {
        set y 36.265
        place X$name $small_pmos $x $y
    }
    lassign $nets source gate drain
    stub switch $source [expr {$x - 0.645}] [expr {$y - 0.2}]
    stub switch $drain [expr {$x + 0.645}] [expr {$y - 0.2}]
    stub switch_gates $gate $x [expr {$y + 0.33}]
}
stub switch VSSA 8.0 36.24
stub switch VSSA 20.15 36.24
stub switch VDDA 22.15 36.265
stub switch VDDA 29.44 36.265

# CY
# top plate (Y) on metal 4, bottom plate (VSSA) down to the switch channel
place XCY $cy_unit 38.5 36.0
spine 38.5 VSSA switch 33.0
via3 32.5 36.0
rect m4 32.29 35.7 35.0 36.3

# SPINES
spine 7.0 PB {nmos gates pmos switch}
spine 6.0 NB {nmos gates pmos switch}
spine 5.0 VSSA {nmos switch}
spine 4.0 VDDA {pmos switch}
spine 31.0 X {switch switch_gates}
spine 32.5 Y {pmos switch switch_gates} 36.0

# ports leave on their tracks at the left edge
foreach {channel net} {nmos VSSA  pmos VDDA  switch_gates EN  switch_gates ENB  nmos IB_OTA  pmos IB_CMP} {
    lappend span($channel,$net) 1.0
}
tracks

# PORTS
set index 1
foreach {name channel} {VDDA pmos  VSSA nmos  EN switch_gates  ENB switch_gates  IB_OTA nmos  IB_CMP pmos} {
    set y $track($channel,$name)
    box [um 1.0] [um [expr {$y - 0.1}]] [um 1.2] [um [expr {$y + 0.1}]]
    label $name center m2
    port make $index
    incr index
}

select top cell
gds write invslope_bias
quit -noprompt
