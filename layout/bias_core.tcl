# bias_core layout

drc off
snap internal
cellname create bias_core
load bias_core

# Geometry helpers, in microns
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }

# Widen a source or drain strip from y1 to y2
proc strip {x y1 y2} { m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

# Straight wires: metal2 runs across, metal3 runs up
proc m2_across {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

proc m2_up {x y1 y2} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

proc m3_up {x y1 y2} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] \
        [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

proc m3_across {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.17}] [expr {$y - 0.17}] \
        [expr {max($x1, $x2) + 0.17}] [expr {$y + 0.17}]
}

# Via from metal1 to metal2; the metal1 pad is long along dir (v or h)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via from metal2 to metal3
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
}

# Tap rail, 0.5 um tall, with its metal1 over the full length
proc tap_rail {kind y x1 x2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    rect $diff [expr {$x1 + 0.2}] [expr {$y + 0.04}] [expr {$x2 - 0.2}] [expr {$y + 0.46}]
    rect locali [expr {$x1 + 0.3}] [expr {$y + 0.165}] [expr {$x2 - 0.3}] [expr {$y + 0.335}]
    rect $cont [expr {$x1 + 0.4}] [expr {$y + 0.165}] [expr {$x2 - 0.4}] [expr {$y + 0.335}]
    rect viali [expr {$x1 + 0.4}] [expr {$y + 0.165}] [expr {$x2 - 0.4}] [expr {$y + 0.335}]
    m1 $x1 $y $x2 [expr {$y + 0.5}]
}

# Kit device with its diffusion from yb up and its centre at cx. The gate
# contacts sit on the given side: above the diffusion (top) or below it.
proc device {name model w l nf cx yb side} {
    set n [string match "nfet*" $model]
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set cy [expr {$yb + $w / 2.0 + ($n ? 0.155 : 0.18)}]
    } else {
        set contacts {topc 0 botc 1}
        set cy [expr {$yb + $w / 2.0 - ($n ? 0.155 : 0.18)}]
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 0 {*}$contacts]
    load bias_core
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cell child 0 0
    identify $name
}

# Gate bar of a device, as {bottom top}
proc bar {model w yb side} {
    if {[string match "nfet*" $model]} {
        lassign {0.16 0.39} near far
    } else {
        lassign {0.205 0.435} near far
    }
    if {$side eq "top"} {
        return [list [expr {$yb + $w + $near}] [expr {$yb + $w + $far}]]
    }
    return [list [expr {$yb - $far}] [expr {$yb - $near}]]
}

