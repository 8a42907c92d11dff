# comparator layout

drc off
snap internal
cellname create comparator
load comparator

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

# Source or drain strip of a device, widened from y1 to y2
proc strip {x y1 y2} { m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

# Metal1 wire 0.26 wide, able to take a via1
proc m1_up {x y1 y2} { m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

proc m1_across {y x1 x2} {
    m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}]
}

# Straight wires: metal2 and metal1 run across, metal3 runs up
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

# Via from metal3 to metal4
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
}

# Horizontal tap rail, 0.5 um tall, with its metal1 over the full length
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

# Vertical substrate tap rail, 0.5 um wide, centred on x. Its contacts
# stop short of the horizontal rails that it joins at either end.
proc tap_column {x y1 y2} {
    rect psubdiff [expr {$x - 0.21}] [expr {$y1 + 0.04}] [expr {$x + 0.21}] [expr {$y2 - 0.04}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.8}] [expr {$x + 0.085}] [expr {$y2 - 0.8}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.9}] [expr {$x + 0.085}] [expr {$y2 - 0.9}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.9}] [expr {$x + 0.085}] [expr {$y2 - 0.9}]
    m1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# Kit transistor with its diffusion from yb up and its centre at cx.
# Gate contacts sit above an nfet and below a pfet.
proc device {name model w l cx yb} {
    if {[string match "nfet*" $model]} {
        set cy [expr {$yb + $w / 2.0 + 0.155}]
        set contacts {topc 1 botc 0}
    } else {
        set cy [expr {$yb + $w / 2.0 - 0.18}]
        set contacts {topc 0 botc 1}
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 guard 0 {*}$contacts]
    load comparator
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cell child 0 0
    identify $name
}

# Kit res_xhigh_po segment, 0.69 wide and 32 long, centred on a point
proc resistor {name cx cy} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
        w 0.69 l 32 nx 1 guard 0]
    load comparator
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cell child 0 0
    identify $name
}

# Offset of a strip from its gate centre, for gate length l
proc offset {l} { return [expr {($l + 0.29) / 2.0}] }

set edge 8.75
set latch_edge 12.2

# Rail ends that stop flush with the cell's edges
set end [expr {$edge - 0.16}]
set latch_end [expr {$latch_edge - 0.16}]

# Substrate rails around the tails, resistors and input pairs
tap_rail p 0.0 -$edge $edge
tap_column [expr {-$edge + 0.25}] 0.0 48.7
tap_column [expr {$edge - 0.25}] 0.0 48.7

# Tails: MT1, MT2 and a dummy, gates on phic
device xmt1 nfet_01v8 2 1 -2.5 1.0
device xmt2 nfet_01v8 2 1 0 1.0
device xdummy_tail nfet_01v8 2 1 2.5 1.0
strip -3.145 0.25 1.2
strip 0.645 0.25 1.2
m1 1.74 0.25 3.26 3.39
m1 -2.98 3.16 0.48 3.39

# Tail drains up to their rails: tail_2 under R2P and R2N, tail_1 under the x1 units
via1 -1.855 2.0
m2_up -1.855 2.0 5.8
via1 -0.645 2.0
m2_up -0.645 2.0 5.0

# phic: two metal4 spines, one each side of the axis, so that neither
# passes over the crossings of the paired rails; out to the right on metal2
via1 0 3.3 h
via2 0 3.3
via3 0 3.3
rect metal4 -2.2 3.1 2.2 3.5
rect metal4 -2.2 3.1 -1.8 54.7
rect metal4 1.8 3.1 2.2 54.7
m2_across 3.3 0 $end

