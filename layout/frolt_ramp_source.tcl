# Frolt ramp source layout

drc off
snap internal

# Start from an empty cell: load would reopen a drawing left from an earlier run
foreach f [glob -nocomplain frolt_ramp_source.mag sky130_fd_pr__*.mag] { file delete $f }
load frolt_ramp_source

# Shapes, in um on the 5 nm grid
proc q {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

# Vias with the enclosures that Magic's rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Place a kit device with its lower left corner at x y, and keep its geometry:
# centre, finger pitch and gate pad height, all in um.
proc device {name type w l nf x y} {
    global D
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    set b [box values]
    select clear
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 0.0925} { set he 0.0925 }
    set g2p [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    dict set D $name [dict create \
        x1 [expr {[lindex $b 0] * 0.005}] y1 [expr {[lindex $b 1] * 0.005}] \
        x2 [expr {[lindex $b 2] * 0.005}] y2 [expr {[lindex $b 3] * 0.005}] \
        cx [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}] \
        cy [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}] \
        w $w l $l nf $nf pitch [expr {2 * ($he + 0.145)}] gy [expr {$w / 2.0 + $g2p}]]
}
proc g {name key} { global D; return [dict get [dict get $D $name] $key] }
proc strip {name j} { expr {[g $name cx] + ($j - [g $name nf] / 2.0) * [g $name pitch]} }
proc finger {name i} { expr {[g $name cx] + ($i - ([g $name nf] - 1) / 2.0) * [g $name pitch]} }
proc top {name} { expr {[g $name cy] + [g $name gy]} }
proc bottom {name} { expr {[g $name cy] - [g $name gy]} }

set P sky130_fd_pr__pfet_01v8
set N sky130_fd_pr__nfet_01v8

# Rows: name type w(per finger) l nf
# The stop path sits under the steering pair, to keep its wires short.
set rowN {
    {XIPDN N 0.5 0.25 1} {XPDB N 1 0.15 1} {XSDG N 1 0.15 1} {XSI N 4 0.15 1}
    {XPDN N 0.5 0.15 1} {XNB N 1 1 1} {XNZ N 1 1 8} {XNC N 1 1 4} {XPDC N 0.5 0.15 1}
    {XIEN N 0.5 0.25 1} {XL1N1 N 0.5 0.25 1} {XL1N2 N 0.5 0.25 1} {XL2N1 N 0.5 0.25 1}
    {XL2N2 N 0.5 0.25 1} {XD1N N 0.5 0.25 1} {XD2N N 0.5 0.25 1} {XD3N N 0.5 0.25 1}
    {XD4N1 N 0.5 0.25 1} {XD4N2 N 0.5 0.25 1} {XHN1 N 1 0.15 1} {XHN2 N 1 0.15 1} {XHIN N 2 0.15 1}
    {XRN2 N 0.5 0.25 1} {XRN3 N 0.5 0.25 1} {XRN1 N 2 0.15 1}
    {XSN1 N 1 0.15 1} {XSN2 N 2 0.15 1} {XIRN1 N 3 0.15 1}
    {XIRN2 N 0.5 0.15 1} {XTIN N 1 0.25 1} {XSDN N 4 0.15 1}
}
set rowP {
    {XIPDP P 1 0.25 1} {XSB P 1 0.15 1} {XMB P 4 1 1} {XSBC P 1 0.15 1} {XBA P 2.6 1 1}
    {XBB P 5 0.5 2} {XIEP P 1 0.25 1} {XL1P1 P 1 0.25 1} {XL1P2 P 1 0.25 1}
    {XL2P1 P 1 0.25 1} {XL2P2 P 1 0.25 1} {XD1P P 1 0.25 1} {XD2P P 1 0.25 1}
    {XD3P P 1 0.25 1} {XD4P1 P 1 0.25 1} {XD4P2 P 1 0.25 1} {XHP1 P 2 0.15 1} {XHP2 P 2 0.15 1}
    {XHIP P 4 0.15 1} {XRP1 P 3 0.25 1} {XRP2 P 3 0.25 1}
    {XRP3 P 3 0.25 1} {XSP2 P 8 0.15 1} {XSP1 P 8 0.15 1}
    {XIRP1 P 4 0.15 1} {XIRP2 P 8 0.15 1} {XTIP P 2 0.25 1}
}

