# hemlock-pixel drawing procedures

# Shared by the block scripts in layout/. Lengths are in um, and every
# procedure draws into the cell being edited.

# Drawing helpers, in um
proc i {v} { expr {int(round($v * 200))} }

proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] \
        [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer x0 x1 y h} {
    rect $layer $x0 [expr {$y - $h / 2.0}] $x1 [expr {$y + $h / 2.0}]
}

proc vwire {layer x y0 y1 w} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# Pads are sized on the grid from their centre, so that a via keeps its size
proc pad {layer x y hx hy} {
    set cx [i $x]; set cy [i $y]; set dx [i $hx]; set dy [i $hy]
    box values [expr {$cx - $dx}] [expr {$cy - $dy}] [expr {$cx + $dx}] [expr {$cy + $dy}]
    paint $layer
}

# Via1 with its metal1 pad long in x (h) or in y (v)
proc via1 {x y {m1 v}} {
    pad via1 $x $y 0.13 0.13
    if {$m1 eq "v"} {
        pad m1 $x $y 0.13 0.18
        pad m2 $x $y 0.18 0.13
    } else {
        pad m1 $x $y 0.18 0.13
        pad m2 $x $y 0.13 0.18
    }
}

proc via2 {x y} {
    pad via2 $x $y 0.14 0.14
    pad m2 $x $y 0.19 0.14
    pad m3 $x $y 0.165 0.19
}

proc via3 {x y} {
    pad via3 $x $y 0.16 0.16
    pad m3 $x $y 0.25 0.25
    pad m4 $x $y 0.2 0.2
}

# Stack from metal1 to metal3
proc via12 {x y {m1 v}} { via1 $x $y $m1; via2 $x $y }

# Straight tap line on its centre line: diffusion, contacts, li and metal1
proc tapline {x0 y0 x1 y1 tap contact} {
    set h [expr {$y0 == $y1}]
    set cx0 [expr {$h ? $x0 + 0.3 : $x0 - 0.085}]
    set cx1 [expr {$h ? $x1 - 0.3 : $x1 + 0.085}]
    set cy0 [expr {$h ? $y0 - 0.085 : $y0 + 0.3}]
    set cy1 [expr {$h ? $y1 + 0.085 : $y1 - 0.3}]
    foreach layer [list $tap li] {
        rect $layer [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    }
    rect $contact $cx0 $cy0 $cx1 $cy1
    rect mcon $cx0 $cy0 $cx1 $cy1
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
}

proc ring {x0 y0 x1 y1 tap contact} {
    tapline $x0 $y0 $x1 $y0 $tap $contact
    tapline $x0 $y1 $x1 $y1 $tap $contact
    tapline $x0 $y0 $x0 $y1 $tap $contact
    tapline $x1 $y0 $x1 $y1 $tap $contact
}

# Round to a 10 nm grid, on which every placed cell centre sits
proc grid {v} { expr {round($v * 100) / 100.0} }

# Move the selected cell so that its bounding box centre is at x y
proc centre {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {[i $x] - ($x1 - $x0) / 2}] [expr {[i $y] - ($y1 - $y0) / 2}]
    select clear
}

# Finger pitch of a transistor. The generator centres the gate fingers on
# the cell, puts the contacts of fingers shorter than 0.26 um alternately
# below and above, and spaces the diffusion contacts by twice (half the
# effective length + 0.145 um), on a 5 nm grid.
proc pitch {name} {
    global dev
    lassign $dev($name) type w l nf
    set leff [expr {$nf > 1 ? max($l, 0.185) : $l}]
    expr {2 * (round($leff / 2.0 / 0.005) * 0.005 + 0.145)}
}

proc half {name} {
    global dev
    expr {[lindex $dev($name) 3] * [pitch $name] / 2.0 + 0.145}
}

