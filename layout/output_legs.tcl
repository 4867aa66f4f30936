# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/output_legs.tcl
# writes build/layout/output_legs.gds, run from the project's root

random seed 1
load output_legs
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
    rect m2 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
}

# m1 from a source or drain contact at x0 to a via at x1, in the row at y
proc stub {x0 x1 y} {
    set left [expr {min($x0, $x1) - 0.13}]
    set right [expr {max($x0, $x1) + 0.13}]
    rect m1 $left [expr {$y - 0.275}] $right [expr {$y + 0.085}]
    via1 $x1 [expr {$y - 0.095}]
}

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

proc place {def x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0
}

# one cell for each size from the kit's generators, centred on its origin
proc device {w l nf} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_pmos proto w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef proto]
    select cell proto
    delete
    return $def
}

proc segment {w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd proto w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0
    set def [instance list celldef proto]
    select cell proto
    delete

    # markers reach halfway into the 0.48 um gap, so that those of neighbours join
    set x [format %.3f [expr {$w / 2.0 + 0.24}]]
    set y [format %.3f [expr {$l / 2.0}]]
    load $def
    property MASKHINTS_EXTBLOCK "-$x -[format %.3f [expr {$y + 0.61}]] $x [format %.3f [expr {$y + 0.61}]]"
    property MASKHINTS_PSD "-$x -[format %.3f [expr {$y + 1.61}]] $x [format %.3f [expr {$y + 1.61}]]"
    property MASKHINTS_SBLK "-$x -$y $x $y"
    load output_legs
    return $def
}

# a device's rows, from the kit's generator: the diffusion is centred 0.095 um below the
# origin, its contacts end 0.07 um inside it and the gate contacts lie 0.22 um above it
proc source_y {y w} { return [expr {$y - 0.095 - $w / 2.0 + 0.22}] }
proc drain_y {y w} { return [expr {$y - 0.095 + $w / 2.0 - 0.22}] }
proc gate_y {y w} { return [expr {$y - 0.095 + $w / 2.0 + 0.22}] }

# rppd segments, each with two end resistances of 35e-6/w ohm. The reference's segments are
# 50 nm short and leg b's 8 nm long, so that the series totals keep the schematic's ratios
# (each total is about 0.45% above its single schematic resistor).
set length 46.0
set length_b 47.54
set length_r 45.95
set seg_a [segment 4 $length]
set seg_b [segment 4 $length_b]
set seg_r [segment 2 $length_r]
set main_a [device 1.5 1 10]
# the cascodes are single 15 um devices in the schematic, drawn as ten fingers that lvs merges
set cascode_a [device 1.5 0.5 10]
# leg b's 1.452 um finger is off the 5 nm grid, so 1.45 um is drawn (0.14% narrow)
set main_b [device 1.45 1 10]
set cascode_b [device 1.45 0.5 10]
set main_r [device 1.5 1 1]
# section 1 alone carries the low range, so its fingers are twice as wide and long
set main_a1 [device 3 2 10]
set main_b1 [device 2.9 2 10]
set main_r1 [device 3 2 1]
set cascode_r [device 1.5 0.5 1]
set switch [device 1 0.5 1]
set switch_wide [device 2 0.5 1]
set fast_mirror [device 0.5 1 1]
set fast_feedback [device 1 1 1]
set cascode_bias [device 1 3 1]

# rows, bottom up
set vss_y -1.25
set vdd_y 54.25
set well_bottom 53.0
set well_top 63.0
set main_y 57.0
set cascode_y 60.5
set source_strap {55.5 55.9}
set drain_strap {58.5 58.9}
set leg_strap {61.9 62.5}

# buses, m3: name, centre, width
set buses {
    LG 64.3 0.6
    PCL 65.5 0.6
    PCH 66.7 0.6
    LEG_A 70.3 3.0
    LEG_B 75.1 3.0
    EN 78.7 0.6
    IFS_L 79.9 0.6
}
foreach {name centre width} $buses {
    set bus_y($name) $centre
    set bus_w($name) $width
}
set shields {67.9 72.7 77.5}
set top_y 81.6

