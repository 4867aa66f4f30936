# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/seq_power.tcl
# writes build/layout/seq_power.gds, run from the project's root

random seed 1
load seq_power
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

# thin-oxide devices from the kit's generator, one finger each. The origin is the gate's centre,
# the contacts sit 0.19 um beyond the gate and 0.095 um below the origin, and the gate contact
# 0.045 to 0.205 um above the diffusion.
proc device {type w l {polycov 100}} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type proto w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        polycov $polycov viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef proto]
    select cell proto
    delete
    return $def
}

proc place {def x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0
}

# buses on m3 above the devices, each reached by an m2 track
set bus_names {VDDL VDDL_SEQ WAKE_B WAKE VSS}
proc bus_y {net} {
    return [expr {6.0 + 0.8 * [lsearch $::bus_names $net]}]
}
proc drop {x y net} {
    set target [bus_y $net]
    track $x $y $target
    via2 $x $target
}

# header, four fingers of 5 um, and the wake inverter's pmos, in one well on VDDL
set header [device pmos 5 0.5]
foreach x {2.0 4.0 6.0 8.0} {
    place $header $x 0
    via1 [expr {$x - 0.44}] -0.095
    drop [expr {$x - 0.44}] -0.095 VDDL
    via1 [expr {$x + 0.44}] -0.095
    drop [expr {$x + 0.44}] -0.095 VDDL_SEQ
}
rect m1 1.77 2.545 9.45 2.705
via1 9.3 2.625
drop 9.3 2.625 WAKE_B

place [device pmos 0.6 0.13] 11.0 0
via1 10.745 -0.095
drop 10.745 -0.095 VDDL
via1 11.255 -0.095
drop 11.255 -0.095 WAKE_B
rect m1 10.87 0.345 12.35 0.505
via1 12.2 0.425
drop 12.2 0.425 WAKE

tie 0.5 -3.6 12.0 -3.24 nsd nsc
via1 0.8 -3.42
drop 0.8 -3.42 VDDL
rect nwell -0.5 -4.2 12.8 3.3

# pull-down of the switched supply and the wake inverter's nmos, in the substrate
place [device nmos 1 0.13] 18.0 0
via1 17.745 -0.095
drop 17.745 -0.095 VSS
via1 18.255 -0.095
drop 18.255 -0.095 VDDL_SEQ
rect m1 16.85 0.545 18.13 0.705
via1 17.0 0.625
drop 17.0 0.625 WAKE_B

# the long thin nmos has its contacts in the diffusion's ends, too close to a full-length gate
# strip (M1.b), so the gate contact covers half the gate and the contacts are led down
place [device nmos 0.15 4 50] 25.0 0
foreach {x net} {22.81 VSS 27.19 WAKE_B} {
    rect m1 [expr {$x - 0.13}] -0.75 [expr {$x + 0.13}] -0.02
    via1 $x -0.6
    drop $x -0.6 $net
}
via1 25.0 0.205
drop 25.0 0.205 WAKE

tie 16.0 -2.4 30.0 -2.04 ptap ptapc
via1 16.3 -2.22
drop 16.3 -2.22 VSS

# decoupling, five 5 by 20 um gates on VDDL_SEQ over VSS, stacked, with a tie column either side
set decap [device nmos 5 20]
for {set k 0} {$k < 5} {incr k} {
    set y [expr {-6.5 * $k}]
    place $decap 46.0 $y
    via1 35.81 [expr {$y - 0.095}]
    via1 56.19 [expr {$y - 0.095}]
    via1 46.0 [expr {$y + 2.625}]
}
track 46.0 [expr {-26.0 + 2.625}] [bus_y VDDL_SEQ]
via2 46.0 [bus_y VDDL_SEQ]
foreach {tie_x track_x} {34.5 35.81 57.5 56.19} {
    tie [expr {$tie_x - 0.18}] -28.0 [expr {$tie_x + 0.18}] 2.0 ptap ptapc
    foreach y {-3.25 -16.25} {
        via1 $tie_x $y
        rect m2 [expr {min($tie_x, $track_x) - 0.15}] [expr {$y - 0.15}] [expr {max($tie_x, $track_x) + 0.15}] [expr {$y + 0.15}]
    }
    track $track_x -26.095 [bus_y VSS]
    via2 $track_x [bus_y VSS]
}

# buses and ports
foreach net $bus_names {
    set y [bus_y $net]
    rect m3 -1.0 [expr {$y - 0.2}] 58.5 [expr {$y + 0.2}]
}
foreach net {VDDL VDDL_SEQ WAKE VSS} {
    set y [bus_y $net]
    pin $net m3 -1.0 [expr {$y - 0.2}] -0.4 [expr {$y + 0.2}]
}

select top cell
gds write build/layout/seq_power.gds
quit -noprompt