# Centre of strip k of a device. Inner strips of short fingers are wider.
proc sd {cx l nf k} {
    set pitch [expr {$l + ($l < 0.2 && $nf > 1 ? 0.33 : 0.29)}]
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# Each net's metal3 spines, and the span that its tracks reach on them
array set spine {}
array set reach {}

proc reach_spine {net x y} {
    global reach
    if {[info exists reach($net,$x)]} {
        lassign $reach($net,$x) y1 y2
        set reach($net,$x) [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
    } else {
        set reach($net,$x) [list $y $y]
    }
}

# Metal2 track through the given x positions and on to the net's spines
proc track {net y xs} {
    global spine
    set ends $xs
    if {[info exists spine($net)]} {
        lappend ends {*}$spine($net)
        foreach x $spine($net) {
            via2 $x $y
            reach_spine $net $x $y
        }
    }
    m2_across $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
}

# Metal2 between the given x positions only
proc wire {y xs} {
    m2_across $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

proc draw_spines {} {
    global reach
    foreach key [array names reach] {
        lassign [split $key ,] net x
        lassign $reach($key) y1 y2
        m3_up $x $y1 $y2
    }
}

# Row of fingers: one kit device whose strips carry the listed nets. A
# gate on the same net as a neighbouring strip is tied to that strip; the
# others join along the gate bar and run on metal2 at the bar to their
# spine. tracks lists {net y}: the metal2 line of each strip net.
proc row {name model w l cx yb side strips gates tracks} {
    set nf [llength $gates]
    device $name $model $w $l $nf $cx $yb $side
    lassign [bar $model $w $yb $side] lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs($k) [sd $cx $l $nf $k]
    }
    if {$side eq "top"} {
        set jog [list [expr {$yb + $w - 0.1}] $hi]
    } else {
        set jog [list $lo [expr {$yb + 0.1}]]
    }

    # Tie dummies and join the other gates
    set groups {}
    for {set f 0} {$f < $nf} {incr f} {
        set net [lindex $gates $f]
        if {$net eq [lindex $strips $f]} {
            m1 $xs($f) [lindex $jog 0] [expr {$xs($f) + 0.35}] [lindex $jog 1]
        } elseif {$net eq [lindex $strips [expr {$f + 1}]]} {
            set x $xs([expr {$f + 1}])
            m1 [expr {$x - 0.35}] [lindex $jog 0] $x [lindex $jog 1]
        } elseif {[llength $groups] && [lindex $groups end 0] eq $net \
                && [lindex $groups end 2] == $f - 1} {
            lset groups end 2 $f
        } else {
            lappend groups [list $net $f $f]
        }
    }
    array set points {}
    foreach group $groups {
        lassign $group net first last
        m1 [expr {$xs($first) + 0.165}] $lo [expr {$xs([expr {$last + 1}]) - 0.165}] $hi
        set x [expr {($xs($first) + $xs([expr {$first + 1}])) / 2.0}]
        via1 $x $mid h
        lappend points($net,$mid) $x
    }

    # Strips to their tracks
    array set track_y {}
    foreach pair $tracks {
        set track_y([lindex $pair 0]) [lindex $pair 1]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {![info exists track_y($net)]} continue
        set y $track_y($net)
        if {$side eq "top"} {
            strip $xs($k) $y [expr {$yb + 0.1}]
        } else {
            strip $xs($k) [expr {$yb + $w - 0.1}] $y
        }
        via1 $xs($k) $y
        lappend points($net,$y) $xs($k)
    }
    foreach key [array names points] {
        lassign [split $key ,] net y
        track $net $y $points($key)
    }
}

# Spines, outermost first on each side
set spine(VSS) {0.6}
set spine(VDD) {1.4 88.6}
set spine(gate_p) {2.2}
set spine(gate_n) {3.0}
set spine(imaster) {89.4}
set spine(out_1) {90.2}
set spine(out_2) {91.0}
set spine(out_4) {91.8}
set spine(out_8) {92.6}

# PMOS block: rows of 0.5/8 fingers in pairs that share a drain, with a
# dummy at each end. Mirror rows run ABBA, so MPA (drain gate_n) and MPB
# (diode, gate_p) share their centroid in every row.
set pitch 3.6
set mirror_yb 45.7
set pmos_cx 46.0

proc pmos_row {name yb pairs tracks} {
    global pmos_cx
    set strips {VDD VDD}
    set gates {VDD}
    foreach drain $pairs {
        if {$drain eq "VDD"} {
            lappend gates VDD VDD
        } else {
            lappend gates gate_p gate_p
        }
        lappend strips $drain VDD
    }
    lappend gates VDD
    lappend strips VDD
    row $name pfet_01v8 0.5 8 $pmos_cx $yb bottom $strips $gates $tracks
}

for {set r 0} {$r < 9} {incr r} {
    set yb [expr {$mirror_yb + $r * $pitch}]
    pmos_row mirror$r $yb {gate_n gate_p gate_p gate_n} [list \
        [list VDD [expr {$yb + 1.0}]] [list gate_n [expr {$yb + 1.6}]] [list gate_p [expr {$yb + 2.2}]]]
}

# Output rows above the mirror: 38 units of MO0 on imaster and the binary
# units, each row with its own dummies. The spare pair in row 2 sits at
# the row's end so that the gate bar stays whole.
set output_rows {
    {imaster imaster imaster imaster}
    {imaster out_8 out_8 imaster}
    {imaster out_4 imaster VDD}
    {}
    {imaster out_4 imaster imaster}
    {imaster out_8 out_8 imaster}
    {imaster imaster imaster imaster}
}
set output_yb [expr {$mirror_yb + 9 * $pitch}]
for {set r 0} {$r < 7} {incr r} {
    set yb [expr {$output_yb + $r * $pitch}]
    set pairs [lindex $output_rows $r]
    set tracks [list [list VDD [expr {$yb + 1.0}]] [list imaster [expr {$yb + 1.6}]]]
    set y [expr {$yb + 2.2}]
    foreach net [lsort -unique $pairs] {
        if {$net ni {VDD imaster}} {
            lappend tracks [list $net $y]
            set y [expr {$y + 0.6}]
        }
    }
    if {$r != 3} {
        pmos_row output$r $yb $pairs $tracks
        continue
    }

    # MO1 is a single finger, so it ends the row on out_1 beside a dummy
    # tied to out_1
    row output$r pfet_01v8 0.5 8 $pmos_cx $yb bottom \
        {VDD VDD imaster VDD out_2 VDD imaster VDD VDD out_1 out_1} \
        {VDD gate_p gate_p gate_p gate_p gate_p gate_p VDD gate_p out_1} \
        [list [list VDD [expr {$yb + 1.0}]] [list imaster [expr {$yb + 1.6}]] \
            [list out_2 [expr {$yb + 2.2}]] [list out_1 [expr {$yb + 2.8}]]]
}

# Well taps: rails below and above the PMOS block, columns at its ends
proc tap_column {kind x y1 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.8}] [expr {$x + 0.085}] [expr {$y2 - 0.8}]
}

