# Magic would load a cdac.mag left in the working folder and draw over it, so run this in an empty one (make layout)

set P 2.94
set cols 32
set rows 16
# the ring stands a little farther out, so that its TopMetal1 keeps 1.64 um from the sheet
set ring_gap 0.36
# the east ring leaves out these two rows for the top plate's exit
set exit_rows {7 8}

proc snap {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# vias with their metal pads, long along a stub (v) or a track (h)
proc via {cut x y {lower v} {upper v}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    lassign [dict get $metals $cut] below above
    foreach layer [list $below $above] way [list $lower $upper] {
        set narrow [expr {$layer eq "m1" ? 0.11 : 0.1}]
        if {$way eq "v"} { lassign [list $narrow 0.15] dx dy } else { lassign [list 0.15 $narrow] dx dy }
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a stack of vias from one metal to another at one point
proc stack {x y from to} {
    set cuts {1 via1 2 via2 3 via3 4 via4}
    for {set k $from} {$k < $to} {incr k} {
        via [dict get $cuts $k] $x $y
        if {$k > $from} { rect m$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

proc place {cell x y name} {
    global bbox_of
    lassign [dict get $bbox_of $cell] x1 y1
    box values [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]] [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]]
    getcell $cell
    identify $name
}

proc mark {net layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
}

set bbox_of [dict create]

# placement of the groups
# columns c and 31 - c carry the same group, and so do rows r and 15 - r across them, so every group of two or
# more units is point-symmetric about the array's centre; the four single units take the central 2 x 2
set outer {plate_a8 plate_b8 plate_a7 plate_b7 plate_a8 plate_b8 plate_a6 plate_b6 plate_a8 plate_b8 plate_a7 plate_b7 plate_a8 plate_b8}
set column14 {plate_a5 plate_a4 plate_a5 plate_a3 plate_a5 plate_a4 plate_a5 plate_a2 plate_b2 plate_a5 plate_a4 plate_a5 plate_a3 plate_a5 plate_a4 plate_a5}
set column15 {plate_b5 plate_b4 plate_b5 plate_b3 plate_b5 plate_b4 plate_b5 - - plate_b5 plate_b4 plate_b5 plate_b3 plate_b5 plate_b4 plate_b5}
set singles [dict create {15 7} plate_a1 {16 8} plate_b1 {15 8} plate0 {16 7} vrefn]

set group [dict create]
for {set c 0} {$c < $cols} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        if {[dict exists $singles [list $c $r]]} {
            set net [dict get $singles [list $c $r]]
        } elseif {$c < 14} {
            set net [lindex $outer $c]
        } elseif {$c > 17} {
            set net [lindex $outer [expr {$cols - 1 - $c}]]
        } elseif {$c == 14} {
            set net [lindex $column14 $r]
        } elseif {$c == 17} {
            set net [lindex $column14 [expr {$rows - 1 - $r}]]
        } elseif {$c == 15} {
            set net [lindex $column15 $r]
        } else {
            set net [lindex $column15 [expr {$rows - 1 - $r}]]
        }
        dict set group [list $c $r] $net
    }
}

# cells
load cdac -silent
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.5 l 1.5 wmin 1.5 lmin 1.5 cap_surround 0.0]
load cdac
dict set bbox_of $unit [list -1.35 -1.35 1.35 1.35]

# device cells, measured once for each size: gate centre, first diffusion strip and the strips' step
set cells [dict create]
proc device {type wf nf} {
    global cells bbox_of
    set wf [format %g $wf]
    set key [list $type $wf $nf]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set name [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $wf l 0.13 nf $nf \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    # two sizes that hash to one name would share a cell
    dict for {other info} $cells {
        if {[dict get $info name] eq $name} { error "device cells $other and $key share the name $name" }
    }
    load $name
    select top cell
    set bbox [box values]
    if {$nf == 1} { set labels {D S} } else { set labels {D0 S1} }
    goto [lindex $labels 0]
    lassign [box values] first strip_y
    goto [lindex $labels 1]
    set step [expr {[lindex [box values] 0] - $first}]
    goto G
    set gate_y [lindex [box values] 1]
    load cdac
    dict set bbox_of $name $bbox
    # everything relative to the gate's centre
    set info [dict create name $name nf $nf first $first step $step \
        top [expr {[lindex $bbox 3] - $gate_y}] \
        drop [expr {$gate_y - ($strip_y - ($wf - 0.14) / 2.0)}] \
        half [expr {max(-[lindex $bbox 0], [lindex $bbox 2])}] gate_y $gate_y]
    dict set cells $key $info
    return $info
}

# array
set x_last [expr {($cols - 1) * $P}]
set y_last [expr {($rows - 1) * $P}]
for {set c 0} {$c < $cols} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        place $unit [expr {$c * $P}] [expr {$r * $P}] unit_${c}_$r
    }
}

