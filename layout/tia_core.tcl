# hemlock-pixel TIA core layout

# Device table: generator, finger width or resistor width, length, fingers
# (rsn: series segments). Sizes follow circuits/tia_core.spice.
array set dev {
    mn1   {nfet_01v8_lvt    2.63 0.2  8}
    mp1   {pfet_01v8        5.15 0.15 16}
    mnf   {nfet_01v8        4    0.15 16}
    mp3   {pfet_01v8        4.4  0.15 9}
    mn5   {nfet_01v8_lvt    9    0.15 8}
    mpvo  {pfet_01v8_hvt    1    0.15 1}
    mpout {pfet_01v8_hvt    1    0.15 1}
    mn4d  {nfet_01v8        2    0.5  8}
    mn4   {nfet_01v8        2    0.5  20}
    mn6d  {nfet_01v8        2    0.25 6}
    mn6   {nfet_01v8        2    0.25 24}
    rsn   {res_high_po_0p35 0.35 10   2}
    rf    {res_high_po_1p41 1.41 27.8 1}
    rd    {res_high_po_0p35 0.35 12   1}
    cf    {cap_mim_m3_1     4.8  4.8  1}
    cin   {cap_mim_m3_1     8    8    1}
    cd    {cap_mim_m3_1     11.2 11.2 1}
}

# Column metal1 of the fold devices, odd columns first
# Odd columns have their bar low in the finger and even ones high. A stub
# keeps metal1 under its own bar only, which is enough for a drain, and
# clear stops it short of the other bar. Full-length metal1 on these
# columns was most of the wiring load on the fold node.
array set colmetal {
    mp1 {stub clear}
    mn1 {stub clear}
    mp3 {clear stub}
}

# Common-centroid rows: gate net and drain net of each device
set sinks {mn4d {VSND VSND} mn4 {VSN VO}}
set tail {mn6d {VSF VSF} mn6 {VSF OUT}}

# Drawing procedures shared by the block scripts
source [file join [file dirname [info script]] draw.tcl]

# Start a new top cell
drc off
snap internal
load tia_core

# Sink row (MN4D, MN4) and follower sink row (MN6D, MN6)
set sinks_order [rowdevice mn4row $sinks]
set tail_order [rowdevice mn6row $tail]

# Vertical plan, bottom up
# The rows' gate contacts face each other across the gap between them.
set ring_lo 0.0
set rsn_y 1.6
set track_vss [expr {$rsn_y + 1.65}]
set track_vsnd [expr {$track_vss + 0.5}]
set track_vsn [expr {$track_vsnd + 0.5}]
set sinks_lo [expr {$track_vsn + 0.8}]
set tail_lo [expr {$sinks_lo + [lindex $dev(mn4row) 1] + 1.4}]
set strip_y [expr {$tail_lo + [lindex $dev(mn6row) 1] + 0.39 + 0.4}]
set track_en [expr {$strip_y + 0.5}]
set nring_lo [expr {$strip_y + 1.0}]
set row_lo [expr {$nring_lo + 1.1}]
set wmax [tcl::mathfunc::max {*}[lmap n {mn1 mp1 mnf mp3 mn5} {lindex $dev($n) 1}]]
set nring_hi [expr {$row_lo + $wmax + 1.1}]
set in_bus [expr {$row_lo + $wmax + 0.65}]

# Device row, left to right: MN5, clamps, MP3, MP1 in the n-well, MN1, MNF
set out_riser 0.7
set vsnd_riser 1.5
set x [rowmos mn5 1.2]
set mn5_joint [gates mn5 e]
set nring_l [expr {$mn5_joint + 0.13 + 0.8}]
set x [rowmos mpout [expr {$nring_l + 0.115 + 0.14 + 0.26 + 0.14 + 0.5}]]
set x [rowmos mpvo [expr {$x + 0.6}]]
set vo_jog [expr {$x + 0.5}]
set x [rowmos mp3 [expr {$vo_jog + 0.6}]]
set mp3_joint [gates mp3 e]
set x [rowmos mp1 [expr {$mp3_joint + 0.13 + 0.6}]]
set mp1_joint [gates mp1 e]
set nring_r [expr {$mp1_joint + 0.13 + 0.8}]
set x [rowmos mn1 [expr {$nring_r + 0.8 + 0.5}]]
set mn1_joint [gates mn1 w]
set nsrc_jog [expr {$x + 0.6}]
set x [rowmos mnf [expr {$nsrc_jog + 0.6}]]
set mnf_joint [gates mnf e]
set ring_r [expr {$mnf_joint + 1.0}]