proc drop {x y net} {
    set target $::bus_y($net)
    set rows [expr {int(($::bus_w($net) - 0.3) / 0.6) + 1}]
    set low [expr {$target - 0.3 * ($rows - 1)}]
    track $x $y [expr {$low + 0.6 * ($rows - 1) + 0.15}]
    for {set i 0} {$i < $rows} {incr i} {
        via2 $x [expr {$low + 0.6 * $i}]
    }
}

# two vias on a finger's contact, the second 0.5 um further into the diffusion
proc finger_vias {x y dir} {
    set y1 [expr {$y + 0.5 * $dir}]
    via1 $x $y
    via1 $x $y1
    track $x $y $y1
}

# m2 riser from a resistor's end, with a row of vias on its contact
proc riser {x y0 y1 count} {
    set half [expr {0.3 * ($count - 1) + 0.15}]
    rect m2 [expr {$x - $half}] [expr {min($y0, $y1) - 0.15}] [expr {$x + $half}] [expr {max($y0, $y1) + 0.15}]
    for {set i 0} {$i < $count} {incr i} {
        via1 [expr {$x - $half + 0.15 + 0.6 * $i}] $y0
    }
}

proc vdd_riser {x y count} {
    riser $x $y $::vdd_y $count
    set half [expr {0.3 * ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        via1 [expr {$x - $half + 0.6 * $i}] $::vdd_y
        via2 [expr {$x - $half + 0.6 * $i}] $::vdd_y
    }
}

proc vdd_drop {x y} {
    track $x $y $::vdd_y
    via1 $x $::vdd_y
    via2 $x $::vdd_y
}

proc strap {x0 x1 band} {
    rect m2 [expr {$x0 - 0.15}] [lindex $band 0] [expr {$x1 + 0.15}] [lindex $band 1]
}

# resistor blocks: the segment's centre, its contact bands and the marker layers
proc centre_y {l} { return [expr {$l / 2.0 + 1.61}] }
proc top_contact {l} { return [expr {$l + 1.85}] }
set bottom_contact 1.37

proc block {def w l xs} {
    set y [centre_y $l]
    foreach x $xs {
        place $def $x $y
    }
}

# segments in series, alternately joined at the bottom and the top; both ends at the top
proc chain {w l xs} {
    set top [top_contact $l]
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $::bottom_contact : $top}]
        rect m1 [expr {[lindex $xs $k] - $w / 2.0 + 0.02}] [expr {$y - 0.145}] \
            [expr {[lindex $xs [expr {$k + 1}]] + $w / 2.0 - 0.02}] [expr {$y + 0.145}]
    }
}

# dummy segment, shorted to the substrate tie
proc dummy_segment {w l x} {
    rect m1 [expr {$x - $w / 2.0 + 0.02}] [expr {$::vss_y - 0.25}] [expr {$x + $w / 2.0 - 0.02}] [expr {[top_contact $l] + 0.145}]
}

proc offsets {n pitch} {
    set list {}
    for {set i 0} {$i < $n} {incr i} {
        lappend list [expr {($i - ($n - 1) / 2.0) * $pitch}]
    }
    return $list
}

proc shifted {x0 list} {
    set out {}
    foreach dx $list {
        lappend out [expr {$x0 + $dx}]
    }
    return $out
}