# Resistor block: one segment under each input slot, dummies at the ends.
# Slots, left to right: dummy, 1PA, 1NA, 2P, 2N, 1PB, 1NB, dummy. Each slot's
# mirror image across the axis is its partner on the other side.
set pitch 2.0
set slots {dummy 1pa 1na 2p 2n 1pb 1nb dummy}
set res_y 22.48
for {set j 0} {$j < 8} {incr j} {
    set x [expr {($j - 3.5) * $pitch}]
    set unit [lindex $slots $j]
    if {$unit eq "dummy"} {
        resistor xr_dummy$j $x $res_y
    } else {
        resistor xr$unit $x $res_y
    }
}

# Bottom heads to the tail rails
foreach j {3 4} { via1 [expr {($j - 3.5) * $pitch}] 5.0 }
foreach j {1 2 5 6} { via1 [expr {($j - 3.5) * $pitch}] 5.8 }
m2_across 5.0 -1.0 1.0
m2_across 5.8 -5.0 5.0

# Dummy heads to the side rails
m1 -$edge 5.0 -7.0 5.5
m1 7.0 5.0 $edge 5.5
m1 -$edge 40.0 -7.0 40.4
m1 7.0 40.0 $edge 40.4

# Input row, the same slots as the resistors
set in_y 41.5
for {set j 0} {$j < 8} {incr j} {
    set x [expr {($j - 3.5) * $pitch}]
    set unit [lindex $slots $j]
    # side is -1 on the left half, where sources face outwards
    set side [expr {$j < 4 ? -1 : 1}]
    if {$unit eq "dummy"} {
        device xm_dummy$j nfet_01v8_lvt 2 0.5 $x $in_y
    } else {
        device xm$unit nfet_01v8_lvt 2 0.5 $x $in_y
    }

    # Source down to its resistor's top head
    set source [expr {$x + $side * 0.395}]
    strip $source 41.0 41.6
    m1 [expr {$x + $side * 0.51}] 40.3 [expr {$x - $side * 0.295}] 41.23

    if {$unit eq "dummy"} {
        # Tie the dummy's gate and drain to its source
        m1 [expr {$x - 0.51}] $in_y [expr {$x + 0.51}] 43.89
        m1 [expr {$x - $side * 0.51}] 42.0 [expr {$side * $edge}] 42.5
    } else {
        # Drain up on metal3 from its strip
        stack [expr {$x - $side * 0.395}] 42.8
    }
}

# Gate rails: x2 level, then the x1 pair crossed at the axis
m1_up -1.0 43.7 44.4
via1 -1.0 44.4
m1_up 1.0 43.7 44.4
via1 1.0 44.4
m2_across 44.4 -$end -1.0
m2_across 44.4 1.0 $end

foreach {x y} {-5.0 45.1 5.0 45.1 -3.0 45.8 3.0 45.8} {
    m1_up $x 43.7 $y
    via1 $x $y
}
# x1p runs left at 45.1 and right at 45.8, x1n the other way round
m2_across 45.1 -$end -0.6
m2_across 45.1 0 $end
m2_up 0 45.1 45.8
m2_across 45.8 -3.0 0
m2_across 45.8 0.6 3.0
via1 -0.6 45.1
via1 0.6 45.8
m1_across 45.1 -0.6 0.6
m1_up 0.6 45.1 45.8

# Drain rails, crossed at the axis in the same way: drain_p runs left at
# 47.4 and right at 46.6, drain_n the other way round
foreach {x y} {-4.605 47.4 -2.605 46.6 -0.605 47.4 0.605 47.4 2.605 46.6 4.605 47.4} {
    m3_up $x 42.8 $y
    via2 $x $y
}
m2_across 47.4 -4.605 -0.6
m2_across 47.4 0 4.605
m2_up 0 46.6 47.4
m2_across 46.6 -2.605 0
m2_across 46.6 0.6 2.605
via1 -0.6 47.4
via1 0.6 46.6
m1_across 47.4 -0.6 0.6
m1_up 0.6 46.6 47.4

# Latch rails and well
tap_rail p 48.2 -$latch_edge $latch_edge
tap_rail n 58.2 -$latch_edge $latch_edge
rect nwell [expr {-$latch_edge - 0.2}] 54.9 [expr {$latch_edge + 0.2}] 59.1

