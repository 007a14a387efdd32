# HOLSA output followers

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
load holsa_sf_buffer
set top holsa_sf_buffer

# define the drawing helpers, coordinates in um
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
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
# run metal1 from y0 to the track at yt and drop a via1 there
proc drop {x y0 yt} {
    R m1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] $yt
    via1 $x $yt
}
# draw a horizontal metal2 track of width w
proc track {x1 x2 y w} { R m2 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
# join two tracks with a metal3 strap, two via2 at each end
proc strap {x ya yb} {
    R m3 [expr {$x-0.6}] [expr {min($ya,$yb)-0.4}] [expr {$x+0.6}] [expr {max($ya,$yb)+0.4}]
    foreach y [list $ya $yb] { foreach dx {-0.3 0.3} { via2 [expr {$x+$dx}] $y } }
}
# draw a substrate tap strip with metal1 on top
proc ptap {x1 x2 y} {
    R psd $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    R psc [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    R li [expr {$x1+0.12}] [expr {$y-0.17}] [expr {$x2-0.12}] [expr {$y+0.17}]
    R mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    R m1 [expr {$x1+0.2}] [expr {$y-0.2}] [expr {$x2-0.2}] [expr {$y+0.2}]
}

# make the devices
# Follower parts and their end dummies have gate contacts below only, the current-source strip
# above only, so the source and drain columns can all leave towards the channel between the rows.
set part [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 0.35 nf 10 topc 0 botc 1 viagl 100 viagr 100]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 0.35 nf 2 topc 0 botc 1 viagl 100 viagr 100]
set strip [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 4 l 0.5 nf 34 topc 1 botc 0 viagl 100 viagr 100]
load $top
box values 0 0 0 0
puts "holsa_sf_buffer: devices made"

# set the floorplan
set fp 0.64   ;# follower finger pitch
set sp 0.79   ;# current-source finger pitch
set ys 12.4   ;# current-source row centre; the follower row is centred on y = 0
set pitch 9.5 ;# follower island pitch, nwell spacing 1.43
set xd 40.2   ;# end dummies
set xv 43.0   ;# vss straps
# place the channel tracks, bottom to top
array set yt {vss 3.4 outn_f 4.5 outp_f 5.6 outn_s 6.7 outp_s 7.8 vdd 8.9}
set yin(inp) -3.6
set yin(inn) -5.1
set yvb [expr {$ys + 3.6}]
set ytap_lo -6.2
set ytap_hi [expr {$ys + 4.7}]

# place the follower row
# Each follower part sits in its own n-well, tied to its own source, in the order A B B A A B B A
# (A = Mfol_p, B = Mfol_n). Even columns are the source, odd ones the drain (vss).
set order {p n n p p n n p}
for {set k 0} {$k < 8} {incr k} {
    set side [lindex $order $k]
    set x0 [expr {($k - 3.5) * $pitch}]
    place $part F_$k $x0 0
    for {set j 0} {$j <= 10} {incr j} {
        set x [expr {$x0 - 3.2 + $fp * $j}]
        if {$j % 2 == 0} { drop $x 2.0 $yt(out${side}_f) } else { drop $x 2.0 $yt(vss) }
    }
    foreach dx {-3.77 3.77} { drop [expr {$x0 + $dx}] 2.5 $yt(out${side}_f) }
    # join the gates and take them down to the input track
    R m1 [expr {$x0-3.035}] -2.255 [expr {$x0+3.035}] -2.025
    foreach dx {-1.6 1.6} {
        set x [expr {$x0 + $dx}]
        R m1 [expr {$x-0.13}] -2.255 [expr {$x+0.13}] $yin(in$side)
        via1 $x $yin(in$side)
    }
}

# place the end dummies
# Every terminal and the well of a dummy go to vss, the nearest track, so LVS drops them as
# shorted devices.
foreach x0 [list -$xd $xd] {
    place $dummy D_[expr {$x0 < 0 ? "w" : "e"}] $x0 0
    foreach dx {-0.64 0 0.64} { drop [expr {$x0 + $dx}] 2.0 $yt(vss) }
    foreach dx {-1.21 1.21} { drop [expr {$x0 + $dx}] 2.5 $yt(vss) }
    R m1 [expr {$x0-0.475}] -2.255 [expr {$x0+0.475}] -2.025
    R m1 [expr {$x0-0.115}] -2.255 [expr {$x0+0.115}] -1.7
}
puts "holsa_sf_buffer: follower row placed"

# place the current-source strip
# One strip in the vdd well: fingers 5 to 28 are Msrc_p and Msrc_n, fingers 0 to 4 and 29 to 33
# are dummies. Odd columns are vdd, and of the 16 drain columns between them the outer two at
# each end (d) are vdd too, which leaves the pattern B A A B B A A B B A A B in the middle.
place $strip S 0 $ys
set drains {d d n p p n n p p n n p p n d d}
for {set j 0} {$j <= 34} {incr j} {
    set x [expr {-13.43 + $sp * $j}]
    set side [expr {$j % 2 == 0 && $j > 0 && $j < 34 ? [lindex $drains [expr {$j/2 - 1}]] : "d"}]
    if {$side eq "d"} {
        drop $x [expr {$ys - 2.0}] $yt(vdd)
    } else {
        drop $x [expr {$ys - 2.0}] $yt(out${side}_s)
    }
}
foreach x {-14.0 14.0} { drop $x [expr {$ys - 2.5}] $yt(vdd) }

# take the active gates to vb_sf
set g5 [expr {-13.43 + $sp * 5.5}]
set g28 [expr {-13.43 + $sp * 28.5}]
R m1 [expr {$g5-0.155}] [expr {$ys+2.025}] [expr {$g28+0.155}] [expr {$ys+2.255}]
foreach x [list $g5 -3.555 3.555 $g28] {
    R m1 [expr {$x-0.13}] [expr {$ys+2.025}] [expr {$x+0.13}] $yvb
    via1 $x $yvb
}

# tie the dummy gates to their outer vdd column
# The bar stays at the gate contacts' height, because lower down it would come within 0.125 um
# of the metal1 on column 5.
foreach x {-13.43 13.43} {
    set xp [expr {$x < 0 ? $x + $sp * 0.5 : $x - $sp * 0.5}]
    set xg [expr {$x < 0 ? $x + $sp * 4.5 : $x - $sp * 4.5}]
    R m1 [expr {min($x, $xp) - 0.115}] [expr {$ys+1.7}] [expr {max($x, $xp) + 0.115}] [expr {$ys+2.255}]
    R m1 [expr {min($xp, $xg) - 0.155}] [expr {$ys+2.025}] [expr {max($xp, $xg) + 0.155}] [expr {$ys+2.255}]
}
puts "holsa_sf_buffer: current-source strip placed"

# draw the tracks
track -43.7 43.7 $yt(vss) 0.8
foreach n {outp_f outn_f} { track -37.3 37.3 $yt($n) 0.8 }
foreach n {outp_s outn_s} { track -13.0 13.0 $yt($n) 0.8 }
track -14.3 14.3 $yt(vdd) 0.8
foreach n {inp inn} { track -37.3 37.3 $yin($n) 0.5 }
track -12.6 12.6 $yvb 0.5

# join the output tracks
# Each output has two metal3 straps, placed symmetrically about the centre line, from its
# current-source track to its follower track, so outp and outn get the same track and strap lengths.
foreach x {-9.0 9.0} { strap $x $yt(outp_s) $yt(outp_f) }
foreach x {-3.0 3.0} { strap $x $yt(outn_s) $yt(outn_f) }

# tie the substrate and the vss track together
foreach y [list $ytap_lo $ytap_hi] { ptap -44.0 44.0 $y }
foreach x [list -$xv $xv] {
    R m3 [expr {$x-0.6}] [expr {$ytap_lo-0.4}] [expr {$x+0.6}] [expr {$ytap_hi+0.4}]
    foreach y [list $ytap_lo $ytap_hi] { foreach dx {-0.3 0.3} { via1 [expr {$x+$dx}] $y } }
    foreach y [list $ytap_lo $yt(vss) $ytap_hi] { foreach dx {-0.3 0.3} { via2 [expr {$x+$dx}] $y } }
}

# label the ports
port_label inp metal2 -36.5 $yin(inp)
port_label inn metal2 -36.5 $yin(inn)
port_label outp metal3 -9.0 [expr {($yt(outp_s)+$yt(outp_f))/2}]
port_label outn metal3 -3.0 [expr {($yt(outn_s)+$yt(outn_f))/2}]
port_label vb_sf metal2 -12.0 $yvb
port_label vdd metal2 -13.8 $yt(vdd)
port_label vss metal3 -$xv 0

select top cell
puts "holsa_sf_buffer bbox (internal units of 5 nm): [box values]"
gds write $out/holsa_sf_buffer.gds
quit -noprompt
