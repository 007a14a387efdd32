# HOLSA switched-capacitor core, drawn in Magic (batch):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/holsa_sc_core.tcl
# Writes build/layout/holsa_sc_core.gds. Devices come from the kit's generators (sky130::);
# placement and wires are drawn by hand below. Coordinates are in um.
#
# Plan (see doc/sc_core.md): a 10 x 5 array of 0.25 pF MIM units, 24 working units with a ring of
# dummies; each row holds one capacitor kind of both sides in a common-centroid order. The top
# plates are joined by metal5 tracks over their row, P tracks leave to the left and M tracks to
# the right. The P switches sit left of the array and the M switches right of it, mirrored about
# the array's centre line. The four LO switches sit together above the array's centre, so that
# ta_p and ta_n are two short metal2 tracks. Bottom plates and substrate taps are all on vss.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
load holsa_sc_core
set top holsa_sc_core

proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
# paint a rectangle, corners in any order
proc R {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
# a square contact or via of half-size h centred on (x, y)
proc V {layer x y h} { R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc via1 {x y} {
    R m1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    R m2 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    V via1 $x $y 0.13
}
proc via2 {x y} {
    R m2 [expr {$x-0.2}] [expr {$y-0.16}] [expr {$x+0.2}] [expr {$y+0.16}]
    V via2 $x $y 0.14
}
proc via3 {x y} { V via3 $x $y 0.16 }
proc via4 {x y} { V via4 $x $y 0.59 }
proc place {cell name x y} {
    box position [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}
proc port_label {name layer x y} {
    box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------- devices
# MIM unit: 11.03 um square, 0.25 pF. Its top-plate contact covers the left 30% only, so that a
# via4 can sit on a metal4 pad beside it (Magic does not stack via4 on a MIM contact), and the
# metal5 tracks of other nets cross little metal4 of the plate.
set cunit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 ccov +30]
set vx -2.05 ;# via4 from the unit's origin, just right of the contact's metal4 (which ends at -2.85)
# switches: gate contact on top only, substrate ring with metal1 on its sides
foreach w {4 2 1} {
    set nfet($w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $w l 0.15 botc 0 viagl 100 viagr 100]
}
load $top
box values 0 0 0 0

# ---------------------------------------------------------------- capacitor array
set px 13.0 ;# column pitch
set py 12.1 ;# row pitch
set xa [expr {4.5 * $px}] ;# centre line of the array: P is mirrored into M about it
# rows 1 to 3 (columns 1 to 8); rows 0 and 4 and columns 0 and 9 are dummies
set rows {
    1 {cb_n cb_p cb_p cb_n cb_p cb_n cb_n cb_p}
    2 {bank_a_p bank_b_m bank_a_m bank_b_p bank_b_p bank_a_m bank_b_m bank_a_p}
    3 {x_p x_m x_m x_p x_m x_p x_p x_m}
}
# metal5 track of each net over its row (offset from the row's centre) and its side
array set track {
    x_p {3 3.2 P} x_m {3 -3.2 M}
    bank_a_p {2 4.8 P} bank_a_m {2 1.6 M} bank_b_p {2 -1.6 P} bank_b_m {2 -4.8 M}
    cb_p {1 3.2 P} cb_n {1 -3.2 M}
}
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        place $cunit C_${r}_$c $x $y
        if {$r == 0 || $r == 4 || $c == 0 || $c == 9} {
            # dummy: top plate tied to its own bottom plate (vss)
            R m4 [expr {$x-2.85}] [expr {$y-1.0}] [expr {$x+6.0}] [expr {$y+1.0}]
        } else {
            # via4 up to its net's track, on a metal4 pad that abuts the contact's metal4
            set yv [expr {$y + [lindex $track([lindex [dict get $rows $r] [expr {$c - 1}]]) 1]}]
            R m4 [expr {$x-2.85}] [expr {$yv-0.59}] [expr {$x+$vx}] [expr {$yv+0.59}]
            via4 [expr {$x+$vx}] $yv
        }
    }
}
# one metal3 sheet joins every bottom plate (vss), with a margin for via2 drops
set sx0 -8.945 ; set sx1 [expr {9*$px + 8.945}]
set sy0 -8.215 ; set sy1 [expr {4*$py + 8.215}]
R m3 $sx0 $sy0 $sx1 $sy1

# ---------------------------------------------------------------- switch clusters
# A row of switches at y = 0 on each side, one substrate ring each, at a 2.1 um pitch. Gates go
# up to the control lines (metal2, shared by both sides, under the array), sources and drains
# go down to the net tracks (metal2). Vertical metal3 lines take the nets up to the metal5 tracks.
set pw 2.1 ;# switch pitch
set ctrl {sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b res_b res_b_b}
set j 0
foreach s $ctrl { set yc($s) [expr {3.3 + 0.8 * $j}] ; incr j }
# net tracks below the devices; P names, M is the mirror
array set yt {vss -3.3 x -3.8 bank_a -4.3 bank_b -4.8 cb -5.3 vcm -5.8}
# metal3 line of each net, distance left of the array (P side)
array set xl {x -13.0 bank_a -12.0 bank_b -11.0 cb -10.0}
# device: width, gate, left and right terminal (P side, left to right)
set cluster {
    {1 dump_a_b cb cb}          {2 dump_a cb bank_a}       {2 res_a_b bank_a bank_a}
    {4 res_a vcm bank_a}        {2 sa_b bank_a bank_a}     {4 sa bank_a x}
    {4 sb x bank_b}             {2 sb_b bank_b bank_b}     {4 res_b bank_b vcm}
    {2 res_b_b bank_b bank_b}   {2 dump_b bank_b cb}       {1 dump_b_b cb cb}
}
# body bottom and gate-contact top of each width (from the generator)
array set ybot {4 -2.155 2 -1.155 1 -0.655}
array set ygt  {4 2.235 2 1.235 1 0.735}
array set yring {4 2.605 2 1.605 1 1.105}
set xc0 -38.5 ;# centre of the leftmost P switch

proc mx {side x} { global xa; return [expr {$side eq "P" ? $x : 2*$xa - $x}] }
proc sfx {side net} {
    if {$net in {vcm vss}} { return $net }
    if {$net eq "cb"} { return [expr {$side eq "P" ? "cb_p" : "cb_n"}] }
    return ${net}_[expr {$side eq "P" ? "p" : "m"}]
}
foreach side {P M} {
    set k 0
    foreach d $cluster {
        lassign $d w g nl nr
        set x [mx $side [expr {$xc0 + $pw * $k}]]
        if {$side eq "M"} { lassign [list $nr $nl] nl nr }
        place $nfet($w) S${side}_$k $x 0
        # gate up to its control line
        R m1 [expr {$x-0.145}] [expr {$ygt($w)-0.01}] [expr {$x+0.145}] [expr {$yc($g)+0.19}]
        via1 $x $yc($g)
        # left and right terminals down to their tracks
        foreach n [list $nl $nr] dx {-0.22 0.22} {
            R m1 [expr {$x+$dx-0.115}] [expr {$ybot($w)+0.05}] [expr {$x+$dx+0.115}] [expr {$yt($n)-0.19}]
            via1 [expr {$x+$dx}] $yt($n)
        }
        # ring sides down to vss
        foreach dx {-0.79 0.79} {
            R m1 [expr {$x+$dx-0.115}] [expr {-$yring($w)+0.05}] [expr {$x+$dx+0.115}] [expr {$yt(vss)-0.19}]
            via1 [expr {$x+$dx}] $yt(vss)
        }
        incr k
    }
    set xend [mx $side [expr {$xc0 - 1.2}]]
    # net tracks to their metal3 lines, and up those lines to the metal5 tracks
    foreach n {x bank_a bank_b cb} {
        set xv [mx $side $xl($n)]
        R m2 $xend [expr {$yt($n)-0.16}] [expr {$xv + ($side eq "P" ? 0.2 : -0.2)}] [expr {$yt($n)+0.16}]
        via2 $xv $yt($n)
        set net [sfx $side $n]
        lassign $track($net) row off
        set ym [expr {$row * $py + $off}]
        set ytop [expr {$n eq "x" ? 59.3 : $ym}] ;# x goes on up to the LO row's x track
        R m3 [expr {$xv-0.2}] [expr {$yt($n)-0.2}] [expr {$xv+0.2}] [expr {$ytop+0.2}]
        via3 $xv $ym
        via4 $xv $ym
    }
    # vss track to the metal3 sheet
    set xs [mx $side -8.0]
    R m2 $xend [expr {$yt(vss)-0.16}] [expr {$xs + ($side eq "P" ? 0.3 : -0.3)}] [expr {$yt(vss)+0.16}]
    via2 $xs $yt(vss)
}
# control lines and vcm run from one cluster to the other, under the array
set xw [expr {$xc0 - 1.2}]
set xe [mx M $xw]
foreach s $ctrl { R m2 $xw [expr {$yc($s)-0.16}] $xe [expr {$yc($s)+0.16}] }
R m2 $xw [expr {$yt(vcm)-0.16}] $xe [expr {$yt(vcm)+0.16}]

# metal5 tracks: every track spans the working columns, and the P tracks go on to the left
# lines, the M tracks to the right lines (mirror images, so equal lengths)
foreach net [array names track] {
    lassign $track($net) row off side
    set y [expr {$row * $py + $off}]
    set n [regsub {_(p|m|n)$} $net ""]
    set xv [mx $side $xl($n)]
    set xfar [mx $side [expr {max(8*$px + $vx + 0.8, 2*$xa - $px - $vx + 0.8)}]]
    R m5 [expr {$xv + ($side eq "P" ? -0.8 : 0.8)}] [expr {$y-0.8}] $xfar [expr {$y+0.8}]
}

# ---------------------------------------------------------------- LO switches
# Above the array's centre: P side (x_p) left of the centre line, M side (x_m) right of it.
# ta_p joins Mlo_pp and Mlo_pm, ta_n joins Mlo_np and Mlo_nm: two metal2 tracks of equal length
# over the two inner pairs. Dummies (W = 2, on X) outside them.
set yq 59.5
# device (P side, from the centre line out): width, gate, outer and inner terminal
# Mlo_pp, Mlo_np, Mlo_pp_dummy, Mlo_np_dummy; mirrored they are Mlo_nm, Mlo_pm and their dummies
set lo {
    {4 lo_p x ta_p} {4 lo_n x ta_n} {2 lo_n x x} {2 lo_p x x}
}
array set yqt {ta_p 1.3 x -0.2 ta_n -1.6}
array set yql {lo_p 3.3 lo_n 3.8}
foreach side {P M} {
    set k 0
    foreach d $lo {
        lassign $d w g outer inner
        # mirror: ta_p <-> ta_n, lo unchanged
        if {$side eq "M"} { set inner [string map {ta_p ta_n ta_n ta_p} $inner] }
        set x [mx $side [expr {$xa - $pw/2 - $pw * $k}]]
        place $nfet($w) L${side}_$k $x $yq
        R m1 [expr {$x-0.145}] [expr {$yq+$ygt($w)-0.01}] [expr {$x+0.145}] [expr {$yq+$yql($g)+0.19}]
        via1 $x [expr {$yq+$yql($g)}]
        # outer terminal on x, inner one (towards the centre line) on ta or x
        set dxo [expr {$side eq "P" ? -0.22 : 0.22}]
        via1 [expr {$x+$dxo}] [expr {$yq+$yqt($outer)}]
        via1 [expr {$x-$dxo}] [expr {$yq+$yqt($inner)}]
        foreach dx {-0.79 0.79} {
            R m1 [expr {$x+$dx-0.115}] [expr {$yq-$yring($w)+0.05}] [expr {$x+$dx+0.115}] [expr {$yq-3.3-0.19}]
            via1 [expr {$x+$dx}] [expr {$yq-3.3}]
        }
        incr k
    }
}
# ta_p: from Mlo_pp (P, k=0, inner) to Mlo_pm (M, k=1, inner); ta_n the mirror
set xin0 [expr {$xa - $pw/2 + 0.22}]
set xin1 [expr {$xa - $pw*1.5 + 0.22}]
R m2 [expr {$xin0-0.16}] [expr {$yq+$yqt(ta_p)-0.16}] [expr {2*$xa-$xin1+0.16}] [expr {$yq+$yqt(ta_p)+0.16}]
R m2 [expr {$xin1-0.16}] [expr {$yq+$yqt(ta_n)-0.16}] [expr {2*$xa-$xin0+0.16}] [expr {$yq+$yqt(ta_n)+0.16}]
# x tracks over the outer terminals, out to the x metal3 lines
set xo [expr {$xa - $pw/2 - 0.22 + 0.16}]
R m2 [expr {$xl(x)-0.2}] [expr {$yq+$yqt(x)-0.16}] $xo [expr {$yq+$yqt(x)+0.16}]
R m2 [mx M $xo] [expr {$yq+$yqt(x)-0.16}] [mx M [expr {$xl(x)-0.2}]] [expr {$yq+$yqt(x)+0.16}]
via2 $xl(x) [expr {$yq+$yqt(x)}]
via2 [mx M $xl(x)] [expr {$yq+$yqt(x)}]
# LO lines and the vss track, which drops onto the metal3 sheet
set xq0 [expr {$xa - $pw*3.5 - 1.2}]
foreach g {lo_p lo_n} { R m2 $xq0 [expr {$yq+$yql($g)-0.16}] [mx M $xq0] [expr {$yq+$yql($g)+0.16}] }
R m2 $xq0 [expr {$yq-3.3-0.16}] [mx M $xq0] [expr {$yq-3.3+0.16}]
via2 [expr {$xq0+0.3}] [expr {$yq-3.3}]
via2 [mx M [expr {$xq0+0.3}]] [expr {$yq-3.3}]

# ---------------------------------------------------------------- ports
set xlab [expr {$xw + 0.3}]
foreach s $ctrl { port_label $s metal2 $xlab $yc($s) }
port_label vcm metal2 $xlab $yt(vcm)
port_label ta_p metal2 $xa [expr {$yq+$yqt(ta_p)}]
port_label ta_n metal2 $xa [expr {$yq+$yqt(ta_n)}]
port_label lo_p metal2 $xa [expr {$yq+$yql(lo_p)}]
port_label lo_n metal2 $xa [expr {$yq+$yql(lo_n)}]
port_label cb_p metal3 $xl(cb) 0
port_label cb_n metal3 [mx M $xl(cb)] 0
port_label vss metal3 $xa [expr {$sy0 + 1.0}]

select top cell
puts "holsa_sc_core bbox (internal units of 5 nm): [box values]"
gds write $out/holsa_sc_core.gds
quit -noprompt
