# Comparator layout

file mkdir build/layout/comparator
cd build/layout/comparator
foreach old [glob -nocomplain *.mag] { file delete $old }
load comparator -silent
snap internal

# Place a kit device with its channel centred on (x, y)
proc device {name type x y contacts args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set w [dict get $args w]
    switch $contacts {
        top    {set cy [expr {$y1 - $w / 2.0 - 0.37}]}
        bottom {set cy [expr {$y0 + $w / 2.0 + 0.37}]}
        default {set cy [expr {($y0 + $y1) / 2.0}]}
    }
    set cx [expr {($x0 + $x1) / 2.0}]
    move to [format %.3fum [expr {$x0 + $x - $cx}]] [format %.3fum [expr {$y0 + $y - $cy}]]
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - 0.1}] [expr {$y - $h}] [expr {max($x0, $x1) + 0.1}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - 0.1}] [expr {$x + $h}] [expr {max($y0, $y1) + 0.1}]
}

# Draw a via with its metal ends stretched along v (vertical) or h
proc via {level x y {lower v} {upper v}} {
    set metals {{} {metal1 metal2} {metal2 metal3} {metal3 metal4} {metal4 metal5}}
    lassign [lindex $metals $level] bottom top
    foreach layer [list $bottom $top] dir [list $lower $upper] {
        set side [expr {$layer eq "metal1" ? 0.105 : 0.1}]
        if {$dir eq "v"} {
            rect $layer [expr {$x - $side}] [expr {$y - 0.145}] [expr {$x + $side}] [expr {$y + 0.145}]
        } else {
            rect $layer [expr {$x - 0.145}] [expr {$y - $side}] [expr {$x + 0.145}] [expr {$y + $side}]
        }
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make $index
}

# Set the rows
set width 6.3
set yTail 0.9
set yQ2 2.95
set yQ1 7.3
set yN 9.15
set yP 10.75
set yVdd 11.8
set yPL 12.75
set yNL 14.8
set yVss 15.75

# Set the channel tracks between the input rows
set yInLow 4.45
set yInHigh 5.0
set yXLow 5.52
set yXHigh 6.07

# Set the cross-coupling, clock and logic tracks
set yCrossA [expr {$yN + 0.6}]
set yCrossB [expr {$yN + 1.1}]
set yClkFeed [expr {$yP - 0.47}]
set yIn 13.3
set yBit 13.8
set yBitb 14.27

# Set the columns
set xLatch 1.2
set xReset 2.95
set xClk 3.9
set xTrim 2.2
set xSpine 2.8
set xStrap 6.0
set xInv1 1.65
set xInv2 2.75
set xKeep 3.95
set xSet 5.05

# Stack via1 and via2 with a metal2 pad long enough for its minimum area
proc stack12 {x y padLow padHigh} {
    via 1 $x $y h v
    via 2 $x $y v h
    rect metal2 [expr {$x - 0.1}] $padLow [expr {$x + 0.1}] $padHigh
}

puts "comparator: drawing rails and devices"

# Draw the rails and taps
rect metal1 -$width -0.4 $width 0.4
rect psd [expr {-$width + 0.3}] -0.15 [expr {$width - 0.3}] 0.15
rect psc [expr {-$width + 0.4}] -0.08 [expr {$width - 0.4}] 0.08
rect metal1 -$width [expr {$yVss - 0.4}] $width [expr {$yVss + 0.4}]
rect psd [expr {-$width + 0.3}] [expr {$yVss - 0.15}] [expr {$width - 0.3}] [expr {$yVss + 0.15}]
rect psc [expr {-$width + 0.4}] [expr {$yVss - 0.08}] [expr {$width - 0.4}] [expr {$yVss + 0.08}]
rect nwell -5.8 [expr {$yP - 0.6}] 5.8 [expr {$yPL + 0.65}]
rect metal1 -$width [expr {$yVdd - 0.4}] $width [expr {$yVdd + 0.4}]
rect nsd -5.5 [expr {$yVdd - 0.15}] 5.5 [expr {$yVdd + 0.15}]
rect nsc -5.4 [expr {$yVdd - 0.08}] 5.4 [expr {$yVdd + 0.08}]

# Join the ground rails at both edges
foreach s {-1 1} {
    set x [expr {$s * $xStrap}]
    vwire metal2 $x 0 $yVss 0.4
    foreach y [list -0.22 0.22 [expr {$yVss - 0.22}] [expr {$yVss + 0.22}]] {
        via 1 $x $y
    }
}

# Place the tail switch
device XMNt sg13_lv_nmos 0 $yTail top w 0.5 l 0.13 nf 2 conn_gates 1 topc 1 botc 0
foreach s {-1 1} {
    rect metal1 [expr {$s * 0.51 - 0.13}] 0.4 [expr {$s * 0.51 + 0.13}] $yTail
}

# Place the input quad, each half split across both rows
device XMNq2 sg13_lv_nmos 0 $yQ2 top w 2 l 0.5 nf 2 topc 1 botc 0
device XMNq1 sg13_lv_nmos 0 $yQ1 bottom w 2 l 0.5 nf 2 topc 0 botc 1

# Place the dummies and tie them to the ground spines
foreach s {-1 1} side {left right} {
    set x [expr {$s * 1.88}]
    device XMNd${side}2 sg13_lv_nmos $x $yQ2 top w 2 l 0.5 nf 1 topc 1 botc 0
    device XMNd${side}1 sg13_lv_nmos $x $yQ1 bottom w 2 l 0.5 nf 1 topc 0 botc 1
    rect metal1 [expr {$x - 0.57}] [expr {$yQ2 + 0.9}] [expr {$x + 0.57}] [expr {$yQ2 + 1.3}]
    rect metal1 [expr {$x - 0.57}] [expr {$yQ1 - 1.3}] [expr {$x + 0.57}] [expr {$yQ1 - 0.9}]
    set spine [expr {$s * $xSpine}]
    rect metal1 [expr {$spine - 0.15}] 0.4 [expr {$spine + 0.15}] [expr {$yQ1 + 0.3}]
    foreach y [list $yQ2 $yQ1] {
        rect metal1 [expr {$s * 2.3}] [expr {$y - 0.3}] $spine [expr {$y + 0.3}]
    }
}

# Route the tail up through both input rows
vwire metal2 0 $yTail [expr {$yQ1 + 0.6}]
foreach y [list $yTail [expr {$yQ2 - 0.6}] $yQ2 [expr {$yQ2 + 0.6}] \
               [expr {$yQ1 - 0.6}] $yQ1 [expr {$yQ1 + 0.6}]] {
    via 1 0 $y
}

# Drop the drains into the channel
foreach s {-1 1} {
    set x [expr {$s * 0.88}]
    vwire metal2 $x [expr {$yQ2 - 0.6}] $yXLow
    foreach y [list [expr {$yQ2 - 0.6}] $yQ2 [expr {$yQ2 + 0.6}]] {
        via 1 $x $y
    }
    vwire metal2 $x $yXHigh [expr {$yN - 0.55}]
    foreach y [list [expr {$yQ1 - 0.6}] $yQ1 [expr {$yQ1 + 0.6}]] {
        via 1 $x $y
    }
}

# Drop the gates into the channel
foreach s {-1 1} {
    set x [expr {$s * 0.44}]
    via 1 $x [expr {$yQ2 + 1.22}]
    vwire metal2 $x [expr {$yQ2 + 0.9}] $yInLow
    via 1 $x [expr {$yQ1 - 1.22}]
    vwire metal2 $x [expr {$yQ1 - 1.22}] $yInHigh
}

# Cross x1 on metal3 and x2 on metal4
via 2 -0.88 $yXHigh v h
hwire metal3 $yXHigh -0.88 -0.44
vwire metal3 -0.44 $yXLow $yXHigh
hwire metal3 $yXLow -0.44 0.88
via 2 0.88 $yXLow v h
via 2 0.88 $yXHigh v v
via 3 0.88 $yXHigh v h
rect metal3 0.78 $yXHigh 0.98 [expr {$yXHigh + 0.6}]
hwire metal4 $yXHigh 0.44 0.88
vwire metal4 0.44 $yXLow $yXHigh
hwire metal4 $yXLow -0.88 0.44
via 3 -0.88 $yXLow v h
via 2 -0.88 $yXLow v v
hwire metal3 $yXLow -1.5 -0.88
rect metal3 -0.98 $yXHigh -0.78 [expr {$yXHigh + 0.6}]

# Extend the x1 arm past its mirror image to balance the crossing
# The crossing leaves the couplings of x1 and x2 a few hundredths of a femtofarad apart, which gave
# 0.6 to 0.9 mV of offset in the extracted netlist, and 0.7 um more arm on x1 cancels it
hwire metal3 $yXLow 0.88 $xTrim

# Cross inp on metal3 and inn on metal4, and bring both out at the edges
via 2 -0.44 $yInHigh v h
hwire metal3 $yInHigh -4.3 0
vwire metal3 0 $yInLow $yInHigh
hwire metal3 $yInLow 0 0.44
via 2 0.44 $yInLow v h
via 2 0.44 $yInHigh v v
via 3 0.44 $yInHigh v h
hwire metal3 $yInHigh 0.44 4.3
hwire metal4 $yInHigh 0 0.44
vwire metal4 0 $yInLow $yInHigh
hwire metal4 $yInLow -0.44 0
via 3 -0.44 $yInLow v h
via 2 -0.44 $yInLow v v
hwire metal3 $yInLow -1.2 -0.44
hwire metal3 $yInLow 0.44 1.2

foreach s {-1 1} {
    set xl [expr {$s * $xLatch}]
    set xr [expr {$s * $xReset}]
    set side [expr {$s < 0 ? "l" : "r"}]

    # Place the latch pair of this side, the NMOS below the PMOS
    device XMNl$side sg13_lv_nmos $xl $yN top w 0.5 l 0.3 nf 2 conn_gates 1 topc 1 botc 0
    device XMPl$side sg13_lv_pmos $xl $yP bottom w 0.5 l 0.3 nf 2 conn_gates 1 topc 0 botc 1
    device XMPr$side sg13_lv_pmos $xr $yP bottom w 0.5 l 0.13 nf 2 conn_gates 1 topc 0 botc 1

    # Place a dummy at the outer end of the NMOS row and tie it down to the ground spine
    set xd [expr {$s * 2.75}]
    device XMNdl$side sg13_lv_nmos $xd $yN top w 0.5 l 0.3 nf 1 topc 1 botc 0
    rect metal1 [expr {$xd - 0.47}] [expr {$yN + 0.1}] [expr {$xd + 0.47}] [expr {$yN + 0.55}]
    via 1 [expr {$s * $xSpine}] [expr {$yQ1 + 0.15}]
    vwire metal2 [expr {$s * $xSpine}] [expr {$yQ1 + 0.15}] [expr {$yN + 0.3}]
    via 1 [expr {$s * $xSpine}] [expr {$yN + 0.3}] h v

    # Tie the NMOS sources to the x node under the row
    foreach dx {-0.68 0.68} {
        rect metal1 [expr {$xl + $dx - 0.13}] [expr {$yN - 0.7}] [expr {$xl + $dx + 0.13}] $yN
    }
    hwire metal1 [expr {$yN - 0.55}] [expr {$s * 0.52}] [expr {$s * 3.46}] 0.3
    via 1 [expr {$s * 0.88}] [expr {$yN - 0.55}] h v
    via 1 [expr {$s * 3.46}] [expr {$yN - 0.55}] h v
    vwire metal2 [expr {$s * 3.46}] [expr {$yN - 0.55}] $yP
    via 1 [expr {$s * 3.46}] $yP

    # Join both gate bars
    rect metal1 [expr {$xl - 0.68}] [expr {$yN + 0.39}] [expr {$xl + 0.68}] [expr {$yP - 0.39}]

    # Tie the PMOS sources to vdd
    foreach dx {-0.68 0.68} {
        rect metal1 [expr {$xl + $dx - 0.13}] $yP [expr {$xl + $dx + 0.13}] [expr {$yVdd - 0.3}]
    }
    rect metal1 [expr {$xr - 0.13}] $yP [expr {$xr + 0.13}] [expr {$yVdd - 0.3}]

    # Run the latch output up to the logic
    via 1 $xl $yN
    via 1 $xl $yP
    vwire metal2 $xl $yN $yIn
    via 1 [expr {$s * 2.44}] $yP v h
    hwire metal2 $yP [expr {$s * 2.44}] $xl

    # Drop the clock onto the reset gates
    set x [expr {$s * $xClk}]
    rect metal1 [expr {$s * 3.46}] [expr {$yClkFeed - 0.08}] $x [expr {$yClkFeed + 0.08}]
    stack12 $x $yClkFeed [expr {$yClkFeed - 0.8}] [expr {$yClkFeed + 0.145}]
    via 3 $x $yClkFeed v v
    via 4 $x $yClkFeed v v
    rect metal4 [expr {$x - 0.1}] [expr {$yClkFeed - 0.8}] [expr {$x + 0.1}] [expr {$yClkFeed + 0.145}]
    rect metal3 [expr {$x - 0.1}] [expr {$yClkFeed - 0.8}] [expr {$x + 0.1}] [expr {$yClkFeed + 0.145}]
}

# Cross-couple the latch
via 2 -$xLatch $yCrossA v h
hwire metal3 $yCrossA -$xLatch 1.7
stack12 1.7 $yCrossA [expr {$yN + 0.45}] [expr {$yN + 1.25}]
via 2 $xLatch $yCrossB v h
hwire metal3 $yCrossB $xLatch -1.7
stack12 -1.7 $yCrossB [expr {$yN + 0.45}] [expr {$yN + 1.25}]

# Run the clock up both sides from the tail gate
foreach s {-1 1} {
    set x [expr {$s * 0.45}]
    stack12 $x [expr {$yTail + 0.47}] [expr {$yTail + 0.325}] [expr {$yTail + 1.1}]
    hwire metal3 [expr {$yTail + 0.47}] $x [expr {$s * $xClk}]
    via 3 [expr {$s * $xClk}] [expr {$yTail + 0.47}] h v
    via 4 [expr {$s * $xClk}] [expr {$yTail + 0.47}] v v
    rect metal4 [expr {$s * $xClk - 0.1}] [expr {$yTail + 0.47 - 0.145}] [expr {$s * $xClk + 0.1}] [expr {$yTail + 1.3}]
    vwire metal5 [expr {$s * $xClk}] [expr {$yTail + 0.47}] $yClkFeed
}

# Place a logic column, PMOS below NMOS, with the gates joined between the rows
proc column {name x y0 y1 wn} {
    device XMP$name sg13_lv_pmos $x $y0 top w 0.6 l 0.13 nf 1 topc 1 botc 0
    device XMN$name sg13_lv_nmos $x $y1 bottom w $wn l 0.13 nf 1 topc 0 botc 1
    rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.44}] [expr {$x + 0.13}] [expr {$y1 - $wn / 2.0 - 0.14}]
}

