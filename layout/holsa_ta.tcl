# HOLSA amplifier layout

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
load holsa_ta
set top holsa_ta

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
proc via3 {x y} {
    V m3 $x $y 0.4
    V m4 $x $y 0.4
    V via3 $x $y 0.16
}
proc place {cell name x y {flip 0}} {
    box position [um $x] [um $y]
    getcell $cell child 0 0
    if {$flip} { sideways }
    identify $name
}
proc port_label {name layer x y} {
    box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# Collect metal2 tracks
# A track is one net at one height. Its ends grow to cover every via put on it, and it is
# painted once the whole block is placed.
array set track {}
proc reach {net x y} {
    global track
    set key "[format %.3f $y] $net"
    if {[info exists track($key)]} {
        lassign $track($key) x0 x1
        set track($key) [list [expr {min($x0,$x)}] [expr {max($x1,$x)}]]
    } else {
        set track($key) [list $x $x]
    }
}
proc tap {net x y} { via1 $x $y ; reach $net $x $y }
# Drop a vertical metal3 line at x onto the net's tracks at heights ys, on down to end if given
proc bus {net x ys {end {}}} {
    foreach y $ys { reach $net $x $y ; via2 $x $y }
    set ys [concat $ys $end]
    R m3 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] \
         [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
}

# Generate the devices
proc mosgen {kind model w l nf} {
    global dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
                  botc 0 viagl 100 viagr 100]
    set dev($kind) [list $cell $nf $l $w [string match pfet* $model]]
}
# Fingers are as wide as the schematic's where the matching allows, so that the extracted
# devices fall in the same model bins. The CMFB units are 3 um, half the schematic's fingers.
mosgen mp  pfet_01v8     16 0.25 1
mosgen mn  nfet_01v8     4 0.25 9
mosgen mpc pfet_01v8_lvt 8 0.5  8
mosgen mnc nfet_01v8     4 0.3  24
mosgen mtl pfet_01v8     4 0.5  2
mosgen ms  pfet_01v8_lvt 3 0.35 1
mosgen mt  nfet_01v8     2 0.5  8
mosgen md  nfet_01v8     2 0.5  1
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 5.3]
set ccell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 28]
load $top
box values 0 0 0 0

