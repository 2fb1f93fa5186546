# hemlock-pixel power-down switches layout

# Device table: generator, finger width or resistor width, length, fingers
# (resistors: series segments). Sizes follow circuits/pd_switches.spice.
array set dev {
    mndc  {nfet_01v8        2    0.5   16}
    mn6dc {nfet_01v8        2    0.25  24}
    mnrc  {nfet_01v8_lvt    2.63 0.2   2}
    mpc   {pfet_01v8        5.15 0.15  8}
    mprc  {pfet_01v8        5.15 0.15  4}
    mpdc  {pfet_01v8        1    2.0   4}
    mngc  {nfet_01v8        1    8.6   2}
    mnqc  {nfet_01v8        2    2.0   2}
    mfr   {nfet_01v8        6    0.15  6}
    mfcc  {nfet_01v8        4    0.15  6}
    msi   {nfet_01v8        4    0.15  2}
    mpn   {nfet_01v8        4    0.15  4}
    ccr   {nfet_01v8        6.0  6.0   1}
    cgs   {pfet_01v8_lvt    4    4.0   1}
    rtop  {res_high_po_0p69 0.69 7.01  1}
    rbot  {res_high_po_0p69 0.69 7.085 1}
    rgs   {res_high_po_0p35 0.35 9.13  10}
    rea   {res_high_po_0p35 0.35 9.52  2}
    rfc   {res_high_po_0p35 0.35 9.52  2}
    rp    {res_high_po_0p35 0.35 9.78  28}
    rr    {res_high_po_0p35 0.35 9.73  30}
    xmsnd {nfet_01v8        1    0.15  1}
    xmsn  {nfet_01v8        2    0.15  1}
    xmdg  {nfet_01v8        2    0.15  1}
    xmdp  {nfet_01v8        1    0.15  1}
    xmcn  {nfet_01v8        1    0.15  1}
    xmcf  {nfet_01v8        1    0.15  1}
    xmdpf {nfet_01v8        1    0.15  1}
    xmdgf {nfet_01v8        2    0.15  1}
    xmsf  {nfet_01v8        2    0.15  1}
    xmsfd {nfet_01v8        1    0.15  1}
    xmtn  {nfet_01v8        1    0.15  1}
    xmcb  {nfet_01v8        1    0.15  1}
    xmnq  {nfet_01v8        2    2.0   1}
    xmfrq {nfet_01v8        2    2.0   1}
    xmfrs {nfet_01v8        0.42 0.15  1}
    xmfrc {nfet_01v8        0.42 0.15  1}
    xmtfn {nfet_01v8        1    0.15  1}
    xmsc  {nfet_01v8        2    0.15  1}
    xmne  {nfet_01v8        0.42 1.0   1}
    xmna  {nfet_01v8        0.42 0.5   1}
    xmnb  {nfet_01v8        0.42 0.5   1}
    xmno1 {nfet_01v8        0.5  0.15  1}
    xmno2 {nfet_01v8        2    0.15  1}
    xmnk  {nfet_01v8        0.42 1.0   1}
    xmfd  {nfet_01v8        0.42 4.0   1}
    xmfc  {nfet_01v8        0.42 1.0   1}
    xmpl  {nfet_01v8_lvt    1    0.15  1}
    xmpf  {nfet_01v8_lvt    1    0.15  1}
    xmtp  {pfet_01v8        1    0.15  1}
    xmcr  {pfet_01v8_hvt    1    0.15  1}
    xmpgc {pfet_01v8_hvt    0.42 0.15  1}
    xmpg  {pfet_01v8_hvt    0.42 0.15  1}
    xmpgs {pfet_01v8        1    2.0   1}
    xmpd  {pfet_01v8        1    2.0   1}
    xmcp  {pfet_01v8_hvt    1    0.15  1}
    xmps  {pfet_01v8        1    2.0   1}
    xmcc  {pfet_01v8_hvt    1    0.15  1}
    xmco  {pfet_01v8_hvt    1    0.15  1}
    xmppc {pfet_01v8_hvt    1    0.15  1}
    xmpc  {pfet_01v8_hvt    1    0.15  1}
    xmtfp {pfet_01v8        1    0.15  1}
    xmpe  {pfet_01v8_hvt    1    1.0   1}
    xmpa  {pfet_01v8        0.42 1.0   1}
    xmpb  {pfet_01v8        0.42 1.0   1}
    xmpo1 {pfet_01v8        1    0.15  1}
    xmpo2 {pfet_01v8        0.42 4.0   1}
    xmpk  {pfet_01v8        0.42 1.0   1}
    xmfp  {pfet_01v8        0.42 4.0   1}
    xmfb  {pfet_01v8        1    0.5   1}
    xmfa  {pfet_01v8        0.42 1.0   1}
}

# Units drawn as the fingers of one device, which LVS merges with the
# netlist's parallel units: mndc (xmndc1..4), mn6dc (xmn6dc1..4), mnrc,
# mprc, mngc and mnqc (their pairs), mpc (xmpmc1..4 on its west half,
# xmpfc1..4 on its east half) and mpdc (xmpdc1..2 and xmpsc1..2)

