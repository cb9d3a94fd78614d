# Magic would load a core.mag left in the working folder and draw over it, so run this in an empty one (make layout)

# trim sizes, bit 0 first
set trim_cap_fingers {1 2 4 8 16 32}
set trim_cap_w 0.3
set trim_cap_l 0.18
set trim_row_fingers 33
set trim_drive_fingers {1 1 2 4 8 16}
set trim_drive_wn {0.15 0.3 0.3 0.3 0.3 0.3}
set trim_drive_wp {0.3 0.6 0.6 0.6 0.6 0.6}

# delay line of the phase generator: capacitor and current source
set delay_cap_fingers 10
set delay_cap_w 0.3
set delay_cap_l 0.18
set delay_source_w 3
set delay_source_l 0.3

# bias resistor, drawn in straight pieces
set bias_resistor_l 9
set resistor_pieces 2

# input pair, left to right: drain and gate of each 2 um finger
set pair_units {
    {ip inp} {in inn} {ip inp} {in inn} {in inn} {in inn}
    {ip inp} {ip inp} {ip inp} {in inn} {ip inp} {in inn}
}

set pitch 0.6
set gap 0.34
set column_gap 2.0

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

# a via stack from metal2 up, with pads large enough for minimum area
proc stack {x y top} {
    foreach cut {via2 via3 via4} layer {m3 m4 m5} {
        via $cut $x $y
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$layer eq $top} { break }
    }
}

