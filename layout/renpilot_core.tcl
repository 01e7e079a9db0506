# SIZES
# One line for each device kind of the core's cell files: kind, then w l nf for a MOS,
# w l for a cap_cmim, or w, total l and straight segments for an rppd. A device listed
# in split is drawn as nf single-finger devices of w/nf.
array set size {
    tail        {pmos 8    3    2}
    pair        {pmos 4    0.5  2}
    couple      {cap  9    9}
    shunt       {cap  14   14}
    pass        {pmos 1    0.5  1}
    coupler     {cap  5    5}
    gate_cap    {cap  6    6}
    gate_sw     {nmos 0.15 0.13 1}
    keeper_well {nmos 0.15 0.3  1}
    keeper_bias {nmos 0.3  0.3  1}
    reset       {nmos 0.15 0.5  1}
    mirror_n    {nmos 1.5  1.5  1}
    casc_n      {nmos 2    1    2}
    degen       {res  0.5  36   1}
    casc_p      {pmos 8    1    2}
    mirror_p    {pmos 2    1    1}
    reference   {pmos 6    3    2}
    bias_p      {pmos 2    3    1}
    bias_n      {nmos 1    1    1}
    bias_res    {res  0.5  310  8}
    bias_dp     {pmos 2    4    1}
    bias_cap    {cap  5    5}
}
set split {tail pair reference}
# Resistors are turned a quarter counterclockwise, so that they lie along the row.
set turned {degen bias_res}

# DRAWING RULES
set gap 2.0           ;# between neighbouring devices, NW.b1 between wells of two nets
set stack_gap 0.6     ;# between the guard rings of stacked resistors
set stack_shift 1.5   ;# keeps the stubs of a stacked resistor clear of those below
set pitch 0.5         ;# track and trunk pitch
set wire 0.2          ;# every routing wire
set foot_cap 2.6      ;# room under a cap row for the top-plate strap
set foot_mos 0.6
# The gate contacts are moved out from the default 0.22 um, so that every contact pad
# can be grown to the Metal1 minimum area (M1.d) at w = 0.15 um.
set poly_contact 0.36
# At l = 0.3 um and w = 0.15 um the via on the top gate contact comes diagonally within
# 0.135 um of the source and drain wires (M2.b), so that keeper's contacts go further out.
array set poly_contact_of {keeper_well 0.46}
set ports {vdd vss vcm v1 voutf vg vpr init icore}

set root [file normalize [file dirname [info script]]/..]
set build $root/build/layout
file mkdir $build/mag

# NETLIST
# Each device: name kind {terminal net ...}, terminals d g s b for a MOS, top bottom for a
# cap, and start end b for a resistor.
set devices {}
proc device {name kind args} {
    global devices
    lappend devices [list $name $kind $args]
}

proc qfg {o h d s in} {
    set g ${o}${h}_g
    set p ${o}${h}_p
    set m ${o}${h}_m
    set k ${o}${h}_k
    device ${o}${h}_m     pair     d $d g $g s $s b $in
    device ${o}${h}_cc    couple   top $g bottom $in
    device ${o}${h}_cs    shunt    top $g bottom vss
    device ${o}${h}_ma    pass     d vg g $p s $m b $m
    device ${o}${h}_mb    pass     d $g g $p s $m b $m
    device ${o}${h}_ca    coupler  top $m bottom vg
    device ${o}${h}_cb    coupler  top $m bottom $g
    device ${o}${h}_cp    gate_cap top $p bottom $m
    device ${o}${h}_mr    gate_sw  d $p g init s vpr b vss
    device ${o}${h}_mk1   keeper_well d $p g $m s $k b vss
    device ${o}${h}_mk2   keeper_bias d $k g vg s vpr b vss
    device ${o}${h}_mi    reset    d $g g init s vg b vss
}

