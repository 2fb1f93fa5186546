# hemlock-pixel bias layout

# Device table: generator, finger width or resistor width, length, fingers
# (rtop, rbot: the divider's segments; MIMs: width, length, copies). Sizes follow
# circuits/tia_bias.spice.
array set dev {
    prow  {pfet_01v8        5.15  0.15 11}
    mn1r  {nfet_01v8_lvt    2.63  0.2  2}
    mn2r  {nfet_01v8_lvt    2.63  0.2  1}
    mn5r  {nfet_01v8_lvt    9     0.15 1}
    mn6r  {nfet_01v8        2     0.25 6}
    mng   {nfet_01v8        1     8.6  1}
    mnb   {nfet_01v8        2     2    5}
    xcc   {pfet_01v8_lvt    8     4    2}
    xcr   {pfet_01v8_lvt    8     4    2}
    xcn   {nfet_01v8_lvt    8     4    4}
    xcsf  {nfet_01v8_lvt    10    4    4}
    rtop  {res_high_po_0p69 0.69  15.14 1}
    rbot  {res_high_po_0p69 0.69  15.29 1}
    xrdec {res_generic_po   1     1    1}
    xcdec {cap_mim_m3_1     13.2  19   2}
    xcsfm {cap_mim_m3_1     11.6  19   2}
}

# PMOS row, west to east: dummy, MP2R, MP1R, MPM, MP1R, MPF, dummy
# Every device but MPF has pairs of fingers round a shared drain. MPF's
# single finger takes the east end, so the east dummy sits on VSF with its
# gate, source and drain shorted.
set prow_cols  {VDDA VDDA vr2 VDDA VREP VDDA VSND VDDA VREP VDDA VSF VSF}
set prow_gates {VDDA vr2 vr2 VREP VREP VREP VREP VREP VREP VREP VSF}

# Divider row, west to east: a dummy, 13 segments, a dummy
# The top leg's segments take the odd places from the east (XRCT1 at 13)
# and the bottom leg's the even ones from the west (XRCB1 at 2), so VCAS
# is the junction of places 1 and 2.
set top_leg {13 11 9 7 5 3 1}
set bottom_leg {2 4 6 8 10 12}

# Drawing procedures shared by the block scripts
source [file join [file dirname [info script]] draw.tcl]

# Gate bars over both contact rows, without a joint
proc bars {name} {
    set x [g $name x]; set y [g $name y]; set pad [g $name pad]
    set edge [expr {[g $name nf] * [g $name p] / 2.0}]
    foreach yc [list [expr {$y - $pad}] [expr {$y + $pad}]] {
        hwire m1 [expr {$x - $edge}] [expr {$x + $edge}] $yc 0.23
    }
}

# Gate bar over some fingers' contacts on side top or bottom
proc fingerbar {name side k0 k1} {
    set yc [expr {[g $name y] + ($side eq "top" ? 1 : -1) * [g $name pad]}]
    hwire m1 [expr {[gatex $name $k0] - 0.145}] [expr {[gatex $name $k1] + 0.145}] $yc 0.23
    return $yc
}

# Run a column's metal1 out to the gate contacts beside it on side top or bottom
proc tiecolumn {name k side} {
    set cx [column $name $k]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set yc [expr {[g $name y] + $sign * [g $name pad]}]
    vwire m1 $cx [g $name y] [expr {$yc + $sign * 0.115}] 0.23
    set x0 [expr {$k > 0 ? [gatex $name [expr {$k - 1}]] - 0.145 : $cx - 0.115}]
    set x1 [expr {$k < [g $name nf] ? [gatex $name $k] + 0.145 : $cx + 0.115}]
    hwire m1 $x0 $x1 $yc 0.23
}

# Metal1 bar across every column of a device at height y
proc columnbar {name y} {
    hwire m1 [expr {[column $name 0] - 0.115}] [expr {[column $name [g $name nf]] + 0.115}] $y 0.3
}

# Start a new top cell
drc off
snap internal
load tia_bias

# Outline: ring centre lines, and the two bands' heights
set ring_r 60.82
set ring_hi 22.4
set caps_y 6.04
set tap_y 12.5
set pcap_y 17.29
set row2_y 17.0

# Divider along the west edge, full height
# One cell a segment, because the two legs' segments differ in length. Each
# segment's end resistance does not scale with its length, so equal segments
# would move each leg off its design resistance.
set div_x 9.43
set div_y [expr {$ring_hi / 2.0}]
set div_pitch 1.17
proc place {p} { global div_x div_pitch; expr {$div_x + ($p - 7) * $div_pitch} }
foreach p {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    set key [expr {$p in $bottom_leg ? "rbot" : "rtop"}]
    lassign $dev($key) rtype rw rl
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$rtype rdiv$p w $rw l $rl guard 0
    centre rdiv$p [place $p] $div_y
}