# the ring of dummy units
set ring_lo [expr {-$P - $ring_gap}]
set ring_hi_x [expr {$x_last + $P + $ring_gap}]
set ring_hi_y [expr {$y_last + $P + $ring_gap}]
set ring {}
for {set c -1} {$c <= $cols} {incr c} {
    set x [expr {$c < 0 ? $ring_lo : ($c == $cols ? $ring_hi_x : $c * $P)}]
    lappend ring [list $x $ring_lo] [list $x $ring_hi_y]
}
for {set r 0} {$r < $rows} {incr r} {
    lappend ring [list $ring_lo [expr {$r * $P}]]
    if {$r ni $exit_rows} { lappend ring [list $ring_hi_x [expr {$r * $P}]] }
}
set k 0
foreach spot $ring {
    lassign $spot x y
    place $unit $x $y dummy_$k
    incr k
}

# the top plate: one TopMetal1 sheet over the active units, and a tab through the ring's gap to the east edge
set h 0.82
rect m6 -$h -$h [expr {$x_last + $h}] [expr {$y_last + $h}]
set exit_y [expr {([lindex $exit_rows 0] + 0.5) * $P}]
set east [expr {$ring_hi_x + 1.35}]
rect m6 $x_last [expr {$exit_y - $h}] $east [expr {$exit_y + $h}]
mark top m6 [expr {$east - 0.5}] $exit_y

# the ring's plates: a Metal5 band under its units and a TopMetal1 band over them, both on vss, broken at
# the top plate's exit
set low_exit [expr {([lindex $exit_rows 0] - 1) * $P}]
set high_exit [expr {([lindex $exit_rows end] + 1) * $P}]
foreach {layer e} [list m5 1.35 m6 $h] {
    rect $layer [expr {$ring_lo - $e}] [expr {$ring_lo - $e}] [expr {$ring_hi_x + $e}] [expr {$ring_lo + $e}]
    rect $layer [expr {$ring_lo - $e}] [expr {$ring_hi_y - $e}] [expr {$ring_hi_x + $e}] [expr {$ring_hi_y + $e}]
    rect $layer [expr {$ring_lo - $e}] [expr {$ring_lo - $e}] [expr {$ring_lo + $e}] [expr {$ring_hi_y + $e}]
    rect $layer [expr {$ring_hi_x - $e}] [expr {$ring_lo - $e}] [expr {$ring_hi_x + $e}] [expr {$low_exit + $e}]
    rect $layer [expr {$ring_hi_x - $e}] [expr {$high_exit - $e}] [expr {$ring_hi_x + $e}] [expr {$ring_hi_y + $e}]
}
# the TopMetal1 band reaches the Metal5 band through TopVia1 outside the west ring
foreach r {3 12} {
    set y [expr {$r * $P}]
    set x [expr {$ring_lo - 2.0}]
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$ring_lo - 1.0}] [expr {$y + 0.45}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$ring_lo - 0.5}] [expr {$y + 0.85}]
}