# device cells, measured once for each size
set cells [dict create]
proc measure {type w l nf} {
    global cells
    set key [list $type $w $l $nf]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set name [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $w l $l nf $nf \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    load $name
    select top cell
    set bbox [box values]
    if {$nf == 1} { set labels {D S} } else { set labels {D0 S1} }
    goto [lindex $labels 0]
    set first [lindex [box values] 0]
    set contact_y [lindex [box values] 1]
    goto [lindex $labels 1]
    set step [expr {[lindex [box values] 0] - $first}]
    load core
    set info [dict create name $name bbox $bbox first $first step $step gate_y [expr {[lindex $bbox 3] - 0.15}]]
    dict set cells $key $info
    return $info
}

# a device is {name type w l nf drain gate source}; drain sits on the even diffusions
proc width_of {device} {
    lassign $device name type w l nf
    set info [measure $type $w $l $nf]
    return [expr {$nf * [dict get $info step] + 0.3}]
}

# segments: one well or substrate strip of devices with a tie along the top
proc segment {type bulk devices} {
    global gap
    set width [expr {1.2 - $gap}]
    foreach device $devices { set width [expr {$width + [width_of $device] + $gap}] }
    return [dict create type $type bulk $bulk devices $devices width $width]
}

# mirror image of a segment: order reversed, odd-finger devices turned, nets swapped
proc mirror {segment swaps} {
    set devices {}
    foreach device [lreverse [dict get $segment devices]] {
        lassign $device name type w l nf drain gate source
        set nets [list $drain $gate $source]
        set nets [lmap net $nets { expr {[dict exists $swaps $net] ? [dict get $swaps $net] : $net} }]
        lassign $nets drain gate source
        if {$nf % 2} { lassign [list $source $drain] drain source }
        lappend devices [list ${name}m $type $w $l $nf $drain $gate $source]
    }
    return [segment [dict get $segment type] [dict get $segment bulk] $devices]
}

# segments of one kind packed greedily into rows no wider than a limit
proc rows_of {type bulk devices limit} {
    global gap
    set segments {}
    set row {}
    set width 1.2
    foreach device $devices {
        set more [expr {[width_of $device] + $gap}]
        if {$width + $more > $limit && [llength $row]} {
            lappend segments [segment $type $bulk $row]
            set row {}
            set width 1.2
        }
        lappend row $device
        set width [expr {$width + $more}]
    }
    lappend segments [segment $type $bulk $row]
    return $segments
}

load core -silent

# comparator rows
set tail [segment p vdd {
    {comp_mpref_a p 2 0.3 1 tg tg vdd}
    {comp_mpoff_a p 0.5 0.13 1 tg amp vdd}
    {comp_mpt p 2.25 0.3 4 cs tg vdd}
    {comp_mpoff_b p 0.5 0.13 1 vdd amp tg}
    {comp_mpref_b p 2 0.3 1 vdd tg tg}
}]
set units [list {comp_dummy_a p 2 0.2 1 cs cs cs}]
set half [expr {[llength $pair_units] / 2}]
set index 0
foreach unit $pair_units {
    lassign $unit drain gate
    if {$index < $half} {
        lappend units [list comp_pair_$index p 2 0.2 1 $drain $gate cs]
    } else {
        lappend units [list comp_pair_$index p 2 0.2 1 cs $gate $drain]
    }
    incr index
}
lappend units {comp_dummy_b p 2 0.2 1 cs cs cs}
set pair [segment p cs $units]
set latch_inputs [segment n vss {
    {comp_mnr1 n 0.5 0.13 1 ip ampb vss}
    {comp_mni1 n 2 0.13 2 sp ip lt}
    {comp_mnlt n 2 0.13 2 lt lat vss}
    {comp_mni2 n 2 0.13 2 sn in lt}
    {comp_mnr2 n 0.5 0.13 1 vss ampb in}
}]
set latch_n [segment n vss {
    {comp_mnhpbb n 0.5 0.13 1 xhpb outp vss}
    {comp_mnhpba n 0.5 0.13 1 hqn clrb xhpb}
    {comp_mnhpb n 0.5 0.13 1 xhp hqn vss}
    {comp_mnhpa n 0.5 0.13 1 outp ln xhp}
    {comp_mna n 2 0.13 1 lp ln sp}
    {comp_mneq n 1 0.13 1 sp ampb sn}
    {comp_mnb n 2 0.13 1 sn lp ln}
    {comp_mnhna n 0.5 0.13 1 xhn lp outn}
    {comp_mnhnb n 0.5 0.13 1 vss hqp xhn}
    {comp_mnhnba n 0.5 0.13 1 xhnb clrb hqp}
    {comp_mnhnbb n 0.5 0.13 1 vss outn xhnb}
}]
set equalizer [segment p vdd {
    {comp_mpeq p 1 0.13 1 sp amp_local sn}
}]

# amp made again from ampb beside the equalizer, so that no amp line passes ip and in
set equalizer_pull_down [segment n vss {
    {comp_mninv n 0.3 0.13 1 amp_local ampb vss}
}]
set equalizer_pull_up [segment p vdd {
    {comp_mpinv p 0.5 0.13 1 vdd ampb amp_local}
}]
set latch_p [segment p vdd {
    {comp_mphpbb p 0.5 0.13 1 hqn outp vdd}
    {comp_mphpba p 0.5 0.13 1 vdd clrb hqn}
    {comp_mphpb p 0.5 0.13 1 outp hqn vdd}
    {comp_mphpa p 1.5 0.13 1 vdd ln outp}
    {comp_mppa p 0.5 0.13 1 lp lat vdd}
    {comp_mpa p 2 0.13 1 vdd ln lp}
    {comp_mpb p 2 0.13 1 ln lp vdd}
    {comp_mppb p 0.5 0.13 1 vdd lat ln}
    {comp_mphna p 1.5 0.13 1 outn lp vdd}
    {comp_mphnb p 0.5 0.13 1 vdd hqp outn}
    {comp_mphnba p 0.5 0.13 1 hqp clrb vdd}
    {comp_mphnbb p 0.5 0.13 1 vdd outn hqp}
}]

# delay line and bias switch beside the tail, so that tg, vd and nref stay short
set delay_n [segment n vss {
    {comp_mnref n 2 0.13 1 nref amp vss}
    {phase_mndl n 0.5 0.13 1 vss ampb vd}
    {phase_mnd1 n 0.5 0.13 1 gdb vd vss}
}]
set delay_p [segment p vdd [list \
    {phase_mpd1 p 1 0.13 1 gdb vd vdd} \
    [list phase_mpcdl p $delay_cap_w $delay_cap_l $delay_cap_fingers vdd vd vdd] \
    [list phase_mpdl p $delay_source_w $delay_source_l 1 vd tg vdd] \
]]

# trim capacitors on ip, packed into rows, with their mirror on in; the gates of a row are
# joined on metal1 and taken up once, at the end next to the axis
set pieces {}
foreach bit {5 4 3 2 1 0} {
    set left [lindex $trim_cap_fingers $bit]
    set part 0
    while {$left > 0} {
        set fingers [expr {min($left, $trim_row_fingers)}]
        lappend pieces [list trim_mcp${bit}_$part p $trim_cap_w $trim_cap_l $fingers tp$bit ip tp$bit]
        set left [expr {$left - $fingers}]
        incr part
    }
}
lappend pieces [list trim_mcpf p $trim_cap_w $trim_cap_l 1 tpf ip tpf]
lappend pieces [list trim_mcpc p $trim_cap_w $trim_cap_l 1 tpc ip tpc]
set rows {}
set row {}
set count 0
foreach piece $pieces {
    set fingers [lindex $piece 4]
    if {$count + $fingers > $trim_row_fingers && [llength $row]} {
        lappend rows $row
        set row {}
        set count 0
    }
    lappend row $piece
    incr count $fingers
}
lappend rows $row

set swaps {ip in tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tpf tnf tpc tnc}
set trim_rows {}
set limit 0
foreach row $rows {
    set left [segment p vdd [lreverse $row]]
    set right [mirror $left $swaps]
    dict set left joined last
    dict set right joined first
    lappend trim_rows [list $left $right]
    set limit [expr {max($limit, [dict get $left width])}]
}

# trim drivers: tp from trimb on the ip side, tn from trim on the in side
set pdrive_left {}
set ndrive_left {}
set pdrive_right {}
set ndrive_right {}
foreach bit {5 4 3 2 1 0} {
    set fingers [lindex $trim_drive_fingers $bit]
    set wn [lindex $trim_drive_wn $bit]
    set wp [lindex $trim_drive_wp $bit]
    lappend pdrive_left [list trim_mpb$bit p 0.6 0.13 1 trimb$bit trim$bit vdd]
    lappend pdrive_left [list trim_mpdp$bit p $wp 0.13 $fingers tp$bit trimb$bit vdd]
    lappend ndrive_left [list trim_mnb$bit n 0.3 0.13 1 trimb$bit trim$bit vss]
    lappend ndrive_left [list trim_mndp$bit n $wn 0.13 $fingers tp$bit trimb$bit vss]
    lappend pdrive_right [list trim_mpdn$bit p $wp 0.13 $fingers tn$bit trim$bit vdd]
    lappend ndrive_right [list trim_mndn$bit n $wn 0.13 $fingers tn$bit trim$bit vss]
}
set wn [lindex $trim_drive_wn 0]
set wp [lindex $trim_drive_wp 0]
lappend pdrive_left {trim_mpbc p 0.6 0.13 1 calb cal vdd} \
    [list trim_mpdpf p $wp 0.13 1 tpf vdd vdd] [list trim_mpdpc p $wp 0.13 1 tpc vdd vdd]
lappend ndrive_left {trim_mnbc n 0.3 0.13 1 calb cal vss} \
    [list trim_mndpf n $wn 0.13 1 tpf vdd vss] [list trim_mndpc n $wn 0.13 1 tpc vdd vss]
lappend pdrive_right [list trim_mpdnf p $wp 0.13 1 tnf vss vdd] [list trim_mpdnc p $wp 0.13 1 tnc calb vdd]
lappend ndrive_right [list trim_mndnf n $wn 0.13 1 tnf vss vss] [list trim_mndnc n $wn 0.13 1 tnc calb vss]
set drive_left [concat [rows_of p vdd $pdrive_left $limit] [rows_of n vss $ndrive_left $limit]]
set drive_right [concat [rows_of p vdd $pdrive_right $limit] [rows_of n vss $ndrive_right $limit]]

# phase generator: each row holds the p and n halves of the same gates side by side
set phasegen {}
lappend phasegen [list [segment p vdd {
    {phase_mpck p 2 0.13 1 clkb clk vdd}
    {phase_mpen p 1 0.13 1 vdd comp_en enb}
    {phase_mpga p 2 0.13 1 xg clk vdd}
    {phase_mpgb p 2 0.13 1 g enb xg}
    {phase_mpab p 1.5 0.13 2 ampb g vdd}
    {phase_mpa p 2 0.13 1 vdd ampb amp}
}] [segment n vss {
    {phase_mna n 1 0.13 1 amp ampb vss}
    {phase_mnab n 1.5 0.13 1 vss g ampb}
    {phase_mngb n 1 0.13 1 g enb vss}
    {phase_mnga n 1 0.13 1 vss clk g}
    {phase_mnen n 0.5 0.13 1 enb comp_en vss}
    {phase_mnck n 1 0.13 1 vss clk clkb}
}]]
lappend phasegen [list [segment p vdd {
    {phase_mpc1a p 0.5 0.13 1 xclr ampb vdd}
    {phase_mpc1b p 0.5 0.13 1 vdd gdb xclr}
    {phase_mpc2b p 0.5 0.13 1 clr xclr vdd}
    {phase_mpc2a p 0.5 0.13 1 vdd comp_en clr}
    {phase_mpc3 p 1 0.13 1 clrb clr vdd}
}] [segment n vss {
    {phase_mnc3 n 0.5 0.5 1 clrb clr vss}
    {phase_mnc2a n 0.5 0.13 1 clr comp_en xc2}
    {phase_mnc2b n 0.5 0.13 1 xc2 xclr vss}
    {phase_mnc1a n 0.5 0.8 1 xclr ampb xc1}
    {phase_mnc1b n 0.5 0.8 1 xc1 gdb vss}
}]]
lappend phasegen [list [segment p vdd {
    {phase_mplb p 2 0.13 2 xl gdb lat}
    {phase_mpla p 2 0.13 2 xl ampb vdd}
    {phase_mpd2 p 1 0.13 1 gd gdb vdd}
}] [segment n vss {
    {phase_mnd2 n 0.5 0.13 1 vss gdb gd}
    {phase_mnla n 2 0.13 1 lat ampb vss}
    {phase_mnlb n 2 0.13 1 vss gdb lat}
}]]

# floorplan, top to bottom: each row holds segments left of the axis, across it and right of it;
# the phase generator on top, then the bias band, the tail, the pair, the trim capacitors right
# below the pair's drains, the latch and the trim drivers
set floorplan {}
foreach row $phasegen { lappend floorplan [list {} $row {}] }
set band_row [llength $floorplan]
lappend floorplan {{} {} {}}
lappend floorplan [list [list $delay_n $delay_p] [list $tail] {}]
set pair_row [llength $floorplan]
lappend floorplan [list {} [list $pair] {}]
foreach row $trim_rows { lappend floorplan [list [lrange $row 0 0] {} [lrange $row 1 1]] }
lappend floorplan [list {} [list $latch_inputs] {}]
lappend floorplan [list [list $equalizer_pull_down] [list $equalizer] [list $equalizer_pull_up]]
lappend floorplan [list {} [list $latch_n] {}]
lappend floorplan [list {} [list $latch_p] {}]
lappend floorplan {{} {} {}}
for {set i 0} {$i < max([llength $drive_left], [llength $drive_right])} {incr i} {
    lappend floorplan [list [lrange $drive_left $i $i] {} [lrange $drive_right $i $i]]
}
set row_count [llength $floorplan]

proc group_width {group} {
    global column_gap
    set width [expr {-$column_gap}]
    foreach segment $group { set width [expr {$width + [dict get $segment width] + $column_gap}] }
    return $width
}

# placement in x
set placed {}
set segments {}
set spots [dict create]
set port_at [dict create]
set terminals {}
set bridges {}
set row 0
foreach groups $floorplan {
    lassign $groups left centre right
    if {[llength $centre]} {
        set x0 [expr {-[group_width $centre] / 2}]
        set inner [expr {-$x0 + $column_gap}]
    } else {
        set x0 0
        set inner [expr {$column_gap / 2}]
    }
    set starts [list [expr {-$inner - [group_width $left]}] $x0 $inner]
    foreach group [list $left $centre $right] x0 $starts {
        foreach segment $group {
            set x0 [snap $x0]
            dict set segment x0 $x0
            dict set segment row $row
            foreach x [list [expr {$x0 + 0.3}] [expr {$x0 + [dict get $segment width] - 0.3}]] {
                lappend terminals [list [dict get $segment bulk] $x 0.8 $row up pad]
            }
            set joined [expr {[dict exists $segment joined] ? [dict get $segment joined] : ""}]
            set devices [dict get $segment devices]
            set x [expr {$x0 + 0.6}]
            set fingers {}
            foreach device $devices {
                lassign $device name type w l nf drain gate source
                set info [measure $type $w $l $nf]
                set step [dict get $info step]
                set first [expr {$x + 0.15}]
                set foot [expr {min(-0.5, [lindex [dict get $info bbox] 1] - [dict get $info gate_y] + 0.5)}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set net [expr {$i % 2 ? $source : $drain}]
                    lappend terminals [list $net [expr {$first + $i * $step}] $foot $row down diffusion]
                }
                for {set g 0} {$g < $nf} {incr g} { lappend fingers [expr {$first + ($g + 0.5) * $step}] }
                if {$joined eq ""} {
                    foreach g [lsort -unique [list [expr {($nf - 1) / 2}] [expr {$nf / 2}]]] {
                        lappend terminals [list $gate [expr {$first + ($g + 0.5) * $step}] 0.05 $row up pad]
                    }
                }
                lappend placed [list $name $info [expr {$first - [dict get $info first]}] $row]
                set x [expr {$x + [width_of $device] + $gap}]
            }
            if {$joined ne ""} {
                set gate [lindex $devices 0 6]
                lappend terminals [list $gate [lindex $fingers [expr {$joined eq "first" ? 0 : "end"}]] 0.05 $row up pad]
                lappend bridges [list $row [lindex $fingers 0] [lindex $fingers end]]
            }
            lappend segments $segment
            set x0 [expr {$x0 + [dict get $segment width] + $column_gap}]
        }
    }
    incr row
}

# bias resistor in straight pieces and the capacitor, terminals on metal2 at the band's foot
set resistor_length [expr {double($bias_resistor_l) / $resistor_pieces}]
set resistor_pitch 1.2
set last [expr {$resistor_pieces - 1}]
set resistor_x [expr {-1.0 - $last * $resistor_pitch}]
set capacitor_x 4.5
set band_top [expr {max(8.2, 1.2 + $resistor_length + 0.6)}]
lappend terminals [list ampb $capacitor_x 0 $band_row down stack] [list tg [expr {$capacitor_x - 2.6}] 0 $band_row down stack]
lappend terminals [list nref $resistor_x 0 $band_row down stack] \
    [list tg [expr {$resistor_x + $last * $resistor_pitch}] 0 $band_row down stack]

# rows: vertical extent around the gate line
set row_top [lrepeat $row_count 1.3]
set row_bottom [lrepeat $row_count -0.8]
lset row_top $band_row $band_top
foreach item $placed {
    lassign $item name info dx row
    set gate_y [dict get $info gate_y]
    set low [expr {[lindex [dict get $info bbox] 1] - $gate_y}]
    lset row_bottom $row [expr {min([lindex $row_bottom $row], $low)}]
}

# spans of each net in each channel
set spans [dict create]
foreach terminal $terminals {
    lassign $terminal net x y row way
    set key [list [expr {2 * $row + ($way eq "down")}] $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
    dict lappend spots $net $x
}

# spines on metal4 for nets that reach more than one channel, inside every span of the net where
# possible; a mirrored pair takes mirrored places, ip and in keep a clear place on each side, and a
# net that passes the pair's row gets a second spine at the mirrored place, so that it couples
# equally into ip and in
set mirrored [dict create]
foreach {left right} {ip in inp inn lp ln sp sn outp outn hqn hqp xhp xhn xhpb xhnb tpf tnf tpc tnc
        tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5} {
    dict set mirrored $left $right
    dict set mirrored $right $left
}
set reaches [dict create]
dict for {key span} $spans {
    lassign $key channel net
    dict lappend reaches $net $channel
}
proc channel_range {net} {
    global reaches
    set used [lsort -integer [dict get $reaches $net]]
    return [list [lindex $used 0] [lindex $used end]]
}
proc free {x range clear} {
    global taken pitch
    lassign $range low high
    foreach other $taken {
        lassign $other ox olow ohigh oclear
        if {abs($ox - $x) < max($clear, $oclear) - 0.01 && $low <= $ohigh + 1 && $high >= $olow - 1} { return 0 }
    }
    return 1
}
set pair_channel [expr {2 * $pair_row}]
set spines [dict create]
set taken {}
foreach x [list $capacitor_x [expr {$capacitor_x - 2.6}]] {
    lappend taken [list $x [expr {2 * $band_row}] [expr {2 * $band_row + 1}] $pitch]
}
set order [lsort [dict keys $reaches]]
set order [concat {ip in} [lsearch -all -inline -not -regexp $order {^(ip|in)$}]]
foreach net $order {
    if {[dict exists $spines $net] || [llength [lsort -unique [dict get $reaches $net]]] < 2} { continue }
    set xs [lsort -real [dict get $spots $net]]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set lo -1e9
    set hi 1e9
    foreach channel [dict get $reaches $net] {
        lassign [dict get $spans [list $channel $net]] a b
        set lo [expr {max($lo, $a)}]
        set hi [expr {min($hi, $b)}]
    }
    if {$lo <= $hi} { set target [expr {min(max($target, $lo), $hi)}] }
    set range [channel_range $net]
    set twin ""
    if {[dict exists $mirrored $net] && [dict exists $reaches [dict get $mirrored $net]]} {
        set twin [dict get $mirrored $net]
        set twin_range [channel_range $twin]
    } elseif {$net ni {cs} && [lindex $range 0] < $pair_channel && [lindex $range 1] > $pair_channel + 1} {
        set twin $net
        set twin_range $range
    }
    set clear [expr {$net in {ip in} || $net eq $twin ? 2 * $pitch : $pitch}]
    for {set k 0} {1} {incr k} {
        set x [snap [expr {$target + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $pitch}]]
        if {![free $x $range $clear]} { continue }
        if {$twin eq ""} { break }
        if {abs($x) >= $clear / 2 && [free [expr {-$x}] $twin_range $clear]} { break }
    }
    lappend taken [list $x {*}$range $clear]
    dict lappend spines $net $x
    if {$twin ne ""} {
        lappend taken [list [expr {-$x}] {*}$twin_range $clear]
        dict lappend spines $twin [expr {-$x}]
    }
}

# tracks on metal3: spans reach their spine and are at least a via pitch long
dict for {key span} $spans {
    lassign $key channel net
    lassign $span a b
    if {[dict exists $spines $net]} {
        set a [tcl::mathfunc::min $a {*}[dict get $spines $net]]
        set b [tcl::mathfunc::max $b {*}[dict get $spines $net]]
    }
    set short [expr {max(0, 0.6 - ($b - $a)) / 2}]
    dict set spans $key [list [expr {$a - $short}] [expr {$b + $short}]]
}

# track packing, first fit: a mirrored pair takes one track when its spans are apart, else two
# neighbouring tracks whose order alternates from one use to the next, between two shield tracks of
# cs, vss or vdd, and the stubs of both run to the outer one, so that the two see the same
# neighbours; the latch decides wrongly at ff_hot on 0.15 fF of difference. The pair's source goes
# first, then the quiet nets with a clear track on each side, because their few femtofarads set
# the integration, the window and the tail's start
set quiet {ip in vd tg}
proc fits {taken span} {
    lassign $span a b
    foreach other $taken {
        lassign $other c d
        if {$a < $d + 0.8 && $c < $b + 0.8} { return 0 }
    }
    return 1
}
set units {}
dict for {key span} $spans {
    lassign $key channel net
    set twin [expr {[dict exists $mirrored $net] ? [dict get $mirrored $net] : ""}]
    if {$twin ne "" && [dict exists $spans [list $channel $twin]]} {
        if {[string compare $net $twin] > 0} { continue }
        set rank [expr {$net in $quiet ? 0 : 2}]
        set left [expr {min([lindex $span 0], [lindex [dict get $spans [list $channel $twin]] 0])}]
        lappend units [list $rank $left $channel $net $twin]
    } else {
        lappend units [list [expr {$net eq "cs" ? -1 : ($net in $quiet ? 0 : 3)}] [lindex $span 0] $channel $net ""]
    }
}
set units [lsort -integer -index 0 [lsort -real -index 1 $units]]
set track_of [dict create]
set deepest [dict create]
set shields {}
set track_count [lrepeat [expr {2 * $row_count}] 0]
foreach unit $units {
    lassign $unit rank left channel net twin
    if {![info exists filled($channel)]} { set filled($channel) {} }
    set span [dict get $spans [list $channel $net]]
    if {$twin eq ""} {
        set layers [list [list $span]]
        set names [list $net]
        if {$rank == 0} {
            set layers [list [list $span] [list $span] [list $span]]
            set names [list {} $net {}]
        }
    } else {
        set other [dict get $spans [list $channel $twin]]
        if {[lindex $span 0] >= [lindex $other 1] + 0.8 || [lindex $other 0] >= [lindex $span 1] + 0.8} {
            set layers [list [list $span $other]]
            set names [list [list $net $twin]]
        } elseif {[incr turns($net)] % 2} {
            set layers [list [list $span] [list $other]]
            set names [list $net $twin]
        } else {
            set layers [list [list $other] [list $span]]
            set names [list $twin $net]
        }
        set both [list [expr {min([lindex $span 0], [lindex $other 0])}] [expr {max([lindex $span 1], [lindex $other 1])}]]
        set shield ""
        if {[llength $names] == 2} {
            set guard $both
            foreach candidate {cs vss vdd} {
                if {$shield eq "" && [dict exists $spans [list $channel $candidate]]} {
                    set shield $candidate
                    lassign [dict get $spans [list $channel $shield]] a b
                    set guard [list [expr {min($a, [lindex $both 0])}] [expr {max($b, [lindex $both 1])}]]
                }
            }
            set layers [list [list $guard] {*}$layers [list $guard]]
            set names [list {} {*}$names {}]
        }
    }
    set need [llength $layers]
    for {set track 0} {1} {incr track} {
        while {[llength $filled($channel)] < $track + $need} { lappend filled($channel) {} }
        set ok 1
        for {set i 0} {$i < $need} {incr i} {
            foreach piece [lindex $layers $i] {
                if {![fits [lindex $filled($channel) [expr {$track + $i}]] $piece]} { set ok 0 }
            }
        }
        if {$ok} { break }
    }
    for {set i 0} {$i < $need} {incr i} {
        set k [expr {$track + $i}]
        lset filled($channel) $k [concat [lindex $filled($channel) $k] [lindex $layers $i]]
        foreach one [lindex $names $i] { dict set track_of [list $channel $one] $k }
    }
    if {$need == 4} {
        foreach one [list $net $twin] { dict set deepest [list $channel $one] [expr {$track + 2}] }
        if {$shield ne ""} {
            lappend shields [list $channel $track $guard $shield] [list $channel [expr {$track + 3}] $guard $shield]
        }
    }
        lset track_count $channel [llength $filled($channel)]
}

# rows and channels in y, from the top down
set cursor 0
set gate_line {}
set track_y [dict create]
for {set row 0} {$row < $row_count} {incr row} {
    set above [lindex $track_count [expr {2 * $row}]]
    set below [lindex $track_count [expr {2 * $row + 1}]]
    set floor [expr {$cursor - $above * $pitch}]
    for {set k 0} {$k < $above} {incr k} { dict set track_y [expr {2 * $row}] $k [expr {$floor + 0.3 + $k * $pitch}] }
    set y [snap [expr {$floor - 0.4 - [lindex $row_top $row]}]]
    lappend gate_line $y
    set ceiling [expr {$y + [lindex $row_bottom $row] - 0.4}]
    for {set k 0} {$k < $below} {incr k} { dict set track_y [expr {2 * $row + 1}] $k [expr {$ceiling - 0.3 - $k * $pitch}] }
    set cursor [expr {$ceiling - $below * $pitch - 0.4}]
}

# devices
foreach item $placed {
    lassign $item name info dx row
    set bbox [dict get $info bbox]
    set dy [expr {[lindex $gate_line $row] - [dict get $info gate_y]}]
    box values [snap [expr {[lindex $bbox 0] + $dx}]] [snap [expr {[lindex $bbox 1] + $dy}]] \
        [snap [expr {[lindex $bbox 0] + $dx}]] [snap [expr {[lindex $bbox 1] + $dy}]]
    getcell [dict get $info name]
    identify $name
}

# ties along the top of each segment, and the n-wells
foreach segment $segments {
    set x0 [dict get $segment x0]
    set x1 [expr {$x0 + [dict get $segment width]}]
    set row [dict get $segment row]
    set y [expr {[lindex $gate_line $row] + 0.8}]
    if {[dict get $segment type] eq "p"} {
        lassign {nsd nsc} diffusion contact
        rect nwell [expr {$x0 - 0.3}] [expr {[lindex $gate_line $row] + [lindex $row_bottom $row] + 0.1}] \
            [expr {$x1 + 0.3}] [expr {$y + 0.5}]
    } else {
        lassign {psd psc} diffusion contact
    }
    rect $diffusion [expr {$x0 + 0.1}] [expr {$y - 0.15}] [expr {$x1 - 0.1}] [expr {$y + 0.15}]
    rect $contact [expr {$x0 + 0.17}] [expr {$y - 0.08}] [expr {$x1 - 0.17}] [expr {$y + 0.08}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.1}]
}

# capacitor: top plate up through TopMetal1, bottom plate by a metal5 tab
set base [lindex $gate_line $band_row]
set centre_y [expr {$base + 4.5}]
set cell [magic::gencell_makecell sg13g2::cap_cmim w 6 l 6]
load core
box values [snap [expr {$capacitor_x - 3.6}]] [snap [expr {$centre_y - 3.6}]] \
    [snap [expr {$capacitor_x - 3.6}]] [snap [expr {$centre_y - 3.6}]]
getcell $cell
identify comp_xck
rect m6 [expr {$capacitor_x - 0.82}] [expr {$base - 0.7}] [expr {$capacitor_x + 0.82}] $centre_y
rect via5 [expr {$capacitor_x - 0.31}] [expr {$base - 0.31}] [expr {$capacitor_x + 0.31}] [expr {$base + 0.31}]
set tab [expr {$capacitor_x - 2.6}]
rect m5 [expr {$tab - 0.3}] [expr {$base - 0.3}] [expr {$tab + 0.3}] [expr {$centre_y - 3.0}]
foreach x [list $capacitor_x $tab] { stack $x $base m5 }

# resistor pieces in series, joined on metal2 at alternate ends
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $resistor_length bar 0 guard 0]
load core
set end [expr {$resistor_length / 2 + 0.28}]
set middle [expr {$base + 0.6 + $end}]
for {set i 0} {$i < $resistor_pieces} {incr i} {
    set x [expr {$resistor_x + $i * $resistor_pitch}]
    box values [snap $x] [snap $middle] [snap $x] [snap $middle]
    load $cell
    select top cell
    lassign [box values] bx1 by1
    load core
    box values [snap [expr {$x + $bx1}]] [snap [expr {$middle + $by1}]] [snap [expr {$x + $bx1}]] [snap [expr {$middle + $by1}]]
    getcell $cell
    identify comp_r1_$i
    if {$i < $last} {
        set y [expr {$i % 2 ? $middle - $end : $middle + $end}]
        rect m2 $x [expr {$y - 0.15}] [expr {$x + $resistor_pitch}] [expr {$y + 0.15}]
    }
}