# RF and CF above the device row; the feedback end of RF is west, near VO
lassign $dev(rf) ftype fw fl
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__$ftype rf w $fw l $fl guard 0
select cell rf
rotate 90
set rf_y [grid [expr {$nring_hi + 0.265 + 2.0}]]
set rf_x [grid [expr {1.2 + $fl / 2.0 + 2.1}]]
centre rf $rf_x $rf_y
set rf_end [expr {$fl / 2.0 + 0.9975}]
set rf_fb [expr {$rf_x - $rf_end}]
set rf_in [expr {$rf_x + $rf_end}]

set cf_x0 [grid [expr {$rf_x + $fl / 2.0 + 2.1 + 0.6}]]
set cf_y0 [grid [expr {$nring_hi - 0.3}]]
lassign [mim cf $cf_x0 $cf_y0] cf_x1 cf_y1 cf_top_x cf_top_y
lassign [mim cin [expr {$cf_x1 + 1.2}] $cf_y0] cin_x1 cin_y1 cin_top_x cin_top_y
set ring_hi [expr {max($cf_y1, $cin_y1) + 1.2}]
set ring_r [expr {max($ring_r, $cin_x1 + 1.0)}]

# Both rows from the same west edge, under the device row
set row_x 4.6
foreach {key lo} [list mn4row $sinks_lo mn6row $tail_lo] {
    mos $key [expr {$row_x + [half $key]}] [expr {$lo + [lindex $dev($key) 1] / 2.0}]
}
lassign [rownets $sinks $sinks_order] sinks_cols sinks_gates
lassign [rownets $tail $tail_order] tail_cols tail_gates

# RD east of the sink row at the height of its VO bar, CD beyond it
# The resistor's implant reaches 2.28 um past each end of its body.
lassign $dev(rd) dtype dw dl
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__$dtype rd w $dw l $dl guard 0
select cell rd
rotate 90
set rd_half [expr {$dl / 2.0 + 2.28}]
set rd_x [grid [expr {[g mn4row x] + [half mn4row] + 1.0 + $rd_half}]]
set rd_y [expr {[g mn4row y] - [g mn4row w] / 2.0 + [slot mn4row 2 3]}]
centre rd $rd_x $rd_y
set rd_vo [expr {$rd_x - $dl / 2.0 - 1.0}]
set rd_damp [expr {$rd_x + $dl / 2.0 + 1.0}]
set cd_y0 [grid [expr {$rd_y - ([lindex $dev(cd) 2] + 0.4) / 2.0}]]
lassign [mim cd [grid [expr {$rd_x + $rd_half + 0.6}]] $cd_y0] cd_x1 cd_y1 cd_top_x cd_top_y
set ring_r [expr {max($ring_r, $cd_x1 + 1.0)}]

# Clamp gates: one bar pair over both clamps, joined west of MPOUT
set pad [g mpout pad]
set clamp_joint [expr {[column mpout 0] - 0.41}]
foreach yc [list [expr {[g mpout y] - $pad}] [expr {[g mpout y] + $pad}]] {
    hwire m1 [expr {$clamp_joint - 0.13}] [expr {[g mpvo x] + 0.145}] $yc 0.23
}
vwire m1 $clamp_joint [expr {[g mpout y] - $pad - 0.115}] [expr {[g mpout y] + $pad + 0.115}] 0.26

