drc off
snap internal

# start empty, since load would read the last run's core.mag
file delete -force core.mag
load core -silent

# helpers, all sizes in um
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$args
}

# a via box with both metals around it
proc cut {via x0 y0 x1 y1 {edge 0.05}} {
    set metals {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4} v4 {m4 m5} v5 {m5 m6}}
    lassign [dict get $metals $via] lower upper
    set grow [expr {$via eq "v5" ? 0.32 : $edge}]
    rect $lower [expr {$x0 - $edge}] [expr {$y0 - $edge}] [expr {$x1 + $edge}] [expr {$y1 + $edge}]
    rect $upper [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect [dict get {v1 via1 v2 via2 v3 via3 v4 via4 v5 via5} $via] $x0 $y0 $x1 $y1
}

proc stack {from to x0 y0 x1 y1 {edge 0.05}} {
    for {set level $from} {$level < $to} {incr level} {
        cut v$level $x0 $y0 $x1 $y1 $edge
    }
}

# substrate or well tie strip, contact box given
proc tie {contact x0 y0 x1 y1} {
    set diffusion [dict get {psc psd nsc nsd} $contact]
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect $contact $x0 $y0 $x1 $y1
}

# substrate ring on the centre line of a box
proc ring {x0 y0 x1 y1} {
    tie psc [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y0 + 0.08}]
    tie psc [expr {$x0 - 0.08}] [expr {$y1 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    tie psc [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x0 + 0.08}] [expr {$y1 + 0.08}]
    tie psc [expr {$x1 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# finger geometry of the kit's mos cells, x at the left edge of the diffusion,
# y at its bottom, gate pads below
proc pitch {l} { return [expr {$l + 0.38}] }
proc strip {x l k} { return [expr {$x + 0.15 + $k * [pitch $l]}] }
proc finger {x l j} { return [expr {$x + 0.34 + $l / 2.0 + $j * [pitch $l]}] }

proc mos {name type x y w l nf} {
    set well [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0}]
    device $name $type [expr {$x - $well}] [expr {$y - 0.37}] w $w l $l nf $nf \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
}

# via inset on a metal3 track
proc inset {track} {
    lassign $track bottom top
    return [expr {min(0.15, ($top - $bottom - 0.2) / 2.0)}]
}

# source or drain strip up to a metal3 track
proc drop {x y w track} {
    lassign $track bottom top
    set in [inset $track]
    set ends [expr {min(0.3, $w / 2.0 - 0.1)}]
    cut v1 [expr {$x - 0.1}] [expr {$y + $ends}] [expr {$x + 0.1}] [expr {$y + $w - $ends}]
    rect m2 [expr {$x - 0.145}] [expr {$y + $ends - 0.05}] [expr {$x + 0.145}] [expr {$top - $in + 0.05}]
    cut v2 [expr {$x - 0.1}] [expr {$bottom + $in}] [expr {$x + 0.1}] [expr {$top - $in}]
}

# source or drain strip to a metal2 band running over the active area
proc tap {x band} {
    lassign $band bottom top
    cut v1 [expr {$x - 0.1}] [expr {$bottom + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]
}

proc band {x0 x1 span} {
    rect m2 $x0 [lindex $span 0] $x1 [lindex $span 1]
}

# gate pads joined by a strap, one narrow metal2 tap down to a metal3 track
proc gate {x0 x1 y track} {
    lassign $track bottom top
    set x [expr {($x0 + $x1) / 2.0}]
    rect m1 [expr {$x0 - 0.13}] [expr {$y - 0.66}] [expr {$x1 + 0.13}] [expr {$y - 0.14}]
    cut v1 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y - 0.4}]
    rect m2 [expr {$x - 0.15}] [expr {$bottom + 0.1}] [expr {$x + 0.15}] [expr {$y - 0.35}]
    cut v2 [expr {$x - 0.1}] [expr {$bottom + 0.15}] [expr {$x + 0.1}] [expr {$top - 0.15}]
}

# gate pads from finger x0 to x1 joined by a strap, down to a metal3 track
proc gates {x0 x1 y track {pad 0.13}} {
    lassign $track bottom top
    set in [inset $track]
    rect m1 [expr {$x0 - $pad}] [expr {$y - 0.66}] [expr {$x1 + $pad}] [expr {$y - 0.14}]
    cut v1 [expr {$x0 - 0.1}] [expr {$y - 0.6}] [expr {$x1 + 0.1}] [expr {$y - 0.4}]
    rect m2 [expr {$x0 - 0.11}] [expr {$bottom + $in - 0.05}] [expr {$x1 + 0.11}] [expr {$y - 0.35}]
    cut v2 [expr {$x0 - 0.1}] [expr {$bottom + $in}] [expr {$x1 + 0.1}] [expr {$top - $in}]
}

proc track {x0 x1 span} {
    rect m3 $x0 [lindex $span 0] $x1 [lindex $span 1]
}

proc span {y0 y1} { return [list $y0 $y1] }

# rhigh with metal1 pads on its heads, x and y at its lower left
proc res {name x y w l} {
    device $name rhigh $x $y w $w l $l bar 0 guard 0 vias 0
    set top [expr {$y + $l + 0.86}]
    rect m1 $x $y [expr {$x + $w}] [expr {$y + 0.3}]
    rect m1 $x [expr {$top - 0.3}] [expr {$x + $w}] $top
    return [list [expr {$x + $w / 2.0}] [expr {$y + 0.15}] [expr {$top - 0.15}]]
}

# metal2 jog from a metal1 point to a metal3 track
proc jog {x y track} {
    lassign $track bottom top
    cut v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set low [expr {min($y, $bottom + 0.1)}]
    set high [expr {max($y, $top - 0.1)}]
    rect m2 [expr {$x - 0.15}] [expr {$low - 0.1}] [expr {$x + 0.15}] [expr {$high + 0.1}]
    cut v2 [expr {$x - 0.1}] [expr {$bottom + 0.15}] [expr {$x + 0.1}] [expr {$top - 0.15}]
}

# cross-coupled pair
# One row of 24 four-finger units sharing their source strips, xm1 (a) and xm2 (b)
# alternating, so that the row mirrored about x = 0 turns a into b. Two-finger
# dummies on CS close the row. Drains and sources meet metal2 bands laid over the
# row, CS between TP and TN, because stripes rising to tracks beside the row put
# over 100 fF between CS and each tank node.
set px -25.65
set py 73.0
set lp 0.13
set drain(a) [span [expr {$py + 0.1}] [expr {$py + 1.3}]]
set cs [span [expr {$py + 1.8}] [expr {$py + 3.2}]]
set drain(b) [span [expr {$py + 3.7}] [expr {$py + 4.9}]]
set gate(a) [span [expr {$py - 1.9}] [expr {$py - 1.1}]]
set gate(b) [span [expr {$py - 3.5}] [expr {$py - 2.7}]]

mos xmd1 sg13_lv_nmos $px $py 5 $lp 2
for {set u 0} {$u < 24} {incr u} {
    set side [expr {$u % 2 ? "b" : "a"}]
    set first [expr {2 + 4 * $u}]
    mos xm${side}_$u sg13_lv_nmos [expr {$px + $first * [pitch $lp]}] $py 5 $lp 4
    gate [finger $px $lp $first] [finger $px $lp [expr {$first + 3}]] $py $gate($side)
    tap [strip $px $lp [expr {$first + 1}]] $drain($side)
    tap [strip $px $lp [expr {$first + 3}]] $drain($side)
}
mos xmd2 sg13_lv_nmos [expr {$px + 98 * [pitch $lp]}] $py 5 $lp 2
foreach k {0 1 99 100} {
    tap [strip $px $lp $k] $cs
}
for {set k 2} {$k <= 98} {incr k 2} {
    tap [strip $px $lp $k] $cs
}

# dummy gates to the ring
set ring [list [expr {$px - 0.6}] [expr {$py - 1.1}] [expr {-$px + 0.6}] [expr {$py + 5.6}]]
ring {*}$ring
rect m1 [expr {$px - 0.68}] [expr {$py - 0.66}] [expr {[finger $px $lp 1] + 0.13}] [expr {$py - 0.14}]
rect m1 [expr {[finger $px $lp 98] - 0.13}] [expr {$py - 0.66}] [expr {-$px + 0.68}] [expr {$py - 0.14}]

band -25.8 25.8 $drain(a)
band -26.6 25.8 $cs
band -25.8 25.8 $drain(b)
foreach side {a b} {
    track -26.0 26.0 $gate($side)
}

# capacitor columns, bottom plates out on the inner side
# Each capacitor sits beside the centre block that it feeds, its metal5 tab
# reaching the block's track, and its top plate under the tank plane of its side.
set inner 25.0
proc cap {name side size y track {from 3}} {
    global inner
    set edge [expr {$size + 1.2}]
    set x [expr {$side < 0 ? -$inner - $edge : $inner}]
    device $name cap_cmim $x $y w $size l $size
    set tab [expr {$side * $inner}]
    set end [expr {$side * ($inner - 1.7)}]
    lassign $track bottom top
    rect m5 [expr {min($tab, $end)}] $bottom [expr {max($tab, $end)}] $top
    stack $from 5 [expr {min($tab, $end) + 0.2}] [expr {$bottom + 0.15}] [expr {max($tab, $end) - 0.2}] [expr {$top - 0.15}]
}

# bank bits: switch halves mirrored about x = 0, P strips outermost on the left
# and Q strips on the right, pre-charge rhigh beside them
set bits {
    0 170.0 4 0.5 10.8 9.45
    1 155.5 8 0.5 5.4 13.37
    2 136.2 16 1.0 5.4 18.9
}
foreach {k sy nf rw rl size} $bits {
    set half [expr {$nf * [pitch $lp] + 0.3}]
    set sgate($k) [span [expr {$sy - 2.3}] [expr {$sy - 1.7}]]
    set mid($k) [span [expr {$sy - 3.5}] [expr {$sy - 2.9}]]
    set p($k) [span [expr {$sy + 0.3}] [expr {$sy + 2.9}]]
    set q($k) [span [expr {$sy + 3.6}] [expr {$sy + 6.2}]]
    set left [expr {-0.5 - $half}]
    mos xs${k}p sg13_lv_nmos $left $sy 6.5 $lp $nf
    mos xs${k}n sg13_lv_nmos 0.5 $sy 6.5 $lp $nf
    for {set s 0} {$s <= $nf} {incr s} {
        tap [strip $left $lp $s] [expr {$s % 2 ? $q($k) : $p($k)}]
        tap [strip 0.5 $lp $s] [expr {$s % 2 ? $p($k) : $q($k)}]
    }
    gates [finger $left $lp 0] [finger $left $lp [expr {$nf - 1}]] $sy $sgate($k)
    gates [finger 0.5 $lp 0] [finger 0.5 $lp [expr {$nf - 1}]] $sy $sgate($k)
    set edge [expr {$half + 1.1}]
    ring -$edge [expr {$sy - 1.1}] $edge [expr {$sy + 7.1}]

    # pre-charge resistors, tops straight onto the bands
    set rx [expr {$edge + 1.15}]
    foreach side {-1 1} name [list xr${k}p0 xr${k}n0] band [list $p($k) $q($k)] {
        set x0 [expr {$side < 0 ? -$rx - $rw : $rx}]
        lassign [res $name $x0 [expr {$sy - 3.35}] $rw $rl] x low high
        jog $x $low $mid($k)
        cut v1 [expr {$x - 0.1}] [expr {$high - 0.1}] [expr {$x + 0.1}] [expr {$high + 0.1}]
        lassign $band bottom top
        rect m2 [expr {$x - 0.15}] [expr {min($high - 0.15, $bottom)}] [expr {$x + 0.15}] [expr {max($high + 0.15, $top)}]
    }

    band -$inner [expr {[strip 0.5 $lp [expr {$nf - 1}]] + 0.3}] $p($k)
    band [expr {[strip $left $lp 1] - 0.3}] $inner $q($k)
    track [finger $left $lp 0] [finger 0.5 $lp [expr {$nf - 1}]] $sgate($k)
    track [expr {-$rx - $rw}] [expr {$rx + $rw}] $mid($k)
    set cy [expr {$sy + 3.25 - $size / 2.0 - 0.6}]
    cap xc${k}p0 -1 $size $cy $p($k) 2
    cap xc${k}n0 1 $size $cy $q($k) 2
}

# varactor sections: both sides in one VTUNE well with one tie row
set sections {
    0 120.5 23 xr0p xr0n 18.6
    1 99.5 21 xr1p xr1n 17.7
}
set lv 0.5
foreach {s vy nf rp rn size} $sections {
    set width [expr {$nf * [pitch $lv] + 0.3}]
    set left [expr {-0.5 - $width}]
    set vgate($s) [span [expr {$vy - 2.3}] [expr {$vy - 1.1}]]
    mos xv${s}p sg13_lv_pmos $left $vy 2 $lv $nf
    mos xv${s}n sg13_lv_pmos 0.5 $vy 2 $lv $nf
    foreach x0 [list $left 0.5] {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [strip $x0 $lv $k]
            rect m1 [expr {$x - 0.13}] [expr {$vy + 1.9}] [expr {$x + 0.13}] [expr {$vy + 2.9}]
        }
        gates [finger $x0 $lv 0] [finger $x0 $lv [expr {$nf - 1}]] $vy $vgate($s) 0.23
    }
    rect m1 [expr {$left - 0.13}] [expr {$vy + 2.3}] [expr {-$left + 0.13}] [expr {$vy + 2.9}]
    tie nsc [expr {$left + 0.1}] [expr {$vy + 2.95}] [expr {-$left - 0.1}] [expr {$vy + 3.11}]
    rect nwell [expr {$left - 0.31}] [expr {$vy - 0.31}] [expr {-$left + 0.31}] [expr {$vy + 3.5}]
    track -$inner [expr {[finger $left $lv [expr {$nf - 1}]] + 0.3}] $vgate($s)
    track [expr {[finger 0.5 $lv 0] - 0.3}] $inner $vgate($s)
    set vtune($s) [list [expr {$vy + 2.3}] [expr {$vy + 3.16}]]

    # gate resistors below the tracks
    set ry [expr {$vy - 2.9 - 4.46}]
    lassign [res $rp [expr {$left + 0.5}] $ry 1 3.6] x low high
    jog $x $high $vgate($s)
    set rbot($s,p) [list $x $low]
    lassign [res $rn [expr {-$left - 1.5}] $ry 1 3.6] x low high
    jog $x $high $vgate($s)
    set rbot($s,n) [list $x $low]
    cap xc${s}p -1 $size [expr {$vy - 1.7 - $size / 2.0 - 0.6}] $vgate($s)
    cap xc${s}n 1 $size [expr {$vy - 1.7 - $size / 2.0 - 0.6}] $vgate($s)
}

