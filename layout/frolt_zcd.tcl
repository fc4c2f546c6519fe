# Frolt zero-crossing detector layout

# Start from an empty folder: load would read a cell left by an earlier run
drc off
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
load frolt_zcd -force

# Device rows sit between routing channels. Each device brings its source and
# drain stripes out on metal1 into the channel on one side and its gate into the
# channel on the other. Channels hold one metal2 track per net, and metal3 trunks
# beside the rows join a net's tracks in different channels. In every channel the
# tracks of the row above lie above those of the row below, so the metal1 stubs
# coming from the two sides never meet; clash stops the script where two would.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place one generated device with its left edge at x0, centred on yc. The
# offsets below are those of the generator's cells for one gate contact row:
# 0.57 um from the outer stripe to the ring, 0.63 um (NMOS) or 0.655 um (PMOS)
# from the diffusion to the ring, the diffusion moved 0.155 um or 0.18 um away
# from the contact row, and a 0.16 um or 0.205 um gap to the gate contacts.
proc device {name model w l nf x0 yc side {right_ring 100}} {
    global dev
    set nmos [string match n* $model]
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc [expr {$side eq "down"}]
    dict set p botc [expr {$side eq "up"}]
    dict set p viagl 100
    dict set p viagr $right_ring
    dict set p viagt 0
    dict set p viagb 0
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2 + 0.57}]
    set hh [expr {$w / 2.0 + ($nmos ? 0.63 : 0.655)}]
    set cx [expr {$x0 + $hw}]

    # The generator puts the cell's lower left corner at the box
    box [um $x0] [um [expr {$yc - $hh}]] [um $x0] [um [expr {$yc - $hh}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    set s [expr {$side eq "up" ? 1 : -1}]
    set yd [expr {$yc + $s * ($nmos ? 0.155 : 0.18)}]
    set gap [expr {$nmos ? 0.16 : 0.205}]
    dict set dev $name [dict create cx $cx yc $yc w $w l $l nf $nf pitch $pitch \
        hw $hw hh $hh s $s yd $yd gap $gap]
    return [expr {$x0 + 2 * $hw}]
}

proc get {name key} {
    global dev
    return [dict get $dev $name $key]
}

# Channels: name, top edge, nets from top to bottom
proc channel {name top nets} {
    global track
    set y [expr {$top - 0.55}]
    foreach net $nets {
        if {$net ne "-"} {
            dict set track $name $net y $y
            dict set track $name $net xs {}
        }
        set y [expr {$y - 0.6}]
    }
    return [expr {$y + 0.6 - 0.55}]
}

proc channel_height {nets} {
    return [expr {1.1 + 0.6 * ([llength $nets] - 1)}]
}

# Run a metal1 stub from (x, y0) to a track; the landings are drawn with the tracks
proc clash {x y0 ch net} {
    global track stubs
    set y [dict get $track $ch $net y]
    set lo [expr {min($y, $y0) - 0.16}]
    set hi [expr {max($y, $y0) + 0.16}]
    foreach other $stubs {
        lassign $other ox olo ohi onet
        if {$onet ne $net && abs($ox - $x) < 0.42 && $lo < $ohi && $olo < $hi} {
            return $onet
        }
    }
    return ""
}

proc stub {x y0 ch net} {
    global track stubs
    set other [clash $x $y0 $ch $net]
    if {$other ne ""} {
        error "stubs of $net and $other meet at x = $x in $ch"
    }
    set y [dict get $track $ch $net y]
    lappend stubs [list $x [expr {min($y, $y0) - 0.16}] [expr {max($y, $y0) + 0.16}] $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $y0)}] [expr {$x + 0.115}] [expr {max($y, $y0)}]
    dict set track $ch $net xs [linsert [dict get $track $ch $net xs] end $x]
}
set stubs {}

# Source or drain stripe k of a device to a net in the channel on its stripe side
proc sd {name k ch net} {
    set x [expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [get $name pitch]}]
    set end [expr {[get $name yd] + [get $name s] * [get $name w] / 2.0}]
    stub $x $end $ch $net
}

proc sd_all {name ch even odd} {
    for {set k 0} {$k <= [get $name nf]} {incr k} {
        sd $name $k $ch [expr {$k % 2 == 0 ? $even : $odd}]
    }
}