# drivers
# bit: reference n (w, ng), reference p, pre-driver n, pre-driver p, as in design/cdac.sch
set drivers {
    8 {4 2} {20 10} {1 1} {2 1}
    7 {2 1} {10 5} {0.5 1} {1 1}
    6 {1 1} {5 2} {0.3 1} {0.6 1}
    5 {0.5 1} {2.5 1} {0.3 1} {0.6 1}
    4 {0.3 1} {1.2 1} {0.3 1} {0.6 1}
    3 {0.3 1} {1 1} {0.3 1} {0.6 1}
    2 {0.3 1} {1 1} {0.3 1} {0.6 1}
    1 {0.3 1} {1 1} {0.3 1} {0.6 1}
    0 {0.3 1} {1 1} {} {}
}

# bands, top to bottom: reference p (n-well on vrefp), reference n (sources on vrefn), pre-driver p (n-well on
# vdd), pre-driver n. A device is {band x type w ng drain gate}
proc boundary {i} { global P; return [expr {($i + 0.5) * $P}] }
set devices {}
set lines {}
set outputs {}
set i 1
set cursor [boundary 0]
foreach {bit n p pre_n pre_p} $drivers {
    lassign $n nw nng
    lassign $p pw png
    set pinfo [device p [expr {$pw / double($png)}] $png]
    set ninfo [device n [expr {$nw / double($nng)}] $nng]
    set half [expr {max([dict get $pinfo half], [dict get $ninfo half])}]
    if {$bit > 0} {
        set halves [list a hi$bit plate_a$bit b drive_b$bit plate_b$bit]
    } else {
        set halves [list a hi0 plate0 b lo0 spare0]
    }
    set places {}
    foreach {side gate drain} $halves {
        while {[boundary $i] - $half < $cursor + 0.6 || [boundary $i] - 0.7 < $cursor + 0.7} { incr i }
        set x [boundary $i]
        lappend devices [list 1 $x p [expr {$pw / double($png)}] $png $drain $gate]
        lappend devices [list 2 $x n [expr {$nw / double($nng)}] $nng $drain $gate]
        # the gate's line on metal3, left of the centre, where the output's via stack leaves it room
        lappend lines [list $gate [expr {$x - 0.7}]]
        lappend outputs [list $drain $x]
        set cursor [expr {$x + $half}]
        incr i
        dict set places $side $x
    }
    if {$bit > 0} {
        set x [expr {[dict get $places b] + 1.2}]
        lassign $pre_n qw qng
        lassign $pre_p rw rng
        set qinfo [device n $qw $qng]
        set rinfo [device p $rw $rng]
        lappend devices [list 3 $x p $rw $rng drive_b$bit lo$bit]
        lappend devices [list 4 $x n $qw $qng drive_b$bit lo$bit]
        set pre_half [expr {max([dict get $qinfo half], [dict get $rinfo half])}]
        set x_lo [expr {$x + $pre_half + 0.35}]
        lappend lines [list lo$bit $x_lo]
        # drive_b reaches the pre-driver's drains on the b half's gate line
        dict set strap_to drive_b$bit [expr {[dict get $places b] - 0.7}]
        set cursor [expr {max($cursor, $x_lo + 0.3)}]
    }
}
set x_min [expr {[boundary -1] - 0.8}]
set x_max [expr {$cursor + 0.8}]