# Connections of the two logic rows: strip 0, strip 1 (or every even and odd
# strip of a multi-finger device), gate
set pins {
    XIPDN {VSS pdb PD} XPDB {VSS bp PD} XSDG {nd bp pdb} XSI {nd IREF pdb}
    XPDN {VSS nb PD} XNB {VSS nb nb} XNZ {VSS IBZ nb} XNC {VSS vbc nb} XPDC {VSS vbc PD}
    XTIN {VSS tien steer} XSDN {VSS ndd pdb}
    XIEN {VSS enb RAMP_EN} XL1N1 {VSS held enb} XL1N2 {VSS held l2} XL2N1 {VSS l2 STOP}
    XL2N2 {VSS l2 held} XRN1 {VSS run STOP} XRN2 {VSS run enb} XRN3 {VSS run held}
    XD1N {VSS rd1 RST} XD2N {VSS rd2 rd1} XD3N {VSS rd3 rd2} XD4N1 {VSS rstd rd3} XD4N2 {VSS rstd STOP}
    XSN1 {VSS steerb run} XSN2 {VSS steerb hold} XHN1 {VSS holdb RST} XHN2 {VSS holdb rstd} XHIN {VSS hold holdb} XIRN1 {VSS steer steerb} XIRN2 {VSS steer PD}
    XIPDP {VDD pdb PD} XSB {nbp nb PD} XMB {VDD nbp bp} XSBC {VDD vbh PD} XBA {vbh vbs vbc}
    XBB {vbs vbc vbc} XTIP {VDD tien steer} XIEP {VDD enb RAMP_EN}
    XL1P1 {VDD l1 enb} XL1P2 {l1 held l2} XL2P1 {VDD l3 STOP} XL2P2 {l3 l2 held}
    XRP1 {VDD r1 STOP} XRP2 {r1 r2 enb} XRP3 {r2 run held}
    XD1P {VDD rd1 RST} XD2P {VDD rd2 rd1} XD3P {VDD rd3 rd2} XD4P1 {VDD d4 STOP} XD4P2 {d4 rstd rd3}
    XHP1 {VDD h1 RST} XHP2 {h1 holdb rstd} XHIP {VDD hold holdb} XSP2 {VDD s1 hold} XSP1 {s1 steerb run} XIRP1 {sx steer steerb} XIRP2 {VDD sx PD}
}

# Channels: 0 under the NMOS row, 1 between the rows, 2 between the PMOS row and
# the analog row, 3 above it. NMOS strips go down and PMOS strips up; both rows'
# gates meet in channel 1.
set extra {
    2 {nd steerb steer OUT tien VSS PD}
    3 {VDD bp steerb steer gco vbc nco ndd tien VCM}
}
array set inch {}
foreach {dev nets} $pins {
    set ch [expr {[string match XIP* $dev] || [lsearch -exact {XSB XMB XSBC XBA XBB XTIP XIEP XL1P1 XL1P2 XL2P1 XL2P2 XRP1 XRP2 XRP3 XD1P XD2P XD3P XD4P1 XD4P2 XHP1 XHP2 XHIP XSP1 XSP2 XIRP1 XIRP2} $dev] >= 0}]
    if {$dev eq "XIPDN"} { set ch 0 }
    set sd [expr {$ch ? 2 : 0}]
    foreach net [lrange $nets 0 1] { lappend inch($sd) $net }
    lappend inch(1) [lindex $nets 2]
}
foreach {ch nets} $extra { foreach net $nets { lappend inch($ch) $net } }
lappend inch(0) VSS
lappend inch(2) VDD
foreach ch {0 1 2 3} {
    set inch($ch) [lsort -unique $inch($ch)]
}

