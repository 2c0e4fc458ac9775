drc off
box 0 0 0 0
load akagate_fgbuf -silent
units microns
snap internal

set m3_shapes {}

proc q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc sq {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m3 shapes are kept with their nets for the short check at the end
proc m3 {net x1 y1 x2 y2} {
    global m3_shapes
    rect m3 $x1 $y1 $x2 $y2
    lappend m3_shapes [list $net $x1 $y1 $x2 $y2]
}

# device placement
proc place {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    units microns
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$x - ($ax1 + $ax2) / 2.0}]
    set dy [expr {$y - ($ay1 + $ay2) / 2.0}]
    move to [q [expr {$bx1 + $dx}]] [q [expr {$by1 + $dy}]]
    select clear
}

# tracks
set tracks {REF XS XA XC VSS FGP FGN VDD INS FB OTHER PR PRB PS PSB GR VFG
    BAL PDB VBP CS SRCP SRCN FOOT MIL OUT DIODE X}
set track_pitch 1.5
set track_bottom 86.0
set ntracks [llength $tracks]
set i 0
foreach net $tracks {
    set track_y($net) [expr {$track_bottom + ($ntracks - 1 - $i) * $track_pitch}]
    incr i
}
set track_top $track_y(REF)

# each track runs only as far as its own stubs
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

proc stub {net x y0} {
    global track_y
    reach $net $x
    set yt $track_y($net)
    m3 $net [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$yt + 0.3}]
    sq via3 $x $yt 0.15
}

# from a metal2 pad at x y up to the net's track
proc m2stub {net x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    m3 $net [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sq via2 $x $y 0.1
    stub $net $x $y
}

# ring tie at the top left corner of a guard ring
proc ringtie {net xl ytop} {
    rect m1 $xl $ytop [expr {$xl + 0.5}] [expr {$ytop + 1.6}]
    set bx [expr {$xl + 0.25}]
    rect m2 [expr {$bx - 0.15}] [expr {$ytop + 0.7}] [expr {$bx + 0.15}] [expr {$ytop + 1.9}]
    sq via1 $bx [expr {$ytop + 1.2}] 0.1
    m3 $net [expr {$bx - 0.15}] [expr {$ytop + 1.45}] [expr {$bx + 0.15}] [expr {$ytop + 1.75}]
    sq via2 $bx [expr {$ytop + 1.6}] 0.1
    stub $net $bx [expr {$ytop + 1.6}]
}

# one transistor: sources on even stripes, drains on odd ones
# The generator's own vias and metal2 on the stripes are turned off, because they
# would short the source and drain bars drawn here.
proc mos {name gen x y w l nf d g s b} {
    place $name $gen $x $y w $w l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate 0
    set p [expr {$l + 0.38}]
    set xo [expr {$nf * $p / 2.0}]
    set h [expr {$w / 2.0}]
    set top [expr {$y + $h - 0.1}]
    set bot [expr {$y + max(0.13, $h - 0.7)}]
    set mid [expr {($top + $bot) / 2.0}]
    set dmid [expr {2 * $y - $mid}]

    # source and drain bars
    rect m2 [expr {$x - $xo - 1.6}] $bot [expr {$x + $xo + 0.3}] $top
    rect m2 [expr {$x - $xo - 0.3}] [expr {2 * $y - $top}] [expr {$x + $xo + 1.6}] [expr {2 * $y - $bot}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $xo + $k * $p}]
        if {$k % 2 == 0} {
            sq via1 $xs $mid 0.1
        } else {
            sq via1 $xs $dmid 0.1
        }
    }
    m2stub $s [expr {$x - $xo - 1.4}] $mid
    m2stub $d [expr {$x + $xo + 1.4}] $dmid

    # gate bars over both rows of contacts; a lone 0.13 um contact is below the metal1 minimum area
    set ph [expr {max($l / 2.0 - 0.06, 0.215)}]
    set gy [expr {$y + $h + 0.22}]
    foreach side {1 -1} {
        rect m1 [expr {$x - $xo + $p / 2.0 - $ph}] [expr {$y + $side * ($h + 0.11)}] \
            [expr {$x + $xo - $p / 2.0 + $ph}] [expr {$y + $side * ($h + 0.33)}]
    }
    sq via1 $x $gy 0.1
    rect m2 [expr {$x - 0.15}] [expr {$y + $h + 0.11}] [expr {$x + 0.15}] [expr {$y + $h + 0.95}]
    m3 $g [expr {$x - 0.15}] [expr {$y + $h + 0.55}] [expr {$x + 0.15}] [expr {$y + $h + 0.85}]
    sq via2 $x [expr {$y + $h + 0.7}] 0.1
    stub $g $x [expr {$y + $h + 0.7}]

    ringtie $b [expr {$x - $xo - 0.59}] [expr {$y + $h + 0.51}]
}