# band heights from the devices they hold
set band_top [dict create]
set band_drop [dict create]
foreach d $devices {
    lassign $d band x type wf nf
    set info [device $type $wf $nf]
    dict set band_top $band [expr {max([expr {[dict exists $band_top $band] ? [dict get $band_top $band] : 0}], [dict get $info top])}]
    dict set band_drop $band [expr {max([expr {[dict exists $band_drop $band] ? [dict get $band_drop $band] : 0}], [dict get $info drop])}]
}
# y of each band's gate line, drain strap, source rail and tie
set y [expr {$ring_lo - 1.35 - 0.6}]
set gate_y [dict create]
set drain_y [dict create]
set source_y [dict create]
set tie_y [dict create]
set well_y [dict create]
foreach band {1 2 3 4} {
    set top $y
    set g [expr {$y - [dict get $band_top $band] - 0.2}]
    set dy [expr {$g - [dict get $band_drop $band] - 0.35}]
    dict set gate_y $band $g
    dict set drain_y $band $dy
    if {$band == 2} {
        dict set source_y $band [expr {$dy - 0.6}]
        dict set tie_y $band [expr {$dy - 1.2}]
    } else {
        dict set source_y $band [expr {$dy - 0.6}]
        dict set tie_y $band [expr {$dy - 0.6}]
    }
    set bottom [expr {[dict get $tie_y $band] - 0.45}]
    dict set well_y $band [list $bottom $top]
    set y [expr {$bottom - ($band in {1 3} ? 0.6 : 0.8)}]
}
set y_bottom [expr {[dict get $tie_y 4] - 0.5}]

# wells and ties: n-wells over bands 1 and 3, a tie along the bottom of every band
foreach band {1 2 3 4} net {vrefp vss vdd vss} {
    set t [dict get $tie_y $band]
    if {$band in {1 3}} {
        lassign [dict get $well_y $band] bottom top
        rect nwell [expr {$x_min - 0.4}] $bottom [expr {$x_max + 0.4}] $top
        lassign {nsd nsc} diffusion contact
    } else {
        lassign {psd psc} diffusion contact
    }
    rect $diffusion [expr {$x_min + 0.1}] [expr {$t - 0.15}] [expr {$x_max - 0.1}] [expr {$t + 0.15}]
    rect $contact [expr {$x_min + 0.17}] [expr {$t - 0.08}] [expr {$x_max - 0.17}] [expr {$t + 0.08}]
    rect m1 $x_min [expr {$t - 0.15}] $x_max [expr {$t + 0.15}]
    mark $net m1 [expr {$x_min + 0.3}] $t
}
set s [dict get $source_y 2]
rect m1 $x_min [expr {$s - 0.15}] $x_max [expr {$s + 0.15}]
mark vrefn m1 [expr {$x_min + 0.3}] $s

# devices, their strips down to the drain strap and the source rail, and their gates on metal1
set k 0
set gate_spots {}
set straps [dict create]
foreach d $devices {
    lassign $d band x type wf nf drain gate
    set info [device $type $wf $nf]
    set g [dict get $gate_y $band]
    place [dict get $info name] $x [expr {$g - [dict get $info gate_y]}] drv_$k
    incr k
    set dy [dict get $drain_y $band]
    set sy [dict get $source_y $band]
    set xs {}
    for {set f 0} {$f <= $nf} {incr f} {
        set sx [expr {$x + [dict get $info first] + $f * [dict get $info step]}]
        set strip_bottom [expr {$g - [dict get $info drop]}]
        set overlap [expr {min(0.1, $wf - 0.14)}]
        if {$f % 2 == 0} {
            rect m1 [expr {$sx - 0.1}] [expr {$dy - 0.15}] [expr {$sx + 0.1}] [expr {$strip_bottom + $overlap}]
            via via1 $sx $dy v h
            lappend xs $sx
        } else {
            rect m1 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$strip_bottom + $overlap}]
        }
    }
    dict lappend straps [list $band $drain] {*}$xs $x
    lappend gate_spots [list $band $gate $x [dict get $info half]]
}

# drain straps on metal2; a pre-driver's strap runs on to its net's line
dict for {key xs} $straps {
    lassign $key band net
    if {[dict exists $strap_to $net]} { lappend xs [dict get $strap_to $net] }
    set dy [dict get $drain_y $band]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$dy - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$dy + 0.1}]
    if {[dict exists $strap_to $net]} {
        via via2 [dict get $strap_to $net] $dy h v
    }
    mark $net m2 [lindex $xs 0] $dy
}

