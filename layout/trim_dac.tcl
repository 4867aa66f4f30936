# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_dac.tcl
# writes build/layout/trim_dac.gds, run from the project's root

# fixed seed, so that the generated cell names repeat from run to run
random seed 1
load trim_dac
units microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.1
    square m1 $x $y 0.15
    square m2 $x $y 0.15
}

proc via2 {x y} {
    square via2 $x $y 0.1
    square m2 $x $y 0.15
    square m3 $x $y 0.15
}

# vertical m2 track, 0.3 um wide
proc track {x y0 y1} {
    rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# m1 from a source or drain contact at x0 to a via at x1, in the row at y
proc stub {x0 x1 y} {
    set left [expr {min($x0, $x1) - 0.13}]
    set right [expr {max($x0, $x1) + 0.13}]
    rect m1 $left [expr {$y - 0.275}] $right [expr {$y + 0.085}]
    via1 $x1 [expr {$y - 0.095}]
}

# n+ tie to the well, or p+ tie to the substrate
proc tie {x0 y0 x1 y1 {diffusion hvnsd} {contact hvnsc}} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# one cell for each device size from the kit's generator. Its origin is the gate's centre,
# the contacts sit 0.19 um beyond the gate and 0.095 um below the origin, and the top gate
# contact 0.22 um above the diffusion.
proc device {w l {type pmos}} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type proto w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef proto]
    select cell proto
    delete
    return $def
}

proc place {def x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0
}

set unit [device 0.5 20]
set switch [device 1 0.5]
set steer [device 1 0.5 nmos]
set feedback [device 0.5 1]

# array: a unit's source contact at x - 10.19, its drain at x + 10.19, then one drain
# track a group in the channel, then a tie column before the next unit
set row_pitch 2.0
set column_pitch 26.6
set slot0 10.95
set slot_pitch 0.6
set tie_offset 15.4
proc column_x {c} { return [expr {$c * $::column_pitch}] }
proc row_y {r} { return [expr {$r * $::row_pitch}] }

# common-centroid map, top row first: groups 0 to 5 and the diode d
# every group is point-symmetric about the centre cell, so linear gradients cancel in each bit and in the diode
set map {
    d5d5d
    54d45
    d535d
    4d5d4
    d323d
    5d4d5
    d535d
    4d5d4
    52545
    51015
    54525
    4d5d4
    d535d
    5d4d5
    d323d
    4d5d4
    d535d
    54d45
    d5d5d
}
set groups 012345d
set group_nets {G0 G1 G2 G3 G4 G5 DG}
set rows [llength $map]
set columns [string length [lindex $map 0]]
proc slot_x {c group} {
    return [expr {[column_x $c] + $::slot0 + $::slot_pitch * [string first $group $::groups]}]
}

# buses above the array, m3, bottom up
set bus_names {VDD DG G0 G1 G2 G3 G4 G5 LEG_B DUMP}
set top_tie [expr {[row_y [expr {$rows + 1}]] + 1.45}]
proc bus_y {net} {
    return [expr {$::top_tie + 1.35 + 0.8 * [lsearch $::bus_names $net]}]
}
proc drop {x y net} {
    set target [bus_y $net]
    track $x [expr {min($y, $target) - 0.15}] [expr {max($y, $target) + 0.15}]
    via2 $x $target
}

# units and the dummy ring
for {set r 0} {$r <= $rows + 1} {incr r} {
    for {set c 0} {$c <= $columns + 1} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        place $unit $x $y
        via1 [expr {$x - 10.19}] [expr {$y - 0.095}]
        if {$r == 0 || $r > $rows || $c == 0 || $c > $columns} {
            # source, gate and drain all on VDD, so the dummy is off
            rect m1 [expr {$x - 10.32}] [expr {$y - 0.275}] [expr {$x + 10.32}] [expr {$y + 0.455}]
            continue
        }
        set group [string index [lindex $map [expr {$rows - $r}]] [expr {$c - 1}]]
        via1 $x [expr {$y + 0.375}]
        stub [expr {$x + 10.19}] [slot_x $c $group] $y
        set used($c,$group) 1
    }
}

# vertical tracks: source rail, gate line and one drain track a group
set first [expr {[row_y 1] - 0.4}]
for {set c 0} {$c <= $columns + 1} {incr c} {
    set x [column_x $c]
    track [expr {$x - 10.19}] -1.6 [expr {$top_tie + 0.15}]
    via1 [expr {$x - 10.19}] -1.45
    via1 [expr {$x - 10.19}] $top_tie
    if {$c == 0 || $c > $columns} continue
    drop $x $first DG
    foreach group [split $groups ""] net $group_nets {
        if {[info exists used($c,$group)]} {
            drop [slot_x $c $group] $first $net
        }
    }
}

# ties: a ring, and a column in each channel, which keeps every p+ within 20 um of a tie (LU.a)
set left [expr {[column_x -1] + $tie_offset}]
set right [expr {[column_x [expr {$columns + 1}]] + $tie_offset}]
tie [expr {$left - 0.18}] -1.63 [expr {$right + 0.18}] -1.27
tie [expr {$left - 0.18}] [expr {$top_tie - 0.18}] [expr {$right + 0.18}] [expr {$top_tie + 0.18}]
for {set c -1} {$c <= $columns + 1} {incr c} {
    set x [expr {[column_x $c] + $tie_offset}]
    tie [expr {$x - 0.18}] -1.63 [expr {$x + 0.18}] [expr {$top_tie + 0.18}]
    via1 $x $top_tie
    drop $x $top_tie VDD
}