# input pair: 20 fingers in pairs that share a drain, ABBA order, one dummy finger at each end
proc pair {x y} {
    set w 10.0
    set l 3.0
    set nf 22
    place MINPN sg13_lv_pmos $x $y w $w l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate 0
    set p [expr {$l + 0.38}]
    set xo [expr {$nf * $p / 2.0}]
    set h [expr {$w / 2.0}]
    set order {A B B A B A A B B A}
    set ph [expr {$l / 2.0 - 0.06}]

    # common source bar in the middle, to the right; the drain bars to the left, one on
    # each side of it, so that each gate bar has one drain bar at the same distance
    set sy $y
    set xy [expr {$y - 2.5}]
    set ny [expr {$y + 2.5}]
    rect m2 [expr {$x - $xo - 0.3}] [expr {$sy - 0.3}] [expr {$x + $xo + 1.6}] [expr {$sy + 0.3}]
    rect m2 [expr {$x - $xo - 1.6}] [expr {$xy - 0.3}] [expr {$x + $xo}] [expr {$xy + 0.3}]
    rect m2 [expr {$x - $xo - 2.6}] [expr {$ny - 0.3}] [expr {$x + $xo}] [expr {$ny + 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $xo + $k * $p}]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            sq via1 $xs $sy 0.1
        } else {
            set unit [lindex $order [expr {$k / 2 - 1}]]
            if {$unit eq "A"} {
                sq via1 $xs $xy 0.1
            } else {
                sq via1 $xs $ny 0.1
            }
        }
    }
    m2stub CS [expr {$x + $xo + 1.4}] $sy
    m2stub X [expr {$x - $xo - 1.4}] $xy
    m2stub DIODE [expr {$x - $xo - 2.4}] $ny

    # gates: A fingers from the top contacts, B fingers from the bottom ones
    set gt [expr {$y + $h + 0.22}]
    set gb [expr {$y - $h - 0.22}]
    rect m2 [expr {$x - $xo + $p}] [expr {$gt - 0.11}] [expr {$x + $xo - $p}] [expr {$gt + 0.11}]
    rect m2 [expr {$x - $xo + $p}] [expr {$gb - 0.11}] [expr {$x + $xo - $p}] [expr {$gb + 0.11}]
    for {set j 1} {$j < $nf - 1} {incr j} {
        set xf [expr {$x - $xo + ($j + 0.5) * $p}]
        set unit [lindex $order [expr {($j - 1) / 2}]]
        if {$unit eq "A"} {
            set yv $gt
        } else {
            set yv $gb
        }
        rect m1 [expr {$xf - 0.3}] [expr {$yv - 0.11}] [expr {$xf + 0.3}] [expr {$yv + 0.11}]
        sq via1 $xf $yv 0.1
    }
    rect m2 [expr {$x - 0.15}] [expr {$gt - 0.11}] [expr {$x + 0.15}] [expr {$y + $h + 0.95}]
    m3 FGP [expr {$x - 0.15}] [expr {$y + $h + 0.55}] [expr {$x + 0.15}] [expr {$y + $h + 0.85}]
    sq via2 $x [expr {$y + $h + 0.7}] 0.1
    stub FGP $x [expr {$y + $h + 0.7}]
    m3 FGN [expr {$x + 1.35}] [expr {$gb - 0.15}] [expr {$x + 1.65}] [expr {$gb + 0.15}]
    sq via2 [expr {$x + 1.5}] $gb 0.1
    stub FGN [expr {$x + 1.5}] $gb

    # dummy gates tied to the outer source stripes
    foreach {xs dir} [list [expr {$x - $xo}] 1 [expr {$x + $xo}] -1] {
        set xe [expr {$xs + $dir * ($p / 2.0 - $ph + 0.25)}]
        rect m1 [expr {min($xs - 0.13 * $dir, $xs + 0.13 * $dir)}] [expr {$y + $h - 0.3}] \
            [expr {max($xs - 0.13 * $dir, $xs + 0.13 * $dir)}] [expr {$y + $h + 0.325}]
        rect m1 [expr {min($xs, $xe)}] [expr {$y + $h + 0.115}] [expr {max($xs, $xe)}] [expr {$y + $h + 0.325}]
    }

    ringtie CS [expr {$x - $xo - 0.59}] [expr {$y + $h + 0.51}]
}

