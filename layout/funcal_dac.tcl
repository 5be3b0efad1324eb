# funcal_dac in Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/funcal_dac.tcl

set out build/layout
file mkdir $out
drc off
load funcal_dac -force

# geometry in um, rounded to the 5 nm grid
proc on_grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# contacts are painted last so that no later metal or plate overwrites them
set cuts {}
proc cut {layer x1 y1 x2 y2} { lappend ::cuts [list $layer $x1 $y1 $x2 $y2] }
proc square_cut {layer x y size} {
    set half [expr {$size / 2.0}]
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set pins {}
proc pin {name layer x1 y1 x2 y2} { lappend ::pins [list $name $layer $x1 $y1 $x2 $y2] }

# extents of the horizontal metal3 lines, widened as taps are added
proc reach {net x} {
    if {[dict exists $::extent $net]} {
        lassign [dict get $::extent $net] low high
        dict set ::extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::extent $net [list $x $x]
    }
}
set extent [dict create]

# metal1 to metal3 at (x, y), centred on a line 0.4 um high
proc drop_to_m3 {x y} {
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}]
    square_cut via1 $x $y 0.26
    square_cut via2 $x $y 0.28
}

# rows of the drawing, bottom up
set railY [dict create SMPB 0.8 SMP 1.5 VSS 2.2 VREF 2.9 VS 3.6]
set devY 5.2
set stackY 6.8
set busY0 9.2
set ringY 18.0
set jogY 17.5
set busLevel [dict create BM4 0 BM3 1 BM2 2 BM1 3 BM0 4 BG 5 BL4 6 BL3 7 BL2 8 BL1 9 BL0 10 BL5 11 BC3 0 BC2 1 BC1 2 BC0 3]
proc busY {net} { return [expr {$::busY0 + 0.7 * [dict get $::busLevel $net]}] }

# capacitors

# one mim: plate, mimcap, top contact and metal4, with a 0.6 um tab below the plate for its vias
proc mim {x y width height {plate 1}} {
    if {$plate} {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + $width + 0.2}] [expr {$y + $height + 0.2}]
    }
    rect mimcap $x $y [expr {$x + $width}] [expr {$y + $height}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $width - 0.195}] [expr {$y + $height - 0.195}]
    cut mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $width - 0.2}] [expr {$y + $height - 0.2}]
}

# dummy with both plates tied by metal4 and a via3 in the tab, tie um from its left edge
proc dummy {x y width height tie {plate 0}} {
    mim $x $y $width $height $plate
    set tie [expr {$x + $tie}]
    rect m4 [expr {$tie - 0.2}] [expr {$y - 0.565}] [expr {$tie + 0.2}] [expr {$y + 0.3}]
    square_cut via3 $tie [expr {$y - 0.4}] 0.32
}

# vertical metal2 tracks from the unit tabs down to the bottom-plate buses, collected by column
set tracks {}
set trackTop [dict create]
proc unit_via {net x y} {
    square_cut via2 $x [expr {$y - 0.31}] 0.28
    set key "$net $x"
    if {![dict exists $::trackTop $key] || [dict get $::trackTop $key] < $y} {
        dict set ::trackTop $key $y
    }
}

proc draw_tracks {} {
    dict for {key top} $::trackTop {
        lassign $key net x
        lappend ::tracks $x
        if {$net eq "VSS"} {
            set bottom [dict get $::railY VSS]
        } else {
            set bottom [busY $net]
        }
        rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$top - 0.12}]
        square_cut via2 $x [expr {$bottom + 0.2}] 0.28
        reach $net [expr {$x - 0.2}]
        reach $net [expr {$x + 0.2}]
    }
}

# a column holds at most two nets, whose tracks run under the plates at first and first + 0.6 um
proc array_unit {net x y width height slots first} {
    mim $x $y $width $height
    unit_via $net [expr {$x + $first + 0.6 * [lsearch $slots $net]}] $y
}

proc column_nets {map column} {
    set nets {}
    foreach row $map {
        set net [lindex $row $column]
        if {[lsearch $nets $net] < 0} { lappend nets $net }
    }
    return $nets
}