# leg section, a or b: ten fingers of the mirror under ten of the cascode, the rppd below;
# main_w and main_l are one mirror finger, w one cascode finger
proc leg_section {x0 main cascode seg l w gate leg main_w main_l} {
    set pitch [expr {$main_l + 0.38}]
    set half [expr {5 * $pitch}]
    place $main $x0 $::main_y
    place $cascode $x0 $::cascode_y
    set xs [shifted $x0 [offsets 4 4.48]]
    block $seg 4 $l $xs
    chain 4 $l $xs
    set top [top_contact $l]
    vdd_riser [lindex $xs 0] $top 4
    riser [lindex $xs end] $top [expr {[lindex $::source_strap 1] - 0.15}] 4

    strap [expr {$x0 - $half}] [expr {$x0 + $half}] $::source_strap
    strap [expr {$x0 - $half + $pitch}] [expr {$x0 + $half - $pitch}] $::drain_strap
    strap [expr {$x0 - 3.52}] [expr {$x0 + 3.52}] $::leg_strap
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$x0 - $half + $pitch * $k}]
        if {$k % 2 == 0} {
            finger_vias $x [source_y $::main_y $main_w] 1
            track $x [source_y $::main_y $main_w] [lindex $::source_strap 0]
        } else {
            finger_vias $x [drain_y $::main_y $main_w] -1
            track $x [drain_y $::main_y $main_w] [lindex $::drain_strap 1]
        }
        set x [expr {$x0 - 4.4 + 0.88 * $k}]
        if {$k % 2 == 0} {
            finger_vias $x [source_y $::cascode_y $w] 1
            track $x [source_y $::cascode_y $w] [lindex $::drain_strap 0]
        } else {
            finger_vias $x [drain_y $::cascode_y $w] -1
            track $x [drain_y $::cascode_y $w] [lindex $::leg_strap 0]
            drop $x [lindex $::leg_strap 0] $leg
        }
    }

    set y [gate_y $::main_y $main_w]
    rect m1 [expr {$x0 + $half}] [expr {$y - 0.08}] [expr {$x0 + $half + 0.85}] [expr {$y + 0.08}]
    via1 [expr {$x0 + $half + 0.7}] $y
    drop [expr {$x0 + $half + 0.7}] $y LG
    set y [gate_y $::cascode_y $w]
    rect m1 [expr {$x0 - 5.55}] [expr {$y - 0.08}] [expr {$x0 - 4.4}] [expr {$y + 0.08}]
    via1 [expr {$x0 - 5.4}] $y
    drop [expr {$x0 - 5.4}] $y $gate
}

# reference section: one finger of each, twenty segments; the cascode's drain is the gate line
proc reference_section {x0 gate main main_w main_l} {
    set w 1.5
    set a [expr {$main_l / 2.0 + 0.19}]
    place $main $x0 $::main_y
    place $::cascode_r $x0 $::cascode_y
    set xs [shifted $x0 [offsets 20 2.48]]
    block $::seg_r 2 $::length_r $xs
    chain 2 $::length_r $xs
    set top [top_contact $::length_r]
    vdd_riser [lindex $xs 0] $top 2
    riser [lindex $xs end] $top [expr {[lindex $::source_strap 1] - 0.15}] 2

    strap [expr {$x0 - $a}] [lindex $xs end] $::source_strap
    finger_vias [expr {$x0 - $a}] [source_y $::main_y $main_w] 1
    track [expr {$x0 - $a}] [source_y $::main_y $main_w] [lindex $::source_strap 0]
    strap [expr {$x0 - 0.44}] [expr {$x0 + $a}] $::drain_strap
    finger_vias [expr {$x0 + $a}] [drain_y $::main_y $main_w] -1
    track [expr {$x0 + $a}] [drain_y $::main_y $main_w] [lindex $::drain_strap 1]
    finger_vias [expr {$x0 - 0.44}] [source_y $::cascode_y $w] 1
    track [expr {$x0 - 0.44}] [source_y $::cascode_y $w] [lindex $::drain_strap 0]
    finger_vias [expr {$x0 + 0.44}] [drain_y $::cascode_y $w] -1
    drop [expr {$x0 + 0.44}] [drain_y $::cascode_y $w] LG

    set y [gate_y $::main_y $main_w]
    rect m1 $x0 [expr {$y - 0.08}] [expr {$x0 + $a + 1.36}] [expr {$y + 0.08}]
    via1 [expr {$x0 + $a + 1.21}] $y
    drop [expr {$x0 + $a + 1.21}] $y LG
    set y [gate_y $::cascode_y $w]
    rect m1 [expr {$x0 - 1.75}] [expr {$y - 0.08}] $x0 [expr {$y + 0.08}]
    via1 [expr {$x0 - 1.6}] $y
    drop [expr {$x0 - 1.6}] $y $gate
}