# Supplies take the track next to their row, then the bias nets, so that no
# switching net runs beside the mirror gates: a femtofarad from the stop latch
# moved the detector's bias by 8 % at each start
proc quiet_first {nets first} {
    set out {}
    foreach net $first { if {$net in $nets} { lappend out $net } }
    foreach net $nets { if {$net ni $out} { lappend out $net } }
    return $out
}
set bias {VDD VSS nb PD pdb bp nd IREF nbp vbh vbs IBZ vbc}
set order(0) [quiet_first $inch(0) $bias]
set order(1) [quiet_first $inch(1) $bias]
# The analog row's nets take the top of channel 2, so that their stubs from above
# stay short
set top2 {PD steer steerb tien VSS nd OUT}
set order(2) [quiet_first [lsearch -all -inline -not -regexp $inch(2) "^([join $top2 |])\$"] $bias]
lappend order(2) {*}$top2
set order(3) [quiet_first $inch(3) {bp VDD vbc}]

# Place a row left to right from x0 with its lower edge at y0
proc place_row {devices x0 y0} {
    global P N
    set x $x0
    set top $y0
    foreach d $devices {
        lassign $d name kind w l nf
        set type [dict get {N sky130_fd_pr__nfet_01v8 P sky130_fd_pr__pfet_01v8 PL sky130_fd_pr__pfet_01v8_lvt} $kind]
        device $name $type $w $l $nf $x $y0
        set dy [expr {$y0 - [g $name y1]}]
        if {abs($dy) > 0.001} {
            # Align the lower edges, since gencell places the cell by its own origin
            select cell $name
            move n [q $dy]um
            select clear
            device_shift $name 0 $dy
        }
        set x [expr {[g $name x2] + 0.6}]
        set top [expr {max($top, [g $name y2])}]
    }
    return $top
}
proc device_shift {name dx dy} {
    global D
    set d [dict get $D $name]
    foreach k {x1 x2 cx} { dict set d $k [expr {[dict get $d $k] + $dx}] }
    foreach k {y1 y2 cy} { dict set d $k [expr {[dict get $d $k] + $dy}] }
    dict set D $name $d
}

# Rows and channels
puts "frolt_ramp_source: placing the logic rows"
set pitch 0.8
set xl 0
set nTop [place_row $rowN $xl 0]
set ch1y [expr {$nTop + 1.2}]
set pBottom [expr {$ch1y + [llength $order(1)] * $pitch + 0.8}]
set pTop [place_row $rowP $xl $pBottom]

# Slide the PMOS row until no gate of it faces a gate of another net in the
# NMOS row, since both drop their stubs into channel 1
proc gates {row} {
    global pins
    set out {}
    foreach d $row {
        set name [lindex $d 0]
        lappend out [finger $name 0] [lindex [dict get $pins $name] 2]
    }
    return $out
}
set nGates [gates $rowN]
set pGates [gates $rowP]
for {set shift 0.0} {$shift < 6.0} {set shift [expr {$shift + 0.05}]} {
    set clear 1
    foreach {xp np} $pGates {
        foreach {xn nn} $nGates {
            # Stubs overlap only where the PMOS net's track lies below the NMOS net's
            if {$np ne $nn && [lsearch $order(1) $np] <= [lsearch $order(1) $nn] + 1 && abs($xp + $shift - $xn) < 0.55} { set clear 0 }
        }
    }
    if {$clear} break
}
if {!$clear} { error "no shift of the PMOS row clears channel 1" }
foreach d $rowP {
    set name [lindex $d 0]
    select cell $name
    move e [q $shift]um
    select clear
    device_shift $name $shift 0
}
set ch2y [expr {$pTop + 1.2}]
set aBottom [expr {$ch2y + [llength $order(2)] * $pitch + 0.8}]
proc track {ch net} {
    global order pitch ch1y ch2y ch3y
    set k [lsearch -exact $order($ch) $net]
    if {$k < 0} { error "net $net has no track in channel $ch" }
    switch $ch {
        0 { return [expr {-1.2 - $k * $pitch}] }
        1 { return [expr {$ch1y + $k * $pitch}] }
        2 { return [expr {$ch2y + $k * $pitch}] }
        3 { return [expr {$ch3y + $k * $pitch}] }
    }
}