# main arrays of 4 x 8 units, each point-symmetric about its centre, inside one dummy ring
set pitchX 4.8
set pitchY 5.1
set msbMap {
    {BM4 BM4 BM4 BM3 BM3 BM4 BM4 BM4}
    {BM3 BM2 BM1 BM0 BM3 BM4 BM2 BM4}
    {BM4 BM2 BM4 BM3 BG  BM1 BM2 BM3}
    {BM4 BM4 BM4 BM3 BM3 BM4 BM4 BM4}
}
set lsbMap {
    {BL4 BL4 BL4 BL3 BL3 BL4 BL4 BL4}
    {BL3 BL2 BL1 BL0 BL3 BL4 BL2 BL4}
    {BL4 BL2 BL4 BL3 BL5 BL1 BL2 BL3}
    {BL4 BL4 BL4 BL3 BL3 BL4 BL4 BL4}
}

proc unit_x {column} { return [expr {$column * $::pitchX + 0.9}] }
proc unit_y {row} { return [expr {$::ringY + $row * $::pitchY + 1.05}] }

proc draw_array {map firstColumn} {
    for {set column 0} {$column < 8} {incr column} {
        set slots [column_nets $map $column]
        for {set row 0} {$row < 4} {incr row} {
            array_unit [lindex $map $row $column] [unit_x [expr {$firstColumn + $column}]] [unit_y [expr {$row + 1}]] 3 3 $slots 0
        }
    }
}

draw_array $msbMap 1
draw_array $lsbMap 10

# dummy ring and the separating column, on one metal3 frame tied to VSS
set ringTop [expr {$ringY + 6 * $pitchY}]
set ringRight [expr {18 * $pitchX + 4.1}]
for {set column 0} {$column < 19} {incr column} {
    for {set row 0} {$row < 6} {incr row} {
        set edge [expr {$row == 0 || $row == 5 || $column == 0 || $column == 18}]
        set separator [expr {$column == 9 && $row != 3}]
        if {$edge || $separator} {
            dummy [unit_x $column] [unit_y $row] 3 3 2.7
        }
    }
}
foreach {x1 y1 x2 y2} [list \
        0.7 [expr {$ringY + 0.45}] $ringRight [expr {$ringY + 4.25}] \
        0.7 [expr {$ringTop - 4.65}] $ringRight [expr {$ringTop - 0.85}] \
        0.7 [expr {$ringY + 0.45}] 4.1 [expr {$ringTop - 0.85}] \
        [expr {18 * $pitchX + 0.7}] [expr {$ringY + 0.45}] $ringRight [expr {$ringTop - 0.85}] \
        [expr {9 * $pitchX + 0.7}] [expr {$ringY + 0.45}] [expr {9 * $pitchX + 4.1}] [expr {$ringY + 2 * $pitchY + 4.25}] \
        [expr {9 * $pitchX + 0.7}] [expr {$ringY + 4 * $pitchY + 0.45}] [expr {9 * $pitchX + 4.1}] [expr {$ringTop - 0.85}]] {
    rect m3 $x1 $y1 $x2 $y2
}

# frame to the VSS rail, down the left edge
rect m2 0.7 [dict get $railY VSS] 1.3 [expr {$ringY + 0.95}]
square_cut via2 1.0 [expr {$ringY + 0.7}] 0.28
square_cut via2 1.0 [expr {[dict get $railY VSS] + 0.2}] 0.28
reach VSS 0.7