# Source and drain bars
set y_fold [strap mp3 [odds mp3] [lowbar mp3] 0.5]
strap mp1 [odds mp1] [lowbar mp1] 0.5
strap mn1 [odds mn1] [lowbar mn1] 0.5 [column mp3 1]
# Keep MP3's VO bar clear of MN5's supply bar, which runs beside it over the clamps
set vo_bar [expr {min([highbar mp3], [highbar mn5] - 0.66)}]
set y_vo [strap mp3 [evens mp3] $vo_bar 0.5 [expr {$mn5_joint - 0.2}]]
set y_vdd [strap mp1 [evens mp1] [highbar mp1] 0.5 {} [expr {$nring_r + 0.2}]]
via1 $nring_r $y_vdd v
set y_nsrc [strap mn1 [evens mn1] [highbar mn1] 0.5 {} [expr {$nsrc_jog + 0.2}]]
set y_nsrc2 [strap mnf [odds mnf] [highbar mnf] 0.5 [expr {$nsrc_jog - 0.2}]]
vwire m2 $nsrc_jog [expr {$y_nsrc - 0.25}] [expr {$y_nsrc2 + 0.25}] 0.4
set y_vssf [strap mnf [evens mnf] [lowbar mnf] 0.5 {} [expr {$ring_r + 0.2}]]
via1 $ring_r $y_vssf v
set y_out [strap mn5 [odds mn5] [lowbar mn5] 0.5 [expr {$out_riser - 0.2}]]
set y_vdd5 [strap mn5 [evens mn5] [highbar mn5] 0.5 {} [expr {$nring_l + 0.2}]]
via1 $nring_l $y_vdd5 v
via1 $mn5_joint $y_vo v
strap mpout {0} [lowbar mpout] 0.36 [expr {[g mn5 x]}]
set y_cvdd [strap mpvo {1} [highbar mpvo] 0.36 [expr {$nring_l - 0.2}]]
strap mpout {1} [highbar mpout] 0.36
via1 $nring_l $y_cvdd v
set y_cvo [strap mpvo {0} [lowbar mpvo] 0.36 {} [expr {$vo_jog + 0.2}]]
vwire m2 $vo_jog [expr {$y_cvo - 0.18}] [expr {$y_vo + 0.25}] 0.4

# Enable track from the clamps to MNF
# It runs outside the n-well ring, with metal2 drops from the bottom gate
# bars, because a track over the gate bars couples to the fold bar along
# the whole row.
# The clamps' part is cut off as ENC, because the footer's gate ramps.
set y_en $track_en
set en_cut [grid [expr {[g mpvo x] + 1.6}]]
hwire m2 [expr {[g mpvo x] - 0.2}] $en_cut $y_en 0.36
hwire m2 [expr {$en_cut + 0.5}] [expr {[g mnf x] + 0.2}] $y_en 0.36
foreach name {mpvo mnf} {
    set y_gate [expr {[g $name y] - [g $name pad]}]
    via1 [g $name x] $y_gate h
    vwire m2 [g $name x] $y_en $y_gate 0.26
}

# N-well and its ring around the PMOS
ring $nring_l $nring_lo $nring_r $nring_hi nsd nsc
rect nwell [expr {$nring_l - 0.265}] [expr {$nring_lo - 0.265}] [expr {$nring_r + 0.265}] [expr {$nring_hi + 0.265}]

# Sink row bars: sources, diode drains, VO into RD
set ym [rowbars mn4row $sinks_cols [list \
    VSSA [list 0 0.0 $ring_r] \
    VSND [list 1 [expr {$vsnd_riser - 0.2}] {}] \
    VO [list 2 $vo_jog $rd_vo]]]
via1 0.0 [dict get $ym VSSA] v
via1 $ring_r [dict get $ym VSSA] v
via1 $rd_vo $rd_y h