# fixed trim between the planes, its bottom plate tab to the TN plane
set cfy 180.0
set cfsize 14.52
device xcf cap_cmim [expr {-$cfsize / 2.0 - 0.6}] $cfy w $cfsize l $cfsize
rect m5 [expr {$cfsize / 2.0 + 0.6}] [expr {$cfy + 6.0}] 11.4 [expr {$cfy + 10.35}]
cut v5 10.0 [expr {$cfy + 6.5}] 11.0 [expr {$cfy + 9.85}]

# tank planes on TopMetal1
# The kit's current limits hold at 105 C (1 mA/um on metal1, 2 on metal2 to metal5,
# 15 on TopMetal1, 0.4 mA a via), and half of them is taken at 125 C. The planes
# carry 13 mA peak a side over 19 um or more, 0.7 mA/um. Along a drain band flows the
# mean current of the far half's fingers, at most a quarter of the tail's 5.5 mA clamp
# current, on 1.2 um of metal2 and metal3 each, 0.6 mA/um, and via stacks take it up
# into the plane. CS takes 5.5 mA on metal2 to metal5 over its band (5.6 um, 1.0 mA/um)
# and on metal3 to metal5 out to its pin (9 um, 0.6 mA/um). The bank bands carry an
# AC current of 3.4 mA peak at bit 2 over 2.6 um, 1.3 mA/um.
foreach side {-1 1} {
    set out [expr {$side * 47.0}]
    set in [expr {$side * 0.82}]
    rect m6 [expr {min($out, $side * $inner)}] 86.0 [expr {max($out, $side * $inner)}] 180.0
    rect m6 [expr {min($out, $in)}] [expr {$py - 5.2}] [expr {max($out, $in)}] 87.0
}
rect m6 -47.0 179.0 7.7 198.5
rect m6 9.4 179.0 47.0 198.5

