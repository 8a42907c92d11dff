# cmfb1 layout

load cmfb1
snap internal
box values 0 0 0 0

# Draw a rectangle of one layer, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a square contact of the given size centred on a point
proc cut {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate a kit device once and return its cell name
proc device {name args} {
    box values 0 0 0 0
    magic::gencell sky130::$name proto {*}$args
    set def [instance list celldef proto]
    select cell proto
    delete
    return $def
}

# Place a cell with its origin on a point
proc place {def x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
}

set nmos [device sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0]
set pmos [device sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 m 1 guard 0 full_metal 1 topc 1 botc 0]
set sense_cap [device sky130_fd_pr__cap_mim_m3_1 w 7 l 7 nx 1 ny 1]
set refresh_cap [device sky130_fd_pr__cap_mim_m3_1 w 4 l 4 nx 1 ny 1]

# Pin offsets of the generated transistors: pad x, pad via y, gate via y
array set pad_x {n 0.22 p 0.32}
array set pad_y {n -0.155 p -0.18}
array set gate_y {n 0.40 p 0.42}
set edge 16.9

# Channel tracks, met1, below the transistor row for drains and sources
array set track_y {
    vcm -2.2 op -2.9 on -2.9 rp -3.6 rn -3.6
    vref -4.3 cmc -5.0 outp -5.7 outn -5.7
    phi1 2.2 phi2 2.9 phi1b 3.6 phi2b 4.3 rst 5.0
}
foreach net [array names track_y] { set track_x($net) {} }

# Drop a met2 line from a pin to its track, with a via1 at the track
proc riser {net x y width} {
    global track_y track_x
    set ty $track_y($net)
    set half [expr {$width / 2.0}]
    if {$ty < $y} {
        rect metal2 [expr {$x - $half}] [expr {$ty - 0.18}] [expr {$x + $half}] [expr {$y + 0.18}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$ty + 0.18}]
    }
    cut via1 0.26 $x $ty
    lappend track_x($net) $x
}

# Place one transistor and wire its gate and both pads to their tracks
proc transistor {kind x gate left right} {
    global nmos pmos pad_x pad_y gate_y
    if {$kind eq "n"} { place $nmos $x 0 } else { place $pmos $x 0 }
    set gy $gate_y($kind)
    rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.16}] [expr {$x + 0.13}] [expr {$gy + 0.16}]
    cut via1 0.26 $x $gy
    riser $gate $x $gy 0.26
    foreach net [list $left $right] side {-1 1} {
        set px [expr {$x + $side * $pad_x($kind)}]
        set py $pad_y($kind)
        rect metal1 [expr {$px - 0.13}] [expr {$py - 0.16}] [expr {$px + 0.13}] [expr {$py + 0.16}]
        cut via1 0.26 $px $py
        riser $net $px $pad_y($kind) 0.26
    }
}

# Switch row, the P half mirrored onto the N half about x = 0
transistor p -13 phi1b op vcm
transistor p -11 phi2b op outp
transistor n -8 phi1 op vcm
transistor n -6 phi2 op outp
transistor n -4 phi1 vref rp
transistor n -2 phi2 rp cmc
transistor n 0 rst vref cmc
transistor n 2 phi2 cmc rn
transistor n 4 phi1 rn vref
transistor n 6 phi2 outn on
transistor n 8 phi1 vcm on
transistor p 11 phi2b outn on
transistor p 13 phi1b vcm on

# Substrate tap under the n switches
rect psd -9.0 -1.75 9.0 -0.95
rect psc -8.85 -1.62 8.85 -1.45
rect locali -8.9 -1.70 8.9 -1.0
rect viali -8.8 -1.25 8.8 -1.08
rect metal1 -$edge -1.45 $edge -0.95

# N-well and tap over each p switch pair
foreach side {-1 1} {
    set inner [expr {$side * 9.7}]
    set outer [expr {$side * 14.3}]
    rect nwell [expr {min($inner, $outer)}] -1.0 [expr {max($inner, $outer)}] 1.95
    rect nsd [expr {$side < 0 ? -13.9 : 10.1}] 0.95 [expr {$side < 0 ? -10.1 : 13.9}] 1.75
    rect nsc [expr {$side < 0 ? -13.75 : 10.25}] 1.45 [expr {$side < 0 ? -10.25 : 13.75}] 1.62
    rect locali [expr {$side < 0 ? -13.8 : 10.2}] 1.0 [expr {$side < 0 ? -10.2 : 13.8}] 1.70
    rect viali [expr {$side < 0 ? -13.7 : 10.3}] 1.08 [expr {$side < 0 ? -10.3 : 13.7}] 1.25
}
rect metal1 -$edge 0.95 $edge 1.45

# Capacitors, plate connections facing outwards, tops of all MIM layers at y = -8.5
place $sense_cap -5.23 -12.0 h
place $sense_cap 5.23 -12.0
place $refresh_cap -13.93 -10.5 h
place $refresh_cap 13.93 -10.5

# Bring a bottom plate up through a met3 tab and via2
proc bottom_plate {net x} {
    rect metal3 [expr {$x - 0.3}] -8.4 [expr {$x + 0.3}] -7.25
    cut metal2 0.4 $x -7.46
    cut via2 0.32 $x -7.46
    riser $net $x -7.46 0.32
}

# Bring a top plate out on met4, clear of the MIM layer, down to met2
proc top_plate {net x} {
    rect metal4 [expr {$x - 0.3}] -8.8 [expr {$x + 0.3}] -6.6
    rect metal3 [expr {$x - 0.3}] -7.1 [expr {$x + 0.3}] -6.2
    cut via3 0.32 $x -6.84
    cut metal2 0.4 $x -6.40
    cut via2 0.32 $x -6.40
    riser $net $x -6.40 0.32
}

bottom_plate outp -3.0
top_plate cmc -5.0
bottom_plate outn 3.0
top_plate cmc 5.0
bottom_plate op -14.0
top_plate rp -12.0
bottom_plate on 14.0
top_plate rn 12.0

# Draw each track across its vias. Shared tracks run edge to edge, so that
# their coupling to outp and outn stays equal.
set shared {cmc vcm vref phi1 phi1b phi2 phi2b rst}
foreach net [array names track_y] {
    set xs [lsort -real $track_x($net)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$net in $shared} {
        set x1 -$edge
        set x2 $edge
    }
    if {$net eq "outp"} { set x1 -$edge }
    if {$net eq "outn"} { set x2 $edge }
    set y $track_y($net)
    rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# Label the ports in the schematic's order
set port_y [array get track_y]
dict set port_y VDD 1.2
dict set port_y VSS -1.2
set index 0
foreach net {outp outn cmc vcm vref phi1 phi1b phi2 phi2b rst VDD VSS} {
    incr index
    set y [dict get $port_y $net]
    if {$net eq "outn"} {
        box values [expr {$edge - 0.3}]um [expr {$y - 0.1}]um ${edge}um [expr {$y + 0.1}]um
    } else {
        box values -${edge}um [expr {$y - 0.1}]um [expr {0.3 - $edge}]um [expr {$y + 0.1}]um
    }
    label $net c metal1
    port make $index
}

# Write the cell
select top cell
gds write cmfb1.gds
quit -noprompt
