# UNIT COUNTS
# One list per kind, groups 0 to 9. A count of 0 draws no group and no port.
set counts {
    main {23 13 12 26 0 36 38 40 43 48}
    tap1 {4 2 2 4 0 5 5 5 5 5}
    tap2 {1 1 1 2 0 1 1 1 1 2}
}
set replica 3

# FLOORPLAN
set rows 14             ;# unit rows inside the dummy ring
set tracks 3            ;# gate lines that one column can carry
set pitch_x 3.9
set pitch_y 3.2
set lane_pitch 0.8      ;# gate lanes in a column, Metal3
set track_pitch 0.8     ;# gate lines in the channel, Metal4 and Metal5
set bus_width 6.0       ;# drain bus, Metal3 to TopMetal1
set vss_width 6.0
set strap_height 16.0
set output build/layout/unit_array.gds

# SEQUENCE
# Each charge-dummy group follows its group, so the two share columns or sit side by side.
set sequence {}
foreach group {0 1 2 3 4 5 6 7 8 9} {
    foreach kind {main tap1 tap2} {
        set count [lindex [dict get $counts $kind] $group]
        if {$count == 0} continue
        set net [expr {$kind eq "main" ? "main$group" : "${kind}_$group"}]
        lappend sequence $net $count d$net $count
    }
}

# HALVES
# Every group is split over the two halves. The odd unit of a group goes to the left and
# right half in turn, so neither half grows by more than a few units.
set left {}
set right {}
set odd 0
foreach {net count} $sequence {
    set half [expr {$count / 2}]
    set extra [expr {$count % 2}]
    set to_left [expr {$half + ($extra && $odd == 0)}]
    if {$extra} { set odd [expr {1 - $odd}] }
    lappend left $net $to_left
    lappend right $net [expr {$count - $to_left}]
}

# Fill columns from the centre outwards, one unit per row, opening a column when it is full
# or when it would need more gate lines than it has.
proc pack {list rows tracks} {
    set columns {}
    set column {}
    set nets {}
    foreach {net count} $list {
        for {set i 0} {$i < $count} {incr i} {
            if {[llength $column] == $rows || ([lsearch $nets $net] < 0 && [llength $nets] == $tracks)} {
                lappend columns [list $column $nets]
                set column {}
                set nets {}
            }
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            lappend column $net
        }
    }
    if {[llength $column]} { lappend columns [list $column $nets] }
    return $columns
}

# A group and its charge dummy switch in antiphase, so their lines never take neighbouring
# lanes, where the coupling would count twice. Two nets take the outer lanes.
proc lanes {nets tracks} {
    if {[llength $nets] == 2} { return [list [lindex $nets 0] 0 [lindex $nets 1] [expr {$tracks - 1}]] }
    set order $nets
    if {[llength $nets] == 3} {
        lassign $nets one two three
        foreach order [list $nets [list $one $three $two] [list $two $one $three]] {
            set clash 0
            foreach first [lrange $order 0 end-1] second [lrange $order 1 end] {
                if {"d$first" eq $second || "d$second" eq $first} { set clash 1 }
            }
            if {!$clash} break
        }
    }
    set result {}
    set k 0
    foreach net $order {
        lappend result $net $k
        incr k
    }
    return $result
}

set left_columns [pack $left $rows $tracks]
set right_columns [pack $right $rows $tracks]
set half_width [expr {max([llength $left_columns], [llength $right_columns])}]
set columns [expr {2 * $half_width + 3}]
set centre [expr {$half_width + 1}]
set grid_rows [expr {$rows + 2}]
if {$replica > $rows} { error "the replica needs $replica rows" }

