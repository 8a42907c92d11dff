# ota1 layout

drc off
snap internal
cellname create ota1
load ota1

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

# Kit device with its diffusion from yb up and its centre at cx.
# Gate contacts sit above an nfet and below a pfet.
proc device {name model w l nf cx yb} {
    if {[string match "nfet*" $model]} {
        set cy [expr {$yb + $w / 2.0 + 0.155}]
        set contacts {topc 1 botc 0}
    } else {
        set cy [expr {$yb + $w / 2.0 - 0.18}]
        set contacts {topc 0 botc 1}
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf guard 0 {*}$contacts]
    load ota1
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cell child 0 0
    identify $name
}

# Centre of strip k of a device
proc sd {cx l nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}

set left -19.5
set right 19.5

# Substrate rails
foreach y {0.0 2.3 6.2 10.1} {
    tap_rail p $y $left $right
}
m1 $left 0.0 [expr {$left + 0.5}] 10.6
m1 [expr {$right - 0.5}] 0.0 $right 10.6

# Row A: vbnc stack (XM17 over XM18)
device xm17_18 nfet_01v8 0.42 15 2 0 1.0
strip [sd 0 15 2 0] 1.42 1.81
m1 -15.405 1.58 15.125 1.81
strip [sd 0 15 2 2] 0.25 1.0
stack -13.3 1.71 h
stack 13.3 1.71 h

# Row B: bias mirror XM14, tail XM1, reference XM0
device xm14 nfet_01v8 1 8 1 -14 4.3
device xm1 nfet_01v8 2 8 2 0 3.3
device xm0 nfet_01v8 2 8 1 14 3.3
m1 -17.98 5.46 17.98 5.69
strip -18.145 2.55 4.3
strip -8.29 2.55 3.3
strip 8.29 2.55 3.3
strip 18.145 2.55 3.3
strip 9.855 5.3 5.69
m1 9.74 5.46 10.1 5.69
stack -9.855 4.8
stack 0 4.3
via1 -4 5.575 h
m2_across 5.575 $left -4

# Row C: common-mode sinks XM12 and XM13
device xm12_13 nfet_01v8 2 8 2 0 7.2
m1 -8.125 9.36 8.125 9.59
strip 0 6.45 7.2
stack -8.29 8.2
stack 8.29 8.2
via1 -4 9.475 h
m2_across 9.475 $left -4

# Row D: input pair ABBA with end dummies, cascodes XM10 and XM11
device xm2_3 nfet_01v8 2 1 4 0 11.1
device xdummy_n1 nfet_01v8 2 1 1 -4.015 11.1
device xdummy_n2 nfet_01v8 2 1 1 4.015 11.1
device xm10 nfet_01v8 2 2 1 -7.145 11.1
device xm11 nfet_01v8 2 2 1 7.145 11.1

# Tie the dummies to VSS
foreach side {-1 1} {
    strip [expr {$side * 3.37}] 10.35 11.1
    strip [expr {$side * 4.66}] 10.35 13.49
    m1 [expr {$side * 4.775}] 13.26 [expr {$side * 4.495}] 13.49
}

# Tail and drains of the pair
via1 -1.29 11.45
via1 1.29 11.45
m2_across 11.45 -1.29 1.29
via2 0 11.45
via1 -2.58 12.05
via1 2.58 12.05
m2_across 12.05 -2.58 2.58
via2 -1.6 12.05
via1 0 12.65
m2_across 12.65 0 1.6
via2 1.6 12.65

# Pair gates: inn joins the middle fingers on metal1, inp the outer ones on metal2
m1 -1.125 13.26 1.125 13.49
m1 -0.13 13.26 0.13 14.11
via1 0 13.95
m2_across 13.95 0 $right
via1 -1.935 13.375 h
via1 1.935 13.375 h
m2_across 13.375 -1.935 1.935
m2_up -1.935 13.375 13.95
m2_across 13.95 $left -1.935