proc ota {o inp inn out} {
    device ${o}mt   tail     d ${o}s g icore s vdd b vdd
    qfg $o x1 ${o}d1 ${o}s $inp
    qfg $o x2 ${o}d2 ${o}s $inn
    device ${o}m3c  casc_n   d ${o}d1 g vbcn s ${o}n3 b vss
    device ${o}m3   mirror_n d ${o}n3 g ${o}d1 s ${o}r3 b vss
    device ${o}r3   degen    start ${o}r3 end vss b vss
    device ${o}m5   mirror_n d ${o}n5 g ${o}d1 s ${o}r5 b vss
    device ${o}r5   degen    start ${o}r5 end vss b vss
    device ${o}m5c  casc_n   d $out g vbcn s ${o}n5 b vss
    device ${o}m4c  casc_n   d ${o}d2 g vbcn s ${o}n4 b vss
    device ${o}m4   mirror_n d ${o}n4 g ${o}d2 s ${o}r4 b vss
    device ${o}r4   degen    start ${o}r4 end vss b vss
    device ${o}m6   mirror_n d ${o}n6 g ${o}d2 s ${o}r6 b vss
    device ${o}r6   degen    start ${o}r6 end vss b vss
    device ${o}m6c  casc_n   d ${o}d7 g vbcn s ${o}n6 b vss
    device ${o}m7c  casc_p   d ${o}d7 g vbcp s ${o}n7 b vdd
    device ${o}m8c  casc_p   d $out g vbcp s ${o}n8 b vdd
    device ${o}m7   mirror_p d ${o}n7 g ${o}d7 s vdd b vdd
    device ${o}m8   mirror_p d ${o}n8 g ${o}d7 s vdd b vdd
}

device mb    reference d icore g icore s vdd b vdd
device mcn   bias_p    d vbcn g icore s vdd b vdd
device mdn   bias_n    d vbcn g vbcn s rdn b vss
device rdn   bias_res  start rdn end vss b vss
device msp   bias_n    d vbcp g vbcn s rsp b vss
device rsp   bias_res  start rsp end vss b vss
device mdp   bias_dp   d vbcp g vbcp s vdd b vdd
device cbn   bias_cap  top vbcn bottom vss
device cbp   bias_cap  top vbcp bottom vdd
ota o1_ vcm voutf v1
ota o2_ v1 voutf voutf

# FLOORPLAN
# Rows from the bottom up. A name ending in .N is finger N of a split device, a
# leading ~ mirrors it left to right, a number is that much empty room in um, and a
# list is a stack drawn bottom up, each member 1.5 um right of the one below.
# Each input pair is A B B A, the B A half mirrored.
proc pair_row {o} {
    return [list ${o}x1_cs ${o}x1_cc ${o}x1_m.0 ${o}x2_m.0 ~${o}x2_m.1 ~${o}x1_m.1 \
                ~${o}x2_cc ~${o}x2_cs]
}
proc pres_row {o} {
    set row {}
    foreach h {x1 x2} {
        foreach part {ma mb mk1 mk2 mr mi ca cb cp} {lappend row ${o}${h}_$part}
    }
    return $row
}
# Matched devices side by side in one orientation: cascodes, mirror devices, their
# degeneration resistors, then the pMOS cascodes and mirror.
proc mirror_row {o} {
    set row {}
    foreach side {3 5 4 6} {lappend row ${o}m${side}c}
    foreach side {3 5 4 6} {lappend row ${o}m${side}}
    lappend row [list ${o}r3 ${o}r5 ${o}r4 ${o}r6]
    return [concat $row [list ${o}m7c ${o}m8c ${o}m7 ${o}m8]]
}

# Tails and the reference interleaved A B C C B A, so the three share one centroid.
set rows [list \
    [list o1_mt.0 o2_mt.0 mb.0 ~mb.1 ~o2_mt.1 ~o1_mt.1 mcn mdp mdn msp {rdn rsp} cbn cbp] \
    [mirror_row o1_] [pair_row o1_] [pres_row o1_] \
    [mirror_row o2_] [pair_row o2_] [pres_row o2_]]

# GEOMETRY HELPERS
proc um {value} {return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wires overrun both end points by 0.15 um, so a via at either end is enclosed.
proc vwire {layer x y1 y2} {
    global wire
    set half [expr {$wire / 2.0}]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] [expr {$y1 - 0.15}] [expr {$x + $half}] [expr {$y2 + 0.15}]
}

proc hwire {layer y x1 x2} {
    global wire
    set half [expr {$wire / 2.0}]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - 0.15}] [expr {$y - $half}] [expr {$x2 + 0.15}] [expr {$y + $half}]
}

proc gate_pad {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
}