# Half width of a device with its ring
proc half {kind} {
    global dev
    lassign $dev($kind) cell nf l
    return [expr {$nf / 2.0 * ($l + 0.29) + 0.87}]
}
# Place one transistor with its diffusion centred on (x, y)
# a and b are the nets of the even and odd source/drain strips; slot holds each net's track
# height in the row, gtop and gbot the gate tracks above and below it. Gate contacts sit on top
# of each finger, except at L = 0.25 um with several fingers, where the generator alternates
# them top and bottom, so both rows get a metal1 bar and a track.
set serial 0
proc mos {kind x y gate a b} {
    global dev slot gtop gbot serial
    lassign $dev($kind) cell nf l w pmos
    set pitch [expr {$l + 0.29}]
    set alt [expr {$nf > 1 && $l < 0.26}]
    set ymid [expr {$alt ? 0 : ($pmos ? -0.18 : -0.155)}]
    place $cell M[incr serial] $x [expr {$y - $ymid}]
    set rail [expr {$pmos ? "vdd" : "vss"}]
    set dummy [expr {$gate eq "dummy"}]
    if {$dummy} { lassign [list $rail $rail $rail] gate a b }
    # Mirror the strip order of odd finger counts on the right half
    if {$nf % 2 && $x > 0} { lassign [list $b $a] a b }

    # Tap the source and drain strips
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf/2.0) * $pitch}]
        tap [expr {$i % 2 ? $b : $a}] $xs [expr {$y + $slot([expr {$i % 2 ? $b : $a}])}]
    }

    # Tie the ring sides to the rail
    set xr [expr {$nf/2.0 * $pitch + 0.57}]
    foreach sx {-1 1} { tap $rail [expr {$x + $sx*$xr}] [expr {$y + $slot($rail)}] }

    # Join the gate pads and take them out
    set ph [expr {max(0.145, ($l - 0.04)/2)}]
    set gap [expr {$pmos ? 0.205 : 0.16}]
    foreach side {1 -1} {
        if {$side < 0 && !$alt} continue
        set xs {}
        for {set j 0} {$j < $nf} {incr j} {
            if {!$alt || ($j % 2) == ($side > 0)} { lappend xs [expr {$x + ($j - ($nf-1)/2.0) * $pitch}] }
        }
        set y0 [expr {$y + $side * ($w/2.0 + $gap)}]
        set y1 [expr {$y0 + $side * 0.23}]
        if {$dummy} {
            R m1 [expr {$x-$xr-0.115}] $y0 [expr {$x+$xr+0.115}] $y1
        } elseif {$gate in [list $a $b]} {
            # Strap a diode's gate pad to its drain strip
            set xd [expr {$x + ($gate eq $a ? -1 : 1) * $pitch/2}]
            R m1 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
            R m1 $x [expr {$y + $side*($w/2.0 - 0.3)}] [expr {$xd + ($xd > $x ? 0.115 : -0.115)}] $y1
        } else {
            R m1 [expr {[tcl::mathfunc::min {*}$xs] - $ph}] $y0 [expr {[tcl::mathfunc::max {*}$xs] + $ph}] $y1
            set yg [expr {$side > 0 ? $gtop($gate) : $gbot($gate)}]
            R m1 [expr {$x-0.145}] $y0 [expr {$x+0.145}] [expr {$yg + $side*0.19}]
            tap $gate $x $yg
        }
    }
}
# Place a row centred on x = 0; each letter of the pattern names a unit's gate, a and b nets
proc row {kind y pitch pattern nets} {
    set n [llength $pattern]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {($k - ($n-1)/2.0) * $pitch}]
        set unit [lindex $pattern $k]
        if {$unit eq "D"} { mos $kind $x $y dummy - - } else { mos $kind $x $y {*}[dict get $nets $unit] }
    }
    return [list [expr {-($n-1)/2.0*$pitch - [half $kind]}] [expr {($n-1)/2.0*$pitch + [half $kind]}]]
}
# Cover a row's PMOS of finger width w with one well, as tall as the generator's
proc nwell {x0 x1 y w} { R nwell $x0 [expr {$y - $w/2.0 - 0.75}] $x1 [expr {$y + $w/2.0 + 1.1}] }

# Place the cascodes (top row)
# P half left of x = 0, M half right of it. Both PMOS cascodes share one well at the centre, with
# the NMOS cascodes outside them. ta_p and ta_n leave the top edge on metal3 at x = -8 and +8.
set ycas 0.0
array set slot {vss -1.4 pc_p -0.7 pc_n -0.7 ta_p 0 ta_n 0 nc_p 0.7 nc_n 0.7 vdd 1.4}
array set gtop [list vbp_cas [expr {$ycas+5.5}] vbn_cas [expr {$ycas+6.1}]]
array set gate [array get gtop]
set xpc [expr {0.3 + [half mpc]}]
set xnc [expr {2*$xpc + 0.3 + [half mnc]}]
mos mpc -$xpc $ycas vbp_cas pc_p ta_p
mos mpc  $xpc $ycas vbp_cas pc_n ta_n
mos mnc -$xnc $ycas vbn_cas nc_p ta_p
mos mnc  $xnc $ycas vbn_cas nc_n ta_n
nwell [expr {-2*$xpc}] [expr {2*$xpc}] $ycas 8
set xta 8.0
set ytop [expr {$ycas + 6.8}]