# rppd resistor, w = 1 um
proc rppd {name x y l a b} {
    place $name rppd $x $y w 1 l $l bar 0 guard 1 viasrc 0 viadrn 0 viagate 0
    set h [expr {$l / 2.0}]
    m3 $a [expr {$x - 0.15}] [expr {$y + $h + 0.09}] [expr {$x + 0.15}] [expr {$y + $h + 0.39}]
    sq via2 $x [expr {$y + $h + 0.24}] 0.1
    stub $a $x [expr {$y + $h + 0.24}]
    rect m2 $x [expr {$y - $h - 0.425}] [expr {$x + 1.9}] [expr {$y - $h - 0.055}]
    m3 $b [expr {$x + 1.45}] [expr {$y - $h - 0.39}] [expr {$x + 1.75}] [expr {$y - $h - 0.09}]
    sq via2 [expr {$x + 1.6}] [expr {$y - $h - 0.24}] 0.1
    stub $b [expr {$x + 1.6}] [expr {$y - $h - 0.24}]
    ringtie VSS [expr {$x - 1.14}] [expr {$y + $h + 0.91}]
}

# mim cap painted as the kit's generator draws it
proc mim {x y side} {
    set a [expr {$side / 2.0}]
    rect m5 [expr {$x - $a - 0.6}] [expr {$y - $a - 0.6}] [expr {$x + $a + 0.6}] [expr {$y + $a + 0.6}]
    rect mimcap [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    rect mimcc [expr {$x - $a + 0.2}] [expr {$y - $a + 0.2}] [expr {$x + $a - 0.2}] [expr {$y + $a - 0.2}]
}

# stack from topmetal2 down to metal4
proc drop {x y} {
    rect m6 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    sq via6 $x $y 0.95
    sq via5 $x $y 0.45
    sq via4 $x $y 0.2
}

# capacitor array: 10 x 6 units of 36.45 um, each net point-symmetric about the centre
set unit 36.45
set pitch 38.7
set x0 26.1
set ncol 10
set nrow 6
# the 28 edge units split 14 and 14 between the gates, so both see the same fringe to the dummies
set half {
    {C S A S N C S A S P}
    {A S N S P P S N A S}
    {N C S A P N A S C P}
}
for {set r 0} {$r < $nrow} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        if {$r < 3} {
            set pattern($c,$r) [lindex $half $r $c]
        } else {
            set pattern($c,$r) [lindex $half [expr {5 - $r}] [expr {9 - $c}]]
        }
    }
}
array set topnet {S FGP P FGP A FGN C FGN N FGN}
array set botnet {S XS P REF A XA C XC N REF}
array set strap_dx {XS -13.5 XA -4.5 XC 4.5 REF 13.5 FGP -8.0 FGN 8.0}

set band_bottom [expr {$track_top + 5.0}]
set y0 [expr {$band_bottom + 5.2 + 1.05 + $unit / 2.0 + 0.6}]
set xlast [expr {$x0 + ($ncol - 1) * $pitch}]
set ylast [expr {$y0 + ($nrow - 1) * $pitch}]
set below [expr {$band_bottom - 1.5}]