# Head spans that both segment lengths share
set half_long [expr {[lindex $dev(rbot) 2] / 2.0}]
set half_short [expr {[lindex $dev(rtop) 2] / 2.0}]
set head_lo [expr {$div_y - $half_short - 2.05}]
set head_hi [expr {$div_y - $half_long + 0.055}]
set headt_lo [expr {$div_y + $half_long - 0.055}]
set headt_hi [expr {$div_y + $half_short + 2.05}]

# Decoupling resistor between the divider and XCN
lassign $dev(xrdec) dtype dw dl
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__$dtype xrdec w $dw l $dl lmin $dl guard 0
set rdec_x 19.35
set rdec_y 4.0
centre xrdec $rdec_x $rdec_y

# South band: the NMOS capacitors, then the reference follower
mos xcn 29.18 $caps_y
mos xcsf 47.03 $caps_y
mos mn5r 58.25 5.54

# North band: the NMOS cluster, then the n-well with XCC, the PMOS row and XCR
mos mnb 24.72 20.46
mos mng 23.44 $row2_y
mos mn2r 28.72 $row2_y
mos mn1r 30.045 $row2_y
mos xcc 35.72 $pcap_y
mos prow 43.6 18.715
mos xcr 51.48 $pcap_y
mos mn6r 58.25 13.74

# N-well round the PMOS, with its tap line along the bottom
rect nwell 31.1 12.235 56.09 21.79
tapline 31.4 $tap_y 55.6 $tap_y nsd nsc

# Substrate ring
ring 0.0 0.0 $ring_r $ring_hi psd psc

# Divider dummies: both heads to the ring
foreach p {0 14} {
    vwire m1 [place $p] 0.0 [expr {$head_lo + 0.3}] 0.59
    vwire m1 [place $p] [expr {$headt_hi - 0.3}] $ring_hi 0.59
}

# Divider jumpers on metal2, top leg on one lane and bottom leg on another
set lane_tb [expr {$head_lo + 0.4}]
set lane_bb [expr {$head_hi - 0.4}]
set lane_tt [expr {$headt_hi - 0.4}]
set lane_bt [expr {$headt_lo + 0.4}]
dividerjoints $lane_tb $lane_tt $lane_bb $lane_bt

# Divider exits on metal1 over the bodies: VCAS from place 1, NR from
# place 12, vr2 from place 13
set vcas_y 17.2
set nr_y 14.5
set vr2_y 13.5
vwire m1 [place 1] $head_hi [expr {$vcas_y + 0.18}] 0.3
via1 [place 1] $vcas_y v
vwire m1 [place 12] $head_hi [expr {$nr_y + 0.18}] 0.3
via1 [place 12] $nr_y v
vwire m1 [place 13] [expr {$vr2_y - 0.15}] $headt_lo 0.3

# VCAS: divider to MNG's drain and on to XCC's bottom gate bar
set vcas_drop 31.5
hwire m2 [place 1] $vcas_drop $vcas_y 0.26
via1 [column mng 0] $vcas_y v
bars xcc
set xcc_bottom [expr {$pcap_y - [g xcc pad]}]
vwire m2 $vcas_drop $xcc_bottom $vcas_y 0.26
via1 $vcas_drop $xcc_bottom h

# NR channel under the cluster
set nr_east [column mn1r 2]
hwire m2 [place 12] [expr {$nr_east + 0.13}] $nr_y 0.26
set nr_link 18.55
via1 $nr_link $nr_y v

# IBIAS diode units: drains up to the top gate bar, sources on one strap
bars mnb
foreach k [odds mnb] { tiecolumn mnb $k top }
set y_nrb [strap mnb [evens mnb] 1.44 0.36 [expr {$nr_link - 0.18}]]
via1 $nr_link $y_nrb v
vwire m1 $nr_link $nr_y $y_nrb 0.26

# MNG: VCAS on its west column, NR on its east one, VSND on the gate
bars mng
set mng_lo [expr {$row2_y - 0.5}]
via1 [column mng 1] [expr {$mng_lo + 0.2}] v
vwire m2 [column mng 1] $nr_y [expr {$mng_lo + 0.2}] 0.26
via1 [column mng 1] $nr_y v