# top plates joined by a metal4 strap through each row and a spine beside each array
proc strap {x1 x2 row} {
    set y [expr {$::ringY + $row * $::pitchY + 2.55}]
    rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
set pSpine [expr {$pitchX - 0.3}]
set xSpine [expr {18 * $pitchX - 0.3}]
for {set row 1} {$row <= 4} {incr row} {
    strap $pSpine [expr {[unit_x 8] + 2.805}] $row
    strap [expr {10 * $pitchX + 0.6}] [expr {$xSpine + 0.6}] $row
}
set topStrap [expr {$ringY + 4 * $pitchY + 3.05}]
rect m4 $pSpine $jogY [expr {$pSpine + 0.6}] $topStrap
rect m4 $xSpine $jogY [expr {$xSpine + 0.6}] $topStrap

# bridge in the separating column, top plate on the p strap and bottom plate (its tab) to x
set bridgeX [expr {[unit_x 9] - 0.095}]
set bridgeY [expr {[unit_y 3] - 0.095}]
mim $bridgeX $bridgeY 3.195 3.19
strap [expr {8 * $pitchX + 3.5}] [expr {$bridgeX + 3.0}] 3
square_cut via3 [expr {$bridgeX + 2.6}] [expr {$bridgeY - 0.4}] 0.32
rect m4 [expr {$bridgeX + 2.4}] [expr {$bridgeY - 0.6}] [expr {10 * $pitchX + 0.4}] [expr {$bridgeY - 0.2}]
rect m4 [expr {10 * $pitchX - 0.1}] [expr {$bridgeY - 0.6}] [expr {10 * $pitchX + 0.6}] [expr {$ringY + 3 * $pitchY + 3.05}]

# p leaves the ring down the left edge to its reset switch, shielded by a VSS metal3 plate
# below and metal4 guards beside it
set pReset 2.5
rect m4 [expr {$pReset - 0.09}] $jogY [expr {$pSpine + 0.6}] [expr {$jogY + 0.6}]
set shieldTop [expr {$ringY - 0.29}]
rect m3 0.7 9.4 3.2 $shieldTop
rect m3 3.2 13.6 3.8 $shieldTop
rect m3 3.2 17.0 5.3 $shieldTop
rect m4 1.6 9.4 2.0 $shieldTop
rect m4 3.4 9.4 3.8 17.0
square_cut via2 1.0 10.0 0.28
square_cut via3 1.8 10.0 0.32
square_cut via3 3.6 14.0 0.32

# calibration capacitor of 2 x 8 quarter units right of the ring, one of them a dummy
set ccX 92.0
set ccY [expr {$ringY + $pitchY}]
set ccMap {
    {BC3 BC3 BC2 BC0 BC1 BC2 BC3 BC3}
    {BC3 BC3 BC2 BC1 VSS BC2 BC3 BC3}
}
for {set column 0} {$column < 8} {incr column} {
    set slots [column_nets $ccMap $column]
    for {set row 0} {$row < 2} {incr row} {
        set net [lindex $ccMap $row $column]
        set x [expr {$ccX + 3.0 * $column + 0.8}]
        set y [expr {$ccY + 3.4 * $row + 1.0}]
        if {$net eq "VSS"} {
            dummy $x $y 1.415 1.415 0.3 1
            unit_via VSS [expr {$x + 0.25 + 0.6 * [lsearch $slots $net]}] $y
        } else {
            array_unit $net $x $y 1.415 1.415 $slots 0.25
        }
    }
}
set ccSpine [expr {$ccX - 1.0}]
set ccRight [expr {$ccX + 23.4}]
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$ccY + 3.4 * $row + 1.41}]
    if {$row == 0} {
        rect m4 $ccSpine $y [expr {$ccRight + 0.6}] [expr {$y + 0.6}]
    } else {
        rect m4 $ccSpine $y [expr {$ccX + 11.1}] [expr {$y + 0.6}]
        rect m4 [expr {$ccX + 15.9}] $y [expr {$ccRight + 0.6}] [expr {$y + 0.6}]
    }
}
rect m4 $ccRight [expr {$ccY + 1.41}] [expr {$ccRight + 0.6}] [expr {$ccY + 4.81 + 0.6}]

# switches

# poly contact left of x0, centred at yc
proc gate_contact {x0 yc} {
    rect li [expr {$x0 - 0.45}] [expr {$yc - 0.165}] [expr {$x0 - 0.24}] [expr {$yc + 0.165}]
    rect m1 [expr {$x0 - 0.47}] [expr {$yc - 0.115}] [expr {$x0 - 0.18}] [expr {$yc + 0.115}]
    foreach layer [list pc mcon] {
        cut $layer [expr {$x0 - 0.41}] [expr {$yc - 0.085}] [expr {$x0 - 0.24}] [expr {$yc + 0.085}]
    }
}