# Place the CMFB row
# Sense pair and reference in common centroid (R A B R R B A R) with a dummy at each end, the
# tail device split in two halves outside them, then the diode loads and the trim sinks.
set ycm -11.2
array unset slot ; array unset gtop
array set slot {tail -1.2 sense -0.6 vss 0 trim_d 0.6 pc_p 0.6 pc_n 0.6 vdd 1.2}
set k 0
foreach net {ta_p ta_n vref vbp trim_g} { set gtop($net) [expr {$ycm + 5.8 - 0.6*$k}] ; incr k }
array set gate [array get gtop]
lassign [row ms $ycm 2.9 {D R A B R R B A R D} {
    R {vref tail trim_d} A {ta_p tail sense} B {ta_n tail sense}
}] xg0 xg1
set xtl [expr {$xg1 + 0.6 + [half mtl]}]
mos mtl -$xtl $ycm vbp vdd tail
mos mtl  $xtl $ycm vbp vdd tail
set xw [expr {$xtl + [half mtl]}]
nwell -$xw $xw $ycm 4
set xd [expr {$xw + 1.5 + [half md]}]
mos md -$xd $ycm sense vss sense
mos md  $xd $ycm trim_d vss trim_d
set xt [expr {$xd + [half md] + 0.6 + [half mt]}]
mos mt -$xt $ycm trim_g vss pc_p
mos mt  $xt $ycm trim_g vss pc_n

# Place the input rows
# The units of both halves are interleaved with each half's centroid on x = 0, the order is
# mirrored about it with p and n exchanged, and a dummy sits at each end.
set cc {D P N N P N P P N P N N P N P P N D}
set ymp -24.6
array unset slot ; array unset gtop
array set slot {pc_p -0.7 pc_n 0.7 vdd 1.4}
array set gtop [list gp_p [expr {$ymp+10.1}] gp_n [expr {$ymp+9.5}]]
array set gate [array get gtop]
lassign [row mp $ymp 2.9 $cc {P {gp_p vdd pc_p} N {gp_n vdd pc_n}}] x0 x1
nwell $x0 $x1 $ymp 16

# The NMOS inputs have gate contacts above and below, on tracks on both sides of the row.
set ymn -38.0
array unset slot ; array unset gtop
array set slot {nc_p -0.7 vss 0 nc_n 0.7}
array set gtop [list gn_p [expr {$ymn+3.4}] gn_n [expr {$ymn+4.0}]]
array set gbot [list gn_p [expr {$ymn-3.5}] gn_n [expr {$ymn-4.1}]]
row mn $ymn 7.2 $cc {P {gn_p vss nc_p} N {gn_n vss nc_n}}
foreach net {gn_p gn_n} { set gate($net) $gtop($net) ; set gate($net,bot) $gbot($net) }

# Place the bias resistors
# Mirrored about x = 0 with a dummy at each end. The dummies' ends are tied to their own ring in
# local interconnect, so LVS drops them.
set yr -47.4
foreach {name x top bottom} {
    D -7.5 {} {}  RBPp -4.5 {gp_p 3.2} {vbp_in -3.2}  RBNp -1.5 {gn_p 4.1} {vbn_in -4.1}
    RBNn 1.5 {gn_n 4.1} {vbn_in -4.1}  RBPn 4.5 {gp_n 3.2} {vbp_in -3.2}  D 7.5 {} {}
} {
    place $rcell R$name$x $x $yr
    if {$name eq "D"} {
        foreach s {1 -1} { R li [expr {$x-0.2}] [expr {$yr+$s*4.6}] [expr {$x+0.2}] [expr {$yr+$s*5.3}] }
        continue
    }
    foreach end [list $top $bottom] { lassign $end net dy ; tap $net $x [expr {$yr + $dy}] }
}