# Tap stripe through a row's wiring, joined on local interconnect to the
# columns at its ends
proc tap_stripe {kind y x1 x2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x1 $y $x2 [expr {$y + 0.42}]
    rect locali $x1 [expr {$y + 0.125}] $x2 [expr {$y + 0.295}]
    rect $cont [expr {$x1 + 0.8}] [expr {$y + 0.125}] [expr {$x2 - 0.8}] [expr {$y + 0.295}]
}

for {set r 0} {$r < 16} {incr r} {
    tap_stripe n [expr {$mirror_yb + $r * $pitch + 1.2}] 3.5 88.5
}

set nwell_bottom [expr {$mirror_yb - 1.5}]
set top_rail [expr {$output_yb + 7 * $pitch + 0.2}]
set nwell_top [expr {$top_rail + 0.7}]
foreach y [list [expr {$mirror_yb - 1.2}] $top_rail] {
    tap_rail n $y 3.3 88.9
    m1 1.0 $y 3.3 [expr {$y + 0.5}]
}
foreach x {3.7 88.3} {
    tap_column n $x [expr {$mirror_yb - 1.16}] [expr {$top_rail + 0.46}]
}
rect nwell 3.0 $nwell_bottom 89.2 $nwell_top
foreach y [list [expr {$mirror_yb - 0.95}] [expr {$top_rail + 0.25}]] {
    foreach x $spine(VDD) {
        stack $x $y h
        reach_spine VDD $x $y
    }
}