# Channel tracks between the latch rows
set track_bs 51.3
set track_bsb 51.9
set track_set 52.5
set track_low 53.1
set track_high 53.7
set track_phic 54.5

# Latch rows, the left half (positive side) mirrored onto the right half.
# Drains face the axis. Each half lists its devices by column.
set n_top 50.4
set p_bottom 55.6
foreach side {-1 1} {
    if {$side < 0} {
        array set column {
            a_n xmnp a_p xmpp b_p xmr1 c_p xmr3 d_n xmip2 d_p xmip1
            e_n xmlb4 e_p xmlb2 f_n xmlb3 f_p xmlb1
        }
    } else {
        array set column {
            a_n xmnn a_p xmpn b_p xmr2 c_p xmr4 d_n xmin2 d_p xmin1
            e_n xmla4 e_p xmla2 f_n xmla3 f_p xmla1 b_n xmofs
        }
    }
    set xa [expr {$side * 1.0}]
    set xb [expr {$side * 3.0}]
    set xc [expr {$side * 5.0}]
    set xd [expr {$side * 7.0}]
    set xe [expr {$side * 9.0}]
    set xf [expr {$side * 11.0}]

    # Regenerative pair and its loads
    device $column(a_n) nfet_01v8 1 0.35 $xa [expr {$n_top - 1}]
    device $column(a_p) pfet_01v8 1 0.35 $xa $p_bottom
    # Offset device on drain_n only
    if {$side > 0} {
        device $column(b_n) nfet_01v8 0.42 0.15 $xb [expr {$n_top - 0.42}]
    }
    # Resets
    device $column(b_p) pfet_01v8 0.42 0.5 $xb $p_bottom
    device $column(c_p) pfet_01v8 0.42 0.5 $xc $p_bottom
    # Output inverter
    device $column(d_n) nfet_01v8 0.42 0.5 $xd [expr {$n_top - 0.42}]
    device $column(d_p) pfet_01v8 0.84 0.5 $xd $p_bottom
    # NOR gate of the SR latch
    device $column(e_n) nfet_01v8 0.42 0.5 $xe [expr {$n_top - 0.42}]
    device $column(e_p) pfet_01v8 1.68 0.5 $xe $p_bottom
    device $column(f_n) nfet_01v8 0.42 0.5 $xf [expr {$n_top - 0.42}]
    device $column(f_p) pfet_01v8 1.68 0.5 $xf $p_bottom

    # Pair sources down to the drain rails on metal3
    set source [expr {$xa + $side * 0.32}]
    strip $source 49.0 49.6
    stack $source 49.8
    m3_up $source 47.4 49.8
    via2 $source 47.4

    # Offset device's drain to drain_n and its gate and source to VSS. The
    # left half repeats this metal without the device. Its drain strip stops
    # 0.3 um short, because over bare field it couples more to the substrate;
    # at that length the extracted cell without the offset device decides
    # within 0.7 mV of zero at every corner.
    m1 [expr {$side * 1.205}] 49.0 [expr {$side * 2.895}] 49.26
    if {$side > 0} {
        m1 2.665 49.0 2.895 50.4
    } else {
        m1 -2.895 49.0 -2.665 50.1
    }
    m1 [expr {$side * 3.105}] 48.45 [expr {$side * 3.335}] 50.4
    m1 [expr {$side * 3.04}] 50.1 [expr {$side * 3.335}] 50.79
    m1 [expr {$side * 2.855}] 50.56 [expr {$side * 3.145}] 50.79

    # Sources to the rails
    foreach x [list $xd $xe $xf] {
        strip [expr {$x + $side * 0.395}] 48.45 50.1
    }
    strip [expr {$xa + $side * 0.32}] 56.4 58.45
    foreach {x top} [list $xb 55.9 $xc 55.9 $xd 56.3 $xf 57.1] {
        strip [expr {$x + $side * 0.395}] $top 58.45
    }

    # latch node between the NOR gate's series devices
    strip [expr {$xf - $side * 0.395}] 57.1 57.76
    strip [expr {$xe + $side * 0.395}] 57.1 57.76
    m1 [expr {$xf - $side * 0.28}] 57.5 [expr {$xe + $side * 0.28}] 57.76

    # Gate ties from the n row to the p row
    foreach x [list $xa $xd $xe $xf] {
        m1_up $x 50.6 55.35
    }

    # Drain ties
    m1_up [expr {$xa - $side * 0.425}] 50.0 56.0
    m1_up [expr {$xd - $side * 0.5}] 50.1 55.9
    m1_up [expr {$xe - $side * 0.5}] 50.1 56.0

    # Reset gates down to phic, the output reset's drain down to its output
    foreach x [list $xb $xc] {
        m1_up $x $track_phic 55.35
        via1 $x $track_phic
    }
    m1_up [expr {$xb - $side * 0.5}] $track_high 55.9

    # Drain reset down to its drain rail on metal3
    set drain [expr {$xc - $side * 0.395}]
    stack $drain 55.81
    m3_up $drain 47.4 55.81

    # Own output: pair drains, output reset, inverter gate
    foreach x [list [expr {$xa - $side * 0.425}] [expr {$xb - $side * 0.5}] $xd] {
        via1 $x $track_high
    }

    # Inverter output to the NOR gate
    via1 [expr {$xd - $side * 0.5}] $track_set
    via1 $xf $track_set
    m2_across $track_set [expr {$xd - $side * 0.5}] $xf

    # NOR output: drain tie and the n drain of the outer column
    if {$side < 0} {
        set own $track_bsb
        set other $track_bs
    } else {
        set own $track_bs
        set other $track_bsb
    }
    m1_up [expr {$xf - $side * 0.5}] 50.1 $own
    via1 [expr {$xf - $side * 0.5}] $own
    via1 [expr {$xe - $side * 0.5}] $own
    via1 $xe $other
}

