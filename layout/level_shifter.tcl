# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/level_shifter.tcl
# writes build/layout/level_shifter.gds, run from the project's root

random seed 1
load level_shifter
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

# one cell for each device from the kit's generator, lv or hv. The origin is the gate's centre,
# the contacts sit 0.19 um beyond the gate and 0.095 um below the origin, and the gate contact
# 0.045 to 0.205 um above the diffusion.
proc device {flavour type w l} {
    set key $flavour/$type/$w/$l
    if {![info exists ::devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_${flavour}_$type proto w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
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
set bus_names {VDD VDDL VSS IN OUT OUT_B in_b in_stack latch latch_b latch_foot vddl_ok vddl_off
    out_top out_b_foot chain1 chain2 chain3}
proc bus_y {net} {
    return [expr {4.0 + 0.8 * [lsearch $::bus_names $net]}]
}
proc drop {x y net} {
    set target [bus_y $net]
    track $x $y $target
    via2 $x $target
}

# the row, left to right from a cursor. Each device's source and drain contacts take an m2 track
# up; on a narrow device they are led down first, below the gate contact's lead. A short gate's
# contact is led out beside the drain, clear of the drain's track.
set cursor 0.0
proc fet {flavour type w l source gate drain} {
    set reach [expr {$l / 2.0 + 0.19}]
    set x [expr {$::cursor + $reach + 0.16}]
    place [device $flavour $type $w $l] $x 0
    set sy [expr {min(-0.095, -$w / 2.0 - 0.4)}]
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

# a region of the row: its devices, then a tie below them and, for pmos, a well around both
proc region {flavour type body devices} {
    set left $::cursor
    foreach {w l source gate drain} $devices {
        fet $flavour $type $w $l $source $gate $drain
    }
    set right [expr {$::cursor - 0.6}]
    if {$flavour eq "hv"} {
        set kinds {nmos {hvptap hvptapc} pmos {hvnsd hvnsc}}
        set margin 0.7
    } else {
        set kinds {nmos {ptap ptapc} pmos {nsd nsc}}
        set margin 0.4
    }
    lassign [dict get $kinds $type] diffusion contact
    tie [expr {$left - 0.6}] -2.2 $right -1.84 $diffusion $contact
    via1 [expr {$left - 0.4}] -2.02
    drop [expr {$left - 0.4}] -2.02 $body
    if {$type eq "pmos"} {
        rect nwell [expr {$left - 0.6 - $margin}] [expr {-2.2 - $margin}] [expr {$right + $margin}] 1.6
    }
    set ::cursor [expr {$right + 3.0}]
}

# input inverter on VDDL
set cursor 1.0
region lv pmos VDDL {
    0.3 1 VDDL IN in_b
}
region lv nmos VSS {
    0.3 0.13 in_stack IN in_b
    0.3 0.13 VSS IN in_stack
}

# latch pull-downs and gates on VDD, then the loads and the vddl detector in one well
region hv nmos VSS {
    1 0.45 latch_foot IN latch_b
    1 0.45 VSS vddl_ok latch_foot
    1 0.45 VSS in_b latch
    0.3 0.45 VSS vddl_off latch
    0.3 0.45 VSS latch_b OUT
    0.3 0.45 VSS vddl_off OUT
    0.3 0.45 out_b_foot latch OUT_B
    0.3 0.45 VSS vddl_ok out_b_foot
    1 0.45 VSS VDDL vddl_off
    0.3 0.45 VSS vddl_off vddl_ok
}
region hv pmos VDD {
    0.3 2 VDD latch latch_b
    0.3 2 VDD latch_b latch
    0.6 0.4 VDD vddl_off out_top
    0.6 0.4 out_top latch_b OUT
    0.6 0.4 VDD latch OUT_B
    0.3 0.4 VDD vddl_ok OUT_B
    0.3 10 VDD chain1 chain1
    0.3 10 chain1 chain2 chain2
    0.3 10 chain2 chain3 chain3
    0.3 10 chain3 VDDL vddl_off
    0.3 10 VDD vddl_ok vddl_off
    0.3 2 VDD vddl_off vddl_ok
}

# buses and ports
set right [expr {$cursor - 2.0}]
foreach net $bus_names {
    set y [bus_y $net]
    rect m3 -1.0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}
foreach net {VDD VDDL VSS IN OUT OUT_B} {
    set y [bus_y $net]
    pin $net m3 -1.0 [expr {$y - 0.2}] -0.4 [expr {$y + 0.2}]
}

select top cell
gds write build/layout/level_shifter.gds
quit -noprompt