# Metal bookkeeping: every wire above metal 1 belongs to a net, so that a short
# between two nets stops the script before Magic writes anything
set wires {}
proc wire {net layer x1 y1 x2 y2} {
    global wires
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc check_wires {} {
    global wires
    set space {metal2 0.14 metal3 0.3 metal4 0.3}
    set n [llength $wires]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wires $i] na la ax1 ay1 ax2 ay2
        set s [dict get $space $la]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $wires $j] nb lb bx1 by1 bx2 by2
            if {$na eq $nb || $la ne $lb} continue
            if {$ax1 < $bx2 + $s - 0.001 && $bx1 < $ax2 + $s - 0.001 && $ay1 < $by2 + $s - 0.001 && $by1 < $ay2 + $s - 0.001} {
                error "$la of $na and $nb too close: [q $ax1] [q $ay1] [q $ax2] [q $ay2] and [q $bx1] [q $by1] [q $bx2] [q $by2]"
            }
        }
    }
    puts "frolt_ramp_source: checked [llength $wires] wires for shorts"
}

# Stubs: a metal-2 run from a via on metal 1 to the net's track, with the via to metal 3
array set span {}
array set stubs {}
proc stub {net ch x y} {
    set ty [track $ch $net]
    v1 $net $x $y
    wire $net metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    v2 $net $x $ty
    reach $net $ch $x
    global stubs
    lappend stubs($ch,$net) $x
}
proc reach {net ch x} {
    global span
    lappend span($ch,$net) $x
}
proc v1 {net x y} {
    via1 $x $y
    wire $net metal2 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
}
proc v2 {net x y} {
    via2 $x $y
    wire $net metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    wire $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc v3 {net x y} {
    via3 $x $y
    wire $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    wire $net metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tap ring of a device to its supply: local interconnect to metal 1 at a corner
proc ring {name net ch corner} {
    set x [expr {[g $name x1] + 0.265}]
    set y [expr {$corner eq "bottom" ? [g $name y1] + 0.265 : [g $name y2] - 0.265}]
    mcon $x $y
    stub $net $ch $x $y
}

puts "frolt_ramp_source: wiring the logic rows"

# Logic rows: NMOS strips down to channel 0, PMOS strips up to channel 2, gates to channel 1
proc gatebar {name y} {
    if {[g $name nf] > 1} {
        rect metal1 [expr {[finger $name 0] - 0.1}] [expr {$y - 0.115}] [expr {[finger $name [expr {[g $name nf] - 1}]] + 0.1}] [expr {$y + 0.115}]
    }
}
foreach {list sd side supply} {rowN 0 bottom VSS rowP 2 top VDD} {
    foreach d [set $list] {
        set name [lindex $d 0]
        lassign [dict get $pins $name] even odd gnet
        for {set j 0} {$j <= [g $name nf]} {incr j} {
            stub [expr {$j % 2 ? $odd : $even}] $sd [strip $name $j] [g $name cy]
        }
        if {$sd == 0} {
            gatebar $name [top $name]
            stub $gnet 1 [finger $name 0] [expr {[top $name] + 0.05}]
        } else {
            gatebar $name [bottom $name]
            stub $gnet 1 [finger $name 0] [expr {[bottom $name] - 0.05}]
        }
        ring $name $supply $sd $side

        # Fill out the unused gate pad to metal 1's minimum area
        if {[g $name nf] == 1} {
            set yu [expr {$sd == 0 ? [bottom $name] : [top $name]}]
            set ye [expr {$sd == 0 ? $yu - 0.25 : $yu + 0.25}]
            rect metal1 [expr {[finger $name 0] - 0.145}] [expr {$yu - ($sd == 0 ? -0.115 : 0.115)}] [expr {[finger $name 0] + 0.145}] $ye
        }
    }
}

# One well under each PMOS row
proc well {names} {
    set x1 {}; set y1 {}; set x2 {}; set y2 {}
    foreach name $names { lappend x1 [g $name x1]; lappend y1 [g $name y1]; lappend x2 [g $name x2]; lappend y2 [g $name y2] }
    rect nwell [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]
}
well [lmap d $rowP {lindex $d 0}]

puts "frolt_ramp_source: placing the analog row"

# Analog row, all devices on one centre line so that their metal-2 bars line up:
# mirror diode and main device interdigitated in pairs of 4/1 fingers with a
# dummy at each end, steering pair interdigitated with dummies, then the cascodes
proc place_centered {name type w l nf x cy} {
    device $name $type $w $l $nf $x 0
    set dy [expr {$cy - [g $name cy]}]
    select cell $name
    move n [q $dy]um
    select clear
    device_shift $name 0 $dy
    return [expr {[g $name x2] + 1.0}]
}
set acy [expr {$aBottom + 5.0}]
set x [place_centered MIRROR $P 4 1 36 $xl $acy]
set x [place_centered STEER $P 4 0.15 10 $x $acy]
set x [place_centered XCO $P 8 0.5 8 $x $acy]
set x [place_centered XCD $P 8 0.5 8 $x $acy]

# The cascode gate's switches sit beside the cascodes, so that nco and gco stay short
set x [place_centered XGOF sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 $x $acy]
set x [place_centered XGON $N 2 0.15 1 [expr {$x + 1.5}] $acy]
set x [place_centered XGOFN $N 2 0.15 1 $x $acy]
set x [place_centered XPVC $N 1 0.5 1 $x $acy]

# Slide the analog row until its stubs into channel 2 clear the PMOS row's
set aStubs [list [expr {[g MIRROR x1] - 0.6}] nd [strip XCO 1] OUT]
foreach {i net} {2 steerb 4 steer 6 steerb 8 steer} { lappend aStubs [finger STEER $i] $net }
foreach {name net} {XGOF steer XGON steer XGOFN tien XPVC PD} { lappend aStubs [finger $name 0] $net }
foreach name {XGON XGOFN XPVC} { lappend aStubs [expr {[g $name x1] + 0.265}] VSS }
set pStubs {}
foreach d $rowP {
    set name [lindex $d 0]
    lassign [dict get $pins $name] even odd
    for {set j 0} {$j <= [g $name nf]} {incr j} { lappend pStubs [strip $name $j] [expr {$j % 2 ? $odd : $even}] }
    lappend pStubs [expr {[g $name x1] + 0.265}] VDD
}
for {set shift 0.0} {$shift < 3.0} {set shift [expr {$shift + 0.05}]} {
    set clear 1
    foreach {xa na} $aStubs {
        foreach {xp np} $pStubs {
            if {$na ne $np && [lsearch $order(2) $np] >= [lsearch $order(2) $na] - 1 && abs($xa + $shift - $xp) < 0.55} { set clear 0 }
        }
    }
    if {$clear} break
}
foreach name {MIRROR STEER XCO XCD XGOF XGON XGOFN XPVC} {
    select cell $name
    move e [q $shift]um
    select clear
    device_shift $name $shift 0
}
set x [expr {$x + $shift}]
set aTop [tcl::mathfunc::max {*}[lmap n {MIRROR STEER XCO XCD XGOF XGON XGOFN XPVC} {g $n y2}]]
set ch3y [expr {$aTop + 1.2}]
set xr [expr {$x + 2.0}]

# Metal-2 bars inside a device at one height, with a via on each listed strip
proc bar {net name y strips {from {}} {to {}}} {
    set xs {}
    foreach j $strips {
        v1 $net [strip $name $j] $y
        lappend xs [strip $name $j]
    }
    if {$from ne {}} { lappend xs $from }
    if {$to ne {}} { lappend xs $to }
    wire $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.1}]
}
# Tie a dummy finger's gate pad to a strip beside it with metal 1
proc tie {name i j side} {
    set yp [expr {$side eq "top" ? [top $name] : [bottom $name]}]
    set ye [expr {[g $name cy] + ($side eq "top" ? 1 : -1) * [g $name w] / 2.0}]
    set xs [strip $name $j]
    rect metal1 [expr {$xs - 0.115}] $ye [expr {$xs + 0.115}] $yp
    rect metal1 [expr {min($xs, [finger $name $i]) - 0.115}] [expr {$yp - 0.115}] [expr {max($xs, [finger $name $i]) + 0.115}] [expr {$yp + 0.115}]
}

