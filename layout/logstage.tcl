set gds build/gds/logstage.gds

units internal
drc off
snap internal
proc um {value} { return [expr {round($value * 200)}] }

proc area {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via of the given cut-area size, with 0.05 um of both metals around it
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc pad {layer x y {size 0.2}} {
    global via_metals
    set half [expr {$size / 2.0 + 0.05}]
    foreach metal $via_metals($layer) {
        area $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2.0}]
    area $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generated devices, measured once with their labels and placed without them
proc kind {name type args} {
    global shape
    set probe [magic::gencell_makecell sg13g2::$type {*}$args guard 1 doports 1]
    load $probe
    select top cell
    lassign [box values] x1 y1 x2 y2
    set nf [dict get $args nf]
    set strips {}
    set gates {}
    if {$nf == 1} {
        foreach label {D S} {
            findlabel $label
            lappend strips [expr {[lindex [box values] 0] / 200.0}]
        }
        findlabel G
        lappend gates [expr {[lindex [box values] 0] / 200.0}]
    } else {
        findlabel D0
        set first [lindex [box values] 0]
        findlabel S1
        set pitch [expr {[lindex [box values] 0] - $first}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {($first + $k * $pitch) / 200.0}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            findlabel G$k
            lappend gates [expr {[lindex [box values] 0] / 200.0}]
        }
    }
    set gate_y [expr {[lindex [box values] 1] / 200.0}]
    findlabel B
    set ring_y [expr {[lindex [box values] 1] / 200.0}]
    set cell [magic::gencell_makecell sg13g2::$type {*}$args guard 1 doports 0]
    set shape($name) [dict create cell $cell nf $nf strips $strips gates $gates gate_y $gate_y \
        ring_y $ring_y half_x [expr {$x2 / 200.0}] half_y [expr {$y2 / 200.0}] \
        long [expr {[dict get $args w] < 1}]]
}

kind half sg13_lv_pmos w 12.5 l 1 nf 4
kind pair sg13_lv_nmos w 5 l 4 nf 2
kind n41 sg13_lv_nmos w 4 l 1 nf 1
kind p41 sg13_lv_pmos w 4 l 1 nf 1
kind p42 sg13_lv_pmos w 4 l 2 nf 1
kind punit sg13_lv_pmos w 0.65 l 130 nf 1
kind mpcb sg13_lv_pmos w 0.46 l 62 nf 1
kind nunit sg13_lv_nmos w 0.25 l 40 nf 1
kind sink sg13_lv_nmos w 0.15 l 130 nf 1 gate_to_polycont 0.3
kind mncb sg13_lv_nmos w 0.15 l 100 nf 1 gate_to_polycont 0.3

load logstage
units internal
box 0 0 0 0

# two device columns with the nets between them: every terminal is a metal3 jog at its own
# height to its net's metal4 spine on its side, and the two spines of a net are joined by a
# metal3 bar above the devices; every device has its own guard ring, so each nmos has a
# substrate tie within a micron
set nets {vss vdd ibias nbias ncasc pcasc fold_p fold_n tail tail_source sink_p sink_n
          cmfb tail_logp tail_logn vcm logp logn inx iny}
set spine_pitch 0.8
set spine_first 1.0
set index 0
foreach net $nets {
    set spine_x($net) [expr {$spine_first + $index * $spine_pitch}]
    incr index
}
set column_edge [expr {$spine_first + [llength $nets] * $spine_pitch + 1.5}]

# place one device with its near edge on the column edge; side is +1 on the left, -1 on the right
proc put {kind side y} {
    global shape column_edge
    set s $shape($kind)
    set cx [expr {-$side * ($column_edge + [dict get $s half_x])}]
    set x0 [expr {$cx - [dict get $s half_x]}]
    set y0 [expr {$y - [dict get $s half_y]}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    getcell [dict get $s cell]
    lassign [box values] px1 py1 px2 py2
    move [expr {[um $x0] - $px1}] [expr {[um $y0] - $py1}]
    lassign [box values] px1 py1 px2 py2
    set cx [expr {($px1 + $px2) / 400.0}]
    set cy [expr {($py1 + $py2) / 400.0}]
    return [dict create kind $kind side $side cx $cx cy $cy]
}

# jog ends, gathered per side, height and net
proc hook {device net x y} {
    global jogs
    set key [list [dict get $device side] $y $net]
    lappend jogs($key) $x
}

# strips and gates of a placed device
proc strip_x {device k} {
    global shape
    set s $shape([dict get $device kind])
    set x [lindex [dict get $s strips] $k]
    return [expr {[dict get $device cx] + $x}]
}

proc near_strip {device} {
    global shape
    set s $shape([dict get $device kind])
    if {[dict get $device side] > 0} { return [dict get $s nf] } else { return 0 }
}

proc far_strip {device} {
    global shape
    set s $shape([dict get $device kind])
    if {[dict get $device side] > 0} { return 0 } else { return [dict get $s nf] }
}

proc gates {device net} {
    global shape
    set s $shape([dict get $device kind])
    set y [expr {[dict get $device cy] + [dict get $s gate_y]}]
    if {[dict get $s long]} {
        # one via near the spine end of the long gate contact, a little above it
        set x [expr {[strip_x $device [near_strip $device]] - [dict get $device side] * 1.0}]
        set y [expr {$y + 0.1}]
        pad via2 $x $y
        hook $device $net $x $y
    } else {
        foreach x [dict get $s gates] {
            set x [expr {[dict get $device cx] + $x}]
            pad via2 $x $y
            hook $device $net $x $y
        }
    }
}

# a strip reached at height dy above the device centre, straight on a wide device
proc strip {device k net dy} {
    set x [strip_x $device $k]
    set y [expr {[dict get $device cy] + $dy}]
    pad via2 $x $y
    hook $device $net $x $y
}

# an end strip of a narrow device, bridged outwards on metal2 to clear the gate contacts
proc end_strip {device k net dy} {
    set x [strip_x $device $k]
    set out [expr {$k == 0 ? -1 : 1}]
    set xo [expr {$x + $out * 0.51}]
    set yc [dict get $device cy]
    set y [expr {$yc + $dy}]
    area metal2 [expr {min($x, $xo + $out * 0.15)}] [expr {$yc - 0.1}] \
        [expr {max($x, $xo + $out * 0.15)}] [expr {$yc + 0.1}]
    area metal2 [expr {$xo - 0.15}] [expr {min($yc, $y) - 0.1}] [expr {$xo + 0.15}] [expr {max($yc, $y) + 0.1}]
    # the generator leaves too little metal1 on a narrow strip
    area metal1 [expr {min($x, $x + $out * 0.24)}] [expr {$yc - 0.15}] \
        [expr {max($x, $x + $out * 0.24)}] [expr {$yc + 0.15}]
    pad via2 $xo $y
    hook $device $net $xo $y
}

# the guard ring of a narrow device joined to its near end strip on metal1
proc tie_narrow {device} {
    set k [near_strip $device]
    set x [strip_x $device $k]
    set out [expr {$k == 0 ? -1 : 1}]
    set yc [dict get $device cy]
    area metal1 [expr {min($x, $x + $out * 0.55)}] [expr {$yc - 0.13}] [expr {max($x, $x + $out * 0.55)}] [expr {$yc + 0.13}]
}

# the guard ring joined to the near end strip at height dy
proc tie {device dy} {
    set k [near_strip $device]
    set x [strip_x $device $k]
    set out [expr {$k == 0 ? -1 : 1}]
    set xr [expr {$x + $out * 0.51}]
    set y [expr {[dict get $device cy] + $dy}]
    area metal2 [expr {min($x, $xr)}] [expr {$y - 0.1}] [expr {max($x, $xr)}] [expr {$y + 0.1}]
    pad via1 $xr $y
}

# the guard ring on its own net, reached at the middle of its lower side
proc ring {device net} {
    global shape
    set s $shape([dict get $device kind])
    set x [dict get $device cx]
    set y [expr {[dict get $device cy] + [dict get $s ring_y] - 0.15}]
    pad via1 $x $y
    pad via2 $x $y
    area metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    hook $device $net $x $y
}

# a one-finger device: near and far strip, gate, and its ring tied to the near strip or to a net
proc mos {kind side y near far gate bulk} {
    global shape
    set device [put $kind $side $y]
    if {[dict get $shape($kind) long]} {
        end_strip $device [near_strip $device] $near -0.15
        end_strip $device [far_strip $device] $far -0.7
        if {$bulk eq $near} { tie_narrow $device }
    } else {
        strip $device [near_strip $device] $near -1.0
        strip $device [far_strip $device] $far 1.0
        if {$bulk eq $near} { tie $device -1.0 }
    }
    gates $device $gate
    if {$bulk ne $near} { ring $device $bulk }
}

# a multi-finger device: end strips (and every second one) on outer, the others on inner
proc fingers {kind side y outer inner gate bulk level} {
    global shape
    set device [put $kind $side $y]
    set nf [dict get $shape($kind) nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { strip $device $k $outer $level } else { strip $device $k $inner -$level }
    }
    gates $device $gate
    if {$bulk eq $outer} { tie $device $level } else { ring $device $bulk }
}

# rows from the bottom, a left and a right device at one height
set y 0.0
proc row {kind gap left right} {
    global y shape
    set h [expr {2 * [dict get $shape($kind) half_y]}]
    set yc [expr {$y + $h / 2.0}]
    if {[llength $left]} { {*}[lindex $left 0] $kind 1 $yc {*}[lrange $left 1 end] }
    if {[llength $right]} { {*}[lindex $right 0] $kind -1 $yc {*}[lrange $right 1 end] }
    set y [expr {$y + $h + $gap}]
}

# transdiodes: halves in a 2x2 common centroid (MX1 MY1 over MY2 MX2), each in its own well
# tied to its own source, sources on the outer strips and drains on the two inner ones
row half 1.5 {fingers iny vss logn iny 2.5} {fingers inx vss logp inx 2.5}
row half 2.0 {fingers inx vss logp inx 2.5} {fingers iny vss logn iny 2.5}

# input pair: each side split in two halves, crossed (M1a M2b over M2a M1b)
row pair 1.0 {fingers tail fold_n iny vss 1.2} {fingers tail fold_p inx vss 1.2}
row pair 2.0 {fingers tail fold_p inx vss 1.2} {fingers tail fold_n iny vss 1.2}

# nmos cascodes and tail cascode
row n41 1.0 {mos sink_p logp ncasc vss} {mos sink_n logn ncasc vss}
row n41 1.5 {mos tail_source tail ncasc vss} {}

# output sinks and the cmfb diode split in two, mirrored about the middle
row sink 0.0 {mos vss sink_p cmfb vss} {mos vss sink_n cmfb vss}
row sink 0.0 {mos vss cmfb cmfb vss} {mos vss cmfb cmfb vss}

# nmos bias units
row nunit 0.0 {mos vss nbias nbias vss} {mos vss pcasc nbias vss}
row nunit 0.0 {mos vss tail_source nbias vss} {}
row mncb 2.0 {mos vss ncasc ncasc vss} {}

# pmos cascodes
row p41 2.0 {mos fold_p logp pcasc vdd} {mos fold_n logn pcasc vdd}

# cmfb sense pairs, one well for each side on its tail
row p42 0.0 {mos tail_logp vss logp tail_logp} {mos tail_logn vss logn tail_logn}
row p42 2.0 {mos tail_logp cmfb vcm tail_logp} {mos tail_logn cmfb vcm tail_logn}

# pmos bias and folding sources, one vdd well; the 100 nA diode in eight units on the
# outside, the matched folding sources and cmfb tails mirrored about the middle
row mpcb 0.0 {mos vdd pcasc pcasc vdd} {}
row punit 0.0 {mos vdd ibias ibias vdd} {mos vdd ibias ibias vdd}
row punit 0.0 {mos vdd ibias ibias vdd} {mos vdd ibias ibias vdd}
row punit 0.0 {mos vdd tail_logp ibias vdd} {mos vdd tail_logn ibias vdd}
row punit 0.0 {mos vdd fold_p ibias vdd} {mos vdd fold_n ibias vdd}
row punit 0.0 {mos vdd nbias ibias vdd} {mos vdd ncasc ibias vdd}
row punit 0.0 {mos vdd ibias ibias vdd} {mos vdd ibias ibias vdd}
row punit 3.0 {mos vdd ibias ibias vdd} {mos vdd ibias ibias vdd}
set devices_top $y

# jogs on metal3 to the spines
foreach key [array names jogs] {
    lassign $key side y net
    set xs $jogs($key)
    set sx [expr {-$side * $spine_x($net)}]
    if {$side > 0} { set far [tcl::mathfunc::min {*}$xs] } else { set far [tcl::mathfunc::max {*}$xs] }
    area metal3 [expr {min($far, $sx) - 0.1}] [expr {$y - 0.1}] [expr {max($far, $sx) + 0.1}] [expr {$y + 0.1}]
    pad via3 $sx $y
    lappend spine_ys($net) $y
}

# bars join the two spines of each net above the devices
set index 0
foreach net $nets {
    set bar_y($net) [expr {$devices_top + $index * $spine_pitch}]
    set x $spine_x($net)
    area metal3 [expr {-$x - 0.15}] [expr {$bar_y($net) - 0.15}] [expr {$x + 0.15}] [expr {$bar_y($net) + 0.15}]
    pad via3 -$x $bar_y($net)
    pad via3 $x $bar_y($net)
    incr index
}
set bars_top [expr {$devices_top + [llength $nets] * $spine_pitch}]

# 5 pF plates in one row, logp on the left and logn on the right; the kit's generator
# clamps a cap_cmim to 30 um unless it is given wmax and lmax
set plate [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7 wmax 60 lmax 60 doports 0]
load $plate
select top cell
lassign [box values] px1 py1 px2 py2
set plate_size [expr {($px2 - $px1) / 200.0}]
load logstage
units internal
set caps_bottom [expr {$bars_top + 8.0}]
set plate_gap 3.0
foreach {name slot} {CLP2 -2 CLP1 -1 CLN1 0 CLN2 1} {
    set x0 [expr {$plate_gap / 2.0 + $slot * ($plate_size + $plate_gap)}]
    box [um $x0] [um $caps_bottom] [um $x0] [um $caps_bottom]
    getcell $plate
    lassign [box values] qx1 qy1 qx2 qy2
    set plate_box($name) [list [expr {$qx1 / 200.0}] [expr {$qy1 / 200.0}] [expr {$qx2 / 200.0}] [expr {$qy2 / 200.0}]]
}

# bottom plates on vss: metal5 across the gaps, via4 from the vss spines in the middle
lassign $plate_box(CLP2) ax1 ay1 ax2 ay2
lassign $plate_box(CLN2) bx1 by1 bx2 by2
area metal5 [expr {$ax2 - 0.5}] [expr {$ay1 + 5}] [expr {$bx1 + 0.5}] [expr {$ay2 - 5}]
area metal5 -2.5 [expr {$ay1 - 3.0}] 2.5 [expr {$ay1 + 6.0}]
set vss_x $spine_x(vss)
foreach x [list -$vss_x $vss_x] {
    area metal4 [expr {$x - 0.15}] $bar_y(vss) [expr {$x + 0.15}] [expr {$ay1 - 1.5}]
    pad via4 $x [expr {$ay1 - 2.0}] 0.4
}

# top plates: topmetal1 joins the two plates of a net and comes down from the inner one to a
# metal5 island over its spine
foreach {net outer inner dir} {logp CLP2 CLP1 -1 logn CLN2 CLN1 1} {
    lassign $plate_box($inner) x1 y1 x2 y2
    lassign $plate_box($outer) ox1 oy1 ox2 oy2
    area metal6 [expr {min($x1, $ox1) + 1.0}] [expr {$y1 + 0.4}] [expr {max($x2, $ox2) - 1.0}] [expr {$y2 - 0.4}]
    set sx [expr {$dir * $spine_x($net)}]
    set island_y [expr {$y1 - 4.0}]
    set tx [expr {$dir > 0 ? max($sx, $x1 + 3.0) : min($sx, $x2 - 3.0)}]
    area metal6 [expr {$tx - 1.0}] [expr {$island_y - 1.0}] [expr {$tx + 1.0}] [expr {$y1 + 5}]
    area metal5 [expr {min($sx, $tx) - 1.0}] [expr {$island_y - 1.0}] [expr {max($sx, $tx) + 1.0}] [expr {$island_y + 1.0}]
    area metal5 [expr {$tx - 0.7}] [expr {$island_y - 0.7}] [expr {$tx + 0.7}] [expr {$island_y + 0.7}]
    area via5 [expr {$tx - 0.5}] [expr {$island_y - 0.5}] [expr {$tx + 0.5}] [expr {$island_y + 0.5}]
    pad via4 $sx $island_y 0.4
    lappend spine_ys($net) $island_y
}

# spines on metal4
foreach net $nets {
    set ys [concat $spine_ys($net) [list $bar_y($net)]]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    foreach x [list -$spine_x($net) $spine_x($net)] {
        area metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }
}

# ports, labelled on the right spines at the bars
set order 0
foreach net {inx iny logp logn vcm ibias vdd vss} {
    incr order
    set x $spine_x($net)
    box [um [expr {$x - 0.1}]] [um [expr {$bar_y($net) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$bar_y($net) + 0.1}]]
    label $net c metal4
    port make $order
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "logstage: [expr {($x2 - $x1) / 200.0}] um by [expr {($y2 - $y1) / 200.0}] um"

drc on
drc catchup
drc check
drc catchup
set errors [drc listall why]
puts "logstage: magic drc, [llength $errors] kinds of error"
foreach {why boxes} $errors {
    puts "logstage: magic drc [llength $boxes] x $why"
    foreach b [lrange $boxes 0 2] { puts "    [lmap v $b {expr {$v / 200.0}}]" }
}
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