# Replica NMOS: sources down to the NR channel
foreach {name k} {mn2r 0 mn1r 0 mn1r 2} {
    set cx [column $name $k]
    set yv [expr {$row2_y - [g $name w] / 2.0 + 0.25}]
    via1 $cx $yv v
    vwire m2 $cx $nr_y $yv 0.26
    via1 $cx $nr_y v
}

# MN2R: diode on vr2, fed from the divider along the channel
bars mn2r
tiecolumn mn2r 1 bottom
tiecolumn mn2r 1 top
hwire m1 [place 13] [column mn2r 1] $vr2_y 0.3
vwire m1 [column mn2r 1] [expr {$vr2_y - 0.15}] [expr {$row2_y - [g mn2r pad]}] 0.3

# MN1R: diode on VREP
fingerbar mn1r bottom 0 1
fingerbar mn1r top 0 1
tiecolumn mn1r 1 bottom
tiecolumn mn1r 1 top

# PMOS row gates: VREP on both rows, joined by MP1R's drain columns
set prow_top [fingerbar prow top 3 9]
set prow_bottom [fingerbar prow bottom 4 8]
foreach k {4 8} { tiecolumn prow $k top; tiecolumn prow $k bottom }
tiecolumn prow 2 top
tiecolumn prow 2 bottom
tiecolumn prow 0 bottom
tiecolumn prow 11 bottom

# PMOS row straps: VDDA lowest, then VSND, VREP and vr2 west, VSF east
set slots {VDDA VSND VREP vr2 VSF}
set prow_west [expr {[column prow 0] - 0.6}]
set prow_east [expr {[column prow 11] + 0.6}]
set ys {}
set n [llength $slots]
set hbar [expr {min(0.36, 5.15 / $n - 0.14)}]
foreach net $slots {
    set ends {{} {}}
    if {$net eq "VSF"} { set ends [list {} $prow_east] }
    if {$net in {VSND VREP vr2}} { set ends [list $prow_west {}] }
    set cols [lsearch -all -exact $prow_cols $net]
    dict set ys $net [strap prow $cols [slot prow [lsearch $slots $net] $n] $hbar {*}$ends]
}

# VDDA: PMOS row, capacitors and the follower down to the n-well taps
set y_vdd [dict get $ys VDDA]
vwire m2 [column prow 1] $tap_y $y_vdd 0.26
via1 [column prow 1] $tap_y v
foreach name {xcc xcr} {
    columnbar $name 15.0
    set cx [column $name 1]
    via1 $cx 15.0 v
    vwire m2 $cx $tap_y 15.0 0.26
    via1 $cx $tap_y v
}

# VSND, VREP and vr2 across XCC into the cluster
set y_vsnd [dict get $ys VSND]
set y_vrep [dict get $ys VREP]
set y_vr2 [dict get $ys vr2]
set mng_top [expr {$row2_y + [g mng pad]}]
hwire m2 27.5 $prow_west $y_vsnd 0.26
vwire m2 27.5 $y_vsnd $mng_top 0.26
via1 27.5 $mng_top h
set mn1r_top [expr {$row2_y + [g mn1r pad]}]
set vrep_x [gatex mn1r 1]
hwire m2 $vrep_x $prow_west $y_vrep 0.26
vwire m2 $vrep_x $mn1r_top $y_vrep 0.26
via1 $vrep_x $mn1r_top h
set vr2_x [column mn2r 1]
set mn2r_hi [expr {$row2_y + [g mn2r pad]}]
hwire m2 [expr {$vr2_x - 0.13}] $prow_west $y_vr2 0.26
vwire m2 $vr2_x $mn2r_hi $y_vr2 0.26
via1 $vr2_x $mn2r_hi h

# XCR's gate joins the PMOS row's top bar, and VREP goes on round the
# north-east corner to MN5R
bars xcr
set vrep_riser 60.35
hwire m1 [gatex prow 3] $vrep_riser $prow_top 0.23
via1 $vrep_riser $prow_top h
set mn5r_joint [gates mn5r e]
set mn5r_top [expr {[g mn5r y] + [g mn5r pad]}]
vwire m2 $vrep_riser $mn5r_top $prow_top 0.26
hwire m1 $mn5r_joint $vrep_riser $mn5r_top 0.23
via1 $vrep_riser $mn5r_top h

# VSF: PMOS row down the gap to XCSF's top gate bar, on to MN6R's gates
bars xcsf
bars xcn
set caps_top [expr {$caps_y + [g xcsf pad]}]
set vsf_drop [expr {$prow_east + 0.1}]
vwire m2 $vsf_drop $caps_top [dict get $ys VSF] 0.26
via1 $vsf_drop $caps_top h
set mn6r_joint [gates mn6r w]
hwire m1 [expr {[column xcsf 4] - 0.1}] $mn6r_joint $caps_top 0.23
vwire m1 $mn6r_joint $caps_top [expr {[g mn6r y] - [g mn6r pad]}] 0.26

