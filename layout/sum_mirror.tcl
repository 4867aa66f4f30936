# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sum_mirror.tcl
# writes build/layout/sum_mirror.gds, run from the project's root

random seed 1
load sum_mirror
units microns

proc snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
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

proc track {x y0 y1} {
    rect m2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc tie {x0 y0 x1 y1 {diffusion hvptap} {contact hvptapc}} {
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

# one cell for each device size from the kit's generator, kept in a table. Its origin sits
# 0.095 um above the diffusion's centre, the contacts 0.19 um beyond the gate, and the gate
# contact 0.14 um above the diffusion.
proc device {w l type} {
    if {[info exists ::defs($w,$l,$type)]} {
        return $::defs($w,$l,$type)
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type proto w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef proto]
    select cell proto
    delete
    set ::defs($w,$l,$type) $def
    return $def
}

# a device with the top of its diffusion at y = top; returns the x of its source and drain contacts
proc place {w l type x top} {
    set def [device $w $l $type]
    set y [snap [expr {$top - $w / 2.0 + 0.095}]]
    box values [snap $x]um ${y}um [snap $x]um ${y}um
    getcell $def child 0 0
    set reach [expr {$l / 2.0 + 0.19}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# m1 down from a contact strip to the via row at y, then across to a via at x
proc lead {contact_x top w x y {via 1}} {
    rect m1 [expr {$contact_x - 0.13}] [expr {$y - 0.15}] [expr {$contact_x + 0.13}] [expr {$top - $w + 0.12}]
    rect m1 [expr {min($contact_x, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($contact_x, $x) + 0.15}] [expr {$y + 0.15}]
    if {$via} {
        via1 $x $y
    }
}

# buses: m3, one a net in each band, drawn at the end over the x range of their drops
proc bus_y {band net} {
    set index [lsearch [set ::${band}_nets] $net]
    if {$index < 0} { error "no bus $net in $band" }
    return [expr {[set ::${band}_base] + 0.8 * $index}]
}

proc drop {band x y net} {
    set target [bus_y $band $net]
    track $x $y $target
    via2 $x $target
    lappend ::span($band,$net) $x
}

set lower_nets {SD DR1 DR2 DR3 DR4 DD1 DD2 DD3 DD4 DB DK DF1 DF2}
set upper_nets {ISUM IREF IDREF IBL IFS_L IFS_D NC NCH H IP_HOT DK VDD VSS EN EN_B RANGE RANGE_B}

# unit rows: two rows of 15, every copy of two or more units point-symmetric about the
# array's centre. MD1 sits in the lower row's centre and MD's three units around it at
# columns 4, 8 and 9, so that the two idref copies share one centroid.
set pitch 9.8
set unit_l 8
# the generator draws widths on a 10 nm grid. 2.183 um becomes 2.18 um, with one unit each of
# R1 and R4 at 2.19 um, and 1.475 um alternates between 1.48 and 1.47 um, which keeps the
# summed copies within 0.03% and each copy within 0.35% of its schematic width.
set widths {K 2.12 B 2.12 D 2 R1 2.18 R2 2.18 R3 2.18 R4 2.18 DD1 1.48 DD2 1.47 DD3 1.48
    DD4 1.47 F1 2 S1 0.26 S2 0.26 S3 0.26}
set wide_units {R1 R4}
set drains {K DK B DB D SD R1 DR1 R2 DR2 R3 DR3 R4 DR4 DD1 DD1 DD2 DD2 DD3 DD3 DD4 DD4
    F1 DF1 S3 DF2}
set upper_row {K R1 D R3 K S1 S2 S3 R2 D F1 K B R4 K}
set lower_row {K R4 B K DD2 D R2 DD1 DD3 DD4 K R3 D R1 K}
set columns [llength $upper_row]
proc column_x {c} { return [expr {$c * $::pitch}] }

# row geometry from the diffusion top: gate line above, via row and substrate tie below
set lower_top 0.0
set upper_top 4.0
set lower_base 5.0
set via_drop 2.5
set tie_drop 2.89
set row_top 20.84
set row_via [expr {$row_top - 4.89}]
set row_tie [expr {$row_top - 5.28}]
set upper_base [expr {$row_top + 1.0}]

proc unit_row {units top slot} {
    set via_y [expr {$top - $::via_drop}]
    set tie_y [expr {$top - $::tie_drop}]
    set left [expr {[column_x -1] - 4.6}]
    set right [expr {[column_x $::columns] + 4.6}]
    tie $left [expr {$tie_y - 0.36}] $right $tie_y
    rect m1 [expr {[column_x 0] - 5.16}] [expr {$top + 0.135}] [expr {[column_x [expr {$::columns - 1}]] + 3.98}] [expr {$top + 0.3}]

    # dummies, source, gate and drain on the tie
    foreach c [list -1 $::columns] {
        set x [column_x $c]
        place 2 $::unit_l nmos $x $top
        rect m1 [expr {$x - 4.32}] $tie_y [expr {$x + 4.32}] [expr {$top + 0.3}]
    }

    for {set c 0} {$c < $::columns} {incr c} {
        set x [column_x $c]
        set unit [lindex $units $c]
        set w [dict get $::widths $unit]
        if {$top == $::upper_top && $unit in $::wide_units} {
            set w 2.19
        }
        lassign [place $w $::unit_l nmos $x $top] source drain
        switch $unit {
            S2 - S3 {
                lead $source $top $w $source $via_y 0
            }
            default {
                rect m1 [expr {$source - 0.13}] $tie_y [expr {$source + 0.13}] [expr {$top - $w + 0.12}]
            }
        }
        switch $unit {
            S1 - S2 {
                lead $drain $top $w $drain $via_y 0
                rect m1 $drain [expr {$via_y - 0.15}] [expr {$drain + $::pitch - 8.38}] [expr {$via_y + 0.15}]
            }
            default {
                set x_track [expr {$drain + $slot}]
                lead $drain $top $w $x_track $via_y
                drop lower $x_track $via_y [dict get $::drains $unit]
            }
        }
    }
}

unit_row $upper_row $upper_top 0
unit_row $lower_row $lower_top 0.6

# risers at the left end: isum from both gate lines, vss from every tie, dk from bus to bus
set isum_x [expr {[column_x 0] - 5.01}]
set vss_x [expr {[column_x 0] - 5.9}]
set dk_x [expr {[column_x 0] - 6.5}]
via1 $isum_x [expr {$lower_top + 0.22}]
via1 $isum_x [expr {$upper_top + 0.22}]
drop upper $isum_x [expr {$lower_top + 0.22}] ISUM
via1 $vss_x [expr {$lower_top - $tie_drop - 0.18}]
via1 $vss_x [expr {$upper_top - $tie_drop - 0.18}]
drop upper $vss_x [expr {$lower_top - $tie_drop - 0.18}] VSS
via2 $dk_x [bus_y lower DK]
lappend span(lower,DK) $dk_x
drop upper $dk_x [bus_y lower DK] DK

# cascode and switch row, with the same top for every device
via1 $vss_x [expr {$row_tie - 0.18}]

# cascodes, three above each of the first columns: sources down to their unit's drain bus,
# drains and gates up
set cascodes {
    SD NC ISUM 4   SD NC ISUM 4   DR1 NC IREF 4.54
    DB NC IBL 4.54   DD1 NC IDREF 1.62   DF1 NC IFS_L 2
    DF2 NC IFS_D 0.26   DR2 NCH IREF 4.54   DR3 NCH IREF 4.54
    DR4 NCH IREF 4.54   DD2 NCH IDREF 1.62   DD3 NCH IDREF 1.62
    DD4 NCH IDREF 1.62
}
set slot 0
foreach {source gate drain w} $cascodes {
    set x [expr {[column_x [expr {$slot / 3}]] + 2.4 * ($slot % 3 - 1)}]
    lassign [place $w 1 nmos $x $row_top] source_x drain_x
    lead $source_x $row_top $w $source_x $row_via
    drop lower $source_x $row_via $source
    lead $drain_x $row_top $w $drain_x $row_via
    drop upper $drain_x $row_via $drain
    via1 $x [expr {$row_top + 0.22}]
    drop upper $x [expr {$row_top + 0.22}] $gate
    incr slot
}
set cascode_right [expr {[column_x 4] + 3.5}]
tie [expr {[column_x -1]}] [expr {$row_tie - 0.36}] $cascode_right $row_tie

# the rest of the row, left to right: the hot-end pmos pair and its off switch in the vdd well,
# the kick pmos in a well of its own on ibl, then the nmos
# each entry: type w l source gate drain, or a gap; a device with all three on one net is a dummy
set others {
    pmos 2 4 VDD VDD VDD
    pmos 2 4 VDD H H   pmos 2 4 VDD H H   pmos 2 4 VDD H ISUM   pmos 2 4 VDD H H
    pmos 2 4 VDD VDD VDD
    pmos 1 0.5 VDD EN H
    gap
    pmos 1 0.5 IBL NC DK
    gap
    nmos 4 16 VSS IP_HOT IP_HOT   nmos 4 16 VSS IP_HOT H
    nmos 0.5 16 VSS NC NC
    nmos 1 0.5 VSS RANGE_B NCH   nmos 1 0.5 NCH RANGE NC
    nmos 1 0.5 VSS EN_B ISUM   nmos 1 0.5 VSS EN_B IP_HOT   nmos 1 0.5 VSS EN_B NC
}
set cursor [expr {$cascode_right + 4.0}]
set wells {}
set group_left $cursor
set cursor [expr {$cursor + 1.0}]
proc close_group {right} {
    lappend ::wells [list $::group_left $right]
}
set index 0
while {$index < [llength $others]} {
    set type [lindex $others $index]
    if {$type eq "gap"} {
        close_group $cursor
        set cursor [expr {$cursor + 4.0}]
        set group_left $cursor
        set cursor [expr {$cursor + 1.0}]
        incr index
        continue
    }
    lassign [lrange $others $index+1 $index+5] w l source gate drain
    incr index 6
    if {$l < 1} {
        # short device: contacts led out sideways, clear of the gate's riser
        set x [expr {$cursor + 1.1}]
        lassign [place $w $l $type $x $row_top] source_x drain_x
        lead $source_x $row_top $w [expr {$x - 0.89}] $row_via
        lead $drain_x $row_top $w [expr {$x + 0.89}] $row_via
        drop upper [expr {$x - 0.89}] $row_via $source
        drop upper [expr {$x + 0.89}] $row_via $drain
        set cursor [expr {$x + 1.7}]
    } elseif {$source eq $gate && $gate eq $drain} {
        set reach [expr {$l / 2.0 + 0.19}]
        set x [expr {$cursor + $reach + 0.4}]
        lassign [place $w $l $type $x $row_top] source_x drain_x
        rect m1 [expr {$source_x - 0.13}] $row_tie [expr {$drain_x + 0.13}] [expr {$row_top + 0.3}]
        set cursor [expr {$drain_x + 0.75}]
        continue
    } else {
        set reach [expr {$l / 2.0 + 0.19}]
        set x [expr {$cursor + $reach + 0.4}]
        lassign [place $w $l $type $x $row_top] source_x drain_x
        lead $source_x $row_top $w $source_x $row_via
        lead $drain_x $row_top $w $drain_x $row_via
        drop upper $source_x $row_via $source
        drop upper $drain_x $row_via $drain
        set cursor [expr {$drain_x + 0.75}]
    }
    via1 $x [expr {$row_top + 0.22}]
    drop upper $x [expr {$row_top + 0.22}] $gate
}
close_group $cursor

# wells and their ties: vdd well, ibl well, then the substrate tie under the nmos
lassign [lindex $wells 0] left right
rect nwell [expr {$left - 1.0}] [expr {$row_tie - 1.0}] [expr {$right + 1.0}] [expr {$row_top + 1.0}]
tie $left [expr {$row_tie - 0.36}] $right $row_tie hvnsd hvnsc
via1 [expr {$left + 0.3}] [expr {$row_tie - 0.18}]
drop upper [expr {$left + 0.3}] [expr {$row_tie - 0.18}] VDD
lassign [lindex $wells 1] left right
rect nwell [expr {$left - 1.0}] [expr {$row_tie - 1.0}] [expr {$right + 1.0}] [expr {$row_top + 1.0}]
tie $left [expr {$row_tie - 0.36}] $right $row_tie hvnsd hvnsc
via1 [expr {$left + 0.3}] [expr {$row_tie - 0.18}]
drop upper [expr {$left + 0.3}] [expr {$row_tie - 0.18}] IBL
lassign [lindex $wells 2] left right
tie $left [expr {$row_tie - 0.36}] $right $row_tie
via1 [expr {$left + 0.3}] [expr {$row_tie - 0.18}]
drop upper [expr {$left + 0.3}] [expr {$row_tie - 0.18}] VSS

# buses, each over the x range of its drops, and the ports on the upper band's left ends
foreach band {lower upper} {
    foreach net [set ${band}_nets] {
        if {![info exists span($band,$net)]} continue
        set y [bus_y $band $net]
        set xs [lsort -real $span($band,$net)]
        set x0 [expr {[lindex $xs 0] - 0.3}]
        set x1 [expr {[lindex $xs end] + 0.3}]
        if {$band eq "upper" && $net ni {DK NCH}} {
            pin $net m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.6}] [expr {$y + 0.2}]
        }
        rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    }
}

select top cell
gds write build/layout/sum_mirror.gds
quit -noprompt
