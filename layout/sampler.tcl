# Magic would load a sampler.mag left in the working folder and draw over it, so run this in an empty one (make layout)

# bootstrap capacitors: the boost capacitor and the one that holds its bottom plate near ground
set boost_cap 16
set base_cap 10

# isolated p-well of the gate's guard device, outer size as in the schematic's isolbox (l across, w up)
set isolbox_l 6.0
set isolbox_w 6.5

set pitch 0.6
set gap 0.34
set column_gap 1.4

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
    goto [lindex $labels 1]
    set step [expr {[lindex [box values] 0] - $first}]
    load sampler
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

# segments: one well or substrate strip of devices with a tie along the top; margin keeps others away
proc segment {type bulk devices {margin 0}} {
    global gap
    set width [expr {1.2 - $gap}]
    foreach device $devices { set width [expr {$width + [width_of $device] + $gap}] }
    return [dict create type $type bulk $bulk devices $devices width $width margin $margin]
}

# mirror image of a segment about the axis: order reversed, odd-finger devices turned, p and n nets exchanged
set swaps {vinp vinn topp topn gate_p gate_n boost_p boost_n base_p base_n link_p link_n guard_p guard_n well_p well_n}
proc swap {net} {
    global swaps
    foreach {a b} $swaps {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    return $net
}
proc mirror {segment} {
    set devices {}
    foreach device [lreverse [dict get $segment devices]] {
        lassign $device name type w l nf drain gate source
        lassign [lmap net [list $drain $gate $source] { swap $net }] drain gate source
        if {$nf % 2} { lassign [list $source $drain] drain source }
        lappend devices [list ${name}m $type $w $l $nf $drain $gate $source]
    }
    return [segment [dict get $segment type] [swap [dict get $segment bulk]] $devices [dict get $segment margin]]
}

load sampler -silent

# switches of the p side with the top-plate dummies nearest the axis; beside each switch an off copy from the
# other input, drawn alike, so that an input step couples into both plates alike
set switch_p [segment p well_p {
    {sw_mp14 p 0.5 0.13 1 vinp hold well_p}
    {sw_mp10 p 1 0.13 1 vinp hold topp}
    {sw_mp12 p 0.5 0.13 1 topp track topp}
    {sw_mp45 p 1 0.13 1 topp vdd vinn}
}]
set switch_n [segment n vss {
    {sw_mn13 n 0.5 0.13 1 well_p gate_p vinp}
    {sw_mn9 n 0.9 0.13 2 vinp gate_p topp}
    {sw_mn11 n 0.9 0.13 1 topp hold topp}
    {sw_mn44 n 0.9 0.13 2 vinn vss topp}
}]

# well switch to vdd, link of the lift device, and the stacking devices
set well_pull [segment p vdd {
    {sw_mp15 p 2 0.13 2 well_p track vdd}
    {boot_mp22 p 0.5 0.13 1 vdd track link_p}
}]
set link [segment n vss {
    {boot_mn19 n 0.5 0.35 1 vinp gate_p base_p}
    {boot_mn20 n 0.5 0.13 1 base_p track link_p}
    {boot_mn21 n 0.5 0.13 1 link_p gate_p base_p}
}]

# recharge and lift devices, in the boosted well
set lift [segment p boost_p {
    {boot_mp17 p 2 0.13 2 boost_p gate_p vdd}
    {boot_mp18 p 2 0.13 1 gate_p link_p boost_p}
}]

# discharge path: the guard device in its isolated p-well, and the hold-side pull-downs
set guard [segment n guard_p {
    {boot_mn23 n 1.5 0.13 2 guard_p vdd gate_p}
}]
dict set guard margin [expr {($isolbox_l - [dict get $guard width]) / 2 + 0.8}]
set pull_down [segment n vss {
    {boot_mn24 n 1.5 0.13 2 vss hold guard_p}
    {boot_mn16 n 1.5 0.13 2 vss hold base_p}
}]

# shared: calibration short on the axis and the gate drivers
set short_n [segment n vss {
    {cal_mn41 n 2 0.13 3 topp short_on short_mid}
    {cal_mn42 n 2 0.13 3 short_mid short_on topn}
}]
set short_p [segment p vdd {
    {cal_mp43 p 2 0.13 2 topp short_off topn}
}]
set drive_n [segment n vss {
    {drv_mn1 n 3 0.13 1 hold sample vss}
    {drv_mn3 n 2 0.13 1 vss hold track}
    {drv_mn5 n 0.5 0.13 1 short_off cal vss}
    {drv_mn7 n 0.5 0.13 1 vss short_off short_on}
}]
set drive_p [segment p vdd {
    {drv_mp2 p 3 0.13 2 hold sample vdd}
    {drv_mp4 p 4 0.13 1 vdd hold track}
    {drv_mp6 p 1 0.13 1 short_off cal vdd}
    {drv_mp8 p 1 0.13 1 vdd short_off short_on}
}]

# floorplan, from the top-plate edge down to the input edge; the n side is the mirror image of the p side
set floorplan {}
foreach {left centre} [list \
    [list $switch_p $switch_n] [list $short_n $short_p] \
    [list $lift $link $well_pull] [list $drive_n] \
    [list $guard $pull_down] [list $drive_p] \
] {
    lappend floorplan [list $left $centre [lreverse [lmap segment $left { mirror $segment }]]]
}
set row_count [llength $floorplan]

proc group_width {group} {
    global column_gap
    set width [expr {-$column_gap}]
    foreach segment $group {
        set width [expr {$width + [dict get $segment width] + 2 * [dict get $segment margin] + $column_gap}]
    }
    return $width
}

# placement in x; the capacitors' column lies beyond the widest left group
set placed {}
set segments {}
set terminals {}
set outer 0
set row 0
foreach groups $floorplan {
    lassign $groups left centre right
    set x0 [expr {-[group_width $centre] / 2}]
    set inner [expr {max(-$x0 + $column_gap, 3.0)}]
    set starts [list [expr {-$inner - [group_width $left]}] $x0 $inner]
    set outer [expr {max($outer, $inner + [group_width $left])}]
    foreach group [list $left $centre $right] x0 $starts {
        foreach segment $group {
            set x0 [snap [expr {$x0 + [dict get $segment margin]}]]
            dict set segment x0 $x0
            dict set segment row $row
            foreach x [list [expr {$x0 + 0.3}] [expr {$x0 + [dict get $segment width] - 0.3}]] {
                lappend terminals [list [dict get $segment bulk] $x 0.8 $row up pad]
            }
            set x [expr {$x0 + 0.6}]
            foreach device [dict get $segment devices] {
                lassign $device name type w l nf drain gate source
                set info [measure $type $w $l $nf]
                set step [dict get $info step]
                set first [expr {$x + 0.15}]
                set foot [expr {min(-0.5, [lindex [dict get $info bbox] 1] - [dict get $info gate_y] + 0.5)}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set net [expr {$i % 2 ? $source : $drain}]
                    lappend terminals [list $net [expr {$first + $i * $step}] $foot $row down diffusion]
                }
                foreach g [lsort -unique [list [expr {($nf - 1) / 2}] [expr {$nf / 2}]]] {
                    lappend terminals [list $gate [expr {$first + ($g + 0.5) * $step}] 0.05 $row up pad]
                }
                lappend placed [list $name $info [expr {$first - [dict get $info first]}] $row]
                set x [expr {$x + [width_of $device] + $gap}]
            }
            lappend segments $segment
            set x0 [expr {$x0 + [dict get $segment width] + [dict get $segment margin] + $column_gap}]
        }
    }
    incr row
}

# rows: vertical extent around the gate line, more for the isolated well's ring
set row_top [lrepeat $row_count 1.3]
set row_bottom [lrepeat $row_count -0.8]
foreach item $placed {
    lassign $item name info dx row
    set gate_y [dict get $info gate_y]
    set low [expr {[lindex [dict get $info bbox] 1] - $gate_y}]
    lset row_bottom $row [expr {min([lindex $row_bottom $row], $low)}]
}
set isolbox_centre [dict create]
foreach segment $segments {
    if {[dict get $segment margin] > 0} {
        set row [dict get $segment row]
        lassign [lindex [dict get $segment devices] 0] name type w l nf
        set info [measure $type $w $l $nf]
        set centre [expr {([lindex [dict get $info bbox] 1] - [dict get $info gate_y] + 0.95) / 2}]
        dict set isolbox_centre $row $centre
        set middle [expr {[dict get $segment x0] + [dict get $segment width] / 2}]
        lappend terminals [list vdd [expr {$middle - $isolbox_l / 2 + 0.525}] [expr {$centre + $isolbox_w / 2 - 1.6}] $row up pad]
        lset row_top $row [expr {max([lindex $row_top $row], $centre + $isolbox_w / 2 + 0.3)}]
        lset row_bottom $row [expr {min([lindex $row_bottom $row], $centre - $isolbox_w / 2 - 0.3)}]
    }
}

# capacitor plates: a stack each in the inlet between the rows and the capacitors' column, with a stub to a
# channel next to it; a terminal holds its stack's index until the stack's height is chosen
set inlet [expr {-$outer - 0.45}]
set boost_y [expr {-$boost_cap / 2 - 0.6}]
set base_y [expr {$boost_y - $boost_cap / 2 - $base_cap / 2 - 2.2}]
set cap_terminals [list \
    [list vss [expr {$base_y - 3}] 2 $base_cap] [list base_p [expr {$base_y + 3}] 2 $base_cap] \
    [list base_p [expr {$boost_y - 6}] 1 $boost_cap] [list boost_p [expr {$boost_y + 6}] 1 $boost_cap]]
set k 0
foreach terminal $cap_terminals {
    lassign $terminal net y row
    set x [expr {$inlet - $k * 0.5}]
    lappend terminals [list $net $x $k $row down stack] [list [swap $net] [expr {-$x}] $k $row down stack]
    incr k
}

# spans of each net in each channel; channel 2 k lies above row k and 2 k + 1 below it
set spans [dict create]
set spots [dict create]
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

# spines on metal4 for nets that reach more than one channel, and for the plates and inputs, which run to
# their edges; a mirrored pair takes mirrored places
set reaches [dict create]
dict for {key span} $spans {
    lassign $key channel net
    dict lappend reaches $net $channel
}
proc free {x low high} {
    global taken pitch
    foreach other $taken {
        lassign $other ox olow ohigh
        if {abs($ox - $x) < $pitch - 0.01 && $low <= $ohigh + 1 && $high >= $olow - 1} { return 0 }
    }
    return 1
}
set edge_nets {topp topn vinp vinn}
set spines [dict create]
set taken {}
foreach net [concat $edge_nets [lsort [dict keys $reaches]]] {
    set used [lsort -integer -unique [dict get $reaches $net]]
    if {[dict exists $spines $net] || ([llength $used] < 2 && $net ni $edge_nets)} { continue }
    set low [lindex $used 0]
    set high [lindex $used end]
    if {$net in {topp topn}} { set low -1 }
    if {$net in {vinp vinn}} { set high [expr {2 * $row_count}] }
    set xs [lsort -real [dict get $spots $net]]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set twin [swap $net]
    for {set k 0} {1} {incr k} {
        set x [snap [expr {$target + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $pitch}]]
        if {![free $x $low $high]} { continue }
        if {$twin eq $net} { break }
        if {abs($x) >= $pitch && [free [expr {-$x}] $low $high]} { break }
    }
    lappend taken [list $x $low $high]
    dict lappend spines $net $x
    if {$twin ne $net} {
        lappend taken [list [expr {-$x}] $low $high]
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

# track packing, first fit, with a mirrored pair on one track; the plates go nearest their row and the
# inputs last, at least two tracks away, to keep each input off its plate
proc fits {taken span} {
    lassign $span a b
    foreach other $taken {
        lassign $other c d
        if {$a < $d + 0.8 && $c < $b + 0.8} { return 0 }
    }
    return 1
}
set rank {topp 0 topn 0 vinp 9 vinn 9}
set units {}
dict for {key span} $spans {
    lassign $key channel net
    set twin [swap $net]
    if {$twin ne $net && [dict exists $spans [list $channel $twin]] && [fits [list $span] [dict get $spans [list $channel $twin]]]} {
        if {[string compare $net $twin] > 0} { continue }
        set pieces [list $span [dict get $spans [list $channel $twin]]]
        set names [list $net $twin]
    } else {
        set pieces [list $span]
        set names [list $net]
    }
    set order [expr {[dict exists $rank $net] ? [dict get $rank $net] : 5}]
    lappend units [list $order [lindex $span 0] $channel $pieces $names]
}
set units [lsort -integer -index 0 [lsort -real -index 1 $units]]
set track_of [dict create]
set track_count [lrepeat [expr {2 * $row_count}] 0]
foreach unit $units {
    lassign $unit order left channel pieces names
    if {![info exists filled($channel)]} { set filled($channel) {} }
    set start 0
    if {$order == 9} { set start [expr {max([llength $filled($channel)], [dict exists $track_of [list $channel topp]] ? 2 : 0)}] }
    for {set track $start} {1} {incr track} {
        while {[llength $filled($channel)] <= $track} { lappend filled($channel) {} }
        set ok 1
        foreach piece $pieces {
            if {![fits [lindex $filled($channel) $track] $piece]} { set ok 0 }
        }
        if {$ok} { break }
    }
    lset filled($channel) $track [concat [lindex $filled($channel) $track] $pieces]
    foreach one $names { dict set track_of [list $channel $one] $track }
    lset track_count $channel [llength $filled($channel)]
}

# rows and channels in y, from the top down; the tracks of a channel count away from its row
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
set bottom_edge [expr {$cursor - 0.2}]

# each stack sits clear of the tracks that run through the inlet, at least a pad away from the others
set crossing {}
dict for {key span} $spans {
    lassign $span a b
    if {$a < -$outer || $b > $outer} { lappend crossing [dict get $track_y [lindex $key 0] [dict get $track_of $key]] }
}
set stack_y {}
foreach terminal $cap_terminals {
    lassign $terminal net preferred row size
    set centre [expr {$size == $boost_cap ? $boost_y : $base_y}]
    for {set step 0} {1} {incr step} {
        if {$step > 400} { error "no clear place for the stack of $net" }
        set y [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        if {abs($y - $centre) > $size / 2 - 0.5} { continue }
        set near [lmap other $crossing { expr {abs($other - $y) < 0.75} }]
        set close [lmap other $stack_y { expr {abs($other - $y) < 1.4} }]
        if {1 ni $near && 1 ni $close} { break }
    }
    lappend stack_y [snap $y]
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

# isolated p-well: buried n-layer under the guard's segment, closed by an n-well ring tied to vdd, as the
# kit's isolbox draws it
proc ring {a b c d inset width} {
    set p [expr {$a + $inset}]
    set q [expr {$b + $inset}]
    set r [expr {$c - $inset}]
    set s [expr {$d - $inset}]
    return [list [list $p $q $r [expr {$q + $width}]] [list $p [expr {$s - $width}] $r $s] \
        [list $p $q [expr {$p + $width}] $s] [list [expr {$r - $width}] $q $r $s]]
}
foreach segment $segments {
    if {[dict get $segment margin] == 0} { continue }
    set row [dict get $segment row]
    set middle [expr {[dict get $segment x0] + [dict get $segment width] / 2}]
    set base [expr {[lindex $gate_line $row] + [dict get $isolbox_centre $row]}]
    lassign [list [expr {$middle - $isolbox_l / 2}] [expr {$base - $isolbox_w / 2}] \
        [expr {$middle + $isolbox_l / 2}] [expr {$base + $isolbox_w / 2}]] a b c d
    rect dnwell [expr {$a + 0.4}] [expr {$b + 0.4}] [expr {$c - 0.4}] [expr {$d - 0.4}]
    foreach side [ring $a $b $c $d 0 1.05] { rect nwell {*}$side }
    foreach side [ring $a $b $c $d 0.24 0.57] {
        rect nsd {*}$side
        lassign $side p q r s
        rect m1 [expr {$p + 0.05}] [expr {$q + 0.05}] [expr {$r - 0.05}] [expr {$s - 0.05}]
    }
    foreach side [ring $a $b $c $d 0.445 0.16] {
        lassign $side p q r s
        if {$r - $p > $s - $q} { set p [expr {$p + 0.3}]; set r [expr {$r - 0.3}] } else { set q [expr {$q + 0.3}]; set s [expr {$s - 0.3}] }
        rect nsc $p $q $r $s
    }
}

# capacitors in the outer column, each plate strapped to its stack in the inlet
proc capacitor {side size centre_x centre_y name top bottom} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    load sampler
    set half [expr {$size / 2 + 0.6}]
    box values [snap [expr {$centre_x - $half}]] [snap [expr {$centre_y - $half}]] \
        [snap [expr {$centre_x - $half}]] [snap [expr {$centre_y - $half}]]
    getcell $cell
    identify $name
    lassign $top x y
    set end [expr {$x + $side * 0.82}]
    rect m6 [expr {min($centre_x, $end)}] [expr {$y - 0.82}] [expr {max($centre_x, $end)}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    stack $x $y m5
    lassign $bottom x y
    set edge [expr {$centre_x + $side * ($half - 0.5)}]
    rect m5 [expr {min($edge, $x)}] [expr {$y - 0.3}] [expr {max($edge, $x)}] [expr {$y + 0.3}]
    stack $x $y m5
}
set column [expr {$outer + 0.45 + 3 * 0.5 + 0.8 + $boost_cap / 2 + 0.6}]
foreach side {-1 1} suffix {p n} {
    set x [lmap k {0 1 2 3} { expr {$side * ($outer + 0.45 + $k * 0.5)} }]
    set y $stack_y
    capacitor [expr {-$side}] $boost_cap [expr {$side * $column}] $boost_y xc_boost_$suffix \
        [list [lindex $x 3] [lindex $y 3]] [list [lindex $x 2] [lindex $y 2]]
    capacitor [expr {-$side}] $base_cap [expr {$side * ($column - ($boost_cap - $base_cap) / 2)}] $base_y xc_base_$suffix \
        [list [lindex $x 1] [lindex $y 1]] [list [lindex $x 0] [lindex $y 0]]
}

# stubs on metal2 from each terminal to its track
foreach terminal $terminals {
    lassign $terminal net x y row way kind
    set channel [expr {2 * $row + ($way eq "down")}]
    set y [expr {$kind eq "stack" ? [lindex $stack_y $y] : [lindex $gate_line $row] + $y}]
    set track [dict get $track_y $channel [dict get $track_of [list $channel $net]]]
    if {$kind ne "stack"} { via via1 $x $y }
    if {$kind eq "diffusion"} { rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.2}] }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $track)}] [expr {$x + 0.1}] [expr {max($y, $track)}]
    via via2 $x $track v h
}