# Place the coupling capacitors
# Each is two 25 x 28 um units, because the generator stops at 30 um. CCP takes the outer column
# of its half and CCN the inner one, and the M half is flipped. Bottom plates (the rf pin) share
# one metal3 sheet per half, and top plates are joined by metal4 down each column.
set yh(gp) -53.8 ; set yh(gn) -55.1
set yc0 -71.6 ; set yc1 -101.6
foreach side {-1 1} {
    set sfx [expr {$side < 0 ? "p" : "n"}]
    set rf [expr {$side < 0 ? "rfp" : "rfn"}]
    foreach {xc net} [list [expr {$side*42.75}] gp [expr {$side*14.25}] gn] {
        foreach yc [list $yc0 $yc1] { place $ccell C$net$sfx[expr {int($yc)}] $xc $yc [expr {$side > 0}] }
        R m4 [expr {$xc-5}] [expr {$yc1+13.7}] [expr {$xc+5}] [expr {$yc0-13.7}]
        R m4 [expr {$xc-1}] [expr {$yc0+13.7}] [expr {$xc+1}] [expr {$yh($net)+0.4}]
        via3 $xc $yh($net)
    }
    R m3 [expr {$side*56.7}] [expr {$yc1-14.7}] [expr {$side*0.4}] [expr {$yc0+14.7}]
    port_label $rf metal3 [expr {$side*50.0}] [expr {$yc1-14.2}]
}

# Run the buses
# Left of the rows for the P half and the rails, mirrored on the right for the M half. The gate
# buses run on down to metal3 lines that reach the capacitor columns.
foreach side {-1 1} {
    set s [expr {$side < 0 ? "p" : "n"}]
    bus vdd [expr {$side*67.5}] [list [expr {$ycas+1.4}] [expr {$ycm+1.2}] [expr {$ymp+1.4}]]
    bus vss [expr {$side*68.5}] [list [expr {$ycas-1.4}] $ycm $ymn]
    bus pc_$s [expr {$side*69.5}] [list [expr {$ycas-0.7}] [expr {$ycm+0.6}] [expr {$ymp+$side*0.7}]]
    bus nc_$s [expr {$side*70.5}] [list [expr {$ycas+0.7}] [expr {$ymn+$side*0.7}]]
    bus gp_$s [expr {$side*71.5}] [list $gate(gp_$s) [expr {$yr+3.2}]] $yh(gp)
    bus gn_$s [expr {$side*72.5}] [list $gate(gn_$s) $gate(gn_$s,bot) [expr {$yr+4.1}]] $yh(gn)
    foreach net {gp gn} {
        R m3 [expr {$side*($net eq "gp" ? 71.5 : 72.5)}] [expr {$yh($net)-0.3}] \
             [expr {$side*($net eq "gp" ? 42.75 : 14.25)}] [expr {$yh($net)+0.3}]
    }
}

# Bring out ta_p and ta_n
# One metal3 line each, from the CMFB gate track through the cascodes' drain track to the top
# edge, mirror images of each other.
foreach side {-1 1} net {ta_p ta_n} {
    set x [expr {$side*$xta}]
    bus $net $x [list $ycas $gate($net)] $ytop
    port_label $net metal3 $x [expr {$ytop - 0.1}]
}

# Paint the tracks
foreach key [array names track] {
    lassign $key y net
    lassign $track($key) x0 x1
    R m2 [expr {$x0-0.2}] [expr {$y-0.16}] [expr {$x1+0.2}] [expr {$y+0.16}]
}

# Label the ports
foreach net {vbp_cas vbn_cas vref vbp trim_g} { port_label $net metal2 0 $gate($net) }
port_label trim_d metal2 0 [expr {$ycm+0.6}]
port_label vbp_in metal2 0 [expr {$yr-3.2}]
port_label vbn_in metal2 0 [expr {$yr-4.1}]
port_label vdd metal3 -67.5 $ycm
port_label vss metal3 -68.5 $ycm

# Write the GDS
select top cell
puts "holsa_ta bbox (internal units of 5 nm): [box values]"
gds write $out/holsa_ta.gds
quit -noprompt