# Gate contacts joined by a metal1 bar across the device, then a stub to the
# net from the first point along the bar that is clear of other stubs
proc gate {name ch net} {
    set s [get $name s]
    set edge [expr {[get $name yd] - $s * ([get $name w] / 2.0 + [get $name gap])}]
    set y1 $edge
    set y2 [expr {$edge - $s * 0.23}]
    set cx [get $name cx]
    set reach [expr {[get $name hw] - 0.35}]
    rect metal1 [expr {$cx - $reach}] [expr {min($y1, $y2)}] [expr {$cx + $reach}] [expr {max($y1, $y2)}]
    set ym [expr {($y1 + $y2) / 2}]
    for {set k 0} {$k <= 2 * int($reach / 0.05)} {incr k} {
        set x [expr {$cx + 0.05 * (($k + 1) / 2) * ($k % 2 ? 1 : -1)}]
        if {abs($x - $cx) <= $reach - 0.115 && [clash $x $ym $ch $net] eq ""} {
            stub $x $ym $ch $net
            return
        }
    }
    error "no clear place for the gate stub of $name"
}

# Guard ring to its supply through the ring's left or right metal1
proc ring {name edge ch net} {
    global track
    set x [expr {[get $name cx] + ($edge eq "left" ? -1 : 1) * [get $name hw]}]
    set yc [get $name yc]
    set inner [expr {[get $name hh] - 0.1}]
    set y0 [expr {[dict get $track $ch $net y] > $yc ? $yc + $inner : $yc - $inner}]
    stub $x $y0 $ch $net
}

# Rows and channels from the top
set ch0 {IBZ VDD}
set ch1 {IBZ tail VDD INP - INN}
set ch2 {tail VDD - o1a - o1b - PD VSS vg vr}
set ch3 {VSS vg vr - o1a - o1b - r8 o3 - ob PD}
set ch4 {VSS OUT ob - o3 r8 ma o2 pdb vg IBZ VDD}
set ch5 {ma o2 o3 - ob pdb PD IBZ VDD}

# Half heights of rows D, E and C: the tallest device of each, from its width
# and the generator's 0.63 um (NMOS) or 0.655 um (PMOS) to the ring
set half_d [expr {2.6 / 2 + 0.63}]
set half_e [expr {3.6 / 2 + 0.63}]
set half_c [expr {6.4 / 2 + 0.655}]
set top 0.0
set row_a [expr {$top - [channel_height $ch0] - 2.655}]
set row_b [expr {$row_a - 2.655 - [channel_height $ch1] - 2.655}]
set row_d [expr {$row_b - 2.655 - [channel_height $ch2] - $half_d}]
set row_e [expr {$row_d - $half_d - [channel_height $ch3] - $half_e}]
set row_c [expr {$row_e - $half_e - [channel_height $ch4] - $half_c}]
channel ch0 $top $ch0
channel ch1 [expr {$row_a - 2.655}] $ch1
channel ch2 [expr {$row_b - 2.655}] $ch2
channel ch3 [expr {$row_d - $half_d}] $ch3
channel ch4 [expr {$row_e - $half_e}] $ch4
set bottom [channel ch5 [expr {$row_c - $half_c}] $ch5]

# Row A: tail device in two halves round the bias diode, dummies at the ends
puts "frolt_zcd: placing the bias and tail row"
set x -18.33
set x [device DA1 pfet_01v8 4 1 2 $x $row_a down]
set x [device PTL pfet_01v8 4 1 9 $x $row_a down]
set x [device PB pfet_01v8 4 1 2 $x $row_a down]
set x [device PTR pfet_01v8 4 1 9 $x $row_a down]
set x [device DA2 pfet_01v8 4 1 2 $x $row_a down]
foreach d {DA1 DA2} {
    sd_all $d ch1 VDD VDD
    gate $d ch0 VDD
}
foreach d {PTL PTR} {
    sd_all $d ch1 VDD tail
    gate $d ch0 IBZ
}
sd_all PB ch1 VDD IBZ
gate PB ch0 IBZ
ring DA1 left ch0 VDD
ring DA2 right ch0 VDD

