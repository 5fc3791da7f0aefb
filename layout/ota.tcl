# Folded-cascode OTA layout

file mkdir build/layout/ota
foreach old [glob -nocomplain build/layout/ota/*.mag] { file delete $old }
cd build/layout/ota
load ota -silent
catch {cellname delete (UNNAMED)}

# draw boxes, wires and vias in microns
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc via {cut x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
}

# place kit devices by their centres
proc center {name x y} {
    select cell $name
    set bounds [box values]
    move to [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]um \
        [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]um
}

proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$args
    center $name $x $y
}

proc upright {name x y} {
    select cell $name
    rotate 90
    center $name $x $y
}

# set the rows, from the folding sources at the top down to the sinks
set ya 30.78
set yb 13.73
set yc 7.86
set ye3 -8.4
set ye4 -14.76
set yf -23.7
set edge 20.3

puts "ota: placing devices"

# place the folding sources with the cascode-bias branch, turned upright
device psrc sg13_lv_pmos 0 $ya w 0.8 l 22 nf 1 m 22 guard 1
upright psrc 0 $ya

# place the cascode pairs side by side, and the input pair between its dummies
# The pair's ring is widened to hold the dummies, which sit on their own
# diffusion so that their gates, sources and drains can all go to vss.
foreach {side pmos nmos dummy} {-1 xmp3 xmc1 dummyl 1 xmp4 xmc2 dummyr} {
    device $pmos sg13_lv_pmos [expr {$side * 3.43}] $yb w 3 l 0.6 nf 4 m 1 guard 1
    device $nmos sg13_lv_nmos [expr {$side * 3.7}] $yc w 3.5 l 1 nf 4 m 1 guard 1
    device $dummy sg13_lv_nmos [expr {$side * 4.96}] 0 w 3.5 l 1.4 nf 1 m 2 guard 0 \
        viasrc 0 viadrn 0 viagate 0
}
device pair sg13_lv_nmos 0 0 w 3.5 l 1.4 nf 4 m 2 guard 1 set_x_to_guard 3

# place the cascode-bias diode and the tail beside the pair
# At w = 0.15 the generator's defaults put the tail's gate contact and ring
# too close for M1 and pSD spacing, so both are moved out. The wider rings
# leave room to enlarge the small source and drain pads to minimum area.
device xmbd sg13_lv_nmos -10.9 -2.0 w 0.35 l 5 nf 1 m 1 guard 1 set_x_to_guard 0.6
device xmt sg13_lv_nmos 10.9 -2.0 w 0.15 l 0.5 nf 6 m 1 guard 1 topc 1 botc 0 \
    viagate 0 viasrc 0 viadrn 0 conn_gates 1 gate_to_polycont 0.55 set_y_to_guard 0.7

# place the output cascodes on their sides, one finger each
# Split into 7.5 um fingers they needed 30 mV more gate drive, which pushed
# the sinks to the edge of triode and cost 7 dB of gain at tt.
foreach {name y} [list xmn3 $ye3 xmn4 $ye4] {
    device $name sg13_lv_nmos 0 $y w 30 l 4 nf 1 m 1 guard 1
    upright $name 0 $y
}

# place the sinks between two dummies
# Their drain vias are drawn by hand, XMN1's on the left end and XMN2's on the
# right, so that sn and sp run as mirror images.
device sinks sg13_lv_nmos 0 $yf w 0.35 l 38 nf 1 m 8 guard 1 viasrc 0 viadrn 0 \
    set_x_to_guard 0.6

select top cell
puts "ota: routing"

# route the folding sources: A is XMP1, B is XMP2, C is XMBP, D a dummy
set roles {D A B B A A B B A A C C B B A A B B A A B D}
set drainline [dict create A [expr {$ya - 12.7}] B [expr {$ya - 13.35}] C [expr {$ya - 14.0}]]
for {set i 0} {$i < 22} {incr i} {
    set x [expr {($i - 10.5) * 1.74}]
    set role [lindex $roles $i]
    via via2 $x [expr {$ya + 11.19}]
    if {$role eq "D"} {
        rect m1 [expr {$x - 0.33}] [expr {$ya - 11.7}] [expr {$x + 0.33}] [expr {$ya - 11.25}]
        continue
    }
    set y [dict get $drainline $role]
    vwire m2 $x [expr {$ya - 11.15}] $y
    via via2 $x $y
    via via2 [expr {$x - 0.62}] $ya
}
hwire m3 $ya -$edge 15.91
foreach side {-1 1} {
    rect m1 [expr {$side * 19.25}] [expr {$ya - 2}] [expr {$side * 18.9}] [expr {$ya + 2}]
}

# draw the supply rail over the sources
rect m1 -19.34 [expr {$ya + 11.62}] 19.34 [expr {$ya + 13.75}]
rect m2 -19.34 [expr {$ya + 12.05}] 19.34 [expr {$ya + 13.75}]
rect m3 -19.34 [expr {$ya + 11.04}] 19.34 [expr {$ya + 13.75}]
rect via1 -19.0 [expr {$ya + 12.25}] 19.0 [expr {$ya + 12.45}]
rect via2 -19.0 [expr {$ya + 13.05}] 19.0 [expr {$ya + 13.25}]

# route the folding and cascode-bias lines under the sources
hwire m3 [expr {$ya - 12.7}] -16.53 16.53
hwire m3 [expr {$ya - 13.35}] -14.79 16.53
hwire m3 [expr {$ya - 14.0}] -8.3 8.3

# route each half: XMP3 and XMC1 left, XMP4 and XMC2 right
foreach side {-1 1} {
    set xp [expr {$side * 3.43}]
    set xc [expr {$side * 3.7}]
    set riser [expr {$side * 6.96}]
    set bias [expr {$side * 8.3}]
    set trunk [expr {$side * 16.6}]

    # join the folding node: sources, XMP3 sources and XMC1 drains
    foreach dx {-1.96 0 1.96} { via via2 [expr {$xp + $dx}] [expr {$yb + 0.9}] }
    hwire m3 [expr {$yb + 0.9}] $riser [expr {$xp - $side * 1.96}]
    foreach dx {-1.38 1.38} { via via2 [expr {$xc + $dx}] [expr {$yc + 0.9}] }
    hwire m3 [expr {$yc + 0.9}] $riser [expr {$xc - $side * 1.38}]
    set top [expr {$side < 0 ? $ya - 12.7 : $ya - 13.35}]
    vwire m2 $riser [expr {$yc + 0.9}] $top
    foreach y [list [expr {$yc + 0.9}] [expr {$yb + 0.9}] $top] { via via2 $riser $y }

    # enlarge the PMOS cascode gate pads and join them to vbcp
    foreach dx {-1.47 -0.49 0.49 1.47} {
        set x [expr {$xp + $dx}]
        rect m2 [expr {$x - 0.19}] [expr {$yb + 1.575}] [expr {$x + 0.19}] [expr {$yb + 2.2}]
        rect m2 [expr {$x - 0.19}] [expr {$yb - 2.2}] [expr {$x + 0.19}] [expr {$yb - 1.575}]
        via via2 $x [expr {$yb - 1.72}]
    }

    # join the NMOS cascode gates to vbci
    foreach dx {-2.07 -0.69 0.69 2.07} { via via2 [expr {$xc + $dx}] [expr {$yc + 1.97}] }
    hwire m3 [expr {$yc + 1.97}] $bias [expr {$xc - $side * 2.07}]
    vwire m2 $bias [expr {$ya - 14.0}] [expr {$side < 0 ? -2.0 : $yc + 1.97}]
    via via2 $bias [expr {$ya - 14.0}]
    via via2 $bias [expr {$yc + 1.97}]

    # join the NMOS cascode sources to the pair drains
    foreach dx {-2.76 0 2.76} { via via2 [expr {$xc + $dx}] [expr {$yc - 0.9}] }
    hwire m3 [expr {$yc - 0.9}] $riser [expr {$xc - $side * 2.76}]
    set ends [expr {$side < 0 ? {3.4 -2.2} : {2.2 -3.4}}]
    vwire m2 $riser [expr {$yc - 0.9}] [lindex $ends 1]
    foreach y [list [expr {$yc - 0.9}] {*}$ends] { via via2 $riser $y }

    # route the output from XMP3 down to XMN3
    set bottom [expr {$side < 0 ? $ye3 + 2.19 : $ye4 + 2.19}]
    foreach dx {-0.98 0.98} { via via2 [expr {$xp + $dx}] [expr {$yb - 0.9}] }
    hwire m3 [expr {$yb - 0.9}] $trunk [expr {$xp - $side * 0.98}]
    via via2 [expr {$side * 14.5}] $bottom
    hwire m3 $bottom $trunk [expr {$side * 14.5}]
    vwire m2 $trunk $bottom [expr {$yb - 0.9}]
    via via2 $trunk [expr {$yb - 0.9}]
    via via2 $trunk $bottom

    # join the output cascode gates to vbcn and their sources to the sink drains
    foreach y [list $ye3 $ye4] {
        rect m2 [expr {$side * 15.075}] [expr {$y - 0.5}] [expr {$side * 16.15}] [expr {$y + 0.5}]
    }
    vwire m2 [expr {$side * 16.0}] $ye3 $ye4
    set source [expr {$side < 0 ? $ye3 - 2.19 : $ye4 - 2.19}]
    via via2 [expr {$side * 14.5}] $source
    hwire m3 $source [expr {$side * 14.5}] [expr {$side * 19.6}]
}
hwire m3 [expr {$yb - 1.72}] -$edge 4.9

# route the input pair: rows ABBA over BAAB, A is XM1 and B is XM2
foreach x {-2.67 2.67} { via via2 $x 4.19; via via2 $x -4.19 }
foreach x {-0.89 0.89} { via via2 $x 0.25; via via2 $x -0.25 }
hwire m3 4.19 -4.96 2.67
hwire m3 0.25 -0.89 $edge 0.29
hwire m3 -0.25 -$edge 0.89 0.29
hwire m3 -4.19 -2.67 4.96
foreach {x y} {-3.56 3.4 3.56 3.4 0 2.2 0 -2.2 -3.56 -3.4 3.56 -3.4} { via via2 $x $y }
foreach x {-1.78 1.78} { via via2 $x 1.0; via via2 $x -1.0 }
hwire m3 3.4 -6.96 3.56
hwire m3 2.2 0 6.96
hwire m3 1.0 -4.3 4.3
hwire m3 -1.0 -4.3 4.3
hwire m3 -2.2 -6.96 0
hwire m3 -3.4 -3.56 6.96

# draw the gate and tail tracks over the dummies
foreach {x ys} {-4.96 {4.19 -0.25} 4.96 {0.25 -4.19} -4.3 {1.0 -1.0 -5.5} 4.3 {1.0 -1.0 -5.5}} {
    vwire m2 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys { via via2 $x $y }
}

# tie the pair dummies to vss
foreach x {-4.96 4.96} {
    rect m1 [expr {$x - 1.02}] 3.85 [expr {$x + 1.02}] 4.56
    rect m1 [expr {$x - 1.02}] -4.56 [expr {$x + 1.02}] -3.85
}

# connect the cascode-bias diode: drain and gate to vbci, source to the tail
rect m2 -8.65 -2.54 -8.11 -1.46
rect m1 -8.72 -2.5 -8.06 -1.5
rect m1 -13.94 -2.105 -13.44 -1.895
rect m2 -13.99 -2.145 -13.49 -1.855
vwire m2 -13.84 -5.5 -2.0
via via2 -13.84 -5.5

# connect the tail: sources to the ring, drains down to the tail line, gate to cmc
foreach dx {-2.82 -0.94 0.94 2.82} {
    rect m1 [expr {10.9 + $dx - 0.13}] -3.2 [expr {10.9 + $dx + 0.13}] -2.16
}
foreach dx {-1.88 0 1.88} {
    set x [expr {10.9 + $dx}]
    rect m1 [expr {$x - 0.13}] -2.32 [expr {$x + 0.13}] -1.9
    via via1 $x -2.07
    rect m2 [expr {$x - 0.1}] -5.65 [expr {$x + 0.1}] -1.92
    via via2 $x -5.5
}
rect m1 10.28 -1.695 10.58 -1.4
via via1 10.43 -1.55
rect m2 10.33 -1.7 10.53 1.65
via via2 10.43 1.5
hwire m3 1.5 10.43 $edge
hwire m3 -5.5 -13.84 12.78

# route the sinks: A is XMN1, drained left, B is XMN2, drained right
set roles {D B A A B B A D}
for {set j 0} {$j < 8} {incr j} {
    set y [expr {$yf - 4.515 + 1.29 * $j}]
    set role [lindex $roles $j]
    foreach side {-1 1} {
        if {!(($role eq "A" && $side < 0) || ($role eq "B" && $side > 0))} {
            rect m1 [expr {$side * 19.06}] [expr {$y - 0.105}] [expr {$side * 19.9}] [expr {$y + 0.105}]
            continue
        }
        rect m1 [expr {$side * 19.06}] [expr {$y - 0.105}] [expr {$side * 19.5}] [expr {$y + 0.105}]
        via via1 [expr {$side * 19.28}] $y
        rect m2 [expr {$side * 19.12}] [expr {$y - 0.15}] [expr {$side * 19.8}] [expr {$y + 0.15}]
        via via2 [expr {$side * 19.6}] $y
    }
    if {$role ne "D"} { via via2 0 [expr {$y + 0.395}] }
}
vwire m3 -19.6 [expr {$yf - 4.515 + 1.29 * 2}] [expr {$ye3 - 2.19}]
vwire m3 19.6 [expr {$yf - 4.515 + 1.29 * 1}] [expr {$ye4 - 2.19}]
vwire m3 0 [expr {$yf - 7.15}] [expr {$yf - 4.515 + 1.29 * 6 + 0.395}]
rect m1 -2 [expr {$yf - 5.27}] 2 [expr {$yf - 4.92}]
rect m1 -2 [expr {$yf + 4.91}] 2 [expr {$yf + 5.28}]
# fill the gap from the bottom dummy's gate strip down to the ring, both vss
# The ring merges with the ground rail into wide metal, beside which M1.e
# asks 0.22 um, more than the 0.185 um gap that the generator leaves. The
# fill stops 0.3 um short of the strap, so each notch left runs 0.3 um,
# under the 1 um run from which M1.e applies.
foreach s {-1 1} {
    rect m1 [expr {$s * 2.3}] [expr {$yf - 5.2}] [expr {$s * 18.94}] [expr {$yf - 4.9}]
}

# draw the ground rail under the sinks
rect m1 -20.02 [expr {$yf - 7.3}] 20.02 [expr {$yf - 5.27}]
rect m2 -20.02 [expr {$yf - 7.3}] 20.02 [expr {$yf - 5.8}]
rect via1 -19.5 [expr {$yf - 6.65}] 19.5 [expr {$yf - 6.45}]

# strap the wells and rings to each other and to the rails
foreach s {-1 1} {
    rect m1 [expr {$s * 3.2}] [expr {$yb + 2.1}] [expr {$s * 3.7}] [expr {$ya - 11.7}]
    rect m1 [expr {$s * 1.5}] 4.55 [expr {$s * 2.0}] [expr {$yc - 2.35}]
    rect m1 [expr {$s * 7.6}] -2.8 [expr {$s * 6.7}] -2.4
    rect m1 [expr {$s * 3.0}] [expr {$ye3 + 2.7}] [expr {$s * 2.5}] -4.55
    rect m1 [expr {$s * 12.0}] [expr {$ye3 - 2.7}] [expr {$s * 11.5}] [expr {$ye4 + 2.7}]
    rect m1 [expr {$s * 12.0}] [expr {$ye4 - 2.7}] [expr {$s * 11.5}] [expr {$yf + 5.25}]
}
rect m1 -12.0 [expr {$ye3 + 2.7}] -11.5 -2.75
rect m1 11.6 [expr {$ye3 + 2.7}] 12.1 -3.0

# label the ports
pin vdd m3 0 [expr {$ya + 13.2}]
pin vss m2 0 [expr {$yf - 6.7}]
pin vbp m3 -$edge $ya
pin vbcp m3 -$edge [expr {$yb - 1.72}]
pin inp m3 -$edge -0.25
pin inn m3 $edge 0.25
pin cmc m3 $edge 1.5
pin outn m2 -16.6 2.0
pin outp m2 16.6 2.0
pin vbcn m2 -16.0 [expr {($ye3 + $ye4) / 2.0}]
pin vbn m3 0 [expr {$yf - 7.15}]

# write the views
puts "ota: writing build/layout/ota.gds"
select top cell
writeall force
gds write ../ota.gds
quit -noprompt