for {set c 0} {$c < $ncol} {incr c} {
    set xc [expr {$x0 + $c * $pitch}]
    for {set r 0} {$r < $nrow} {incr r} {
        set yc [expr {$y0 + $r * $pitch}]
        set kind $pattern($c,$r)
        mim $xc $yc $unit
        sq via4 [expr {$xc + $strap_dx($botnet($kind))}] $yc 0.6
        sq via6 [expr {$xc + $strap_dx($topnet($kind))}] $yc 0.95
    }

    # plate straps under the column, down to metal3 below the dummy band
    foreach net {XS XA XC REF} {
        set xs [expr {$xc + $strap_dx($net)}]
        rect m4 [expr {$xs - 1.0}] [expr {$below - 0.5}] [expr {$xs + 1.0}] [expr {$ylast + 10.0}]
        m3 $net [expr {$xs - 0.5}] [expr {$track_y($net) - 0.3}] [expr {$xs + 0.5}] [expr {$below + 0.5}]
        reach $net $xs
        sq via3 $xs $below 0.3
        sq via3 $xs $track_y($net) 0.15
    }

    # gate straps over the column, down onto their tracks
    foreach net {FGP FGN} {
        set xs [expr {$xc + $strap_dx($net)}]
        rect m7 [expr {$xs - 1.0}] [expr {$track_y($net) - 1.0}] [expr {$xs + 1.0}] [expr {$ylast + 5.0}]
        drop $xs $track_y($net)
        reach $net $xs
    }

    # dummy band to REF
    sq via4 [expr {$xc + $strap_dx(REF)}] [expr {$band_bottom + 2.6}] 0.6
}

