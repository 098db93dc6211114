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

proc generate {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args]
}

proc place {name cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell 0 child 0 0
    identify $name
}

# metal-1 stub from y to the net's metal-2 track in a channel
proc stub {channel net x y} {
    global track span
    set ty $track($channel,$net)
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
    via1 $x $ty
    lappend span($channel,$net) $x
}

proc tracks {} {
    global track span
    foreach key [array names span] {
        set xs [lsort -real $span($key)]
        set y $track($key)
        rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.18}] [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.18}]
    }
}

proc tap_vertical {kind x y1 y2} {
    rect ${kind}sd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.24}] [expr {$x + 0.145}] [expr {$y2 - 0.24}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

load invslope_sw
box 0 0 0 0

# DEVICES
# The 32/4 series PMOS is four 8 um fingers, in the same model bin as one 32 um device. The reset
# NMOS stays one 8 um finger: narrower fingers fall in another bin and give 11% more Ron at ss_cold.
set series_p [generate sky130_fd_pr__pfet_01v8_lvt w 8 l 4 nf 4 guard 0 topc 1 botc 0]
set shunt_p  [generate sky130_fd_pr__pfet_01v8_lvt w 0.42 l 4 nf 1 guard 0 topc 1 botc 0]
set ref_p    [generate sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
set rst_p    [generate sky130_fd_pr__pfet_01v8_lvt w 2 l 0.5 nf 1 guard 0 topc 1 botc 0]
set ped_p    [generate sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 1 botc 0]
set series_n [generate sky130_fd_pr__nfet_01v8 w 2 l 0.25 nf 1 guard 0 topc 0 botc 1]
set shunt_n  [generate sky130_fd_pr__nfet_01v8 w 0.42 l 0.25 nf 1 guard 0 topc 0 botc 1]
set ref_n    [generate sky130_fd_pr__nfet_01v8 w 1 l 0.25 nf 1 guard 0 topc 0 botc 1]
set rst_n    [generate sky130_fd_pr__nfet_01v8 w 8 l 0.25 nf 1 guard 0 topc 0 botc 1]

# CHANNELS
# bottom: NMOS gates; middle: sources and drains of both rows; top: PMOS gates.
# The middle channel holds only signal nets, so no control line runs beside SUM, N8 or N10.
# Nets on one level never overlap in x.
set nrow_top 7.4
set prow_bottom 12.6
set prow_height 8.0
foreach {channel nets y step} {
    bottom {INR8 INR8B INR10 INR10B {ZER8 IN8 REF8 ZER10 IN10 REF10} VSSA RST} 3.4 -0.8
    middle {VIN {M8 M10 VOUT} {N8 N10 SUM} VCM VREFN} 11.6 -0.8
    top {INR8B INR8 INR10B INR10 {ZER8B IN8B REF8B PED8B ZER10B IN10B REF10B PED10B RSTB} VDDA} 22.1 0.8
} {
    foreach level $nets {
        foreach net $level { set track($channel,$net) $y }
        set y [expr {$y + $step}]
    }
}

# ROW DEVICES
# PMOS sources and drains end on the row's lower edge, NMOS ones on the row's upper edge.
# nets: the diffusion columns from left to right, then the gate; a column with no net is left to
# the caller
proc pmos {name cell x w l nf columns gate} {
    global prow_bottom
    set y [expr {$prow_bottom + $w / 2.0 + 0.18}]
    place $name $cell $x $y
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $columns $k]
        if {$net ne ""} {
            stub middle $net [expr {$x + ($k - $nf / 2.0) * $pitch}] [expr {$prow_bottom + 0.2}]
        }
    }
    set gate_y [expr {$y + $w / 2.0 + 0.14}]
    if {$nf > 1} {
        set half [expr {$nf * $pitch / 2.0 - 0.165}]
        rect m1 [expr {$x - $half}] [expr {$gate_y - 0.115}] [expr {$x + $half}] [expr {$gate_y + 0.115}]
    }
    stub top $gate $x $gate_y
}

proc nmos {name cell x w columns gate} {
    global nrow_top
    set y [expr {$nrow_top - $w / 2.0 - 0.155}]
    place $name $cell $x $y
    stub middle [lindex $columns 0] [expr {$x - 0.27}] [expr {$nrow_top - 0.2}]
    stub middle [lindex $columns 1] [expr {$x + 0.27}] [expr {$nrow_top - 0.2}]
    stub bottom $gate $x [expr {$y - $w / 2.0 - 0.12}]
}

# Tap columns stand between slots: n-taps in the PMOS row to VDDA, p-taps in the NMOS row to VSSA.
set tapx {}
proc taps {x} {
    global tapx prow_bottom prow_height nrow_top
    lappend tapx $x
    tap_vertical n $x $prow_bottom [expr {$prow_bottom + $prow_height}]
    stub top VDDA $x [expr {$prow_bottom + $prow_height - 0.3}]
    tap_vertical p $x [expr {$nrow_top - 2.0}] $nrow_top
    stub bottom VSSA $x [expr {$nrow_top - 1.7}]
}

