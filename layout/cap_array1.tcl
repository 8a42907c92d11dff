# cap_array1 layout

load cap_array1
snap internal
box values 0 0 0 0

# Draw a rectangle of one layer, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Draw a rectangle and its image rotated 180 degrees about the array centre
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]
}

# Draw a square centred on a point, with its image
proc square {layer size x y} {
    set half [expr {$size / 2.0}]
    both $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate the unit capacitor once
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 proto w 8 l 8 nx 1 ny 1
set unit [instance list celldef proto]
select cell proto
delete

# Place a unit by its MIM centre, with its image turned 180 degrees.
# The generated cell's origin sits 0.73 um right of the MIM centre.
proc unit_pair {x y} {
    global unit
    box values 0 0 0 0
    getcell $unit 0 child 0 0 parent [expr {$x + 0.73}]um ${y}um
    box values 0 0 0 0
    getcell $unit 180 child 0 0 parent [expr {-$x - 0.73}]um [expr {-$y}]um
}

# Map the sites, row 0 at the bottom. Only tp and sp units and the lower
# dummies are drawn here. Their images across the centre give the tn and
# sn units and the upper dummies, so both sides are wired identically.
set pitch 12.0
set sites {
    {vss vss vss vss vss vss vss vss}
    {vss tp  tp  tn  tn  tp  tp  vss}
    {vss tn  tn  tn  sn  tn  tn  vss}
    {vss tp  sp  sp  sp  sp  tp  vss}
    {vss tn  sn  sn  sn  sn  tn  vss}
    {vss tp  tp  sp  tp  tp  tp  vss}
    {vss tn  tn  tp  tp  tn  tn  vss}
    {vss vss vss vss vss vss vss vss}
}

# Pick each row's trunk side, 1 above and -1 below
array set tab_side {1,tp 1 3,tp -1 5,tp -1 6,tp 1 3,sp 1 5,sp 1}

# Set the left spines, metal3 for top plates and metal1 for bottom plates
array set spine_x {sp -49.5 tp -51.5 x1p -53.5 vss -55.5}
set label_x -58.0
set trunk_end 46.0

# Place the units and connect their plates
set bit 0
array set slots_used {}
set trunks {}
for {set row 0} {$row < 8} {incr row} {
    set y [expr {($row - 3.5) * $pitch}]
    for {set col 0} {$col < 8} {incr col} {
        set net [lindex $sites $row $col]
        if {!($net in {tp sp} || ($net eq "vss" && $row < 4))} continue
        set x [expr {($col - 3.5) * $pitch}]
        unit_pair $x $y

        # Tie a dummy's top plate to its bottom plate contact
        if {$net eq "vss"} {
            both metal4 [expr {$x + 3.0}] [expr {$y - 1.0}] [expr {$x + 5.4}] [expr {$y + 1.0}]
        }

        # Run a top plate tab to its trunk
        if {$net ne "vss"} {
            set side $tab_side($row,$net)
            set trunk_y [expr {$y + 5.0 * $side}]
            both metal4 [expr {$x - 1.0}] [expr {$y + 3.0 * $side}] [expr {$x + 1.0}] [expr {$trunk_y + 0.4 * $side}]
            if {[lsearch -exact $trunks [list $net $trunk_y]] < 0} {
                lappend trunks [list $net $trunk_y]
            }
        }

        # Take the bottom plate down to its own metal2 slot under the row.
        # Slots are taken from the top, so images from the mirrored row
        # land in the free slots at the bottom.
        if {![info exists slots_used($row)]} { set slots_used($row) 0 }
        set slot_y [expr {$y + 3.5 - $slots_used($row)}]
        incr slots_used($row)
        set via_x [expr {$x + 4.6}]
        square metal3 0.5 $via_x $slot_y
        square metal2 0.5 $via_x $slot_y
        square via2 0.32 $via_x $slot_y

        # Run the slot to the left edge, or to its spine with a via1
        switch $net {
            tp { set bottom bp$bit ; incr bit }
            sp { set bottom x1p }
            vss { set bottom vss }
        }
        if {$bottom in {x1p vss}} {
            set end [expr {$spine_x($bottom) - 0.5}]
            square metal2 0.5 $spine_x($bottom) $slot_y
            square via1 0.26 $spine_x($bottom) $slot_y
            lappend spine_y($bottom) $slot_y
        } else {
            set end $label_x
            lappend bottom_labels $bottom $slot_y
        }
        both metal2 $end [expr {$slot_y - 0.15}] [expr {$via_x + 0.25}] [expr {$slot_y + 0.15}]
    }
}

# Draw the top plate trunks
foreach trunk $trunks {
    lassign $trunk net trunk_y
    set spine $spine_x($net)
    both metal4 [expr {$spine - 0.5}] [expr {$trunk_y - 0.4}] $trunk_end [expr {$trunk_y + 0.4}]
    square via3 0.32 $spine $trunk_y
    lappend spine_y($net) $trunk_y
}

# Draw the spines
foreach net {tp sp} {
    set ys [lsort -real $spine_y($net)]
    set x $spine_x($net)
    both metal3 [expr {$x - 0.5}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.5}] [expr {[lindex $ys end] + 0.5}]
}
set ys [lsort -real $spine_y(x1p)]
both metal1 [expr {$spine_x(x1p) - 0.5}] [expr {[lindex $ys 0] - 0.5}] \
    [expr {$spine_x(x1p) + 0.5}] [expr {[lindex $ys end] + 0.5}]

