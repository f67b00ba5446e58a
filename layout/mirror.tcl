drc off

# start from an empty cell, since load would read the last run's mirror.mag
file delete -force mirror.mag
load mirror -silent

# current density at 125 c
# the kit's limits hold at 105 c, and we take half of them at 125 c, which leaves 0.5 mA/um on metal1,
# 1 mA/um on metal2 to metal5, 0.2 mA a via and 0.15 mA a contact. with 5.5 mA in cs and 6.05 mA in vss,
# the 6 um cs trunk on metal4 carries 0.92 mA/um, each 6 um vss bus half on metal2 0.46 mA/um and the
# 7 um neck of the vss pad on metal3 0.86 mA/um, with 84 via2 cuts between each bus half and the pad.
# a unit's 0.55 mA gives 0.28 mA/um in its 2 um metal3 wires, 0.14 mA a via and 0.09 mA a contact.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
}

proc generate {name args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$name tmp {*}$args
    set cell [instance list celldef tmp]
    select cell tmp
    delete
    return $cell
}

# unit cells
set mos [generate sg13_lv_nmos w 10 l 0.5 nf 18 guard 0 viagate 100 conn_gates 1 viasrc 0 viadrn 0] ;# w=180u in 18 fingers, as the schematic
set res [generate rppd w 2 l 3 bar 0 guard 0] ;# as the schematic

# floor plan
set pitch 17.0
set yres -10.0
set ring_x 111.5
set ring_top 14.0
set ring_bottom -20.5
set half 8.05
set order {xmd0 xmo0 xmo1 xmo2 xmo3 xmo4 xmi xmo5 xmo6 xmo7 xmo8 xmo9 xmd1}
set columns {-6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6}
set outputs {-5 -4 -3 -2 -1 1 2 3 4 5}
set bands {0.9 1.7 2.3 3.1 3.7 4.5}

# units and resistors, input in the middle
foreach name $order k $columns {
    set x [expr {$k * $pitch}]
    place $mos $name $x 0
    place $res [string map {xm xr} $name] $x $yres
}

# drain and source straps
# the outer strips are sources, so the larger junction stays off cs and gin
foreach name $order k $columns {
    set x [expr {$k * $pitch}]
    foreach {y1 y2} $bands {
        foreach {top parity} [list $y2 1 [expr {-$y1}] 0] {
            set bottom [expr {$top - ($y2 - $y1)}]
            rect m2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
            for {set i 0} {$i < 19} {incr i} {
                set xs [expr {$x - 7.92 + 0.88 * $i}]
                if {$i % 2 == $parity || [string match xmd* $name]} {
                    rect via1 [expr {$xs - 0.1}] [expr {$bottom + 0.1}] [expr {$xs + 0.1}] [expr {$top - 0.1}]
                }
                if {$i < 18 && ![string match xmd* $name]} {
                    rect via2 [expr {$xs + 0.29}] [expr {$bottom + 0.1}] [expr {$xs + 0.59}] [expr {$top - 0.1}]
                }
            }
        }
    }
}

# output drains to the cs trunk, gates to the ng line
rect m4 [expr {-5 * $pitch - $half}] 6.5 [expr {5 * $pitch + $half}] 12.5
rect m2 [expr {-$ring_x - 1.5}] -6.3 [expr {$ring_x + 1.5}] -5.7
foreach k $outputs {
    set x [expr {$k * $pitch}]
    rect m3 [expr {$x - $half}] 0.6 [expr {$x + $half}] 12.3
    rect via3 [expr {$x - 7.8}] 6.7 [expr {$x + 7.8}] 12.1
    rect m2 [expr {$x - 7.92}] -6.3 [expr {$x + 7.92}] -5.075
}

# input gate to its drain, then up to the gin pin
rect m2 -7.92 5.075 7.92 5.7
for {set i 0} {$i < 18} {incr i} {
    set xs [expr {-7.92 + 0.88 * $i}]
    rect via2 [expr {$xs + 0.29}] 5.2 [expr {$xs + 0.59}] 5.6
}
rect m3 -$half 0.6 $half 6.0
rect m3 -1.5 6.0 1.5 15.5