# T-SWITCHES, ZERO, REFERENCE AND PEDESTAL SWITCHES
# Both modes are one slice drawn twice, shifted in x: zero switch, series, shunt, series,
# reference, pedestal, each series pair in the same orientation. The zero switch is the VIN-side
# half again with VCM on its outer columns, so both halves of a conversion see the same M8 node.
# The series NMOS sits between PMOS columns, clear of them. N8 and N10 take the inner PMOS
# columns, the smaller junction.
set clearance 0.7
set x 5.0
foreach mode {8 10} {
    foreach {name outer gate} [list XMzer$mode VCM ZER$mode XMin${mode}a VIN IN$mode] {
        taps $x
        set a [expr {$x + $clearance + 8.905}]
        pmos ${name}p $series_p $a 8 4 4 [list $outer M$mode $outer M$mode $outer] ${gate}B
        nmos ${name}n $series_n [expr {$a - 2.145}] 2 [list $outer M$mode] $gate
        set x [expr {$a + 8.905 + $clearance}]
    }
    taps $x

    set s [expr {$x + $clearance + 2.47}]
    pmos XMin${mode}sp $shunt_p $s 0.42 4 1 [list M$mode VCM] INR$mode
    nmos XMin${mode}sn $shunt_n $s 0.42 [list M$mode VCM] INR${mode}B
    set x [expr {$s + 2.47 + $clearance}]
    taps $x

    set b [expr {$x + $clearance + 8.905}]
    pmos XMin${mode}bp $series_p $b 8 4 4 [list M$mode N$mode M$mode N$mode M$mode] INR${mode}B
    nmos XMin${mode}bn $series_n [expr {$b - 2.145}] 2 [list M$mode N$mode] INR$mode
    set x [expr {$b + 8.905 + $clearance}]
    taps $x

    set r [expr {$x + $clearance + 0.72}]
    pmos XMref${mode}p $ref_p $r 0.42 0.5 1 [list VREFN N$mode] REF${mode}B
    nmos XMref${mode}n $ref_n [expr {$r + 1.2}] 1 [list VREFN N$mode] REF$mode

    # The pedestal PMOS takes VDDA on its right column from the next tap column on metal 1, so
    # no supply track enters the middle channel. Its N8 column lines up with the reference NMOS's
    # N8 stub, so both land on one via.
    set p [expr {$r + 1.2 + 0.27 + 0.395}]
    set x [expr {$p + 0.72 + $clearance}]
    pmos XMped${mode} $ped_p $p 1 0.5 1 [list N$mode {}] PED${mode}B
    rect m1 [expr {$p + 0.28}] [expr {$prow_bottom + 0.3}] $x [expr {$prow_bottom + 0.56}]
}

# The shared tracks cover both slices end to end, so N8 and N10 see the same neighbours.
foreach net {VIN VCM VREFN} { lappend span(middle,$net) [lindex $tapx 0] $x }

# RESET SWITCH
# The 8 um NMOS reaches down past the NMOS row, where only VSSA crosses it; its gate takes the
# lowest track.
taps $x
set r [expr {$x + $clearance + 2.02}]
pmos XMrstp $rst_p [expr {$r - 1.3}] 2 0.5 1 {VOUT SUM} RSTB
nmos XMrstn $rst_n $r 8 {VOUT SUM} RST
set x [expr {$r + 0.54 + $clearance}]
taps $x
set right [expr {$x + 0.6}]

# N-WELL
rect nwell [expr {[lindex $tapx 0] - 0.6}] [expr {$prow_bottom - 0.5}] $right \
    [expr {$prow_bottom + $prow_height + 0.5}]

# CONTROL RISERS
# Each R-side control drives a series half and a shunt, so it reaches both gate channels on metal 3
# at the left edge, away from SUM.
set riser(INR8) 0.6
set riser(INR8B) 1.6
set riser(INR10) 2.6
set riser(INR10B) 3.6
foreach net {INR8 INR8B INR10 INR10B} {
    set rx $riser($net)
    foreach channel {bottom top} {
        via2 $rx $track($channel,$net)
        lappend span($channel,$net) $rx
    }
    rect m3 [expr {$rx - 0.2}] [expr {$track(bottom,$net) - 0.2}] [expr {$rx + 0.2}] [expr {$track(top,$net) + 0.2}]
}
tracks

# PORTS
set index 1
foreach {net channel layer} {
    VIN middle m2  VREFN middle m2  VCM middle m2  N8 middle m2  N10 middle m2  VOUT middle m2
    SUM middle m2  IN8 bottom m2  IN8B top m2  INR8 riser m3  INR8B riser m3  ZER8 bottom m2
    ZER8B top m2  REF8 bottom m2  REF8B top m2  PED8B top m2  IN10 bottom m2  IN10B top m2
    INR10 riser m3  INR10B riser m3  ZER10 bottom m2  ZER10B top m2  REF10 bottom m2
    REF10B top m2  PED10B top m2  RST bottom m2  RSTB top m2  VDDA top m2  VSSA bottom m2
} {
    if {$channel eq "riser"} {
        set px $riser($net)
        set py [expr {($track(bottom,$net) + $track(top,$net)) / 2.0}]
    } else {
        set xs [lsort -real $span($channel,$net)]
        set px [lindex $xs [expr {[llength $xs] / 2}]]
        set py $track($channel,$net)
    }
    box [um [expr {$px - 0.1}]] [um [expr {$py - 0.1}]] [um [expr {$px + 0.1}]] [um [expr {$py + 0.1}]]
    label $net center $layer
    port make $index
    incr index
}
foreach net {M8 M10} {
    set xs [lsort -real $span(middle,$net)]
    set px [lindex $xs 0]
    set py $track(middle,$net)
    box [um [expr {$px - 0.1}]] [um [expr {$py - 0.1}]] [um [expr {$px + 0.1}]] [um [expr {$py + 0.1}]]
    label $net center m2
}

select top cell
gds write invslope_sw
quit -noprompt
