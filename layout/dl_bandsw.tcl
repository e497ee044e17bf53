# DC limits of the kit's tech LEF (DCCURRENTDENSITY AVERAGE), in mA per um of width or mA per cut
array set limit {m1 1.0 m2 2.0 m3 2.0 m4 2.0 m5 2.0 m6 15 via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4}

# size is a width in um, or a count of cuts
proc carries {what layer size current} {
    if {$size * $::limit($layer) < $current} {
        error "$what: $size of $layer is short of $current mA"
    }
}

proc device {name generator params} {
    load $name
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params {doports 0}]
}

proc place {name x y {orient 0}} {
    getcell $name $orient child 0 0 parent $x $y
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# one via cut on a 0.2 um strip
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc turned {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# devices
# The switch is 13 fingers of 123 um, not the schematic's 320 of 5 um: Magic extracts a device
# per finger and every whole-circuit run simulates them. Its bars below keep the strips short.
device dl_bandsw_switch sg13_lv_nmos {w 123.075 l 0.13 nf 13 guard 1 conn_gates 1 viasrc 0 viadrn 0}
device dl_bandsw_cap cap_cmim {w 30 l 30 guard 0}
device dl_bandsw_pull rhigh {w 0.5 l 6.8 bar 0}
device dl_bandsw_inv1_n sg13_lv_nmos {w 4 l 0.13 nf 1 guard 1}
device dl_bandsw_inv1_p sg13_lv_pmos {w 8 l 0.13 nf 1 guard 1}
device dl_bandsw_inv2_n sg13_lv_nmos {w 12 l 0.13 nf 2 guard 1 conn_gates 1}
device dl_bandsw_inv2_p sg13_lv_pmos {w 24 l 0.13 nf 2 guard 1 conn_gates 1}

# control devices: guard rings tied to the source strips, gate pads grown to metal2's area
load dl_bandsw_inv1_n
rect m1 -0.845 -0.2 -0.125 0.2
rect m2 -0.25 -2.45 0.25 -2.075
rect m2 -0.25 2.075 0.25 2.45
load dl_bandsw_inv1_p
rect m1 -0.845 -0.2 -0.125 0.2
rect m2 -0.25 -4.45 0.25 -4.075
rect m2 -0.25 4.075 0.25 4.45
load dl_bandsw_inv2_n
rect m1 -1.1 -0.2 -0.38 0.2
rect m1 0.38 -0.2 1.1 0.2
rect m2 -0.51 -6.365 0.51 -6.075
load dl_bandsw_inv2_p
rect m1 -1.1 -0.2 -0.38 0.2
rect m1 0.38 -0.2 1.1 0.2
rect m2 -0.51 -12.365 0.51 -12.075
load dl_bandsw

# switch and blocking caps, sw_p's on the left mirrored by sw_n's on the right
place dl_bandsw_switch 0 0
foreach x {25.6 57.4} {
    foreach y {-47.7 -15.9 15.9 47.7} {
        place dl_bandsw_cap -$x $y
        place dl_bandsw_cap $x $y h
    }
}

# bottom plates and their spine in one metal5 sheet a side, top plates in one topmetal1 sheet
mirrored m5 -73.0 -63.3 -4.4 63.3
mirrored m5 -10.0 -65.0 -4.4 -63.3
mirrored m6 -72.2 -62.5 -10.8 62.5

# switch bars in metal3 and metal4, a from the left spine and b turned from it
# Metal2 lies on a strip only under its own bars: full-length metal2 strips added about
# 240 fF of a-to-b sidewall capacitance.
set pitch 7.725
set height 6.725
for {set j 0} {$j < 8} {incr j} {
    set y1 [expr {-61.3 + 2 * $j * $pitch}]
    set y2 [expr {$y1 + $height}]
    set middle [expr {$y1 + 3.36}]
    turned m3 -10.0 $y1 2.96 $y2
    turned m4 -10.0 $y1 2.96 $y2
    for {set k 0} {$k < 13} {incr k} {
        set x [expr {-3.315 + 0.51 * $k}]
        if {$k % 2 == 0} {
            turned m2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
            turned via1 [expr {$x - 0.1}] [expr {$y1 + 0.15}] [expr {$x + 0.1}] [expr {$middle - 0.1}]
            turned via2 [expr {$x - 0.1}] [expr {$middle + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.15}]
        } else {
            turned via3 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
        }
    }
    turned via3 -9.8 [expr {$y1 + 0.1}] -7.3 [expr {$y2 - 0.1}]
    turned via4 -7.1 [expr {$y1 + 0.1}] -4.6 [expr {$y2 - 0.1}]
}

# pulls, each from its spine to band_b
place dl_bandsw_pull -8 -71
place dl_bandsw_pull 8 -71 h
mirrored m2 -8.15 -67.5 -7.85 -63.6
mirrored via2 -8.3 -64.2 -7.7 -63.6
mirrored m3 -8.3 -64.2 -6.0 -63.6
mirrored via3 -6.6 -64.2 -6.0 -63.6
mirrored m4 -6.6 -64.2 -4.6 -63.6
mirrored via4 -5.2 -64.2 -4.6 -63.6
mirrored m2 -8.15 -93.4 -7.85 -74.5
via via2 -8 -93.2
via via2 8 -93.2

# substrate ties of the switch and pulls
rect m1 -8.99 -66.6 8.99 -66.2
rect m1 -3.905 -66.6 -3.5 -62.1
rect via1 -2.1 -66.6 -1.9 -66.2
rect m2 -2.15 -92.6 -1.85 -66.2
via via2 -2 -92.4

# switch gate down to the gate wire
rect m2 -0.15 -91.8 0.15 -61.7
via via2 0 -91.6

# control inverters
place dl_bandsw_inv1_n -20 -92
place dl_bandsw_inv1_p -14 -92
place dl_bandsw_inv2_n 14 -92
place dl_bandsw_inv2_p 20 -92

# control wires in metal3 across the inverters' strips
rect m3 -14.5 -91.0 20.8 -90.6
rect m3 0 -91.8 20.3 -91.4
rect m3 -20.5 -92.6 14.8 -92.2
rect m3 -20.0 -93.4 20.3 -93.0
rect m3 -20.3 -96.42 -13.8 -96.02
rect m3 -20.15 -96.42 -19.85 -94.07
rect m3 13.85 -98.4 14.15 -93.0
rect m3 19.85 -104.4 20.15 -93.0
foreach {x y} {-14.255 -90.8 19.49 -90.8 20.51 -90.8 14 -91.6 20 -91.6
               -20.255 -92.4 13.49 -92.4 14.51 -92.4 -19.745 -93.2 -13.745 -93.2} {
    via via2 $x $y
}
rect via2 -20.1 -94.365 -19.9 -94.075
rect via2 -14.1 -96.365 -13.9 -96.075
rect via2 13.9 -98.365 14.1 -98.075
rect via2 19.9 -104.365 20.1 -104.075

# DC wires, with their average currents at fast_hot in mA
# The switch, its bars and the caps' plates carry only the tank's AC. The supplies average 0.016 mA with the band
# changing every 1.2 us, the logic's band wait, and a pull carries at most 1.32 V over 20 kohm.
foreach {what layer size current} {
    "vdd and vss wires" m3 0.4 0.016
    "switch gate wires" m3 0.4 0.016
    "switch gate down to its bars" m2 0.3 0.016
    "band_b to the pulls and inverters" m3 0.3 0.132
    "pull wires" m2 0.3 0.066
    "substrate ties" m2 0.3 0.016
    "single via2 cuts" via2 1 0.132
} {
    carries $what $layer $size $current
}

# ports
pin sw_p m6 -41.5 0
pin sw_n m6 41.5 0
pin vdd m3 -10 -90.8
pin vss m3 -10 -92.4
pin band m3 -17 -96.22

# write, then add the rhigh markers
# Magic leaves EXTBlock (111/0) and nSD (7/0) off an rhigh, so they are drawn into the GDS
# afterwards, 0.18 um around the resistor's poly as the kit's cifout rules mean them.
file mkdir build/layout
select top cell
gds write build/layout/dl_bandsw.gds
exec $::env(PYTHON_EXE) -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
region = lambda number: db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
marks = (region(5) + region(128)).merged().interacting(region(128)).sized(round(0.18 / layout.dbu))
for number in (7, 111):
    top.shapes(layout.layer(number, 0)).insert(marks)
layout.write(sys.argv[1])
} build/layout/dl_bandsw.gds
quit -noprompt