# Own outputs meet at the axis: out_p crosses on metal3
m2_across $track_high -7.0 -0.575
m2_across $track_high 0 7.0
m2_up 0 $track_low $track_high
m2_across $track_low -1.0 0
m2_across $track_low 0.6 1.0
via1 -1.0 $track_low
via1 1.0 $track_low
via2 -0.575 $track_high
via2 0.6 $track_low
m3_across $track_high -0.575 0.6
m3_up 0.6 $track_low $track_high

# NOR outputs cross to the other half's inputs
m2_across $track_bs -9.0 $latch_end
m2_across $track_bsb -$latch_end 9.0

# phic across the resets, from the spine
m2_across $track_phic -5.0 5.0
foreach x {-2.0 2.0} {
    via2 $x $track_phic
    via3 $x $track_phic
}

# Ports, in the schematic's order
set index 1
foreach {name layer x y} [list \
    phic metal2 [expr {$edge - 0.2}] 3.3 \
    x1p metal2 [expr {-$edge + 0.2}] 45.1 \
    x1n metal2 [expr {$edge - 0.2}] 45.1 \
    x2p metal2 [expr {-$edge + 0.2}] 44.4 \
    x2n metal2 [expr {$edge - 0.2}] 44.4 \
    bs metal2 [expr {$latch_edge - 0.2}] $track_bs \
    bsb metal2 [expr {-$latch_edge + 0.2}] $track_bsb \
    VDD metal1 0 58.45 \
    VSS metal1 0 0.25] {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
    port make $index
    incr index
}

# Check and write
select top cell
drc on
drc check
drc catchup
puts "comparator: [drc listall count total] Magic DRC errors"
save comparator.mag
gds write comparator.gds
puts "comparator: wrote comparator.gds"
quit -noprompt
