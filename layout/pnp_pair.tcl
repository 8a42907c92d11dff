# pnp_pair layout

load pnp_pair
snap internal
box values 0 0 0 0

# Draw a rectangle of one layer, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Draw a rectangle centred on a point
proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Stack vias from metal2 up to metal4 on a point
proc via_m2_m4 {x y} {
    centred metal2 $x $y 0.5 0.5
    centred via2 $x $y 0.28 0.28
    centred metal3 $x $y 0.6 0.6
    centred via3 $x $y 0.32 0.32
    centred metal4 $x $y 0.6 0.6
}

# Stack vias from metal1 up to metal4 on a point
proc via_m1_m4 {x y} {
    centred metal1 $x $y 0.5 0.5
    centred via1 $x $y 0.26 0.26
    via_m2_m4 $x $y
}

# Place a cell with its origin on a point
proc place {def x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
}

# PNP array: 4 x 4 at the kit's pitch, so neighbouring collector rings abut.
# The inner 2 x 2 is the cross-quad, Q1A and Q1B on one diagonal.
set pnp sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set pitch 6.44
set half_cell 3.35
set sites {
    {dummy dummy dummy dummy}
    {dummy Q2B   Q1B   dummy}
    {dummy Q1A   Q2A   dummy}
    {dummy dummy dummy dummy}
}

# Metal2 emitter tracks, two a row and one a device, in the order e1 e2 e1 e2
# from the top, so each line has the other beside one of its tracks
set track_offset 0.8
array set via_side {Q1A 1 Q2A -1 Q1B 1 Q2B -1}
array set line {Q1A e1 Q1B e1 Q2A e2 Q2B e2}

set spine_x 14.0
set dummy_count 0
for {set row 0} {$row < 4} {incr row} {
    set y [expr {($row - 1.5) * $pitch}]
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {($col - 1.5) * $pitch}]
        set site [lindex $sites $row $col]
        place $pnp [expr {$x - $half_cell}] [expr {$y - $half_cell}]
        if {$site eq "dummy"} {
            identify QD[incr dummy_count]
        } else {
            identify $site
        }

        # Tie the base ring to the collector ring on local interconnect
        rect locali [expr {$x - 3.05}] [expr {$y - 0.15}] [expr {$x - 2.15}] [expr {$y + 0.15}]

        # Tie a dummy's emitter to its base, so all its terminals sit on VSS
        if {$site eq "dummy"} {
            rect locali [expr {$x - 2.25}] [expr {$y - 0.15}] [expr {$x - 1.55}] [expr {$y + 0.15}]
            continue
        }

        # Take the emitter up to its track
        set track_y [expr {$y + $via_side($site) * $track_offset}]
        centred via1 $x $track_y 0.26 0.26
        centred metal2 $x $track_y 0.5 0.5
        lappend tracks($line($site)) $track_y
    }
}

# Run every track across the whole array to both spines, so all four
# have the same length and pass over the same devices
set spine_side(e1) -1
set spine_side(e2) 1
foreach net {e1 e2} {
    set x [expr {$spine_side($net) * $spine_x}]
    foreach y $tracks($net) {
        rect metal2 [expr {-$spine_x - 0.25}] [expr {$y - 0.25}] [expr {$spine_x + 0.25}] [expr {$y + 0.25}]
        via_m2_m4 $x $y
    }
}

# VSS frame on metal1 over the array's outer collector ring
set ring [expr {1.5 * $pitch + $half_cell - 0.3775}]
set ring_end [expr {$ring + 0.25}]
foreach side {-1 1} {
    set r [expr {$side * $ring}]
    centred viali $r 0 0.17 [expr {2 * $ring - 0.6}]
    centred viali 0 $r [expr {2 * $ring - 0.6}] 0.17
    rect metal1 [expr {$r - 0.25}] -$ring_end [expr {$r + 0.25}] $ring_end
    rect metal1 -$ring_end [expr {$r - 0.25}] $ring_end [expr {$r + 0.25}]
}

# Decoupling capacitors, two a line. The e1 pair is mirrored so that both
# pairs have their bottom plate contacts on the outside and their top plates
# facing the array.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 proto w 32 l 32 wmax 32 lmax 32 nx 1 ny 1
set cap [instance list celldef proto]
select cell proto
delete

# The generated cell's origin sits 0.73 um right of the MIM centre
set cap_offset 0.73
set cap_half 16.0
set cap_gap 2.0
set cap_y 17.5
set cap_centre [expr {$spine_x + $cap_gap + $cap_half}]
foreach {name x y orient} [list \
    C1 [expr {-$cap_centre - $cap_offset}] $cap_y h \
    C2 [expr {-$cap_centre - $cap_offset}] -$cap_y h \
    C3 [expr {$cap_centre + $cap_offset}] $cap_y 0 \
    C4 [expr {$cap_centre + $cap_offset}] -$cap_y 0] {
    place $cap $x $y $orient
    identify $name
}

# Top plate spines on metal4, one a line, joined to each top plate
set spine_end [expr {$cap_y + 12.0}]
foreach net {e1 e2} {
    set x [expr {$spine_side($net) * $spine_x}]
    rect metal4 [expr {$x - 0.5}] -$spine_end [expr {$x + 0.5}] $spine_end
    set plate_x [expr {$spine_side($net) * ($spine_x + $cap_gap + 0.5)}]
    foreach y [list $cap_y -$cap_y] {
        rect metal4 $x [expr {$y - 2.0}] $plate_x [expr {$y + 2.0}]
    }
}

# Bottom plates to VSS: a metal4 bar over each pair's contact strips,
# taken down to a metal1 bus along the bottom edge
set strip_x [expr {$cap_centre + 17.4}]
set bus_y [expr {-$cap_y - 18.0}]
foreach side {-1 1} {
    set x [expr {$side * $strip_x}]
    rect metal4 [expr {$x - 0.24}] [expr {$bus_y - 0.3}] [expr {$x + 0.24}] [expr {$cap_y + 15.0}]
    via_m1_m4 $x $bus_y
}
rect metal1 [expr {-$strip_x - 0.3}] [expr {$bus_y - 0.3}] [expr {$strip_x + 0.3}] [expr {$bus_y + 0.3}]
rect metal1 -0.3 $bus_y 0.3 [expr {-$ring + 0.2}]

# Label the ports in the schematic's order
set index 0
foreach {net layer x y} [list \
    e1 metal4 -$spine_x 0 \
    e2 metal4 $spine_x 0 \
    VSS metal1 0 $bus_y] {
    incr index
    centred $layer $x $y 0.2 0.2
    label $net c $layer
    port make $index
}

# Check and write the cell
select top cell
drc on
drc check
drc catchup
puts "pnp_pair: [drc listall count total] Magic DRC errors"
gds write pnp_pair.gds
puts "pnp_pair: wrote pnp_pair.gds"
quit -noprompt
