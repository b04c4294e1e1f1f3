# Newdip bootstrapped switch layout

# The p half is drawn at x < 0. Every drawing procedure also draws its mirror
# image about the cell's vertical centre line x = 0, so the n half is the p half
# mirrored, net for net. Devices that the halves share are split into a mirrored
# pair of half-width devices, and the capacitors of the shared booster sit on x = 0.

set cellname newdip_bootstrap
set output build/layout/$cellname.gds
set mirror_names {vinp vinn topp topn botp1 botn1 botp2 botn2 botp3 botn3 botp4 botn4 botp5 botn5 botp6 botn6}

drc off
snap internal
load $cellname -silent
box values 0 0 0 0

# Read the drawing procedures that both cells share
source layout/draw.tcl

# Paint a box and its mirror image
proc wire {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Label a port on metal, and its mirror under the mirrored name
proc pin {name layer x y} {
    global mirror_names
    set other $name
    foreach {p n} $mirror_names {
        if {$name eq $p} {set other $n}
        if {$name eq $n} {set other $p}
    }
    foreach {at text} [list $x $name [expr {-$x}] $other] {
        rect $layer [expr {$at - 0.1}] [expr {$y - 0.1}] [expr {$at + 0.1}] [expr {$y + 0.1}]
        label $text c $layer
        port make
        if {$at == 0} break
    }
}

# Place a kit device with its right contact at x, and its mirror; returns its left contact
# Gate pads are at the bottom only; contacts are numbered from the left.
proc device {name type w l nf right y} {
    global devices generated
    set key [list $type $w $l $nf]
    if {![info exists generated($key)]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf topc 0 botc 1 \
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

# Midway between a device and its right-hand neighbour
proc between {left right} {
    return [expr {([lindex [get $left contacts] end] + [lindex [get $right contacts] 0]) / 2.0}]
}

# Take the gates of a device down on metal 2 to a metal 3 track at y, from finger f
proc down {name y {f 0} {at {}}} {
    set pitch [get $name pitch]
    set pads {}
    foreach x [lrange [get $name contacts] 0 end-1] {lappend pads [expr {$x + $pitch / 2.0}]}
    set pad [get $name pad]
    set yv [expr {min($pad, [get $name bottom] - 0.29)}]
    if {[llength $pads] > 1} {
        wire m1 [expr {[lindex $pads 0] - 0.13}] [expr {$pad - 0.08}] [expr {[lindex $pads end] + 0.13}] [expr {$pad + 0.08}]
    }
    set x [expr {$at eq {} ? [lindex $pads $f] : $at}]
    wire m1 [expr {$x - 0.145}] [expr {$yv - 0.215}] [expr {$x + 0.145}] [expr {max($yv + 0.105, $pad)}]
    cut via1 $x $yv
    wire m2 [expr {$x - 0.145}] [expr {$yv - 0.105}] [expr {$x + 0.145}] [expr {$yv + 0.105}]
    wire m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $yv
    cut via2 $x $y
    return $x
}

# Guard ring of substrate taps around a box
proc ring {x1 y1 x2 y2} {
    tap p $x1 $y1 $x2 [expr {$y1 + 0.36}]
    tap p $x1 [expr {$y2 - 0.36}] $x2 $y2
    tap p $x1 $y1 [expr {$x1 + 0.36}] $y2
    tap p [expr {$x2 - 0.36}] $y1 $x2 $y2
}

# Several gates down to one track; returns their x positions
proc downs {y args} {
    set xs {}
    foreach name $args {lappend xs [down $name $y]}
    return $xs
}

# MIM capacitor centred at x, y, and its mirror unless x is 0; square unless given a height
proc capacitor {name side x y {height {}}} {
    global devices
    if {$height eq {}} {set height $side}
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $height doports 0]
    foreach at [expr {$x == 0 ? {0} : [list $x [expr {-$x}]]}] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent [g $at]um [g $y]um
    }
    set devices($name) [dict create x $x y $y side $side edge [expr {$y + $height / 2.0 + 0.6}]]
}

# TopVia1 island at x, y for a top plate, with a Via4 below it
proc island {name x y} {
    global devices
    wire m5 [expr {$x - 0.31}] [expr {$y - 0.81}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    wire via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut via4 $x [expr {$y - 0.56}]
    dict set devices($name) top [list $x [expr {$y - 0.56}]]
}

# Top plate out on a TopMetal1 strap, up from the top edge or sideways to x
proc top_up {name x} {
    set edge [get $name edge]
    set y [expr {$edge + 1.4}]
    wire m6 [expr {$x - 0.82}] [expr {$edge - 1.6}] [expr {$x + 0.82}] [expr {$y + 0.63}]
    island $name $x $y
}
proc top_side {name x} {
    set y [get $name y]
    wire m6 [expr {$x - 0.63}] [expr {$y - 0.82}] [expr {1.0 - [get $name side] / 2.0}] [expr {$y + 0.82}]
    island $name $x $y
}

# Bottom plate out on a Metal5 tab above the top edge, with a Via4 clear of the MIM
proc bottom_tab {name x} {
    global devices
    set edge [get $name edge]
    wire m5 [expr {$x - 0.3}] [expr {$edge - 0.1}] [expr {$x + 0.3}] [expr {$edge + 0.7}]
    cut via4 $x [expr {$edge + 0.45}]
    dict set devices($name) bottom [list $x [expr {$edge + 0.45}]]
}

# Metal 4 trunk from a capacitor plate up to metal 3 tracks
proc plate {name which args} {
    lassign [get $name $which] x y
    wire m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {[lindex [lsort -real $args] end] + 0.145}]
    foreach at $args {cut via3 $x $at}
    return $x
}

# Floorplan heights
# The gate channel keeps an empty track between the long control tracks, and no inverter's
# input track lies next to its output track, in either channel. An input edge releases the
# device that holds the output, so a coupled edge would kick the output past its rail.
set track_pitch 0.42
set c0 12.6          ;# gate channel of the booster row, 17 tracks
set row_b 20.62      ;# booster row
set c1 22.06         ;# source and drain channel of the booster row
set row_s 28.56      ;# segment row
set c2 [expr {$row_s + 1.6}]
proc c0 {i} {global c0 track_pitch; expr {$c0 + $i * $track_pitch}}
proc c1 {i} {global c1 track_pitch; expr {$c1 + $i * $track_pitch}}

# Booster row, from the centre line out: top booster, control, segment booster.
# Shared devices are half-width pairs.
# Fingers are at most 1 um wide, so the row is 1 um high.
set x [device MIT nmos 0.5 0.13 1 -1.5 $row_b]                 ;# half of 1 um
set x [device MKT nmos 0.25 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.5 um
set x [device MSTT nmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 1 um
set x [device MBT nmos 0.75 0.13 2 [expr {$x - 0.9}] $row_b]   ;# half of 3 um, two fingers
set x [device MHT nmos 0.75 0.13 2 [expr {$x - 0.9}] $row_b]   ;# half of 3 um, two fingers
set x [device MRT nmos 1 0.13 1 [expr {$x - 0.9}] $row_b]      ;# half of 2 um
set x [device MOT nmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]    ;# half of 1 um
set x [device MCT pmos 0.5 0.13 1 [expr {$x - 2.0}] $row_b]    ;# half of 1 um
set x [device MPT pmos 1 0.13 1 [expr {$x - 0.9}] $row_b]      ;# half of 2 um
set x [device MUT pmos 0.15 0.26 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.3 um

# Control inverters A to G: sample_bar, top_track, delay_true, hold, track, late_hold, top_late_hold
set x [device MNA nmos 0.5 0.13 1 [expr {$x - 2.0}] $row_b]    ;# half of 1 um
set x [device MNB nmos 0.15 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.3 um
set x [device MNC nmos 0.3 0.13 1 [expr {$x - 0.9}] $row_b]    ;# half of 0.6 um
set x [device MND nmos 0.25 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.5 um
set x [device MNE nmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]    ;# half of 1 um
set x [device MNF nmos 0.15 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.3 um
set x [device MNG nmos 0.15 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.3 um
set x [device MPA pmos 1 0.13 1 [expr {$x - 2.0}] $row_b]      ;# half of 2 um
set x [device MPB pmos 0.15 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.3 um
set x [device MPC pmos 0.25 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.5 um
set x [device MPD pmos 1 0.13 1 [expr {$x - 0.9}] $row_b]      ;# half of 2 um
set x [device MPE pmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]    ;# half of 1 um
set x [device MPF pmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]    ;# half of 1 um
set x [device MPG pmos 0.25 0.13 1 [expr {$x - 0.9}] $row_b]   ;# half of 0.5 um

# Segment booster of the p half; its NAND pull-ups share the control well
set x [device MQp pmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]    ;# as drawn, 0.5 um
set x [device MWp pmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]    ;# as drawn, 0.5 um
set x [device MOp nmos 1 0.13 2 [expr {$x - 2.0}] $row_b]      ;# 2 um in two fingers
set x [device MLp nmos 1 0.13 2 [expr {$x - 0.9}] $row_b]      ;# 2 um in two fingers
set x [device MRp nmos 1 0.13 2 [expr {$x - 0.9}] $row_b]      ;# 2 um in two fingers
set x [device MHp nmos 1 0.13 3 [expr {$x - 0.9}] $row_b]      ;# 3 um in three fingers
set x [device MBp nmos 1 0.13 2 [expr {$x - 0.9}] $row_b]      ;# 2 um in two fingers
set x [device MSTp nmos 1 0.13 1 [expr {$x - 0.9}] $row_b]     ;# as drawn, 1 um
set x [device MKp nmos 0.5 0.13 1 [expr {$x - 0.9}] $row_b]    ;# as drawn, 0.5 um
set x [device MIp nmos 1 0.13 2 [expr {$x - 0.9}] $row_b]      ;# 2 um in two fingers
set x [device MUp pmos 0.3 0.26 1 [expr {$x - 2.0}] $row_b]    ;# as drawn, 0.3 um
set x [device MPp pmos 1 0.13 4 [expr {$x - 0.9}] $row_b]      ;# 4 um in four fingers
set x [device MCp pmos 1 0.13 1 [expr {$x - 0.9}] $row_b]      ;# as drawn, 1 um
set p_end $x

# Segments: one row of 0.6 um fingers, 16, 8, 4, 2, 1 and 1 for segments 1 to 6,
# so each segment's width follows its share of the array's capacitance
set x [expr {$p_end + 1.0 + 32 * 0.51}]
set seg_end [device MSp nmos 0.6 0.13 32 $x $row_s]

# Dummy fingers at both ends of the segment row, every terminal on vss
set x [device MDp1 nmos 0.6 0.13 1 [expr {[lindex [get MSp contacts] 0] - 0.9}] $row_s]
set x [device MDp2 nmos 0.6 0.13 1 [expr {[lindex [get MSp contacts] end] + 0.9 + 0.51}] $row_s]

# Top switch, drain topp and source vcm
set x [device MTp nmos 1 0.13 4 -1.3 $row_s]

# Guard rings: segment row, top switch
set ring_bottom [expr {$row_s - 1.5}]
set ring_top [expr {$row_s + 1.2}]
set seg_left [expr {[lindex [get MDp1 contacts] 0] - 0.9}]
set seg_right [expr {[lindex [get MDp2 contacts] end] + 0.9}]
ring $seg_left $ring_bottom $seg_right $ring_top
ring -4.4 $ring_bottom 0.18 $ring_top

# Dummy terminals to the ring
foreach name {MDp1 MDp2} {
    foreach x [get $name contacts] {
        wire m1 [expr {$x - 0.13}] [get $name bottom] [expr {$x + 0.13}] [expr {$ring_top - 0.2}]
    }
    set x [expr {[lindex [get $name contacts] 0] + [get $name pitch] / 2.0}]
    wire m1 [expr {$x - 0.13}] [expr {$ring_bottom + 0.2}] [expr {$x + 0.13}] [get $name pad]
}

# Channel heights of the segment row
set s_vinp [c1 9]
set s_gate [c1 10]
set s_vss [c1 11]
set bar $c2
set s_vcm [expr {$c2 + $track_pitch}]

# Segment drains up to the bottom-plate bars, sources down to vinp
# Drains are the even contacts; each segment is listed with its first and last drain.
set contacts [get MSp contacts]
foreach {segment first last} {5 0 0 1 2 16 2 18 24 3 26 28 4 30 30 6 32 32} {
    set xs {}
    for {set k $first} {$k <= $last} {incr k 2} {lappend xs [up MSp $k $bar]}
    track $bar {*}$xs
    pin botp$segment m3 [lindex $xs 0] $bar
}
set xs {}
for {set k 1} {$k <= 31} {incr k 2} {lappend xs [up MSp $k $s_vinp]}
track $s_vinp {*}$xs [set vinp_trunk [expr {[lindex $contacts 1] - 0.2}]]
pin vinp m3 [lindex $xs end] $s_vinp
track $s_gate [down MSp $s_gate 0 [lindex $contacts 2]] [set gate_trunk [expr {[lindex $contacts 2] + 0.6}]]

# Top switch: drains to topp, sources to vcm, gate to gate_top on one trunk on the centre line
track $bar {*}[ups $bar MTp 0 MTp 2 MTp 4]
pin topp m3 [lindex [get MTp contacts] 0] $bar
track $s_vcm {*}[ups $s_vcm MTp 1 MTp 3] 0
pin vcm m3 0 $s_vcm
track $s_vinp [down MTp $s_vinp 0 [lindex [get MTp contacts] 2]] [set top_gate_trunk 0]

# Ring taps to vss
track $s_vss [strap [expr {$seg_left + 0.18}] $ring_bottom [expr {$ring_bottom + 0.36}] $s_vss] 0
strap 0 $ring_bottom [expr {$ring_bottom + 0.36}] $s_vss

# Top booster: sources and drains
track [c1 0] {*}[ups [c1 0] MBT 1 MHT 1 MOT 1] 0
track [c1 1] {*}[ups [c1 1] MCT 1] 0
track [c1 2] {*}[ups [c1 2] MCT 0 MPT 1 MUT 1] 0 -4.5
track [c1 3] {*}[ups [c1 3] MPT 0 MRT 0] 0
track [c1 6] {*}[ups [c1 6] MUT 0 MKT 0 MSTT 0] 0
track [c1 5] {*}[ups [c1 5] MIT 0 MKT 1 MSTT 1 MBT 0 MBT 2 MHT 0 MHT 2] 0
track [c1 4] {*}[ups [c1 4] MIT 1] 0 -1.8
track [c1 7] {*}[ups [c1 7] MRT 1 MOT 0] 0

# Top booster: gates
# Every femtofarad on gate_top takes a share of CBT's charge, so neither vdd nor the pass
# gate runs beside its track to the centre line. MRT's vdd track ends at MRT, and the pass
# gate's trunk stands between MPT and MCT.
set top_vdd_gate [down MRT [c0 1]]
track [c0 0] {*}[downs [c0 0] MCT MUT MIT MKT] 0
track [c0 2] [down MPT [c0 2]] [set top_pass_trunk [between MPT MCT]]
track [c0 6] {*}[downs [c0 6] MBT MOT] 0

# Segment booster: sources and drains
set cap_x [expr {($p_end + [lindex [get MOp contacts] end]) / 2.0}]
set cap_top_x [expr {$p_end + 3.7}]
set cap_bottom_x [expr {$cap_x + 3.0}]
set well_strap [expr {[lindex [get MCp contacts] 0] - 0.7}]
set pass_trunk [expr {[lindex [get MPp contacts] 0] + 0.6}]
track [c1 0] {*}[ups [c1 0] MOp 1 MHp 1 MHp 3 MBp 1]
track [c1 1] {*}[ups [c1 1] MCp 0 MQp 0 MWp 0]
track [c1 2] {*}[ups [c1 2] MCp 1 MPp 1 MPp 3 MUp 1] $cap_top_x $well_strap
track [c1 3] {*}[ups [c1 3] MPp 0 MPp 2 MPp 4 MRp 0 MRp 2] $gate_trunk
track [c1 6] {*}[ups [c1 6] MUp 0 MKp 0 MSTp 0] $pass_trunk
track [c1 5] {*}[ups [c1 5] MIp 0 MIp 2 MKp 1 MSTp 1 MBp 0 MBp 2 MHp 0 MHp 2] $cap_bottom_x
track [c1 4] {*}[ups [c1 4] MIp 1] $vinp_trunk
track [c1 7] {*}[ups [c1 7] MRp 1 MLp 0 MLp 2 MQp 1 MWp 1]
track [c1 8] {*}[ups [c1 8] MLp 1 MOp 0 MOp 2]

# Segment booster: gates
track [c0 1] [down MRp [c0 1]]
track [c0 0] {*}[downs [c0 0] MCp MUp MIp MKp] $gate_trunk
track [c0 2] [down MPp [c0 2]] $pass_trunk

# Control: outputs up, inputs down, each output on a trunk to the tracks of its loads
# Each net has an output track, a trunk slot and an input track. In all three, no inverter's
# input lies next to its output, and the weakly held top_track, hold and late_hold lie next to
# no net whose edge comes while they are held by their small device. Output tracks 3 and 9 and
# trunk slots 2 and 8 stay empty for this.
track [c1 0] {*}[ups [c1 0] MNA 0 MNB 0 MNC 0 MND 0 MNE 0 MNF 0 MNG 0]
track [c1 1] {*}[ups [c1 1] MPA 0 MPB 0 MPC 0 MPD 0 MPE 0 MPF 0 MPG 0]
set first [lindex [get MNA contacts] end]
foreach {net out slot gate pair} {
    delay_true 2 1 2 {MPC 1 MNC 1}
    hold 4 3 8 {MPD 1 MND 1}
    sample_bar 5 4 6 {MPA 1 MNA 1}
    late_hold 6 5 10 {MPF 1 MNF 1}
    top_late_hold 7 6 12 {MPG 1 MNG 1}
    track 8 7 4 {MPE 1 MNE 1}
    top_track 10 9 16 {MPB 1 MNB 1}
} {
    set x [expr {$first - 0.8 * $slot}]
    set trunks($net) $x
    track [c1 $out] {*}[ups [c1 $out] {*}$pair] $x
    trunk $x [c1 $out] [c0 $gate]
}
track [c0 14] {*}[downs [c0 14] MPA MNA] 0
track [c0 6] {*}[downs [c0 6] MPB MNB MPC MNC] $trunks(sample_bar) 0
track [c0 2] {*}[downs [c0 2] MPD MND] $trunks(delay_true)
track [c0 8] {*}[downs [c0 8] MPE MNE MBp MOp MQp] $trunks(hold) 0
track [c0 4] {*}[downs [c0 4] MPF MNF MSTp] $trunks(track) 0
track [c0 10] {*}[downs [c0 10] MHp MLp MWp] $trunks(late_hold) 0
track [c0 16] {*}[downs [c0 16] MPG MNG MSTT] $trunks(top_track) 0
track [c0 12] [down MHT [c0 12]] $trunks(top_late_hold) 0
pin sample m3 0 [c0 14]

# Trunks between the channels
trunk $gate_trunk [c0 0] [c1 3] $s_gate
trunk $vinp_trunk [c1 4] $s_vinp
trunk $top_gate_trunk [c0 0] [c1 3] $s_vinp
trunk $pass_trunk [c0 2] [c1 6]
trunk $top_pass_trunk [c0 2] [c1 6]
trunk -1.8 [c1 4] $s_vcm

# Taps above the booster row: substrate to vss, wells to vdd or their boost nodes
set tap_bottom [expr {$row_b + 0.9}]
set tap_top [expr {$row_b + 1.26}]
proc well {first last {margin 0.8}} {
    global row_b tap_top
    set x1 [expr {[lindex [get $first contacts] 0] - $margin}]
    set x2 [expr {[lindex [get $last contacts] end] + 0.8}]
    wire nwell $x1 [expr {$row_b - 0.9}] $x2 [expr {$tap_top + 0.3}]
    return [list $x1 $x2]
}
proc substrate {first last} {
    global tap_bottom tap_top
    set x1 [expr {[lindex [get $first contacts] 0] - 0.5}]
    set x2 [expr {$last eq {} ? -$x1 : [lindex [get $last contacts] end] + 0.5}]
    tap p $x1 $tap_bottom $x2 $tap_top
}
substrate MOT {}
strap [between MRT MHT] $tap_bottom $tap_top [c1 0]
lassign [well MUT MCT] x1 x2
tap n [expr {$x1 + 0.4}] $tap_bottom [expr {$x2 - 0.4}] $tap_top
strap [between MPT MCT] $tap_bottom $tap_top [c1 2]
substrate MNG MNA
strap [between MNE MND] $tap_bottom $tap_top [c1 0]
lassign [well MWp MPA] x1 x2
tap n [expr {$x1 + 0.4}] $tap_bottom [expr {$x2 - 0.4}] $tap_top
strap [between MPD MPC] $tap_bottom $tap_top [c1 1]
substrate MIp MOp
strap [between MBp MHp] $tap_bottom $tap_top [c1 0]
lassign [well MCp MUp 1.3] x1 x2
tap n [expr {$x1 + 0.25}] $tap_bottom [expr {$x2 - 0.4}] $tap_top
strap $well_strap $tap_bottom $tap_top [c1 2]

# Supplies along the whole row
track [c1 0] [expr {$p_end - 0.5}] 0
track [c1 1] $p_end 0
track [c0 1] $p_end $top_vdd_gate
trunk [expr {$p_end + 0.4}] [c0 1] [c1 1]
track $s_vss [expr {$p_end - 0.5}]
trunk [expr {$p_end - 0.5}] [c1 0] $s_vss
pin vdd m3 $p_end [c1 1]
pin vss m3 $p_end [c1 0]

# Segment boost capacitor under its booster
capacitor CBp 18.2 $cap_x 0
top_up CBp $cap_top_x
bottom_tab CBp $cap_bottom_x
plate CBp top [c1 2]
plate CBp bottom [c1 5]

# Shared capacitors about the centre line, top down: delay, late hold, top late hold, top boost
# The three small ones have their bottom plates on vss, joined in Metal5 across a 0.5 um gap.
# CD's plate keeps its top edge at 9.7 um, where its top plate meets the gate channel.
# CBT is a mirrored pair of 30 um by 11.5 um plates, the generator's widest, 3.15 um of Metal5
# below CG, room for their top straps and bottom tabs.
set cd_side 2.5
set cf_side 3.5
set cg_side 6.0
set cd_y [expr {9.1 - $cd_side / 2.0}]
set cf_y [expr {$cd_y - ($cd_side + $cf_side) / 2.0 - 1.7}]
set cg_y [expr {$cf_y - ($cf_side + $cg_side) / 2.0 - 1.7}]
capacitor CD $cd_side 0 $cd_y
top_up CD 0
bottom_tab CD -1.3
plate CD bottom [c1 0]
lassign [get CD top] x y
wire m4 -0.1 [expr {$y - 0.145}] 0.1 12.145
cut via3 0 12.0
track 12.0 0 $trunks(delay_true)
trunk $trunks(delay_true) 12.0 [c0 2]
capacitor CF $cf_side 0 $cf_y
top_side CF -6.2
plate CF top [c0 10]
capacitor CG $cg_side 0 $cg_y
top_side CG -7.2
plate CG top [c0 12]
foreach {upper lower} [list $cd_y $cf_y $cf_y $cg_y] side [list $cd_side $cf_side] {
    set gap [expr {$upper - $side / 2.0 - 0.6}]
    wire m5 -1.6 [expr {$gap - 0.6}] -1.0 [expr {$gap + 0.1}]
}
set cbt_width 30.0
set cbt_height 11.5
capacitor CBT $cbt_width [expr {-$cbt_width / 2.0 - 1.0}] [expr {$cg_y - $cg_side / 2.0 - 4.35 - $cbt_height / 2.0}] $cbt_height
top_up CBT -4.5
bottom_tab CBT -2.5
plate CBT top [c1 2]
plate CBT bottom [c1 5]

# Write the GDS
gds write $output
puts "layout: wrote $output"
quit -noprompt
