# Newdip CDAC layout

# The p half is drawn at x < 0. Every drawing procedure also draws its mirror
# image about the cell's vertical centre line x = 0, so the n half is the p half
# mirrored, net for net. The one exception is the termination driver's gate, which
# is en in the p half and term in the n half, as in the schematic.

set cellname newdip_cdac
set output build/layout/$cellname.gds
set mirror_names {topp topn}
foreach k {1 2 3 4 5 6} {lappend mirror_names botp$k botn$k}
foreach k {1 2 3 4 5} {lappend mirror_names dacp$k dacn$k}
set side both

drc off
snap internal
load $cellname -silent
box values 0 0 0 0

# Read the drawing procedures that both cells share
source layout/draw.tcl

# Paint a box and its mirror image, or one of them when side is p or n
proc wire {layer x1 y1 x2 y2} {
    global side
    if {$side ne "n"} {rect $layer $x1 $y1 $x2 $y2}
    if {$side ne "p"} {rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2}
}

# Label a port on metal, and its mirror under the mirrored name
proc pin {name layer x y} {
    global mirror_names side
    set other $name
    foreach {p n} $mirror_names {
        if {$name eq $p} {set other $n}
        if {$name eq $n} {set other $p}
    }
    set places {}
    if {$side ne "n"} {lappend places $x $name}
    if {$side ne "p" && $x != 0} {lappend places [expr {-$x}] $other}
    foreach {at text} $places {
        rect $layer [expr {$at - 0.1}] [expr {$y - 0.1}] [expr {$at + 0.1}] [expr {$y + 0.1}]
        label $text c $layer
        port make
    }
}

# Place a kit device with its right contact at x, and its mirror; returns its left contact
# Gate pads are below the channel, or above it when gates is top; contacts are numbered from the left.
proc device {name type w l nf right y {gates bottom}} {
    global devices generated
    set top [expr {$gates eq "top"}]
    set key [list $type $w $l $nf $top]
    if {![info exists generated($key)]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf topc $top botc [expr {1 - $top}] \
                      conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
        set generated($key) [list $cell {*}[measure $cell [string index $type 0]]]
    }
    lassign $generated($key) cell channel contacts pads
    set gx [expr {([lindex $channel 0] + [lindex $channel 2]) / 2.0}]
    set gy [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}]
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.16) / $nf}]
    set x [expr {$right - $nf * $pitch / 2.0}]
    foreach at [list $x [expr {-$x}]] {
        box values 0 0 0 0
        getcell $cell child [g $gx]um [g $gy]um parent [g $at]um [g $y]um
    }
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]}
    set devices($name) [dict create x $x y $y contacts $xs pitch $pitch \
        bottom [expr {$y - $gy + [lindex $contacts 1]}] top [expr {$y - $gy + [lindex $contacts 3]}] \
        pad [expr {$y - $gy + ([lindex $pads 1] + [lindex $pads 3]) / 2.0}]]
    return [lindex $xs 0]
}

# Gate pad positions of a device
proc pads {name} {
    set pitch [get $name pitch]
    set xs {}
    foreach x [lrange [get $name contacts] 0 end-1] {lappend xs [expr {$x + $pitch / 2.0}]}
    return $xs
}

# Take the gates of a device below its channel down on metal 2 to a metal 3 track at y
proc down {name y} {
    set pads [pads $name]
    set pad [get $name pad]
    set yv [expr {min($pad, [get $name bottom] - 0.29)}]
    if {[llength $pads] > 1} {
        wire m1 [expr {[lindex $pads 0] - 0.13}] [expr {$pad - 0.08}] [expr {[lindex $pads end] + 0.13}] [expr {$pad + 0.08}]
    }
    set x [lindex $pads 0]
    wire m1 [expr {$x - 0.145}] [expr {$yv - 0.215}] [expr {$x + 0.145}] [expr {max($yv + 0.105, $pad)}]
    cut via1 $x $yv
    wire m2 [expr {$x - 0.145}] [expr {$yv - 0.105}] [expr {$x + 0.145}] [expr {$yv + 0.105}]
    wire m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $yv
    cut via2 $x $y
    return $x
}