# tracks on metal3 with every net labelled, spines on metal4
set reach [dict create]
set port_at [dict create]
dict for {key span} $spans {
    lassign $key channel net
    lassign $span a b
    set y [dict get $track_y $channel [dict get $track_of $key]]
    rect m3 [expr {$a - 0.1}] [expr {$y - 0.1}] [expr {$b + 0.1}] [expr {$y + 0.1}]
    if {[dict exists $spines $net]} {
        foreach x [dict get $spines $net] { via via3 $x $y h v }
        dict lappend reach $net $y
    }
    if {![dict exists $port_at $net]} { dict set port_at $net [list [expr {($a + $b) / 2}] $y] }
}
dict for {net ys} $reach {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net in {topp topn}} { set high 0 }
    if {$net in {vinp vinn}} { set low $bottom_edge }
    foreach x [dict get $spines $net] {
        rect m4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        if {$net in $edge_nets} { dict set port_at $net [list $x [expr {$net in {topp topn} ? $high - 0.1 : $low + 0.1}]] }
    }
}

# ports at the edges on metal4, the rest on their tracks
foreach net [dict keys $port_at] {
    lassign [dict get $port_at $net] x y
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c [expr {$net in $edge_nets ? "metal4" : "metal3"}]
}

select top cell
puts "sampler: [box values]"
save sampler
writeall force
gds write sampler
quit -noprompt