# one device with its drain up, its source down and its gate contact left of the channel
proc device {kind x0 width length} {
    set diff [expr {$kind eq "pfetlvt" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "pfetlvt" ? "pdc" : "ndc"}]
    set y0 $::devY
    set g0 [expr {$y0 + 0.29}]
    set g1 [expr {$g0 + $length}]
    set x1 [expr {$x0 + $width}]
    set yc [expr {($g0 + $g1) / 2.0}]
    set half [expr {max(0.165, $length / 2.0)}]
    rect $diff $x0 $y0 $x1 $g0
    rect $kind $x0 $g0 $x1 $g1
    rect $diff $x0 $g1 $x1 [expr {$g1 + 0.29}]
    rect poly $x1 $g0 [expr {$x1 + 0.13}] $g1
    rect poly [expr {$x0 - 0.16}] $g0 $x0 $g1
    rect poly [expr {$x0 - 0.49}] [expr {$yc - $half}] [expr {$x0 - 0.16}] [expr {$yc + $half}]
    gate_contact $x0 $yc
    foreach bottom [list [expr {$y0 + 0.06}] [expr {$g1 + 0.06}]] {
        set top [expr {$bottom + 0.17}]
        foreach layer [list $contact mcon] {
            cut $layer [expr {$x0 + 0.06}] $bottom [expr {$x1 - 0.06}] $top
        }
        rect li [expr {$x0 - 0.02}] $bottom [expr {$x1 + 0.02}] $top
        rect m1 [expr {$x0 + 0.03}] [expr {$bottom - 0.06}] [expr {$x1 - 0.03}] [expr {$top + 0.06}]
    }
    return [list $yc $g1]
}

# a metal1 line down to a rail, or to a pin at the bottom edge
proc stub_down {net x1 x2 top} {
    if {[dict exists $::railY $net]} {
        set y [dict get $::railY $net]
        rect m1 $x1 $y $x2 $top
        drop_to_m3 [expr {($x1 + $x2) / 2.0}] [expr {$y + 0.2}]
        reach $net $x1
        reach $net $x2
    } else {
        rect m1 $x1 0 $x2 $top
        pin $net m1 $x1 0 $x2 0.4
    }
}

# a metal1 riser from the drain up to its bus
proc riser {net x bottom} {
    set y [expr {[busY $net] + 0.2}]
    rect m1 [expr {$x - 0.18}] $bottom [expr {$x + 0.18}] [expr {$y + 0.2}]
    drop_to_m3 $x $y
    reach $net [expr {$x - 0.18}]
    reach $net [expr {$x + 0.18}]
}

# a drain riser must keep clear of the array tracks that pass its bus
proc clear {x} {
    foreach track $::tracks {
        if {abs($x - $track) < 0.5} { return 0 }
    }
    return 1
}

# the first x from low to high in 0.05 um steps that is clear, or none
proc clear_between {low high} {
    for {set x $low} {$x <= $high + 1e-6} {set x [expr {$x + 0.05}]} {
        if {[clear $x]} { return $x }
    }
    return ""
}

set cursor 0
proc place_switch {kind width length drain gate source {gap 1.0}} {
    set x0 [expr {$::cursor + $gap}]
    while {[set drainX [clear_between [expr {$x0 + 0.21}] [expr {$x0 + $width - 0.21}]]] eq ""} {
        set x0 [expr {$x0 + 0.05}]
    }
    lassign [device $kind $x0 $width $length] yc drainBottom
    riser $drain $drainX $drainBottom
    stub_down $gate [expr {$x0 - 0.47}] [expr {$x0 - 0.18}] [expr {$yc + 0.115}]
    stub_down $source [expr {$x0 + 0.03}] [expr {$x0 + 0.39}] [expr {$::devY + 0.29}]
    set ::cursor [expr {$x0 + $width}]
}