# Mirror: strips 0, 1 and every odd strip at VDD; drain pairs 2, 6, 10 and 14 of
# the seventeen are the diode, the rest the main device
set vddStrips {0 1 36}
set ndStrips {}
set nmStrips {}
for {set k 0} {$k < 17} {incr k} {
    lappend vddStrips [expr {2 * $k + 3}]
    if {$k in {2 6 10 14}} { lappend ndStrips [expr {2 * $k + 2}] } else { lappend nmStrips [expr {2 * $k + 2}] }
}
set ylo [expr {$acy - 1.2}]
set yhi [expr {$acy + 1.2}]
set rl [expr {[g MIRROR x1] + 0.265}]
set rr [expr {[g MIRROR x2] - 0.265}]
mcon $rl $ylo
mcon $rr $ylo
bar VDD MIRROR $ylo $vddStrips $rl $rr
v1 VDD $rl $ylo
v1 VDD $rr $ylo
bar nd MIRROR $yhi $ndStrips [expr {[g MIRROR x1] - 0.6}]
stub nd 2 [expr {[g MIRROR x1] - 0.6}] $yhi
bar nm MIRROR $acy $nmStrips
tie MIRROR 0 0 top
tie MIRROR 35 36 top
rect metal1 [expr {[finger MIRROR 1] - 0.1}] [expr {[top MIRROR] - 0.115}] [expr {[finger MIRROR 34] + 0.1}] [expr {[top MIRROR] + 0.115}]
stub bp 3 [finger MIRROR 17] [expr {[top MIRROR] + 0.05}]