# Row B: input pair as P1 P2 P2 P1, dummies at the ends
puts "frolt_zcd: placing the input pair"
set x -19.44
set x [device DB1 pfet_01v8_lvt 4 0.6 2 $x $row_b down]
set x [device P1A pfet_01v8_lvt 4 0.6 8 $x $row_b down]
set x [device P2A pfet_01v8_lvt 4 0.6 8 $x $row_b down]
set x [device P2B pfet_01v8_lvt 4 0.6 8 $x $row_b down]
set x [device P1B pfet_01v8_lvt 4 0.6 8 $x $row_b down]
set x [device DB2 pfet_01v8_lvt 4 0.6 2 $x $row_b down]
foreach d {DB1 DB2} {
    sd_all $d ch2 VDD VDD
    gate $d ch1 VDD
}
foreach d {P1A P1B} {
    sd_all $d ch2 tail o1a
    gate $d ch1 INP
}
foreach d {P2A P2B} {
    sd_all $d ch2 tail o1b
    gate $d ch1 INN
}
ring DB1 left ch1 VDD
ring DB2 right ch1 VDD

# Row D: first-stage loads and clamp, mirror images about the centre, with the
# clamp's bias replica beyond the left dummy
puts "frolt_zcd: placing the loads and clamp"
set x -17.45
foreach {d w l} {
    NPDG 0.42 0.15  NR2 2 0.15  NR1 1 0.5  DD1 2.6 0.5  NPDA 0.42 0.15  NXA 2.34 0.5
    NDA 2.6 0.5  NCL 2 0.15  NDB 2.6 0.5  NXB 2.34 0.5  NPDB 0.42 0.15  DD2 2.6 0.5
} {
    set x [expr {[device $d nfet_01v8 $w $l 1 $x $row_d down 0] + 0.6}]
}
foreach {d left right g} {
    NPDG VSS vg PD  NR2 vr vg vg  NR1 VSS vr vr  DD1 VSS VSS VSS  NPDA VSS o1a PD
    NXA VSS o1a o1b  NDA VSS o1a o1a  NCL o1a o1b vg  NDB o1b VSS o1b  NXB o1b VSS o1a
    NPDB o1b VSS PD  DD2 VSS VSS VSS
} {
    sd $d 0 ch3 $left
    sd $d 1 ch3 $right
    gate $d ch2 $g
    ring $d left ch2 VSS
}

# Rows E and C: second stage, replica and output in columns
# Each NMOS faces the PMOS below it across channel ch4, drain to drain, so the
# stage's nodes are joined inside that channel. Where two facing stripes carry
# different signals, one of them is a supply whose track lies beyond the other's.
puts "frolt_zcd: placing the second stage and output"
set pitch 2.3
foreach {column nd nw nl nleft nright ng pd pw pl pleft pright pg} {
    0 NPD3 0.42 0.15 o3 VSS PD      PPUA 0.42 0.15 VDD ma pdb
    1 NON2 1 0.15 VSS OUT ob        POP2 4 0.18 VDD OUT ob
    2 NON1 3 0.15 VSS ob o3         POP1 0.84 0.18 VDD ob o3
    3 N7 3.6 0.15 VSS o3 r8         P7 3.6 0.2 VDD o3 o2
    4 N8 3.6 0.15 VSS r8 r8         P8 3.6 0.2 VDD r8 ma
    5 N3 3.2 0.2 VSS ma o1a         P3 6.4 0.2 VDD ma ma
    6 N4 3.2 0.2 VSS o2 o1b         P5 6.4 0.2 VDD o2 ma
    7 NPDR 0.42 0.15 r8 VSS PD      PPUO 0.42 0.15 VDD o2 pdb
    8 NIPD 0.5 0.15 VSS pdb PD      PIPD 0.42 0.25 VDD pdb PD
    9 - 0 0 - - -                   PPUB 0.5 0.15 VDD IBZ pdb
    10.2 - 0 0 - - -                PR 2 1 VDD vg IBZ
} {
    set cx [expr {($column - 5.5) * $pitch}]
    if {$nd ne "-"} {
        device $nd nfet_01v8 $nw $nl 1 [expr {$cx - 0.57 - ($nl + 0.29) / 2}] $row_e down 0
        sd $nd 0 ch4 $nleft
        sd $nd 1 ch4 $nright
        gate $nd ch3 $ng
        ring $nd left ch4 VSS
    }
    device $pd pfet_01v8 $pw $pl 1 [expr {$cx - 0.57 - ($pl + 0.29) / 2}] $row_c up 0
    sd $pd 0 ch4 $pleft
    sd $pd 1 ch4 $pright
    gate $pd ch5 $pg
    ring $pd left ch5 VDD
}
set c_left [expr {-5.5 * $pitch - 1.2}]
set c_right [expr {4.7 * $pitch + 1.8}]
rect nwell $c_left [expr {$row_c - $half_c - 0.295}] $c_right [expr {$row_c + $half_c + 0.295}]