# Cascode sources, drains and gates
stack -8.29 11.45
stack 8.29 11.45
stack -6.0 12.65
stack 6.0 12.65
via1 -7.145 13.375 h
via1 7.145 13.375 h
m2_across 13.375 -13.3 -7.145
m2_across 13.375 7.145 13.3
via2 -13.3 13.375
via2 13.3 13.375

# N-well and its rails
rect nwell -13.5 14.6 13.5 23.3
tap_rail n 20.1 -13.0 13.0
tap_rail n 22.4 -13.0 13.0
m1 -13.0 20.1 -12.65 22.9
m1 12.65 20.1 13.0 22.9

# Row F: cascodes XM8 and XM9, mirror loads (XM6, XM4) and (XM5, XM7) between dummies
device xm8 pfet_01v8_lvt 4 2 1 -10.605 15.6
device xdummy_p1 pfet_01v8 2 2 1 -7.225 15.6
device xm6_4 pfet_01v8 2 2 2 -2.9 15.6
device xm5_7 pfet_01v8 2 2 2 2.9 15.6
device xdummy_p2 pfet_01v8 2 2 1 7.225 15.6
device xm9 pfet_01v8_lvt 4 2 1 10.605 15.6

# Tie the dummies and load sources to VDD
foreach side {-1 1} {
    strip [expr {$side * 8.37}] 15.165 20.35
    m1 [expr {$side * 8.485}] 15.165 [expr {$side * 8.1}] 15.395
    strip [expr {$side * 6.08}] 17.6 20.35
    strip [expr {$side * 2.9}] 17.6 20.35
}

# Diode connections of XM4 and XM5
m1 -5.025 15.165 -0.495 15.395
strip -0.61 15.165 15.6
m1 0.495 15.165 5.025 15.395
strip 0.61 15.165 15.6

# Loads to cascodes, pair drains to loads
via1 -9.46 16.0
via1 -5.19 16.0
m2_across 16.0 -9.46 -5.19
via1 9.46 16.0
via1 5.19 16.0
m2_across 16.0 5.19 9.46
via1 -0.61 16.6
m2_across 16.6 -1.6 -0.61
via2 -1.6 16.6
via1 0.61 16.6
m2_across 16.6 0.61 1.6
via2 1.6 16.6

# Cascode gates on vbpc
via1 -10.605 15.28 h
via1 10.605 15.28 h
m2_across 15.28 -10.605 10.605
via2 -9.855 15.28

# Outputs
via1 -11.75 19.0
m2_across 19.0 $left -6.0
via2 -6.0 19.0
via1 11.75 19.0
m2_across 19.0 6.0 $right
via2 6.0 19.0

# Row H: cascode bias XM15 and XM16
device xm15_16 pfet_01v8_lvt 0.42 12 2 0 21.5
m1 -12.405 21.065 12.125 21.295
strip -12.29 21.065 21.5
strip 0 21.92 22.65
stack -9.855 21.18 h
via1 12.29 21.71
m2_across 21.71 12.29 13.3
via2 13.3 21.71

# Vertical trunks
m3_up 0 4.3 11.45
m3_up -9.855 4.8 21.18
m3_up -13.3 1.71 13.375
m3_up 13.3 1.71 21.71
m3_up -8.29 8.2 11.45
m3_up 8.29 8.2 11.45
m3_up -1.6 12.05 16.6
m3_up 1.6 12.65 16.6
m3_up -6.0 12.65 19.0
m3_up 6.0 12.65 19.0

# Ports, in the schematic's order
set index 1
foreach {name layer x y} [list \
    inp metal2 [expr {$left + 0.2}] 13.95 \
    inn metal2 [expr {$right - 0.2}] 13.95 \
    outp metal2 [expr {$left + 0.2}] 19.0 \
    outn metal2 [expr {$right - 0.2}] 19.0 \
    cmc metal2 [expr {$left + 0.2}] 9.475 \
    ibias metal2 [expr {$left + 0.2}] 5.575 \
    VDD metal1 0 22.65 \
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
puts "ota1: [drc listall count total] Magic DRC errors"
save ota1.mag
gds write ota1.gds
puts "ota1: wrote ota1.gds"
quit -noprompt