# Steering pair: nm on the odd strips and the ends, nco and ncd on alternate even strips
bar nm STEER $acy {0 1 3 5 7 9 10} [expr {[strip MIRROR 34] + 0.13}]
bar nco STEER $yhi {2 6}
bar ncd STEER $ylo {4 8}
tie STEER 0 0 bottom
tie STEER 9 10 top
foreach {i net} {1 steerb 3 steer 5 steerb 7 steer} { stub $net 3 [finger STEER $i] [expr {[top STEER] + 0.05}] }
foreach {i net} {2 steerb 4 steer 6 steerb 8 steer} { stub $net 2 [finger STEER $i] [expr {[bottom STEER] - 0.05}] }
ring STEER VDD 3 top

# Output cascode: nco on the even strips, OUT on the odd ones
set yout [expr {$acy - 2.4}]
set ytop [expr {$acy + 2.4}]
bar nco XCO $yhi {0 2 4 6 8} [strip STEER 6]
bar OUT XCO $yout {1 3 5 7}
stub OUT 2 [strip XCO 1] $yout
rect metal1 [expr {[finger XCO 0] - 0.1}] [expr {[top XCO] - 0.115}] [expr {[finger XCO 7] + 0.1}] [expr {[top XCO] + 0.115}]
stub gco 3 [finger XCO 3] [expr {[top XCO] + 0.05}]
stub nco 3 [strip XCO 6] $ytop
ring XCO VDD 3 top

# Dump cascode: ncd on the even strips, ndd on the odd ones
bar ncd XCD $ylo {0 2 4 6 8} [strip STEER 8]
bar ndd XCD $ytop {1 3 5 7}
stub ndd 3 [strip XCD 7] $ytop
rect metal1 [expr {[finger XCD 0] - 0.1}] [expr {[top XCD] - 0.115}] [expr {[finger XCD 7] + 0.1}] [expr {[top XCD] + 0.115}]
stub vbc 3 [finger XCD 3] [expr {[top XCD] + 0.05}]
ring XCD VDD 3 top
ring MIRROR VDD 3 top
well {MIRROR STEER XCO XCD XGOF}

