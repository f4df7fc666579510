# Oscillator core layout

drc off
snap internal
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load core -silent
source [file join [file dirname [info script]] rails.tcl]

# fixed range MIM width and height in um, as C13 and C14 in cap_bank.sch. The height stays at
# 5.22 so that the TopMetal1 tabs of the two halves keep their space across the axis.
set cfixw 4.12
set cfixl 5.22

# bank unit MIM width and height in um for groups 0 to 5, as in cap_bank.sch.
# Each width is fitted so that every group switches as much per unit as group 5.
# Groups 2 to 4 lose more to the fixed load on their switch nodes, and groups 0
# and 1 gain from their bus under the rail, which spans a whole row for one or two
# units. Heights stay at 1.9 so that the Metal5 plates keep their wide-metal space
# at the row pitch, and widths are on a 0.01 grid because the generator centres
# the plate on its origin.
set units {{2.13 1.9} {2.00 1.9} {1.95 1.9} {1.90 1.9} {1.85 1.9} {1.84 1.9}}

# drawing primitives, in microns

proc f {value} {return [format %.3f $value]}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box [f $xa]um [f $ya]um [f $xb]um [f $yb]um
    paint $layer
}

proc hbar {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# one cut between metal n and n+1; narrow cuts fit risers at 0.51 um pitch
proc cut {n x y {narrow 0}} {
    switch $n {
        1 {if {$narrow} {pad m1 $x $y 0.26 0.4; pad via1 $x $y 0.2 0.3} else {pad m1 $x $y 0.4 0.5; pad via1 $x $y 0.4 0.4}}
        2 {if {$narrow} {pad via2 $x $y 0.2 0.3} else {pad via2 $x $y 0.4 0.4}}
        3 {if {$narrow} {pad via3 $x $y 0.2 0.3} else {pad via3 $x $y 0.4 0.4}}
        4 {pad via4 $x $y 0.4 0.4; pad m5 $x $y 0.6 0.6}
        5 {pad m5 $x $y 1.0 1.0; pad via5 $x $y 0.9 0.9; pad m6 $x $y 1.64 1.64}
        6 {pad via6 $x $y 2.0 2.0; pad m7 $x $y 2.2 2.2}
    }
}

proc stack {x y from to {narrow 0}} {
    for {set n $from} {$n < $to} {incr n} {cut $n $x $y $narrow}
}

proc pin {name layer x y} {
    box [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# devices: one generated cell per size, placed by its origin

set ::scratch 0
proc device {gen params} {
    box 2000um 2000um 2000um 2000um
    set name scratch[incr ::scratch]
    magic::gencell $gen $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

proc place {def x y {orient {}}} {
    select clear
    getcell $def {*}$orient child 0 0 parent [f $x]um [f $y]um
    select clear
}

# routing channels: one Metal4 track a net, Metal3 risers from each terminal

proc track {channel net y} {set ::track($channel,$net) $y}

proc reach {channel net x} {lappend ::reach($channel,$net) $x}

# several tracks, each given as channel, net and depth below y0
proc tracks_below {y0 list} {
    foreach {channel net depth} $list {track $channel $net [expr {$y0 - $depth}]}
}

# terminal on Metal2 (level 2) or Metal1 (level 1) at (x, y)
proc tap {channel net x y {level 2}} {
    set yt $::track($channel,$net)
    if {$level == 1} {
        cut 1 $x $y 1
        vbar m2 $x $y [expr {$yt > $y ? $y + 0.7 : $y - 0.7}] 0.2
    }
    cut 2 $x $y 1
    vbar m3 $x $y $yt 0.2
    cut 3 $x $yt 1
    reach $channel $net $x
}

proc tracks {} {
    foreach key [array names ::reach] {
        set xs [lsort -real $::reach($key)]
        hbar m4 $::track($key) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
    }
}

# Metal5 trunk joining the same net in several channels
proc trunk {net x channels} {
    set ys {}
    foreach channel $channels {
        set y $::track($channel,$net)
        lappend ys $y
        cut 4 $x $y
        reach $channel $net $x
    }
    set ys [lsort -real $ys]
    vbar m5 $x [lindex $ys 0] [lindex $ys end] 0.6
}

# rppd of 0.5 um width: an end at y plus and minus half, each on a short Metal2 stub to its own
# channel, and the body tap beside it; top, bottom and body are each a channel and a net
proc resistor {def x y half top bottom body} {
    place $def $x $y
    foreach side {1 -1} end [list $top $bottom] {
        set ye [expr {$y + $side * $half}]
        vbar m2 $x $ye [expr {$ye + $side * 0.66}] 0.36
        tap {*}$end $x $ye
    }
    tap {*}$body [expr {$x - 0.81}] $y 1
}

# MOS geometry from the generator: strip pitch, gate pad and guard ring offsets
proc pitch {l} {expr {$l < 0.2 ? 0.51 : 0.88}}
proc strip {l nf x i} {expr {$x + ($i - $nf / 2.0) * [pitch $l]}}
proc gatey {w} {expr {$w / 2.0 + 0.22}}
proc ringx {l nf} {expr {$nf * [pitch $l] / 2.0 + 0.51}}

# MOS: drain and source risers to one channel, gates and guard ring to others.
# Style bar: gates joined by the generator's Metal2 bars (minimum length, w of 1 um or more).
# Style pads: separate gate pads joined on Metal3 (long channel).
# Style m1: no generator vias, gates joined on Metal1 (w under 1 um, where a Metal2 bar
# would sit too close to the strips).
proc mos {style def l w nf x y chsd chg chb drain source gate bulk {orient {}}} {
    place $def $x $y $orient
    set mirror [expr {$orient eq "h" ? -1 : 1}]
    set side [expr {$::track($chg,$gate) > $y ? 1 : -1}]
    set sdside [expr {$::track($chsd,$drain) > $y ? 1 : -1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        set xs [expr {$x + $mirror * ([strip $l $nf 0 $i])}]
        if {$style eq "m1"} {
            set yc [expr {$y + $sdside * 0.03}]
            pad via1 $xs $yc 0.2 0.29
            set ye [expr {$yc + $sdside * 0.7}]
            vbar m2 $xs $yc $ye 0.2
            tap $chsd $net $xs [expr {$ye - $sdside * 0.15}]
        } else {
            tap $chsd $net $xs $y
        }
    }
    set yg [expr {$y + $side * [gatey $w]}]
    set yv [expr {$yg + $side * 0.4}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + $mirror * ($i + 0.5 - $nf / 2.0) * [pitch $l]}]
        if {$style eq "m1"} {
            if {$i > 0} continue
            pad via1 $xg $yg 0.29 0.21
            if {$nf == 1} {hbar m1 [expr {$y - $side * 0.47}] [expr {$xg - 0.3}] [expr {$xg + 0.3}] 0.16}
        }
        if {$style eq "pads" || $i == 0} {
            vbar m2 $xg $yg [expr {$yg + $side * 0.6}] 0.2
            if {$style ne "m1"} {vbar m2 $xg [expr {$y - $side * [gatey $w]}] [expr {$y - $side * ([gatey $w] + 0.6)}] 0.2}
        }
        if {$i == 0} {set first $xg; tap $chg $gate $xg $yv} elseif {$style eq "pads"} {cut 2 $xg $yv 1}
    }
    if {$style eq "pads" && $nf > 1} {hbar m3 $yv $first $xg 0.2}
    tap $chb $bulk [expr {$x - $mirror * [ringx $l $nf]}] $y 1
}

# HBT quad: two facing rows of four between collector channels top and bottom, bases and
# emitters in the channel between the rows; each entry is x, row, collector, base, emitter
proc quad {top middle bottom y0 devices} {
    foreach {x row collector base emitter} $devices {
        set s [expr {$x < 0 ? 1 : -1}]
        if {$row eq "a"} {
            set y [expr {$y0 - 5.7}]; set up 1; set outer $top
            place npn13G2 $x $y [expr {$x < 0 ? {} : {h}}]
        } else {
            set y [expr {$y0 - 16.7}]; set up -1; set outer $bottom
            place npn13G2 $x $y [expr {$x < 0 ? {v} : {180}}]
        }
        vbar m1 $x [expr {$y + $up * 1.1}] [expr {$y + $up * 1.9}] 0.4
        tap $outer $collector $x [expr {$y + $up * 1.75}] 1
        set xb [expr {$x + $s * $up * 0.25}]
        vbar m1 $xb [expr {$y - $up * 1.1}] [expr {$y - $up * 1.9}] 0.4
        tap $middle $base $xb [expr {$y - $up * 1.75}] 1
        tap $middle $emitter [expr {$x - $s * $up * 0.75}] $y
    }
}

# device sizes

puts "core: generating devices"

for {set k 0} {$k < 6} {incr k} {
    lassign [lindex $units $k] w l
    set mim($k) [device sg13g2::cap_cmim [list w $w l $l wmin 1.14 lmin 1.14]]
}
set cfixed [device sg13g2::cap_cmim [list w $cfixw l $cfixl]]
set rbank [device sg13g2::rppd {w 0.5 l 40 bar 0}]
set nmir [device sg13g2::sg13_lv_nmos {w 6 l 0.5 nf 1 guard 1}]
set ntail [device sg13g2::sg13_lv_nmos {w 12 l 0.5 nf 3 guard 1}]
for {set k 0} {$k < 6} {incr k} {
    set n [expr {1 << $k}]
    set swnf($k) [expr {min($n, 8)}]
    set swl($k) [expr {4 * $n / $swnf($k)}]
    set nsw($k) [device sg13g2::sg13_lv_nmos [list w $swl($k) l 0.13 nf $swnf($k) guard 1 conn_gates 1]]
    set pinv($k) [device sg13g2::sg13_lv_pmos [list w $n l 0.13 nf 1 guard 1]]
    if {$k == 0} {
        set ninv($k) [device sg13g2::sg13_lv_nmos {w 0.5 l 0.13 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0}]
    } else {
        set ninv($k) [device sg13g2::sg13_lv_nmos [list w [expr {$n * 0.5}] l 0.13 nf 1 guard 1]]
    }
}
set ngm [device sg13g2::sg13_lv_nmos {w 3.25 l 0.13 nf 8 guard 1 conn_gates 1}]
set nsink [device sg13g2::sg13_lv_nmos {w 32 l 0.5 nf 2 guard 1}]
set nbias [device sg13g2::sg13_lv_nmos {w 8 l 0.5 nf 1 guard 1}]
set pbias [device sg13g2::sg13_lv_pmos {w 8 l 0.5 nf 1 guard 1}]
set nrep [device sg13g2::sg13_lv_nmos {w 3.25 l 0.13 nf 1 guard 1}]
set c16 [device sg13g2::cap_cmim {w 16 l 16}]
set c20 [device sg13g2::cap_cmim {w 20 l 20}]
set ccouple [device sg13g2::cap_cmim {w 10 l 10}]
set rterm [device sg13g2::rppd {w 4 l 1.3 bar 0}]
set rbias [device sg13g2::rppd {w 0.5 l 8 bar 0}]
set rdeg [device sg13g2::rppd {w 16 l 0.6 bar 0}]
set rrep [device sg13g2::rppd {w 0.5 l 2.5 bar 0}]
set rtop [device sg13g2::rppd {w 0.5 l 2 bar 0}]
set rbot [device sg13g2::rppd {w 0.5 l 13 bar 0}]
set rquad [device sg13g2::rppd {w 1 l 3 bar 0}]

# floorplan: tank axis at x = 0, coil side at the top edge y = 0
set xtank 5.25
set xvcc 68.0
set xvss -74.0
set west -78.0

puts "core: oscillator pair and tail"

# tail channels: above the bank across the core, and below the tail on the east side only
track TU emit -24.8
track TU vss -25.6
track TU ib_vco -26.4
track TL ib_vco -46.8
track TL vss -47.6

# oscillator pair: four units a device as an HBT quad, row a under the coil edge.
# emit runs between the two base tracks, a bias track lies beside each base track, and ground
# tracks on both sides of the lower tank tracks keep tank_n off the tail's emit track, so that
# both sides see the same neighbours.
set yp -0.8
tracks_below $yp {
    PT tank_p 0      PT tank_n 0.8
    PQ bias 9.2
    PM base_p 10     PM emit 10.8     PM base_n 11.6   PM bias 12.4
    PV vss 20.3
    PB tank_p 21.1   PB tank_n 21.9   PB vss 22.7
}
quad PT PM PB $yp {
    -12 a tank_p base_p emit   -4 a tank_n base_n emit
      4 a tank_p base_p emit   12 a tank_n base_n emit
    -12 b tank_n base_n emit   -4 b tank_p base_p emit
      4 b tank_n base_n emit   12 b tank_p base_p emit
}
foreach x {-13.5 13.5} {reach PV vss $x; reach PB vss $x}
foreach s {-1 1} net {tank_p tank_n} {
    foreach channel {PT PB} {stack [expr {$s * $xtank}] $::track($channel,$net) 4 7; reach $channel $net [expr {$s * $xtank}]}
}

# emit straight down the axis from its port through the pair to the tail
vbar m3 0 0 $::track(TU,emit) 0.4
foreach channel {PM TU} {cut 3 0 $::track($channel,emit); reach $channel emit 0}

# coupling capacitors beside the pair: the top plate on the near tank rail, the bottom plate
# on the far side's bases
set ycc [expr {$::track(PM,base_n) - 6.4}]
foreach s {-1 1} base {base_n base_p} {
    set x [expr {$s * 21.0}]
    place $ccouple $x $ycc
    vbar m5 $x [expr {$ycc + 5.3}] $::track(PM,$base) 0.6
    cut 4 $x $::track(PM,$base)
    reach PM $base $x
    hbar m6 [expr {$ycc + 1.5}] $x [expr {$s * $xtank}] 1.64
    cut 6 [expr {$s * $xtank}] [expr {$ycc + 1.5}]
}

# base bias resistors, and the divider that sets bias from vcc on the right
set yr [expr {$::track(PM,base_p) - 1.2}]
foreach s {-1 1} base {base_n base_p} {
    set x [expr {$s * 29.0}]
    resistor $rbias $x $yr 4.24 {PQ bias} [list PM $base] {TU vss}
}
trunk bias 33.0 {PQ PM}
set ytop -5.0
place $rtop 36.0 $ytop
vbar m2 36.0 [expr {$ytop + 1.24}] -1.5 0.36
stack 36.0 -1.5 2 7
vbar m2 36.0 [expr {$ytop - 1.24}] [expr {$ytop - 1.9}] 0.36
tap PM bias 36.0 [expr {$ytop - 1.24}]
tap TU vss 35.19 $ytop 1
resistor $rbot 42.0 $yr 6.74 {PM bias} {TU vss} {TU vss}

# bias decoupling on the left: bottom plate to ground, top plate to bias
set xdec -44.0
place $c16 $xdec $yr
vbar m5 $xdec [expr {$yr - 8.3}] $::track(TU,vss) 0.6
cut 4 $xdec $::track(TU,vss)
reach TU vss $xdec
hbar m6 $::track(PM,bias) $xdec -33.0 1.64
stack -33.0 $::track(PM,bias) 4 6
reach PM bias -33.0

# tail on the east side, out of the tank's way: two mirrored three-finger halves with the mirror
# input between them, fed from the pair on the emit track
set xtail 52.0
set yt -36.2
mos pads $ntail 0.5 12 3 [expr {$xtail - 4.5}] $yt TU TL TL vss emit ib_vco vss
mos pads $ntail 0.5 12 3 [expr {$xtail + 4.5}] $yt TU TL TL vss emit ib_vco vss h
mos pads $nmir 0.5 6 1 $xtail $yt TU TL TL ib_vco vss ib_vco vss
trunk ib_vco [expr {$xtail + 9.0}] {TU TL}
trunk vss [expr {$xtail + 10.5}] {TU TL}

puts "core: switched bank"

# inverted codes cross the axis on Metal4 between the tail's tracks and the bank
for {set k 0} {$k < 6} {incr k} {track X code_b$k [expr {-27.2 - 0.8 * $k}]}

# bank: up to four unit MIMs a side and row, each group in its own run of rows, group 5 at the coil
# end. The empty rows let the switches of groups 0 to 2, which are taller than their rows, each stand
# beside a row of their own. A group's bottom plates join a Metal4 bus a side that spans only its own
# rows.
set ybank -34.5
set pitch 3.4
set column 3.4
set rowgroups {5 5 5 5 5 5 5 5 4 4 4 4 3 3 2 - - 1 - 0}
set rows [llength $rowgroups]
set ylast [expr {$ybank - $pitch * ($rows - 1)}]
set xbus 7.7
set xvia 17.7
set xedge 19.0
proc busx {s} {expr {$s * $::xbus}}
proc rowy {r} {expr {$::ybank - $::pitch * $r}}
for {set r 0} {$r < $rows} {incr r} {
    set k [lindex $rowgroups $r]
    if {$k eq "-"} continue
    set group($r) $k
    if {![info exists first($k)]} {set first($k) $r}
    set last($k) $r
}
proc units_in_row {k} {expr {$k == 0 ? 1 : ($k == 1 ? 2 : 4)}}
set placed 0
for {set r 0} {$r < $rows} {incr r} {
    if {![info exists group($r)]} continue
    set y [rowy $r]
    set count [units_in_row $group($r)]
    incr placed $count
    foreach s {-1 1} {
        for {set j 0} {$j < $count} {incr j} {
            set x [expr {$s * ($xtank + $j * $column)}]
            place $mim($group($r)) $x $y
            if {$j > 0} {rect m5 [expr {$x - $s * $column}] [expr {$y - 1.55}] $x [expr {$y + 1.55}]}
        }
        rect m5 [expr {$s * 6.5}] [expr {$y - 0.3}] [expr {$s * $xvia}] [expr {$y + 0.3}]
        cut 4 [expr {$s * $xvia}] $y
    }
}
if {$placed != 63} {error "the bank holds $placed units a side, not 63"}

# Each bus reaches out past the MIMs to cover the substrate under the tank rail's fringe,
# which would otherwise load the tank to ground.
for {set k 0} {$k < 6} {incr k} {
    foreach s {-1 1} {rect m4 [expr {$s * ($xbus - 0.45)}] [expr {[rowy $first($k)] + 1.0}] [expr {$s * $xedge}] [expr {[rowy $last($k)] - 1.0}]}
}

# bias resistors, upright in a column a side beside the bank, group 5 outermost. One end meets the
# group's bus at one of its rows, and the other the inverted code 40.5 um away; the rows are chosen
# so that no Metal2 lead passes another resistor's head.
set resrow {0 19 1 17 2 14 3 12 4 9 5 1}
for {set k 0} {$k < 6} {incr k} {
    set yplate($k) [rowy [dict get $resrow $k]]
    set ycode($k) [expr {$k == 5 ? $yplate($k) - 40.48 : $yplate($k) + 40.48}]
    foreach s {-1 1} {
        set x [expr {$s * (25.0 + 2.5 * $k)}]
        place $rbank $x [expr {($yplate($k) + $ycode($k)) / 2.0}]
        hbar m2 $yplate($k) $x [expr {$s * 18.4}] 0.4
        stack [expr {$s * 18.4}] $yplate($k) 2 4
        set xb [expr {$s * (40.5 + 0.8 * $k)}]
        hbar m2 $ycode($k) $x $xb 0.4
        cut 2 $xb $ycode($k)
    }
}

# bit inverters beside the resistors, left of the axis: one pMOS and one nMOS a group

set y0 [expr {$ybank - 1.0}]
set yp [expr {$y0 - 22.4}]
set yn [expr {$yp - 31.5}]
for {set k 0} {$k < 6} {incr k} {
    track IU code_b$k [expr {$y0 - 0.8 * $k}]
    track IM code$k [expr {$yp - 17.7 - 0.8 * $k}]
    track IL code_b$k [expr {$yn - 9.7 - 0.8 * $k}]
}
track IU vdd [expr {$y0 - 4.8}]
track IL vss [expr {$yn - 14.5}]
for {set k 0} {$k < 6} {incr k} {
    set n [expr {1 << $k}]
    set xc [expr {-47.5 - 4.5 * (5 - $k)}]
    mos bar $pinv($k) 0.13 $n 1 $xc $yp IU IM IU code_b$k vdd code$k vdd
    mos [expr {$k == 0 ? "m1" : "bar"}] $ninv($k) 0.13 [expr {$n * 0.5}] 1 $xc $yn IL IM IL code_b$k vss code$k vss
}

# inverted codes: Metal3 down both sides, from the crossing to the resistors and the inverters
for {set k 0} {$k < 6} {incr k} {
    foreach s {-1 1} {
        set xb [expr {$s * (40.5 + 0.8 * $k)}]
        set ys [list $::track(X,code_b$k) $ycode($k)]
        if {$s < 0} {lappend ys $::track(IU,code_b$k) $::track(IL,code_b$k)}
        vbar m3 $xb [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys] 0.3
        set channels [expr {$s < 0 ? {X IU IL} : {X}}]
        foreach channel $channels {cut 3 $xb $::track($channel,code_b$k); reach $channel code_b$k $xb}
    }
}

# switches: one a group on the axis, sw_a strips to the left bus and sw_b strips to the right,
# stacked from the last row up. Each is centred on a row of its own group where it can be. The
# switches of groups 0 to 2 are taller than their rows, so the stack may push them a little above
# them, and every switch takes stubs only at its own rows inside its fingers.
# Their gates take the codes on Metal4 lines along the axis, fed on Metal3 from the inverters.
# Their guard rings reach ground through the substrate only, which is enough for a static gate.
set codex {-2.0 -1.2 -0.4 0.4 1.2 2.0}
set rh [expr {int(ceil(($ybank - $::track(IM,code5) - $pitch / 2.0 + 0.5) / $pitch))}]
set yfloor [expr {$ylast - 2.67}]
foreach k {0 1 2 3 4 5} {
    set nf $swnf($k)
    set w $swl($k)
    set ideal [rowy [expr {$first($k) + ($last($k) - $first($k)) / 2}]]
    set yc [expr {max($ideal, $yfloor + $w / 2.0 + 0.67)}]
    set yc [expr {ceil($yc * 10.0 - 1e-6) / 10.0}]
    set yfloor [expr {$yc + $w / 2.0 + 0.67 + 2.0}]
    place $nsw($k) 0 $yc

    # strips to the bus at the group's own rows inside the fingers: with several fingers the even
    # strips (sw_a) take a Metal3 stub under the row and the odd strips (sw_b) one over it
    set stubs 0
    for {set r $first($k)} {$r <= $last($k)} {incr r} {
        set y [rowy $r]
        if {$nf == 1} {
            if {abs($y - $yc) > $w / 2.0 - 0.6} continue
            cut 2 -0.255 $y 1
            hbar m3 $y -0.255 [busx -1] 0.3
            cut 3 [busx -1] $y
            cut 2 0.255 $y 1
            hbar m3 $y 0.255 [busx 1] 0.3
            cut 3 [busx 1] $y
        } else {
            if {abs($y - $yc) > $w / 2.0 - 1.2} continue
            set ya [expr {$y - 0.6}]
            set yb [expr {$y + 0.6}]
            for {set i 0} {$i <= $nf} {incr i} {cut 2 [strip 0.13 $nf 0 $i] [expr {$i % 2 == 0 ? $ya : $yb}] 1}
            hbar m3 $ya [strip 0.13 $nf 0 $nf] [busx -1] 0.3
            cut 3 [busx -1] $ya
            hbar m3 $yb [strip 0.13 $nf 0 1] [busx 1] 0.3
            cut 3 [busx 1] $yb
        }
        incr stubs
    }
    if {$stubs == 0} {error "switch $k at $yc reaches none of its rows"}

    # code from the inverter track down the left side, across on Metal3 and along the axis
    set xk [expr {-(20.0 + 0.8 * $k)}]
    set yh [expr {[rowy [expr {$rh + $k}]] - $pitch / 2.0}]
    set xa [lindex $codex $k]
    vbar m3 $xk $::track(IM,code$k) $yh 0.3
    cut 3 $xk $::track(IM,code$k)
    reach IM code$k $xk
    hbar m3 $yh $xk $xa 0.3
    cut 3 $xa $yh
    set side [expr {$yh > $yc ? 1 : -1}]
    set xg [expr {$nf == 1 ? 0 : -0.255}]
    set yg [expr {$yc + $side * ($w / 2.0 + 0.22)}]
    set ys [expr {$yg + $side * 0.8}]
    vbar m2 $xg $yg [expr {$ys + $side * 0.1}] 0.2
    vbar m2 $xg [expr {$yc - $side * ($w / 2.0 + 0.22)}] [expr {$yc - $side * ($w / 2.0 + 0.82)}] 0.2
    hbar m2 $ys $xg $xa 0.4
    stack $xa $ys 2 4
    vbar m4 $xa $yh $ys 0.3
    puts "core: switch $k at [f $yc], gate at [f $ys], code across at [f $yh]"
}

# fixed range MIM in two mirrored halves; each bottom plate crosses the axis to the far rail
set yfix [expr {$ylast - 3.4 - $cfixl / 2.0}]
# The TopMetal1 tabs stay inside the far plate's edge, and their vias sit apart on either
# side of the axis, because a small plate leaves less than two tab widths and a space.
set tab [expr {min(2.0, $cfixl / 2.0 - 1.02)}]
foreach s {-1 1} {
    set x [expr {$s * $xtank}]
    set ytab [expr {$yfix - $s * $tab}]
    place $cfixed $x $yfix
    hbar m5 $ytab [expr {$s * ($xtank - $cfixw / 2.0)}] [expr {-$s * 1.2}] 0.6
    cut 5 [expr {-$s * 1.2}] $ytab
    hbar m6 $ytab [expr {-$s * 1.2}] [expr {-$s * ($xtank - $cfixw / 2.0 + 0.5)}] 1.64
}

# tank rails: TopMetal2 from the coil edge past the tail's tracks, a TopMetal1 plate over the bank,
# and TopMetal1 on down past the fixed range to the doubler; each piece is x from, x to, layer
# thickness and sheet resistance
set rail(top) [list 4.25 7.25 3.0 0.011]
set rail(bank) [list 4.43 16.9 2.0 0.018]
set rail(low) [list 4.43 8.0 2.0 0.018]
set ytr [expr {$ybank + 2.5}]
set ybb [expr {$ylast - 1.7}]
foreach s {-1 1} {
    lassign $rail(top) xa xb
    rect m7 [expr {$s * $xa}] 0 [expr {$s * $xb}] [expr {$ytr - 2.6}]
    foreach y [list [expr {$ytr + 1.3}] [expr {$ytr - 1.3}]] {cut 6 [expr {$s * 5.75}] $y}
    lassign $rail(bank) xa xb
    rect m6 [expr {$s * $xa}] [expr {$ytr + 2.6}] [expr {$s * $xb}] $ybb
}

puts "core: doubler"

# doubler quad: two facing rows, each device split in two units on a common centroid

set yd [expr {$yfix - $cfixl / 2.0 - 3.2}]

tracks_below $yd {
    QT tank_p 0      QT tank_n 0.8
    QM base_p 10     QM base_n 10.8   QM emit_p 11.6   QM emit_n 12.4
    QB tank_p 21.1   QB tank_n 21.9
}
quad QT QM QB $yd {
    -12 a tank_p base_p emit_p   -4 a tank_p base_n emit_n
      4 a tank_n base_p emit_n   12 a tank_n base_n emit_p
    -12 b tank_n base_n emit_p   -4 b tank_n base_p emit_n
      4 b tank_p base_n emit_n   12 b tank_p base_p emit_p
}

# tank rails down to the quad
foreach s {-1 1} net {tank_p tank_n} {
    set x [expr {$s * $xtank}]
    lassign $rail(low) xa xb
    rect m6 [expr {$s * $xa}] $ybb [expr {$s * $xb}] [expr {$::track(QB,$net) - 0.82}]
    foreach channel {QT QB} {stack $x $::track($channel,$net) 4 6; reach $channel $net $x}
}

# Print the loop inductance and the series resistance a side of each rail segment, from the
# coil's ports to the pair's collectors, on to the bank's capacitance centroid and on to the
# doubler's collectors. Magic extracts neither, so spice/core_split.spice carries these figures.
proc centre {channels} {
    set sum 0.0
    foreach channel $channels {foreach net {tank_p tank_n} {set sum [expr {$sum + $::track($channel,$net)}]}}
    expr {$sum / (2.0 * [llength $channels])}
}
set area 0.0
set moment 0.0
for {set r 0} {$r < $rows} {incr r} {
    if {![info exists group($r)]} continue
    lassign [lindex $units $group($r)] w l
    set a [expr {[units_in_row $group($r)] * $w * $l}]
    set area [expr {$area + $a}]
    set moment [expr {$moment + $a * [rowy $r]}]
}
set area [expr {$area + $cfixw * $cfixl}]
set moment [expr {$moment + $cfixw * $cfixl * $yfix}]
set points [list 0.0 [centre {PT PB}] [expr {$moment / $area}] [centre {QT QB}]]
set pieces [list [list 0.0 $ytr {*}$rail(top)] [list $ytr $ybb {*}$rail(bank)] [list $ybb -1e9 {*}$rail(low)]]
set total 0.0
foreach segment {"coil to pair" "pair to bank" "bank to doubler"} ya [lrange $points 0 end-1] yb [lrange $points 1 end] {
    set loop 0.0
    set ohm 0.0
    foreach piece $pieces {
        lassign $piece top bottom xa xb thickness sheet
        set length [expr {min($ya, $top) - max($yb, $bottom)}]
        if {$length <= 0} continue
        set loop [expr {$loop + [rail_loop_ph $length [expr {$xb - $xa}] $thickness [expr {$xa + $xb}]]}]
        set ohm [expr {$ohm + [rail_ohm $length [expr {$xb - $xa}] $sheet]}]
    }
    set total [expr {$total + $loop}]
    puts [format "core: rail %s, y %.1f to %.1f um: %.1f pH loop, %.1f pH and %.3f ohm a side" $segment $ya $yb $loop [expr {$loop / 2}] $ohm]
}
puts [format "core: rails %.1f pH loop in all" $total]

# lower pair, sinks and degeneration

set yg [expr {$yd - 30}]
track GU emit_p [expr {$yd - 24}]
track GU emit_n [expr {$yd - 24.8}]
track GU source_p [expr {$yd - 25.6}]
track GU source_n [expr {$yd - 26.4}]
track GU vss [expr {$yd - 27.2}]
set gl {gate_p gate_n base_p base_n ib_dbl vss bias_pmos vcc bias_gate bias_quad replica}
set i 0
foreach net $gl {track GL $net [expr {$yd - 35.6 - 0.8 * $i}]; track RL $net [expr {$yd - 55.6 - 0.8 * $i}]; incr i}
mos bar $ngm 0.13 3.25 8 -6.0 $yg GU GL GL emit_p source_p gate_p vss
mos bar $ngm 0.13 3.25 8 6.0 $yg GU GL GL emit_n source_n gate_n vss h
# sinks: two long fingers each, hanging below the pair's row into the bias channel
mos pads $nsink 0.5 32 2 -14.5 [expr {$yg - 11.0}] GU GL GL source_p vss ib_dbl vss
mos pads $nsink 0.5 32 2 14.5 [expr {$yg - 11.0}] GU GL GL source_n vss ib_dbl vss h
place $rdeg 0 $yg 90
tap GU source_p -0.54 $yg
tap GU source_n 0.54 $yg
tap GL vss -1.29 $yg 1

# quad nets down the sides to the lower pair and the coupling capacitors
trunk emit_p -20.0 {QM GU}
trunk emit_n 20.0 {QM GU}
trunk base_p -22.0 {QM GL RL}
trunk base_n 22.0 {QM GL RL}

# bias resistors and bias generator
set yr [expr {$yd - 49.6}]
foreach {x net top} {-24 bias_quad base_p -20.5 bias_gate gate_p 20.5 bias_gate gate_n 24 bias_quad base_n} {
    resistor $rbias $x $yr 4.24 [list GL $top] [list RL $net] {RL vss}
}
mos pads $nbias 0.5 8 1 -31.0 $yr GL RL RL ib_dbl vss ib_dbl vss
mos pads $nbias 0.5 8 1 -35.0 $yr GL RL RL bias_pmos vss ib_dbl vss
mos pads $nbias 0.5 8 1 -39.0 $yr GL RL RL bias_quad vss ib_dbl vss
mos bar $nrep 0.13 3.25 1 -43.0 $yr GL RL RL bias_gate replica bias_gate vss
mos pads $pbias 0.5 8 1 31.0 $yr GL RL RL bias_pmos vcc bias_pmos vcc
mos pads $pbias 0.5 8 1 35.5 $yr GL RL RL bias_gate vcc bias_pmos vcc
resistor $rrep 40.0 $yr 1.49 {GL replica} {RL vss} {RL vss}
place $rquad 44.0 $yr
tap GL vcc 44.0 [expr {$yr + 1.74}]
tap RL bias_quad 44.0 [expr {$yr - 1.74}]
tap RL vss 42.96 $yr 1
foreach net {gate_p gate_n bias_gate bias_quad ib_dbl vcc bias_pmos replica} x {-26.0 26.0 -47.0 47.0 -49.0 49.0 51.0 53.0} {
    trunk $net $x {GL RL}
}

# coupling and decoupling capacitors, reference termination at the bottom edge

set yc [expr {$yd - 77.6}]
set yterm [expr {$yd - 93.6}]
set south [expr {$yd - 97.1}]
track BT vss [expr {$yd - 89.6}]
foreach {x def net} {-32 c16 base_p -12 c16 gate_p 12 c16 gate_n 32 c16 base_n -54 c20 vss 54 c20 vss} {
    place [set $def] $x $yc
    set half [expr {$def eq "c16" ? 8.6 : 10.6}]
    set xtab [expr {$def eq "c16" ? $x : $x - 4.0 * ($x < 0 ? 1 : -1)}]
    vbar m5 $xtab [expr {$yc + $half - 0.3}] $::track(RL,$net) 0.6
    cut 4 $xtab $::track(RL,$net)
    reach RL $net $xtab
}
foreach {x net} {-54 bias_gate 54 bias_quad} {
    vbar m6 $x $yc [expr {$yc + 12.0}] 1.64
    cut 5 $x [expr {$yc + 12.0}]
    vbar m5 $x [expr {$yc + 12.0}] $::track(RL,$net) 0.6
    cut 4 $x $::track(RL,$net)
    reach RL $net $x
}
place $rterm 0 $yterm 90
tap BT vss -1.64 [expr {$yterm + 1.5}] 1
foreach s {-1 1} net {ref_p ref_n} {
    foreach x {12 32} {vbar m6 [expr {$s * $x}] $yc [expr {$yc - 12.0}] 1.64}
    hbar m6 [expr {$yc - 12.0}] [expr {$s * 32.82}] [expr {$s * 11.18}] 1.64
    vbar m6 [expr {$s * 12}] [expr {$yc - 12.0}] $south 1.64
    hbar m2 $yterm [expr {$s * 0.9}] [expr {$s * 12}] 0.4
    stack [expr {$s * 12}] $yterm 2 6
    pin $net m6 [expr {$s * 12}] [expr {$south + 0.5}]
}

# supplies: ground spine on the west side, vcc down both outer edges from the coil edge

trunk vss $xvss {PV PB TU IL GU GL RL BT}
foreach s {-1 1} {
    set x [expr {$s * $xvcc}]
    hbar m7 -1.5 [expr {$s * 10.0}] [expr {$x + $s}] 2.0
    vbar m7 $x -0.5 $::track(GL,vcc) 2.0
    stack $x $::track(GL,vcc) 4 7
    reach GL vcc $x
    pin vcc m7 [expr {$s * 10.0}] -1.5
}

# ports
foreach s {-1 1} net {tank_p tank_n} {pin $net m7 [expr {$s * $xtank}] -0.5}
pin emit m3 0 -0.3
foreach {net channel} {vdd IU ib_vco TU code0 IM code1 IM code2 IM code3 IM code4 IM code5 IM ib_dbl GL} {
    set y $::track($channel,$net)
    hbar m4 $y $west [expr {$west + 1.0}] 0.4
    reach $channel $net $west
    pin $net m4 [expr {$west + 0.3}] $y
}
tracks
pin vss m5 $xvss $::track(BT,vss)

# write the cell
puts "core: writing core.gds"
select top cell
save core
gds write core.gds
quit -noprompt
