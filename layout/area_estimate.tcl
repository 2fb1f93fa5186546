# hemlock-pixel area estimate

# Places every device of a block's netlist from the kit's generators, one at a
# time, and sums their bounding boxes. Run by make area-estimate for tia_core,
# tia_bias and pd_switches.

proc footprint {model w l nf} {
    box values 0 0 0 0
    switch -glob $model {
        *res_high_po {
            set gen [format "res_high_po_%sp%s" {*}[split [format %.2f $w] .]]
            magic::gencell sky130::sky130_fd_pr__$gen r w $w l $l guard 0
        }
        *res_generic_po { magic::gencell sky130::$model r w $w l $l guard 0 }
        *cap_mim_m3_1 { magic::gencell sky130::$model r w $w l $l }
        *fet* { magic::gencell sky130::$model r w [expr {$w / $nf}] l $l nf $nf guard 0 }
        default { error "no generator for $model" }
    }
    select cell r
    lassign [box values] x0 y0 x1 y1
    delete
    set area [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]

    # A poly resistor's box is its poly alone, but its implant keeps the next
    # one 0.48 um away, so count it at its pitch
    if {[string match *res_* $model]} {
        set area [expr {$area * ($w + 0.48) / $w}]
    }
    return $area
}

drc off
snap internal
foreach block $blocks {
    load est_$block
    array set sum {mos 0.0 res 0.0 mim 0.0}
    set f [open circuits/$block.spice]
    foreach line [split [read $f] \n] {
        if {![regexp {^x\S+\s.*\s(sky130_fd_pr__\S+)(.*)$} $line -> model params]} continue
        set w 0; set l 0; set nf 1
        regexp {\sw=([0-9.]+)} $params -> w
        regexp {\sl=([0-9.]+)} $params -> l
        regexp {\snf=([0-9]+)} $params -> nf
        set a [footprint $model $w $l $nf]
        set kind [expr {[string match *res* $model] ? "res" : [string match *mim* $model] ? "mim" : "mos"}]
        set sum($kind) [expr {$sum($kind) + $a}]
    }
    close $f
    puts [format "area %s mos %.0f res %.0f mim %.0f" $block {*}[lmap k {mos res mim} {set sum($k)}]]
}
quit -noprompt
