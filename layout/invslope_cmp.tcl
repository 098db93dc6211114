drc off
units internal
snap internal
load invslope_cmp
box 0 0 0 0

# HELPERS
# Coordinates are in um; Magic's internal unit is 5 nm.
proc iu {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} {
    set h [dict get {1 0.13 2 0.14} $kind]
    box values [iu [expr {$x - $h}]] [iu [expr {$y - $h}]] [iu [expr {$x + $h}]] [iu [expr {$y + $h}]]
    sky130::via${kind}_draw
}

proc stub {x y1 y2 {w 0.23}} {
    rect metal1 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc fixed_bbox {inst} {
    set b [cellname list property [instance list celldef $inst] FIXED_BBOX]
    return [list [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}

proc place_at {inst cx cy} {
    select cell $inst
    set b [box values]
    move to [expr {[iu $cx] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
        [expr {[iu $cy] - ([lindex $b 3] - [lindex $b 1]) / 2}]
    select clear
}

# DEVICES
# One row each, bottom to top, left to right; nets are {left gate right}, "-" is a shorted dummy.
# Stages 3 and 4 share the top row, so N5 and N6 stay short: a node there costs about 9 ns/fF
# of delay at ss_cold.
set rows {
    {
        {DP1 nfet_01v8 2 6 -}
        {M1a nfet_01v8 2 6 {TAIL INP N1}}
        {M2a nfet_01v8 2 6 {TAIL INN N3}}
        {M2b nfet_01v8 2 6 {N3 INN TAIL}}
        {M1b nfet_01v8 2 6 {N1 INP TAIL}}
        {DP2 nfet_01v8 2 6 -}
    }
    {
        {DP3 nfet_01v8 2 6 -}
        {M2c nfet_01v8 2 6 {TAIL INN N3}}
        {M1c nfet_01v8 2 6 {TAIL INP N1}}
        {M1d nfet_01v8 2 6 {N1 INP TAIL}}
        {M2d nfet_01v8 2 6 {N3 INN TAIL}}
        {DP4 nfet_01v8 2 6 -}
    }
    {
        {DI1 nfet_01v8 1 4 -}
        {MTa nfet_01v8 1 4 {VSSA IB TAIL}}
        {T2a nfet_01v8 1 4 {VSSA IB T2}}
        {T3a nfet_01v8 1 4 {VSSA IB T3}}
        {T3b nfet_01v8 1 4 {T3 IB VSSA}}
        {MB nfet_01v8 1 4 {VSSA IB IB}}
        {T2b nfet_01v8 1 4 {T2 IB VSSA}}
        {MTb nfet_01v8 1 4 {TAIL IB VSSA}}
        {DI2 nfet_01v8 1 4 -}
        {M21 nfet_01v8 4 2 {T2 N1 P1}}
        {M22 nfet_01v8 4 2 {P3 N3 T2}}
    }
    {
        {DL1 pfet_01v8_lvt 1 2 -}
        {D1a pfet_01v8_lvt 1 2 {VK P1 P1}}
        {D3a pfet_01v8_lvt 1 2 {VK P3 P3}}
        {X3a pfet_01v8_lvt 1 2 {VK P1 P3}}
        {X1a pfet_01v8_lvt 1 2 {VK P3 P1}}
        {D1b pfet_01v8_lvt 1 2 {VK P1 P1}}
        {D3b pfet_01v8_lvt 1 2 {P3 P3 VK}}
        {X1b pfet_01v8_lvt 1 2 {P1 P3 VK}}
        {X3b pfet_01v8_lvt 1 2 {P3 P1 VK}}
        {D3c pfet_01v8_lvt 1 2 {P3 P3 VK}}
        {D1c pfet_01v8_lvt 1 2 {P1 P1 VK}}
        {DL2 pfet_01v8_lvt 1 2 -}
        {M33 pfet_01v8_lvt 1 1 {N33 N33 VK}}
        {MEN pfet_01v8 1 0.5 {NP ENB VDDA}}
        {MEK pfet_01v8 2 0.5 {VDDA ENB VK}}
    }
    {
        {MPB nfet_01v8 0.42 0.5 {VSSA ENB IB}}
        {MPO nfet_01v8 0.42 0.5 {VSSA ENB OUT}}
        {M32 nfet_01v8_lvt 1 1 {T3 P1 N33}}
        {M31 nfet_01v8_lvt 1 1 {T3 P3 N5}}
        {M34 pfet_01v8_lvt 1 1 {N5 N33 VK}}
        {M35a pfet_01v8_lvt 1 1 {VK N5 N6}}
        {M35b pfet_01v8_lvt 1 1 {N6 N5 VK}}
        {M35c pfet_01v8_lvt 1 1 {VK N5 N6}}
        {M7 pfet_01v8 1 0.5 {OUT N6 NP}}
        {M10 nfet_01v8 0.42 2 {OUT N6 VSSA}}
        {M36a nfet_01v8 1 4 {N6 IB VSSA}}
        {M36b nfet_01v8 1 4 {VSSA IB N6}}
    }
}

proc rail {model} { return [expr {[string match n* $model] ? "VSSA" : "VDDA"}] }

foreach row $rows {
    foreach dev $row {
        lassign $dev name model w l
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
            topc 1 botc 0 viagl 100 viagr 100
    }
}

# LOAD RESISTOR ARRAY
# 32 segments in ABBA order (A: R1, B: R3) between a dummy bar at each end. Each chain starts
# at VK on the right, so N1 and N3 leave on the side next to the transistors.
set bars 34
set pitch 0.83
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RL w 0.35 l 138 nx $bars \
    viagl 100 viagr 100
lassign [fixed_bbox RL] resx resy
set chain(A) {}
set chain(B) {}
for {set j 31} {$j >= 0} {incr j -1} {
    lappend chain([expr {$j % 4 == 0 || $j % 4 == 3 ? "A" : "B"}]) [expr {$j + 1}]
}

# STUBS
# Guard rings of equal height are shared. Rings of unequal height stand apart, since their
# contact rows would overlap out of step, and are joined on metal 1. NMOS and PMOS groups in one
# row stand further apart and each group's ring is tied to its own rail.
set ringgap 0.5
set wellgap 2.0
set bridges {}

# Each terminal runs on metal 1 to a metal-2 track in the channel next to its row: sources and
# drains down, gates up. Channel c lies above row c (channel 0 under the bottom row).
set stubs {}
set r 0
foreach devs $rows {
    incr r
    set x 0.0
    set prev {}
    foreach dev $devs {
        lassign $dev name model w l nets
        lassign [fixed_bbox $name] rx ry
        if {$prev ne ""} {
            set prevry [lindex $place($prev) 3]
            set prevrail [lindex $place($prev) 6]
            if {$prevrail ne [rail $model]} {
                lappend stubs [list [expr {$r - 1}] down $prevrail $x $prev ring]
                set x [expr {$x + $wellgap}]
                lappend stubs [list [expr {$r - 1}] down [rail $model] $x $name ring]
            } elseif {abs($ry - $prevry) > 1e-6} {
                lappend bridges [list $r $x [expr {$x + $ringgap}] [expr {min($ry, $prevry)}]]
                set x [expr {$x + $ringgap}]
            }
        } else {
            lappend stubs [list [expr {$r - 1}] down [rail $model] $x $name ring]
        }
        set cx [expr {$x + $rx}]
        set x [expr {$cx + $rx}]
        set place($name) [list $r $cx $rx $ry $l $nets [rail $model]]
        set prev $name
    }
    lappend stubs [list [expr {$r - 1}] down [rail $model] $x $name ring]
    set rowright($r) $x
    foreach dev $devs {
        lassign $place([lindex $dev 0]) r cx rx ry l nets
        if {$nets eq "-"} continue
        set sd [expr {$l / 2.0 + 0.145}]
        lappend stubs [list [expr {$r - 1}] down [lindex $nets 0] [expr {$cx - $sd}] [lindex $dev 0] sd]
        lappend stubs [list [expr {$r - 1}] down [lindex $nets 2] [expr {$cx + $sd}] [lindex $dev 0] sd]
        lappend stubs [list $r up [lindex $nets 1] $cx [lindex $dev 0] gate]
    }
}
set rowcount $r

# Rows are centred on the widest one.
set xmax 0.0
foreach r [array names rowright] { set xmax [expr {max($xmax, $rowright($r))}] }
foreach r [array names rowright] { set shift($r) [expr {round(($xmax - $rowright($r)) * 50.0) / 100.0}] }
foreach name [array names place] {
    set r [lindex $place($name) 0]
    lset place($name) 1 [expr {[lindex $place($name) 1] + $shift($r)}]
}
set moved {}
foreach s $stubs {
    lset s 3 [expr {[lindex $s 3] + $shift([lindex $place([lindex $s 4]) 0])}]
    lappend moved $s
}
set stubs $moved
set moved {}
foreach b $bridges {
    set r [lindex $b 0]
    lappend moved [list $r [expr {[lindex $b 1] + $shift($r)}] [expr {[lindex $b 2] + $shift($r)}] [lindex $b 3]]
}
set bridges $moved
set rescx [expr {$xmax + 3.0 + $resx}]
proc barx {i} {
    global rescx pitch bars
    return [expr {$rescx + ($i - ($bars - 1) / 2.0) * $pitch}]
}
lappend stubs [list 0 down VK [barx [lindex $chain(A) 0]] RL bar]
lappend stubs [list 0 down VK [barx [lindex $chain(B) 0]] RL bar]
lappend stubs [list 0 down N1 [barx [lindex $chain(A) end]] RL bar]
lappend stubs [list 0 down N3 [barx [lindex $chain(B) end]] RL bar]
lappend stubs [list 0 down VSSA [expr {$rescx - $resx}] RL ring]

# TRACKS
# High-impedance nets get a quiet net or an empty slot beside them on every side, to keep
# their coupling (Miller coupling at stages 3 and 4) small, and take the tracks nearest their row.
set pitchy 0.9
set clear 1.0
set sensitive {N1 N3 P1 P3 N5 N6}
foreach s $stubs {
    lassign $s c zone net
    set key "$c $zone"
    if {![info exists zonenets($key)] || [lsearch $zonenets($key) $net] < 0} { lappend zonenets($key) $net }
}

proc spread {nets} {
    global sensitive
    set loud {}
    set quiet {}
    foreach net [lsort $nets] {
        if {[lsearch $sensitive $net] >= 0} { lappend loud $net } else { lappend quiet $net }
    }
    set order {}
    foreach net $loud {
        if {[llength $order] > 0 && [lsearch $sensitive [lindex $order end]] >= 0} {
            if {[llength $quiet] > 0} {
                set quiet [lassign $quiet q]
                lappend order $q
            } else {
                lappend order {}
            }
        }
        lappend order $net
    }
    return [concat $order $quiet]
}
foreach key [array names zonenets] {
    set zonenets($key) [spread $zonenets($key)]
    if {[lindex $key 1] eq "down"} { set zonenets($key) [lreverse $zonenets($key)] }
}

proc rowheight {r} {
    global rows place
    set h 0.0
    foreach dev [lindex $rows [expr {$r - 1}]] {
        set h [expr {max($h, 2.0 * [lindex $place([lindex $dev 0]) 3])}]
    }
    return $h
}

set y 0.0
for {set c 0} {$c <= $rowcount} {incr c} {
    foreach zone {up down} {
        if {![info exists zonenets($c\ $zone)]} continue
        foreach net $zonenets($c\ $zone) {
            set y [expr {$y + $pitchy}]
            if {$net ne ""} { set track($c\ $zone\ $net) $y }
        }
    }
    set y [expr {$y + $clear}]
    if {$c < $rowcount} {
        set ybot([expr {$c + 1}]) $y
        set y [expr {$y + [rowheight [expr {$c + 1}]] + $clear - $pitchy}]
    }
}

# PLACEMENT
foreach name [array names place] {
    lassign $place($name) r cx rx ry
    set cy($name) [expr {$ybot($r) + $ry}]
    place_at $name $cx $cy($name)
}
set rescy [expr {$ybot(1) + $resy}]
place_at RL $rescx $rescy

# LOCAL WIRING
foreach s $stubs {
    lassign $s c zone net x name kind
    set ty $track($c\ $zone\ $net)
    switch $kind {
        ring { set from [expr {$name eq "RL" ? $rescy : $cy($name)}] }
        bar  { set from [expr {$rescy - $resy + 1.65}] }
        sd   { set from [expr {$cy($name) - [lindex $place($name) 3] + 0.6}] }
        gate { set from [expr {$cy($name) + [lindex $place($name) 3] - 0.5}] }
    }
    stub $x $from $ty [expr {$kind eq "bar" ? 0.25 : 0.23}]
    via 1 $x $ty
    lappend trackx($c\ $zone\ $net) $x
}

foreach b $bridges {
    lassign $b r x1 x2 ry
    rect metal1 [expr {$x1 - 0.115}] [expr {$ybot($r) + 0.3}] [expr {$x2 + 0.115}] [expr {$ybot($r) + 2 * $ry - 0.3}]
}

# Shorted dummies: one metal-1 plate over gate, source, drain and the guard ring's sides.
foreach name [array names place] {
    lassign $place($name) r cx rx ry l nets
    if {$nets ne "-"} continue
    rect metal1 [expr {$cx - $rx}] [expr {$cy($name) - $ry + 0.2}] \
        [expr {$cx + $rx}] [expr {$cy($name) + $ry - 0.2}]
}

# RESISTOR JOINTS
# Joints alternate top and bottom. A-side joints run on metal 1 over the guard ring's line,
# B-side joints on metal 2 at the contact heads, so the two never cross.
set pad [expr {$resy - 1.65}]
foreach side {A B} {
    set segs $chain($side)
    for {set k 0} {$k < [llength $segs] - 1} {incr k} {
        set sign [expr {$k % 2 == 0 ? 1 : -1}]
        set x1 [barx [lindex $segs $k]]
        set x2 [barx [lindex $segs [expr {$k + 1}]]]
        if {$side eq "A"} {
            set yl [expr {$rescy + $sign * $resy}]
            foreach xb [list $x1 $x2] { stub $xb [expr {$rescy + $sign * ($resy - 0.6)}] $yl 0.25 }
            rect metal1 [expr {min($x1, $x2) - 0.125}] [expr {$yl - 0.115}] \
                [expr {max($x1, $x2) + 0.125}] [expr {$yl + 0.115}]
        } else {
            set yp [expr {$rescy + $sign * $pad}]
            via 1 $x1 $yp
            via 1 $x2 $yp
            rect metal2 $x1 [expr {$yp - 0.2}] $x2 [expr {$yp + 0.2}]
        }
    }
}
foreach {i edge} [list 0 [expr {$rescx - $resx}] [expr {$bars - 1}] [expr {$rescx + $resx}]] {
    foreach sign {1 -1} {
        set yp [expr {$rescy + $sign * $pad}]
        rect metal1 [barx $i] [expr {$yp - 0.15}] $edge [expr {$yp + 0.15}]
    }
}

# RISERS
# Every net with more than one track, and every port, rises on a metal-3 column near the middle
# of its own stubs. High-impedance columns keep 3 um apart.
set ports {VDDA VSSA INP INN OUT IB ENB}
foreach key [array names trackx] {
    set net [lindex $key 2]
    lappend tracks($net) $key
}
set risers {}
foreach net [lsort [array names tracks]] {
    if {[llength $tracks($net)] > 1 || [lsearch $ports $net] >= 0} { lappend risers $net }
}
proc free {x net} {
    global xr sensitive
    foreach other [array names xr] {
        set gap [expr {[lsearch $sensitive $net] >= 0 && [lsearch $sensitive $other] >= 0 ? 3.0 : 1.0}]
        if {abs($x - $xr($other)) < $gap} { return 0 }
    }
    return 1
}
foreach net [concat [lmap n $risers {expr {[lsearch $sensitive $n] >= 0 ? $n : [continue]}}] \
        [lmap n $risers {expr {[lsearch $sensitive $n] < 0 ? $n : [continue]}}]] {
    set xs {}
    foreach key $tracks($net) { lappend xs {*}$trackx($key) }
    set xs [lsort -real $xs]
    set x0 [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.2) * 0.2}]
    for {set k 0} {1} {incr k} {
        set x [expr {$x0 + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.2}]
        if {[free $x $net]} break
    }
    set xr($net) $x
}

foreach net [array names tracks] {
    set ys {}
    foreach key $tracks($net) {
        set xs $trackx($key)
        if {[info exists xr($net)]} { lappend xs $xr($net) }
        set ty $track($key)
        lappend ys $ty
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
        if {[info exists xr($net)]} { via 2 $xr($net) $ty }
    }
    if {[info exists xr($net)]} {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        rect metal3 [expr {$xr($net) - 0.2}] $y1 [expr {$xr($net) + 0.2}] $y2
        set ymid($net) [expr {($y1 + $y2) / 2.0}]
    }
}

# PORTS
set index 1
foreach net $ports {
    set x $xr($net)
    box values [iu [expr {$x - 0.2}]] [iu [expr {$ymid($net) - 0.2}]] \
        [iu [expr {$x + 0.2}]] [iu [expr {$ymid($net) + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
gds write invslope_cmp
quit -noprompt
