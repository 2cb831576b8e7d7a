# Whalock ring block in Magic: csinv, ring_mux, dummy_mux, cap_bank and the assembled whalock_ring

set outdir [file normalize build/layout]
file mkdir $outdir
cd $outdir
file delete -force {*}[glob -nocomplain *.mag *.ext *.gds *.lvs.spice]
drc style drc(full)
snap internal

# geometry helpers in um (200 internal units a micron)
proc um {v} { return [expr {round($v * 200)}] }
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer width x1 x2 y} {
    set y [grid $y]
    set h [expr {$width / 2.0}]
    rect $layer [grid $x1] [expr {$y - $h}] [grid $x2] [expr {$y + $h}]
}

proc vwire {layer width x y1 y2} {
    set x [grid $x]
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [grid $y1] [expr {$x + $h}] [grid $y2]
}

# metal 4 routes with square ends, so that corners fill
proc h4 {x1 x2 y} { hwire m4 0.3 [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] $y }
proc v4 {x y1 y2} { vwire m4 0.3 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] }

# vias with their metal pads stretched in the direction each rule needs
proc pad {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

proc via_at {x y cut half lower lower_w lower_h upper upper_w upper_h} {
    set x [grid $x]
    set y [grid $y]
    pad $lower $x $y $lower_w $lower_h
    pad $upper $x $y $upper_w $upper_h
    pad $cut $x $y $half $half
}

proc via1 {x y} { via_at $x $y via1 0.13 m1 0.16 0.13 m2 0.13 0.16 }
proc via2 {x y} { via_at $x $y via2 0.14 m2 0.185 0.14 m3 0.165 0.165 }
proc via3 {x y} { via_at $x $y via3 0.16 m3 0.19 0.16 m4 0.165 0.19 }

proc stack {x y {top 3}} {
    via1 $x $y
    if {$top >= 3} { via2 $x $y }
    if {$top >= 4} {
        via3 $x $y
        pad m3 [grid $x] [grid $y] 0.25 0.25
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# A kit transistor centred at x y, with its gate contacts on one side ("bot" or "top"), or on
# both for a short nfet with fingers, where the generator puts them on alternate sides.
# The generator shifts the diffusion away from a one-sided contact row.
proc mos {name type w l nf x y side {ring {}}} {
    global dev
    set gt [expr {$side ne "bot"}]
    set gb [expr {$side ne "top"}]
    set vt [expr {[lsearch $ring top] >= 0 ? 100 : 0}]
    set vb [expr {[lsearch $ring bot] >= 0 ? 100 : 0}]
    set vl [expr {[lsearch $ring left] >= 0 ? 100 : 0}]
    set vr [expr {[lsearch $ring right] >= 0 ? 100 : 0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf topc $gt botc $gb viagt $vt viagb $vb viagl $vl viagr $vr]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name

    set pfet [string match pfet* $type]
    set shift [expr {$pfet ? 0.1775 : 0.155}]
    set kpad [expr {$pfet ? 0.3175 : 0.275}]
    set kring [expr {$pfet ? 0.655 : 0.63}]
    if {$side eq "both"} {
        set shift 0
        set kring 0.785
    }
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && !$pfet} { set pitch [expr {max($l, 0.19) + 0.29}] }
    set sign [expr {$side eq "top" ? -1 : 1}]
    set yc [expr {$y + $sign * $shift}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set dev($name) [dict create x $x y $y w $w yc $yc strips $strips gates $gates \
        gate_y [expr {$yc - $sign * ($w / 2.0 + $kpad)}] \
        gate_top [expr {$yc + $w / 2.0 + $kpad}] \
        ring_top [expr {$y + $w / 2.0 + $kring}] ring_bot [expr {$y - $w / 2.0 - $kring}] \
        top [expr {$yc + $w / 2.0}] bot [expr {$yc - $w / 2.0}]]
}

proc geo {name key} { global dev; return [dict get $dev($name) $key] }

# strips of one parity (0 even, 1 odd)
proc strips {name parity} {
    set out {}
    set i 0
    foreach x [geo $name strips] {
        if {$i % 2 == $parity} { lappend out $x }
        incr i
    }
    return $out
}

# join the gate contacts of a device with a bar of metal 1
proc gate_bar {name} {
    set g [geo $name gates]
    hwire m1 0.26 [expr {[lindex $g 0] - 0.155}] [expr {[lindex $g end] + 0.155}] [geo $name gate_y]
}

# vias on one parity of strips at height y, joined by a bar of metal 2
proc sd_bar {name parity y {x1 {}} {x2 {}}} {
    set xs [strips $name $parity]
    foreach x $xs { via1 $x $y }
    if {$x1 eq ""} { set x1 [expr {[lindex $xs 0] - 0.13}] }
    if {$x2 eq ""} { set x2 [expr {[lindex $xs end] + 0.13}] }
    hwire m2 0.32 $x1 $x2 $y
}

# strips of one parity carried on metal 1 to the guard ring bar on the given side
proc to_ring {name parity side} {
    foreach x [strips $name $parity] {
        if {$side eq "top"} {
            vwire m1 0.23 $x [geo $name top] [geo $name ring_top]
        } else {
            vwire m1 0.23 $x [geo $name ring_bot] [geo $name bot]
        }
    }
}

proc upper {name} { expr {[geo $name yc] + [geo $name w] / 4.0} }
proc lower {name} { expr {[geo $name yc] - [geo $name w] / 4.0} }

proc new_cell {name} {
    global dev
    array unset dev
    load $name -silent
}

proc finish_cell {name} {
    global outdir
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} { set errors 0 }
    puts "DRC $name $errors"
    if {$errors > 0} { puts [drc listall why] }
    set box [box values]
    puts [format "SIZE %s %.2f x %.2f um" $name [expr {([lindex $box 2] - [lindex $box 0]) / 200.0}] \
        [expr {([lindex $box 3] - [lindex $box 1]) / 200.0}]]
    save $name
    gds write $name.gds
    extract all
    ext2spice lvs
    ext2spice -o $name.lvs.spice
    # flattened, with every capacitance, as the sign-off extracts it: whalock.pex merges its
    # parallel fingers into the netlist that benches simulate
    flatten ${name}_flat
    load ${name}_flat
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $name.raw.spice
    load $name
    return $errors
}

# a rail on metal 3 over a guard ring bar, with vias at the given places on the bar
proc rail {name y x1 x2 xs} {
    foreach x $xs { stack $x $y }
    pin $name m3 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# next device centre below one of width w1 at y1, rings apart by the given gap
proc below {y1 w1 w2 gap {k1 0.655} {k2 0.655}} {
    return [grid [expr {$y1 - $w1 / 2.0 - $k1 - $gap - $w2 / 2.0 - $k2}]]
}

set errors 0

# csinv
new_cell csinv
set edge 4.3
mos m1 pfet_01v8_lvt 4 0.35 10 0 0 bot top
mos m2 pfet_01v8_lvt 3 0.35 2 0 [below 0 4 3 0.55] bot
set y3 [below [geo m2 y] 3 3 1.0 0.885 0.63]
mos m3 nfet_01v8_lvt 3 0.15 1 0 $y3 top
mos m4 nfet_01v8_lvt 4 0.3 5 0 [below $y3 3 4 0.55 0.63 0.63] top bot
rect nwell -4.035 [expr {[geo m2 ring_bot] - 0.265}] 4.035 [expr {[geo m1 ring_top] + 0.265}]

# top: m1 drains to m2 sources
to_ring m1 0 top
gate_bar m1
sd_bar m1 1 [lower m1]
sd_bar m2 0 [upper m2] -1.145
via2 -0.96 [lower m1]
via2 -0.96 [upper m2]
vwire m3 0.33 -0.96 [lower m1] [upper m2]

# out: m2 drains down to m3's drain
gate_bar m2
sd_bar m2 1 [lower m2] {} 1.8
via1 -0.22 [upper m3]
hwire m2 0.32 -0.22 1.65 [upper m3]
via2 1.5 [upper m3]
via2 1.5 [lower m2]
vwire m3 0.33 1.5 [upper m3] [lower m2]
set yio [expr {([geo m2 ring_bot] + [geo m3 ring_top]) / 2.0}]
pin out m3 1.35 [expr {$yio - 0.25}] $edge [expr {$yio + 0.25}]

# in: both gates, then out to the left edge
vwire m1 0.23 0 [geo m3 gate_y] [geo m2 gate_y]
rect m1 -0.145 [expr {[geo m3 gate_y] - 0.115}] 0.145 [expr {[geo m3 gate_y] + 0.115}]
hwire m1 0.26 -1.5 0 $yio
stack -1.5 $yio
pin in m3 -$edge [expr {$yio - 0.25}] -1.35 [expr {$yio + 0.25}]

# bottom: m3 source to the m4 drains
via1 0.22 [lower m3]
hwire m2 0.32 0.22 1.05 [lower m3]
sd_bar m4 1 [upper m4] {} 1.6
via2 0.9 [lower m3]
via2 0.9 [upper m4]
vwire m3 0.33 0.9 [lower m3] [upper m4]
to_ring m4 0 bot
gate_bar m4

# bias buses across the cell
via1 0.32 [geo m1 gate_y]
pin vbp m2 -$edge [expr {[geo m1 gate_y] - 0.16}] $edge [expr {[geo m1 gate_y] + 0.16}]
via1 0 [geo m4 gate_y]
pin vbn m2 -$edge [expr {[geo m4 gate_y] - 0.16}] $edge [expr {[geo m4 gate_y] + 0.16}]

rail vdd [geo m1 ring_top] -$edge $edge [strips m1 1]
rail vss [geo m4 ring_bot] -$edge $edge [strips m4 1]
set stage [dict create yio $yio vbp [geo m1 gate_y] vbn [geo m4 gate_y] \
    vdd [geo m1 ring_top] vss [geo m4 ring_bot] edge $edge]
incr errors [finish_cell csinv]

# ring_mux, and dummy_mux with sel low: ring branch on the left, reference branch on the right
proc mux {name dummy} {
    new_cell $name
    set xb 8.6
    set xo 4.3
    set left -5.6
    set right 12.9
    set r2 [below 0 4 3 0.55]
    set r3 [below $r2 3 3 0.55]
    set r4 [below $r3 3 3 1.0 0.885 0.63]
    set r5 [below $r4 3 3 0.55 0.63 0.63]
    set r6 [below $r5 3 4 0.55 0.63 0.63]

    mos m1 pfet_01v8_lvt 4 0.35 10 0 0 bot top
    mos m2a pfet_01v8_lvt 3 0.35 4 -2.125 $r2 bot
    mos m2b pfet_01v8_lvt 3 0.35 4 2.125 $r2 bot
    mos m3 pfet_01v8_lvt 3 0.35 2 0 $r3 bot
    mos m4 nfet_01v8_lvt 3 0.15 1 0 $r4 top
    mos m5a nfet_01v8_lvt 3 0.15 1 -1.2 $r5 top
    mos m5b nfet_01v8_lvt 3 0.15 1 1.2 $r5 top
    mos m6 nfet_01v8_lvt 4 0.3 5 0 $r6 top bot
    if {!$dummy} { mos m11 pfet_01v8_lvt 4 0.35 10 $xb 0 bot top }
    mos m7 pfet_01v8_lvt 3 0.35 2 $xb $r2 bot
    mos m8 pfet_01v8_lvt 3 0.35 4 $xb $r3 bot
    mos m9 nfet_01v8_lvt 1.5 0.15 2 $xb $r4 both
    mos m10 nfet_01v8_lvt 3 0.15 1 $xb $r5 top
    if {!$dummy} { mos m12 nfet_01v8_lvt 4 0.3 10 $xb $r6 top bot }
    rect nwell -4.35 [expr {[geo m3 ring_bot] - 0.265}] [expr {$xb + 4.035}] [expr {[geo m1 ring_top] + 0.265}]
    set vdd_y [geo m1 ring_top]
    set vss_y [geo m6 ring_bot]
    set y_top [expr {$vdd_y + 0.9}]

    # top: m1 drains to both m2 sources
    to_ring m1 0 top
    gate_bar m1
    sd_bar m1 1 [lower m1]
    foreach d {m2a m2b} x {-1.6 1.6} {
        sd_bar $d 0 [upper $d]
        via2 $x [lower m1]
        via2 $x [upper $d]
        vwire m3 0.33 $x [upper $d] [lower m1]
    }

    # ring_p
    sd_bar m2a 1 [lower m2a] {} -0.8
    sd_bar m2b 1 [lower m2b] 0.8 {}
    sd_bar m3 0 [upper m3] -1.185 1.185
    foreach d {m2a m2b} x {-1.0 1.0} {
        via2 $x [lower $d]
        via2 $x [upper m3]
        vwire m3 0.33 $x [upper m3] [lower $d]
    }

    # out: both drains of row three, then down to m4 and m9
    sd_bar m3 1 [lower m3] {} [expr {$xb + 0.77}]
    sd_bar m8 1 [lower m8]
    via1 0.22 [upper m4]
    hwire m2 0.32 0.22 [expr {$xo + 0.185}] [upper m4]
    via1 $xb [upper m9]
    hwire m2 0.32 [expr {$xo - 0.185}] $xb [upper m9]
    set y_low [expr {([upper m4] + [upper m9]) / 2.0}]
    via2 $xo $y_low
    via2 $xo [lower m3]
    vwire m3 0.33 $xo $y_low [lower m3]
    set yio [expr {([geo m3 ring_bot] + [geo m4 ring_top]) / 2.0}]
    pin out m3 [expr {$xo - 0.15}] [expr {$yio - 0.25}] $right [expr {$yio + 0.25}]

    # ring: gates of m3 and m4
    gate_bar m3
    vwire m1 0.23 0 [geo m4 gate_y] [geo m3 gate_y]
    rect m1 -0.145 [expr {[geo m4 gate_y] - 0.115}] 0.145 [expr {[geo m4 gate_y] + 0.115}]
    hwire m1 0.26 -1.5 0 $yio
    stack -1.5 $yio
    pin ring m3 $left [expr {$yio - 0.25}] -1.35 [expr {$yio + 0.25}]

    # ring_n
    via1 -0.22 [lower m4]
    via2 -0.22 [lower m4]
    vwire m3 0.33 -0.22 [upper m5a] [lower m4]
    hwire m3 0.33 -0.98 0.98 [upper m5a]
    foreach x {-0.98 0.98} {
        via1 $x [upper m5a]
        via2 $x [upper m5a]
    }

    # bottom
    sd_bar m6 1 [upper m6] -1.6 {}
    foreach x {-1.42 1.42} xv {-1.1 1.1} {
        via1 $x [lower m5a]
        hwire m2 0.32 $x $xv [lower m5a]
        via2 $xv [lower m5a]
        via2 $xv [upper m6]
        vwire m3 0.33 $xv [upper m6] [lower m5a]
    }
    to_ring m6 0 bot
    gate_bar m6

    # top_ref, or vdd in the dummy
    sd_bar m7 0 [upper m7] [expr {$xb - 1.145}]
    via2 [expr {$xb - 0.96}] [upper m7]
    if {$dummy} {
        vwire m3 0.33 [expr {$xb - 0.96}] [upper m7] $vdd_y
    } else {
        to_ring m11 0 top
        gate_bar m11
        sd_bar m11 1 [lower m11]
        via2 [expr {$xb - 0.96}] [lower m11]
        vwire m3 0.33 [expr {$xb - 0.96}] [upper m7] [lower m11]
    }

    # ref_p
    gate_bar m7
    sd_bar m7 1 [lower m7] {} [expr {$xb + 0.505}]
    sd_bar m8 0 [upper m8]
    via2 [expr {$xb + 0.32}] [lower m7]
    via2 [expr {$xb + 0.32}] [upper m8]
    vwire m3 0.33 [expr {$xb + 0.32}] [upper m8] [lower m7]

    # ref_n
    sd_bar m9 0 [lower m9]
    via2 [expr {$xb + 0.22}] [lower m9]
    via1 [expr {$xb + 0.22}] [upper m10]
    via2 [expr {$xb + 0.22}] [upper m10]
    vwire m3 0.33 [expr {$xb + 0.22}] [upper m10] [lower m9]

    # bottom_ref, or vss in the dummy
    via1 [expr {$xb - 0.22}] [lower m10]
    via2 [expr {$xb - 0.22}] [lower m10]
    if {$dummy} {
        vwire m3 0.33 [expr {$xb - 0.22}] $vss_y [lower m10]
    } else {
        sd_bar m12 1 [upper m12]
        via2 [expr {$xb - 0.22}] [upper m12]
        vwire m3 0.33 [expr {$xb - 0.22}] [upper m12] [lower m10]
        to_ring m12 0 bot
        gate_bar m12
    }

    # gates of m9 sit on both sides, joined around the left end
    set xg [expr {$xb - 1.3}]
    hwire m1 0.23 [expr {$xg - 0.115}] [expr {$xb - 0.095}] [geo m9 gate_y]
    hwire m1 0.23 [expr {$xg - 0.115}] [expr {$xb + 0.385}] [geo m9 gate_top]
    vwire m1 0.23 $xg [geo m9 gate_y] [geo m9 gate_top]

    # sel on metal 4: m2 gates, then down the left side to m9
    hwire m1 0.23 -3.16 3.085 [geo m2a gate_y]
    stack -3.0 [geo m2a gate_y] 4
    stack $xg [geo m9 gate_y] 4
    h4 -5.0 -3.0 [geo m2a gate_y]
    h4 -5.0 $xg [geo m9 gate_y]
    v4 -5.0 [geo m9 gate_y] [geo m2a gate_y]

    # selb on metal 4: m8 gates, down the right side, back under to m5
    set xs [expr {$xb + 2.2}]
    set y_sb [geo m5a yc]
    hwire m1 0.23 [expr {$xb - 1.115}] [expr {$xs + 0.16}] [geo m8 gate_y]
    stack $xs [geo m8 gate_y] 4
    v4 $xs $y_sb [geo m8 gate_y]
    h4 -2.0 $xs $y_sb
    hwire m1 0.23 -2.16 1.345 [geo m5a gate_y]
    stack -2.0 [geo m5a gate_y] 4
    v4 -2.0 $y_sb [geo m5a gate_y]

    # ref on metal 4: m7 gates straight down to m10
    set xr [expr {$xb - 0.6}]
    stack $xr [geo m7 gate_y] 4
    hwire m1 0.23 [expr {$xr - 0.16}] [expr {$xb + 0.145}] [geo m10 gate_y]
    stack $xr [geo m10 gate_y] 4
    v4 $xr [geo m10 gate_y] [geo m7 gate_y]

    if {$dummy} {
        # sel and ref low, selb high
        v4 -5.0 $vss_y $y_top
        h4 -5.0 $xr $y_top
        v4 $xr [geo m7 gate_y] $y_top
        via3 -5.0 $vss_y
        v4 $xs $y_sb $vdd_y
        via3 $xs $vdd_y
    } else {
        hwire m4 0.3 $left -4.85 [geo m2a gate_y]
        pin sel m4 $left [expr {[geo m2a gate_y] - 0.15}] [expr {$left + 0.6}] [expr {[geo m2a gate_y] + 0.15}]
        hwire m4 0.3 $left -1.85 $y_sb
        pin selb m4 $left [expr {$y_sb - 0.15}] [expr {$left + 0.6}] [expr {$y_sb + 0.15}]
        v4 $xr [geo m7 gate_y] $y_top
        pin ref m4 [expr {$xr - 0.15}] [expr {$y_top - 0.6}] [expr {$xr + 0.15}] $y_top
    }

    # bias buses and rails
    via1 0.32 [geo m1 gate_y]
    via1 0 [geo m6 gate_y]
    set vdd_vias [strips m1 1]
    set vss_vias [strips m6 1]
    if {!$dummy} {
        via1 [expr {$xb + 0.32}] [geo m11 gate_y]
        via1 $xb [geo m12 gate_y]
        set vdd_vias [concat $vdd_vias [strips m11 1]]
        set vss_vias [concat $vss_vias [strips m12 1]]
    }
    pin vbp m2 $left [expr {[geo m1 gate_y] - 0.16}] $right [expr {[geo m1 gate_y] + 0.16}]
    pin vbn m2 $left [expr {[geo m6 gate_y] - 0.16}] $right [expr {[geo m6 gate_y] + 0.16}]
    rail vdd $vdd_y $left $right $vdd_vias
    rail vss $vss_y $left $right $vss_vias
    global muxgeo
    set muxgeo [dict create yio $yio vbp [geo m1 gate_y] vbn [geo m6 gate_y] \
        vdd $vdd_y vss $vss_y left $left right $right \
        sel [geo m2a gate_y] selb $y_sb ref $xr ref_top $y_top]
    return [finish_cell $name]
}

incr errors [mux ring_mux 0]
incr errors [mux dummy_mux 1]

# cap_bank: one MIM and one switch a bit, bit 3 above the node bar, bits 2, 1 and 0 below it
# A MIM painted directly, lower left corner at x y, side s: the bottom plate is metal 3 at the
# minimum surround (capm.3), with no contact of its own, so the plate side stays small.
proc mim {x y s} {
    set x2 [expr {$x + $s}]
    set y2 [expr {$y + $s}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    rect mimcap $x $y $x2 $y2
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
}

# The two gates of a two-finger switch have their contacts on opposite sides, joined by a metal 1
# loop around one end (dir -1 left, 1 right), clear of the outer source strip.
proc gate_loop {name dir} {
    set x [geo $name x]
    set xg [expr {$x + $dir * 0.95}]
    set xe [expr {$xg + $dir * 0.115}]
    hwire m1 0.23 $xe [expr {$x - 0.385}] [geo $name gate_y]
    hwire m1 0.23 $xe [expr {$x + 0.385}] [geo $name gate_top]
    vwire m1 0.23 $xg [geo $name gate_y] [geo $name gate_top]
}

proc bank {} {
    new_cell cap_bank
    set left 0
    set right 11.45
    set node_y 3.8
    set gap 1.48
    set sides {1.5 2.145 3.06 4.395}

    # bit 3 above the node bar
    set s3 [lindex $sides 3]
    set x3 1.35
    set y3 [expr {$node_y + 0.74}]
    mim $x3 $y3 $s3
    vwire m4 0.52 [expr {$x3 + 1.0}] $node_y [expr {$y3 + 0.5}]

    # bits 2, 1 and 0 below, bottoms in line
    set top [expr {$node_y - 0.74}]
    set bottom [expr {$top - [lindex $sides 2]}]
    set x $x3
    foreach bit {2 1 0} {
        set s [lindex $sides $bit]
        mim $x $bottom $s
        dict set cx $bit $x
        vwire m4 0.52 [expr {$x + 0.6}] [expr {$bottom + $s - 0.5}] $node_y
        set x [expr {$x + $s + $gap}]
    }
    pin node m4 $left [expr {$node_y - 0.15}] $right [expr {$node_y + 0.15}]

    # Switches under their plates, each drain taken straight up to its plate by a short metal 3
    # tab. Sources and guard rings reach vss from below, so no vss metal runs under a plate edge.
    set ring_top [expr {$bottom - 0.14 - 0.1}]
    set vss_y [expr {$ring_top - 2.9}]
    set w 0.84
    set sx [expr {[dict get $cx 2] + 0.6}]
    mos s2 nfet_01v8 $w 0.15 2 $sx [expr {$ring_top - 0.785 - $w / 2.0}] both right
    set yd [expr {[geo s2 top] - 0.14}]
    set ys [expr {[geo s2 bot] + 0.14}]
    stack $sx $yd
    foreach x [list [expr {$sx - 0.48}] [expr {$sx + 0.48}] [expr {$sx + 1.05}]] { via1 $x $ys }
    hwire m2 0.32 [expr {$sx - 0.61}] [expr {$sx + 1.18}] $ys
    gate_loop s2 -1
    dict set gate 2 [list [expr {$sx - 0.24}] [geo s2 gate_y]]
    dict set tie 2 [list [expr {$sx + 1.05}] [geo s2 ring_bot]]
    foreach bit {1 0} {
        set w [expr {0.42 * (1 << $bit)}]
        set sx [expr {[dict get $cx $bit] + 0.6}]
        mos s$bit nfet_01v8 $w 0.15 1 $sx [expr {$ring_top - 0.63 - $w / 2.0}] bot right
        set yd [expr {[geo s$bit top] - 0.14}]
        stack [expr {$sx - 0.22}] $yd
        hwire m1 0.23 [expr {$sx + 0.22}] [expr {$sx + 0.79}] [geo s$bit yc]
        gate_bar s$bit
        dict set gate $bit [list $sx [geo s$bit gate_y]]
        dict set tie $bit [list [expr {$sx + 0.79}] [geo s$bit ring_bot]]
    }
    foreach bit {2 1 0} {
        lassign [dict get $tie $bit] xt yt
        vwire m1 0.23 $xt $vss_y [expr {$yt + 0.15}]
        via1 $xt $vss_y
    }
    foreach bit {2 1 0} xd [list [geo s2 x] [expr {[geo s1 x] - 0.22}] [expr {[geo s0 x] - 0.22}]] {
        vwire m3 0.33 $xd [expr {[geo s$bit top] - 0.305}] $bottom
    }

    # bit 3 switch above its plate, gate loop on the right, ring tied on the left
    set w 1.68
    set sx [expr {$x3 + 0.95}]
    set plate_top [expr {$y3 + $s3 + 0.14}]
    mos s3 nfet_01v8 $w 0.15 2 $sx [expr {$plate_top + 0.06 + 0.785 + $w / 2.0}] both left
    set yd [expr {[geo s3 bot] + 0.14}]
    set ys [expr {[geo s3 top] - 0.14}]
    stack $sx $yd
    vwire m3 0.33 $sx $plate_top [expr {$yd + 0.165}]
    foreach x [list [expr {$sx - 1.05}] [expr {$sx - 0.48}] [expr {$sx + 0.48}]] { via1 $x $ys }
    hwire m2 0.32 [expr {$sx - 1.18}] [expr {$sx + 0.61}] $ys
    gate_loop s3 1
    set b3_y [expr {[geo s3 ring_top] + 0.4}]
    vwire m1 0.23 [expr {$sx + 0.24}] [geo s3 gate_top] $b3_y
    pin b3 m1 $left [expr {$b3_y - 0.13}] $right [expr {$b3_y + 0.13}]
    set top_y [expr {$b3_y + 0.7}]
    hwire m1 0.23 0.19 [expr {$sx - 1.05}] [geo s3 yc]
    via1 0.35 [geo s3 yc]

    # vss on metal 2 under the switches, with bit 3's ring brought down the left side
    via1 0.35 $vss_y
    vwire m2 0.3 0.35 $vss_y [geo s3 yc]
    hwire m2 0.32 0.22 [expr {$right - 0.3}] $vss_y
    pin vss m1 $left [expr {$vss_y - 0.13}] 0.51 [expr {$vss_y + 0.13}]

    # gate tracks on metal 2, low enough to pass under the vss rail of the stage beside the bank
    set track -7.84
    set tracks {}
    foreach bit {2 1 0} {
        lassign [dict get $gate $bit] xg yg
        vwire m1 0.23 $xg $track $yg
        via1 $xg $track
        pin b$bit m2 $left [expr {$track - 0.16}] $right [expr {$track + 0.16}]
        lappend tracks $track
        set track [expr {$track - 0.6}]
    }

    # vdd unused here
    pin vdd m1 $left [expr {$top_y - 0.15}] [expr {$left + 1.0}] [expr {$top_y + 0.15}]
    global bankgeo
    set bankgeo [dict create node $node_y b3 $b3_y tracks $tracks vss $vss_y \
        vdd $top_y left $left right $right]
    return [finish_cell cap_bank]
}

incr errors [bank]

# whalock_ring: the ring folded in two rows with the dummy row below. Each bank's node bar is the
# wire from its stage to the next.
proc via4 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# a bias bus (metal 2) taken up to metal 5
proc bias_up {x y} {
    via2 $x $y
    rect m3 [expr {[grid $x] - 0.25}] [expr {[grid $y] - 0.25}] [expr {[grid $x] + 0.25}] [expr {[grid $y] + 0.25}]
    via3 $x $y
    via4 $x $y
}

proc h5 {x1 x2 y} { hwire m5 1.6 [expr {min($x1, $x2) - 0.8}] [expr {max($x1, $x2) + 0.8}] $y }
proc v5 {x y1 y2} { vwire m5 1.6 $x [expr {min($y1, $y2) - 0.8}] [expr {max($y1, $y2) + 0.8}] }

proc place {cell name x y {orient {}}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# a row placed left to right, giving each instance's origin, left and right edge
proc row {y items} {
    global stage muxgeo bankgeo
    set gap 1.2
    set x 0
    set out {}
    foreach {kind name} $items {
        switch $kind {
            mux - dmux {
                set left [dict get $muxgeo left]
                set right [dict get $muxgeo right]
                set dy [expr {[dict get $stage yio] - [dict get $muxgeo yio]}]
                set cell [expr {$kind eq "mux" ? "ring_mux" : "dummy_mux"}]
            }
            bank {
                set left [dict get $bankgeo left]
                set right [dict get $bankgeo right]
                set dy [expr {[dict get $stage yio] - [dict get $bankgeo node]}]
                set cell cap_bank
            }
            stage - flipped {
                set left [expr {-[dict get $stage edge]}]
                set right [dict get $stage edge]
                set dy 0
                set cell csinv
            }
        }
        set origin [expr {$x - $left}]
        place $cell $name $origin [expr {$y + $dy}] [expr {$kind eq "flipped" ? "h" : ""}]
        dict set out $name [list $origin [expr {$origin + $left}] [expr {$origin + $right}]]
        set x [expr {$origin + $right + $gap}]
    }
    return $out
}

proc at {places name index} { return [lindex [dict get $places $name] $index] }

# a ring node on metal 4, with vias down to the stage pins at xs
proc node {name x1 x2 y xs} {
    global labelled
    hwire m4 0.3 $x1 $x2 $y
    foreach x $xs { via3 $x $y }
    if {[lsearch $labelled $name] < 0} {
        lappend labelled $name
        box values [um [expr {($x1 + $x2) / 2.0 - 0.1}]] [um [expr {$y - 0.1}]] \
            [um [expr {($x1 + $x2) / 2.0 + 0.1}]] [um [expr {$y + 0.1}]]
        label $name c m4
        port make
    }
}

proc assemble {} {
    global stage muxgeo bankgeo labelled
    set labelled {}
    new_cell whalock_ring
    set se [dict get $stage edge]
    set yio [dict get $stage yio]
    set dym [expr {$yio - [dict get $muxgeo yio]}]
    set dyb [expr {$yio - [dict get $bankgeo node]}]
    set pin_in [expr {-$se + 0.4}]
    set pin_out [expr {$se - 0.4}]
    set mux_out [expr {[dict get $muxgeo right] - 0.4}]

    # row spacing from the cells' own extents
    set top_a [expr {$dym + [dict get $muxgeo vdd] + 1.2}]
    set bot_a [expr {$dym + [dict get $muxgeo vss] - 0.5}]
    set top_b [expr {[dict get $stage vdd] + 0.5}]
    set bot_b [expr {$dyb + [lindex [dict get $bankgeo tracks] end] - 0.3}]
    set ya 0
    set yb [expr {$ya + $bot_a - 2.5 - $top_b}]
    set yc [expr {$yb + $bot_b - 2.5 - $top_a}]

    set a [row $ya {mux xmux bank xbank0 stage xstage1 bank xbank1 stage xstage2}]
    set b [row $yb {bank xbank4 flipped xstage4 bank xbank3 flipped xstage3 bank xbank2}]
    set c [row $yc {dmux xdummy bank xbankd stage xstaged}]
    set end_a [at $a xstage2 2]
    set end_b [at $b xbank2 2]
    set x_r [expr {max($end_a, $end_b) + 1.5}]
    set x_l -1.5

    # ring nodes, left to right in rows one and three, right to left in row two
    set y [expr {$ya + $yio}]
    node r0 [expr {[at $a xmux 0] + $mux_out}] [expr {[at $a xbank0 1] + 0.5}] $y [list [expr {[at $a xmux 0] + $mux_out}]]
    node r0 [expr {[at $a xbank0 2] - 0.5}] [expr {[at $a xstage1 0] + $pin_in}] $y [list [expr {[at $a xstage1 0] + $pin_in}]]
    node r1 [expr {[at $a xstage1 0] + $pin_out}] [expr {[at $a xbank1 1] + 0.5}] $y [list [expr {[at $a xstage1 0] + $pin_out}]]
    node r1 [expr {[at $a xbank1 2] - 0.5}] [expr {[at $a xstage2 0] + $pin_in}] $y [list [expr {[at $a xstage2 0] + $pin_in}]]
    set yb_io [expr {$yb + $yio}]
    node r2 [expr {[at $a xstage2 0] + $pin_out}] [expr {$x_r + 0.15}] $y [list [expr {[at $a xstage2 0] + $pin_out}]]
    vwire m4 0.3 $x_r [expr {$yb_io - 0.15}] [expr {$y + 0.15}]
    node r2 [expr {[at $b xbank2 2] - 0.5}] [expr {$x_r + 0.15}] $yb_io {}
    node r2 [expr {[at $b xbank2 1] + 0.5}] [expr {[at $b xstage3 0] - $pin_in}] $yb_io [list [expr {[at $b xstage3 0] - $pin_in}]]
    node r3 [expr {[at $b xstage3 0] - $pin_out}] [expr {[at $b xbank3 2] - 0.5}] $yb_io [list [expr {[at $b xstage3 0] - $pin_out}]]
    node r3 [expr {[at $b xbank3 1] + 0.5}] [expr {[at $b xstage4 0] - $pin_in}] $yb_io [list [expr {[at $b xstage4 0] - $pin_in}]]
    node r4 [expr {[at $b xstage4 0] - $pin_out}] [expr {[at $b xbank4 2] - 0.5}] $yb_io [list [expr {[at $b xstage4 0] - $pin_out}]]
    set yc_io [expr {$yc + $yio}]
    node r4 [expr {$x_l - 0.15}] [expr {[at $b xbank4 1] + 0.5}] $yb_io {}
    vwire m4 0.3 $x_l [expr {$yc_io - 0.15}] [expr {$y + 0.15}]
    foreach yy [list $y $yc_io] {
        via3 $x_l $yy
        hwire m3 0.5 [expr {$x_l - 0.19}] 0.5 $yy
    }
    node d0 [expr {[at $c xdummy 0] + $mux_out}] [expr {[at $c xbankd 1] + 0.5}] $yc_io [list [expr {[at $c xdummy 0] + $mux_out}]]
    node d0 [expr {[at $c xbankd 2] - 0.5}] [expr {[at $c xstaged 0] + $pin_in}] $yc_io [list [expr {[at $c xstaged 0] + $pin_in}]]

    # supplies on metal 3, vss down the left, vdd down the right
    set x_vss -3.0
    set x_vdd [expr {$x_r + 1.5}]
    set vdd_ys {}
    set vss_ys {}
    foreach ry [list $ya $yb $yc] places [list $a $b $c] {
        set vdd_y [expr {$ry + [dict get $stage vdd]}]
        set vss_y [expr {$ry + [dict get $stage vss]}]
        set names [dict keys $places]
        set first [lindex $names 0]
        set last [at $places [lindex $names end] 2]
        lappend vdd_ys $vdd_y
        if {[string match xbank* $first]} {
            hwire m3 1.0 [at $places $first 1] $x_vdd $vdd_y
            hwire m3 1.0 $x_vss $last $vss_y
            lappend vss_ys $vss_y
        } else {
            # the mux rails sit higher, so they step down in the gap after it
            set xj [expr {[at $places $first 2] + 0.6}]
            set mvdd [expr {$ry + $dym + [dict get $muxgeo vdd]}]
            set mvss [expr {$ry + $dym + [dict get $muxgeo vss]}]
            hwire m3 1.0 [expr {$xj - 1.0}] [expr {$xj + 0.25}] $mvdd
            hwire m3 1.0 [expr {$xj - 1.0}] [expr {$xj + 0.25}] $mvss
            hwire m3 1.0 $x_vss 0 $mvss
            vwire m3 0.5 $xj $vdd_y $mvdd
            vwire m3 0.5 $xj $mvss $vss_y
            hwire m3 1.0 [expr {$xj - 0.25}] $x_vdd $vdd_y
            hwire m3 1.0 [expr {$xj - 0.25}] $last $vss_y
            lappend vss_ys $mvss
        }
        dict for {name spot} $places {
            if {[string match xbank* $name]} {
                # in the gap before the bank, clear of its capm by the 1.34 um that capm.11 asks
                set x [expr {[lindex $spot 1] - 0.6}]
                set yv [expr {$ry + $dyb + [dict get $bankgeo vss]}]
                hwire m1 0.23 [expr {$x - 0.16}] [expr {[lindex $spot 1] + 0.2}] $yv
                stack $x $yv
                vwire m3 0.5 $x $vss_y $yv
                set x [expr {[lindex $spot 1] + 0.5}]
                set yv [expr {$ry + $dyb + [dict get $bankgeo vdd]}]
                stack $x $yv
                vwire m3 0.33 $x $yv $vdd_y
            }
        }
    }
    vwire m3 0.5 $x_vss [expr {[lindex $vss_ys end] - 0.5}] [expr {[lindex $vss_ys 0] + 0.5}]
    vwire m3 0.5 $x_vdd [expr {[lindex $vdd_ys end] - 0.5}] [expr {[lindex $vdd_ys 0] + 0.5}]
    pin vss m3 [expr {$x_vss - 0.25}] [expr {[lindex $vss_ys 0] - 0.5}] [expr {$x_vss + 0.25}] [expr {[lindex $vss_ys 0] + 0.5}]
    pin vdd m3 [expr {$x_vdd - 0.25}] [expr {[lindex $vdd_ys 0] - 0.5}] [expr {$x_vdd + 0.25}] [expr {[lindex $vdd_ys 0] + 0.5}]

    # bias on metal 5: vbp down the left, vbn down the right
    set x_vbp -6.5
    set x_vbn [expr {$x_vdd + 2.5}]
    set vbp_ys {}
    set vbn_ys {}
    foreach ry [list $ya $yb $yc] places [list $a $b $c] {
        set vbp_y [expr {$ry + [dict get $stage vbp]}]
        set vbn_y [expr {$ry + [dict get $stage vbn]}]
        set xs {}
        dict for {name spot} $places {
            set x0 [lindex $spot 0]
            if {[string match xbank* $name]} { continue }
            if {$name in {xmux xdummy}} {
                set x [expr {$x0 + [dict get $muxgeo right] - 0.4}]
                set mvbp [expr {$ry + $dym + [dict get $muxgeo vbp]}]
                set mvbn [expr {$ry + $dym + [dict get $muxgeo vbn]}]
                bias_up $x $mvbp
                bias_up $x $mvbn
                v5 $x $mvbp $vbp_y
                v5 $x $mvbn $vbn_y
            } else {
                set x [expr {$x0 + [dict get $stage edge] - 0.7}]
                bias_up $x $vbp_y
                bias_up $x $vbn_y
            }
            lappend xs $x
        }
        h5 $x_vbp [lindex $xs end] $vbp_y
        h5 [lindex $xs 0] $x_vbn $vbn_y
        lappend vbp_ys $vbp_y
        lappend vbn_ys $vbn_y
    }
    v5 $x_vbp [lindex $vbp_ys 0] [lindex $vbp_ys end]
    v5 $x_vbn [lindex $vbn_ys 0] [lindex $vbn_ys end]
    pin vbp m5 [expr {$x_vbp - 0.8}] [expr {[lindex $vbp_ys 0] - 0.8}] [expr {$x_vbp + 0.8}] [expr {[lindex $vbp_ys 0] + 0.8}]
    pin vbn m5 [expr {$x_vbn - 0.8}] [expr {[lindex $vbn_ys 0] - 0.8}] [expr {$x_vbn + 0.8}] [expr {[lindex $vbn_ys 0] + 0.8}]

    # band bits on metal 2 along each row, through the stages under their rails, joined on the right
    set x_bits [expr {$x_vbn + 2.0}]
    set bit_ys {}
    foreach ry [list $ya $yb $yc] places [list $a $b $c] {
        set banks {}
        dict for {name spot} $places {
            if {[string match xbank* $name]} { lappend banks $spot }
        }
        set x0 [expr {[lindex $banks 0 1] + 0.4}]
        set i 0
        foreach bit {3 2 1 0} {
            set x [expr {$x_bits + $i * 1.0}]
            if {$bit == 3} {
                set yy [expr {$ry + $dyb + [dict get $bankgeo b3]}]
                foreach spot $banks {
                    via1 [expr {[lindex $spot 1] + 0.4}] $yy
                    via1 [expr {[lindex $spot 2] - 0.4}] $yy
                }
            } else {
                set yy [expr {$ry + $dyb + [lindex [dict get $bankgeo tracks] [expr {2 - $bit}]]}]
            }
            hwire m2 0.32 $x0 [expr {$x + 0.2}] $yy
            via2 $x $yy
            rect m3 [expr {$x - 0.25}] [expr {$yy - 0.25}] [expr {$x + 0.25}] [expr {$yy + 0.25}]
            via3 $x $yy
            dict lappend bit_ys $bit $yy
            incr i
        }
    }
    set i 0
    foreach bit {3 2 1 0} {
        set ys [dict get $bit_ys $bit]
        set x [expr {$x_bits + $i * 1.0}]
        v4 $x [lindex $ys 0] [lindex $ys end]
        pin b$bit m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys 0] + 0.45}]
        incr i
    }

    # mux control pins where the mux has them
    set xm [at $a xmux 0]
    set ym [expr {$ya + $dym}]
    foreach name {sel selb} {
        set x1 [expr {$xm + [dict get $muxgeo left]}]
        set yy [expr {$ym + [dict get $muxgeo $name]}]
        pin $name m4 $x1 [expr {$yy - 0.15}] [expr {$x1 + 0.6}] [expr {$yy + 0.15}]
    }
    set x1 [expr {$xm + [dict get $muxgeo ref]}]
    set yy [expr {$ym + [dict get $muxgeo ref_top]}]
    pin ref m4 [expr {$x1 - 0.15}] [expr {$yy - 0.6}] [expr {$x1 + 0.15}] $yy
    return [finish_cell whalock_ring]
}

incr errors [assemble]

# the assembly once more with capacitance, for the wires between cells
ext2spice cthresh 0
ext2spice -o whalock_ring.cap.spice
puts "DRC total $errors"
quit -noprompt