# end section: a leg's devices with every terminal on VDD, and two dummy segments
proc dummy_section {x0 side} {
    place $::main_a $x0 $::main_y
    place $::cascode_a $x0 $::cascode_y
    rect m1 [expr {$x0 - 7.03}] [expr {$::main_y - 0.775}] [expr {$x0 + 7.03}] [expr {$::main_y + 0.955}]
    rect m1 [expr {$x0 - 4.53}] [expr {$::cascode_y - 0.775}] [expr {$x0 + 4.53}] [expr {$::cascode_y + 0.955}]
    via1 [expr {$x0 - 2.0}] [expr {$::main_y - 0.4}]
    vdd_drop [expr {$x0 - 2.0}] [expr {$::main_y - 0.4}]
    via1 [expr {$x0 + 2.0}] [expr {$::cascode_y - 0.4}]
    vdd_drop [expr {$x0 + 2.0}] [expr {$::cascode_y - 0.4}]
    set xs [shifted $x0 [expr {$side < 0 ? {2.24 6.72} : {-6.72 -2.24}}]]
    block $::seg_a 4 $::length $xs
    foreach x $xs {
        dummy_segment 4 $::length $x
    }
}

# common-centroid row: each of a, b and r is mirror-symmetric about the centre, and the
# sections that stay on in the low range sit next to the centre
set order {D A2 B2 R2 B3 A3 R3 R1 A1 B1 R4 B4 A4 D}
set cursor 0.0
foreach section $order {
    set pitch [expr {[string index $section 0] eq "R" ? 51.0 : ($section in {A1 B1} ? 31.0 : 19.0)}]
    set x [expr {$cursor + $pitch / 2.0}]
    set cursor [expr {$cursor + $pitch}]
    set kind [string index $section 0]
    set gate [expr {[string index $section 1] eq "1" ? "PCL" : "PCH"}]
    switch $kind {
        D { dummy_section $x [expr {$x < $pitch ? -1 : 1}] }
        A {
            if {$section eq "A1"} {
                leg_section $x $main_a1 $cascode_a $seg_a $length 1.5 $gate LEG_A 3 2
            } else {
                leg_section $x $main_a $cascode_a $seg_a $length 1.5 $gate LEG_A 1.5 1
            }
        }
        B {
            if {$section eq "B1"} {
                leg_section $x $main_b1 $cascode_b $seg_b $length_b 1.45 $gate LEG_B 2.9 2
            } else {
                leg_section $x $main_b $cascode_b $seg_b $length_b 1.45 $gate LEG_B 1.45 1
            }
        }
        R {
            if {$section eq "R1"} {
                reference_section $x $gate $main_r1 3 2
            } else {
                reference_section $x $gate $main_r 1.5 1
            }
        }
    }
}
set row_end $cursor

# cascode bias, range and off switches and the fast start, over the bias resistor
set bias_x [expr {$row_end + 30.0}]
set right_end [expr {$row_end + 60.0}]
set xs [shifted $bias_x [offsets 22 2.48]]
block $seg_r 2 $length_r $xs
dummy_segment 2 $length_r [lindex $xs 0]
dummy_segment 2 $length_r [lindex $xs end]
set bias_xs [lrange $xs 1 end-1]
chain 2 $length_r $bias_xs
set top [top_contact $length_r]
vdd_riser [lindex $bias_xs 0] $top 2
set bias_tail [lindex $bias_xs end]
riser $bias_tail $top $top 2