# Resistors in segments of about one band height, each netlisted as drawn

# Drawing procedures shared by the block scripts
source [file join [file dirname [info script]] draw.tcl]

# Place a transistor with its gate contacts on one side only (n or s) and
# its diffusion centred at x y. The generator then shifts the diffusion
# away from the contacts by 0.155 um (nfet) or 0.095 um (pfet) in its box.
proc fet {name x y side} {
    global dev geo
    lassign $dev($name) type w l nf
    set top [expr {$side eq "n"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 \
        topc $top botc [expr {!$top}]
    set x [grid $x]; set y [grid $y]
    set pfet [string match p* $type]
    set shift [expr {$pfet ? 0.095 : 0.155}]
    centre $name $x [expr {$top ? $y + $shift : $y - $shift}]
    set padoff [expr {$pfet ? 0.32 : 0.275}]
    set pady [expr {$top ? $y + $w / 2.0 + $padoff : $y - $w / 2.0 - $padoff}]
    set geo($name) [dict create x $x y $y w [grid $w] l $l nf $nf p [pitch $name] \
        pad [expr {$w / 2.0 + $padoff}] side $side pady $pady]
}

# Place a transistor with gate contacts on both sides, as the generator
# draws fingers shorter than 0.26 um, and record its geometry as fet does
proc fet2 {name x y} {
    global dev geo
    mos $name $x $y
    lassign $dev($name) type w l nf
    dict set geo($name) l $l
    dict set geo($name) side both
}

# Edges of a device's diffusion
proc bottom {name} { expr {[g $name y] - [g $name w] / 2.0} }
proc top {name} { expr {[g $name y] + [g $name w] / 2.0} }
proc left {name} { expr {[g $name x] - [half $name]} }
proc right {name} { expr {[g $name x] + [half $name]} }

# Metal2 and metal3 verticals, kept apart: every run is recorded and
# checked. Rules: centre pitch, gap between ends, end extension, width.
array set runrule {m2 {0.43 0.14 0.18 0.2} m3 {0.66 0.3 0.19 0.33}}
array set runs {m2 {} m3 {}}
set drops {}

# The x of a recorded run of layer that one from lo to hi at x would meet
proc meets {layer x lo hi} {
    global runs runrule
    lassign $runrule($layer) pitch gap
    foreach run $runs($layer) {
        lassign $run rx rlo rhi
        if {abs($rx - $x) < $pitch && $lo < $rhi + $gap && $rlo < $hi + $gap} { return $rx }
    }
    return ""
}

proc vrun {layer x y0 y1} {
    global runs runrule
    lassign $runrule($layer) pitch gap ext width
    set lo [expr {min($y0, $y1) - $ext}]
    set hi [expr {max($y0, $y1) + $ext}]
    set rx [meets $layer $x $lo $hi]
    if {$rx ne ""} { error "$layer at $x from $y0 to $y1 meets the one at $rx" }
    lappend runs($layer) [list $x $lo $hi]
    vwire $layer $x $y0 $y1 $width
}
proc m3run {x y0 y1} { vrun m3 $x $y0 $y1 }
proc m2run {x y0 y1} { vrun m2 $x $y0 $y1 }

# Via1 with both pads long in y, for columns 0.44 um apart
proc via1y {x y} {
    pad via1 $x $y 0.13 0.13
    pad m1 $x $y 0.13 0.18
    pad m2 $x $y 0.13 0.18
}

# First x from x0 in steps of dx where a metal3 run from y0 to y1 fits
proc m3free {x0 dx y0 y1 {m2y {}}} {
    global runs
    set lo [expr {min($y0, $y1) - 0.19}]
    set hi [expr {max($y0, $y1) + 0.19}]
    for {set k 0} {$k < 400} {incr k} {
        set x [grid [expr {$x0 + $k * $dx}]]
        set clear [expr {[meets m3 $x $lo $hi] eq ""}]
        if {$clear && $m2y ne ""} {
            foreach run $runs(m2) {
                lassign $run rx rlo rhi
                if {abs($rx - $x) < 0.48 && $m2y > $rlo - 0.3 && $m2y < $rhi + 0.3} { set clear 0; break }
            }
        }
        if {$clear} { return $x }
    }
    error "no room for metal3 from $y0 to $y1 near $x0"
}

# Routing channels: metal2 tracks, listed from y0 in steps of step, with
# several nets on one track where their spans do not meet
proc channel {name y0 step tracks} {
    global chan
    set k 0
    foreach track $tracks {
        foreach net $track { set chan($name,$net) [grid [expr {$y0 + $k * $step}]] }
        incr k
    }
    set chan($name,tracks) $tracks
    set chan($name,y0) $y0
    set chan($name,step) $step
}

# Top of a channel, its last track plus a via pad
proc chantop {name} {
    global chan
    expr {$chan($name,y0) + ([llength $chan($name,tracks)] - 1) * $chan($name,step) + 0.18}
}

proc ty {name net} {
    global chan
    if {![info exists chan($name,$net)]} { error "no track for $net in channel $name" }
    return $chan($name,$net)
}

# Record a connection to a track, which is drawn once all are known
proc mark {name net x} {
    global span
    lappend span($name,$net) $x
}

# Metal1 down or up from y0 to a track, with via1 at the track
proc drop {name net x y0 {w 0.23}} {
    global drops
    set y [ty $name $net]
    lappend drops [list $name $net $x [expr {$y0 < $y ? "below" : "above"}]]
    vwire m1 $x $y0 [expr {$y0 < $y ? $y + 0.18 : $y - 0.18}] $w
    via1 $x $y v
    mark $name $net $x
}

# Column k of a device up to a track over the resistors: metal2 from the
# column's top, via1 to the metal1 track
proc climb {name k chan net} {
    set x [column $name $k]
    set y0 [expr {[top $name] - 0.05}]
    set y [ty $chan $net]
    via1y $x $y0
    m2run $x $y0 $y
    via1 $x $y h
    mark $chan $net $x
}

# Gate of a device with one-sided contacts to a track
proc gate {name chan net} {
    drop $chan $net [g $name x] [g $name pady] 0.26
}

# Column k of a device to a track on the side away from its gate contacts
proc col {name k chan net} {
    set y0 [expr {[g $name side] eq "n" ? [bottom $name] : [top $name]}]
    drop $chan $net [column $name $k] $y0
}

# Column k straight to a tap line at y
proc tie {name k y} {
    set y0 [expr {[g $name side] eq "n" ? [bottom $name] : [top $name]}]
    vwire m1 [column $name $k] $y0 $y 0.23
}

# Metal1 bar over the one-sided gate contacts of a multi-finger device,
# reaching x0 and x1 where given
proc gatebar {name {x0 {}} {x1 {}}} {
    set nf [g $name nf]
    set reach [expr {max(0.145, [g $name l] / 2.0 - 0.02)}]
    set xs [list [expr {[gatex $name 0] - $reach}] [expr {[gatex $name [expr {$nf - 1}]] + $reach}]]
    if {$x0 ne ""} { lappend xs [expr {$x0 - 0.13}] }
    if {$x1 ne ""} { lappend xs [expr {$x1 + 0.13}] }
    hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [g $name pady] 0.23
    return [g $name pady]
}

# Metal3 from a metal2 point at x y to a track, via2 at both ends
proc jump {net x y chan} {
    set yt [ty $chan $net]
    via2 $x $y
    via2 $x $yt
    m3run $x $y $yt
    mark $chan $net $x
}
set m1chans {u}

# Metal3 from a metal2 point at x y up to a metal1 track over the
# resistors, drawn once the PMOS row's metal2 is known: the run jogs on
# metal3 at the track to the first place that it misses
proc lift {net x y chan} {
    global lifts
    lappend lifts [list $net $x $y $chan]
}
set lifts {}
proc lifts {} {
    global lifts runs
    foreach item $lifts {
        lassign $item net x y chan
        set yt [ty $chan $net]
        via2 $x $y
        m3run $x $y $yt
        set land {}
        for {set k 0} {$k < 60} {incr k} {
            set xl [grid [expr {$x + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.1}]]
            set clear 1
            foreach run $runs(m2) {
                lassign $run rx rlo rhi
                if {abs($rx - $xl) < 0.48 && $yt > $rlo - 0.3 && $yt < $rhi + 0.3} { set clear 0; break }
            }
            foreach run [lrange $runs(m3) 0 end-1] {
                lassign $run rx rlo rhi
                if {$rx > min($x, $xl) - 0.66 && $rx < max($x, $xl) + 0.66 && $yt > $rlo - 0.5 && $yt < $rhi + 0.5} { set clear 0; break }
            }
            if {$clear} { set land $xl; break }
        }
        if {$land eq ""} { error "no landing for $net at $x" }
        hwire m3 $x $land $yt 0.33
        pad m3 $x $yt 0.165 0.165
        via2 $land $yt
        via1 $land $yt h
        lappend runs(m2) [list $land [expr {$yt - 0.18}] [expr {$yt + 0.18}]]
        mark $chan $net $land
    }
}

# Metal1 to metal2 at x y, then a metal3 jump to a track
proc rise {net x y chan {m1 h}} {
    via1 $x $y $m1
    jump $net $x $y $chan
}

# Metal3 link joining a net's tracks in several channels, at x or at the
# first free place east of it
proc link {net x chans} {
    set ys {}
    foreach c $chans { lappend ys [ty $c $net] }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    global m1chans
    set m2y {}
    foreach c $chans { if {$c in $m1chans} { set m2y [ty $c $net] } }
    set x [m3free $x 0.1 $y0 $y1 $m2y]
    foreach c $chans {
        via2 $x [ty $c $net]
        if {$c in $m1chans} { via1 $x [ty $c $net] h }
        mark $c $net $x
    }
    m3run $x $y0 $y1
    return $x
}

# Draw every track over its connections, and check nets sharing a track
proc tracks {} {
    global span chan m1chans
    foreach key [lsort [array names span]] {
        lassign [split $key ,] name net
        set xs [lsort -real -unique $span($key)]
        if {[llength $xs] < 2} continue
        set layer [expr {$name in $m1chans ? "m1" : "m2"}]
        hwire $layer [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] [ty $name $net] 0.26
    }
    foreach key [array names chan *,tracks] {
        set name [lindex [split $key ,] 0]
        foreach track $chan($key) {
            set spans {}
            foreach net $track {
                if {![info exists span($name,$net)]} continue
                set xs [lsort -real $span($name,$net)]
                lappend spans [list [lindex $xs 0] [lindex $xs end] $net]
            }
            set spans [lsort -real -index 0 $spans]
            for {set k 1} {$k < [llength $spans]} {incr k} {
                lassign [lindex $spans [expr {$k - 1}]] a0 a1 an
                lassign [lindex $spans $k] b0 b1 bn
                if {$b0 - $a1 < 0.9} { error "$an and $bn meet on a track of channel $name" }
            }
        }
    }
}

# NMOS logic row of single-finger devices from x, each {name column0
# column1 gate}, gates north and diffusion bottoms at y
proc logicrow {devices x y side gap} {
    global dev
    foreach item $devices {
        lassign $item name c0 c1 gnet
        lassign $dev($name) type w l
        set hx [expr {$l / 2.0 + 0.29}]
        set yc [expr {$side eq "n" ? $y + $w / 2.0 : $y - $w / 2.0}]
        fet $name [expr {$x + $hx}] $yc $side
        set x [expr {$x + 2 * $hx + $gap}]
    }
    return $x
}

# PMOS logic row, gates south and diffusion tops at y, each device moved
# east until its gate's drop misses the NMOS gates' drops and its columns
# miss the resistors' ends
proc prowplace {devices x y gap} {
    global dev geo nrow resends
    set ngates {}
    foreach item $nrow {
        lassign $item name c0 c1 gnet
        lappend ngates [list [g $name x] [ty c $gnet] $gnet]
    }
    foreach item $devices {
        lassign $item name c0 c1 gnet
        lassign $dev($name) type w l
        set hx [expr {$l / 2.0 + 0.29}]
        set yt [ty c $gnet]
        while 1 {
            set xg [expr {$x + $hx}]
            set clear 1
            foreach ng $ngates {
                lassign $ng nx ny nnet
                if {$nnet ne $gnet && abs($nx - $xg) < 0.55 && $ny > $yt - 0.5} { set clear 0 }
            }
            set p [pitch $name]
            foreach xc [list [expr {$xg - $p / 2.0}] [expr {$xg + $p / 2.0}]] {
                foreach xr $resends { if {abs($xr - $xc) < 0.45} { set clear 0 } }
            }
            if {$clear} break
            set x [expr {$x + 0.1}]
        }
        fet $name [grid $xg] [expr {$y - $w / 2.0}] s
        set x [expr {$x + 2 * $hx + $gap}]
    }
    return $x
}
# Wire a logic row: gates to channel gc, columns to channel sd or to the
# tap line at ytap for net rail
proc logicwire {devices gc sd rail ytap} {
    foreach item $devices {
        lassign $item name c0 c1 gnet
        gate $name $gc $gnet
        foreach k {0 1} net [list $c0 $c1] {
            if {$net ne $rail} {
                if {[g $name side] eq "s"} { climb $name $k $sd $net } else { col $name $k $sd $net }
            } elseif {[g $name side] eq "n"} {
                vwire m1 [column $name $k] [bottom $name] [expr {$ytap - 0.145}] 0.23
                stripetie [column $name $k]
            } else {
                tie $name $k $ytap
            }
        }
    }
}

# Contact from metal1 to the substrate stripe's li at x
proc stripetie {x} {
    global stripe_y
    pad mcon $x $stripe_y 0.085 0.085
}

# Resistor segments across the band, placed by the west edge of the first
# poly strip. Segment k meets k + 1 at the north heads for even k and at
# the south heads for odd k, so an even count has both ends south.
proc resistor {name x0} {
    global dev res_y heads
    lassign $dev($name) type w l n
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nx $n guard 0
    set xc [grid [expr {$x0 + (($n - 1) * 0.83 + 0.35) / 2.0}]]
    centre $name $xc $res_y
    set lo [expr {$res_y - $l / 2.0 - 1.04}]
    set hi [expr {$res_y + $l / 2.0 + 1.04}]
    set xs {}
    for {set k 0} {$k < $n} {incr k} { lappend xs [expr {$xc + ($k - ($n - 1) / 2.0) * 0.83}] }
    for {set k 0} {$k < $n - 1} {incr k} {
        set y [expr {$k % 2 ? $lo : $hi}]
        rect m1 [expr {[lindex $xs $k] - 0.125}] [expr {$y - 1.0}] [expr {[lindex $xs [expr {$k + 1}]] + 0.125}] [expr {$y + 1.0}]
    }
    set heads($name) $lo
    return $xs
}

# Resistor end at its south head up to a metal1 track over the band
proc resend {net name x chan} {
    global heads
    set y [ty $chan $net]
    via1y $x $heads($name)
    m2run $x $heads($name) $y
    via1 $x $y h
    mark $chan $net $x
}

# Start a new top cell
drc off
snap internal
load pd_switches
set ring_r 60.82

# South band, row A: NMOS copies on the south edge
# The fast-charge copies sit on the south edge, where tia_bias abuts with
# the devices that they copy.
set a_lo 0.8
fet mndc [expr {1.0 + [half mndc]}] [expr {$a_lo + 1.0}] s
fet2 mn6dc [expr {[right mndc] + 0.9 + [half mn6dc]}] [expr {$a_lo + 1.0}]
set mn6dc_joint [gates mn6dc e]
fet2 mnrc [expr {$mn6dc_joint + 0.83 + [half mnrc]}] [expr {$a_lo + 1.32}]
set mnrc_joint [gates mnrc e]
fet mnqc [expr {$mnrc_joint + 0.83 + [half mnqc]}] [expr {$a_lo + 1.0}] s

# VCAS copy divider on the south-east corner, its places in tia_bias's order
set div_x 51.7
set div_y 6.72
proc place {p} { global div_x; expr {$div_x + ($p - 7) * 1.17} }

# One cell a segment, the bottom leg's on the even places, as tia_bias draws
# its divider
foreach p {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    set key [expr {$p in {2 4 6 8 10 12} ? "rbot" : "rtop"}]
    lassign $dev($key) rtype rw rl
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$rtype rdiv$p w $rw l $rl guard 0
    centre rdiv$p [place $p] $div_y
}

# South band, row B: PMOS copies in one n-well tapped on its west side,
# then the ramp capacitor and the footers
set b_lo 4.0
set nb_lo 4.6
set ntap_x 0.9
fet2 mpc [expr {1.4 + [half mpc]}] [expr {$b_lo + 2.575}]
set mpc_joint [gates mpc e]
fet cgs [expr {$mpc_joint + 0.3 + [half cgs]}] [expr {$b_lo + 2.0}] s
fet2 mprc [expr {[right cgs] + 0.32 + [half mprc]}] [g mpc y]
set mprc_joint [gates mprc e]
fet mpdc [expr {$mprc_joint + 0.53 + [half mpdc]}] [expr {$b_lo + 0.5}] s
set nwell_r [expr {[right mpdc] + 0.3}]
fet ccr [expr {$nwell_r + 1.9 + [half ccr]}] [expr {$nb_lo + 3.0}] n
fet2 mfr [expr {[right ccr] + 0.6 + [half mfr]}] [expr {$nb_lo + 3.0}]
set mfr_joint [gates mfr e]
fet2 mfcc [expr {$mfr_joint + 0.58 + [half mfcc]}] [expr {$nb_lo + 2.0}]
set mfcc_joint [gates mfcc e]

# VCAS copy fold-tracking sinks over the PMOS copies
fet mngc [expr {1.0 + [half mngc]}] 10.8 s

# Channels under the NMOS logic row and between the logic rows
set u2_y 13.2
channel u2 $u2_y 0.42 {
    {IBN VSF VREP vsnc} {fin nrc fins} {ENR fcq gsx}
    {enb VCAS fce vsfc vped ibp ena} {ENC NR VSN} {vcasc vpd} {fcs gdc}
    {fcr} {gdf fcb}
}
set n_lo [expr {[chantop u2] + 0.4}]
set c_y [expr {$n_lo + 2.0 + 0.275 + 0.115 + 0.4}]
channel c $c_y 0.42 {
    {fcb ena} {fce ENR} {enb vped} {ENC fin} {ibp fcr fci} {IBN}
}
set p_top [expr {[chantop c] + 1.0 + 0.32 + 0.115 + 0.3}]
set ltap_y [grid [expr {$p_top + 0.4}]]
set res_y [grid [expr {$ltap_y + 0.41 + 7.635}]]

# Channel over the resistor bodies
# Its tracks are metal1 and stay between the heads of the shortest segments.
# Every connection reaches them on metal2 across the PMOS row's tap and
# the resistors' south heads, which are metal1 too.
channel u [expr {$res_y - 3.9}] 0.42 {
    {gsx VCAS fce vped fin} {VREP ibpc enor enb} {gsn fci ENC} {gsp ena}
    {ibp OUTR fcr fcb} {vr2c} {ENR}
}

# Resistor segments from the west, 0.83 um apart: xrgs 0 to 9, xrea 10 and
# 11, xrfc 12 and 13, xrp 14 to 41, xrr 42 to 71
set res_x0 [expr {($ring_r - 71 * 0.83 - 0.35) / 2.0}]
proc segment {k} { global res_x0; expr {$res_x0 + 0.175 + $k * 0.83} }
set resends [lmap k {0 9 10 13 14 41 42 71} {segment $k}]

# VSN copy diodes: sources on a low bar to the west ring, drains on a
# high bar, gates to the riser between the two copies
set y_vss [strap mndc [evens mndc] [lowbar mndc] 0.5 0.0]
via1 0.0 $y_vss v
set y_vsnc [strap mndc [odds mndc] [highbar mndc] 0.5]
set gdc_x [expr {[right mndc] + 0.45}]
gatebar mndc {} $gdc_x
vwire m1 $gdc_x [g mndc pady] 3.25 0.26
via1 $gdc_x 3.25 h

# VSF copy diodes: sources onto the VSN bar, drains on a high bar
strap mn6dc [evens mn6dc] [lowbar mn6dc] 0.5 [column mndc 16]
set y_vsfc [strap mn6dc [odds mn6dc] [highbar mn6dc] 0.5]
rise gdf $mn6dc_joint [expr {[g mn6dc y] + [g mn6dc pad]}] u2

# VCAS copy replica diodes and current sinks, sources on one bar that runs
# east along the divider's south heads
set y_nrc [strap mnqc {0 2} [lowbar mnqc] 0.5 [column mnrc 0] [place 12]]
strap mnrc {0 2} [lowbar mnrc] 0.5
set y [strap mnrc {1} [highbar mnrc] 0.5 {} [expr {$mnrc_joint + 0.2}]]
via1 $mnrc_joint $y v
via1 $mnrc_joint [expr {[g mnrc y] + [g mnrc pad]}] h
lift vr2c $mnrc_joint [expr {[g mnrc y] + [g mnrc pad]}] u
set ibn_x [expr {[right mnqc] + 0.55}]
gatebar mnqc {} $ibn_x
vwire m1 $ibn_x [g mnqc pady] 3.25 0.26
rise IBN $ibn_x 3.25 u2
vwire m1 [column mnqc 1] [top mnqc] 3.35 0.23
via1 [column mnqc 1] 3.2 v
lift ibpc [column mnqc 1] 3.2 u

# Divider: top leg on the odd places from 13 down to 1, bottom leg on the
# even ones from 2, joints on metal2 lanes over the heads
set head_s [expr {$div_y - 5.08}]
set head_n [expr {$div_y + 4.6}]
set lane_tb 1.72
set lane_bb 2.22
set lane_tt [expr {$head_n - 0.5}]
set lane_bt [expr {$head_n + 0.5}]
dividerjoints $lane_tb $lane_tt $lane_bb $lane_bt
via1 [place 12] $y_nrc v

# vcasc and vr2c leave west along their lanes
set vcasc_x 42.2
hwire m2 $vcasc_x [place 1] $lane_tb 0.26
jump vcasc $vcasc_x $lane_tb u2
set lane_vr2 $head_n
via1 [place 13] $lane_vr2 v
set x [m3free 42.9 0.1 $lane_vr2 [ty u vr2c]]
hwire m2 $x [place 13] $lane_vr2 0.26
lift vr2c $x $lane_vr2 u

# Dummies: both heads joined over the body and down to the ring
foreach p {0 14} { vwire m1 [place $p] 0.0 [expr {$head_n + 1.0}] 0.3 }

# PMOS copies: VDDA on one low bar from the tap, the copies' drains above
set y_vdd [expr {$b_lo + 0.5}]
strap mpc [evens mpc] 0.5 0.36 0.45
strap mprc [evens mprc] 0.5 0.36 [column mpc 8]
strap mpdc {0 2 4} 0.5 0.36 [column mprc 4]
foreach k {0 1} { via1 [column cgs $k] $y_vdd v }
via1 $ntap_x $y_vdd v
set y [strap mpc {1 3} 1.3 0.36]
via2 [column mpc 1] $y
jump vsnc [column mpc 1] $y_vsnc u2
set y [strap mpc {5 7} 2.1 0.36]
jump vsfc [column mpc 7] $y u2
set y [strap mprc {1 3} 1.3 0.36 {} [expr {$mprc_joint + 0.2}]]
via1 $mprc_joint $y v
lift vr2c $mprc_joint $y u

# gsn: the copies' gates and the capacitor's on the low gate bar
gatebar cgs $mpc_joint
via1 $mpc_joint [expr {[g mpc y] + [g mpc pad]}] v
lift gsn $mpc_joint [expr {[g mpc y] + [g mpc pad]}] u

# VCAS copy mirror: ibpc diode on column 1, vcasc on column 3
gatebar mpdc
vwire m1 [column mpdc 1] [g mpdc pady] [bottom mpdc] 0.23
vwire m1 [column mpdc 1] [top mpdc] 5.6 0.23
via1 [column mpdc 1] 5.45 v
lift ibpc [column mpdc 1] 5.45 u
vwire m1 [column mpdc 3] [top mpdc] 5.6 0.23
rise vcasc [column mpdc 3] 5.45 u2 v
set y_ntap2 6.2
tapline [column mpdc 0] $y_ntap2 [column mpdc 4] $y_ntap2 nsd nsc
foreach k {0 2 4} { tie mpdc $k $y_ntap2 }

# VSF copy diodes' drains over the mirror
jump vsfc [m3free 18.0 0.1 $y_vsfc [ty u2 vsfc]] $y_vsfc u2

# N-well and its tap
tapline $ntap_x [expr {$b_lo + 0.2}] $ntap_x 9.0 nsd nsc
rect nwell [expr {$ntap_x - 0.4}] [expr {$b_lo - 0.55}] $nwell_r 9.5

# VCAS copy fold-tracking sinks: columns up to the channel, gates onto gdc
gatebar mngc
col mngc 0 u2 nrc
col mngc 1 u2 vcasc
col mngc 2 u2 nrc
via1 $gdc_x [g mngc pady] h
via2 $gdc_x [g mngc pady]
jump gdc $gdc_x 3.25 u2

# Ramp capacitor and footers: sources on one low bar, down to the VSF
# copy's source bar
set y_vssb [expr {$nb_lo + 0.32}]
foreach k {0 1} { via1 [column ccr $k] $y_vssb v }
strap mfr [evens mfr] [lowbar mfr] 0.5 [column ccr 0]
strap mfcc [evens mfcc] [lowbar mfcc] 0.5 [column mfr 0]
set x [m3free [column ccr 0] 0.1 $y_vss $y_vssb]
via2 $x $y_vss
via2 $x $y_vssb
m3run $x $y_vss $y_vssb
drop u2 ENR [g ccr x] [g ccr pady] 0.26
gatebar ccr
set y [strap mfr [odds mfr] [highbar mfr] 0.5]
jump NR [column mfr 5] $y u2
rise ENR $mfr_joint [expr {[g mfr y] + [g mfr pad]}] u2
set y [strap mfcc [odds mfcc] [highbar mfcc] 0.5]
via2 [column mfcc 5] $y
jump nrc [column mfcc 5] $y_nrc u2
rise fcr $mfcc_joint [expr {[g mfcc y] + [g mfcc pad]}] u2

# Logic rows
set nrow {
    {xmsnd VSN VSN fcb} {xmsn VSN vsnc fce} {xmdg vsnc gdc ENC} {xmdp gdc VSSA enb}
    {xmcn VSSA VSN enb} {xmcf VSF VSSA enb} {xmdpf VSSA gdf enb} {xmdgf gdf vsfc ENC}
    {xmsf vsfc VSF fce} {xmsfd VSF VSF fcb} {xmtn gsx VREP fce} {xmcb VSSA IBN enb}
    {xmnq NR ibp IBN} {xmfrq NR fcq IBN} {xmfrs fcq fcr fcb} {xmfrc fcr VSSA enb}
    {xmtfn fcr ENR fce} {xmsc VCAS vcasc fce} {xmne VSSA fce fcb} {xmna fcb fcs fci}
    {xmnb fcs VSSA ena} {xmno1 VSSA enb ena} {xmno2 enb VSSA ENR} {xmnk VSSA ENC enb}
    {xmfd VSSA fins ENR} {xmfc fins fin ena} {xmpl vpd vped vped} {xmpf ENR ena vped}
}
set prow {
    {xmtp gsx VREP fcb} {xmcr VREP VDDA ENC} {xmpgc VDDA gsn ENC} {xmpg gsn gsp fce}
    {xmpgs gsp VDDA ibp} {xmpd VDDA ibp ibp} {xmcp ibp VDDA ENC} {xmps VDDA VCAS ibp}
    {xmcc VCAS VDDA ENC} {xmco VDDA OUTR ENC} {xmppc ibpc VDDA fcr} {xmpc VDDA vr2c fcr}
    {xmtfp fcr ENR fcb} {xmpe VDDA fce fcb} {xmpa fcb VDDA fci} {xmpb VDDA fcb ena}
    {xmpo1 VDDA enor ena} {xmpo2 enor enb ENR} {xmpk ENC VDDA enb} {xmfp VDDA ENR fin}
    {xmfb fin VDDA ENR} {xmfa VDDA fin ena}
}
set n_end [logicrow $nrow 1.0 $n_lo n 0.6]
set stripe_y [expr {$n_lo - 0.45}]

set p_end [prowplace $prow 1.6 $p_top 0.6]
logicwire $nrow c u2 VSSA $stripe_y
logicwire $prow c u VDDA $ltap_y

# N-well of the PMOS row and its tap along the top
set nwell_e [expr {$p_end + 0.2}]
tapline 1.0 $ltap_y [expr {$p_end - 0.4}] $ltap_y nsd nsc
rect nwell 0.6 [expr {$p_top - 1.0 - 0.32 - 0.5}] $nwell_e [expr {$ltap_y + 0.3}]

# Pedestal diode and IBIAS switch past the rows' east end
set x [expr {max($n_end, $nwell_e + 0.34) + 0.2}]
fet2 mpn [expr {$x + [half mpn]}] [expr {$n_lo + 2.0}]
set mpn_joint [gates mpn e]
set x [expr {[left mpn] - 0.45}]
set y [strap mpn [evens mpn] [lowbar mpn] 0.5 [expr {$x - 0.2}]]
via1 $x $y v
vwire m1 $x [expr {$stripe_y - 0.145}] $y 0.26
stripetie $x
set y [strap mpn [odds mpn] [highbar mpn] 0.5 {} [expr {$mpn_joint + 0.2}]]
via1 $mpn_joint $y v
jump vpd [column mpn 3] $y u2

# Substrate tap under the NMOS row on local interconnect only, so that the
# row's metal1 drops cross it. It meets the ring's li at the west end and
# stops short of the pedestal diode's gate contacts.
set stripe_e [expr {[left mpn] - 0.2}]
rect psd 0.0 [expr {$stripe_y - 0.085}] $stripe_e [expr {$stripe_y + 0.085}]
rect li 0.0 [expr {$stripe_y - 0.085}] $stripe_e [expr {$stripe_y + 0.085}]
rect psc 0.3 [expr {$stripe_y - 0.085}] [expr {$stripe_e - 0.3}] [expr {$stripe_y + 0.085}]

# IBIAS switch
fet2 msi [expr {$mpn_joint + 0.58 + [half msi]}] [expr {$n_lo + 2.0}]
set msi_joint [gates msi e]
set y [strap msi {0 2} [lowbar msi] 0.5]
jump IBN [column msi 0] $y u2
set ibias_y [strap msi {1} [highbar msi] 0.5 {} [expr {[column msi 1] + 0.8}]]
rise ENC $msi_joint [expr {[g msi y] - [g msi pad]}] u2

# Slow enables, footer ramp and pedestal resistors, one band across the
# block's full width
set xs [resistor rgs $res_x0]
resend gsx rgs [lindex $xs 0] u
resend gsn rgs [lindex $xs end] u
set x [expr {[lindex $xs end] + 0.83 - 0.175}]
set xs [resistor rea $x]
resend ena rea [lindex $xs 0] u
set ena_pin [lindex $xs end]
set x [expr {[lindex $xs end] + 0.83 - 0.175}]
set xs [resistor rfc $x]
set fc_pin [lindex $xs 0]
resend fci rfc [lindex $xs end] u
set x [expr {[lindex $xs end] + 0.83 - 0.175}]
set xs [resistor rp $x]
resend ena rp [lindex $xs 0] u
resend vped rp [lindex $xs end] u
set x [expr {[lindex $xs end] + 0.83 - 0.175}]
set xs [resistor rr $x]
resend ena rr [lindex $xs 0] u
resend ENR rr [lindex $xs end] u

lifts

# Links between the channels, for every net on more than one
foreach net [lsort -unique [concat {*}$chan(u2,tracks) {*}$chan(c,tracks) {*}$chan(u,tracks)]] {
    set chans {}
    set lo {}
    foreach name {u2 c u} {
        if {[info exists span($name,$net)]} {
            lappend chans $name
            lappend lo [tcl::mathfunc::min {*}$span($name,$net)]
        }
    }
    if {[llength $chans] > 1} { link $net [tcl::mathfunc::max {*}$lo] $chans }
}


# VDDA from the south band's n-well to the logic's, on metal2 along the
# west edge
vwire m2 0.45 $y_vdd $ltap_y 0.26
via1 1.2 $ltap_y h
hwire m2 0.45 1.2 $ltap_y 0.26

tracks

# Outer substrate ring
set ring_hi [grid [expr {$res_y + 7.635 + 0.4}]]
ring 0.0 0.0 $ring_r $ring_hi psd psc

# Ports, on the tracks where there are any
proc trackpin {name chan index} {
    global span
    pin $name m2 [expr {[lindex [lsort -real $span($chan,$name)] 0] - 0.16}] [ty $chan $name] $index
}
pin IBIAS m2 [expr {[column msi 1] + 0.6}] $ibias_y 1
trackpin IBN u2 2
trackpin VREP u2 3
trackpin VCAS u2 4
trackpin VSN u2 5
trackpin VSF u2 6
trackpin NR u2 7
pin OUTR m2 [column xmco 1] [expr {[top xmco] + 0.6}] 8
pad m1 $ena_pin $heads(rea) 0.125 0.5
pin EN_A m1 $ena_pin $heads(rea) 9
trackpin ENR u2 10
trackpin ENC u2 11
pad m1 $fc_pin $heads(rfc) 0.125 0.5
pin FC m1 $fc_pin $heads(rfc) 12
pin VDDA m1 [expr {$p_end / 2.0}] [expr {$ltap_y + 0.1}] 13
pin VSSA m1 [expr {$ring_r / 2.0}] 0.1 14

# Internal net names on the tracks, for probes
set ports {IBIAS IBN VREP VCAS VSN VSF NR OUTR EN_A ENR ENC FC VDDA VSSA}
foreach key [lsort [array names span]] {
    lassign [split $key ,] name net
    set xs [lsort -real -unique $span($key)]
    if {[llength $xs] < 2 || $net in $ports || $name eq "dv"} continue
    pin $net m2 [expr {[lindex $xs 0] - 0.16}] [ty $name $net]
}

# Write the GDS
writegds pd_switches $ring_r $ring_hi
quit -noprompt