# Place a transistor with its diffusion centred at x y and record its geometry
proc mos {name x y} {
    global dev geo colmetal
    lassign $dev($name) type w l nf
    set vias {}
    if {[info exists colmetal($name)]} {
        lassign $colmetal($name) odd even
        set vias [list viasrc "+[viacov $w $odd]" viadrn "-[viacov $w $even]"]
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 1 botc 1 {*}$vias
    set x [grid $x]; set y [grid $y]
    centre $name $x $y
    set padoff [expr {[string match p* $type] ? 0.32 : 0.275}]
    set w [grid $w]
    set geo($name) [dict create x $x y $y w $w nf $nf p [pitch $name] pad [expr {$w / 2.0 + $padoff}]]
}

# Generator via coverage, in percent of w - 0.12, for a column's metal1
# measured from the end that its bar is at. The metal1 reaches 0.205 um
# past the coverage, and a bar spans 0.07 to 0.57 um from its end.
proc viacov {w kind} {
    set length [expr {$kind eq "stub" ? 0.4 : $w - 0.875}]
    expr {int(floor(100 * $length / ($w - 0.12)))}
}

proc g {name key} { global geo; dict get $geo($name) $key }

proc column {name k} {
    expr {[g $name x] + ($k - [g $name nf] / 2.0) * [g $name p]}
}

proc gatex {name k} {
    expr {[g $name x] + ($k + 0.5 - [g $name nf] / 2.0) * [g $name p]}
}

# Tie every gate of a device together: a metal1 bar over each row of gate
# contacts, joined beside the device on side w or e
proc gates {name side {extend 0}} {
    set x [g $name x]; set y [g $name y]; set pad [g $name pad]
    set edge [expr {[g $name nf] * [g $name p] / 2.0}]
    set joint [expr {$side eq "w" ? $x - $edge - 0.41 : $x + $edge + 0.41}]
    set x0 [expr {$x - $edge}]; set x1 [expr {$x + $edge}]
    if {$side eq "w"} { set x0 [expr {$joint - 0.13 - $extend}] } else { set x1 [expr {$joint + 0.13 + $extend}] }
    foreach yc [list [expr {$y - $pad}] [expr {$y + $pad}]] {
        hwire m1 $x0 $x1 $yc 0.23
    }
    vwire m1 $joint [expr {$y - $pad - 0.115}] [expr {$y + $pad + 0.115}] 0.26
    return $joint
}

# Strap diffusion columns with a metal2 bar at height yc above the diffusion
# bottom; the bar also covers x0 to x1
proc strap {name cols yc h {x0 {}} {x1 {}}} {
    set y [expr {[g $name y] - [g $name w] / 2.0 + $yc}]
    set xs {}
    foreach k $cols {
        set cx [column $name $k]
        via1 $cx $y v
        lappend xs [expr {$cx - 0.18}] [expr {$cx + 0.18}]
    }
    if {$x0 ne ""} { lappend xs $x0 }
    if {$x1 ne ""} { lappend xs $x1 }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y $h
    return $y
}

proc evens {name} { set c {}; for {set k 0} {$k <= [g $name nf]} {incr k 2} { lappend c $k }; return $c }
proc odds {name} { set c {}; for {set k 1} {$k <= [g $name nf]} {incr k 2} { lappend c $k }; return $c }

# Bars low and high in a finger, for fingers of 1 um and more
proc lowbar {name} { set h [barh $name]; expr {0.07 + $h / 2.0} }
proc highbar {name} { set h [barh $name]; expr {[g $name w] - 0.07 - $h / 2.0} }
proc barh {name} { expr {min(0.5, ([g $name w] - 0.28) / 2.0)} }

# Common-centroid order of a row in pairs of fingers that share a
# drain: each half holds half of every device's pairs, spread by their
# ideal positions, and the right half mirrors the left one
proc centroid {mirror} {
    global dev
    set half {}
    set middle {}
    dict for {name nets} $mirror {
        set pairs [expr {[lindex $dev($name) 3] / 2}]
        if {[lindex $dev($name) 3] % 2} { error "$name needs an even finger count" }
        if {$pairs % 2} {
            if {$middle ne ""} { error "only one device of a row may have an odd number of finger pairs" }
            set middle $name
        }
        set n [expr {$pairs / 2}]
        for {set k 0} {$k < $n} {incr k} {
            lappend half [list [expr {($k + 0.5) / $n}] $name]
        }
    }
    set left {}
    foreach item [lsort -real -index 0 $half] { lappend left [lindex $item 1] }
    set order $left
    if {$middle ne ""} { lappend order $middle }
    return [concat $order [lreverse $left]]
}

# One generated device for a common-centroid row, with a dummy at each end
proc rowdevice {key mirror} {
    global dev
    set order [centroid $mirror]
    lassign $dev([lindex $mirror 0]) type w l
    foreach name [dict keys $mirror] {
        lassign $dev($name) t wn ln
        if {$t ne $type || $wn != $w || $ln != $l} { error "devices of $key must share one finger" }
    }
    set dev($key) [list $type $w $l [expr {2 * [llength $order] + 2}]]
    return $order
}

# Nets of a row's diffusion columns and of its fingers
proc rownets {mirror order} {
    set colnet {VSSA VSSA}
    set gatenet {VSSA}
    foreach name $order {
        lassign [dict get $mirror $name] gnet dnet
        lappend colnet $dnet VSSA
        lappend gatenet $gnet $gnet
    }
    lappend colnet VSSA
    lappend gatenet VSSA
    list $colnet $gatenet
}

# Height of bar k of n above a row's diffusion bottom
proc slot {key k n} { grid [expr {($k + 0.5) * [g $key w] / $n}] }

# Strap a row's columns of each net with a metal2 bar: net {slot x0 x1}
proc rowbars {key colnet bars} {
    set w [g $key w]
    set n [dict size $bars]
    set h [expr {min(0.36, $w / $n - 0.14)}]
    set ys {}
    dict for {net spec} $bars {
        lassign $spec k x0 x1
        set cols [lsearch -all -exact $colnet $net]
        dict set ys $net [strap $key $cols [slot $key $k $n] $h $x0 $x1]
    }
    return $ys
}

# Place a transistor of the device row by its west diffusion edge
proc rowmos {name xleft} {
    global dev row_lo
    set hx [half $name]
    mos $name [expr {$xleft + $hx}] [expr {$row_lo + [lindex $dev($name) 1] / 2.0}]
    return [expr {$xleft + 2 * $hx}]
}

# Place a MIM capacitor with its bottom plate's corner at x0 y0. The
# generator puts the top plate 0.2 um inside the bottom plate on the west,
# south and north, and the bottom plate's metal4 strap on the east.
proc mim {name x0 y0} {
    global dev
    lassign $dev($name) type w l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l
    select cell $name
    lassign [box values] b0 b1 b2 b3
    set x1 [expr {$x0 + ($b2 - $b0) / 200.0}]
    set y1 [expr {$y0 + ($b3 - $b1) / 200.0}]
    centre $name [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    list $x1 $y1 [expr {$x0 + 0.2 + $w / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# Label a port on metal; index > 0 makes it a port of the cell
proc pin {name layer x y {index 0}} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    if {$index > 0} { port make $index }
}

# Divider joints on metal2 lanes over the heads, for a row drawn with the
# top leg on the odd places from 13 down to 1 and the bottom leg on the even
# ones from 2. The calling script defines place.
proc jumper {p0 p1 y} {
    via1 [place $p0] $y v
    via1 [place $p1] $y v
    hwire m2 [place $p0] [place $p1] $y 0.26
}
proc dividerjoints {tb tt bb bt} {
    foreach {a b} {13 11 9 7 5 3} { jumper $a $b $tb }
    foreach {a b} {11 9 7 5 3 1} { jumper $a $b $tt }
    foreach {a b} {4 6 8 10} { jumper $a $b $bb }
    foreach {a b} {2 4 6 8 10 12} { jumper $a $b $bt }
    jumper 1 2 $tb
}

# Write the top cell's GDS and report its size over the outer ring's tap
# implant, 0.21 um past the ring's centre line
proc writegds {name ring_r ring_hi} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds
    puts [format "%s: %.2f x %.2f um, written to build/layout/%s.gds" $name \
        [expr {$ring_r + 0.42}] [expr {$ring_hi + 0.42}] $name]
}
