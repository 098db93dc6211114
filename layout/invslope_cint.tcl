# DRAWING HELPERS

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell 0 child 0 0
    identify $name
}

load invslope_cint
box 0 0 0 0

# UNITS
# 4 columns x 8 rows at 31.86 x 29.5 um. Bottom plates abut along a row, and the 0.8 um gaps
# between rows are filled, so metal 3 is one plate (TOP). The unit's top plate is metal 4 from
# -15.535 to 14.075 um about its origin; its bottom plate also comes up on a metal-4 bar at
# 15.43 to 15.83 um, which the straps keep clear of.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 28.3]
set columns 4
set rows 8
set pitchx 31.86
set pitchy 29.5
set n 1
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place XC$n $unit [expr {15.93 + $pitchx * $column}] [expr {14.35 + $pitchy * $row}]
        incr n
    }
}
set width [expr {$pitchx * $columns}]
set height [expr {$pitchy * ($rows - 1) + 28.7}]
rect m3 0 0 $width $height

# TOP PLATE STRAPS
# One 4 um metal-4 strap down the middle of each column to a bus below the plate, so the only
# metal 4 over bare metal 3 is the strap across each row gap.
set bus_top -1.0
set bus_bottom -3.0
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {15.93 - 0.73 + $pitchx * $column}]
    rect m4 [expr {$x - 2}] $bus_bottom [expr {$x + 2}] [expr {$height - 14.35}]
}
rect m4 [expr {15.2 - 2}] $bus_bottom [expr {15.2 + $pitchx * ($columns - 1) + 2}] $bus_top

# PORTS
# TOP on a metal-3 tab above the plate, BOT on the metal-4 bus
rect m3 [expr {$width / 2 - 2}] $height [expr {$width / 2 + 2}] [expr {$height + 2}]
set index 1
foreach {name x y layer} [list \
    TOP [expr {$width / 2}] [expr {$height + 1}] m3 \
    BOT [expr {$width / 2}] [expr {($bus_top + $bus_bottom) / 2}] m4] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
    port make $index
    incr index
}

select top cell
gds write invslope_cint
quit -noprompt
