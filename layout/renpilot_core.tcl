set root [file normalize [file dirname [info script]]/..]
set build $root/build/layout
file mkdir $build/mag

# SIZES FROM THE CELL FILES
# Every drawn size comes from the instance of the core's cells that a device stands for,
# named cell:instance, so a size changed in a cell reaches the layout unchanged here.
set cell_files {renpilot_ota renpilot_qfg renpilot_pres renpilot_mirror}
set models {sg13_lv_pmos pmos sg13_lv_nmos nmos cap_cmim cap rppd res}

proc micron {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $text -> number unit]} {
        error "size $text is not a number"
    }
    switch -- [string tolower $unit] {
        u {return [expr {double($number)}]}
        n {return [expr {$number / 1000.0}]}
        "" {return [expr {$number * 1e6}]}
        default {error "size $text: unit $unit"}
    }
}

proc read_cells {} {
    global root cell_files models
    set found {}
    foreach cell $cell_files {
        set path $root/cells/$cell.spice
        set handle [open $path]
        set lines {}
        foreach line [split [read $handle] "\n"] {
            set line [lindex [split $line "\$"] 0]
            if {[string match +* $line] && $lines ne ""} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set short [string map {renpilot_ ""} $cell]
        foreach line $lines {
            if {![string match -nocase x* [string trim $line]]} continue
            set words [regexp -all -inline {\S+} $line]
            set type ""
            set params {}
            foreach word [lrange $words 1 end] {
                if {$type eq "" && [dict exists $models $word]} {
                    set type [dict get $models $word]
                } elseif {$type ne "" && [regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                }
            }
            if {$type eq ""} continue
            foreach key {w l} {
                if {![dict exists $params $key]} {error "$path: [lindex $words 0] has no $key"}
            }
            set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            dict set found $short:[lindex $words 0] \
                [list $type [micron [dict get $params w]] [micron [dict get $params l]] $ng]
        }
    }
    return $found
}
set cell_sizes [read_cells]

proc source_size {source} {
    global cell_sizes
    if {![dict exists $cell_sizes $source]} {error "no device $source in the core's cells"}
    return [dict get $cell_sizes $source]
}

# DRAWING CHOICES
# Devices drawn as single-finger cells, for common centroid
set split {ota:XMt qfg:XM mirror:XMb}
# Cascodes drawn with their sources on the outer stripes, next to the guard ring. With the
# drains there, d7 coupled to VSS and the output to VDD through the ring's Metal1.
set source_outside {ota:XM6c ota:XM8c}
# Resistors turned to lie along their row, folded into segments of at most this length
array set fold_length {ota:XR3 18.5 ota:XR4 18.5 ota:XR5 18.5 ota:XR6 18.5 mirror:XRdn 26 mirror:XRsp 26}
# Both middle-node devices of a pseudo-resistor in one cell, so they share one n-well and tap
set joined {pres:XMa pres:XMb}

set gap 0.7           ;# between neighbouring devices
set well_gap 1.9      ;# NW.b1, between n-wells of two nets, and from an n-well to p+ active
set cap_gap 2.0       ;# between caps, over the 1.64 um TopMetal1 space
set cap_clear 3.6     ;# between rows of caps, clear of each top-plate strap
set stack_gap 0.6
set stack_shift 1.5
set pitch 0.5
set wire 0.2
set foot_cap 2.6
# The cells carry no Metal3, so tracks come within 0.2 um of a row's outline. The two
# channels between rows keep 0.15 um each beyond a pitch, so the Metal2 stub ends that
# reach them from either row stay 0.5 um apart.
set foot_mos 0.2      ;# last track under a row to the row, beyond a pitch
set head_mos 0.2      ;# row to the first track over it
set channel_gap 0.15
set spine_space 0.6   ;# least centre distance of two Metal4 verticals
# The gate contacts are moved out from the default 0.22 um, so that every contact pad
# can be grown to the Metal1 minimum area (M1.d) at w = 0.15 um.
set poly_contact 0.36
# At l = 0.3 um and w = 0.15 um the via on the top gate contact comes diagonally within
# 0.135 um of the source and drain wires (M2.b), so that keeper's contacts go further out.
array set poly_contact_of {pres:XMk1 0.46}
set ports {vdd vss vcm v1 voutf vg vpr init icore}

# NETLIST
# Each device: name, the cell instance it draws, and {terminal net ...}: d g s b for a MOS
# (d2 for the third stripe of a joined pair), top bottom for a cap, start end b for a
# resistor. Net names are those of the flattened schematic.
set devices {}
proc device {name source args} {
    global devices
    lappend devices [list $name $source $args]
}

proc qfg {o h d s in} {
    set x ${o}_${h}
    set g ${x}_g
    set p ${x}_xr_p
    set m ${x}_xr_m
    set k ${x}_xr_k
    device ${x}_m     qfg:XM     d $d g $g s $s b $in
    device ${x}_cc    qfg:XCc    top $g bottom $in
    device ${x}_cs    qfg:XCs    top $g bottom vss
    device ${x}_mab   pres:XMa   d vg g $p s $m d2 $g b $m
    device ${x}_ca    pres:XCa   top $m bottom vg
    device ${x}_cb    pres:XCb   top $m bottom $g
    device ${x}_cp    pres:XCp   top $p bottom $m
    device ${x}_mr    pres:XMr   d $p g init s vpr b vss
    device ${x}_mk1   pres:XMk1  d $p g $m s $k b vss
    device ${x}_mk2   pres:XMk2  d $k g vg s vpr b vss
    device ${x}_mi    qfg:XMi    d $g g init s vg b vss
}

proc ota {o inp inn out} {
    device ${o}_mt   ota:XMt   d ${o}_s g icore s vdd b vdd
    qfg $o x1 ${o}_d1 ${o}_s $inp
    qfg $o x2 ${o}_d2 ${o}_s $inn
    device ${o}_m3c  ota:XM3c  d ${o}_d1 g vbcn s ${o}_n3 b vss
    device ${o}_m3   ota:XM3   d ${o}_n3 g ${o}_d1 s ${o}_r3 b vss
    device ${o}_r3   ota:XR3   start ${o}_r3 end vss b vss
    device ${o}_m5   ota:XM5   d ${o}_n5 g ${o}_d1 s ${o}_r5 b vss
    device ${o}_r5   ota:XR5   start ${o}_r5 end vss b vss
    device ${o}_m5c  ota:XM5c  d $out g vbcn s ${o}_n5 b vss
    device ${o}_m4c  ota:XM4c  d ${o}_d2 g vbcn s ${o}_n4 b vss
    device ${o}_m4   ota:XM4   d ${o}_n4 g ${o}_d2 s ${o}_r4 b vss
    device ${o}_r4   ota:XR4   start ${o}_r4 end vss b vss
    device ${o}_m6   ota:XM6   d ${o}_n6 g ${o}_d2 s ${o}_r6 b vss
    device ${o}_r6   ota:XR6   start ${o}_r6 end vss b vss
    device ${o}_m6c  ota:XM6c  d ${o}_d7 g vbcn s ${o}_n6 b vss
    device ${o}_m7c  ota:XM7c  d ${o}_d7 g vbcp s ${o}_n7 b vdd
    device ${o}_m8c  ota:XM8c  d $out g vbcp s ${o}_n8 b vdd
    device ${o}_m7   ota:XM7   d ${o}_n7 g ${o}_d7 s vdd b vdd
    device ${o}_m8   ota:XM8   d ${o}_n8 g ${o}_d7 s vdd b vdd
}

device mb    mirror:XMb   d icore g icore s vdd b vdd
device mcn   mirror:XMcn  d vbcn g icore s vdd b vdd
device mdn   mirror:XMdn  d vbcn g vbcn s xmirror_rdn b vss
device rdn   mirror:XRdn  start xmirror_rdn end vss b vss
device msp   mirror:XMsp  d vbcp g vbcn s xmirror_rsp b vss
device rsp   mirror:XRsp  start xmirror_rsp end vss b vss
device mdp   mirror:XMdp  d vbcp g vbcp s vdd b vdd
device cbn   mirror:XCbn  top vbcn bottom vss
device cbp   mirror:XCbp  top vbcp bottom vdd
ota xota1 vcm voutf v1
ota xota2 v1 voutf voutf

# FLOORPLAN
# Rows from the bottom up. A name ending in .N is finger N of a split device, a leading ~
# mirrors it left to right and a leading ^ turns it upside down, a number is that much
# empty room in um, and a list is a stack drawn bottom up, each member shifted right.
# Every row is centred on one axis, so the two halves of each pair mirror about it.
# An overlay is a row of caps drawn over the devices of the row named, above the channel
# under that row, where its plates are wired.
proc half {o h} {
    set x ${o}_${h}
    return [list ${x}_mab ${x}_mk1 ${x}_mk2 ${x}_mr ${x}_mi]
}
proc mirrored {items} {
    set out {}
    foreach item [lreverse $items] {lappend out ~$item}
    return $out
}

# Input pair A B B A between the two halves' pseudo-resistors and switches, turned upside
# down, so its gates meet the gate wiring of the pseudo-resistors in one channel.
proc qfg_row {o} {
    return [concat [half $o x1] \
        [list ^${o}_x1_m.0 ^${o}_x2_m.0 ^~${o}_x2_m.1 ^~${o}_x1_m.1] [mirrored [half $o x2]]]
}
proc gate_caps {o} {
    return [list ${o}_x1_cs ${o}_x1_cc ~${o}_x2_cc ~${o}_x2_cs]
}
proc coupler_row {o} {
    return [concat [list ${o}_x1_ca ${o}_x1_cb ${o}_x1_cp] [mirrored [list ${o}_x2_ca ${o}_x2_cb ${o}_x2_cp]]]
}
# Each cascode beside its mirror device and each mirror pair adjacent
proc nmos_row {o} {
    return [list ${o}_m3c ${o}_m3 ${o}_m5 ${o}_m5c ${o}_m4c ${o}_m4 ${o}_m6 ${o}_m6c]
}
# The degeneration resistors are mirrored and turned upside down, so their starts reach up
# into the nMOS mirror's channel past the members stacked above them.
proc pmos_row {o} {
    return [list [list ^~${o}_r3 ^~${o}_r5 ^~${o}_r4 ^~${o}_r6] ${o}_m8c ${o}_m8 ${o}_m7 ${o}_m7c]
}

# The couplers drop into the nMOS mirror's channel and the gate caps into the pair's, so
# each gate spine crosses the nMOS row alone.
set rows {}
foreach o {xota1 xota2} {
    lappend rows [pmos_row $o]
    set overlays_of([llength $rows]) [coupler_row $o]
    lappend rows [nmos_row $o]
    set overlays_of([llength $rows]) [gate_caps $o]
    lappend rows [qfg_row $o]
}

# The bias rows go on top, where the second transconductor's gate caps reach over them.
# The cascode bias resistors are turned upside down, so their starts come up beside the
# channel of the tails. Tails and the reference are interleaved A B C C B A, so the three
# share one centroid.
lappend rows [list ^~rdn ^~rsp]
set overlays_of([llength $rows]) [list cbn cbp]
lappend rows [list xota1_mt.0 xota2_mt.0 mb.0 ~mb.1 ~xota2_mt.1 ~xota1_mt.1 mcn mdp mdn msp]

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
    lassign $entry name source terminals
    set nets($name) $terminals
    set source_of($name) $source
}

# Total width, length and fingers of a device as drawn; a resistor's fingers are its segments.
proc size_of {name} {
    global source_of joined fold_length
    set source $source_of($name)
    lassign [source_size $source] type w l nf
    if {$source eq [lindex $joined 0]} {
        lassign [source_size [lindex $joined 1]] - w2 l2
        if {$w2 != $w || $l2 != $l} {error "$joined must be equal to share one cell"}
        return [list $type [expr {2 * $w}] $l 2]
    }
    if {$type eq "res"} {
        set limit [expr {[info exists fold_length($source)] ? $fold_length($source) : $l}]
        return [list res $w $l [expr {int(ceil($l / $limit - 1e-9))}]]
    }
    return [list $type $w $l $nf]
}

proc instance_name {item} {return [string map {~ "" ^ "" . _} $item]}
proc device_name {item} {return [lindex [split [string map {~ "" ^ ""} $item] .] 0]}
proc is_room {item} {return [string is double -strict $item]}

proc row_items {row} {
    set items {}
    foreach item $row {
        if {[is_room $item]} continue
        lappend items {*}$item
    }
    return $items
}

set all_rows $rows
foreach index [array names overlays_of] {lappend all_rows $overlays_of($index)}

set parking 0.0
foreach row $all_rows {
    foreach item [row_items $row] {
        set name [device_name $item]
        set inst [instance_name $item]
        set source $source_of($name)
        lassign [size_of $name] type w l nf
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
            # The cells give the total width, the generator takes the width of a finger.
            set w [expr {double($w) / $nf}]
            set fingers [expr {$source in $split ? 1 : $nf}]
            set contact $poly_contact
            if {[info exists poly_contact_of($source)]} {set contact $poly_contact_of($source)}
            magic::gencell sg13g2::sg13_lv_$type $inst w $w l $l nf $fingers guard 1 \
                viagate 0 gate_to_polycont $contact
        }
        select cell $inst
        set drawn_height($inst) [lindex [box size] 1]
        set is_turned($inst) [expr {$type eq "res"}]
        if {$is_turned($inst)} {
            clockwise 270
            select cell $inst
        }
        lassign [box values] llx lly urx ury
        set width($inst) [expr {$urx - $llx}]
        set height($inst) [expr {$ury - $lly}]
        set mirrored($inst) [expr {[string first ~ $item] >= 0}]
        set flipped($inst) [expr {[string first ^ $item] >= 0}]
        set device_of($inst) $name
        set type_of($inst) $type
        set labels($inst) [cell_labels [instance list celldef $inst]]
        set parking [expr {$parking + $width($inst) + 5.0}]
    }
}