# TERMINALS OF A GENERATED CELL
# Labels of the cell as drawn, relative to its lower left corner.
proc cell_labels {def} {
    global build cell_labels_cache top
    if {[info exists cell_labels_cache($def)]} {return $cell_labels_cache($def)}
    load $def
    select top cell
    lassign [box values] llx lly
    save $build/mag/$def.mag
    load $top
    set scale [cif scale out]
    set labels {}
    set handle [open $build/mag/$def.mag]
    foreach line [split [read $handle] "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            set name [lindex $line end]
        } elseif {[lindex $line 0] eq "flabel"} {
            lassign [lrange $line 3 6] x1 y1 x2 y2
            set name [lindex $line end]
        } else {
            continue
        }
        dict set labels $name [list [expr {($x1 + $x2) / 2.0 * $scale - $llx}] \
                                    [expr {($y1 + $y2) / 2.0 * $scale - $lly}]]
    }
    close $handle
    set cell_labels_cache($def) $labels
    return $labels
}

# PLACE EVERY DEVICE
cellname rename (UNNAMED) renpilot_core_placed
set top renpilot_core_placed
load $top

foreach entry $devices {
    lassign $entry name kind terminals
    set nets($name) $terminals
    set kind_of($name) $kind
}

proc instance_name {item} {return [string map {~ "" . _} $item]}

proc is_room {item} {return [string is double -strict $item]}

# Every device of a row, stacks opened and room left out
proc row_items {row} {
    set items {}
    foreach item $row {
        if {[is_room $item]} continue
        lappend items {*}$item
    }
    return $items
}

set parking 0.0
foreach row $rows {
    foreach item [row_items $row] {
        set name [lindex [split [string trimleft $item ~] .] 0]
        set inst [instance_name $item]
        lassign $size($kind_of($name)) type w l nf
        box [um $parking] [um -2000] [um $parking] [um -2000]
        if {$type eq "cap"} {
            # Top plate out to the MIM edge: Magic counts any TopMetal1 that leaves the plate
            # across a MIM rim as unrelated metal (MIM.e). The kit's KLayout deck accepts both.
            magic::gencell sg13g2::cap_cmim $inst w $w l $l cap_surround 0
        } elseif {$type eq "res"} {
            # Straight segments side by side, which fold joins in series. LVS merges
            # them, and each extra pair of contact heads adds 140 Ohm in simulation.
            magic::gencell sg13g2::rppd $inst w $w l [expr {double($l) / $nf}] nx $nf \
                bar 0 guard 1
        } else {
            # The table's w is the total width, the generator's is the width of a finger.
            set w [expr {double($w) / $nf}]
            set fingers [expr {[lsearch $split $kind_of($name)] >= 0 ? 1 : $nf}]
            set contact $poly_contact
            if {[info exists poly_contact_of($kind_of($name))]} {
                set contact $poly_contact_of($kind_of($name))
            }
            magic::gencell sg13g2::sg13_lv_$type $inst w $w l $l nf $fingers guard 1 \
                viagate 0 gate_to_polycont $contact
        }
        select cell $inst
        set drawn_height($inst) [lindex [box size] 1]
        set is_turned($inst) [expr {[lsearch $turned $kind_of($name)] >= 0}]
        if {$is_turned($inst)} {
            clockwise 270
            select cell $inst
        }
        lassign [box values] llx lly urx ury
        set width($inst) [expr {$urx - $llx}]
        set height($inst) [expr {$ury - $lly}]
        set mirrored($inst) [string match ~* $item]
        set device_of($inst) $name
        set type_of($inst) $type
        set labels($inst) [cell_labels [instance list celldef $inst]]
        set parking [expr {$parking + $width($inst) + 5.0}]
    }
}

# A point of the generated cell, from its own lower left corner to where it lies placed
proc placed {inst x y} {
    global drawn_height is_turned mirrored width
    if {$is_turned($inst)} {
        lassign [list [expr {$drawn_height($inst) - $y}] $x] x y
    }
    if {$mirrored($inst)} {set x [expr {$width($inst) - $x}]}
    return [list $x $y]
}