# Sink row gates: stubs from the bottom contacts down to their tracks
array set track [list VSN $track_vsn VSND $track_vsnd VSSA $track_vss]
set bottom [expr {[g mn4row y] - [g mn4row pad]}]
foreach net {VSN VSND VSSA} { set span($net) {} }
for {set k 0} {$k < [g mn4row nf]} {incr k} {
    set net [lindex $sinks_gates $k]
    set gx [gatex mn4row $k]
    vwire m1 $gx [expr {$track($net) - 0.18}] [expr {$bottom + 0.115}] 0.26
    via1 $gx $track($net) v
    lappend span($net) $gx
}
set rsn_a 2.4
set rsn_b 3.4
hwire m2 $rsn_a [expr {[tcl::mathfunc::max {*}$span(VSN)] + 0.2}] $track_vsn 0.36
hwire m2 [expr {$vsnd_riser - 0.2}] [expr {[tcl::mathfunc::max {*}$span(VSND)] + 0.2}] $track_vsnd 0.36
hwire m2 0.0 $ring_r $track_vss 0.36
via1 0.0 $track_vss v
via1 $ring_r $track_vss v

# VSND diode: drain bar to its gate track
via2 $vsnd_riser [dict get $ym VSND]
via2 $vsnd_riser $track_vsnd
vwire m3 $vsnd_riser $track_vsnd [dict get $ym VSND] 0.4

# Follower sink row bars: sources and OUT
set yt [rowbars mn6row $tail_cols [list \
    VSSA [list 0 0.0 $ring_r] \
    OUT [list 1 [expr {$out_riser - 0.2}] {}]]]
via1 0.0 [dict get $yt VSSA] v
via1 $ring_r [dict get $yt VSSA] v

# Follower sink gates on VSF
# Below 0.26 um the generator alternates the gate contacts, bottom on even
# fingers and top on odd ones, so both contact rows get a bar. The diode's
# drain columns join the two bars in metal1.
set nf [g mn6row nf]
set vsf_top [expr {[g mn6row y] + [g mn6row pad]}]
set vsf_bottom [expr {[g mn6row y] - [g mn6row pad]}]
hwire m1 [expr {[gatex mn6row 1] - 0.145}] [expr {[gatex mn6row [expr {$nf - 3}]] + 0.145}] $vsf_top 0.23
hwire m1 [expr {[gatex mn6row 2] - 0.145}] [expr {[gatex mn6row [expr {$nf - 2}]] + 0.145}] $vsf_bottom 0.23
foreach c [lsearch -all -exact $tail_cols VSF] {
    vwire m1 [column mn6row $c] $vsf_bottom $vsf_top 0.23
}

# Tie the dummy gates to their outer columns
set west [column mn6row 0]
vwire m1 $west [expr {$vsf_bottom - 0.115}] [g mn6row y] 0.23
hwire m1 [expr {$west - 0.115}] [expr {[gatex mn6row 0] + 0.145}] $vsf_bottom 0.23
set east [column mn6row $nf]
vwire m1 $east [g mn6row y] [expr {$vsf_top + 0.115}] 0.23
hwire m1 [expr {[gatex mn6row [expr {$nf - 1}]] - 0.145}] [expr {$east + 0.115}] $vsf_top 0.23

# vdamp: RD's east end up to CD's top plate
via12 $rd_damp $rd_y h
via3 $rd_damp $rd_y
hwire m4 $rd_damp $cd_top_x $rd_y 0.6

# CD's bottom plate to the ring
hwire m3 [expr {$cd_x1 - 0.3}] $ring_r $cd_top_y 0.6
via12 $ring_r $cd_top_y v