# NMOS pair: two rows of 4/4 fingers. Each row holds one MN1 finger at its
# centre between eight MN2 fingers, with a break on each side of MN1 and
# dummies tied to the strip beside them.
set spine(res_top) {3.8}
set spine(cascode_1) {4.6}
set spine(cascode_2) {5.4}
set pair_cx 36.0
set pair_yb {20.5 28.2}
set pair_side [expr {4 * 4.29 + 1.0}]
foreach yb $pair_yb tag {a b} {
    set tracks [list [list res_top [expr {$yb - 1.0}]] [list cascode_2 [expr {$yb - 1.6}]] \
        [list VSS [expr {$yb - 2.2}]] [list cascode_1 [expr {$yb - 2.8}]]]
    row pair_${tag}_left nfet_01v8 4 4 [expr {$pair_cx - $pair_side}] $yb top \
        {res_top res_top cascode_2 res_top cascode_2 res_top} \
        {res_top gate_n gate_n gate_n gate_n} $tracks
    row pair_${tag}_centre nfet_01v8 4 4 $pair_cx $yb top \
        {VSS VSS cascode_1 cascode_1} {VSS gate_n cascode_1} $tracks
    row pair_${tag}_right nfet_01v8 4 4 [expr {$pair_cx + $pair_side}] $yb top \
        {res_top cascode_2 res_top cascode_2 res_top res_top} \
        {gate_n gate_n gate_n gate_n res_top} $tracks
}

# Cascodes: one row of lvt 8/1 fingers, MC1's pair at the centre between
# MC2's halves
set cascode_yb 35.8
set cascode_side [expr {4.5 * 1.29 + 2 * 1.29 + 1.0}]
set tracks [list [list cascode_2 [expr {$cascode_yb - 1.0}]] [list cascode_1 [expr {$cascode_yb - 1.6}]] \
    [list gate_p [expr {$cascode_yb - 2.2}]] [list gate_n [expr {$cascode_yb - 2.8}]]]
row cascode_left nfet_01v8_lvt 8 1 [expr {$pair_cx - $cascode_side}] $cascode_yb top \
    {cascode_2 cascode_2 gate_p cascode_2 gate_p cascode_2 gate_p cascode_2 gate_p cascode_2} \
    {cascode_2 gate_n gate_n gate_n gate_n gate_n gate_n gate_n gate_n} $tracks
row cascode_centre nfet_01v8_lvt 8 1 $pair_cx $cascode_yb top \
    {cascode_1 cascode_1 gate_n cascode_1 cascode_1} {cascode_1 gate_n gate_n cascode_1} $tracks
row cascode_right nfet_01v8_lvt 8 1 [expr {$pair_cx + $cascode_side}] $cascode_yb top \
    {cascode_2 gate_p cascode_2 gate_p cascode_2 gate_p cascode_2 gate_p cascode_2 cascode_2} \
    {gate_n gate_n gate_n gate_n gate_n gate_n gate_n gate_n cascode_2} $tracks

# Resistor: 49 strips of 2.43/0.69 at a pitch of 1.17, as five
# serpentines of 34, 8, 4, 2 and 1 strips, with two floating dummy strips
# at each end. Strip k lies at res_x k, and the string starts at strip 2.
# Each segment has its contact heads on the bottom edge, above its
# switch, except that R1's single strip reaches VSS at the top.
# It is painted here because the kit's snake PCell makes its two end
# strips 0.52 um longer than the others.
set res_yc 12.9
set res_x0 6.0
set res_pitch 1.17
set res_width 0.69
set res_length 2.43
set res_head 2.16
set res_low [expr {$res_yc - $res_length / 2.0}]
set res_high [expr {$res_yc + $res_length / 2.0}]

# Each turn stands 0.185 um past the strip ends. Magic counts a corner as
# half a square, so a turn then extracts as 0.16 um, the same as one pair
# of contact heads, and each segment as its strip count times 2.59 um.
set res_leg 0.185

proc res_x {k} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $k * $res_pitch}]
}

proc res_strip {k} {
    global res_width res_low res_high
    set x [res_x $k]
    rect uhrpoly [expr {$x - $res_width / 2.0}] $res_low [expr {$x + $res_width / 2.0}] $res_high
}

# Poly turn from strip k to strip k + 1 at one end
proc res_turn {k end} {
    global res_width res_low res_high res_leg
    if {$end eq "top"} {
        set y2 [expr {$res_high + $res_leg}]
        set y1 [expr {$y2 - $res_width}]
    } else {
        set y1 [expr {$res_low - $res_leg}]
        set y2 [expr {$y1 + $res_width}]
    }
    rect uhrpoly [expr {[res_x $k] - $res_width / 2.0}] $y1 \
        [expr {[res_x [expr {$k + 1}]] + $res_width / 2.0}] $y2
}

