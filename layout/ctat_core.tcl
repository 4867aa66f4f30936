# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ctat_core.tcl
# writes build/layout/ctat_core.gds, run from the project's root

random seed 1

# the kit's npn cell passes the deck where the generator's does not
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load ctat_core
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

# metal5 down to a metal2 pad
proc stack5 {x y} {
    square via4 $x $y 0.1
    square m5 $x $y 0.3
    square m4 $x $y 0.3
    square via3 $x $y 0.1
    square m3 $x $y 0.3
    square via2 $x $y 0.1
    square m2 $x $y 0.3
}

proc track {x y0 y1} {
    rect m2 [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc tie {x0 y0 x1 y1 diffusion contact} {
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

proc place {def x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0
}

# buses on m3 above the transistor row, each reached by an m2 track
set bus_names {VDD VSS EN EN_B PC VBE IP_FS PGC VRC IC_SUM IC_HOT CM SP SC1 SC2 Z}
proc bus_y {net} {
    return [expr {5.5 + 0.8 * [lsearch $::bus_names $net]}]
}
proc drop {x y net} {
    set target [bus_y $net]
    track $x $y $target
    via2 $x $target
}

# transistors from the kit's generator. The origin is the gate's centre, the contacts sit
# 0.19 um beyond the gate and 0.095 um below the origin, and the gate contact 0.045 to 0.205 um
# above the diffusion.
proc device {type w l} {
    set key $type/$w/$l
    if {![info exists ::devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_$type proto w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0
        set ::devices($key) [instance list celldef proto]
        select cell proto
        delete
    }
    return $::devices($key)
}

# the row, left to right from a cursor. Source and drain contacts are led down below the
# diffusion and take an m2 track up. A short gate's contact is led out beside the drain.
set cursor 0.0
proc fet {type w l source gate drain} {
    set reach [expr {$l / 2.0 + 0.19}]
    set x [expr {$::cursor + $reach + 0.16}]
    place [device $type $w $l] $x 0
    set sy [expr {-$w / 2.0 - 0.4}]
    foreach side {-1 1} net [list $source $drain] {
        set sx [expr {$x + $side * $reach}]
        rect m1 [expr {$sx - 0.13}] [expr {$sy - 0.15}] [expr {$sx + 0.13}] -0.095
        via1 $sx $sy
        drop $sx $sy $net
    }
    set gy [expr {$w / 2.0 + 0.125}]
    if {$l < 1} {
        set gx [expr {$x + $reach + 0.76}]
        rect m1 [expr {$x - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
    } else {
        set gx $x
    }
    via1 $gx $gy
    drop $gx $gy $gate
    set ::cursor [expr {max($gx + 0.15, $x + $reach + 0.16) + 0.6}]
}

# a region of the row, with a tie below it and, for pmos, a well around both
proc region {type body devices} {
    set left $::cursor
    set bottom 0.0
    foreach {w l source gate drain} $devices {
        fet $type $w $l $source $gate $drain
        set bottom [expr {min($bottom, -$w / 2.0 - 0.55)}]
    }
    set right [expr {$::cursor - 0.6}]
    set top [expr {$bottom - 0.6}]
    if {$type eq "pmos"} {
        tie [expr {$left - 0.6}] [expr {$top - 0.36}] $right $top hvnsd hvnsc
        rect nwell [expr {$left - 1.3}] [expr {$top - 1.0}] [expr {$right + 0.7}] 4.6
    } else {
        tie [expr {$left - 0.6}] [expr {$top - 0.36}] $right $top hvptap hvptapc
    }
    via1 [expr {$left - 0.4}] [expr {$top - 0.18}]
    drop [expr {$left - 0.4}] [expr {$top - 0.18}] $body
    set ::cursor [expr {$right + 3.0}]
}

# ctat mirror in 4 by 8 um units, the pass device's two among the copies', dummies at the ends,
# then the cascodes, the fast start and the off switches
set cursor 1.5
region pmos VDD {
    4 8 VDD VDD VDD
    4 8 VDD PGC SP
    4 8 VDD PGC SC1
    4 8 VDD PGC SC2
    4 8 VDD PGC SC1
    4 8 VDD PGC SP
    4 8 VDD VDD VDD
    8 1 SP PC VRC
    8 1 SC1 PC IC_SUM
    4 1 SC2 PC IC_HOT
    2 8 VDD PGC Z
    1 1 VSS Z PGC
    1 0.5 VDD EN PGC
    1 0.5 VDD EN Z
}
region nmos VSS {
    0.5 4 VSS IP_FS IP_FS
    0.5 4 VSS IP_FS IP_FS
    0.5 4 VSS IP_FS Z
    0.5 4 VSS IP_FS IP_FS
    0.5 4 VSS IP_FS IP_FS
    1 0.5 VSS EN_B IP_FS
}
set row_right $cursor

# resistors below the row: rppd segments, each with two end resistances of 35e-6/w ohm. R_C's
# twelve segments are 0.25 um short of 45 um and R_Z's six 0.23 um short of 50 um, so that the
# series totals match the single schematic resistors. Magic writes rppd without EXTBlock, so
# each segment cell carries it as a mask hint.
proc segment {w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd proto w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0
    set def [instance list celldef proto]
    select cell proto
    delete
    set x [format %.3f [expr {$w / 2.0 + 0.24}]]
    set y [format %.3f [expr {$l / 2.0}]]
    load $def
    property MASKHINTS_EXTBLOCK "-$x -[format %.3f [expr {$y + 0.61}]] $x [format %.3f [expr {$y + 0.61}]]"
    property MASKHINTS_PSD "-$x -[format %.3f [expr {$y + 1.61}]] $x [format %.3f [expr {$y + 1.61}]]"
    property MASKHINTS_SBLK "-$x -$y $x $y"
    load ctat_core
    return $def
}

# an array of segments hanging from y_top: a dummy at each end shorted to VSS, the others in
# series, joined alternately at the bottom and the top, both ends at the top
proc resistor {x0 y_top w l count from to} {
    set def [segment $w $l]
    set pitch [expr {$w + 0.48}]
    set head [expr {$l / 2.0 + 0.24}]
    set yc [expr {$y_top - $head}]
    set xs {}
    for {set k 0} {$k < $count + 2} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        place $def $x $yc
        lappend xs $x
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        rect m1 [expr {$x - $w / 2.0 + 0.02}] [expr {$yc - $head - 0.145}] [expr {$x + $w / 2.0 - 0.02}] [expr {$y_top + 0.145}]
        via1 $x $y_top
        drop $x $y_top VSS
    }
    for {set k 1} {$k < $count} {incr k} {
        set y [expr {$k % 2 ? $yc - $head : $y_top}]
        rect m1 [expr {[lindex $xs $k] - $w / 2.0 + 0.02}] [expr {$y - 0.145}] \
            [expr {[lindex $xs [expr {$k + 1}]] + $w / 2.0 - 0.02}] [expr {$y + 0.145}]
    }
    foreach k [list 1 $count] net [list $from $to] {
        set x [lindex $xs $k]
        via1 $x $y_top
        drop $x $y_top $net
    }
    return [lindex $xs end]
}
set resistors_top -4.0
set right [resistor [expr {$row_right + 1.0}] $resistors_top 0.5 44.75 12 VRC VSS]
set right [resistor [expr {$right + 3.0}] $resistors_top 0.5 49.77 6 PGC CM]

# Q3 from the kit's cell: collector and base strapped, emitter on VSS, in a substrate ring
set qx [expr {$right + 6.0}]
set qy [expr {$resistors_top - 5.0}]
place npn13G2 $qx $qy
rect m1 [expr {$qx + 0.9}] [expr {$qy + 1.02}] [expr {$qx + 1.5}] [expr {$qy + 1.26}]
rect m1 [expr {$qx + 0.85}] [expr {$qy - 1.25}] [expr {$qx + 1.5}] [expr {$qy - 1.01}]
rect m1 [expr {$qx + 1.2}] [expr {$qy - 1.25}] [expr {$qx + 1.5}] [expr {$qy + 1.26}]
via1 [expr {$qx + 1.35}] [expr {$qy + 1.14}]
rect m2 [expr {$qx + 1.2}] [expr {$qy + 0.89}] [expr {$qx + 1.5}] [expr {$qy + 1.39}]
drop [expr {$qx + 1.35}] [expr {$qy + 1.14}] VBE
drop $qx $qy VSS
set ring_l [expr {$qx - 4.31}]
set ring_r [expr {$qx + 3.95}]
set ring_b [expr {$qy - 4.29}]
set ring_t [expr {$qy + 4.74}]
tie $ring_l $ring_b [expr {$ring_l + 0.36}] $ring_t ptap ptapc
tie $ring_r $ring_b [expr {$ring_r + 0.36}] $ring_t ptap ptapc
tie $ring_l $ring_b [expr {$ring_r + 0.36}] [expr {$ring_b + 0.36}] ptap ptapc
tie $ring_l [expr {$ring_t - 0.36}] [expr {$ring_r + 0.36}] $ring_t ptap ptapc
via1 [expr {$ring_l + 0.18}] [expr {$ring_t - 0.18}]
drop [expr {$ring_l + 0.18}] [expr {$ring_t - 0.18}] VSS

# Miller capacitor: the top plate on topmetal1 to CM, the bottom plate on metal5 to VRC, each
# through a tab above the plate down to metal2
set cx [expr {$ring_r + 15.0}]
set cy [expr {$resistors_top - 13.0}]
# the generator places the cell by its lower left corner
set corner_x [expr {$cx - 10.6}]
set corner_y [expr {$cy - 10.6}]
box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
magic::gencell sg13g2::cap_cmim miller w 20 l 20 doports 0
set ty [expr {$cy + 10.6 + 1.5}]
rect m6 [expr {$cx - 0.9}] [expr {$cy + 9.0}] [expr {$cx + 0.9}] [expr {$ty + 0.9}]
square via5 $cx $ty 0.31
square m5 $cx $ty 0.45
stack5 $cx $ty
drop $cx $ty CM
set bx [expr {$cx + 8.0}]
rect m5 [expr {$bx - 0.45}] [expr {$cy + 10.0}] [expr {$bx + 0.45}] [expr {$ty + 0.45}]
stack5 $bx $ty
drop $bx $ty VRC

# buses and ports
set right [expr {$cx + 12.0}]
foreach net $bus_names {
    set y [bus_y $net]
    rect m3 -1.0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}
foreach net {VDD VSS EN EN_B PC VBE IP_FS PGC VRC IC_SUM IC_HOT} {
    set y [bus_y $net]
    pin $net m3 -1.0 [expr {$y - 0.2}] -0.4 [expr {$y + 0.2}]
}

select top cell
gds write build/layout/ctat_core.gds
quit -noprompt
