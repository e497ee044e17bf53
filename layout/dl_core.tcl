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

# metal that a column of the same net picks up
proc piece {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    lappend ::pieces [list $layer $net $x1 $y1 $x2 $y2]
}

proc column {net x y1 y2} {
    rect m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    lappend ::columns [list $net [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2]
}

# one row of fingers, nets naming its diffusions from the left, with an m3 stripe for each net in stripes (top first)
proc strip {device x y w l nets stripes {options {}} {reach {}}} {
    set nf [expr {[llength $nets] - 1}]
    set pitch [expr {$l + 0.38}]

    # the generator draws at the origin, so each strip is a cell of its own
    set name dl_core_strip[incr ::strips]
    load $name
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] \
        [list w $w l $l nf $nf doports 0 viagate 0 conn_gates 1] $options]
    load dl_core
    getcell $name child 0 0 parent [at $x]um [at $y]um

    # stripes over the drain and source straps
    set top [expr {$w / 2.0 - 0.03}]
    set height [expr {(2 * $top - 0.22 * ([llength $stripes] - 1)) / [llength $stripes]}]
    foreach net $stripes {
        set x1 [expr {$x - $nf * $pitch / 2 - 0.1}]
        set x2 [expr {$x + $nf * $pitch / 2 + 0.1}]
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] left right
            set x1 [expr {min($x1, $left)}]
            set x2 [expr {max($x2, $right)}]
        }
        set band($net) [list [expr {$y + $top - $height}] [expr {$y + $top}]]
        piece m3 $net $x1 [lindex $band($net) 0] $x2 [lindex $band($net) 1]
        set top [expr {$top - $height - 0.22}]
    }

    # each strap down onto its stripe
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets $i]
        if {![info exists band($net)]} continue
        set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        lassign $band($net) y1 y2
        rect via2 [expr {$xs - 0.1}] [expr {$y1 + 0.06}] [expr {$xs + 0.1}] [expr {$y2 - 0.06}]
    }
}

