# Whalock ring block in Magic: csinv, ring_mux, dummy_mux, cap_bank and the assembled whalock_ring

set outdir [file normalize build/layout]
file mkdir $outdir
cd $outdir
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
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer width x y1 y2} {
    set x [grid $x]
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# vias with their metal pads stretched in the direction each rule needs
proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y {top 3}} {
    via1 $x $y
    if {$top >= 3} { via2 $x $y }
    if {$top >= 4} { via3 $x $y }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

# A kit transistor centred at x y, with its gate contacts on one side only ("bot" or "top").
# The generator shifts the diffusion away from the contact row, by dc below.
proc mos {name type w l nf x y side {ring {}}} {
    global dev
    set gt [expr {$side eq "top"}]
    set gb [expr {$side eq "bot"}]
    set vt [expr {[lsearch $ring top] >= 0 ? 100 : 0}]
    set vb [expr {[lsearch $ring bot] >= 0 ? 100 : 0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf topc $gt botc $gb viagt $vt viagb $vb viagl 0 viagr 0]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name

    set pfet [string match pfet* $type]
    set shift [expr {$pfet ? 0.1775 : 0.155}]
    set kpad [expr {$pfet ? 0.3175 : 0.275}]
    set kring [expr {$pfet ? 0.655 : 0.63}]
    if {$nf > 1} {
        set pitch [expr {max($l, $pfet ? $l : 0.185) + 0.29}]
    } else {
        set pitch [expr {$l + 0.29}]
    }
    set sign [expr {$side eq "bot" ? 1 : -1}]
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
    hwire m1 0.23 [expr {[lindex $g 0] - 0.155}] [expr {[lindex $g end] + 0.155}] [geo $name gate_y]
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
    select top cell
    delete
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
mos m2 pfet_01v8_lvt 3 0.35 4 0 [below 0 4 3 0.55] bot
set y3 [below [geo m2 y] 3 3 1.0 0.885 0.63]
mos m3 nfet_01v8_lvt 3 0.15 1 0 $y3 top
mos m4 nfet_01v8_lvt 4 0.3 5 0 [below $y3 3 4 0.55 0.63 0.63] top bot
rect nwell -4.035 [expr {[geo m2 ring_bot] - 0.265}] 4.035 [expr {[geo m1 ring_top] + 0.265}]

to_ring m1 0 top
gate_bar m1
sd_bar m1 1 [lower m1]
sd_bar m2 0 [upper m2]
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
incr errors [finish_cell csinv]

puts "DRC total $errors"
quit -noprompt