# pair tracks up to the planes
foreach {track x0 x1} [list $gate(b) -25.0 -3.5 $gate(a) 3.5 25.0] {
    lassign $track bottom top
    stack 3 6 $x0 [expr {$bottom + 0.05}] $x1 [expr {$top - 0.05}]
}
foreach {band x0 x1} [list $drain(a) -25.0 -3.5 $drain(b) 3.5 25.0] {
    lassign $band bottom top
    stack 2 6 $x0 [expr {$bottom + 0.15}] $x1 [expr {$top - 0.15}]
}

# drain bands doubled on metal3 across the far half of the row
foreach {band x0 x1 bridge} [list $drain(a) -3.0 25.0 -3.65 $drain(b) -25.0 3.0 2.85] {
    lassign $band bottom top
    stack 2 3 $x0 [expr {$bottom + 0.15}] $x1 [expr {$top - 0.15}] 0.15
    rect m3 $bridge $bottom [expr {$bridge + 0.8}] $top
}

# gate resistor returns: section 0 to a substrate tie, section 1 to T1
lassign $sections - vy0 - - - - - vy1
foreach side {p n} {
    lassign $rbot(0,$side) x y
    tie psc [expr {$x - 0.3}] [expr {$y - 1.74}] [expr {$x + 0.3}] [expr {$y - 1.58}]
    rect m1 [expr {$x - 0.3}] [expr {$y - 1.7}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
set t1 [span [expr {$vy1 - 8.3}] [expr {$vy1 - 7.7}]]
foreach side {p n} {
    lassign $rbot(1,$side) x y
    jog $x $y $t1
}
track [expr {[lindex $rbot(1,p) 0] - 0.3}] [expr {[lindex $rbot(1,n) 0] + 0.3}] $t1

# VTUNE rows of both sections joined in the well gap, out to the left edge
set ytop [lindex $vtune(0) 1]
set ybot [lindex $vtune(1) 0]
cut v1 -0.1 [expr {$ybot + 0.1}] 0.1 [expr {$ybot + 0.76}]
cut v1 -0.1 [expr {$ytop - 0.76}] 0.1 [expr {$ytop - 0.1}]
rect m2 -0.15 $ybot 0.15 $ytop
stack 2 4 -0.1 [expr {$ybot + 0.1}] 0.1 [expr {$ybot + 0.76}]
rect m4 -47.0 [expr {$ybot + 0.05}] 0.15 [expr {$ybot + 0.81}]

# control lines from the bit logic on metal4
set lines {S0 9.0 M0 9.6 S1 10.2 M1 10.8 S2 11.4 M2 12.0}
foreach {net x} $lines {
    set k [string index $net 1]
    set track [expr {[string index $net 0] eq "S" ? $sgate($k) : $mid($k)}]
    lassign $track bottom top
    rect m3 0 $bottom [expr {$x + 0.4}] $top
    cut v3 [expr {$x + 0.05}] [expr {$bottom + 0.15}] [expr {$x + 0.25}] [expr {$top - 0.15}]
    rect m4 $x $bottom [expr {$x + 0.3}] 196.0
}

# varactor level divider under xclt
# Straight rhigh segments in series (netgen adds their lengths), xrlt on the left
# and xrlb on the right, tops aligned so that T1 is a plain metal1 link.
set dy 10.0
set dtop [expr {$dy + 44.5 + 0.86}]
set segments {}
for {set i 0} {$i < 25} {incr i} { lappend segments xrlt_$i 40.6 }
for {set i 0} {$i < 38} {incr i} { lappend segments xrlb_$i 44.5 }
set i 0
foreach {name l} $segments {
    set x [expr {-25.35 + 0.8 * $i + ($i > 24 ? 0.6 : 0.0)}]
    lassign [res $name $x [expr {$dtop - $l - 0.86}] 0.5 $l] xc low high
    set head($i) [list $x $low $high]
    if {$i > 0} {
        lassign $head([expr {$i - 1}]) xp lowp highp
        if {$i % 2} {
            rect m1 $xp [expr {$highp - 0.15}] [expr {$x + 0.5}] [expr {$highp + 0.15}]
        } else {
            rect m1 $xp [expr {$low - 0.15}] [expr {$x + 0.5}] [expr {$low + 0.15}]
        }
    }
    incr i
}
rect m1 -25.35 0.0 -24.85 [expr {[lindex $head(0) 1] + 0.15}]
lassign $head(25) x - high
cut v1 [expr {$x - 0.4}] [expr {$high - 0.1}] [expr {$x - 0.2}] [expr {$high + 0.1}]
rect m2 [expr {$x - 0.45}] [expr {$high - 0.15}] 0.3 [expr {$high + 0.15}]
stack 2 4 -0.1 [expr {$high - 0.1}] 0.1 [expr {$high + 0.1}] 0.15
lassign $head(62) x - high
cut v1 [expr {$x + 0.15}] [expr {$high - 0.1}] [expr {$x + 0.35}] [expr {$high + 0.1}]
rect m2 [expr {$x + 0.1}] [expr {$high - 0.15}] 27.4 [expr {$high + 0.15}]

# reference filter, its top plate out to the right to reach T1
device xclt cap_cmim -32.2 2.0 w 63.2 l 63.2 wmax 75 lmax 75
rect m6 31.0 30.0 35.0 34.0
rect m5 33.2 30.2 35.0 33.8
cut v5 33.6 30.6 34.6 33.4
cut v4 33.6 30.6 34.6 33.4
rect m4 -0.3 30.5 34.7 31.1
rect m4 -0.3 30.5 0.3 [lindex $t1 1]
stack 3 4 -0.1 [expr {[lindex $t1 0] + 0.1}] 0.1 [expr {[lindex $t1 1] - 0.1}]
rect m5 -34.0 30.0 -32.2 34.0
stack 1 5 -33.8 30.6 -33.2 33.4
rect m2 -33.85 31.0 -27.0 31.6

# bank bit logic: one row, nmos on the left, pmos in VDD and VBK wells on the right
# Gates go down to the lower channel and sources and drains up to the upper one;
# metal4 risers join the nets that appear in both.
set ly 206.0
set low {B0 B1 B2 N0 N1 N2 S0 S1 S2}
set high {M0 M1 M2 N0 N1 N2 S0 S1 S2 VSS VBK VDD}
foreach net $low i [lsort -integer [lsearch -all $low *]] {
    set under($net) [span [expr {$ly - 1.8 - 0.65 * $i}] [expr {$ly - 1.4 - 0.65 * $i}]]
}
foreach net $high i [lsort -integer [lsearch -all $high *]] {
    set over($net) [span [expr {$ly + 5.3 + 0.65 * $i}] [expr {$ly + 5.7 + 0.65 * $i}]]
}
set logic {}
foreach k {0 1 2} {
    set sizes [lindex {{1 1 2 1} {2 1 2 2} {2 2 4 2}} $k]
    lassign $sizes wc nc wn nn
    set drive [expr {$nc == 1 ? [list S$k VSS] : [list VSS S$k VSS]}]
    set pass [expr {$nn == 1 ? [list VBK M$k] : [list VBK M$k VBK]}]
    lappend logic xd${k}a sg13_lv_nmos 1 1 B$k [list N$k VSS]
    lappend logic xd${k}c sg13_lv_nmos $wc $nc N$k $drive
    lappend logic xg$k sg13_lv_nmos 1 1 S$k [list M$k VSS]
    lappend logic xn$k sg13_lv_nmos $wn $nn N$k $pass
}
foreach k {0 1 2} {
    lassign [lindex {{2 1} {2 2} {4 2}} $k] wd nd
    set drive [expr {$nd == 1 ? [list S$k VDD] : [list VDD S$k VDD]}]
    lappend logic xd${k}b sg13_lv_pmos 2 1 B$k [list N$k VDD]
    lappend logic xd${k}d sg13_lv_pmos $wd $nd N$k $drive
}
foreach k {0 1 2} nf {2 4 8} {
    set strips [lrepeat [expr {$nf + 1}] VBK]
    for {set s 1} {$s < $nf} {incr s 2} { lset strips $s M$k }
    lappend logic xp$k sg13_lv_pmos 4 $nf S$k $strips
}
set x -22.0
set wells {}
foreach {name type w nf input strips} $logic {
    if {$type eq "sg13_lv_pmos"} {
        set well [expr {[string match xp* $name] ? "VBK" : "VDD"}]
        if {![dict exists $wells $well]} {
            set x [expr {$x + ($well eq "VDD" ? 2.5 : 3.0)}]
            dict set wells $well $x
        }
        dict set wells ${well}_end [expr {$x + $nf * [pitch $lp] + 0.3}]
    } else {
        set nmos_end [expr {$x + $nf * [pitch $lp] + 0.3}]
    }
    mos $name $type $x $ly $w $lp $nf
    gates [finger $x $lp 0] [finger $x $lp [expr {$nf - 1}]] $ly $under($input)
    foreach net $strips s [lsort -integer [lsearch -all $strips *]] {
        drop [strip $x $lp $s] $ly $w $over($net)
    }
    set x [expr {$x + $nf * [pitch $lp] + 0.3 + 0.8}]
}
ring -22.6 [expr {$ly - 1.1}] [expr {$nmos_end + 0.6}] [expr {$ly + 4.6}]
foreach well {VDD VBK} {
    set x0 [dict get $wells $well]
    set x1 [dict get $wells ${well}_end]
    tie nsc [expr {$x0 + 0.1}] [expr {$ly + 4.6}] [expr {$x1 + 1.2}] [expr {$ly + 4.76}]
    rect nwell [expr {$x0 - 0.31}] [expr {$ly - 0.31}] [expr {$x1 + 1.6}] [expr {$ly + 5.1}]
    set tap [expr {$x1 + 0.6}]
    cut v1 $tap [expr {$ly + 4.58}] [expr {$tap + 0.4}] [expr {$ly + 4.78}]
    rect m2 [expr {$tap - 0.05}] [expr {$ly + 4.53}] [expr {$tap + 0.45}] [lindex $over($well) 1]
    cut v2 $tap [expr {[lindex $over($well) 0] + 0.1}] [expr {$tap + 0.4}] [expr {[lindex $over($well) 1] - 0.1}]
}
set end [expr {[dict get $wells VBK_end] + 2.0}]
foreach net $low { track -28.0 $end $under($net) }
foreach net $high { track -28.0 $end $over($net) }

# risers between the channels and down to the bank
foreach {net x} [concat $lines {N0 13.0 N1 13.6 N2 14.2}] {
    set top [expr {[lindex $over($net) 1] + 0.05}]
    rect m4 $x 196.0 [expr {$x + 0.3}] $top
    foreach channel {under over} {
        if {![info exists ${channel}($net)]} continue
        set track [set ${channel}($net)]
        cut v3 [expr {$x + 0.05}] [expr {[lindex $track 0] + 0.1}] [expr {$x + 0.25}] [expr {[lindex $track 1] - 0.1}]
    }
}

# logic ring and VSS track to the spines
rect m1 -27.4 [expr {$ly + 1.0}] -22.6 [expr {$ly + 1.4}]
cut v1 -27.3 [expr {$ly + 1.1}] -27.1 [expr {$ly + 1.3}]
lassign $over(VSS) bottom top
cut v2 -27.3 [expr {$bottom + 0.1}] -27.1 [expr {$top - 0.1}]

# substrate returns: metal2 spines beside the centre blocks, down to the pair ring
foreach side {-1 1} {
    set x [expr {$side * 27.2}]
    rect m2 [expr {$x - 0.2}] 30.5 [expr {$x + 0.2}] [expr {[lindex $over(VSS) 1] + 0.05}]
    rect m1 [expr {$side * 26.25}] [expr {$py + 1.0}] [expr {$x + $side * 0.2}] [expr {$py + 1.5}]
    cut v1 [expr {$x - 0.1}] [expr {$py + 1.15}] [expr {$x + 0.1}] [expr {$py + 1.35}]
    foreach {k sy nf rw rl size} $bits {
        set edge [expr {$side * ($nf * [pitch $lp] + 1.4)}]
        rect m1 $edge [expr {$sy + 4.0}] [expr {$x + $side * 0.2}] [expr {$sy + 4.4}]
        cut v1 [expr {$x - 0.1}] [expr {$sy + 4.1}] [expr {$x + 0.1}] [expr {$sy + 4.3}]
    }
    lassign $rbot(0,[expr {$side < 0 ? "p" : "n"}]) xr yr
    rect m1 $xr [expr {$yr - 1.7}] [expr {$x + $side * 0.2}] [expr {$yr - 1.3}]
    cut v1 [expr {$x - 0.1}] [expr {$yr - 1.6}] [expr {$x + 0.1}] [expr {$yr - 1.4}]
}

# ports in the order of the subcircuit
pin VDD m3 -28.0 [lindex $over(VDD) 0] -27.6 [lindex $over(VDD) 1]
pin VSS m1 [expr {$px - 0.68}] [expr {$py + 2}] [expr {$px - 0.52}] [expr {$py + 3}]
pin TP m6 -47.0 196.5 -40.0 198.5
pin TN m6 40.0 196.5 47.0 198.5
# cs on metal2 to metal5 over its band, and on metal3 to metal5 out to the pin
# metal4 leaves a gap at x = 0 for the T1 line
lassign $cs low high
stack 2 3 -26.0 [expr {$low + 0.15}] 25.65 [expr {$high - 0.15}] 0.15
stack 3 5 -26.0 [expr {$low + 0.15}] -1.0 [expr {$high - 0.15}] 0.15
stack 3 5 1.0 [expr {$low + 0.15}] 25.65 [expr {$high - 0.15}] 0.15
rect m5 -1.0 $low 1.0 $high
stack 3 5 -46.85 [expr {$low - 1.45}] -26.45 [expr {$high - 0.15}] 0.15
foreach metal {m3 m4 m5} {
    rect $metal -26.6 $low -25.85 $high
}
pin CS m3 -47.0 [expr {$low - 1.6}] -46.0 $high
pin VTUNE m4 -47.0 [expr {$ybot + 0.05}] -46.0 [expr {$ybot + 0.81}]
foreach k {0 1 2} {
    pin B$k m3 -28.0 [lindex $under(B$k) 0] -27.6 [lindex $under(B$k) 1]
}
pin VBK m3 -28.0 [lindex $over(VBK) 0] -27.6 [lindex $over(VBK) 1]
pin VAREF m1 -25.35 0.0 -24.85 0.5

select top cell
writeall force
gds write core
quit -noprompt