# count fingers of 2.5 um across one diffusion, sources and drains alternating from a source at x0.
# A poly bar above joins the gates, a metal1 strap over the bar the drains and one below the sources.
proc fingers {kind count length drain gate source {gap 1.0}} {
    set diff [expr {$kind eq "pfetlvt" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "pfetlvt" ? "pdc" : "ndc"}]
    set pitch [expr {0.29 + $length}]
    set lastDrain [expr {2 * (($count + 1) / 2) - 1}]
    set lastSource [expr {2 * ($count / 2)}]
    set y0 $::devY
    set y1 [expr {$y0 + 2.5}]
    set bar [expr {$y1 + 0.08}]
    set strap [expr {$y1 + 0.15}]

    set x0 [expr {$::cursor + $gap}]
    while {[set drainX [clear_between [expr {$x0 + $pitch + 0.145}] [expr {$x0 + $lastDrain * $pitch + 0.145}]]] eq ""} {
        set x0 [expr {$x0 + 0.05}]
    }
    set x1 [expr {$x0 + $count * $pitch + 0.29}]

    rect $diff $x0 $y0 $x1 $y1
    for {set finger 0} {$finger < $count} {incr finger} {
        set g0 [expr {$x0 + $finger * $pitch + 0.29}]
        set g1 [expr {$g0 + $length}]
        rect $kind $g0 $y0 $g1 $y1
        rect poly $g0 [expr {$y0 - 0.13}] $g1 $y0
        rect poly $g0 $y1 $g1 $bar
    }
    rect poly [expr {$x0 - 0.49}] $bar [expr {$x1 - 0.29}] [expr {$bar + 0.33}]
    gate_contact $x0 [expr {$bar + 0.165}]

    for {set strip 0} {$strip <= $count} {incr strip} {
        set xs [expr {$x0 + $strip * $pitch}]
        foreach layer [list $contact mcon] {
            cut $layer [expr {$xs + 0.06}] [expr {$y0 + 0.06}] [expr {$xs + 0.23}] [expr {$y1 - 0.06}]
        }
        rect li [expr {$xs + 0.06}] [expr {$y0 - 0.02}] [expr {$xs + 0.23}] [expr {$y1 + 0.02}]
        if {$strip % 2} {
            rect m1 $xs [expr {$y0 + 0.03}] [expr {$xs + 0.29}] [expr {$strap + 0.3}]
        } else {
            rect m1 $xs [expr {$y0 - 0.45}] [expr {$xs + 0.29}] [expr {$y1 - 0.03}]
        }
    }
    rect m1 [expr {$x0 + $pitch}] $strap [expr {$x0 + $lastDrain * $pitch + 0.29}] [expr {$strap + 0.3}]
    rect m1 $x0 [expr {$y0 - 0.45}] [expr {$x0 + $lastSource * $pitch + 0.29}] [expr {$y0 - 0.15}]

    riser $drain $drainX $strap
    stub_down $gate [expr {$x0 - 0.47}] [expr {$x0 - 0.18}] [expr {$bar + 0.28}]
    stub_down $source [expr {$x0 + 0.03}] [expr {$x0 + 0.39}] [expr {$y0 - 0.15}]
    set ::cursor $x1
}

# reset switch, whose drain climbs to the top plates' metal4
proc reset_switch {kind x0 top gate source} {
    lassign [device $kind $x0 0.42 0.15] yc drainBottom
    set x [expr {$x0 + 0.21}]
    rect m1 [expr {$x - 0.18}] $drainBottom [expr {$x + 0.18}] [expr {$::stackY + 0.2}]
    drop_to_m3 $x $::stackY
    rect m3 [expr {$x - 0.25}] [expr {$::stackY - 0.25}] [expr {$x + 0.25}] [expr {$::stackY + 0.25}]
    square_cut via3 $x $::stackY 0.32
    rect m4 [expr {$x - 0.3}] [expr {$::stackY - 0.3}] [expr {$x + 0.3}] $top
    stub_down $gate [expr {$x0 - 0.47}] [expr {$x0 - 0.18}] [expr {$yc + 0.115}]
    stub_down $source [expr {$x0 + 0.03}] [expr {$x0 + 0.39}] [expr {$::devY + 0.29}]
    set ::cursor [expr {$x0 + 0.42}]
}

# substrate or well tie from the tap strip's local interconnect
proc tie {net {gap 0.5}} {
    set x [expr {$::cursor + $gap}]
    cut mcon [expr {$x - 0.085}] [expr {$::devY - 0.56}] [expr {$x + 0.085}] [expr {$::devY - 0.39}]
    stub_down $net [expr {$x - 0.18}] [expr {$x + 0.18}] [expr {$::devY - 0.36}]
    set ::cursor [expr {$x + 0.18}]
}

proc tap_strip {kind x1 x2} {
    set y $::devY
    rect [expr {$kind eq "ptap" ? "psd" : "nsd"}] $x1 [expr {$y - 0.68}] $x2 [expr {$y - 0.27}]
    cut [expr {$kind eq "ptap" ? "psc" : "nsc"}] [expr {$x1 + 0.12}] [expr {$y - 0.56}] [expr {$x2 - 0.12}] [expr {$y - 0.39}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.56}] [expr {$x2 - 0.04}] [expr {$y - 0.39}]
}

