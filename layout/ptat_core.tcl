# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptat_core.tcl
# writes build/layout/ptat_core.gds, run from the project's root

random seed 1
set out build/layout
file mkdir $out

# Magic writes rppd without EXTBlock (111/0), so the block is written here as a GDS cell
# of its own and read back readonly.
proc gds_record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}
proc write_block_gds {path name layer datatype box} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set gds [gds_record 0 2 [binary format S 600]][gds_record 1 2 $stamp][gds_record 2 6 LIB\0]
    append gds [gds_record 3 5 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    if {[string length $name] % 2} { append name "\0" }
    append gds [gds_record 5 2 $stamp][gds_record 6 6 $name]
    lassign [lmap v $box {expr {round($v * 1000)}}] x0 y0 x1 y1
    append gds [gds_record 8 0][gds_record 13 2 [binary format S $layer]][gds_record 14 2 [binary format S $datatype]]
    append gds [gds_record 16 3 [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]][gds_record 17 0]
    append gds [gds_record 7 0][gds_record 4 0]
    set f [open $path w]
    fconfigure $f -translation binary
    puts -nonewline $f $gds
    close $f
}

# R_P as nine rppd segments, four in series with dummies between them and at both ends.
# Each segment is 0.2 um short of 26 um, because the three extra pairs of end resistances
# (35 ohm each) would otherwise put the series total 0.8% high.
set seg_l 25.8
set seg_pitch 1.48
set rx 76.0
set ry 45.0
# block over the generator's pSD and salicide block
write_block_gds $out/ptat_core_extblock.gds ptat_core_extblock 111 0 [list \
    [expr {$rx - 4 * $seg_pitch - 0.7}] [expr {$ry - $seg_l / 2 - 0.61}] \
    [expr {$rx + 4 * $seg_pitch + 0.7}] [expr {$ry + $seg_l / 2 + 0.61}]]

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/ptat_core_extblock.gds

load ptat_core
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

proc via3 {x y} {
    square via3 $x $y 0.1
    square m3 $x $y 0.15
    square m4 $x $y 0.15
}