# buses
foreach net $bus_names {
    set y [bus_y $net]
    rect m3 [expr {$left - 1.0}] [expr {$y - 0.2}] [expr {$right + 1.0}] [expr {$y + 0.2}]
}
foreach net {DG LEG_B DUMP} {
    set y [bus_y $net]
    pin $net m3 [expr {$left - 1.0}] [expr {$y - 0.2}] [expr {$left - 0.4}] [expr {$y + 0.2}]
}
pin VDD m1 [expr {$left - 0.18}] -1.63 [expr {$left + 0.6}] -1.27

# fast start of the gate line, over the right dummy column, kept apart from the array
# rows 0 to 3: XMFR, four units on DG into IFS_D; rows 4 and 5: XMOFF1 and XMOFF2 on EN; row 6: XMFB
set x [column_x [expr {$columns + 1}]]
set base [expr {[bus_y DUMP] + 2.0}]
proc fast_y {i} { return [expr {$::base + $i * $::row_pitch}] }
set fast_top [expr {[fast_y 6] + 1.5}]
for {set i 0} {$i < 4} {incr i} {
    place $unit $x [fast_y $i]
    via1 [expr {$x - 10.19}] [expr {[fast_y $i] - 0.095}]
    via1 $x [expr {[fast_y $i] + 0.375}]
    via1 [expr {$x + 10.19}] [expr {[fast_y $i] - 0.095}]
}
place $switch [expr {$x - 5.0}] [fast_y 4]
stub [expr {$x - 5.44}] [expr {$x - 10.19}] [fast_y 4]
stub [expr {$x - 4.56}] $x [fast_y 4]
via1 [expr {$x - 5.0}] [expr {[fast_y 4] + 0.625}]
place $switch [expr {$x - 5.0}] [fast_y 5]
stub [expr {$x - 5.44}] [expr {$x - 10.19}] [fast_y 5]
stub [expr {$x - 4.56}] [expr {$x + 10.19}] [fast_y 5]
via1 [expr {$x - 5.0}] [expr {[fast_y 5] + 0.625}]
place $feedback [expr {$x + 5.0}] [fast_y 6]
stub [expr {$x + 4.31}] $x [fast_y 6]
stub [expr {$x + 5.69}] [expr {$x + 6.6}] [fast_y 6]
# gate to IFS_D, raised 15 nm off the contact strip for the 0.22 um wide-metal space (M1.e)
rect m1 [expr {$x + 5.3}] [expr {[fast_y 6] + 0.31}] [expr {$x + 10.19}] [expr {[fast_y 6] + 0.47}]
via1 [expr {$x + 10.19}] [expr {[fast_y 6] + 0.375}]
drop [expr {$x - 10.19}] [fast_y 5] VDD
drop $x [fast_y 6] DG
track [expr {$x + 10.19}] [expr {[fast_y 0] - 0.3}] $fast_top
track [expr {$x - 5.0}] [fast_y 4] $fast_top
track [expr {$x + 6.6}] [fast_y 6] $fast_top
pin IFS_D m2 [expr {$x + 10.04}] [expr {$fast_top - 0.4}] [expr {$x + 10.34}] $fast_top
pin EN m2 [expr {$x - 5.15}] [expr {$fast_top - 0.4}] [expr {$x - 4.85}] $fast_top
pin VSS m2 [expr {$x + 6.45}] [expr {$fast_top - 0.4}] [expr {$x + 6.75}] $fast_top
foreach tie_x [list [expr {$x - $column_pitch + $tie_offset}] [expr {$x + $tie_offset}]] {
    tie [expr {$tie_x - 0.18}] $top_tie [expr {$tie_x + 0.18}] $fast_top
}

# steering switches, nmos in the substrate above the well: group nodes to the group's bus,
# drains to LEG_B or DUMP, gates up to their pins
set switch_y [expr {$fast_top + 4.0}]
set pin_y [expr {$switch_y + 2.0}]
for {set bit 0} {$bit < 6} {incr bit} {
    foreach side {0 1} drain {LEG_B DUMP} gate [list T$bit T${bit}_B] {
        set sx [expr {[column_x 0] - 10.0 + 6.0 * $bit + 3.0 * $side}]
        place $steer $sx $switch_y
        stub [expr {$sx - 0.44}] [expr {$sx - 1.15}] $switch_y
        drop [expr {$sx - 1.15}] [expr {$switch_y - 0.095}] G$bit
        stub [expr {$sx + 0.44}] [expr {$sx + 1.15}] $switch_y
        drop [expr {$sx + 1.15}] [expr {$switch_y - 0.095}] $drain
        via1 $sx [expr {$switch_y + 0.625}]
        track $sx [expr {$switch_y + 0.625}] $pin_y
        pin $gate m2 [expr {$sx - 0.15}] [expr {$pin_y - 0.4}] [expr {$sx + 0.15}] $pin_y
    }
}

# substrate tie under the switches, on VSS with the fast start's source
set tie_y [expr {$switch_y - 1.5}]
set tie_left [expr {[column_x 0] - 12.0}]
tie $tie_left [expr {$tie_y - 0.18}] [expr {[column_x 0] + 25.0}] [expr {$tie_y + 0.18}] hvptap hvptapc
rect m1 $tie_left [expr {$tie_y - 0.18}] [expr {$x + 6.75}] [expr {$tie_y + 0.18}]
via1 [expr {$x + 6.6}] $tie_y
track [expr {$x + 6.6}] $fast_top [expr {$tie_y + 0.15}]

# one well for every pmos, tied to VDD
rect nwell [expr {$left - 1.5}] -3.0 [expr {$right + 1.5}] [expr {$fast_top + 1.0}]

select top cell
gds write build/layout/trim_dac.gds
quit -noprompt
