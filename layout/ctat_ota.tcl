# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ctat_ota.tcl
# writes build/layout/ctat_ota.gds, run from the project's root

random seed 1
load ctat_ota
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

# one cell for each size from the kit's generator. The origin is the gate's centre, the
# contacts sit 0.19 um beyond the gate and 0.095 um below the origin, and the gate contact
# 0.045 to 0.205 um above the diffusion.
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

proc place {def x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0
}

# buses on m3 above the row, each reached by an m2 track
set bus_names {VDD VSS IP_TAIL INP INN F1 F2 O1 OUT IP_ONB NB EN_B}
proc bus_y {net} {
    return [expr {6.0 + 0.8 * [lsearch $::bus_names $net]}]
}
proc drop {x y net} {
    set target [bus_y $net]
    track $x $y $target
    via2 $x $target
}

# one row: each device with its source, gate and drain. A short gate's contact is led out
# beside the drain, clear of the drain's track.
proc fet {type w l x source gate drain} {
    place [device $type $w $l] $x 0
    set reach [expr {$l / 2.0 + 0.19}]
    foreach side {-1 1} net [list $source $drain] {
        set sx [expr {$x + $side * $reach}]
        via1 $sx -0.095
        drop $sx -0.095 $net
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
}

# input pair, two fingers each in ABBA, in a well on the tail
fet pmos 4 2 2.0 IP_TAIL INP F1
fet pmos 4 2 5.0 IP_TAIL INN F2
fet pmos 4 2 8.0 IP_TAIL INN F2
fet pmos 4 2 11.0 IP_TAIL INP F1
tie -0.5 -3.2 12.7 -2.84 hvnsd hvnsc
via1 -0.3 -3.02
drop -0.3 -3.02 IP_TAIL
rect nwell -1.2 -4.0 13.7 3.0

# load mirror, in a well on VDD
fet pmos 2 4 20.0 VDD O1 O1
fet pmos 2 4 25.4 VDD O1 OUT
tie 16.6 -2.2 28.1 -1.84 hvnsd hvnsc
via1 16.9 -2.02
drop 16.9 -2.02 VDD
rect nwell 15.8 -3.0 28.8 2.2

# folding cascodes, the sinks under them, the bias diodes and the off switch
fet nmos 2 1 34.0 F1 IP_ONB O1
fet nmos 2 1 37.0 F2 IP_ONB OUT
fet nmos 2 4 42.0 VSS NB F1
fet nmos 2 4 47.4 VSS NB F2
fet nmos 2 4 52.8 VSS NB NB
fet nmos 1 4 58.2 NB IP_ONB IP_ONB
fet nmos 1 0.5 62.0 VSS EN_B NB
tie 32.0 -2.0 64.6 -1.64 hvptap hvptapc
via1 32.3 -1.82
drop 32.3 -1.82 VSS

# buses and ports
foreach net $bus_names {
    set y [bus_y $net]
    rect m3 -1.5 [expr {$y - 0.2}] 65.0 [expr {$y + 0.2}]
}
foreach net {VDD VSS IP_TAIL INP INN OUT IP_ONB EN_B} {
    set y [bus_y $net]
    pin $net m3 -1.5 [expr {$y - 0.2}] -0.9 [expr {$y + 0.2}]
}

select top cell
gds write build/layout/ctat_ota.gds
quit -noprompt