# Magic writes no EXTBlock for rppd, so it is given as a mask hint over the pieces, as wide as their pSD
set hint [lmap v [list [expr {$resistor_x - 0.55}] [expr {$middle - $end - 0.5}] \
    [expr {$resistor_x + $last * $resistor_pitch + 0.55}] [expr {$middle + $end + 0.5}]] { snap $v }]
property MASKHINTS_EXTBLOCK $hint
foreach x [list $resistor_x [expr {$resistor_x + $last * $resistor_pitch}]] {
    rect m2 [expr {$x - 0.1}] $base [expr {$x + 0.1}] [expr {$middle - $end}]
}

# gates of each trim row joined on metal1 along the generators' gate straps
foreach bridge $bridges {
    lassign $bridge row a b
    set y [lindex $gate_line $row]
    rect m1 [expr {$a - 0.2}] [expr {$y - 0.08}] [expr {$b + 0.2}] [expr {$y + 0.08}]
}

# stubs on metal2 from each terminal to its track
foreach terminal $terminals {
    lassign $terminal net x y row way kind
    set channel [expr {2 * $row + ($way eq "down")}]
    set y [expr {[lindex $gate_line $row] + $y}]
    set track [dict get $track_y $channel [dict get $track_of [list $channel $net]]]
    set stub_end $track
    if {[dict exists $deepest [list $channel $net]]} { set stub_end [dict get $track_y $channel [dict get $deepest [list $channel $net]]] }
    if {$kind ne "stack"} { via via1 $x $y }
    if {$kind eq "diffusion"} { rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.2}] }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $stub_end)}] [expr {$x + 0.1}] [expr {max($y, $stub_end)}]
    via via2 $x $track v h
}