# Follower sink: sources to the ring, drains to MN5R's source
set ym6 [rowbars mn6r {VSSA OUTR VSSA OUTR VSSA OUTR VSSA} [list OUTR [list 0 {} {}] VSSA [list 1 {} {}]]]
hwire m1 [column mn6r 6] $ring_r [g mn6r y] 0.23
set y_outr [expr {[g mn5r y] + 3.9}]
via1 [column mn5r 1] $y_outr v
vwire m2 [column mn5r 1] $y_outr [dict get $ym6 OUTR] 0.26

# MN5R's drain to the n-well taps
set y_vdd5 [expr {[g mn5r y] - 3.0}]
via1 [column mn5r 0] $y_vdd5 v
set vdd5_x 57.0
hwire m2 $vdd5_x [column mn5r 0] $y_vdd5 0.26
vwire m2 $vdd5_x $y_vdd5 $tap_y 0.26
hwire m2 55.4 $vdd5_x $tap_y 0.26
via1 55.4 $tap_y v

# NMOS capacitors: every column on a bar, dropped to the ring at both ends
set vss_w 20.15
set vss_e 56.3
hwire m1 $vss_w $vss_e $caps_y 0.3
vwire m1 $vss_w 0.0 $caps_y 0.3
vwire m1 $vss_e 0.0 $caps_y 0.3

# XRDEC: VDDA end across XCN to the taps
set rdec_top [expr {$rdec_y + 2.3}]
set rdec_bottom [expr {$rdec_y - 2.3}]
set rdec_vdd_x 33.0
via1 $rdec_x $rdec_top v
hwire m2 $rdec_x $rdec_vdd_x $rdec_top 0.26
vwire m2 $rdec_vdd_x $rdec_top $tap_y 0.26
via1 $rdec_vdd_x $tap_y v

# MIMs over the devices, bottom plates to the ring on the north edge and
# top plates down to metal2 on the south edge
# The MIMs abut, so that their bottom plates merge: capm must keep 1.34 um
# from any metal3 it does not sit on, which also sets the south margin.
set mim_y0 1.75
set south_y 0.3
set tops {}
set x0 0.6
foreach name {xcdec xcdec xcsfm xcsfm} index {1 2 1 2} {
    set cell $name$index
    set dev($cell) $dev($name)
    lassign [mim $cell $x0 $mim_y0] x1 y1 top_x top_y
    set top_x [grid $top_x]
    vwire m4 $top_x $south_y [expr {$mim_y0 + 1.0}] 0.6
    via3 $top_x $south_y
    via2 $top_x $south_y
    lappend tops $top_x
    set tab_x [grid [expr {$x0 + 2.0}]]
    vwire m3 $tab_x [expr {$y1 - 0.5}] $ring_hi 0.6
    via2 $tab_x $ring_hi
    via1 $tab_x $ring_hi v
    set x0 [grid $x1]
}
lassign $tops dec1 dec2 sfm1 sfm2
hwire m2 $dec1 $dec2 $south_y 0.3
vwire m2 $rdec_x $south_y $rdec_bottom 0.26
via1 $rdec_x $rdec_bottom v
set vsf_riser 45.0
hwire m2 $sfm1 $sfm2 $south_y 0.3
vwire m2 $vsf_riser $south_y $caps_top 0.26
via1 $vsf_riser $caps_top h

# Ports
pin IBN m1 [g mnb x] [expr {[g mnb y] + [g mnb pad]}] 1
pin VREP m1 [gatex prow 5] $prow_top 2
pin VCAS m2 [expr {$vcas_drop - 1.0}] $vcas_y 3
pin VSN m1 [g xcn x] [expr {$caps_y + [g xcn pad]}] 4
pin VSND m2 [expr {$prow_west + 1.0}] $y_vsnd 5
pin VSF m1 [expr {[g xcsf x] + 1.0}] $caps_top 6
pin NR m2 [expr {[place 12] + 1.0}] $nr_y 7
pin OUTR m2 [column mn5r 1] [expr {$y_outr + 1.0}] 8
pin VDDA m1 31.45 $tap_y 9
pin VSSA m1 0.0 0.15 10
pin vr2 m1 [expr {[place 13] + 1.0}] $vr2_y
pin vdec m2 [expr {$dec1 + 1.0}] $south_y

# Write the GDS
writegds tia_bias $ring_r $ring_hi
quit -noprompt
