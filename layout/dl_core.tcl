# DC limits of the kit's tech LEF (DCCURRENTDENSITY AVERAGE), in mA per um of width or mA per cut
array set limit {m1 1.0 m2 2.0 m3 2.0 m4 2.0 m5 2.0 via1 0.4 via2 0.4 via3 0.4 via4 0.4}

# the generator's straps over every diffusion
array set strap {m1 0.3 m2 0.2}

set strips 0
set pieces {}
set columns {}

proc at {value} {
    format %.3f $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1]um [at $y1]um [at $x2]um [at $y2]um
    paint $layer
}

# current checks, currents in mA at fast_hot
proc carries {what layer width current} {
    if {$width * $::limit($layer) < $current} {
        error "$what: [at $width] um of $layer is short of [at $current] mA"
    }
}

# cuts as Magic's cifoutput squares a via rectangle: 0.19 um squares 5 nm inside it, 0.22 um apart, or 0.29 um
# apart where both sides exceed 1.42 um
proc cuts {x1 y1 x2 y2} {
    set sides [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set space [expr {min([lindex $sides 0], [lindex $sides 1]) > 1.4201 ? 0.29 : 0.22}]
    set count 1
    foreach side $sides {
        set count [expr {$count * max(0, int(floor(($side - 0.01 + $space) / (0.19 + $space) + 1e-6)))}]
    }
    return $count
}

proc via_carries {what layer x1 y1 x2 y2 current} {
    set count [cuts $x1 $y1 $x2 $y2]
    if {$count * $::limit($layer) < $current} {
        error "$what: $count cuts of $layer are short of [at $current] mA"
    }
}

# metal that a column of the same net picks up, with the current it hands to that column
proc piece {layer net x1 y1 x2 y2 {current 0}} {
    rect $layer $x1 $y1 $x2 $y2
    lappend ::pieces [list $layer $net $x1 $y1 $x2 $y2 $current]
}

proc column {net x y1 y2 width current} {
    carries "$net column at x $x" m4 $width $current
    set half [expr {$width / 2.0}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    lappend ::columns [list $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}

# the largest current along a strap fed evenly over the finger's width: a stretch between two exits splits at
# its middle, and an end stretch goes whole to its exit
proc along {y w exits current} {
    set exits [lsort -real -index 0 $exits]
    set worst [expr {max([lindex $exits 0 0] - ($y - $w / 2.0), $y + $w / 2.0 - [lindex $exits end 1])}]
    foreach below [lrange $exits 0 end-1] above [lrange $exits 1 end] {
        set worst [expr {max($worst, ([lindex $above 0] - [lindex $below 1]) / 2.0)}]
    }
    return [expr {$worst * $current / $w}]
}

# one row of fingers, nets naming its diffusions from the left, with an m3 stripe for each entry of stripes (top
# first), finger the current of each finger; teeth lays metal4 from x1 to x2 over every stripe of a net
proc strip {device x y w l nets stripes finger {options {}} {reach {}} {teeth {}}} {
    set nf [expr {[llength $nets] - 1}]
    set pitch [expr {$l + 0.38}]

    # the generator draws at the origin, so each strip is a cell of its own
    set name dl_core_strip[incr ::strips]
    load $name
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] \
        [list w $w l $l nf $nf doports 0 viagate 0 conn_gates 1] $options]
    load dl_core
    getcell $name child 0 0 parent [at $x]um [at $y]um

    # each strap's current from the fingers beside it, a finger with both sides on one net carrying none
    foreach net [concat $nets $stripes] {
        set total($net) 0
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set current($i) 0
    }
    for {set i 0} {$i < $nf} {incr i} {
        set j [expr {$i + 1}]
        if {[lindex $nets $i] eq [lindex $nets $j]} continue
        foreach k [list $i $j] {
            set current($k) [expr {$current($k) + $finger}]
            set total([lindex $nets $k]) [expr {$total([lindex $nets $k]) + $finger}]
        }
    }

    # stripes over the drain and source straps, a net's current shared evenly by its stripes; they are wider
    # than 0.39 um and run side by side for more than 1 um, so they stand 0.24 um apart (the kit's rule Mn.e)
    set gap 0.24
    set top [expr {$w / 2.0 - 0.03}]
    set height [expr {(2 * $top - $gap * ([llength $stripes] - 1)) / [llength $stripes]}]
    foreach net $stripes {
        lappend bands($net) [list [expr {$y + $top - $height}] [expr {$y + $top}]]
        set top [expr {$top - $height - $gap}]
    }
    foreach net [array names bands] {
        set x1 [expr {$x - $nf * $pitch / 2 - 0.1}]
        set x2 [expr {$x + $nf * $pitch / 2 + 0.1}]
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] left right
            set x1 [expr {min($x1, $left)}]
            set x2 [expr {max($x2, $right)}]
        }
        set share [expr {$total($net) / [llength $bands($net)]}]
        foreach band $bands($net) {
            lassign $band y1 y2
            if {![dict exists $teeth $net]} {
                carries "$net stripe at y [at $y1]" m3 $height $share
                piece m3 $net $x1 $y1 $x2 $y2 $share
                continue
            }

            # a tooth takes the stripe's current in step with its width, both sheets being 0.103 ohm a square
            lassign [dict get $teeth $net] left right
            set tooth [expr {$height - 0.04}]
            rect m4 $left [expr {$y1 + 0.02}] $right [expr {$y2 - 0.02}]
            set vx1 [expr {max($x1, $left) + 0.05}]
            set vx2 [expr {min($x2, $right) - 0.05}]
            rect via3 $vx1 [expr {$y1 + 0.07}] $vx2 [expr {$y2 - 0.07}]
            via_carries "$net tooth at y [at $y1]" via3 $vx1 [expr {$y1 + 0.07}] $vx2 [expr {$y2 - 0.07}] $share
            carries "$net stripe at y [at $y1]" m3 $height [expr {$share * $height / ($height + $tooth)}]
            carries "$net tooth at y [at $y1]" m4 $tooth [expr {$share * $tooth / ($height + $tooth)}]
            piece m3 $net $x1 $y1 $x2 $y2
        }
    }

    # each strap onto every stripe of its net, through as many via1 cuts below as via2 cuts above
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets $i]
        if {![info exists bands($net)]} continue
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set count 0
        set exits {}
        foreach band $bands($net) {
            lassign $band y1 y2
            rect via2 [expr {$xs - 0.1}] [expr {$y1 + 0.06}] [expr {$xs + 0.1}] [expr {$y2 - 0.06}]
            incr count [cuts [expr {$xs - 0.1}] [expr {$y1 + 0.06}] [expr {$xs + 0.1}] [expr {$y2 - 0.06}]]
            lappend exits [list [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]]
        }
        set what "$net strap at x [at $xs], y [at $y]"
        if {$count * $::limit(via2) < $current($i)} {
            error "$what: $count cuts of via1 and via2 are short of [at $current($i)] mA"
        }
        set flow [along $y $w $exits $current($i)]
        carries $what m1 $::strap(m1) $flow
        carries $what m2 $::strap(m2) $flow
    }
}