proc vtrack {layer x y0 y1} {
    rect $layer [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

proc htrack {layer y x0 x1} {
    rect $layer [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

# well or substrate tie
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

# metal3 bus channels, lowest bus and nets bottom up at a 0.8 um pitch
set channel(L) {64.0 {VSS E1 E2 R2 N1 PG PC NB SD X EN_B}}
set channel(M) {81.6 {PG S1 S2 O1 O2 O3 O4 O5 O6 O7 SD NB}}
set channel(U) {102.0 {PC PG N1 X EN_B EN IP_Q3 IP_TAIL IP_ONB IP_SUM IP_HOT IP_NC IP_FS}}
proc bus_y {ch net} {
    lassign $::channel($ch) base nets
    set i [lsearch -exact $nets $net]
    if {$i < 0} { error "no bus $net in channel $ch" }
    return [expr {$base + 0.8 * $i}]
}
# terminal on metal1 to its bus
proc drop {ch net x y} {
    set target [bus_y $ch $net]
    via1 $x $y
    vtrack m2 $x $y $target
    via2 $x $target
    lappend ::reach($ch,$net) $x
}
# metal2 line on to its bus
proc join_bus {ch net x y} {
    set target [bus_y $ch $net]
    vtrack m2 $x $y $target
    via2 $x $target
    lappend ::reach($ch,$net) $x
}

# transistors from the kit's generator

# The origin is the gate's centre. Source and drain contacts sit 0.19 um beyond the gate and
# 0.095 um below the origin, and the gate contact strip 0.045 to 0.205 um above the diffusion.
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
# placed by the diffusion's top edge
proc fet {type w l x top} {
    set y [expr {$top - $w / 2.0 + 0.095}]
    place [device $type $w $l] $x $y
    return [list $x $y $w $l]
}
proc src_x {d} { lassign $d x y w l; return [expr {$x - $l / 2.0 - 0.19}] }
proc drn_x {d} { lassign $d x y w l; return [expr {$x + $l / 2.0 + 0.19}] }
proc cont_y {d} { lassign $d x y w l; return [expr {$y - 0.095}] }
proc gate_y {d} { lassign $d x y w l; return [expr {$y + $w / 2.0 + 0.125}] }
proc cont_bottom {d} { lassign $d x y w l; return [expr {$y - $w / 2.0 - 0.025}] }
# shared gate line of two neighbours
proc join_gates {a b} {
    lassign $a xa ya wa la
    lassign $b xb yb wb lb
    set gy [gate_y $a]
    rect m1 [expr {$xa + $la / 2.0 - 0.1}] [expr {$gy - 0.08}] [expr {$xb - $lb / 2.0 + 0.1}] [expr {$gy + 0.08}]
}
# diode connection
proc diode {d} {
    lassign $d x y w l
    rect m1 [expr {$x + $l / 2.0 - 0.1}] [cont_y $d] [expr {$x + $l / 2.0 + 0.32}] [expr {[gate_y $d] + 0.08}]
}
# source to a rail
proc source_to {d rail_y} {
    set sx [src_x $d]
    set y [cont_y $d]
    rect m1 [expr {$sx - 0.13}] [expr {min($rail_y, $y)}] [expr {$sx + 0.13}] [expr {max($rail_y, $y)}]
}
# dummy, every terminal shorted
proc dummy {d} {
    lassign $d x y w l
    rect m1 [expr {[src_x $d] - 0.13}] [cont_bottom $d] [expr {[drn_x $d] + 0.13}] [expr {[gate_y $d] + 0.08}]
}

# npn array

# 8 x 8 units of the kit's npn13G2, the outer ring dummies. Q1's four units form a pinwheel
# about the centre (3.5, 3.5), so that Q1 and Q2 share a centroid. The pitch keeps the units'
# pSD 0.35 um apart (pSD.b).
set px 7.05
set py 7.46
set ax 14.0
set ay 6.0
set q1 {3,2 5,3 4,5 2,4}
proc unit_x {c} { return [expr {$::ax + $c * $::px}] }
proc unit_y {r} { return [expr {$::ay + $r * $::py}] }
# E1 and E2 verticals and the substrate ring
set e2_x [expr {[unit_x 0] - 6.4}]
set e1_x [expr {[unit_x 0] - 5.4}]
set ring_l [expr {[unit_x 0] - 3.35 - 0.6 - 0.36}]
set ring_r [expr {[unit_x 7] + 3.35 + 0.6}]
set ring_b [expr {[unit_y 0] - 3.33 - 0.6 - 0.36}]
set ring_t [expr {[unit_y 7] + 3.78 + 0.6 + 0.36}]
set vss_x [expr {$ring_r + 0.18}]

for {set r 0} {$r < 8} {incr r} {
    set y [unit_y $r]
    for {set c 0} {$c < 8} {incr c} {
        set x [unit_x $c]
        place npn13G2 $x $y
        if {$r == 0 || $r == 7 || $c == 0 || $c == 7} {
            # dummy
            rect m1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.26}]
            continue
        }
        # collector to base, up to metal3
        rect m1 [expr {$x + 0.9}] [expr {$y + 1.02}] [expr {$x + 1.5}] [expr {$y + 1.26}]
        rect m1 [expr {$x + 0.85}] [expr {$y - 1.25}] [expr {$x + 1.5}] [expr {$y - 1.01}]
        rect m1 [expr {$x + 1.2}] [expr {$y - 1.25}] [expr {$x + 1.5}] [expr {$y + 1.26}]
        if {"$c,$r" in $q1} {
            set net E1
            set vy [expr {$y - 1.13}]
            set e1_row($r) [expr {$x + 1.35}]
        } else {
            set net E2
            set vy [expr {$y + 1.14}]
        }
        via1 [expr {$x + 1.35}] $vy
        via2 [expr {$x + 1.35}] $vy
        rect m2 [expr {$x + 1.2}] [expr {$vy - 0.25}] [expr {$x + 1.5}] [expr {$vy + 0.25}]
    }
    # emitters to VSS
    rect m2 [expr {[unit_x 0] - 0.925}] [expr {$y - 0.4}] [expr {$vss_x + 0.15}] [expr {$y + 0.4}]
    if {$r == 0 || $r == 7} continue
    # E2 along the collectors, E1 along the bases
    htrack m3 [expr {$y + 1.14}] $e2_x [expr {[unit_x 6] + 1.35}]
    via2 $e2_x [expr {$y + 1.14}]
    if {[info exists e1_row($r)]} {
        htrack m3 [expr {$y - 1.13}] $e1_x $e1_row($r)
        via2 $e1_x [expr {$y - 1.13}]
    }
}
join_bus L E2 $e2_x [expr {[unit_y 1] + 1.14}]
join_bus L E1 $e1_x [expr {[unit_y 2] - 1.13}]

# substrate ring and VSS vertical
tie $ring_l $ring_b [expr {$ring_l + 0.36}] $ring_t ptap ptapc
tie $ring_r $ring_b [expr {$ring_r + 0.36}] $ring_t ptap ptapc
tie $ring_l $ring_b [expr {$ring_r + 0.36}] [expr {$ring_b + 0.36}] ptap ptapc
tie $ring_l [expr {$ring_t - 0.36}] [expr {$ring_r + 0.36}] $ring_t ptap ptapc
vtrack m2 $vss_x [unit_y 0] [expr {$ring_t - 0.18}]
for {set r 0} {$r < 8} {incr r} {
    via1 $vss_x [expr {[unit_y $r] + 3.7}]
}
via1 $vss_x [expr {$ring_t - 0.18}]
join_bus L VSS $vss_x [expr {$ring_t - 0.18}]

# R_P

# segments 1, 3, 5 and 7 from R2 to E2, the others on VSS
box values 0 0 0 0
magic::gencell sg13g2::rppd proto w 1 l $seg_l nx 9 m 1 guard 0 bar 0 vias 0 doports 0
set rp [instance list celldef proto]
select cell proto
delete
place $rp $rx $ry
place ptat_core_extblock 0 0
set head [expr {$seg_l / 2 + 0.24}]
proc seg_x {i} { return [expr {$::rx + ($i - 4) * $::seg_pitch}] }
set rail_t [expr {$ry + $head + 0.8}]
set rail_b [expr {$ry - $head - 0.8}]
tie $ring_r $rail_t [expr {[seg_x 8] + 1.2}] [expr {$rail_t + 0.36}] ptap ptapc
tie $ring_r [expr {$rail_b - 0.36}] [expr {[seg_x 8] + 1.2}] $rail_b ptap ptapc
foreach i {0 2 4 6 8} {
    set x [seg_x $i]
    rect m1 [expr {$x - 0.15}] [expr {$ry + $head - 0.1}] [expr {$x + 0.15}] [expr {$rail_t + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$rail_b - 0.1}] [expr {$x + 0.15}] [expr {$ry - $head + 0.1}]
}
foreach {a b side net} {1 3 -1 R_AB 5 7 -1 R_CD 3 5 1 R_BC} {
    set y [expr {$ry + $side * $head}]
    via1 [seg_x $a] $y
    via1 [seg_x $b] $y
    htrack m2 $y [seg_x $a] [seg_x $b]
}
drop L R2 [seg_x 1] [expr {$ry + $head}]
drop L E2 [seg_x 7] [expr {$ry + $head}]

# nmos, in the substrate

# the pair as two fingers each in ABBA, diffusions aligned at the top edge
set ntop 60.0
set nx 88.0
set fingers {}
foreach name {MN1 MN2 MN2 MN1} {
    set d [fet nmos 16 4 $nx $ntop]
    if {[llength $fingers]} {
        join_gates [lindex $fingers end] $d
    }
    lappend fingers $d
    if {$name eq "MN1"} {
        diode $d
        drop L E1 [src_x $d] [cont_y $d]
    } else {
        drop L R2 [src_x $d] [cont_y $d]
        drop L PG [drn_x $d] [cont_y $d]
    }
    set nx [expr {$nx + 6.0}]
}
lassign $fingers mn1a mn2a mn2b
drop L N1 [expr {([drn_x $mn2a] + [src_x $mn2b]) / 2}] [gate_y $mn2a]

# bias, start-up and off switches, in groups sharing a gate
set nrail [expr {$ntop - 5.5}]
set nrail_low [expr {$ntop - 17.5}]
set groups {
    NB   {mnb1 2 4  mnb2 2 4}
    SD   {msd 2 4  msc 2 4}
    X    {msk 0.5 16  msu 2 2  msu2 1 4}
    EN_B {moff3 1 0.5  moff4 1 0.5}
}
set x 111.0
foreach {gate members} $groups {
    set group {}
    foreach {name w l} $members {
        set x [expr {$x + $l / 2.0 + 0.34}]
        set $name [fet nmos $w $l $x $ntop]
        source_to [set $name] $nrail
        if {[llength $group]} {
            join_gates [lindex $group end] [set $name]
        }
        lappend group [set $name]
        set x [expr {$x + $l / 2.0 + 1.54}]
    }
    set x [expr {$x + 1.3}]
    lassign $group a b
    drop L $gate [expr {([drn_x $a] + [src_x $b]) / 2}] [gate_y $a]
}
diode $mnb1
diode $msd
diode $msk
drop L PC [drn_x $mnb2] [cont_y $mnb2]
drop L X [drn_x $msc] [cont_y $msc]
drop L PG [drn_x $msu] [cont_y $msu]
drop L PC [drn_x $msu2] [cont_y $msu2]
drop L X [drn_x $moff3] [cont_y $moff3]
drop L N1 [drn_x $moff4] [cont_y $moff4]
# substrate ties
set tie_x 109.4
tie $tie_x [expr {$nrail - 0.36}] [expr {[drn_x $moff4] + 1.0}] $nrail hvptap hvptapc
tie 85.0 [expr {$nrail_low - 0.36}] [expr {$tie_x + 0.36}] $nrail_low hvptap hvptapc
tie $tie_x [expr {$nrail_low - 0.36}] [expr {$tie_x + 0.36}] $nrail hvptap hvptapc
via1 [expr {$tie_x + 0.18}] [expr {$nrail - 0.18}]
join_bus L VSS [expr {$tie_x + 0.18}] [expr {$nrail - 0.18}]

# pmos, in one well

# well ties below each row
set well_l 8.0
set well_r 178.0
set rail_a 74.5
set rail_b 91.4
set rail_c 113.0
foreach y [list $rail_a $rail_b $rail_c] {
    tie [expr {$well_l + 1.0}] $y [expr {$well_r - 1.0}] [expr {$y + 0.36}]
}
tie [expr {$well_l + 1.0}] $rail_a [expr {$well_l + 1.36}] [expr {$rail_c + 0.36}]
tie [expr {$well_r - 1.36}] $rail_a [expr {$well_r - 1.0}] [expr {$rail_c + 0.36}]

# mirror row, interdigitated
# The paired devices share one centroid, and the single outputs sit around it.
set mirror {D MSR MO2 MO5 MO4 MO1 MO6 MP1 MP2 MP2 MP1 MO7 MO1 MO4 MO3 MPB1 D}
array set mirror_net {MP1 S1 MP2 S2 MO1 O1 MO2 O2 MO3 O3 MO4 O4 MO5 O5 MO6 O6 MO7 O7 MSR SD MPB1 NB}
set mx 16.0
set mpitch 9.6
set unit_w 2
set unit_l 8
set mtop [expr {$rail_a + 0.36 + 1.0 + $unit_w}]
proc mirror_x {k} { return [expr {$::mx + $k * $::mpitch}] }
set k 0
foreach name $mirror {
    set d [fet pmos $unit_w $unit_l [mirror_x $k] $mtop]
    set m($k) $d
    source_to $d [expr {$rail_a + 0.18}]
    if {$name eq "D"} {
        dummy $d
    } else {
        drop M $mirror_net($name) [drn_x $d] [cont_y $d]
    }
    incr k
}
for {set k 1} {$k < 15} {incr k} {
    join_gates $m($k) $m([expr {$k + 1}])
}
drop M PG [expr {[mirror_x 7] + 4.8}] [gate_y $m(7)]

# cascode row
set cascodes {MO2C 4 O2 IP_TAIL  MO5C 4 O5 IP_HOT  MO4C 8 O4 IP_SUM  MO1C 8 O1 IP_Q3  MPC1 8 S1 N1
              MPC2 8 S2 PG  MO7C 4 O7 IP_FS  MO6C 4 O6 IP_NC  MO3C 4 O3 IP_ONB}
set ctop [expr {$rail_b + 0.36 + 1.0 + 8.0}]
set k 4
set previous {}
foreach {name w source drain} $cascodes {
    set d [fet pmos $w 1 [expr {[mirror_x $k] + 2.4}] $ctop]
    drop M $source [src_x $d] [cont_y $d]
    drop U $drain [drn_x $d] [cont_y $d]
    if {$previous ne ""} {
        join_gates $previous $d
    }
    set previous $d
    set casc($k) $d
    incr k
}
drop U PC [expr {[mirror_x 8] + 2.4 + 4.8}] [gate_y $casc(8)]

# start-up pmos, bias diode and off switches
set ttop [expr {$rail_c + 0.36 + 1.0 + 1.0}]
set msp [fet pmos 0.5 100 72.0 $ttop]
source_to $msp [expr {$rail_c + 0.18}]
drop U X [drn_x $msp] [cont_y $msp]
drop U EN_B 30.0 [gate_y $msp]
set mpb [fet pmos 1 18 134.0 $ttop]
source_to $mpb [expr {$rail_c + 0.18}]
diode $mpb
drop U PC [drn_x $mpb] [cont_y $mpb]
set moff1 [fet pmos 1 0.5 145.0 $ttop]
set moff2 [fet pmos 1 0.5 147.4 $ttop]
join_gates $moff1 $moff2
source_to $moff1 [expr {$rail_c + 0.18}]
source_to $moff2 [expr {$rail_c + 0.18}]
drop U PG [drn_x $moff1] [cont_y $moff1]
drop U EN 146.2 [gate_y $moff1]
drop U PC [drn_x $moff2] [cont_y $moff2]

rect nwell $well_l [expr {$rail_a - 1.0}] $well_r [expr {$ttop + 1.5}]

# buses, links and ports

# metal4 links between channels
set links {PG 1.0 PC 1.8 N1 2.6 X 3.4 EN_B 4.2 NB 5.0 SD 5.8}
foreach {net x} $links {
    set ys {}
    foreach ch {L M U} {
        if {$net in [lindex $channel($ch) 1]} {
            set y [bus_y $ch $net]
            via3 $x $y
            lappend ys $y
            lappend reach($ch,$net) $x
        }
    }
    vtrack m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
set ports {VSS EN EN_B PG PC IP_Q3 IP_TAIL IP_ONB IP_SUM IP_HOT IP_NC IP_FS}
set pin_x 0.0
foreach ch {L M U} {
    foreach net [lindex $channel($ch) 1] {
        if {![info exists reach($ch,$net)]} { error "bus $net in channel $ch reaches nothing" }
        set y [bus_y $ch $net]
        set x0 [tcl::mathfunc::min {*}$reach($ch,$net)]
        set x1 [tcl::mathfunc::max {*}$reach($ch,$net)]
        if {$net in $ports && ![info exists pinned($net)]} {
            set x0 $pin_x
            set pinned($net) 1
            pin $net m3 $pin_x [expr {$y - 0.2}] [expr {$pin_x + 0.6}] [expr {$y + 0.2}]
        }
        rect m3 [expr {$x0 - 0.15}] [expr {$y - 0.2}] [expr {$x1 + 0.15}] [expr {$y + 0.2}]
    }
}
pin VDD m1 [expr {$well_l + 1.0}] $rail_c [expr {$well_l + 1.36}] [expr {$rail_c + 0.36}]

select top cell
gds write $out/ptat_core.gds
quit -noprompt