# Terminals as {net side x y}, relative to the lower left corner. Side is down for wires
# that leave towards the channel under the row and up for gates. The far end of every
# resistor here goes to VSS, so it is strapped to its own guard ring (side ring, with
# the strap's far point after x y), on Metal2 as well for the M2.d area of its via pad.
proc terminals {inst} {
    global labels type_of width nets device_of mirrored size kind_of split drawn_height
    set name $device_of($inst)
    set net $nets($name)
    set found {}
    if {$type_of($inst) eq "cap"} {
        lappend found [list [dict get $net top] captop 1.62 -1.2]
        lappend found [list [dict get $net bottom] capbot [expr {$width($inst) - 0.35}] -0.9]
    } elseif {$type_of($inst) eq "res"} {
        set cell $labels($inst)
        set segments [lindex $size($kind_of($name)) 3]
        set corner [lindex [dict get $cell B] 1]
        if {$segments == 1} {
            set first R2
            set last R1
        } else {
            set first R2_0
            set last [expr {$segments % 2 ? "R1" : "R2"}]_[expr {$segments - 1}]
        }
        if {[dict get $net end] ne [dict get $net b]} {
            error "$inst: the far end of a resistor must be on its bulk net"
        }
        lassign [dict get $cell $last] x y
        set bar [expr {[string match R1* $last] ? $drawn_height($inst) - $corner : $corner}]
        lappend found [list [dict get $net start] down {*}[dict get $cell $first]]
        lappend found [list [dict get $net end] ring $x $y $x $bar]
        lappend found [list [dict get $net b] bulk $corner $corner]
        set placed_found {}
        foreach terminal $found {
            set points {}
            foreach {x y} [lrange $terminal 2 end] {lappend points {*}[placed $inst $x $y]}
            lappend placed_found [concat [lrange $terminal 0 1] $points]
        }
        return $placed_found
    } else {
        set cell $labels($inst)
        set first [expr {[dict exists $cell D0] ? "D0" : "D"}]
        set second [expr {[dict exists $cell S1] ? "S1" : "S"}]
        lassign [dict get $cell $first] x0 y0
        set pitch [expr {[lindex [dict get $cell $second] 0] - $x0}]
        lassign $size($kind_of($name)) type w l nf
        if {[lsearch $split $kind_of($name)] >= 0} {set nf 1}
        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            set terminal [expr {$stripe % 2 ? "s" : "d"}]
            lappend found [list [dict get $net $terminal] down \
                               [expr {$x0 + $stripe * $pitch}] $y0]
        }
        dict for {label point} $cell {
            if {[string match G* $label]} {
                lassign $point x y
                lappend found [list [dict get $net g] up $x $y]
                lappend found [list [dict get $net g] pad $x [expr {2 * $y0 - $y}]]
            }
        }
        set corner [lindex [dict get $cell B] 1]
        lappend found [list [dict get $net b] bulk $corner $corner]
    }
    if {$mirrored($inst)} {
        set flipped {}
        foreach terminal $found {
            lassign $terminal net side x y
            lappend flipped [list $net $side [expr {$width($inst) - $x}] $y]
        }
        set found $flipped
    }
    return $found
}

# CHANNELS AND TRUNKS
# Channel 2r lies under row r and takes its drains, sources, bulks and plates; channel
# 2r+1 lies over it and takes its gates. Every quasi-floating gate track has a VSS track
# on each side, to keep it away from drain and bias lines, and so has INIT, whose edge
# otherwise reached the gates through the pseudo-resistors' middle nodes.
# Nets that follow VDD (the pMOS mirror gates and drains, their cascode bias and the
# tail reference) lie beyond a VDD track, away from the nets that follow VSS. A VDD
# follower beside a VSS-referred track drew a supply current into the mirror diodes
# that reached V1 (design note "Supply coupling through the drawn core's routing").
proc follows_vdd {net} {
    return [expr {$net in {icore vbcp} || [string match *_d7 $net] ||
                  [string match *_n7 $net] || [string match *_n8 $net]}]
}

proc track_order {used} {
    set gates [lsort [lsearch -all -inline $used *_g]]
    set rest [lsort [lsearch -all -inline -not $used *_g]]
    if {"init" in $rest} {
        lappend gates init
        set rest [lsearch -all -inline -not $rest init]
    }
    set low {}
    set high {}
    foreach net $rest {
        if {$net in {vss vdd}} continue
        if {[follows_vdd $net]} {lappend high $net} else {lappend low $net}
    }
    if {$high ne "" || [lsearch $rest vdd] >= 0} {
        set high [concat vdd $high]
    }
    set order {}
    if {[lsearch $rest vss] >= 0 || $gates ne ""} {lappend order vss}
    foreach gate $gates {lappend order $gate vss}
    return [concat $order $low $high]
}