# Bring a gate input out to the inner side of its column
proc gate_tap {x s y} {
    set xt [expr {$x - $s * 0.45}]
    rect metal1 $x [expr {$y - 0.105}] [expr {$xt - $s * 0.145}] [expr {$y + 0.105}]
    return $xt
}

foreach s {-1 1} {
    set side [expr {$s < 0 ? "a" : "b"}]
    set out [expr {$s * $xLatch}]

    # Place the two buffers
    foreach name [list ${side}1 ${side}2] x [list [expr {$s * $xInv1}] [expr {$s * $xInv2}]] {
        column $name $x $yPL $yNL 0.3
        set drain [expr {$x + $s * 0.255}]
        set source [expr {$x - $s * 0.255}]
        rect metal1 [expr {$source - 0.13}] [expr {$yVdd + 0.3}] [expr {$source + 0.13}] $yPL
        rect metal1 [expr {$source - 0.13}] $yNL [expr {$source + 0.13}] [expr {$yVss - 0.3}]
        rect metal1 [expr {$drain - 0.13}] [expr {$yNL - 0.08}] [expr {$drain + 0.13}] [expr {$yNL + 0.28}]
        via 1 $drain $yPL
        via 1 $drain [expr {$yNL + 0.1}]
        vwire metal2 $drain $yPL [expr {$yNL + 0.1}]
        set tap [gate_tap $x $s $yIn]
        via 1 $tap $yIn h h
        hwire metal2 $yIn $out $tap
        set out $drain
    }

    # Place the set-reset gate: the outer column takes the buffer, the inner one the other output
    set xs [expr {$s * $xSet}]
    set xn [expr {$s * $xKeep}]
    column ${side}s1 $xs $yPL $yNL 0.6
    column ${side}s2 $xn $yPL $yNL 0.6
    set bit [expr {$xs + $s * 0.255}]
    set tap [gate_tap $xs $s $yIn]
    via 1 $tap $yIn h h
    hwire metal2 $yIn $out $tap
    foreach x [list [expr {$xs - $s * 0.255}] [expr {$xn + $s * 0.255}]] {
        rect metal1 [expr {$x - 0.13}] [expr {$yVdd + 0.3}] [expr {$x + 0.13}] $yPL
    }
    rect metal1 [expr {$xn - $s * 0.255 - 0.13}] $yNL [expr {$xn - $s * 0.255 + 0.13}] [expr {$yVss - 0.3}]
    hwire metal1 $yNL [expr {$xn + $s * 0.255}] [expr {$xs - $s * 0.255}]
    via 1 $bit $yPL
    via 1 $bit $yNL
    vwire metal2 $bit $yPL $yNL
    via 1 [expr {$xn - $s * 0.255}] $yPL
    hwire metal2 $yPL [expr {$xn - $s * 0.255}] $bit
}

