# CMFB amplifier layout

# Start from an empty cell
file mkdir build/layout/cmfb
cd build/layout/cmfb
file delete {*}[glob -nocomplain *.mag]
drc off
units microns
snap internal
load cmfb -silent
catch {cellname delete (UNNAMED)}

# Define the drawing helpers

proc place {name device x y flip args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$flip} {sideways}
    move to $x $y
    select clear
    puts "placed $name"
}

proc pin {name port} {
    findlabel $name/$port
    return [lrange [box values] 0 1]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a straight run of width w between two center points
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Paint the landing pads of a via, then its cut
proc via {cut x y {lower {0.3 0.3}} {upper {0.3 0.3}}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach metal [dict get $metals $cut] size [list $lower $upper] {
        lassign $size w h
        rect $metal [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
            [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# Grow the Metal1 or Metal2 of a contact outward to its minimum area
proc grow {layer name port direction} {
    lassign [pin $name $port] x y
    set inner [expr {$layer eq "m1" ? 0.15 : 0.1}]
    set outer [expr {$layer eq "m1" ? 0.35 : 0.45}]
    set half [expr {$layer eq "m1" ? 0.105 : 0.145}]
    rect $layer [expr {$x - $inner * $direction}] [expr {$y - $half}] \
        [expr {$x + $outer * $direction}] [expr {$y + $half}]
}

# Set the floorplan
# The block is mirror-symmetric about xc. Rows from the bottom: integrator
# mirror, tail array between dummy rows, source buses, triode links, input
# quad, load row. Heights above the tail array follow yinput and yload.
set xc 45.5
set right 91.0
set ymirror 1.5
set ytail 4.9
set ylink 15.7
set yinput 17.3
set yload [expr {$yinput + 8.2}]
set top [expr {$yload + 5.8}]
set lanes {sa1 2.81 sb1 3.41 sa2 4.01 sb2 4.61}
set buses {sa1 13.1 sb1 13.7 sa2 14.3 sb2 14.9}
set tracks {ta1 44.6 tb1 45.2 ta2 45.8 tb2 46.4}
set loads [list na [expr {$yinput + 6.25}] nb [expr {$yinput + 5.65}]]
set ygate [expr {$yinput + 5.05}]
set ycmc [expr {$yinput + 3.5}]
set ynf [expr {$yload + 3.3}]
set yx [expr {$yload + 3.9}]
set yrail [expr {$yload + 5.2}]

# The kit puts the gate contact of a 0.15 um wide device 0.16 um from its
# drain contacts, which breaks M1.b. Moving it out by 0.08 um clears the rule.
set narrow {w 0.15 m 1 nf 1 topc 1 botc 0 guard 0 gate_to_polycont 0.3}

# The kit's joined gate strip on two fingers runs 0.15 um under the outer
# drains in Metal2, so these devices get their gate via here instead.
set paired {m 1 nf 2 conn_gates 1 topc 0 botc 1 guard 0 viagate 0}

# Place the integrator mirror
# XMF takes row 0 and XMFM row 1 of one stack that shares the nf gate.
place XMF sg13_lv_nmos [expr {$xc - 40.37}] $ymirror 0 \
    w 0.15 l 80 m 2 nf 1 poverlap 1 guard 0

# Place the tail array
# Two stacks of eight units, each tail device with one unit in row k of the
# left stack and one in row 7-k of the right stack, so that all eight share
# one centroid. Series pairs sit in adjacent rows and meet at the inner ends.
set unit {w 0.35 l 38 m 1 nf 1 guard 0}
foreach side {left right} x [list [expr {$xc - 40.29}] [expr {$xc + 1.61}]] flip {0 1} {
    place tail_$side sg13_lv_nmos $x $ytail $flip w 0.35 l 38 m 8 nf 1 poverlap 1 guard 0
    place dummy_tail_low_$side sg13_lv_nmos $x [expr {$ytail - 1.15}] $flip {*}$unit topc 0 botc 1
    place dummy_tail_high_$side sg13_lv_nmos $x [expr {$ytail + 6.87}] $flip {*}$unit topc 1 botc 0
}

# Place the triode links
place XMRA sg13_lv_nmos [expr {$xc - 25.74}] $ylink 0 l 24 {*}$narrow
place XMRB sg13_lv_nmos [expr {$xc + 1.0}] $ylink 1 l 24 {*}$narrow

# Place the input quad with its dummies
# Drains read na nb nb na from the left, a common centroid for both loads.
set index 0
foreach {name flip} {dummy_left 0 XMA1 0 XMA2 0 XMB1 1 XMB2 1 dummy_right 1} {
    set x [expr {$xc - 8.34 + 2.9 * $index}]
    if {[string match dummy* $name]} {
        place $name sg13_lv_nmos $x $yinput $flip w 4 l 1.5 m 1 nf 1 topc 0 botc 1 guard 0
    } else {
        place $name sg13_lv_nmos $x $yinput $flip w 4 l 1.5 m 1 nf 1 topc 1 botc 0 guard 0
    }
    incr index
}

# Place the cmc diode and the integrator output device
place XMG sg13_lv_nmos 4.0 [expr {$yinput + 0.2}] 1 l 15 {*}$narrow
place XMD sg13_lv_nmos 4.0 [expr {$yinput + 1.6}] 1 l 0.5 {*}$narrow

# Place the load row
# Matched pairs mirror about xc, with dummies at both ends of the group.
place XMMA sg13_lv_pmos 33.84 $yload 0 w 2 l 0.5 {*}$paired
place dummy_load_left sg13_lv_pmos 36.82 $yload 0 w 1 l 0.5 m 1 nf 1 topc 0 botc 1 guard 0
place XMEA sg13_lv_pmos 38.92 $yload 0 w 1 l 2 m 1 nf 1 topc 0 botc 1 guard 0
place XMLA sg13_lv_pmos 42.52 $yload 0 w 1 l 0.5 {*}$paired
place XMLB sg13_lv_pmos 45.8 $yload 1 w 1 l 0.5 {*}$paired
place XMEB sg13_lv_pmos 48.78 $yload 1 w 1 l 2 m 1 nf 1 topc 0 botc 1 guard 0
place dummy_load_right sg13_lv_pmos 52.38 $yload 1 w 1 l 0.5 m 1 nf 1 topc 0 botc 1 guard 0

# Place the integrating capacitor over the left of the tail array
place XCX cap_cmim 4.4 1.2 0 w 11.5 l 11.5

# Draw the substrate tap ring and the well tap row
set ywell [expr {$yinput + 6.8}]
tap psd psc 0 0 $right 1.0
tap psd psc 0 $ywell $right [expr {$ywell + 0.6}]
tap psd psc 0 0 1.0 [expr {$ywell + 0.6}]
tap psd psc [expr {$right - 1.0}] 0 $right [expr {$ywell + 0.6}]
rect nwell 0 [expr {$ywell + 1.1}] $right $top
tap nsd nsc 0.3 [expr {$yrail - 0.3}] [expr {$right - 0.3}] [expr {$yrail + 0.3}]

# Draw the supply rail over the well taps
rect m2 0 [expr {$yrail - 0.4}] $right [expr {$yrail + 0.6}]
for {set x 0.8} {$x < $right - 0.5} {set x [expr {$x + 1.0}]} {
    via via1 $x [expr {$yrail - 0.1}]
}

# Route the tail array
# Outer ends go to the source lanes at both edges, or to the vss straps.
# Inner ends of each series pair are joined in Metal1 and taken to their
# own track in the gap between the stacks.
puts "routing the tail array"
set rows {{sa1 ta1} {vss ta1} {sb1 tb1} {vss tb1} {sa2 ta2} {vss ta2} {sb2 tb2} {vss tb2}}
foreach side {left right} sign {1 -1} {
    for {set k 0} {$k < 8} {incr k} {
        lassign [lindex $rows [expr {$side eq "left" ? $k : 7 - $k}]] outer inner
        lassign [pin tail_$side D$k] xo y
        lassign [pin tail_$side S$k] xi y
        set edge [expr {$side eq "left" ? 0.5 : $right - 0.5}]
        if {$outer eq "vss"} {
            rect m1 $edge [expr {$y - 0.105}] [expr {$xo + 0.15 * $sign}] [expr {$y + 0.105}]
            grow m2 tail_$side D$k [expr {-$sign}]
        } else {
            set xl [dict get $lanes $outer]
            if {$side eq "right"} {set xl [expr {$right - $xl}]}
            rect m2 [expr {$xl - 0.1 * $sign}] [expr {$y - 0.145}] [expr {$xo + 0.1 * $sign}] [expr {$y + 0.145}]
            grow m1 tail_$side D$k [expr {-$sign}]
            via via2 $xl $y
            set yb [dict get $buses $outer]
            wire m3 $xl $y $xl $yb
            via via2 $xl $yb
        }
        if {$k % 2 == 0} {
            set yn [lindex [pin tail_$side S[expr {$k + 1}]] 1]
            rect m1 [expr {$xi + 0.15 * $sign}] [expr {$y - 0.105}] [expr {$xi - 0.07 * $sign}] [expr {$yn + 0.105}]
        }
        if {($side eq "left") == ($k % 2 == 0)} {
            set xt [dict get $tracks $inner]
            rect m2 [expr {$xi - 0.1 * $sign}] [expr {$y - 0.145}] [expr {$xt + 0.1 * $sign}] [expr {$y + 0.145}]
            via via2 $xt $y
            lappend reach($inner) $y
        } else {
            grow m2 tail_$side S$k $sign
        }
    }
}
foreach {net xt} $tracks {
    wire m3 $xt [lindex $reach($net) 0] $xt [lindex $reach($net) 1]
}
foreach {net yb} $buses {
    wire m2 [dict get $lanes $net] $yb [expr {$right - [dict get $lanes $net]}] $yb
}

# Tie the tail dummies to vss
# Both ends join the gate strip in Metal2, and the outer end goes to the strap.
foreach side {left right} sign {1 -1} {
    foreach level {low high} {
        set name dummy_tail_${level}_$side
        set yg [lindex [pin $name G] 1]
        foreach port {D S} direction [list $sign [expr {-$sign}]] {
            lassign [pin $name $port] x y
            rect m2 [expr {$x - 0.1 * $direction}] $y [expr {$x + 0.4 * $direction}] [expr {$yg - 0.145 * ($y - $yg) / abs($y - $yg)}]
        }
        lassign [pin $name D] x y
        set edge [expr {$side eq "left" ? 0.5 : $right - 0.5}]
        rect m1 $edge [expr {$y - 0.105}] [expr {$x + 0.15 * $sign}] [expr {$y + 0.105}]
        grow m1 $name S $sign
    }
}

# Route vbn to both stacks on Metal4
set y [expr {$ytail + 0.15}]
foreach x [list 6.0 [expr {$right - 6.0}]] {
    via via2 $x $y {0.3 0.3} {0.4 0.4}
    via via3 $x $y {0.4 0.4} {0.4 0.4}
}
rect m4 0 [expr {$y - 0.2}] [expr {$right - 5.8}] [expr {$y + 0.2}]

# Route the integrator mirror
# Row 0 is the nf diode, row 1 the x output, and both sources go to vss.
lassign [pin XMF D0] x y
rect m2 [expr {$x - 0.1}] [expr {$ymirror + 0.005}] [expr {$x + 0.55}] [expr {$ymirror + 0.45}]
rect m2 1.46 [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
grow m1 XMF D0 -1
via via2 1.61 $y
wire m3 1.61 $y 1.61 $ynf
lassign [pin XMF D1] x y
rect m2 2.06 [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
grow m1 XMF D1 -1
via via2 2.21 $y
wire m3 2.21 $y 2.21 $yx
foreach port {S0 S1} {
    lassign [pin XMF $port] x y
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$right - 0.5}] [expr {$y + 0.105}]
    grow m2 XMF $port 1
}

# Route the triode links to the source buses and their gates to vdd
foreach {name port net direction} {XMRA D sa1 -1 XMRA S sa2 1 XMRB D sb1 1 XMRB S sb2 -1} {
    lassign [pin $name $port] x y
    grow m1 $name $port $direction
    grow m2 $name $port $direction
    via via2 $x $y {0.2 0.29}
    wire m3 $x $y $x [dict get $buses $net]
    via via2 $x [dict get $buses $net]
}
set y [lindex [pin XMRA G] 1]
foreach x [list 21.0 [expr {$right - 21.0}]] {
    via via2 $x $y {0.3 0.29}
    wire m3 $x $y $x $yrail
    via via2 $x $yrail
}

# Route the input quad
# Sources drop to their buses, drains rise to na (upper) and nb (lower).
puts "routing the input quad"
foreach {name source drain} {XMA1 sa1 na XMA2 sa2 nb XMB1 sb2 nb XMB2 sb1 na} {
    lassign [pin $name S] x y
    via via2 $x [expr {$yinput + 0.45}] {0.2 0.3}
    wire m3 $x [expr {$yinput + 0.45}] $x [dict get $buses $source]
    via via2 $x [dict get $buses $source]
    lassign [pin $name D] x y
    via via2 $x [expr {$yinput + 3.9}] {0.2 0.3}
    wire m3 $x [expr {$yinput + 3.9}] $x [dict get $loads $drain]
    via via2 $x [dict get $loads $drain]
    set gate($name) [lindex [pin $name G] 0]
    rect m2 [expr {$gate($name) - 0.15}] [expr {$yinput + 4.3}] [expr {$gate($name) + 0.15}] [expr {$ygate + 0.15}]
}
set yl [expr {$ygate - 0.15}]
set yh [expr {$ygate + 0.15}]
rect m2 0 $yl [expr {$gate(XMA1) + 0.15}] $yh
rect m2 [expr {$gate(XMA2) - 0.15}] $yl [expr {$gate(XMB1) + 0.15}] $yh
rect m2 [expr {$gate(XMB2) - 0.15}] $yl $right $yh

# Tie the input dummies to vss
foreach name {dummy_left dummy_right} {
    lassign [pin $name D] xd y
    lassign [pin $name S] xs y
    rect m2 [expr {min($xd, $xs) - 0.1}] [expr {$yinput + 0.005}] [expr {max($xd, $xs) + 0.1}] [expr {$yinput + 0.45}]
    foreach x [list $xd $xs] {
        rect m1 [expr {$x - 0.15}] [expr {$yinput + 4.0}] [expr {$x + 0.15}] [expr {$ywell + 0.3}]
    }
}

# Route the cmc diode and the integrator output device
lassign [pin XMG S] x y
rect m1 0.5 [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
grow m2 XMG S -1
lassign [pin XMG D] x y
grow m1 XMG D 1
rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$ycmc + 0.15}]
set y [lindex [pin XMG G] 1]
via via2 4.8 $y {0.3 0.29}
rect m3 2.06 [expr {$y - 0.15}] 4.95 [expr {$y + 0.15}]
lassign [pin XMD S] x y
rect m1 0.5 [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
grow m2 XMD S -1
lassign [pin XMD D] x y
grow m1 XMD D 1
set yg [lindex [pin XMD G] 1]
rect m2 4.48 [expr {$y + 0.045}] [expr {$x + 0.1}] [expr {$yg + 0.145}]
rect m2 [expr {$x - 0.1}] [expr {$y + 0.045}] [expr {$x + 0.1}] [expr {$ycmc + 0.15}]
rect m2 0 [expr {$ycmc - 0.15}] 36.21 [expr {$ycmc + 0.15}]

# Route the load row
# Gates take na and nb from the two lines below the row.
puts "routing the load row"
set ystrip [expr {$yload + 0.15}]
rect m2 34.59 [expr {[dict get $loads na] - 0.15}] 50.94 [expr {[dict get $loads na] + 0.15}]
rect m2 42.96 [expr {[dict get $loads nb] - 0.15}] 49.95 [expr {[dict get $loads nb] + 0.15}]
foreach {x net} {34.74 na 44.30 na 46.70 nb} {
    via via1 $x $ystrip {0.3 0.21} {0.3 0.2}
    rect m2 [expr {$x - 0.15}] [expr {$ystrip - 0.4}] [expr {$x + 0.15}] [expr {$ystrip + 0.1}]
    via via2 $x $ystrip {0.3 0.2}
    wire m3 $x [dict get $loads $net] $x $ystrip
    via via2 $x [dict get $loads $net]
}
foreach {x net} {41.2 na 49.8 nb} {
    via via2 $x $ystrip {0.3 0.29}
    wire m3 $x [dict get $loads $net] $x $ystrip
    via via2 $x [dict get $loads $net]
}

# Tie the load diodes
foreach x {42.83 44.59 46.11 47.87} {
    rect m1 $x [expr {$yload + 0.1}] [expr {$x + 0.3}] [expr {$yload + 0.5}]
}
foreach x {44.45 46.41} {
    rect m1 $x [expr {$yload + 0.045}] [expr {$x + 0.14}] [expr {$yload + 0.255}]
}

# Route the XMMA drains to cmc
set y [expr {$yload + 2.1}]
foreach x {34.30 36.06} {
    via via2 $x $y {0.2 0.3}
}
wire m3 34.30 $y 36.06 $y
wire m3 36.06 $y 36.06 $ycmc
via via2 36.06 $ycmc

# Route nf and x above the row
rect m2 39.28 [expr {$yload + 0.9}] 39.48 [expr {$ynf + 0.15}]
rect m2 1.46 [expr {$ynf - 0.15}] 39.48 [expr {$ynf + 0.15}]
via via2 1.61 $ynf
rect m2 51.52 [expr {$yload + 0.9}] 51.72 [expr {$yx + 0.15}]
rect m2 2.06 [expr {$yx - 0.15}] 51.72 [expr {$yx + 0.15}]
via via2 2.21 $yx

# Tie the load sources and dummies to vdd
foreach {x height} {35.18 2.3 37.28 1.3 38.16 1.3 41.76 1.3 43.86 1.3
                    47.14 1.3 49.24 1.3 52.84 1.3 53.72 1.3} {
    rect m1 [expr {$x - 0.15}] [expr {$yload + $height - 0.4}] [expr {$x + 0.15}] [expr {$yrail - 0.3}]
}
foreach x {37.18 52.74} {
    rect m2 $x [expr {$yload + 0.005}] [expr {$x + 1.08}] [expr {$yload + 0.45}]
}

# Connect the capacitor
# The top plate reaches the x lane through TopMetal1 beside the plate, and
# the bottom plate takes vss from the corner of the tap ring.
rect m6 1.39 7.0 6.0 8.64
rect m5 1.9 6.9 2.52 8.5
rect via5 1.9 7.51 2.52 8.13
via via4 2.21 7.1 {0.4 0.4} {0.4 0.4}
via via3 2.21 7.1 {0.4 0.4} {0.4 0.4}
rect m5 0.2 0.2 5.0 1.4
foreach cut {via1 via2 via3 via4} {
    via $cut 0.5 0.6 {0.4 0.4} {0.4 0.4}
}

# Label the ports
puts "labelling the ports"
set yvbn [expr {$ytail + 0.15}]
foreach {net layer x1 y1 x2 y2} [list \
    outp m2 0 $yl 0.4 $yh \
    outn m2 [expr {$right - 0.4}] $yl $right $yh \
    vcm m2 [expr {$xc - 0.15}] $yl [expr {$xc + 0.15}] $yh \
    cmc m2 0 [expr {$ycmc - 0.15}] 0.4 [expr {$ycmc + 0.15}] \
    vbn m4 0 [expr {$yvbn - 0.2}] 0.4 [expr {$yvbn + 0.2}] \
    vdd m2 0 [expr {$yrail - 0.4}] 0.4 [expr {$yrail + 0.6}] \
    vss m1 0 0 0.4 1.0] {
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
}

# Write the cell
save cmfb
gds write ../cmfb.gds
writeall force
puts "wrote build/layout/cmfb.gds"
quit -noprompt