# Join the VSS spines. Both run the full height, so the bar below the
# array and its image above meet both of them.
set vss_x $spine_x(vss)
both metal1 [expr {$vss_x - 0.5}] -48.5 [expr {$vss_x + 0.5}] 48.5
both metal1 [expr {$vss_x - 0.5}] -48.5 [expr {0.5 - $vss_x}] -47.5

# Tie the substrate to VSS under each spine, so that the plates' and lines'
# capacitance to the substrate lands on VSS
both psd [expr {$vss_x - 0.45}] -46.0 [expr {$vss_x + 0.45}] 46.0
both psc [expr {$vss_x - 0.085}] -45.8 [expr {$vss_x + 0.085}] 45.8
both locali [expr {$vss_x - 0.3}] -45.9 [expr {$vss_x + 0.3}] 45.9
both viali [expr {$vss_x - 0.085}] -45.8 [expr {$vss_x + 0.085}] 45.8

# Label the ports in the schematic's order
proc port_label {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}
set tp_y [expr {[lindex [lsort -real $spine_y(tp)] 0] - 0.3}]
set sp_y [expr {[lindex [lsort -real $spine_y(sp)] 0] - 0.3}]
set x1p_y [expr {[lindex [lsort -real $spine_y(x1p)] 0] - 0.3}]
set index 1
foreach {name layer x y} [list \
    tp metal3 $spine_x(tp) $tp_y \
    tn metal3 [expr {-$spine_x(tp)}] [expr {-$tp_y}] \
    sp metal3 $spine_x(sp) $sp_y \
    sn metal3 [expr {-$spine_x(sp)}] [expr {-$sp_y}] \
    x1p metal1 $spine_x(x1p) $x1p_y \
    x1n metal1 [expr {-$spine_x(x1p)}] [expr {-$x1p_y}]] {
    port_label $name $layer $x $y $index
    incr index
}
array set bottom_y $bottom_labels
for {set bit 0} {$bit < 13} {incr bit} {
    port_label bp$bit metal2 [expr {$label_x + 0.2}] $bottom_y(bp$bit) [expr {$index + $bit}]
    port_label bn$bit metal2 [expr {-$label_x - 0.2}] [expr {-$bottom_y(bp$bit)}] [expr {$index + 13 + $bit}]
}
port_label VSS metal1 $vss_x -48.0 [expr {$index + 26}]

# Check and write the cell
select top cell
drc check
drc catchup
puts "cap_array1: [drc listall count total] Magic DRC errors"
gds write cap_array1.gds
puts "cap_array1: wrote cap_array1.gds"
quit -noprompt