# Cascode gate switches and the power-down hold: strips up to channel 3, gates down to channel 2
foreach {name s0 s1 gnet supply side} {XGOF gco nco steer VDD top XGON gco vbc steer VSS bottom XGOFN gco nco tien VSS bottom XPVC gco VCM PD VSS bottom} {
    stub $s0 3 [strip $name 0] [g $name cy]
    stub $s1 3 [strip $name 1] [g $name cy]
    stub $gnet 2 [finger $name 0] [expr {[bottom $name] - 0.05}]
    rect metal1 [expr {[finger $name 0] - 0.145}] [top $name] [expr {[finger $name 0] + 0.145}] [expr {[top $name] + 0.25}]
    ring $name $supply [expr {$side eq "top" ? 3 : 2}] $side
}

# Capacitors above channel 3: mirror gate, cascode gate and its compensation.
# The top plate is the metal-4 square over the cap, the bottom plate a metal-4
# strip at its right end.
proc mim {name w net_top net_bottom x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    set b [box values]
    select clear
    set x1 [expr {[lindex $b 0] * 0.005}]
    set y1 [expr {[lindex $b 1] * 0.005}]
    set x2 [expr {[lindex $b 2] * 0.005}]
    set xt [expr {$x1 + 0.2 + $w / 2.0}]
    set xb [expr {$x2 - 0.26}]
    feed $net_top $xt [expr {$y1 + 0.2 + $w / 2.0}]
    feed $net_bottom $xb [expr {$y1 + 1.0}]
    return [expr {$x2 + 1.5}]
}
proc feed {net x y} {
    set ty [track 3 $net]
    v3 $net $x $ty
    wire $net metal4 [expr {$x - 0.2}] $ty [expr {$x + 0.2}] $y
    reach $net 3 $x
}
set ymim [expr {$ch3y + [llength $order(3)] * $pitch + 1.5}]
set x [mim XCBP 22.2 bp VDD $xr $ymim]
set x [mim XCDEC 10 vbc VDD $x $ymim]
set x [mim XCC 3.2 vbc tien $x $ymim]

# Links between channels on metal 4, next to one of the net's gate stubs, 2 um apart
# to keep the coupling between bias nets low
set links {}
foreach net [lsort -unique [concat $inch(0) $inch(1) $inch(2) $inch(3)]] {
    set chs {}
    foreach ch {0 1 2 3} { if {[info exists span($ch,$net)]} { lappend chs $ch } }
    if {[llength $chs] < 2} continue
    set ch0 [lindex $chs 0]
    set x [lindex $span([expr {1 in $chs ? 1 : $ch0}],$net) 0]
    set free 0
    while {!$free} {
        set free 1
        foreach u $links { if {abs($u - $x) < 2.0} { set free 0 } }
        if {!$free} { set x [expr {$x + 0.5}] }
    }
    lappend links $x
    set ys {}
    foreach ch $chs {
        v3 $net $x [track $ch $net]
        reach $net $ch $x
        lappend ys [track $ch $net]
    }
    wire $net metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

puts "frolt_ramp_source: drawing [llength $links] links and the channel tracks"

# Tracks; close via pads of one net are bridged so that no notch is left between them
foreach key [array names span] {
    lassign [split $key ,] ch net
    set y [track $ch $net]
    set xs $span($key)
    if {[info exists stubs($key)]} {
        set sx [lsort -real $stubs($key)]
        foreach a [lrange $sx 0 end-1] b [lrange $sx 1 end] {
            if {$b - $a < 0.52} { wire $net metal2 $a [expr {$y - 0.14}] $b [expr {$y + 0.14}] }
        }
    }
    wire $net metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] [expr {$y + 0.2}]
}
check_wires

# Ports on the tracks, in the subcircuit's order
set k 1
foreach {net ch} {VDD 2 VSS 0 IREF 0 OUT 2 RAMP_EN 1 RST 1 STOP 1 IBZ 0 PD 1 VCM 3} {
    set x [expr {[tcl::mathfunc::min {*}$span($ch,$net)] - 0.35}]
    set y [track $ch $net]
    box values [q $x]um [q [expr {$y - 0.2}]]um [q [expr {$x + 0.4}]]um [q [expr {$y + 0.2}]]um
    label $net c metal3
    port make $k
    incr k
}

puts "frolt_ramp_source: writing frolt_ramp_source.gds"
select top cell
writeall force
gds write frolt_ramp_source
quit -noprompt