# the generator's gate bars carried out to a pad at each x, stacked up to m3
# offset moves the pads clear of stripes that reach past the strip; current is what the bars carry at most
proc gates {net x y w l nf pads {offset 0} {current 0}} {
    carries "$net gate bars" m1 0.16 $current
    via_carries "$net gate pads" via1 -0.15 -0.15 0.15 0.15 $current
    set half [expr {$nf * ($l + 0.38) / 2}]
    foreach side {1 -1} {
        set bar [expr {$y + $side * ($w / 2.0 + 0.22)}]
        set yp [expr {$bar + $side * $offset}]
        foreach xp $pads {
            set end [expr {$xp > $x ? $x + $half : $x - $half}]
            rect m1 [expr {min($end, $xp)}] [expr {$bar - 0.08}] [expr {max($end, $xp)}] [expr {$bar + 0.08}]
            rect m1 [expr {$xp - 0.15}] [expr {min($bar, $yp) - 0.08}] [expr {$xp + 0.15}] [expr {max($bar, $yp) + 0.08}]
            rect m2 [expr {$xp - 0.4}] [expr {$yp - 0.15}] [expr {$xp + 0.4}] [expr {$yp + 0.15}]
            piece m3 $net [expr {$xp - 0.4}] [expr {$yp - 0.15}] [expr {$xp + 0.4}] [expr {$yp + 0.15}] $current
            rect via1 [expr {$xp - 0.15}] [expr {$yp - 0.15}] [expr {$xp + 0.15}] [expr {$yp + 0.15}]
            rect via2 [expr {$xp - 0.15}] [expr {$yp - 0.15}] [expr {$xp + 0.15}] [expr {$yp + 0.15}]
        }
    }
}

