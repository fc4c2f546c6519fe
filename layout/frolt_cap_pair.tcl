# Capacitor pair layout

# Any Tcl error exits non-zero, so that make stops
if {[catch {

puts "frolt_cap_pair: drawing"
drc off
units internal
snap internal

proc um {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Start from an empty cell, because load would read the .mag of an earlier run
file delete -force frolt_cap_pair.mag
load frolt_cap_pair

# Unit geometry as the generator draws a 4.85 um unit, in um from the unit's centre.
# The metal3 bottom plate is 6.71 um by 5.25 um; the bottom plate rises to a metal4
# strip on its right side, and the top plate's metal4 sits left of the centre.
set plate_x 3.355
set plate_y 2.625
set strip_inner 2.855
set strip_outer 3.335
set strip_y 2.565
set top_inner 1.5
set top_y 2.23
set top_centre -0.73

# Pitch: 1.29 um and 2.25 um between plates keep capm.11 and leave channels for the bottom-plate wiring
set pitch_x 8.0
set pitch_y 7.5
set columns 6
set rows 4
set edge_x [expr {2.5 * $pitch_x + $plate_x}]

# Common-centroid core in rows 1 and 2, columns 1 to 4, with a ring of dummies.
# Turning the array by 180 degrees about its centre swaps C1 and C2, and the wiring below keeps that
# symmetry exactly, so each wire on B1 has its twin on B2.
set core {
    2 {1 2 2 1}
    1 {2 1 1 2}
}

proc unit_x {column} {
    global pitch_x
    return [expr {($column - 2.5) * $pitch_x}]
}

proc unit_y {row} {
    global pitch_y
    return [expr {($row - 1.5) * $pitch_y}]
}

# Units in columns 3 to 5 are flipped, so that the right half is the left half turned round
proc side {column} {
    return [expr {$column < 3 ? 1 : -1}]
}

# Place the units
puts "frolt_cap_pair: placing [expr {$columns * $rows}] units"
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 4.85
dict set params l 4.85
set count {1 0 2 0}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set plate 0
        if {[dict exists $core $row] && $column >= 1 && $column <= 4} {
            set plate [lindex [dict get $core $row] [expr {$column - 1}]]
        }
        if {$plate == 0} {
            set name dummy_${row}_${column}
        } else {
            set name c${plate}_[dict get $count $plate]
            dict incr count $plate
        }
        set x [unit_x $column]
        set y [unit_y $row]
        box [um [expr {$x - $plate_x}]] [um [expr {$y - $plate_y}]] [um [expr {$x - $plate_x}]] [um [expr {$y - $plate_y}]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        if {[side $column] < 0} {
            select cell $name
            sideways
        }
        set unit($row,$column) $plate
    }
}
select clear

# Strip of a unit and the x of its top-plate centre, flipped with the unit
proc strip_span {column} {
    global strip_inner strip_outer
    set x [unit_x $column]
    set s [side $column]
    return [lsort -real [list [expr {$x + $s * $strip_inner}] [expr {$x + $s * $strip_outer}]]]
}

# Extend a unit's bottom-plate strip up or down to a wire edge
proc strip_to {row column edge} {
    global strip_y
    lassign [strip_span $column] x1 x2
    set y [unit_y $row]
    if {$edge > $y} {
        rect metal4 $x1 [expr {$y + $strip_y}] $x2 $edge
    } else {
        rect metal4 $x1 $edge $x2 [expr {$y - $strip_y}]
    }
}

# Tie the dummies.
# Each dummy has its plates shorted, so it adds no capacitance between TOP and a bottom plate, and is
# tied to B1 in the upper half and B2 in the lower half: its plate's capacitance to the substrate then
# loads a driven bottom plate, never the summing node, and each plate gets the same share.
puts "frolt_cap_pair: tying dummies"
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$unit($row,$column) != 0} {
            continue
        }
        set x [unit_x $column]
        set y [unit_y $row]
        set s [side $column]
        set a [expr {$x + $s * $top_inner}]
        set b [expr {$x + $s * $strip_inner}]
        rect metal4 [expr {min($a, $b)}] [expr {$y - 1}] [expr {max($a, $b)}] [expr {$y + 1}]
    }
}