# Take the gates of a device above its channel up on metal 2 to a metal 3 track at y
proc gate_up {name y} {
    set pads [pads $name]
    set pad [get $name pad]
    set yv [expr {max($pad, [get $name top] + 0.29)}]
    if {[llength $pads] > 1} {
        wire m1 [expr {[lindex $pads 0] - 0.13}] [expr {$pad - 0.08}] [expr {[lindex $pads end] + 0.13}] [expr {$pad + 0.08}]
    }
    set x [lindex $pads 0]
    wire m1 [expr {$x - 0.145}] [expr {min($yv - 0.105, $pad)}] [expr {$x + 0.145}] [expr {$yv + 0.215}]
    cut via1 $x $yv
    wire m2 [expr {$x - 0.145}] [expr {$yv - 0.105}] [expr {$x + 0.145}] [expr {$yv + 0.105}]
    wire m2 [expr {$x - 0.1}] $yv [expr {$x + 0.1}] [expr {$y + 0.145}]
    cut via2 $x $y
    return $x
}

# Contacts of a device by parity: even from the left, or odd
proc even {name} {
    set ks {}
    for {set k 0} {$k < [llength [get $name contacts]]} {incr k 2} {lappend ks $name $k}
    return $ks
}
proc odd {name} {
    set ks {}
    for {set k 1} {$k < [llength [get $name contacts]]} {incr k 2} {lappend ks $name $k}
    return $ks
}

# Floorplan heights, bottom up
# The drivers sit in two rows under the array: pull-downs with their gates on top,
# pull-ups with their gates below, and the gate channel between the rows. Each row
# takes its sources and drains away from the gate channel, so no gate wire runs
# beside a source or drain wire.
set track_pitch 0.42
set n_half 6.5                         ;# half the widest pull-down finger
set p_half 1.125                       ;# half the widest pull-up finger
set row_n [expr {$n_half + 5.1}]       ;# pull-down row
set row_p [expr {$row_n + $n_half + $p_half + 3.0}]
proc nc {i} {global row_n n_half track_pitch; expr {$row_n - $n_half - 1.2 - $i * $track_pitch}}
proc pc {i} {global row_p p_half track_pitch; expr {$row_p + $p_half + 1.25 + $i * $track_pitch}}
set gate_enable_bar [expr {$row_p - $p_half - 0.95}]
set gate_dac [expr {$gate_enable_bar - 0.6}]
set gate_en [expr {$gate_enable_bar - 1.2}]

# Channel tracks
# Below the pull-down row: nmid, then one bot track for each group, vrefn and vss.
# Above the pull-up row: vrefp, pmid and enable_bar, then the six bottom-plate buses,
# which run under the array's lower row of dummies.
set n_mid [nc 0]
proc n_bot {k} {nc $k}
set n_vrefn [nc 7]
set n_vss [nc 8]
set p_vrefp [pc 0]
set p_mid [pc 1]
proc bus {k} {pc [expr {$k + 1}]}

# Array of unit capacitors
# Eight columns by four rows a half at a pitch of 5.2 um, in a ring of dummies 6.7 um
# out. The wider step to the ring lets the top-plate sheet reach as far past the outer
# units as past the inner ones and still keep 1.64 um of TopMetal1 from the dummies.
set pitch 5.2
set ring_step 6.7
set array_y0 [expr {[pc 0] + 2.5}]
proc column {j} {
    global pitch ring_step
    set inner [expr {-($pitch / 2.0 + $ring_step)}]
    if {$j == 9} {return [expr {-$pitch / 2.0}]}
    if {$j == 0} {return [expr {$inner - 7 * $pitch - $ring_step}]}
    return [expr {$inner - (8 - $j) * $pitch}]
}
proc row {i} {
    global array_y0 pitch ring_step
    if {$i == 0} {return $array_y0}
    if {$i == 5} {return [expr {$array_y0 + 2 * $ring_step + 3 * $pitch}]}
    return [expr {$array_y0 + $ring_step + ($i - 1) * $pitch}]
}

# Common-centroid placement of the groups, top row first
# Group 1 has 16 units, 2 has 8, 3 has 4, 4 has 2, 5 and the termination 6 have one each.
# Each group is point-symmetric about the array's centre, so a linear gradient moves no
# group's centroid; 5 and 6 share the two centre places and are each other's image.
set placement {
    {1 2 1 3 3 1 2 1}
    {1 1 2 4 6 2 1 1}
    {1 1 2 5 4 2 1 1}
    {1 2 1 3 3 1 2 1}
}