set top_pad [list [expr {$res_high + 0.025}] [expr {$res_high + $res_head - 0.03}]]
set bottom_pad [list [expr {$res_low - $res_head + 0.03}] [expr {$res_low - 0.025}]]

# Contact head of strip k at one end, with its metal1 pad
proc res_head {k end} {
    global res_width res_low res_high res_head top_pad bottom_pad
    set x [res_x $k]
    if {$end eq "top"} {
        set y1 $res_high
        set y2 [expr {$res_high + $res_head}]
        lassign $top_pad pad1 pad2
    } else {
        set y1 [expr {$res_low - $res_head}]
        set y2 $res_low
        lassign $bottom_pad pad1 pad2
    }
    rect xpc [expr {$x - $res_width / 2.0}] $y1 [expr {$x + $res_width / 2.0}] $y2
    m1 [expr {$x - 0.295}] $pad1 [expr {$x + 0.295}] $pad2
    rect viali [expr {$x - 0.265}] [expr {$pad1 + 0.06}] [expr {$x + 0.265}] [expr {$pad2 - 0.06}]
}

# Join the bottom pads of strips k and k + 1
proc res_join {k} {
    global bottom_pad
    lassign $bottom_pad y1 y2
    m1 [expr {[res_x $k] - 0.295}] $y1 [expr {[res_x [expr {$k + 1}]] + 0.295}] $y2
}

# Segments, each a strip joined to the next at the top after an even
# strip of the segment and at the bottom after an odd one
set first 2
foreach count {34 8 4 2 1} {
    for {set i 0} {$i < $count} {incr i} {
        res_strip [expr {$first + $i}]
        if {$i < $count - 1} {
            res_turn [expr {$first + $i}] [expr {$i % 2 ? "bottom" : "top"}]
        }
    }
    res_head $first bottom
    res_head [expr {$first + $count - 1}] [expr {$count % 2 ? "top" : "bottom"}]
    set first [expr {$first + $count}]
}
# Leave the dummies without heads, floating. With heads Magic would
# extract each as one more res_xhigh_po, which costs the whole-macro
# simulations as much as some 25 transistors.
foreach k {0 1 51 52} {
    res_strip $k
}

# Taps between segments
foreach k {35 43 47 49} {
    res_join $k
}

# Substrate rails below the switches and above the resistor, R1's top
# head tied to the upper one, and the stub that takes MS1's source to
# the lower one
set res_rail [expr {$res_yc + 3.9}]
tap_rail p 0.0 0.4 88.6
tap_rail p $res_rail 0.4 68.4
m1 [expr {[res_x 50] - 0.295}] [lindex $top_pad 1] [expr {[res_x 50] + 0.295}] $res_rail
m1 [expr {[res_x 51] - 0.295}] 0.5 [expr {[res_x 52] + 0.295}] 5.5
foreach y [list 0.25 [expr {$res_rail + 0.25}]] {
    stack 0.6 $y h
    reach_spine VSS 0.6 $y
}

# res_top, the first strip's free end, to its spine
via1 [res_x 2] 10.6
track res_top 10.6 [list [res_x 2]]