# the generator's gate bars carried out to a pad at each x, stacked up to m3
# offset moves the pads clear of stripes that reach past the strip
proc gates {net x y w l nf pads {offset 0}} {
    set half [expr {$nf * ($l + 0.38) / 2}]
    foreach side {1 -1} {
        set bar [expr {$y + $side * ($w / 2.0 + 0.22)}]
        set yp [expr {$bar + $side * $offset}]
        foreach xp $pads {
            set end [expr {$xp > $x ? $x + $half : $x - $half}]
            rect m1 [expr {min($end, $xp)}] [expr {$bar - 0.08}] [expr {max($end, $xp)}] [expr {$bar + 0.08}]
            rect m1 [expr {$xp - 0.15}] [expr {min($bar, $yp) - 0.08}] [expr {$xp + 0.15}] [expr {max($bar, $yp) + 0.08}]
            rect m2 [expr {$xp - 0.4}] [expr {$yp - 0.15}] [expr {$xp + 0.4}] [expr {$yp + 0.15}]
            piece m3 $net [expr {$xp - 0.4}] [expr {$yp - 0.15}] [expr {$xp + 0.4}] [expr {$yp + 0.15}]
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
            lassign $piece layer other px1 py1 px2 py2
            if {$other ne $net} continue
            set x1 [expr {max($cx1, $px1) + 0.05}]
            set x2 [expr {min($cx2, $px2) - 0.05}]
            set y1 [expr {max($cy1, $py1) + 0.05}]
            set y2 [expr {min($cy2, $py2) - 0.05}]
            if {$x2 - $x1 < 0.199 || $y2 - $y1 < 0.199} continue
            foreach via [dict get {m1 {via1 via2 via3} m3 {via3}} $layer] {
                rect $via $x1 $y1 $x2 $y2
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
    strip sg13_lv_pmos 0 $y 5 0.13 $nets {tank_p tail tank_n} \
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
    strip sg13_lv_pmos 0 $y 2 1 $nets {src_hi tail vdd}
    gates ibias 0 $y 2 1 $nf {-28.6 28.6}
}

load dl_core

# pair, in a well of its own on tail
pair_row 3.25 [string repeat ABBA 12] 1
pair_row -3.25 [string repeat BAAB 12] -1
ring nsd nsc tail -26.0 -8.3 26.0 8.3
rect nwell -27.0 -9.3 27.0 9.3

# tail mirror, 125 lo and 110 hi fingers, with the bias diode at its centre
mirror_row -15.7 [mirror_units 10 10]
mirror_row -19.1 [string reverse [mirror_units 11 9]]
mirror_row -22.5 [mirror_units 10 9]
strip sg13_lv_pmos 0 -25.9 2 1 {ibias vdd ibias vdd ibias vdd} {ibias vdd} {} {ibias {-29.0 29.0} vdd {-10.6 10.6}}
gates ibias 0 -25.9 2 1 5 {-28.6 28.6} 0.4
mirror_row -29.3 [string reverse [mirror_units 10 8]]l
mirror_row -32.7 [mirror_units 11 9]
mirror_row -36.1 [string reverse [mirror_units 10 10]]

# high band switch
strip sg13_lv_pmos 0 -41.3 5 0.13 [concat [lrepeat 44 vdd src_hi] vdd] {src_hi vdd}
gates band_b 0 -41.3 5 0.13 88 {24.0}

# control inverters
strip sg13_lv_pmos -14 -46.2 2 0.13 {vdd en_b vdd} {en_b vdd} {} {en_b {-24.6 -14} vdd {-14 -9.4}}
gates en -14 -46.2 2 0.13 2 {-17.0} 0.4
strip sg13_lv_pmos 14 -46.2 2 0.13 {vdd band_b vdd} {band_b vdd} {} {band_b {14 24.6} vdd {9.4 14}}
gates band 14 -46.2 2 0.13 2 {17.0} 0.4
strip sg13_lv_nmos -14 -55.6 2 0.13 {en_b vss} {en_b vss} {} {en_b {-24.6 -14} vss {-14 -6.4}}
gates en -14 -55.6 2 0.13 1 {-17.0} 0.4
strip sg13_lv_nmos 14 -55.6 2 0.13 {band_b vss} {band_b vss} {} {band_b {14 24.6} vss {6.4 14}}
gates band 14 -55.6 2 0.13 1 {17.0} 0.4

# dump
strip sg13_lv_nmos 0 -55.6 5 0.13 [concat [lrepeat 4 vss tail] vss] {tail vss} {} {vss {-7.6 7.6}}
gates en_b 0 -55.6 5 0.13 8 {-24.0}

# supply well and rings
ring nsd nsc vdd -30.0 -48.6 30.0 -13.3
rect nwell -31.0 -49.6 31.0 -12.3
ring psd psc vss -26.0 -59.5 26.0 -51.7

# columns on m4
column tank_p -12.5 -8.0 9.6
column tank_n 12.5 -8.0 9.6
column tail 0 -58.2 8.9
foreach x {-20 20} {column tail $x -37.0 8.9}
foreach x {-26 -10 10 26} {column vdd $x -49.2 -12.7}
foreach x {-15 -5 5 15} {column src_hi $x -44.0 -14.5}
foreach x {-28.6 28.6} {column ibias $x -37.6 -14.3}
column band_b 24.0 -58.0 -38.2
column en_b -24.0 -58.6 -45.0
column en -17.0 -57.6 -44.4
column band 17.0 -57.6 -44.4
foreach x {-7 7} {column vss $x -60.1 -51.1}
drop_vias

# ports
port_label tank_p -12.5 9.2
port_label tank_n 12.5 9.2
port_label vdd -26 -13.0
port_label ibias -28.6 -14.7
port_label en -17.0 -57.2
port_label band 17.0 -57.2
port_label vss -7 -59.8

file mkdir build/layout
gds write build/layout/dl_core.gds
quit -noprompt