# small devices: source, gate and drain nets; the source and drain vias are moved out on m1
proc small {def x w l source gate drain} {
    place $def $x $::main_y
    set a [expr {$l / 2.0 + 0.19}]
    set y [expr {$::main_y - 0.095}]
    stub [expr {$x - $a}] [expr {$x - $a - 0.71}] $::main_y
    stub [expr {$x + $a}] [expr {$x + $a + 0.71}] $::main_y
    via1 $x [gate_y $::main_y $w]
    foreach net [list $source $gate $drain] vx [list [expr {$x - $a - 0.71}] $x [expr {$x + $a + 0.71}]] \
        vy [list $y [gate_y $::main_y $w] $y] {
        switch $net {
            VDD { vdd_drop $vx $vy }
            VSS {
                track $vx $vy $::vss_y
                via1 $vx $::vss_y
            }
            SL {
                track $vx $vy 50.5
                rect m2 [expr {$vx - 0.15}] 50.35 [expr {$::bias_tail + 0.15}] 50.65
                track $::bias_tail 50.5 [top_contact $::length_r]
            }
            RANGE - RANGE_B {
                track $vx $vy $::top_y
                pin $net m2 [expr {$vx - 0.15}] [expr {$::top_y - 0.4}] [expr {$vx + 0.15}] $::top_y
            }
            default { drop $vx $vy $net }
        }
    }
}

small $fast_feedback [expr {$bias_x - 21}] 1 1 VSS IFS_L LG
small $fast_mirror [expr {$bias_x - 15}] 0.5 1 VDD LG IFS_L
small $switch [expr {$bias_x - 9}] 1 0.5 VDD EN IFS_L
small $switch_wide [expr {$bias_x - 3}] 2 0.5 VDD EN LG
small $switch [expr {$bias_x + 3}] 1 0.5 VDD EN PCL
small $switch [expr {$bias_x + 9}] 1 0.5 VDD RANGE PCH
small $switch [expr {$bias_x + 15}] 1 0.5 PCL RANGE_B PCH
small $cascode_bias [expr {$bias_x + 21}] 1 3 SL PCL PCL

# supplies, well, ties and buses
rect m3 0 [expr {$vdd_y - 3.25}] $right_end [expr {$vdd_y + 0.75}]
tie 0.5 [expr {$vdd_y - 0.18}] [expr {$right_end - 0.5}] [expr {$vdd_y + 0.18}]
rect nwell -1.0 $well_bottom [expr {$right_end + 1.0}] $well_top
tie 0.5 [expr {$vss_y - 0.25}] [expr {$right_end - 0.5}] [expr {$vss_y + 0.25}] hvptap hvptapc
foreach {name centre width} $buses {
    set x0 0
    set x1 $right_end
    if {$name in {EN IFS_L}} {
        set x0 [expr {$bias_x - 24.0}]
    }
    if {$name in {LEG_A LEG_B}} {
        set x1 $row_end
    }
    rect m3 $x0 [expr {$centre - $width / 2.0}] $x1 [expr {$centre + $width / 2.0}]
}

# vdd strips on both sides of each leg bus, so that the edges of the bias lines at wake and
# range changes do not couple into the legs; each strip is tied down at both ends of the row
foreach y $shields {
    rect m3 0 [expr {$y - 0.3}] $row_end [expr {$y + 0.3}]
}
foreach x [list 0.3 [expr {$row_end - 0.3}]] {
    track $x $vdd_y [lindex $shields end]
    via2 $x $vdd_y
    foreach y $shields {
        via2 $x $y
    }
}
foreach name {LG PCL LEG_A LEG_B} {
    pin $name m3 0 [expr {$bus_y($name) - $bus_w($name) / 2.0}] 0.6 [expr {$bus_y($name) + $bus_w($name) / 2.0}]
}
foreach name {EN IFS_L} {
    pin $name m3 [expr {$right_end - 0.6}] [expr {$bus_y($name) - 0.3}] $right_end [expr {$bus_y($name) + 0.3}]
}
pin VDD m3 0 [expr {$vdd_y - 3.25}] 0.6 [expr {$vdd_y + 0.75}]
pin VSS m1 0.5 [expr {$vss_y - 0.25}] 1.1 [expr {$vss_y + 0.25}]

# one thick-oxide region over the whole well, so that no gaps open between the devices' own markers
select top cell
property MASKHINTS_THKOX [list 0 [expr {$well_bottom + 0.3}] $right_end [expr {$well_top - 0.3}]]
gds write build/layout/output_legs.gds
quit -noprompt
