# Newdip layout drawing procedures

# Round to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one box, in um
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Cut of a via, 0.2 um with its 5 nm borders
proc cut {type x y} {
    wire $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Measure a generated cell: its channel, contacts and gate pads
proc measure {cell type} {
    global cellname
    load $cell -silent
    set found {}
    foreach layer [list ${type}fet ${type}dc pc] {
        box values -100um -100um 100um 100um
        select clear
        select area $layer
        lappend found [select bbox]
    }
    select clear
    load $cellname -silent
    return $found
}

# One figure of a placed device
proc get {name key} {
    global devices
    return [dict get $devices($name) $key]
}

# Take contact k of a device on metal 2 to a metal 3 track at y, above or below it
proc up {name k y} {
    set x [lindex [get $name contacts] $k]
    set bottom [get $name bottom]
    set top [get $name top]
    set yv [expr {max(($bottom + $top) / 2.0, $bottom + 0.145)}]
    wire m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {max($top, $yv + 0.145, $bottom + 0.36)}]
    cut via1 $x $yv
    wire m2 [expr {$x - 0.145}] [expr {$yv - 0.105}] [expr {$x + 0.145}] [expr {$yv + 0.105}]
    wire m2 [expr {$x - 0.1}] [expr {min($yv, $y - 0.145)}] [expr {$x + 0.1}] [expr {max($yv, $y + 0.145)}]
    cut via2 $x $y
    return $x
}

# Metal 3 track at y through the given x positions
proc track {y args} {
    set args [lsort -real $args]
    set x1 [expr {[lindex $args 0] - 0.145}]
    set x2 [expr {max([lindex $args end] + 0.145, $x1 + 0.75)}]
    wire m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Metal 4 trunk at x joining metal 3 tracks at the given y positions
proc trunk {x args} {
    set args [lsort -real $args]
    wire m4 [expr {$x - 0.1}] [expr {[lindex $args 0] - 0.145}] [expr {$x + 0.1}] [expr {[lindex $args end] + 0.145}]
    foreach y $args {cut via3 $x $y}
    return $x
}

# Substrate or well tap strip, with its metal 1
proc tap {kind x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    wire $diffusion $x1 $y1 $x2 $y2
    wire $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    wire m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
}

# Tap strip taken on metal 2 to a metal 3 track at y
proc strap {x y1 y2 y} {
    set yv [expr {($y1 + $y2) / 2.0}]
    wire m1 [expr {$x - 0.145}] [expr {$yv - 0.105}] [expr {$x + 0.145}] [expr {$yv + 0.105}]
    cut via1 $x $yv
    set y1 [expr {min($yv, $y) - 0.145}]
    wire m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {max(max($yv, $y) + 0.145, $y1 + 0.75)}]
    cut via2 $x $y
    return $x
}

# Several contacts up to one track; returns their x positions
proc ups {y args} {
    set xs {}
    foreach {name k} $args {lappend xs [up $name $k $y]}
    return $xs
}