# GRID
# tile(col,row) holds the unit's role: fill, net (gate on that line) or replica;
# line(col,net) the gate line of that net in that column.
for {set col 0} {$col < $columns} {incr col} {
    for {set row 0} {$row < $grid_rows} {incr row} {
        set tile($col,$row) fill
    }
}
# The right half is the left half turned about the centre, so it fills its rows top down.
foreach side {left right} {
    set index 0
    foreach entry [set ${side}_columns] {
        lassign $entry units nets
        if {$side eq "left"} {
            set col [expr {$centre - 1 - $index}]
        } else {
            set col [expr {$centre + 1 + $index}]
        }
        set row 0
        foreach net $units {
            if {$side eq "left"} {
                set tile($col,[expr {$row + 1}]) $net
            } else {
                set tile($col,[expr {$rows - $row}]) $net
            }
            incr row
        }
        foreach {net k} [lanes $nets $tracks] {
            set line($col,$net) $k
        }
        incr index
    }
}
# The 14 unit rows cannot centre an odd replica, which then sits half a row below the centre.
set first [expr {1 + ($rows - $replica) / 2}]
for {set i 0} {$i < $replica} {incr i} {
    set tile($centre,[expr {$first + $i}]) replica
}

# UNIT CELL
# The kit's generator draws the unit once; every tile places it.
drc off
load scratch -silent
box 0um 0um 0um 0um
magic::gencell sg13g2::sg13_lv_nmos unit w 0.6 l 0.2 nf 1 m 1 guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 0 viagate 0
set unit [lindex [cellname list children scratch] 0]
load unit_array -silent
cellname delete scratch

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Vias are painted with their metals grown by 0.05 um on every side.
proc via {type lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $type $x1 $y1 $x2 $y2
}

proc place {name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $name child 0 0
}

# TILE GEOMETRY
# Offsets from a tile's lower left corner. The unit's origin sits at (1.2, 2.2): source
# pad left, drain pad right, gate contact on top.
set unit_x 1.2
set unit_y 2.2
set vss_line {0.0 0.9}     ;# Metal1, so that the pad lines have Metal2 to themselves
set pad_line {1.1 1.7}
set source_x {0.78 1.04}
set drain_x {1.36 1.62}
proc track_x {k} { return [expr {1.95 + $k * $::lane_pitch}] }
set kelvin_x 0.25        ;# the replica's source line, left of the unit