# sources down to the resistors
foreach k {-5 -4 -3 -2 -1 0 1 2 3 4 5} {
    set x [expr {$k * $pitch}]
    rect m3 [expr {$x - $half}] -4.8 [expr {$x + $half}] -0.6
    rect m3 [expr {$x - 1.0}] [expr {$yres + 2.1}] [expr {$x + 1.0}] -4.8
    rect m2 [expr {$x - 1.0}] [expr {$yres + 1.45}] [expr {$x + 1.0}] [expr {$yres + 2.6}]
    rect via2 [expr {$x - 0.8}] [expr {$yres + 2.2}] [expr {$x + 0.8}] [expr {$yres + 2.5}]
}

# output resistors to the two bus halves
foreach side {-1 1} {
    rect m2 [expr {$side * 3.5}] -19.0 [expr {$side * (5 * $pitch + 1.0)}] -13.0
}
foreach k $outputs {
    set x [expr {$k * $pitch}]
    rect m2 [expr {$x - 1.0}] -13.0 [expr {$x + 1.0}] [expr {$yres - 1.45}]
}

# input resistor on its own wire to the star pad
# the halves meet it only at the pad, so no output current flows in the input's return
rect m2 -1.0 -12.4 1.0 [expr {$yres - 1.45}]
rect via2 -0.8 -12.3 0.8 -12.0
rect m3 -1.0 -13.0 1.0 -11.45

# star pad between the halves, ring tie
rect m3 -7.0 -19.0 7.0 -13.0
rect m3 -3.5 -22.5 3.5 -19.0
foreach side {-1 1} {
    rect via2 [expr {$side * 3.7}] -18.8 [expr {$side * 6.8}] -13.2
    rect m2 [expr {$side * 3.7}] [expr {$ring_bottom - 0.3}] [expr {$side * 6.8}] -19.0
    rect via1 [expr {$side * 3.9}] [expr {$ring_bottom - 0.1}] [expr {$side * 6.6}] [expr {$ring_bottom + 0.1}]
}

# guard ring and tie row
set sides [list -$ring_x $ring_bottom $ring_x $ring_bottom  -$ring_x $ring_top $ring_x $ring_top \
    -$ring_x $ring_bottom -$ring_x $ring_top  $ring_x $ring_bottom $ring_x $ring_top \
    -$ring_x -7.0 $ring_x -7.0]
foreach {x1 y1 x2 y2} $sides {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect m1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psc [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# dummies to the ring
foreach side {-1 1} {
    set inner [expr {$side * (6 * $pitch - $half)}]
    set outer [expr {$side * ($ring_x + 0.3)}]
    set via [expr {$side * $ring_x}]
    set xr [expr {$side * 6 * $pitch}]
    set straps {5.075 5.365 -5.365 -5.075}
    foreach {y1 y2} $bands {lappend straps $y1 $y2 [expr {-$y2}] [expr {-$y1}]}
    set heads [list [expr {$yres + 1.555}] [expr {$yres + 1.925}] [expr {$yres - 1.925}] [expr {$yres - 1.555}]]
    foreach {from ends} [list $inner $straps $xr $heads] {
        foreach {y1 y2} $ends {
            set ym [expr {($y1 + $y2) / 2.0}]
            rect m2 $from $y1 $outer $y2
            rect via1 [expr {$via - 0.1}] [expr {$ym - 0.1}] [expr {$via + 0.1}] [expr {$ym + 0.1}]
        }
    }
}

# ports
pin VSS m3 -3.5 -22.5 3.5 -21.5
pin GIN m3 -1.5 14.5 1.5 15.5
pin NG m2 [expr {-$ring_x - 1.5}] -6.3 [expr {-$ring_x - 0.5}] -5.7
pin CS m4 -5.0 7.0 5.0 12.0

cellname delete (UNNAMED)
writeall force
gds write mirror.gds
quit -noprompt