# Cross the held bit and its inverse over the logic
via 2 [expr {-$xSet - 0.255}] $yBit v h
hwire metal3 $yBit [expr {-$xSet - 0.255}] [expr {$xKeep - 0.45}]
set tap [gate_tap $xKeep 1 $yBit]
stack12 $tap $yBit [expr {$yBit - 0.145}] [expr {$yBit + 0.6}]
via 2 [expr {$xSet + 0.255}] $yBitb v h
hwire metal3 $yBitb [expr {$xSet + 0.255}] [expr {-$xKeep + 0.45}]
set tap [gate_tap -$xKeep -1 $yBitb]
stack12 $tap $yBitb [expr {$yBitb - 0.6}] [expr {$yBitb + 0.145}]

puts "comparator: labelling the ports"

# Label the ports
label_port inp metal3 -4.4 [expr {$yInHigh - 0.1}] -4.0 [expr {$yInHigh + 0.1}] 1
label_port inn metal3 4.0 [expr {$yInHigh - 0.1}] 4.4 [expr {$yInHigh + 0.1}] 2
label_port clk metal5 [expr {-$xClk - 0.1}] 3.0 [expr {-$xClk + 0.1}] 3.4 3
label_port bit metal3 -3.0 [expr {$yBit - 0.1}] -2.6 [expr {$yBit + 0.1}] 4
label_port bitb metal3 2.6 [expr {$yBitb - 0.1}] 3.0 [expr {$yBitb + 0.1}] 5
label_port vdd metal1 -1.0 [expr {$yVdd - 0.3}] 1.0 [expr {$yVdd + 0.3}] 6
label_port vss metal1 -1.0 -0.3 1.0 0.3 7

select top cell
save comparator
writeall force
gds write ../comparator.gds
puts "comparator: wrote build/layout/comparator.gds"
quit -noprompt