# tracks on metal3, spines on metal4
set reach [dict create]
dict for {key span} $spans {
    lassign $key channel net
    lassign $span a b
    set y [dict get $track_y $channel [dict get $track_of $key]]
    rect m3 [expr {$a - 0.1}] [expr {$y - 0.1}] [expr {$b + 0.1}] [expr {$y + 0.1}]
    if {[dict exists $spines $net]} {
        foreach x [dict get $spines $net] { via via3 $x $y h v }
        dict lappend reach $net $y
    }
    if {![dict exists $port_at $net]} { dict set port_at $net [list $a $y] }
}
foreach shield $shields {
    lassign $shield channel k span net
    lassign $span a b
    set y [dict get $track_y $channel $k]
    rect m3 [expr {$a - 0.1}] [expr {$y - 0.1}] [expr {$b + 0.1}] [expr {$y + 0.1}]
    foreach x [dict get $spines $net] { via via3 $x $y h v }
    dict lappend reach $net $y
}
dict for {net ys} $reach {
    foreach x [dict get $spines $net] {
        rect m4 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
    }
}

# ports
foreach port {inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss} {
    lassign [dict get $port_at $port] x y
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $port c metal3
}

select top cell
puts "core: [box values]"
save core
writeall force
gds write core
quit -noprompt