draw_tracks

# left group: p reset, msb switches to vss (regular) and to vs (lvt)
set cursor 1.2
tie VSS 0.5
set leftStrip [expr {$cursor - 0.5}]
reset_switch nfetlvt $pReset [expr {$jogY + 0.6}] RSTP VCM

foreach bit {4 3 2 1 0} width {1 0.5 0.42 0.42 0.42} {
    place_switch nfet $width 0.15 BM$bit MN$bit VSS
}
place_switch nfet 0.42 0.15 BG SMPB VSS
tie VSS
foreach bit {4 3 2 1 0} count {16 8 4 2 1} {
    fingers nfetlvt $count 0.15 BM$bit SMP VS
}
fingers nfetlvt 1 0.15 BG SMP VS
tie VSS

# one n-well for every pmos
set wellStart [expr {$cursor + 0.75}]
set cursor [expr {$wellStart + 0.1}]
tie VDD 0.5
foreach bit {4 3 2 1 0} count {16 8 4 2 1} {
    fingers pfetlvt $count 0.35 BM$bit SMPB VS
}
fingers pfetlvt 1 0.35 BG SMPB VS
foreach bit {4 3 2 1 0} width {1 0.5 0.42 0.42 0.42} {
    place_switch pfetlvt $width 0.35 BM$bit MP$bit VREF
}
foreach bit {4 3 2 1 0 5} width {1 0.5 0.42 0.42 0.42 0.42} {
    place_switch pfetlvt $width 0.35 BL$bit LP$bit VREF
}
set wellEnd [expr {$cursor + 0.4}]
rect nwell $wellStart [expr {$devY - 0.86}] $wellEnd [expr {$devY + 2.9}]
tap_strip ntap [expr {$wellStart + 0.18}] [expr {$wellEnd - 0.18}]

# right group: lsb switches to vss, x reset, calibration switches
set cursor [expr {$wellEnd + 0.6}]
tie VSS 0.5
foreach bit {4 3 2 1 0 5} width {1 0.5 0.42 0.42 0.42 0.42} {
    place_switch nfet $width 0.15 BL$bit LN$bit VSS
}
tie VSS
set xReset [expr {$cursor + 1.0}]
reset_switch nfet $xReset [expr {$jogY + 0.6}] RSTX VSS
rect m4 $xSpine $jogY [expr {$xReset + 0.51}] [expr {$jogY + 0.6}]
rect m4 $ccSpine $jogY [expr {$ccSpine + 0.6}] [expr {$ccY + 4.81 + 0.6}]
foreach bit {3 2 1 0} {
    place_switch nfet 0.42 0.15 BC$bit CC$bit VSS
}
tie VSS
tap_strip ptap $leftStrip [expr {$wellStart - 0.13}]
tap_strip ptap [expr {$wellEnd + 0.5}] [expr {$cursor + 0.5}]

# buses and rails
dict for {net span} $extent {
    lassign $span low high
    if {[dict exists $railY $net]} {
        set y [dict get $railY $net]
    } else {
        set y [busY $net]
    }
    rect m3 [expr {$low - 0.05}] $y [expr {$high + 0.05}] [expr {$y + 0.4}]
    pin $net m3 [expr {$low - 0.05}] $y [expr {$low + 0.35}] [expr {$y + 0.4}]
}
pin P m4 [expr {$pReset - 0.09}] $jogY [expr {$pReset + 0.51}] [expr {$jogY + 0.6}]
pin X m4 $ccSpine $jogY [expr {$ccSpine + 0.6}] [expr {$jogY + 0.6}]

foreach order {{ndc pdc psc nsc pc} {mcon} {via1} {via2} {via3} {mimcc}} {
    foreach item $cuts {
        lassign $item layer x1 y1 x2 y2
        if {[lsearch $order $layer] >= 0} { rect $layer $x1 $y1 $x2 $y2 }
    }
}
foreach item $pins {
    lassign $item name layer x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
}

select top cell
gds write $out/funcal_dac.gds
quit -noprompt