# gate lines on metal3 from the highest gate down to the lower edge, or to the pre-driver's strap
set line_x [dict create]
foreach line $lines { lassign $line net x; dict set line_x $net $x }
set line_ends [dict create]
foreach spot $gate_spots {
    lassign $spot band net x half
    set lx [dict get $line_x $net]
    set g [dict get $gate_y $band]
    rect m1 [expr {min($lx, $x) - 0.15}] [expr {$g - 0.1}] [expr {max($lx, $x) + 0.15}] [expr {$g + 0.1}]
    via via1 $lx $g h h
    via via2 $lx $g h v
    rect m2 [expr {$lx - 0.2}] [expr {$g - 0.2}] [expr {$lx + 0.2}] [expr {$g + 0.2}]
    dict lappend line_ends $net $g
}
dict for {net x} $line_x {
    set ys [dict get $line_ends $net]
    set top [tcl::mathfunc::max {*}$ys]
    if {[string match drive_b* $net]} {
        set bottom [dict get $drain_y 4]
    } else {
        set bottom $y_bottom
        mark $net m3 $x [expr {$y_bottom + 0.1}]
    }
    rect m3 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]
}

# bottom-plate lanes and buses
set bus_nets {plate_a8 plate_b8 plate_a7 plate_b7 plate_a6 plate_b6 plate_a5 plate_b5 plate_a4 plate_b4
    plate_a3 plate_b3 plate_a2 plate_b2 plate_a1 plate_b1 plate0 vrefn}
set bus_y [dict create]
set k 0
foreach net $bus_nets {
    dict set bus_y $net [expr {-0.9 + $k * 0.6}]
    incr k
}
set bus_x [dict create]
set slots {-0.88 -0.44 0 0.44 0.88}
for {set c 0} {$c < $cols} {incr c} {
    set here [dict create]
    for {set r 0} {$r < $rows} {incr r} { dict lappend here [dict get $group [list $c $r]] $r }
    set slot 0
    dict for {net rs} $here {
        set x [expr {$c * $P + [lindex $slots $slot]}]
        incr slot
        set by [dict get $bus_y $net]
        set ys [lmap r $rs { expr {$r * $P} }]
        rect m4 [expr {$x - 0.1}] [expr {min($by, [tcl::mathfunc::min {*}$ys]) - 0.15}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        # each unit's plate carries its group's name, which scripts/centroid.py reads from the GDS
        foreach uy $ys {
            via via4 $x $uy
            mark $net m5 $x [expr {$uy + 0.1}]
        }
        via via3 $x $by h v
        dict lappend bus_x $net $x
    }
}

# stubs from the drivers' drain straps up to the buses
foreach output $outputs {
    lassign $output net x
    set low [dict get $drain_y 2]
    stack $x [dict get $drain_y 1] 2 4
    stack $x $low 2 4
    if {[dict exists $bus_y $net]} {
        set by [dict get $bus_y $net]
        via via3 $x $by h v
        dict lappend bus_x $net $x
        set high $by
    } else {
        set high [dict get $drain_y 1]
    }
    rect m4 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    mark $net m4 $x [expr {($low + [dict get $drain_y 1]) / 2}]
}
# the fixed dummy's bus meets the vrefn rail
set x [boundary 0]
set by [dict get $bus_y vrefn]
via via3 $x $by h v
dict lappend bus_x vrefn $x
stack $x [dict get $source_y 2] 1 4
rect m4 [expr {$x - 0.1}] [expr {[dict get $source_y 2] - 0.15}] [expr {$x + 0.1}] [expr {$by + 0.15}]
dict for {net xs} $bus_x {
    set by [dict get $bus_y $net]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$by - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$by + 0.1}]
}

# the ring's Metal5 band meets the vss ties of bands 2 and 4
set x [boundary -1]
via via4 $x $ring_lo
foreach band {2 4} { stack $x [dict get $tie_y $band] 1 4 }
rect m4 [expr {$x - 0.1}] [expr {[dict get $tie_y 4] - 0.15}] [expr {$x + 0.1}] [expr {$ring_lo + 0.15}]

select top cell
puts "cdac: [box values]"
save cdac
writeall force
gds write cdac
quit -noprompt