# tap ring on m1 around an inner box
proc ring {diffusion contact net x1 y1 x2 y2} {
    set sides [list \
        [list [expr {$x1 - 0.6}] $y2 [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]] \
        [list [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] $y1] \
        [list [expr {$x1 - 0.6}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + 0.6}] $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        piece m1 $net $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect $contact [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# vias wherever a column crosses metal of its own net
proc drop_vias {} {
    foreach column $::columns {
        lassign $column net cx1 cy1 cx2 cy2
        foreach piece $::pieces {
            lassign $piece layer other px1 py1 px2 py2 current
            if {$other ne $net} continue
            set x1 [expr {max($cx1, $px1) + 0.05}]
            set x2 [expr {min($cx2, $px2) - 0.05}]
            set y1 [expr {max($cy1, $py1) + 0.05}]
            set y2 [expr {min($cy2, $py2) - 0.05}]
            if {$x2 - $x1 < 0.199 || $y2 - $y1 < 0.199} continue
            foreach via [dict get {m1 {via1 via2 via3} m3 {via3}} $layer] {
                rect $via $x1 $y1 $x2 $y2
                via_carries "$net at x [at $x1], y [at $y1]" $via $x1 $y1 $x2 $y2 $current
            }
        }
    }
}

proc port_label {name x y} {
    box values [at [expr {$x - 0.2}]]um [at [expr {$y - 0.2}]]um [at [expr {$x + 0.2}]]um [at [expr {$y + 0.2}]]um
    label $name c m4
}

# a pair row: a dummy, units of two fingers around one drain, a dummy; side 1 puts its gates and buses above
# A is a unit of xpair_p (drain tank_p, gate tank_n), B one of xpair_n
proc pair_row {y units side} {
    set nets {tail tail}
    foreach unit [split $units ""] {
        lappend nets [dict get {A tank_p B tank_n} $unit] tail
    }
    lappend nets tail
    set nf [expr {[llength $nets] - 1}]
    strip sg13_lv_pmos 0 $y 5 0.13 $nets {tank_p tail tank_n} [expr {2.33 / 96}] \
        [list conn_gates 0 topc [expr {$side > 0}] botc [expr {$side < 0}]]

    # gate buses, the nearer one for units whose gate is the nearer bus's net
    set pad [expr {$y + $side * 2.72}]
    set near [expr {$y + $side * 3.45}]
    set far [expr {$y + $side * 4.35}]
    set nearnet [expr {$side > 0 ? "tank_n" : "tank_p"}]
    set farnet [expr {$side > 0 ? "tank_p" : "tank_n"}]
    set left [expr {-$nf * 0.51 / 2 - 0.1}]
    piece m3 $nearnet $left [expr {$near - 0.25}] [expr {-$left}] [expr {$near + 0.25}]
    piece m3 $farnet $left [expr {$far - 0.25}] [expr {-$left}] [expr {$far + 0.25}]

    # each unit's two gate pads joined and taken up to its bus
    set k 0
    foreach unit [split $units ""] {
        set xd [expr {(2 + 2 * $k - $nf / 2.0) * 0.51}]
        set bus [expr {[dict get {A tank_n B tank_p} $unit] eq $nearnet ? $near : $far}]
        rect m1 [expr {$xd - 0.385}] [expr {$pad - 0.08}] [expr {$xd + 0.385}] [expr {$pad + 0.08}]
        rect m1 [expr {$xd - 0.13}] [expr {min($pad, $bus) - 0.08}] [expr {$xd + 0.13}] [expr {max($pad, $bus) + 0.08}]
        rect m2 [expr {$xd - 0.15}] [expr {$bus - 0.24}] [expr {$xd + 0.15}] [expr {$bus + 0.24}]
        rect via1 [expr {$xd - 0.15}] [expr {$bus - 0.15}] [expr {$xd + 0.15}] [expr {$bus + 0.15}]
        rect via2 [expr {$xd - 0.15}] [expr {$bus - 0.15}] [expr {$xd + 0.15}] [expr {$bus + 0.15}]
        incr k
    }

    # dummy gates onto their outer tail diffusion
    set outer [expr {$nf * 0.51 / 2}]
    foreach x [list [expr {-$outer}] $outer] sign {1 -1} {
        rect m1 [expr {$x - 0.15}] [expr {$y + $side * 2.3}] [expr {$x + 0.15}] [expr {$pad + $side * 0.08}]
        rect m1 [expr {$x - 0.15 * $sign}] [expr {$pad - 0.08}] [expr {$x + 0.385 * $sign}] [expr {$pad + 0.08}]
    }
}

# units of two mirror fingers around one source, lo and hi spread evenly
proc mirror_units {lo hi} {
    set n [expr {$lo + $hi}]
    set units ""
    for {set k 0} {$k < $n} {incr k} {
        append units [expr {(($k + 1) * $lo) / $n > ($k * $lo) / $n ? "L" : "H"}]
    }
    return $units
}

# a mirror row; a final l is one lo finger alone
proc mirror_row {y units} {
    set nets {tail}
    foreach unit [split $units ""] {
        lappend nets {*}[dict get {L {vdd tail} H {src_hi tail} l vdd} $unit]
    }
    set nf [expr {[llength $nets] - 1}]
    strip sg13_lv_pmos 0 $y 2 1 $nets {src_hi tail vdd} [expr {2.54 / 125}]
    gates ibias 0 $y 2 1 $nf {-28.6 28.6} 0 0.10
}

load dl_core

# pair, in a well of its own on tail, 2.33 mA a side at fast_hot (high band)
pair_row 3.25 [string repeat ABBA 12] 1
pair_row -3.25 [string repeat BAAB 12] -1
ring nsd nsc tail -26.0 -8.3 26.0 8.3
rect nwell -27.0 -9.3 27.0 9.3

# tail mirror, 125 lo and 110 hi fingers, with the bias diode at its centre
# a finger carries 2.54 mA / 125 at fast_hot, the low band's lo fingers with vco_en low
mirror_row -15.7 [mirror_units 10 10]
mirror_row -19.1 [string reverse [mirror_units 11 9]]
mirror_row -22.5 [mirror_units 10 9]
strip sg13_lv_pmos 0 -25.9 2 1 {ibias vdd ibias vdd ibias vdd} {ibias vdd} [expr {0.10 / 5}] {} \
    {ibias {-29.0 29.0} vdd {-10.6 10.6}}
gates ibias 0 -25.9 2 1 5 {-28.6 28.6} 0.4 0.10
mirror_row -29.3 [string reverse [mirror_units 10 8]]l
mirror_row -32.7 [mirror_units 11 9]
mirror_row -36.1 [string reverse [mirror_units 10 10]]

# high band switch, 2.16 mA at fast_hot
strip sg13_lv_pmos 0 -41.3 5 0.13 [concat [lrepeat 44 vdd src_hi] vdd] {src_hi vdd} [expr {2.16 / 88}]
gates band_b 0 -41.3 5 0.13 88 {24.0}

# control inverters, which carry no DC
strip sg13_lv_pmos -14 -46.2 2 0.13 {vdd en_b vdd} {en_b vdd} 0 {} {en_b {-24.6 -14} vdd {-14 -9.4}}
gates en -14 -46.2 2 0.13 2 {-17.0} 0.4
strip sg13_lv_pmos 14 -46.2 2 0.13 {vdd band_b vdd} {band_b vdd} 0 {} {band_b {14 24.6} vdd {9.4 14}}
gates band 14 -46.2 2 0.13 2 {17.0} 0.4
strip sg13_lv_nmos -14 -55.6 2 0.13 {en_b vss} {en_b vss} 0 {} {en_b {-24.6 -14} vss {-14 -6.4}}
gates en -14 -55.6 2 0.13 1 {-17.0} 0.4
strip sg13_lv_nmos 14 -55.6 2 0.13 {band_b vss} {band_b vss} 0 {} {band_b {14 24.6} vss {6.4 14}}
gates band 14 -55.6 2 0.13 1 {17.0} 0.4

# dump, 4.69 mA at fast_hot with vco_en low in the high band
# Five stripes keep the current along each strap's metal1 within 0.3 mA, since an inner strap carries 1.17 mA.
# Metal4 teeth over the stripes join the tail column on the left and the vss column on the right.
strip sg13_lv_nmos 3.5 -55.6 5 0.13 [concat [lrepeat 4 vss tail] vss] {tail vss tail vss tail} [expr {4.69 / 8}] {} \
    {tail {-1.2 5.64} vss {1.36 8.6}} {tail {-1.3 5.64} vss {1.6 7.3}}
gates en_b 3.5 -55.6 5 0.13 8 {-24.0}

# supply well and rings, each ring tied to its net at one column so that it carries no DC
ring nsd nsc vdd -30.0 -48.6 30.0 -13.3
rect nwell -31.0 -49.6 31.0 -12.3
ring psd psc vss -26.0 -59.5 26.0 -51.7

# columns on m4, every net a tree from its port
column tank_p -12.5 -8.0 9.6 1.4 2.33           ;# 2.33 mA at fast_hot
column tank_n 12.5 -8.0 9.6 1.4 2.33            ;# 2.33 mA at fast_hot
column tail 0 -58.07 4.0 2.6 4.69               ;# 4.69 mA at fast_hot, vco_en low
column vdd -10 -47.3 -12.7 2.8 4.79             ;# 4.79 mA at fast_hot, vco_en low
column vdd 11 -49.2 -45.9 1.0 0                 ;# the band inverter only
column src_hi 10 -44.0 -14.5 1.3 2.16           ;# 2.16 mA at fast_hot
column vss 7.3 -60.1 -54.1 2.6 4.69             ;# 4.69 mA at fast_hot, vco_en low
column vss -9 -60.1 -55.6 1.0 0                 ;# the enable inverter only
foreach x {-28.6 28.6} {column ibias $x -37.6 -14.3 1.0 0.10}    ;# 0.10 mA at fast_hot
column band_b 24.0 -58.0 -38.2 1.0 0
column en_b -24.0 -58.6 -45.0 1.0 0
column en -17.0 -57.6 -44.4 1.0 0
column band 17.0 -57.6 -44.4 1.0 0
drop_vias

# ports
port_label tank_p -12.5 9.2
port_label tank_n 12.5 9.2
port_label vdd -10 -13.0
port_label ibias -28.6 -14.7
port_label en -17.0 -57.2
port_label band 17.0 -57.2
port_label vss 7.3 -59.8

file mkdir build/layout
gds write build/layout/dl_core.gds
quit -noprompt