proc placed {inst x y} {
    global drawn_height is_turned mirrored flipped width height
    if {$is_turned($inst)} {
        lassign [list [expr {$drawn_height($inst) - $y}] $x] x y
    }
    if {$mirrored($inst)} {set x [expr {$width($inst) - $x}]}
    if {$flipped($inst)} {set y [expr {$height($inst) - $y}]}
    return [list $x $y]
}

# Terminals as {net side x y} from the lower left corner of the placed cell. Side down
# is wired in the channel under the row, up in the channel over it (a cell turned upside
# down swaps them), pad is a bare gate contact, and ring straps a resistor's far end to
# its own guard ring, on Metal2 as well for the M2.d area of its via pad.
proc terminals {inst} {
    global labels type_of width height nets device_of split source_of drawn_height
    set name $device_of($inst)
    set net $nets($name)
    set found {}
    if {$type_of($inst) eq "cap"} {
        lappend found [list [dict get $net top] captop 1.62 -1.2]
        lappend found [list [dict get $net bottom] capbot [expr {$width($inst) - 0.35}] -0.9]
        if {$::mirrored($inst)} {
            set flipped {}
            foreach terminal $found {
                lassign $terminal net side x y
                lappend flipped [list $net $side [expr {$width($inst) - $x}] $y]
            }
            set found $flipped
        }
        return $found
    }
    if {$type_of($inst) eq "res"} {
        set cell $labels($inst)
        set segments [lindex [size_of $name] 3]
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
    } else {
        set cell $labels($inst)
        set first [expr {[dict exists $cell D0] ? "D0" : "D"}]
        set second [expr {[dict exists $cell S1] ? "S1" : "S"}]
        lassign [dict get $cell $first] x0 y0
        set pitch [expr {[lindex [dict get $cell $second] 0] - $x0}]
        lassign [size_of $name] type w l nf
        if {$source_of($name) in $split} {set nf 1}
        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            set terminal [expr {$stripe % 2 ? "s" : "d"}]
            if {$source_of($name) in $::source_outside} {set terminal [expr {$stripe % 2 ? "d" : "s"}]}
            if {[dict exists $net d$stripe]} {set terminal d$stripe}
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
    set out {}
    foreach terminal $found {
        set points {}
        foreach {x y} [lrange $terminal 2 end] {lappend points {*}[placed $inst $x $y]}
        lappend out [concat [lrange $terminal 0 1] $points]
    }
    return $out
}

# Channel of a terminal: 2r under row r, 2r + 1 over it
proc channel_of {inst side r} {
    global flipped
    set below [expr {$side in {down bulk captop capbot}}]
    if {$flipped($inst)} {set below [expr {!$below}]}
    return [expr {$below ? 2 * $r : 2 * $r + 1}]
}

# ROW WIDTHS AND X POSITIONS
proc item_gap {left right} {
    global type_of nets device_of gap well_gap cap_gap
    set a [instance_name [lindex $left end]]
    set b [instance_name [lindex $right 0]]
    if {$type_of($a) eq "cap" || $type_of($b) eq "cap"} {return $cap_gap}
    set wells {}
    foreach inst [list $a $b] {
        if {$type_of($inst) eq "pmos"} {
            lappend wells [dict get $nets($device_of($inst)) b]
        } else {
            lappend wells ""
        }
    }
    if {[lindex $wells 0] ne [lindex $wells 1]} {return $well_gap}
    return $gap
}

proc item_width {item} {
    global width stack_shift
    set widest 0.0
    set shift 0.0
    foreach member $item {
        set widest [expr {max($widest, $shift + $width([instance_name $member]))}]
        set shift [expr {$shift + $stack_shift}]
    }
    return $widest
}

proc row_width {row} {
    set total 0.0
    set previous ""
    foreach item $row {
        if {[is_room $item]} {
            set total [expr {$total + $item}]
            continue
        }
        if {$previous ne ""} {set total [expr {$total + [item_gap $previous $item]}]}
        set total [expr {$total + [item_width $item]}]
        set previous $item
    }
    return $total
}

set widest_row 0.0
foreach row $all_rows {set widest_row [expr {max($widest_row, [row_width $row])}]}

# Left room for the trunks of nets that find no spine, set once they are known
proc place_row_x {row left} {
    global widest_row origin_x
    set x [expr {$left + ($widest_row - [row_width $row]) / 2.0}]
    set previous ""
    foreach item $row {
        if {[is_room $item]} {
            set x [expr {$x + $item}]
            continue
        }
        if {$previous ne ""} {set x [expr {$x + [item_gap $previous $item]}]}
        set shift 0.0
        foreach member $item {
            set origin_x([instance_name $member]) [expr {$x + $shift}]
            set shift [expr {$shift + $::stack_shift}]
        }
        set x [expr {$x + [item_width $item]}]
        set previous $item
    }
}

# CHANNEL CONTENTS
set row_count [llength $rows]
set channels [expr {2 * $row_count}]
for {set index 0} {$index < $channels} {incr index} {set channel_nets($index) {}}

proc collect {left} {
    global rows overlays_of row_count origin_x channel_nets reach row_of terminal_list
    array unset reach
    for {set r 0} {$r < $row_count} {incr r} {
        place_row_x [lindex $rows $r] $left
        if {[info exists overlays_of($r)]} {place_row_x $overlays_of($r) $left}
    }
    for {set r 0} {$r < $row_count} {incr r} {
        set members [row_items [lindex $rows $r]]
        if {[info exists overlays_of($r)]} {lappend members {*}[row_items $overlays_of($r)]}
        foreach item $members {
            set inst [instance_name $item]
            set row_of($inst) $r
            set terminal_list($inst) [terminals $inst]
            foreach terminal $terminal_list($inst) {
                lassign $terminal net side x
                if {$side in {pad ring}} continue
                set index [channel_of $inst $side $r]
                lappend reach($index,$net) [expr {$origin_x($inst) + $x}]
            }
        }
    }
}

# TRACK ORDER BY RAIL
# Nets that follow VDD (the pMOS mirror gates and drains, their cascode bias and the tail
# reference) lie between two VDD tracks, and VSS lies between VDD and every net that
# follows VSS. A VDD follower beside a VSS-referred track draws a supply current into the
# mirror diodes that reaches V1 (design note "Supply coupling through the drawn core's
# routing"). Every quasi-floating gate and INIT has a VSS track on each side.
proc follows_vdd {net} {
    return [expr {$net in {icore vbcp} || [string match *_d7 $net] ||
                  [string match *_n7 $net] || [string match *_n8 $net]}]
}
proc is_gate {net} {return [expr {[string match *_g $net] || $net eq "init"}]}
proc is_high {net} {return [expr {$net eq "vdd" || [follows_vdd $net]}]}

# Tracks of a channel as lists of nets, bottom up. Nets of one band whose spans are apart
# share a track, except the gates, which keep a VSS track on each side.
proc pack {nets spans} {
    set tracks {}
    set ends {}
    foreach net [lsort -command [list by_start $spans] $nets] {
        lassign [dict get $spans $net] start end
        set placed 0
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $start} {
                lset tracks $t [concat [lindex $tracks $t] $net]
                lset ends $t $end
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $net]
            lappend ends $end
        }
    }
    return $tracks
}
proc by_start {spans a b} {
    set difference [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
    return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : [string compare $a $b])}]
}