# Trim switches under their segments. Each has its drain under the tap
# above its segment and reaches the tap at the segment's other end on
# metal2; MS1's other end is the stub to VSS.
set switch_yb 4.0
set trim_y {1.0 1.6 2.2 2.8}
proc tap_x {u} {
    return [expr {([res_x [expr {$u + 2}]] + [res_x [expr {$u + 3}]]) / 2.0}]
}
set taps [list [tap_x 33] [tap_x 41] [tap_x 45] [tap_x 47] [expr {([res_x 51] + [res_x 52]) / 2.0}]]
foreach name {ms8 ms4 ms2 ms1} bit {3 2 1 0} index {0 1 2 3} jump {8.5 9.1 8.5 {}} {
    set left [lindex $taps $index]
    set right [lindex $taps [expr {$index + 1}]]
    set cx [expr {$left + 0.22}]
    device $name nfet_01v8 4 0.15 1 $cx $switch_yb bottom
    strip $left [expr {$switch_yb + 3.9}] [expr {[lindex $bottom_pad 0] + 0.1}]
    set x [expr {$cx + 0.22}]
    if {$jump eq ""} {
        m1 $x [expr {$switch_yb + 1.0}] [expr {[res_x 51] - 0.295}] [expr {$switch_yb + 1.5}]
    } else {
        strip $x [expr {$switch_yb + 3.9}] $jump
        via1 $x $jump
        m2_across $jump $x $right
        via1 $right $jump
        strip $right $jump [expr {[lindex $bottom_pad 0] + 0.1}]
    }
    set gate_y [expr {$switch_yb - 0.275}]
    set y [lindex $trim_y $bit]
    stack $cx $gate_y h
    m3_up $cx $y $gate_y
    via2 $cx $y
    lappend trim_points($bit) $cx
}

# Output switches MW1 to MW8: each joins its binary units to imaster
set mw_yb 4.5
set out_y {7.1 7.7 8.3 8.9}
foreach name {mw1 mw2 mw4 mw8} bit {0 1 2 3} cx {70.0 73.5 77.0 80.5} out {out_1 out_2 out_4 out_8} {
    device $name nfet_01v8 1 0.5 1 $cx $mw_yb bottom
    set gate_y [expr {$mw_yb - 0.275}]
    set y [lindex $trim_y $bit]
    stack $cx $gate_y h
    m3_up $cx $y $gate_y
    via2 $cx $y
    lappend trim_points($bit) $cx
    set drain [expr {$cx - 0.395}]
    set source [expr {$cx + 0.395}]
    set y [lindex $out_y $bit]
    strip $drain [expr {$mw_yb + 0.9}] $y
    via1 $drain $y
    track $out $y [list $drain]
    strip $source [expr {$mw_yb + 0.9}] 6.5
    via1 $source 6.5
    lappend imaster_points $source
}
track imaster 6.5 $imaster_points
for {set bit 0} {$bit < 4} {incr bit} {
    wire [lindex $trim_y $bit] [concat $trim_points($bit) 87.8]
}

# Start-up capacitor C1: VDD on the top plate, kick on the bottom plate
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10 nx 1 ny 1]
load bias_core
box values [um 76.0] [um 17.0] [um 76.0] [um 17.0]
getcell $cell child 0 0
identify c1
rect metal4 72.0 21.0 78.0 23.2
rect metal4 72.0 22.6 88.9 23.2
rect metal3 88.3 22.6 88.9 23.2
rect via3 88.44 22.74 88.76 23.06
reach_spine VDD 88.6 22.9

# Start-up and power-down NMOS, gates on top, nets on metal2 below
set low_yb 28.0
tap_rail p 24.0 67.6 78.0
m1 67.7 $res_rail 68.3 24.5
device md4 nfet_01v8 0.42 0.5 1 69.0 $low_yb top
device md2 nfet_01v8 0.42 0.15 1 70.4 $low_yb top
device me nfet_01v8 0.42 0.15 1 71.76 $low_yb top
device mi nfet_01v8 0.42 1 1 73.8 $low_yb top
device mk nfet_01v8 1 1 1 76.5 $low_yb top
set gate_y [expr {$low_yb + 0.42 + 0.275}]
foreach x {69.395 70.62 71.98 77.145} {
    strip $x 24.5 [expr {$low_yb + 0.1}]
}
foreach {x y} {68.605 26.4 70.18 25.2 71.54 27.0 73.155 27.0 75.855 25.8} {
    strip $x $y [expr {$low_yb + 0.1}]
    via1 $x $y
}
wire 26.4 {68.605 71.76}
wire 25.2 {70.18 76.5}
wire 27.0 {71.54 73.155}
wire 25.8 {73.6 75.855}