proc tile_units {col row role lane} {
    global pitch_x pitch_y unit unit_x unit_y source_x drain_x
    set x [expr {$col * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    place $unit [expr {$x + $unit_x}] [expr {$y + $unit_y}]
    lassign $source_x s1 s2
    lassign $drain_x d1 d2
    # gate contact widened for a via and for Metal1's minimum area
    rect m1 [expr {$x + 1.02}] [expr {$y + 2.545}] [expr {$x + 1.38}] [expr {$y + 2.85}]

    if {$role eq "replica"} {
        global kelvin_x
        via via1 m1 m2 [expr {$x + $s1 + 0.03}] [expr {$y + 2.05}] [expr {$x + $s1 + 0.23}] [expr {$y + 2.25}]
        rect m2 [expr {$x + $kelvin_x - 0.05}] [expr {$y + 2.0}] [expr {$x + $s2 + 0.02}] [expr {$y + 2.3}]
        via via2 m2 m3 [expr {$x + $kelvin_x}] [expr {$y + 2.05}] [expr {$x + $kelvin_x + 0.2}] [expr {$y + 2.25}]
        set rep [track_x 1]
        via via1 m1 m2 [expr {$x + $d1 + 0.03}] [expr {$y + 2.05}] [expr {$x + $d1 + 0.23}] [expr {$y + 2.25}]
        rect m2 [expr {$x + $d1 - 0.02}] [expr {$y + 2.0}] [expr {$x + $rep + 0.25}] [expr {$y + 2.3}]
        via via2 m2 m3 [expr {$x + $rep}] [expr {$y + 2.05}] [expr {$x + $rep + 0.2}] [expr {$y + 2.25}]
    } else {
        # source to the vss line, over a substrate tie
        rect m1 [expr {$x + $s1}] [expr {$y + 0.5}] [expr {$x + $s2}] [expr {$y + 1.9}]
        rect psd [expr {$x + 0.66}] [expr {$y + 0.5}] [expr {$x + 1.16}] [expr {$y + 1.0}]
        rect psc [expr {$x + 0.83}] [expr {$y + 0.67}] [expr {$x + 0.99}] [expr {$y + 0.83}]
        # drain to the pad line, or to vss for dummies
        if {$role eq "active"} {
            rect m1 [expr {$x + $d1}] [expr {$y + 1.25}] [expr {$x + $d2}] [expr {$y + 1.9}]
            via via1 m1 m2 [expr {$x + $d1 + 0.03}] [expr {$y + 1.3}] [expr {$x + $d1 + 0.23}] [expr {$y + 1.5}]
        } else {
            rect m1 [expr {$x + $d1}] [expr {$y + 0.5}] [expr {$x + $d2}] [expr {$y + 1.9}]
        }
    }

    if {$role eq "fill"} {
        # gate tied to the source
        rect m1 [expr {$x + $s1}] [expr {$y + 2.3}] [expr {$x + 1.1}] [expr {$y + 2.85}]
    } else {
        set track [track_x $lane]
        via via1 m1 m2 [expr {$x + 1.1}] [expr {$y + 2.6}] [expr {$x + 1.3}] [expr {$y + 2.8}]
        rect m2 [expr {$x + 1.05}] [expr {$y + 2.55}] [expr {$x + $track + 0.25}] [expr {$y + 2.85}]
        via via2 m2 m3 [expr {$x + $track}] [expr {$y + 2.6}] [expr {$x + $track + 0.2}] [expr {$y + 2.8}]
    }
}

# UNITS
for {set col 0} {$col < $columns} {incr col} {
    for {set row 0} {$row < $grid_rows} {incr row} {
        set net $tile($col,$row)
        switch -- $net {
            fill { tile_units $col $row fill 0 }
            replica { tile_units $col $row replica 0 }
            default {
                set role [expr {[string index $net 0] eq "d" ? "dummy" : "active"}]
                tile_units $col $row $role $line($col,$net)
                lappend reach($col,$net) $row
            }
        }
    }
}

# ROW LINES
# Each row's vss and pad lines run the full width into the side buses.
set width [expr {$columns * $pitch_x}]
set height [expr {$grid_rows * $pitch_y}]
set bus_left [expr {-1.0 - $bus_width}]
set bus_right [expr {$width + 1.0 + $bus_width}]
# 2 um between the buses keeps TopMetal1 apart
set vss_left [expr {$bus_left - 2.0 - $vss_width}]
set vss_right [expr {$bus_right + 2.0 + $vss_width}]
for {set row 0} {$row < $grid_rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    lassign $vss_line v1 v2
    lassign $pad_line p1 p2
    rect m1 $vss_left [expr {$y + $v1}] $vss_right [expr {$y + $v2}]
    rect m2 $bus_left [expr {$y + $p1}] $bus_right [expr {$y + $p2}]
    via via2 m2 m3 [expr {$bus_left + 0.1}] [expr {$y + $p1 + 0.1}] -1.1 [expr {$y + $p2 - 0.1}]
    via via2 m2 m3 [expr {$width + 1.1}] [expr {$y + $p1 + 0.1}] [expr {$bus_right - 0.1}] [expr {$y + $p2 - 0.1}]
}

# DRAIN BUS
# Metal3 to TopMetal1 stacked on both sides, joined below the array by TopMetal1.
set strap_top -2.0
set strap_bottom [expr {$strap_top - $strap_height}]
foreach {x1 x2} [list $bus_left -1.0 [expr {$width + 1.0}] $bus_right] {
    rect m3 $x1 0 $x2 $height
    rect m4 $x1 0 $x2 $height
    rect m5 $x1 0 $x2 $height
    rect via3 [expr {$x1 + 0.1}] 0.1 [expr {$x2 - 0.1}] [expr {$height - 0.1}]
    rect via4 [expr {$x1 + 0.1}] 0.1 [expr {$x2 - 0.1}] [expr {$height - 0.1}]
    rect m6 $x1 $strap_bottom $x2 $height
    rect via5 [expr {$x1 + 0.5}] 0.5 [expr {$x2 - 0.5}] [expr {$height - 0.5}]
}
rect m6 $bus_left $strap_bottom $bus_right $strap_top

# SOURCE BUS
# Metal1 to TopMetal2 stacked on both sides, joined below the drain strap by Metal2 and
# TopMetal2. The two straps do not overlap, to keep the pad's capacitance down.
set vss_top [expr {$strap_bottom - 2.0}]
set vss_bottom [expr {$vss_top - $strap_height}]
foreach {x1 x2} [list $vss_left [expr {$vss_left + $vss_width}] [expr {$vss_right - $vss_width}] $vss_right] {
    foreach layer {m1 m2 m3 m4 m5 m6 m7} {
        rect $layer $x1 $vss_bottom $x2 $height
    }
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$x1 + 0.1}] [expr {$vss_bottom + 0.1}] [expr {$x2 - 0.1}] [expr {$height - 0.1}]
    }
    rect via5 [expr {$x1 + 0.5}] [expr {$vss_bottom + 0.5}] [expr {$x2 - 0.5}] [expr {$height - 0.5}]
    rect via6 [expr {$x1 + 0.1}] [expr {$vss_bottom + 0.1}] [expr {$x2 - 0.1}] [expr {$height - 0.1}]
}
rect m2 $vss_left $vss_bottom $vss_right $vss_top
rect m7 $vss_left $vss_bottom $vss_right $vss_top