# The second half's gate takes the lower track. In the other order the first half's
# coupling ratio came out 0.7% below the second's, against 0.3% in this one.
proc order_tracks {nets spans} {
    set gates [lsort -decreasing [lmap net $nets {expr {[is_gate $net] ? $net : [continue]}}]]
    set low {}
    set high {}
    foreach net $nets {
        if {$net in {vss vdd} || [is_gate $net]} continue
        if {[follows_vdd $net]} {lappend high $net} else {lappend low $net}
    }
    set tracks {}
    if {$gates ne "" || $low ne "" || "vss" in $nets} {lappend tracks vss}
    foreach gate $gates {lappend tracks $gate vss}
    foreach track [pack $low $spans] {lappend tracks $track}
    if {$high ne "" || "vdd" in $nets} {
        if {[lindex $tracks end] ne "vss" && $tracks ne ""} {lappend tracks vss}
        lappend tracks vdd
        foreach track [pack $high $spans] {lappend tracks $track}
        if {$high ne ""} {lappend tracks vdd}
    }
    return $tracks
}

# SPINES
# A net wired in more than one channel gets one Metal4 vertical, near the middle of its
# terminals, at a place no other Metal4 uses over the same channels.
set left 1.0
collect $left

# A channel whose tracks will hold a VSS shield without a terminal of that rail is added to
# the rail's reach, so the rail's spine ties that shield too. VDD is reached over the span
# of the nets that follow it, and its tracks end there: run across the whole channel, they
# were crossed by every gate vertical, 0.31 fF into OTA1's second gate.
for {set index 0} {$index < $channels} {incr index} {
    set here {}
    set xs {}
    set high_xs {}
    foreach key [array names reach $index,*] {
        set net [lindex [split $key ,] 1]
        lappend here $net
        lappend xs {*}$reach($key)
        if {[follows_vdd $net]} {lappend high_xs {*}$reach($key)}
    }
    if {$here eq ""} continue
    if {"vss" ni $here && [lsearch -exact [lmap net $here {expr {![is_high $net]}}] 1] >= 0} {
        set reach($index,vss) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    if {$high_xs ne ""} {
        lappend reach($index,vdd) [tcl::mathfunc::min {*}$high_xs] [tcl::mathfunc::max {*}$high_xs]
    }
}

set occupied {}
for {set r 0} {$r < $row_count} {incr r} {
    foreach inst [array names row_of] {
        if {$row_of($inst) != $r || $type_of($inst) ne "cap"} continue
        foreach terminal $terminal_list($inst) {
            lassign $terminal net side x
            lappend occupied [list [expr {$origin_x($inst) + $x}] [expr {2 * $r}] [expr {2 * $r + 0.5}] $net]
        }
    }
}

# INIT's spine keeps 3 um from the verticals of the gates and pseudo-resistor nodes. At the
# least spacing it ran beside a gate's spine and coupled 1.7 fF into it, which stepped that
# gate by about 4 mV when INIT fell. VDD and its followers keep the same distance from
# those verticals, and the followers keep 2 um from every net on the VSS side. Beside the
# VPR and VG spines, OTA2's d7 took 2.9 fF from them.
proc is_quiet {net} {return [expr {[string match *_g $net] || [string match *_xr_? $net]}]}
proc clearance {a b} {
    foreach {one other} [list $a $b $b $a] {
        if {[is_quiet $other] && ($one eq "init" || [is_high $one])} {return 3.0}
        if {[follows_vdd $one] && ![is_high $other]} {return 2.0}
    }
    return $::spine_space
}

# Magic couples a Metal4 vertical under a MIM cap to the cap's top plate, through the bottom
# plate. INIT and the VDD side therefore keep out from under every cap on a quiet net, over
# the cap's own channel and the two above it: the VDD spine under OTA1's second Cs took
# 0.42 fF into that gate, the largest single term of the supply gain at 1 MHz.
set keepout {}
foreach inst [array names row_of] {
    if {$type_of($inst) ne "cap"} continue
    set quiet 0
    foreach terminal $terminal_list($inst) {
        if {[is_quiet [lindex $terminal 0]]} {set quiet 1}
    }
    if {!$quiet} continue
    set r $row_of($inst)
    lappend keepout [list $origin_x($inst) [expr {$origin_x($inst) + $width($inst)}] [expr {2 * $r}] [expr {2 * $r + 2}]]
}

proc free_at {x low high net} {
    global occupied keepout
    foreach used $occupied {
        lassign $used ux ulow uhigh other
        if {abs($ux - $x) < [clearance $net $other] && $low <= $uhigh && $high >= $ulow} {return 0}
    }
    if {$net eq "init" || [is_high $net]} {
        foreach zone $keepout {
            lassign $zone x1 x2 zlow zhigh
            if {$x > $x1 - 0.3 && $x < $x2 + 0.3 && $low <= $zhigh && $high >= $zlow} {return 0}
        }
    }
    return 1
}

set spread {}
foreach key [array names reach] {
    lassign [split $key ,] index net
    dict lappend spread $net $index
    lappend all_x($net) {*}$reach($key)
}
# The gates and pseudo-resistor nodes choose first, so each pair's halves get mirrored
# places, then the VDD followers, which have the widest clearances.
proc spine_rank {net} {
    if {[is_quiet $net]} {return 0}
    if {[follows_vdd $net]} {return 1}
    return 2
}
set order [lsort -command {apply {{a b} {
    set difference [expr {[spine_rank $a] - [spine_rank $b]}]
    return [expr {$difference ? $difference : [string compare $a $b]}]
}}} [dict keys $spread]]
foreach net $order {
    set indexes [dict get $spread $net]
    if {[llength $indexes] < 2} continue
    set low [tcl::mathfunc::min {*}$indexes]
    set high [tcl::mathfunc::max {*}$indexes]
    set xs [lsort -real $all_x($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set chosen ""
    for {set step 0} {$step < 4000} {incr step} {
        foreach candidate [list [expr {$middle + $step * 0.05}] [expr {$middle - $step * 0.05}]] {
            if {$candidate > $left && [free_at $candidate $low $high $net]} {
                set chosen [expr {round($candidate * 200.0) / 200.0}]
                break
            }
        }
        if {$chosen ne ""} break
    }
    if {$chosen eq ""} {error "no room for the spine of $net"}
    set spine($net) $chosen
    lappend occupied [list $chosen $low $high $net]
    foreach index $indexes {lappend reach($index,$net) $chosen}
}

# TRACKS OF EVERY CHANNEL
for {set index 0} {$index < $channels} {incr index} {
    set spans {}
    set nets_here {}
    foreach key [array names reach $index,*] {
        set net [lindex [split $key ,] 1]
        dict set spans $net [list [tcl::mathfunc::min {*}$reach($key)] [tcl::mathfunc::max {*}$reach($key)]]
        lappend nets_here $net
    }
    set channel($index) [order_tracks [lsort $nets_here] $spans]
    # Over a row whose gates follow VDD, the VDD band goes next to the row, so those gate
    # stubs cross no VSS-side track. In the usual order the d7 stubs crossed six of them.
    if {$index % 2 && [lsearch -exact [lmap net $nets_here {follows_vdd $net}] 1] >= 0} {
        set channel($index) [lreverse $channel($index)]
    }
    set channel_spans($index) $spans
}

# ROW POSITIONS
proc has_cap {row} {
    foreach item [row_items $row] {
        if {$::type_of([instance_name $item]) eq "cap"} {return 1}
    }
    return 0
}

proc row_height {row} {
    global height stack_gap
    set tallest 0.0
    foreach item $row {
        if {[is_room $item]} continue
        set stack 0.0
        foreach member $item {
            set stack [expr {$stack + $height([instance_name $member]) + $stack_gap}]
        }
        set tallest [expr {max($tallest, $stack - $stack_gap)}]
    }
    return $tallest
}

proc place_row_y {row base} {
    global origin_y height stack_gap
    foreach item $row {
        if {[is_room $item]} continue
        set level $base
        foreach member $item {
            set inst [instance_name $member]
            set origin_y($inst) $level
            set level [expr {$level + $height($inst) + $stack_gap}]
        }
    }
}

set y 0.0
set caps_top -1e9
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set below [expr {2 * $r}]
    set count [llength $channel($below)]
    set track_y($below) {}
    for {set track 0} {$track < $count} {incr track} {
        lappend track_y($below) [expr {$y + $channel_gap + $track * $pitch}]
    }
    set y [expr {$y + $channel_gap + $count * $pitch}]
    if {[info exists overlays_of($r)]} {
        set overlay_base [expr {max($y + $foot_cap, $caps_top + $cap_clear)}]
        place_row_y $overlays_of($r) $overlay_base
        set caps_top [expr {$overlay_base + [row_height $overlays_of($r)]}]
    }
    set base [expr {$y + ([has_cap $row] ? $foot_cap : $foot_mos)}]
    if {[has_cap $row]} {set base [expr {max($base, $caps_top + $cap_clear)}]}
    place_row_y $row $base
    set y [expr {$base + [row_height $row] + $head_mos}]
    if {[has_cap $row]} {set caps_top [expr {max($caps_top, $y - $head_mos)}]}
    set above [expr {$below + 1}]
    set count [llength $channel($above)]
    set track_y($above) {}
    for {set track 0} {$track < $count} {incr track} {
        lappend track_y($above) [expr {$y + $track * $pitch}]
    }
    set y [expr {$y + $count * $pitch + $channel_gap}]
}

foreach inst [array names origin_x] {
    select cell $inst
    if {$mirrored($inst)} {sideways}
    if {$flipped($inst)} {upsidedown}
    move to [um $origin_x($inst)] [um $origin_y($inst)]
    set origin($inst) [list $origin_x($inst) $origin_y($inst)]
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
    set t 0
    foreach track $channel($index) {
        if {$net in $track} {return [lindex $track_y($index) $t]}
        incr t
    }
    error "$net has no track in channel $index"
}

# Segments of a folded resistor in series, joined in turn at the head and at the foot.
# The straps keep the 0.29 um height of the contact pads, to stay narrower than a wide line,
# and run on Metal2 as well, since the via pads alone are under the M2.d area.
proc fold {inst} {
    global origin labels device_of
    lassign $origin($inst) x0 y0
    set segments [lindex [size_of $device_of($inst)] 3]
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

set wells {}
foreach inst [array names origin] {
    lassign $origin($inst) x0 y0
    set r $row_of($inst)
    set tiny 0
    if {$type_of($inst) in {pmos nmos}} {
        lassign [size_of $device_of($inst)] type w l nf
        set tiny [expr {double($w) / $nf < 0.4}]
    }
    foreach terminal $terminal_list($inst) {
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
        if {$side eq "bulk" && $type_of($inst) eq "pmos"} {lappend wells [list $x $y $net]}
        set ty [track_of [channel_of $inst $side $r] $net]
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

# TRACKS AND SPINES
for {set index 0} {$index < $channels} {incr index} {
    if {$channel($index) eq ""} continue
    set all {}
    dict for {net span} $channel_spans($index) {lappend all {*}$span}
    set first [tcl::mathfunc::min {*}$all]
    set last [tcl::mathfunc::max {*}$all]
    foreach track $channel($index) ty $track_y($index) {
        foreach net $track {
            if {$net eq "vss"} {
                set xs [list $first $last]
            } else {
                set xs [dict get $channel_spans($index) $net]
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            # A track that serves one stub alone is lengthened to the Metal3 minimum area (M3.d).
            if {$high - $low < 0.5} {
                set middle [expr {($low + $high) / 2.0}]
                set low [expr {$middle - 0.25}]
                set high [expr {$middle + 0.25}]
            }
            hwire metal3 $ty $low $high
            if {[info exists spine($net)]} {
                square via3 $spine($net) $ty 0.2
                lappend spine_y($net) $ty
            }
            if {$net in $ports && ![info exists port_at($net)]} {
                set port_at($net) [list [tcl::mathfunc::min {*}$xs] $ty]
            }
        }
    }
}
foreach net [array names spine] {
    set low [tcl::mathfunc::min {*}$spine_y($net)]
    set high [tcl::mathfunc::max {*}$spine_y($net)]
    vwire metal4 $spine($net) $low $high
}

# PORTS
foreach net $ports {
    if {![info exists port_at($net)]} {error "port $net has no track"}
    lassign $port_at($net) x ty
    box [um $x] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$ty + 0.1}]]
    label $net c metal3
    port make
}

# WRITE
select top cell
puts "renpilot_core size [box size] um"
set handle [open $build/renpilot_core.wells w]
foreach well $wells {puts $handle [format "%.3f %.3f %s" {*}$well]}
close $handle
gds write $build/renpilot_core.gds
save $build/renpilot_core.mag
quit -noprompt