# pd on MD4 and MD2, pd_b on ME, kick on MI, gate_n on MK
m1 68.77 [expr {$gate_y - 0.115}] 70.545 [expr {$gate_y + 0.115}]
stack 69.0 $gate_y h
stack 71.76 $gate_y h
stack 73.6 $gate_y h
stack 76.5 [expr {$low_yb + 1.0 + 0.275}] h

# MI's drain to gate_p
strip 74.445 27.6 [expr {$low_yb + 0.1}]
stack 74.445 27.6

# PMOS of the start-up and power-down, in the well's lower edge
set high_yb 41.2
rect nwell 67.2 40.2 89.2 44.4
set tracks [list [list VDD 42.2] [list kick 42.8] [list gate_p 43.4] [list pd_b 44.0]]
row md3 pfet_01v8 0.42 0.5 69.0 $high_yb bottom {VDD pd_b} {pd} $tracks
row mp pfet_01v8 0.42 0.15 71.76 $high_yb bottom {kick VDD} {pd_b} $tracks
row md1 pfet_01v8 0.42 0.15 73.2 $high_yb bottom {VDD gate_p} {pd_b} $tracks
set gate_y [expr {$high_yb - 0.32}]
m1 71.76 [expr {$gate_y - 0.115}] 73.2 [expr {$gate_y + 0.115}]
wire 44.0 {69.395 71.76}
wire 42.8 {71.54 73.6}
wire 43.4 {73.42 74.445}

# Verticals: pd, pd_b, kick (from C1's bottom plate), gate_p and gate_n
m3_up 69.0 [expr {$low_yb + 0.695}] $gate_y
via2 69.0 $gate_y
m3_up 71.76 26.4 44.0
foreach y [list 26.4 $gate_y 44.0] {
    via2 71.76 $y
}
m3_up 73.6 21.5 42.8
foreach y {25.8 42.8} {
    via2 73.6 $y
}
m3_up 74.445 27.6 43.4
via2 74.445 43.4
set pair_gate [expr {[lindex $pair_yb 1] + 4.275}]
m3_up 76.5 25.2 $pair_gate
via2 76.5 25.2
via2 76.5 $pair_gate
m2_across $pair_gate 40.0 76.5

# Substrate ties along the ends of the pair rows and under each NMOS row
tap_column p 6.3 [expr {$res_rail + 0.1}] 43.5
tap_column p 65.6 [expr {$res_rail + 0.1}] 33.0
foreach yb $pair_yb {
    tap_stripe p [expr {$yb - 1.55}] 6.1 65.8
}
tap_stripe p [expr {$cascode_yb - 1.55}] 6.1 50.0

# Ports, in the schematic's order
set index 1
foreach {name layer x y} [list \
    pd metal3 69.0 35.0 \
    trim0 metal2 87.6 [lindex $trim_y 0] \
    trim1 metal2 87.6 [lindex $trim_y 1] \
    trim2 metal2 87.6 [lindex $trim_y 2] \
    trim3 metal2 87.6 [lindex $trim_y 3] \
    imaster metal3 [lindex $spine(imaster) 0] 20.0 \
    VDD metal1 46.0 [expr {$top_rail + 0.25}] \
    VSS metal1 30.0 0.25] {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
    port make $index
    incr index
}

draw_spines

# Write
save bias_core.mag
gds write bias_core.gds
puts "bias_core: wrote bias_core.gds"

# Check a flat copy, because the small gate pads of the short kit devices
# reach their minimum area only with the vias drawn over them here
select top cell
flatten bias_core_flat
load bias_core_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "bias_core: [drc listall count total] Magic DRC errors"
quit -noprompt