# Trunk positions
# Supplies and slow controls run at the sides. Each signal's trunk goes on a
# 0.7 um grid near the mean of its landings, 1.4 um clear of trunks that share
# its height. The o1a and o1b trunks mirror each other 5.6 um apart, because
# their coupling loads the first stage twice over.
proc span {net} {
    global track
    set xs {}
    set ys {}
    foreach ch [dict keys $track] {
        if {[dict exists $track $ch $net]} {
            lappend ys [dict get $track $ch $net y]
            lappend xs {*}[dict get $track $ch $net xs]
        }
    }
    return [list $xs [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc free {x y1 y2} {
    global trunks
    foreach {net tx} $trunks {
        lassign [span $net] xs b1 b2
        if {abs($tx - $x) < 1.39 && $y1 <= $b2 + 0.5 && $b1 <= $y2 + 0.5} {
            return 0
        }
    }
    return 1
}

proc place_trunk {net {x ""}} {
    global trunks
    lassign [span $net] xs y1 y2
    if {$x eq ""} {
        set x [expr {0.7 * round([tcl::mathfunc::max {*}$xs] / 1.4 + [tcl::mathfunc::min {*}$xs] / 1.4)}]
    }
    for {set step 0} {$step < 60} {incr step} {
        set candidate [expr {$x + 0.7 * (($step + 1) / 2) * ($step % 2 ? 1 : -1)}]
        if {[free $candidate $y1 $y2]} {
            dict set trunks $net $candidate
            return $candidate
        }
    }
    error "no room for the trunk of $net"
}

set trunks {VDD -22.6 IBZ -21.9 PD -21.2 VSS 21.2}
place_trunk o1a -2.8
place_trunk o1b 2.8
foreach net {ma o2 r8 o3 ob pdb tail vg vr} {
    place_trunk $net
}

# Tracks and trunks
# Landings closer than 0.6 um share one metal1 bar, with a via only every 0.4 um.
puts "frolt_zcd: drawing tracks and trunks"
set reach {}
foreach ch [dict keys $track] {
    foreach net [dict keys [dict get $track $ch]] {
        set y [dict get $track $ch $net y]
        set xs [lsort -real [dict get $track $ch $net xs]]
        set ends $xs
        if {[llength $xs] > 0} {
            set start [lindex $xs 0]
            set last $start
            set via -1e9
            foreach x [concat $xs 1e9] {
                if {$x - $last >= 0.6} {
                    rect metal1 [expr {$start - 0.16}] [expr {$y - 0.16}] [expr {$last + 0.16}] [expr {$y + 0.16}]
                    set start $x
                }
                if {$x < 1e8 && $x - $via >= 0.4} {
                    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
                    set via $x
                }
                set last $x
            }
        }
        if {[dict exists $trunks $net]} {
            set tx [dict get $trunks $net]
            lappend ends [expr {$tx - 0.15}] [expr {$tx + 0.15}]
            rect via2 [expr {$tx - 0.14}] [expr {$y - 0.14}] [expr {$tx + 0.14}] [expr {$y + 0.14}]
            dict lappend reach $net $y
        }
        dict set track $ch $net ends $ends
    }
}

foreach ch [dict keys $track] {
    foreach net [dict keys [dict get $track $ch]] {
        set ends [dict get $track $ch $net ends]
        if {[llength $ends] == 0} continue
        set y [dict get $track $ch $net y]
        set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.16}]
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}
foreach {net tx} $trunks {
    set ys [dict get $reach $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    rect metal3 [expr {$tx - 0.2}] $y1 [expr {$tx + 0.2}] $y2
}

# Port and net labels
proc tag {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}
set n 1
foreach net {VDD VSS INP INN OUT IBZ PD} {
    if {[dict exists $trunks $net]} {
        tag $net metal3 [dict get $trunks $net] [lindex [dict get $reach $net] 0]
    } else {
        foreach ch [dict keys $track] {
            if {[dict exists $track $ch $net]} {
                tag $net metal2 [lindex [dict get $track $ch $net xs] 0] [dict get $track $ch $net y]
                break
            }
        }
    }
    port $net make $n
    incr n
}
foreach net {o1a o1b ma o2 r8 o3 ob pdb tail} {
    tag $net metal3 [dict get $trunks $net] [lindex [dict get $reach $net] 0]
}

# Write the layout
puts "frolt_zcd: writing frolt_zcd.gds"
writeall force
gds write frolt_zcd
quit -noprompt