# B1: a bus in the top channel, a wire under row 2 and a riser between columns 0 and 1
puts "frolt_cap_pair: wiring B1 and B2"
set bus_y 7.5
set middle_y 0.5
set half_width 0.25
set riser_x -16.0
set middle_end [lindex [strip_span 0] 0]
set middle_far [lindex [strip_span 3] 1]

rect metal4 -$edge_x [expr {$bus_y - $half_width}] $edge_x [expr {$bus_y + $half_width}]
rect metal4 $middle_end [expr {-$middle_y - $half_width}] $middle_far [expr {-$middle_y + $half_width}]
rect metal4 [expr {$riser_x - $half_width}] [expr {-$middle_y - $half_width}] [expr {$riser_x + $half_width}] $bus_y
foreach {row column} {3 0 3 1 3 2 3 3 3 4 3 5} {
    strip_to $row $column [expr {$bus_y + $half_width}]
}
foreach {row column} {2 0 2 1 2 4} {
    strip_to $row $column [expr {$bus_y - $half_width}]
}
foreach {row column} {1 0 1 2 1 3} {
    strip_to $row $column [expr {-$middle_y + $half_width}]
}

# B2: the same wiring turned by 180 degrees
rect metal4 -$edge_x [expr {-$bus_y - $half_width}] $edge_x [expr {-$bus_y + $half_width}]
rect metal4 -$middle_far [expr {$middle_y - $half_width}] [expr {-$middle_end}] [expr {$middle_y + $half_width}]
rect metal4 [expr {-$riser_x - $half_width}] -$bus_y [expr {-$riser_x + $half_width}] [expr {$middle_y + $half_width}]
foreach {row column} {0 5 0 4 0 3 0 2 0 1 0 0} {
    strip_to $row $column [expr {-$bus_y - $half_width}]
}
foreach {row column} {1 5 1 4 1 1} {
    strip_to $row $column [expr {-$bus_y + $half_width}]
}
foreach {row column} {2 5 2 3 2 2} {
    strip_to $row $column [expr {$middle_y - $half_width}]
}

# TOP: a metal5 strap along each core row, joined at the centre, with one via4 on every unit's top plate
puts "frolt_cap_pair: wiring TOP"
set strap_half 0.8
set via_half 0.59
foreach row {1 2} {
    set y [unit_y $row]
    rect metal5 -$edge_x [expr {$y - $strap_half}] $edge_x [expr {$y + $strap_half}]
    for {set column 1} {$column <= 4} {incr column} {
        set x [expr {[unit_x $column] + [side $column] * $top_centre}]
        rect via4 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    }
}
rect metal5 -$strap_half [expr {[unit_y 1] - $strap_half}] $strap_half [expr {[unit_y 2] + $strap_half}]

# Label the ports
set y [unit_y 2]
pin TOP metal5 -$edge_x [expr {$y - $strap_half}] [expr {-$edge_x + 1.6}] [expr {$y + $strap_half}]
pin B1 metal4 -$edge_x [expr {$bus_y - $half_width}] [expr {-$edge_x + 1}] [expr {$bus_y + $half_width}]
pin B2 metal4 [expr {$edge_x - 1}] [expr {-$bus_y - $half_width}] $edge_x [expr {-$bus_y + $half_width}]

# Write the GDS; writeall first, because without it the generated units come out empty
select top cell
writeall force
gds write frolt_cap_pair
puts "frolt_cap_pair: wrote frolt_cap_pair.gds"

} message]} {
    puts stderr "frolt_cap_pair: $message"
    exit 1
}
quit -noprompt