set row_index 0
foreach row $rows {
    set under {}
    set over {}
    foreach item [row_items $row] {
        set inst [instance_name $item]
        set row_of($inst) $row_index
        foreach terminal [terminals $inst] {
            set net [lindex $terminal 0]
            switch [lindex $terminal 1] {
                up {lappend over $net}
                ring {}
                default {lappend under $net}
            }
        }
    }
    set channel([expr {2 * $row_index}]) [track_order [lsort -unique $under]]
    set channel([expr {2 * $row_index + 1}]) [track_order [lsort -unique $over]]
    incr row_index
}
set channels [expr {2 * $row_index}]

set seen {}
for {set index 0} {$index < $channels} {incr index} {
    foreach net [lsort -unique $channel($index)] {dict incr seen $net}
}
set trunk_nets {}
dict for {net count} $seen {
    if {$count > 1 || [lsearch $ports $net] >= 0} {lappend trunk_nets $net}
}
set trunks [track_order $trunk_nets]
set left [expr {[llength $trunks] * $pitch + 2.0}]

# ROW POSITIONS
set y 0.0
for {set r 0} {$r < $row_index} {incr r} {
    set row [lindex $rows $r]
    set count [llength $channel([expr {2 * $r}])]
    for {set track 0} {$track < $count} {incr track} {
        lappend track_y([expr {2 * $r}]) [expr {$y + 0.4 + $track * $pitch}]
    }
    set y [expr {$y + 0.4 + $count * $pitch}]
    set has_cap 0
    set tallest 0.0
    foreach item $row {
        if {[is_room $item]} continue
        set stack 0.0
        foreach member $item {
            set inst [instance_name $member]
            if {$type_of($inst) eq "cap"} {set has_cap 1}
            set stack [expr {$stack + $height($inst) + $stack_gap}]
        }
        set tallest [expr {max($tallest, $stack - $stack_gap)}]
    }
    set base($r) [expr {$y + ($has_cap ? $foot_cap : $foot_mos)}]
    set y [expr {$base($r) + $tallest + 0.6}]
    set count [llength $channel([expr {2 * $r + 1}])]
    for {set track 0} {$track < $count} {incr track} {
        lappend track_y([expr {2 * $r + 1}]) [expr {$y + $track * $pitch}]
    }
    set y [expr {$y + $count * $pitch + 0.6}]

    set x $left
    foreach item $row {
        if {[is_room $item]} {
            set x [expr {$x + $item}]
            continue
        }
        set level $base($r)
        set shift 0.0
        set widest 0.0
        foreach member $item {
            set inst [instance_name $member]
            select cell $inst
            if {$mirrored($inst)} {sideways}
            move to [um [expr {$x + $shift}]] [um $level]
            set origin($inst) [list [expr {$x + $shift}] $level]
            set widest [expr {max($widest, $shift + $width($inst))}]
            set level [expr {$level + $height($inst) + $stack_gap}]
            set shift [expr {$shift + $stack_shift}]
        }
        set x [expr {$x + $widest + $gap}]
    }
}

# FLATTEN
select top cell
flatten renpilot_core
load renpilot_core
select top cell
erase labels

# STUBS
proc track_of {index net} {
    global channel track_y
    return [lindex $track_y($index) [lsearch $channel($index) $net]]
}

# Segments of a folded resistor in series, joined in turn at the head and at the foot.
# The straps keep the 0.29 um height of the contact pads, to stay narrower than a wide line,
# and run on Metal2 as well, since the via pads alone are under the M2.d area.
proc fold {inst} {
    global origin labels size kind_of device_of
    lassign $origin($inst) x0 y0
    set segments [lindex $size($kind_of($device_of($inst))) 3]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 ? "R2" : "R1"}]
        lassign [dict get $labels($inst) ${end}_$i] x1 y
        set x2 [lindex [dict get $labels($inst) ${end}_[expr {$i + 1}]] 0]
        set low [expr {$end eq "R1" ? -0.185 : -0.105}]
        lassign [placed $inst [expr {min($x1, $x2) - 0.23}] [expr {$y + $low}]] xa ya
        lassign [placed $inst [expr {max($x1, $x2) + 0.23}] [expr {$y + $low + 0.29}]] xb yb
        foreach layer {metal1 metal2} {
            rect $layer [expr {$x0 + $xa}] [expr {$y0 + $ya}] [expr {$x0 + $xb}] [expr {$y0 + $yb}]
        }
    }
}