# Bottom-plate line of each group under a unit, from the column centre
set line_offset {1 -1.5 2 -0.9 3 -0.3 4 0.3 5 0.9 6 1.5}

# Unit capacitor, 3.11 um square: Cu = 15 fF
set unit [magic::gencell_makecell sg13g2::cap_cmim w 3.11 l 3.11 doports 0]
proc unit {x y} {
    global unit
    foreach at [list $x [expr {-$x}]] {
        box values 0 0 0 0
        getcell $unit child 0 0 parent [g $at]um [g $y]um
    }
}

# Place every unit, dummies included
for {set i 0} {$i <= 5} {incr i} {
    for {set j 0} {$j <= 9} {incr j} {
        unit [column $j] [row $i]
    }
}

# Bottom plates: a Via4 in the unit's lower margin, and a Metal4 line down to its group's bus
# Each column has one line for each of its groups, from the highest unit of the group.
set bus_x {}
for {set j 1} {$j <= 8} {incr j} {
    set highest [dict create]
    for {set i 1} {$i <= 4} {incr i} {
        set group [lindex $placement [expr {4 - $i}] [expr {$j - 1}]]
        set x [expr {[column $j] + [dict get $line_offset $group]}]
        set y [expr {[row $i] - 1.855}]
        cut via4 $x $y
        dict set highest $group $y
    }
    dict for {group y} $highest {
        set x [expr {[column $j] + [dict get $line_offset $group]}]
        wire m4 [expr {$x - 0.1}] [expr {[bus $group] - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        cut via3 $x [bus $group]
        dict lappend bus_x $group $x
    }
}

# Top plates: one TopMetal1 sheet over the 32 units of the half
# The sheet reaches 1.49 um past every unit's bottom plate, over the gap and the next
# plate's margin, so each unit sees the same fringe to its own bottom plate.
set array_x1 [expr {[column 1] - 2.155}]
set array_x2 [expr {[column 8] + 2.155}]
set array_y1 [expr {[row 1] - 2.155}]
set array_y2 [expr {[row 4] + 2.155}]
wire m6 [expr {$array_x1 - 1.49}] [expr {$array_y1 - 1.49}] [expr {$array_x2 + 1.49}] [expr {$array_y2 + 1.49}]
pin topp m6 [expr {($array_x1 + $array_x2) / 2.0}] [expr {($array_y1 + $array_y2) / 2.0}]

# Shield on vss in Metal5 between the rows and around the array
# The sheet over a row gap couples to the shield instead of to the Metal4 lines below,
# which would tie each group's share of the fringe to its place in the array. The outer
# shield keeps the columns' 0.89 um gap at the sides and the rows' 0.25 um at top and bottom.
set ring_x1 [expr {[column 0] + 2.155}]
set ring_x2 [expr {[column 9] - 2.155}]
set ring_y1 [expr {[row 0] + 2.155}]
set ring_y2 [expr {[row 5] - 2.155}]
set shield_x1 [expr {$array_x1 - 0.89}]
set shield_x2 [expr {$array_x2 + 0.89}]
set shield_y1 [expr {$array_y1 - 0.25}]
set shield_y2 [expr {$array_y2 + 0.25}]
wire m5 $ring_x1 $ring_y1 $ring_x2 $shield_y1
wire m5 $ring_x1 $shield_y2 $ring_x2 $ring_y2
wire m5 $ring_x1 $ring_y1 $shield_x1 $ring_y2
wire m5 $shield_x2 $ring_y1 $ring_x2 $ring_y2
for {set i 1} {$i < 4} {incr i} {
    wire m5 $shield_x1 [expr {[row $i] + 2.405}] $shield_x2 [expr {[row [expr {$i + 1}]] - 2.405}]
}

# Dummies: both plates on vss
# The dummies' bottom plates join in Metal5 across the gaps of the ring, and their top
# plates join in a TopMetal1 ring that a TopVia1 in each gap takes down to Metal5.
set ring {}
for {set j 0} {$j < 9} {incr j} {
    set x1 [expr {[column $j] + 2.055}]
    set x2 [expr {[column [expr {$j + 1}]] - 2.055}]
    foreach i {0 5} {lappend ring [list $x1 $x2 [row $i] h]}
}
for {set i 0} {$i < 5} {incr i} {
    set y1 [expr {[row $i] + 2.055}]
    set y2 [expr {[row [expr {$i + 1}]] - 2.055}]
    foreach j {0 9} {lappend ring [list $y1 $y2 [column $j] v]}
}
set dummy_tie_x [expr {([column 0] + [column 1]) / 2.0}]
foreach gap $ring {
    lassign $gap a b c direction
    set middle [expr {($a + $b) / 2.0}]
    if {$direction eq "h"} {
        wire m5 $a [expr {$c - 2.155}] $b [expr {$c + 2.155}]
        set x $middle
        set y $c
    } else {
        wire m5 [expr {$c - 2.155}] $a [expr {$c + 2.155}] $b
        set x $c
        set y $middle
    }
    if {$x == $dummy_tie_x && $y == [row 0]} continue
    wire via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
foreach i {0 5} {
    wire m6 [expr {[column 0] - 1.355}] [expr {[row $i] - 1.355}] [expr {[column 9] + 1.355}] [expr {[row $i] + 1.355}]
}
foreach j {0 9} {
    wire m6 [expr {[column $j] - 1.355}] [expr {[row 0] - 1.355}] [expr {[column $j] + 1.355}] [expr {[row 5] + 1.355}]
}

# Drivers, from the centre line out: enable inverter, then groups 6 to 1
# Group k's pull-up pair is MPEpk (enable, on vrefp) and MPDpk (data, on botpk),
# its pull-down pair MNDpk (data, on botpk) and MNEpk (enable, on vrefn).
# The inverter is shared by the halves, so each half draws one half-width device.
set x [device MPINV pmos 1.5 0.13 1 -0.6 $row_p]                   ;# half of 3 um
set right_n [device MNINV nmos 0.75 0.13 1 -1.3 $row_n top]        ;# half of 1.5 um
set right_p $x
set right [expr {min($right_p, $right_n) - 1.2}]

# Finger width and count of each group's pull-ups and pull-downs
# Widths follow the schematic's. The pull-downs keep only 0.68 V of drive at cold, where a
# finger's current falls with its width, so each is drawn as the schematic's single finger.
set sizes {
    6 {1.0 1 1.4 1}
    5 {1.0 1 1.4 1}
    4 {1.9 1 2.8 1}
    3 {1.8 2 5.2 1}
    2 {2.1 3 9.1 1}
    1 {2.25 4 13 1}
}
foreach {k size} $sizes {
    lassign $size wp nfp wn nfn
    set x [device MPDp$k pmos $wp 0.13 $nfp $right $row_p]
    set left_p [device MPEp$k pmos $wp 0.13 $nfp [expr {$x - 0.9}] $row_p]
    set x [device MNDp$k nmos $wn 0.13 $nfn $right $row_n top]
    set left_n [device MNEp$k nmos $wn 0.13 $nfn [expr {$x - 0.9}] $row_n top]
    set group_right($k) $right
    set group_left($k) [expr {min($left_p, $left_n)}]
    set right [expr {$group_left($k) - 1.6}]
}
set drivers_left [expr {$right + 1.6}]

# Free places for Metal4 trunks between the array's columns, clear of the bottom-plate lines
set free {}
for {set j 1} {$j < 9} {incr j} {
    set x [expr {[column $j] + ($j < 8 ? $pitch / 2.0 : 3.2)}]
    lappend free [expr {$x - 0.35}] [expr {$x + 0.35}]
}
proc take_free {near} {
    global free
    set best {}
    foreach x $free {
        if {$best eq {} || abs($x - $near) < abs($best - $near)} {set best $x}
    }
    set free [lsearch -all -inline -not -exact $free $best]
    return $best
}

# Group drivers: sources and drains, gates
foreach {k size} $sizes {
    track $p_mid {*}[ups $p_mid {*}[odd MPEp$k] {*}[even MPDp$k]]
    track $n_mid {*}[ups $n_mid {*}[odd MNEp$k] {*}[even MNDp$k]]
    set pull_up [ups [bus $k] {*}[odd MPDp$k]]
    set pull_down [ups [n_bot $k] {*}[odd MNDp$k]]
    set x [take_free [expr {([lindex $pull_down 0] + [lindex $pull_down end]) / 2.0}]]
    track [n_bot $k] {*}$pull_down $x
    trunk $x [n_bot $k] [bus $k]
    dict lappend bus_x $k {*}$pull_up $x
    track $p_vrefp {*}[ups $p_vrefp {*}[even MPEp$k]] 0
    track $n_vrefn {*}[ups $n_vrefn {*}[even MNEp$k]] 0
    track $gate_enable_bar [down MPEp$k $gate_enable_bar] 0
    track $gate_en [gate_up MNEp$k $gate_en] 0
    if {$k < 6} {
        track $gate_dac [down MPDp$k $gate_dac] [gate_up MNDp$k $gate_dac]
        pin dacp$k m3 [lindex [pads MNDp$k] 0] $gate_dac
    }
}

# Termination driver's gate: en in the p half, term in the n half
set side p
down MPDp6 $gate_en
gate_up MNDp6 $gate_en
set side n
set xs [list [down MPDp6 $gate_dac] [gate_up MNDp6 $gate_dac]]
track $gate_dac {*}$xs
pin term m3 [lindex $xs 0] $gate_dac
set side both

# Bottom-plate buses
dict for {k xs} $bus_x {
    set xs [lsort -real $xs]
    track [bus $k] {*}$xs
    pin botp$k m3 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}] [bus $k]
}

# Enable inverter: sources to vrefp and vss, drains on one trunk on the centre line to enable_bar
track $p_vrefp [up MPINV 0 $p_vrefp] 0
track $p_mid [up MPINV 1 $p_mid] 0
track $n_vss [up MNINV 0 $n_vss] 0
track $n_mid [up MNINV 1 $n_mid] 0
track $gate_en [down MPINV $gate_en] [gate_up MNINV $gate_en] 0
trunk 0 $n_mid $gate_enable_bar $p_mid

# Wells and taps
# The pull-ups' n-well runs across the centre line with its tap strip on vrefp above the row;
# a substrate strip on vss runs under the pull-down row.
set well_x [expr {$drivers_left - 1.6}]
set tap_p1 [expr {$row_p + $p_half + 0.4}]
set tap_p2 [expr {$tap_p1 + 0.36}]
set tap_n2 [expr {$row_n - $n_half - 0.4}]
set tap_n1 [expr {$tap_n2 - 0.36}]
wire nwell $well_x [expr {$row_p - $p_half - 0.5}] 0 [expr {$tap_p2 + 0.3}]
tap n [expr {$well_x + 0.4}] $tap_p1 [expr {-$well_x - 0.4}] $tap_p2
tap p [expr {$well_x + 0.4}] $tap_n1 [expr {-$well_x - 0.4}] $tap_n2
foreach k {1 2 3 4 5 6} {
    set x [expr {$group_left($k) - 0.8}]
    strap $x $tap_p1 $tap_p2 $p_vrefp
    strap $x $tap_n1 $tap_n2 $n_vss
}
track $p_vrefp [expr {$group_left(1) - 0.8}] 0
track $n_vss [expr {$group_left(1) - 0.8}] 0

# Dummy ring to vss on one trunk outside the drivers
wire m5 [expr {$dummy_tie_x - 0.3}] [expr {[row 0] - 0.3}] [expr {$dummy_tie_x + 0.3}] [expr {[row 0] + 0.3}]
cut via4 $dummy_tie_x [row 0]
wire m4 [expr {$dummy_tie_x - 0.1}] [expr {$n_vss - 0.145}] [expr {$dummy_tie_x + 0.1}] [expr {[row 0] + 0.145}]
cut via3 $dummy_tie_x $n_vss
track $n_vss $dummy_tie_x 0

# Supply and enable ports on the centre line
pin vrefp m3 0 $p_vrefp
pin vrefn m3 0 $n_vrefn
pin vss m3 0 $n_vss
pin en m3 0 $gate_en

# Write the GDS
gds write $output
puts "layout: wrote $output"
quit -noprompt
