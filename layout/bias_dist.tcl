# bias_dist layout

load bias_dist
snap internal
box values 0 0 0 0

# Draw a rectangle of one layer, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Draw a metal1 wire 0.23 um wide along y or along x
proc wire_across {y x1 x2} { rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
proc wire_up {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

# Via from metal1 to metal2; the metal1 pad is long along dir (v or h)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Vertical metal2 track
proc track {x y1 y2} {
    rect metal2 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

# Vertical tap column with metal1 over its full length
proc tap_column {kind x y1 y2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.25}] [expr {$y1 + 0.1}] [expr {$x + 0.25}] [expr {$y2 - 0.1}]
}

# Generate a kit device once and return its cell name
proc device {model w l} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model proto w $w l $l nf 1 m 1 \
        guard 0 full_metal 1 topc 1 botc 0
    set def [instance list celldef proto]
    select cell proto
    delete
    return $def
}

# Place a cell with its origin on a point and name it
proc place {name def x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

set unit [device pfet_01v8_lvt 4 20]
set cascode [device pfet_01v8_lvt 8 1]
set narrow [device pfet_01v8_lvt 1.6 20]
set narrow_cascode [device pfet_01v8_lvt 1.6 1]
set diode [device pfet_01v8_lvt 0.42 16]
set pswitch [device pfet_01v8 0.42 0.5]
set sink [device nfet_01v8 2 8]
set nswitch [device nfet_01v8 0.42 0.5]

# Metal2 tracks, running up and down the cell
set vdd_x -10.145
set vdd_tap_x -11.6
set cascode_x 15.68
array set track_x {
    gate_p 12.48 ie1 13.68 ie2 14.88 iota1 16.08 iota2 17.28 ivcm 18.48 bias_c 19.82
    imaster 6.0 pd 3.2 pd_b 2.0
}
set vss_x -4.145
set vss_tap_x -5.6
set switch_x -2.0
foreach net [array names track_x] { set track_y($net) {} }

# Via onto a track, remembering how far the track must run
proc on_track {net y {dir v}} {
    global track_x track_y
    via1 $track_x($net) $y $dir
    lappend track_y($net) $y
}

# Geometry of the generated PMOS: diffusion centre and gate contact
# centre above the origin, source and drain strips at x = -/+ (l/2 + 0.145)
proc pmos_gate_y {w} { return [expr {$w / 2.0 + 0.14}] }
proc nmos_gate_y {w} { return [expr {$w / 2.0 + 0.12}] }
set pmos_mid -0.18
set nmos_mid -0.155

# Source strip to the VDD track
proc source_to_vdd {l y} {
    global vdd_x pmos_mid
    set strip [expr {-$l / 2.0 - 0.145}]
    if {abs($strip - $vdd_x) > 0.01} {
        wire_across [expr {$y + $pmos_mid}] $vdd_x $strip
    }
    via1 $vdd_x [expr {$y + $pmos_mid}]
}

# Mirror unit: main device on gate_p, its cascode on bias_c turned so that
# its strips run along x, the lower strip taking the main drain
proc unit_row {name y output {w 4}} {
    global unit cascode narrow narrow_cascode cascode_x track_x pmos_mid
    if {$w == 4} {
        place $name $unit 0 $y
        place ${name}C $cascode $cascode_x [expr {$y + $pmos_mid}] 90
        set cx $cascode_x
        set left [expr {$cx - 4.18}]
        set right [expr {$cx + 3.82}]
        set gate_x [expr {$cx + 4.14}]
    } else {
        # Narrow unit, its cascode under the ivcm track
        set cx [expr {$track_x(ivcm) - 0.18}]
        place $name $narrow 0 $y
        place ${name}C $narrow_cascode $cx [expr {$y + $pmos_mid}] 90
        set left [expr {$cx - 0.98}]
        set right [expr {$cx + 0.62}]
        set gate_x [expr {$cx + 0.94}]
    }
    set gate_y [expr {$y + [pmos_gate_y $w]}]
    set low [expr {$y + $pmos_mid - 0.645}]
    set high [expr {$y + $pmos_mid + 0.645}]

    # Main drain to the cascode's lower strip
    wire_across $low 10.03 [expr {$left + 0.3}]

    if {$output eq "VDD"} {
        # Dummy: gate, drain, cascode gate and cascode drain all on VDD
        rect metal1 -10.26 [expr {$gate_y - 0.4}] -9.9 [expr {$gate_y + 0.115}]
        rect metal1 9.9 [expr {$gate_y - 0.4}] 10.26 [expr {$gate_y + 0.115}]
        wire_across $gate_y 9.9 [expr {$gate_x + 0.115}]
        rect metal1 $left [expr {$high - 0.115}] [expr {$left + 0.23}] $gate_y
        rect metal1 [expr {$gate_x - 0.115}] [expr {$y + $pmos_mid}] [expr {$gate_x + 0.115}] $gate_y
    } else {
        wire_across $gate_y 9.9 [expr {$track_x(gate_p) + 0.16}]
        on_track gate_p $gate_y
        on_track $output $high h
        if {abs($gate_x - $track_x(bias_c)) > 0.01} {
            wire_across [expr {$y + $pmos_mid}] $gate_x [expr {$track_x(bias_c) + 0.13}]
        }
        on_track bias_c [expr {$y + $pmos_mid}]
    }
    source_to_vdd 20 $y
}

# Rows from the top: the 1:8 block (IE1's unit in the middle, four IE2
# units each side, a dummy at each end), then the reference and block units
set pitch 5.0
set rows {
    DUMMY1 VDD
    ME2_1 ie2 ME2_2 ie2 ME2_3 ie2 ME2_4 ie2
    ME1 ie1
    ME2_5 ie2 ME2_6 ie2 ME2_7 ie2 ME2_8 ie2
    DUMMY2 VDD
    MPR gate_p
    MO1 iota1
}
set y 0.0
set top [expr {$y + 3.0}]
foreach {name output} $rows {
    unit_row $name $y $output
    set y [expr {$y - $pitch}]
}

# vcm_gen's unit, 1.6/20 with a 1.6/1 cascode
set y [expr {$y + $pitch - 4.0}]
unit_row MV $y ivcm 1.6

# ota2's uncascoded unit, 1.6/20
set y [expr {$y - 2.8}]
place MO2 $narrow 0 $y
set gate_y [expr {$y + [pmos_gate_y 1.6]}]
wire_across $gate_y 9.9 [expr {$track_x(gate_p) + 0.16}]
on_track gate_p $gate_y
wire_across [expr {$y + $pmos_mid}] 10.03 [expr {$track_x(iota2) + 0.13}]
on_track iota2 [expr {$y + $pmos_mid}]
source_to_vdd 20 $y

# Cascode bias diode, 0.42/16
set y [expr {$y - 2.3}]
place MPB $diode 0 $y
set gate_y [expr {$y + [pmos_gate_y 0.42]}]
rect metal1 8.03 [expr {$y + 0.0}] 8.26 [expr {$gate_y + 0.115}]
wire_across $gate_y 7.9 [expr {$track_x(bias_c) + 0.16}]
on_track bias_c $gate_y
source_to_vdd 16 $y

# Power-down switches in the well: gate_p and bias_c to VDD, the pd inverter's pull-up
set y [expr {$y - 2.2}]
foreach {name drain gate} {MD1 gate_p pd_b MD2 bias_c pd_b MD4 pd_b pd} {
    place $name $pswitch $switch_x $y
    set gate_y [expr {$y + [pmos_gate_y 0.42]}]
    wire_across $gate_y $switch_x [expr {$track_x($gate) + 0.16}]
    on_track $gate $gate_y
    wire_across [expr {$y + $pmos_mid}] [expr {$switch_x + 0.3}] [expr {$track_x($drain) + 0.13}]
    on_track $drain [expr {$y + $pmos_mid}]
    wire_across [expr {$y + $pmos_mid}] $vdd_x [expr {$switch_x - 0.3}]
    via1 $vdd_x [expr {$y + $pmos_mid}]
    set y [expr {$y - 1.8}]
}
set well_bottom [expr {$y + 0.9}]

# N-well over every PMOS, with a tap column on VDD at each side, so that no
# diffusion is more than 15 um from a tap (LU.3). A metal1 bar along the top
# joins the right column to the left one.
set vdd_tap_right 20.6
rect nwell [expr {$vdd_tap_x - 0.6}] $well_bottom [expr {$vdd_tap_right + 0.6}] $top
foreach x [list $vdd_tap_x $vdd_tap_right] {
    tap_column n $x [expr {$well_bottom + 0.5}] [expr {$top - 0.5}]
    rect metal1 [expr {$x - 0.25}] [expr {$top - 0.8}] [expr {$x + 0.25}] [expr {$top - 0.15}]
}
rect metal1 $vdd_tap_x [expr {$top - 0.45}] $vdd_tap_right [expr {$top - 0.15}]
foreach ty [list [expr {$well_bottom + 0.8}] [expr {$top - 0.8}]] {
    via1 $vdd_tap_x $ty
    rect metal2 $vdd_tap_x [expr {$ty - 0.16}] $vdd_x [expr {$ty + 0.16}]
}
track $vdd_x [expr {$well_bottom + 0.8}] [expr {$top - 0.8}]

# NMOS mirror, common-centroid: MNR MNI MNB MNI MNR between dummies
set y [expr {$well_bottom - 3.0}]
set nmos_top [expr {$y + 2.0}]
foreach {name drain} {MNDUMMY1 VSS MNR_1 gate_p MNI_1 imaster MNB bias_c MNI_2 imaster MNR_2 gate_p MNDUMMY2 VSS} {
    place $name $sink 0 $y
    set gate_y [expr {$y + [nmos_gate_y 2]}]
    set mid [expr {$y + $nmos_mid}]
    if {$drain eq "VSS"} {
        rect metal1 -4.26 [expr {$gate_y - 0.4}] -3.9 [expr {$gate_y + 0.115}]
        rect metal1 3.9 [expr {$gate_y - 0.4}] 4.26 [expr {$gate_y + 0.115}]
        wire_across $gate_y -3.9 3.9
    } else {
        wire_across $gate_y 3.9 [expr {$track_x(imaster) + 0.16}]
        on_track imaster $gate_y
        wire_across $mid 4.03 [expr {$track_x($drain) + 0.13}]
        on_track $drain $mid
    }
    via1 $vss_x $mid
    set y [expr {$y - 3.0}]
}

# Power-down switches on the substrate: imaster to VSS, the inverter's pull-down
set y [expr {$y + 0.8}]
foreach {name drain} {MD3 imaster MD5 pd_b} {
    place $name $nswitch $switch_x $y
    set gate_y [expr {$y + [nmos_gate_y 0.42]}]
    set mid [expr {$y + $nmos_mid}]
    wire_across $gate_y $switch_x [expr {$track_x(pd) + 0.16}]
    on_track pd $gate_y
    wire_across $mid [expr {$switch_x + 0.3}] [expr {$track_x($drain) + 0.13}]
    on_track $drain $mid
    wire_across $mid $vss_x [expr {$switch_x - 0.3}]
    via1 $vss_x $mid
    set y [expr {$y - 1.8}]
}
set bottom [expr {$y + 0.6}]

# Substrate tap column on VSS
tap_column p $vss_tap_x [expr {$bottom + 0.5}] [expr {$nmos_top - 0.5}]
foreach ty [list [expr {$bottom + 0.8}] [expr {$nmos_top - 0.8}]] {
    via1 $vss_tap_x $ty
    rect metal2 $vss_tap_x [expr {$ty - 0.16}] $vss_x [expr {$ty + 0.16}]
}
track $vss_x [expr {$bottom + 0.8}] [expr {$nmos_top - 0.8}]

# Run the tracks: outputs to the top edge, inputs to the bottom edge
foreach net {ie1 ie2 iota1 iota2 ivcm} {
    lappend track_y($net) [expr {$top - 0.3}]
}
foreach net {imaster pd} {
    lappend track_y($net) [expr {$bottom + 0.3}]
}
foreach net [array names track_x] {
    set ys [lsort -real $track_y($net)]
    track $track_x($net) [lindex $ys 0] [lindex $ys end]
}

# Label the ports in the schematic's order
set index 0
foreach {net layer x y} [list \
    pd metal2 $track_x(pd) [expr {$bottom + 0.3}] \
    imaster metal2 $track_x(imaster) [expr {$bottom + 0.3}] \
    ie1 metal2 $track_x(ie1) [expr {$top - 0.3}] \
    ie2 metal2 $track_x(ie2) [expr {$top - 0.3}] \
    iota1 metal2 $track_x(iota1) [expr {$top - 0.3}] \
    iota2 metal2 $track_x(iota2) [expr {$top - 0.3}] \
    ivcm metal2 $track_x(ivcm) [expr {$top - 0.3}] \
    VDD metal1 $vdd_tap_x [expr {$top - 1.5}] \
    VSS metal1 $vss_tap_x [expr {$bottom + 1.5}]] {
    incr index
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make $index
}

# Check and write the cell
select top cell
drc on
drc check
drc catchup
puts "bias_dist: [drc listall count total] Magic DRC errors"
gds write bias_dist.gds
puts "bias_dist: wrote bias_dist.gds"
quit -noprompt