# dummy bands on four sides, plates shorted at the corners
set ul [expr {$x0 - $unit / 2.0 - 6.85}]
set ur [expr {$xlast + $unit / 2.0 + 6.85}]
set vb [expr {$y0 - $unit / 2.0 - 6.85}]
set vt [expr {$ylast + $unit / 2.0 + 6.85}]
rect m5 $ul $vb [expr {$ul + 5.2}] $vt
rect m5 [expr {$ur - 5.2}] $vb $ur $vt
rect m5 $ul $vb $ur [expr {$vb + 5.2}]
rect m5 $ul [expr {$vt - 5.2}] $ur $vt
set ma [expr {$x0 - $unit / 2.0}]
set mb [expr {$xlast + $unit / 2.0}]
set na [expr {$y0 - $unit / 2.0}]
set nb [expr {$ylast + $unit / 2.0}]
foreach {x1 y1 x2 y2} [list \
        [expr {$ul + 0.6}] $na [expr {$ul + 4.6}] $nb \
        [expr {$ur - 4.6}] $na [expr {$ur - 0.6}] $nb \
        $ma [expr {$vb + 0.6}] $mb [expr {$vb + 4.6}] \
        $ma [expr {$vt - 4.6}] $mb [expr {$vt - 0.6}]] {
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
foreach {cx cy sx sy} [list [expr {$ul + 2.6}] [expr {$vb + 2.6}] 1 1 \
        [expr {$ur - 2.6}] [expr {$vb + 2.6}] -1 1 \
        [expr {$ul + 2.6}] [expr {$vt - 2.6}] 1 -1 \
        [expr {$ur - 2.6}] [expr {$vt - 2.6}] -1 -1] {
    set xe [expr {$cx + $sx * 6.0}]
    set ye [expr {$cy + $sy * 6.0}]
    rect m6 [expr {min($cx - 0.825, $xe)}] [expr {$cy - 0.825}] [expr {max($cx + 0.825, $xe)}] [expr {$cy + 0.825}]
    rect m6 [expr {$cx - 0.825}] [expr {min($cy - 0.825, $ye)}] [expr {$cx + 0.825}] [expr {max($cy + 0.825, $ye)}]
    sq via5 $cx $cy 0.45
}

# transistor row: second stage at the left, above the miller cap
set yrow 76.0
set x 2.0
proc next {width} {
    global x
    set x [expr {$x + $width}]
}
next 22.6
mos MSRC sg13_lv_pmos $x $yrow 2 1 30 OUT VBP VDD VDD
set x_src $x
next 22.6
next 1.2
next 6.66
mos MOUT sg13_lv_nmos $x $yrow 9 2 4 OUT X FOOT VSS
set x_out $x
next 6.66
next 1.2
next 2.42
mos MFOOT sg13_lv_nmos $x $yrow 10 0.13 2 FOOT PDB VSS VSS
next 2.42
next 1.2
next 2.2
mos MBAL sg13_lv_nmos $x $yrow 1 0.13 1 X BAL DIODE VSS
next 2.2
next 1.2
next 10.66
mos MLOADP sg13_lv_nmos $x $yrow 8 4 4 X DIODE SRCP VSS
set x_loadp $x
next 10.66
next 1.2
next 10.66
mos MLOADN sg13_lv_nmos $x $yrow 8 4 4 DIODE DIODE SRCN VSS
set x_loadn $x
next 10.66
next 1.2
next 40.0
pair $x $yrow
next 40.0
next 1.5
next 8.8
mos MTAIL sg13_lv_pmos $x $yrow 2 1 10 CS VBP VDD VDD
next 8.8
next 1.2
next 2.2
mos MRSTP sg13_lv_nmos $x $yrow 4 0.13 1 FGP GR VFG VSS
next 2.2
next 1.2
next 2.2
mos MRSTN sg13_lv_nmos $x $yrow 4 0.13 1 FGN GR VFG VSS
next 2.2
set row_end $x

# plate switches below the right half of the row
set ylow 34.0
# the gap puts the plate stubs between the plate straps of the array
set x [expr {$row_end + 4.5}]
foreach {plate sigsrc} {XS INS XA FB XC OTHER} {
    foreach {src} [list REF $sigsrc] {
        if {$src eq "REF"} {
            set gn PR
            set gp PRB
        } else {
            set gn PS
            set gp PSB
        }
        next 2.92
        mos MN${plate}$src sg13_lv_nmos $x $ylow 5 0.13 4 $plate $gn $src VSS
        next [expr {2.92 + 1.2}]
        next 3.94
        mos MP${plate}$src sg13_lv_pmos $x $ylow 5 0.13 8 $plate $gp $src VDD
        next [expr {3.94 + 1.2}]
    }
}
set switch_end $x

# miller cap under the second stage, resistors beside it
set cm 26.0
set cmp [expr {$cm + 2.25}]
set xm [expr {2.0 + $cm / 2.0 + 0.6}]
rect m4 [expr {$xm - 12.0}] [expr {$ylow - 1.0}] [expr {$xm + 2 * $cmp + 3.0}] [expr {$ylow + 1.0}]
rect m7 [expr {$xm - 1.0}] [expr {$ylow - 1.0}] [expr {$xm + 2 * $cmp + $cm / 2.0 + 4.5}] [expr {$ylow + 1.0}]
for {set k 0} {$k < 3} {incr k} {
    set xk [expr {$xm + $k * $cmp}]
    mim $xk $ylow $cm
    sq via4 $xk $ylow 0.6
    sq via6 $xk $ylow 0.95
}
set xd [expr {$xm + 2 * $cmp + $cm / 2.0 + 3.5}]
drop $xd $ylow
m3 MIL [expr {$xd - 0.15}] [expr {$ylow - 0.15}] [expr {$xd + 0.15}] [expr {$ylow + 0.15}]
sq via3 $xd $ylow 0.15
stub MIL $xd $ylow
set xx [expr {$xm + 2 * $cmp + 1.5}]
m3 X [expr {$xx - 0.15}] [expr {$ylow - 0.15}] [expr {$xx + 0.15}] [expr {$ylow + 0.15}]
sq via3 $xx $ylow 0.15
stub X $xx $ylow
rppd RZ [expr {$xd + 4.5}] $ylow 60 OUT MIL
rppd RDEGP [expr {$xd + 14.0}] $ylow 38 SRCP VSS
rppd RDEGN [expr {$xd + 23.0}] $ylow 38 SRCN VSS

# tracks on metal4, each labelled at its left end; ports in the schematic's order
set ports {VDD VSS INS OTHER REF OUT VBP VFG GR PR PRB PS PSB BAL PDB FB}
foreach net $tracks {
    set yt $track_y($net)
    lassign $span($net) a b
    set a [expr {$a - 1.0}]
    set b [expr {$b + 1.0}]
    rect m4 $a [expr {$yt - 0.3}] $b [expr {$yt + 0.3}]
    box values [q [expr {$a + 0.1}]] [q [expr {$yt - 0.2}]] [q [expr {$a + 0.5}]] [q [expr {$yt + 0.2}]]
    label $net center m4
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# m3 shapes of different nets must not touch or come closer than 0.25 um
set errors 0
set n [llength $m3_shapes]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $m3_shapes $i] na ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $m3_shapes $j] nb bx1 by1 bx2 by2
        if {$na eq $nb} continue
        if {$ax1 < $bx2 + 0.25 && $bx1 < $ax2 + 0.25 && $ay1 < $by2 + 0.25 && $by1 < $ay2 + 0.25} {
            puts stderr "m3 clash: $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2)"
            incr errors
        }
    }
}
puts "m3 clashes: $errors"
puts "row ends at [q $row_end], switches end at [q $switch_end], array from [q $ul] to [q $ur], top at [q $vt]"

writeall force
gds write akagate_fgbuf.gds