# ROW STRAPS
# Each row line would be tens of ohms across the array, so every fourth column carries a
# strap down to the drain strap (Metal4, 0.9 um) and, two columns on, one down to the source
# strap (Metal5, 2.5 um, since the sources' drop moves the units' current most). They land
# in the lane left of the unit, which only the replica's column uses.
for {set col 1} {$col < $columns} {incr col 2} {
    if {$col == $centre} continue
    set x [expr {$col * $pitch_x}]
    set a [expr {$x + 0.25}]
    set b [expr {$x + 0.45}]
    if {$col % 4 == 1} {
        for {set row 0} {$row < $grid_rows} {incr row} {
            set y [expr {$row * $pitch_y}]
            rect m3 [expr {$x + 0.15}] [expr {$y + 1.2}] [expr {$x + 0.55}] [expr {$y + 1.6}]
            via via2 m2 m3 $a [expr {$y + 1.3}] $b [expr {$y + 1.5}]
            via via3 m3 m4 $a [expr {$y + 1.3}] $b [expr {$y + 1.5}]
        }
        set foot [expr {$strap_top - 3.5}]
        rect m4 [expr {$x + 0.05}] $foot [expr {$x + 0.95}] [expr {$y + 1.6}]
        foreach layer {m4 m5} { rect $layer [expr {$x - 0.3}] $foot [expr {$x + 1.0}] [expr {$foot + 2.5}] }
        rect via4 [expr {$x - 0.2}] [expr {$foot + 0.1}] [expr {$x + 0.9}] [expr {$foot + 2.4}]
        rect via5 [expr {$x - 0.2}] [expr {$foot + 0.1}] [expr {$x + 0.9}] [expr {$foot + 2.4}]
    } else {
        for {set row 0} {$row < $grid_rows} {incr row} {
            set y [expr {$row * $pitch_y}]
            foreach layer {m2 m3 m4} {
                rect $layer [expr {$x + 0.15}] [expr {$y + 0.25}] [expr {$x + 0.55}] [expr {$y + 0.65}]
            }
            foreach type {via1 via2 via3 via4} {
                rect $type $a [expr {$y + 0.35}] $b [expr {$y + 0.55}]
            }
        }
        set foot [expr {$vss_top - 3.5}]
        rect m5 [expr {$x + 0.05}] $foot [expr {$x + 2.55}] [expr {$y + 0.65}]
        foreach layer {m2 m3 m4 m5} { rect $layer [expr {$x - 0.3}] $foot [expr {$x + 2.55}] [expr {$foot + 2.5}] }
        foreach type {via2 via3 via4} {
            rect $type [expr {$x - 0.2}] [expr {$foot + 0.1}] [expr {$x + 2.45}] [expr {$foot + 2.4}]
        }
    }
}