# RSN: two segments in series, joined at the east end
lassign $dev(rsn) rtype rw rl rn
set seg [expr {$rl / $rn}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__$rtype rsn w $rw l $seg nx $rn guard 0
select cell rsn
rotate 90
set rsn_x [grid [expr {1.9 + 0.055 + $seg / 2.0 + 2.05}]]
centre rsn $rsn_x $rsn_y
rect m1 [expr {$rsn_x + $seg / 2.0 - 0.055}] [expr {$rsn_y - 0.54}] [expr {$rsn_x + $seg / 2.0 + 2.05}] [expr {$rsn_y + 0.54}]
via12 $rsn_a [expr {$rsn_y + 0.415}] h
via12 $rsn_b [expr {$rsn_y - 0.415}] h
vwire m3 $rsn_a [expr {$rsn_y + 0.415}] $track_vsn 0.4
via2 $rsn_a $track_vsn
vwire m3 $rsn_b [expr {$rsn_y - 0.415}] $track_vsnd 0.4
via2 $rsn_b $track_vsnd

# OUT and VO down to their rows
via2 $out_riser $y_out
via2 $out_riser [dict get $yt OUT]
vwire m3 $out_riser [dict get $yt OUT] $y_out 0.4
via2 $vo_jog $y_cvo
via2 $vo_jog [dict get $ym VO]
vwire m3 $vo_jog [dict get $ym VO] $y_cvo 0.4

# Substrate strip between the follower sink row and the device row
tapline 0.0 $strip_y $ring_r $strip_y psd psc

# IN: both gate bars up to one metal3 bus into CF's bottom plate
set mp1_top [expr {[g mp1 y] + [g mp1 pad]}]
set mn1_top [expr {[g mn1 y] + [g mn1 pad]}]
via12 [expr {$mp1_joint - 0.5}] $mp1_top h
via12 [g mn1 x] $mn1_top h
vwire m3 [expr {$mp1_joint - 0.5}] $mp1_top $in_bus 0.4
vwire m3 [g mn1 x] $mn1_top $in_bus 0.4
hwire m3 [expr {$mp1_joint - 0.7}] [expr {$cf_x0 + 1.0}] $in_bus 0.4
vwire m3 [expr {$cf_x0 + 0.8}] $in_bus [expr {$cf_y0 + 0.5}] 0.4
via12 $rf_in $rf_y h
hwire m3 $rf_in [expr {$cf_x0 + 0.5}] $rf_y 0.4

# FB: CF's top plate to the west end of RF, above RF
set fb_y [expr {$cf_y1 + 0.5}]
vwire m4 $cf_top_x $cf_top_y $fb_y 0.6
hwire m4 $rf_fb [expr {$cf_top_x + 0.3}] $fb_y 0.6
vwire m4 $rf_fb $rf_y $fb_y 0.6
via12 $rf_fb $rf_y h
via3 $rf_fb $rf_y

# CIN: top plate to CF's bottom-plate strap, bottom plate to the ring
hwire m4 [expr {$cf_x1 - 0.3}] $cin_top_x $cf_top_y 0.6
hwire m3 [expr {$cin_x1 - 0.3}] $ring_r $cin_top_y 0.6
via12 $ring_r $cin_top_y v

# Outer substrate ring
ring 0.0 $ring_lo $ring_r $ring_hi psd psc

# Ports and the fold label
pin IN m3 [expr {$cf_x0 + 0.8}] $in_bus 1
pin OUT m2 [expr {$out_riser + 0.45}] $y_out 2
pin VO m2 [expr {$mn5_joint + 0.6}] $y_vo 3
pin FB m4 [expr {$rf_fb + 1.0}] $fb_y 4
pin VCAS m1 $mp3_joint [g mp3 y] 5
pin VSN m2 [expr {$rsn_a + 0.5}] $track_vsn 6
pin VSND m2 [expr {$vsnd_riser + 0.5}] $track_vsnd 7
pin VSF m1 [gatex mn6row 1] $vsf_top 8
pin EN_A m2 [expr {$en_cut + 1.0}] $y_en 9
pin ENC m2 [expr {[g mpvo x] + 1.0}] $y_en 10
pin VDDA m1 $nring_l $nring_lo 11
pin VSSA m1 0.0 $ring_lo 12
pin fold m2 [g mp1 x] $y_fold
pin vdamp m4 [expr {$rd_damp + 1.0}] $rd_y

# Write the GDS
writegds tia_core $ring_r $ring_hi
quit -noprompt