foreach inst [array names origin] {
    lassign $origin($inst) x0 y0
    set r $row_of($inst)
    set tiny 0
    if {$type_of($inst) in {pmos nmos}} {
        lassign $size($kind_of($device_of($inst))) type w l nf
        set tiny [expr {double($w) / $nf < 0.4}]
    }
    foreach terminal [terminals $inst] {
        lassign $terminal net side rx ry
        set x [expr {$x0 + $rx}]
        set y [expr {$y0 + $ry}]
        if {$side eq "pad"} {
            gate_pad $x $y
            continue
        }
        if {$side eq "ring"} {
            lassign [lrange $terminal 4 5] bx by
            set half [expr {$wire / 2.0}]
            foreach layer {metal1 metal2} {
                rect $layer [expr {min($x, $x0 + $bx) - $half}] [expr {min($y, $y0 + $by) - $half}] \
                    [expr {max($x, $x0 + $bx) + $half}] [expr {max($y, $y0 + $by) + $half}]
            }
            continue
        }
        set index [expr {$side eq "up" ? 2 * $r + 1 : 2 * $r}]
        set ty [track_of $index $net]
        lappend reach($index,$net) $x
        switch $side {
            down {
                if {$tiny} {rect metal1 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]}
                vwire metal2 $x $y $ty
                square via2 $x $ty 0.2
            }
            up {
                gate_pad $x $y
                square via1 $x $y 0.2
                square metal2 $x $y 0.3
                vwire metal2 $x $y $ty
                square via2 $x $ty 0.2
            }
            bulk {
                square metal1 $x $y 0.3
                square via1 $x $y 0.2
                square metal2 $x $y 0.3
                vwire metal2 $x $y $ty
                square via2 $x $ty 0.2
            }
            captop {
                rect metal6 [expr {$x - 0.82}] [expr {$y - 0.63}] [expr {$x + 0.82}] [expr {$y0 + 1.3}]
                square metal5 $x $y 0.9
                square via5 $x $y 0.62
                square via4 $x $y 0.2
                square metal4 $x $y 0.3
                vwire metal4 $x $y $ty
                square via3 $x $ty 0.2
            }
            capbot {
                rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $y0
                square via4 $x $y 0.2
                square metal4 $x $y 0.3
                vwire metal4 $x $y $ty
                square via3 $x $ty 0.2
            }
        }
    }
    if {$type_of($inst) eq "res"} {fold $inst}
}

# TRACKS
set index_of_trunk 0
foreach net $trunks {
    set trunk_x [expr {1.0 + $index_of_trunk * $pitch}]
    lappend trunk_at($net) $trunk_x
    incr index_of_trunk
}
for {set index 0} {$index < $channels} {incr index} {
    set far 0.0
    foreach net $channel($index) {
        if {[info exists reach($index,$net)]} {
            set far [expr {max($far, [tcl::mathfunc::max {*}$reach($index,$net)])}]
        }
    }
    foreach net $channel($index) ty $track_y($index) {
        if {[info exists reach($index,$net)]} {
            set xs $reach($index,$net)
        } else {
            set xs [list $far]
        }
        if {$net eq "vss"} {lappend xs $far}
        if {[info exists trunk_at($net)]} {
            set xs [concat $xs $trunk_at($net)]
            foreach trunk_x $trunk_at($net) {square via3 $trunk_x $ty 0.2}
            lappend trunk_span($net) $ty
        }
        hwire metal3 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# TRUNKS AND PORTS
foreach net [lsort -unique $trunks] {
    set low [tcl::mathfunc::min {*}$trunk_span($net)]
    set high [tcl::mathfunc::max {*}$trunk_span($net)]
    set high [expr {max($high, $low + 0.6)}]
    foreach trunk_x $trunk_at($net) {vwire metal4 $trunk_x $low $high}
    if {[lsearch $ports $net] >= 0} {
        set trunk_x [lindex $trunk_at($net) 0]
        box [um [expr {$trunk_x - 0.1}]] [um [expr {$high - 0.1}]] \
            [um [expr {$trunk_x + 0.1}]] [um [expr {$high + 0.1}]]
        label $net c metal4
        port make
    }
}

# WRITE
select top cell
puts "renpilot_core size [box size] um"
gds write $build/renpilot_core.gds
save $build/renpilot_core.mag
quit -noprompt