# GATE LINES
# Column lines in Metal3 rise into a channel above the array, where each net has one line,
# in Metal4 and Metal5 by turns. Each group's dummies follow its active lines, so no line
# runs beside its own dummy. The replica's three lines run through the channel to its top edge.
set nets {}
foreach group {0 1 2 3 4 5 6 7 8 9} {
    foreach prefix {"" d} {
        foreach kind {main tap1 tap2} {
            set net $prefix[expr {$kind eq "main" ? "main$group" : "${kind}_$group"}]
            if {[lsearch $sequence $net] >= 0} { lappend nets $net }
        }
    }
}
set channel [expr {$height + 1.0}]
set top [expr {$channel + [llength $nets] * $track_pitch + 1.0}]
set index 0
foreach net $nets {
    set y [expr {$channel + $index * $track_pitch}]
    set layer [expr {$index % 2 ? "m5" : "m4"}]
    set xs {}
    for {set col 0} {$col < $columns} {incr col} {
        if {![info exists line($col,$net)]} continue
        set x [expr {$col * $pitch_x + [track_x $line($col,$net)]}]
        set low [expr {[lindex [lsort -integer $reach($col,$net)] 0] * $pitch_y + 2.55}]
        rect m3 [expr {$x - 0.05}] $low [expr {$x + 0.25}] [expr {$y + 0.3}]
        set length($net) [expr {[info exists length($net)] ? $length($net) : 0.0}]
        set length($net) [expr {$length($net) + $y + 0.3 - $low}]
        via via3 m3 m4 $x [expr {$y + 0.05}] [expr {$x + 0.2}] [expr {$y + 0.25}]
        if {$layer eq "m5"} {
            rect m4 [expr {$x - 0.1}] [expr {$y - 0.05}] [expr {$x + 0.3}] [expr {$y + 0.35}]
            via via4 m4 m5 $x [expr {$y + 0.05}] [expr {$x + 0.2}] [expr {$y + 0.25}]
        }
        lappend xs $x
    }
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.05}]
    set x2 [expr {max([lindex $xs end] + 0.25, $x1 + 1.0)}]
    rect $layer $x1 $y $x2 [expr {$y + 0.3}]
    set length($net) [expr {$length($net) + $x2 - $x1}]
    box [format %.3fum $x1] [format %.3fum $y] [format %.3fum [expr {$x1 + 0.3}]] [format %.3fum [expr {$y + 0.3}]]
    label $net c $layer
    incr index
}

set x [expr {$centre * $pitch_x}]
set low [expr {$first * $pitch_y + 2.0}]
foreach {net offset} [list vreg [track_x 0] rep [track_x 1] rep_source $kelvin_x] {
    rect m3 [expr {$x + $offset - 0.05}] $low [expr {$x + $offset + 0.25}] $top
    box [format %.3fum [expr {$x + $offset - 0.05}]] [format %.3fum [expr {$top - 0.3}]] \
        [format %.3fum [expr {$x + $offset + 0.25}]] [format %.3fum $top]
    label $net c m3
}

# PORTS ON THE BUSES
set middle [expr {$width / 2}]
box [format %.3fum [expr {$middle - 1}]] [format %.3fum [expr {$strap_bottom + 1}]] \
    [format %.3fum [expr {$middle + 1}]] [format %.3fum [expr {$strap_top - 1}]]
label pad c m6
box [format %.3fum [expr {$middle - 1}]] [format %.3fum [expr {$vss_bottom + 1}]] \
    [format %.3fum [expr {$middle + 1}]] [format %.3fum [expr {$vss_top - 1}]]
label vss c m7

# SUMMARY
# active units per row, for the row lines' current
set busiest 0
for {set row 0} {$row < $grid_rows} {incr row} {
    set active 0
    for {set col 0} {$col < $columns} {incr col} {
        set net $tile($col,$row)
        if {$net ne "fill" && $net ne "replica" && [string index $net 0] ne "d"} { incr active }
    }
    set busiest [expr {max($busiest, $active)}]
}
set lengths [lsort -real [lmap net $nets {set length($net)}]]
puts "unit_array: $columns columns by $grid_rows rows, [format %.1f [expr {$vss_right - $vss_left}]] x [format %.1f [expr {$top - $vss_bottom}]] um"
puts "unit_array: at most $busiest active units in a row, gate lines [format %.0f [lindex $lengths 0]] to [format %.0f [lindex $lengths end]] um"

# OUTPUT
select top cell
file mkdir [file dirname $output]
gds write $output

# EXTRACTION
# Flat, as the sign-off extracts it, with the unit's own labels left out.
flatten -dotoplabels unit_array_flat
load unit_array_flat
cd [file dirname $output]
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o unit_array_magic.spice
quit -noprompt
