set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out
units internal
snap internal

# SHAPES
# Coordinates are in um, snapped to the 5 nm grid.

proc um {x} {
    return [format %.3fum [expr {round($x * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metal1 runs along x past the cut and metal2 along y, as in the kit's via1_draw.
proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The same cut with both pads along x, for the rail of a short gate just above its contacts.
proc via1h {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The same cut with its metal1 pad along y, for contacts at a pitch under 0.6 um.
proc via1v {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    rect m4 [expr {$x - 0.22}] [expr {$y - 0.225}] [expr {$x + 0.22}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {half 0.13}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin_label {name layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# A tap strip along x, with its contacts and metal1. type is nsd or psd.
proc tap {type y x1 x2} {
    if {$type eq "nsd"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect $diff $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y - 0.13}] [expr {$x2 - 0.06}] [expr {$y + 0.13}]
}

# GENERATED DEVICES
# Each parameter set is generated once and then placed with its origin at (x, y).

set generated [dict create]

proc device {name gen x y args} {
    global generated
    set key [concat $gen $args]
    if {![dict exists $generated $key]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    box values 0 0 0 0
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um $y]
    identify $name
}

# Geometry of the kit's MOS generator with guard 0 and gate contacts on both sides:
# fingers at a pitch of l + 0.29, each gate contacted by a metal1 strip above and below.
proc gate_contact_offset {gen} {
    if {[string match pfet* $gen]} {return 0.32}
    return 0.275
}

proc mos_half_height {gen w} {
    return [expr {$w / 2.0 + [gate_contact_offset $gen] + 0.165}]
}

proc contact_x {xc l nf j} {
    return [expr {$xc + ($j - $nf / 2.0) * ($l + 0.29)}]
}

proc gate_x {xc l nf i} {
    return [expr {$xc + ($i + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

# A single MIM square from the generator, origin at (x, y). Its MIM layer spans
# x - w/2 - 0.73 to x + w/2 - 0.73 and its metal3 plate x +- (w/2 + 0.93); the bottom plate's
# via3 column and metal4 strip sit on the +x side, so the top plate is reached from -x, +y or -y.
proc mim {name x y w} {
    device $name cap_mim_m3_1 $x $y w $w l $w
    return [list [expr {$x - $w / 2.0 - 0.73}] [expr {$y - $w / 2.0}] \
        [expr {$x + $w / 2.0 - 0.73}] [expr {$y + $w / 2.0}]]
}

# ROWS AND CHANNELS
# A block is a stack of rows. Every row takes its source and drain contacts down in metal2 to
# metal1 buses in the channel below it, and its gate rails up to the channel above it. Buses
# end on metal2 trunks beside the rows. A segment of a row is one generated device:
#   {gen w l x nets gates ends}
# nets holds nf + 1 contact nets ("" leaves a contact open), gates holds nf gate nets, and
# ends says which ends get a dummy shorted to the net of the end contact (left, right, both).

set dummy_length 1.0

# pack lays segments {gen w l nets gates ends ?dummy_length?} out from x to the right, with gap
# between their diffusions, and returns them in the form rows take, with each centre filled in.
proc pack {x gap specs} {
    set segments {}
    foreach spec $specs {
        lassign $spec gen w l nets gates ends dl
        if {$dl eq ""} {set dl $::dummy_length}
        set half [expr {[llength $gates] * ($l + 0.29) / 2.0 + 0.145}]
        set left [expr {$ends in {left both} ? $dl + 0.29 : 0}]
        set right [expr {$ends in {right both} ? $dl + 0.29 : 0}]
        set xc [expr {$x + $left + $half}]
        lappend segments [list $gen $w $l $xc $nets $gates $ends $dl]
        set x [expr {$xc + $half + $right + $gap}]
    }
    return $segments
}

# Diffusion extent of a packed segment, dummies included.
proc segment_extent {segment} {
    lassign $segment gen w l x nets gates ends dl
    set half [expr {[llength $gates] * ($l + 0.29) / 2.0 + 0.145}]
    set left [expr {$ends in {left both} ? $dl + 0.29 : 0}]
    set right [expr {$ends in {right both} ? $dl + 0.29 : 0}]
    return [list [expr {$x - $half - $left}] [expr {$x + $half + $right}]]
}

proc segment_nf {segment} {
    return [llength [lindex $segment 5]]
}

proc row_half_height {segments} {
    set half 0
    foreach segment $segments {
        lassign $segment gen w
        set half [expr {max($half, [mos_half_height $gen $w])}]
    }
    return $half
}

# A contact net that starts with "=" is joined in metal1 to the touching contact of the next
# segment and not taken down, which keeps the inner node of a short-channel stack off the buses.
proc row_pins {segments} {
    set pins {}
    foreach segment $segments {
        lassign $segment gen w l x nets
        set nf [segment_nf $segment]
        set fine [expr {$l + 0.29 < 0.6}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $nets $j]
            if {$net ne "" && [string index $net 0] ne "="} {
                lappend pins [list $net [contact_x $x $l $nf $j] $fine]
            }
        }
    }
    return $pins
}

# Consecutive gates on one net share a rail, tapped at its middle gate.
proc row_rails {segments} {
    set rails {}
    foreach segment $segments {
        lassign $segment gen w l x nets gates
        set nf [segment_nf $segment]
        set first 0
        for {set i 1} {$i <= $nf} {incr i} {
            if {$i == $nf || [lindex $gates $i] ne [lindex $gates $first]} {
                if {[lindex $gates $first] eq "~"} {
                    set first $i
                    continue
                }
                set middle [expr {($first + $i - 1) / 2}]
                lappend rails [list [lindex $gates $first] [gate_x $x $l $nf $middle] \
                    [expr {[gate_x $x $l $nf $first] - $l / 2.0 + 0.02}] \
                    [expr {[gate_x $x $l $nf [expr {$i - 1}]] + $l / 2.0 - 0.02}] \
                    [expr {$w / 2.0 + [gate_contact_offset $gen]}] [expr {$l < 0.26}]]
                set first $i
            }
        }
    }
    return $rails
}

proc place_dummy {name gen w l y xnear side} {
    set step [expr {$l + 0.29}]
    if {$side eq "left"} {set sign -1} else {set sign 1}
    set xd [expr {$xnear + $sign * ($l / 2.0 + 0.145)}]
    set xfar [expr {$xnear + $sign * $step}]
    device $name $gen $xd $y w $w l $l nf 1 guard 0
    set strip [expr {$y + $w / 2.0 + [gate_contact_offset $gen]}]
    rect m1 [expr {$xfar - 0.115}] [expr {$y - 0.115}] $xnear [expr {$y + 0.115}]
    rect m1 [expr {$xfar - 0.115}] $y [expr {$xfar + 0.115}] [expr {$strip + 0.115}]
    rect m1 [expr {$xfar + $sign * 0.115}] [expr {$strip - 0.115}] \
        [expr {$xnear + $sign * 0.165}] [expr {$strip + 0.115}]
}

proc place_row {name segments y side} {
    set k 0
    set last {}
    foreach segment $segments {
        lassign $segment gen w l x nets gates ends dl
        if {$dl eq ""} {set dl $::dummy_length}
        set nf [segment_nf $segment]

        device ${name}_$k $gen $x $y w $w l $l nf $nf guard 0

        # The generator's gate contact on a short finger carries a metal1 island under the
        # minimum area (met1.6), so the one off the rail is widened along the row. Leaving it
        # out instead would shift the device off its origin.
        if {$l < 0.26} {
            set off [expr {$w / 2.0 + [gate_contact_offset $gen]}]
            set yo [expr {$side eq "down" ? $y + $off : $y - $off}]
            for {set i 0} {$i < $nf} {incr i} {
                set gx [gate_x $x $l $nf $i]
                rect m1 [expr {$gx - 0.185}] [expr {$yo - 0.115}] [expr {$gx + 0.185}] [expr {$yo + 0.115}]
            }
        }
        if {$ends eq "left" || $ends eq "both"} {
            place_dummy ${name}_${k}_dl $gen $w $dl $y [contact_x $x $l $nf 0] left
        }
        if {$ends eq "right" || $ends eq "both"} {
            place_dummy ${name}_${k}_dr $gen $w $dl $y [contact_x $x $l $nf $nf] right
        }
        foreach rail [row_rails [list $segment]] {
            lassign $rail net xs x1 x2 strip
            hwire m1 [expr {$side eq "down" ? $y - $strip : $y + $strip}] $x1 $x2 0.115
        }

        # A gate named "~" is tied to the contact on its left, over the top of the finger.
        set strip [expr {$w / 2.0 + [gate_contact_offset $gen]}]
        for {set i 0} {$i < $nf} {incr i} {
            if {[lindex $gates $i] ne "~"} continue
            set cx [contact_x $x $l $nf $i]
            set gx [gate_x $x $l $nf $i]
            rect m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y + $strip + 0.115}]
            rect m1 [expr {$cx - 0.115}] [expr {$y + $strip - 0.115}] [expr {$gx + 0.145}] [expr {$y + $strip + 0.115}]
        }

        # LINKS
        set first [lindex $nets 0]
        if {$last ne "" && [string index $first 0] eq "=" && [lindex $last 0] eq $first} {
            set half [expr {min($w, [lindex $last 2]) / 2.0 - 0.02}]
            rect m1 [expr {[lindex $last 1] - 0.115}] [expr {$y - min($half, 0.115)}] \
                [expr {[contact_x $x $l $nf 0] + 0.115}] [expr {$y + min($half, 0.115)}]
        }
        set last [list [lindex $nets end] [contact_x $x $l $nf $nf] $w]
        incr k
    }
}

# stack places rows from the top down, starting at y = top. items holds
#   {row NAME SEGMENTS ?down?}, {channel TAP ?OPTIONS?} and {gap HEIGHT}
# where down takes the row's gate rails along its lower gate contacts into the channel below,
# and TAP is the net of the well or substrate tap along a channel ("" for none). OPTIONS is a
# dict: split 1 gives a net fed from both sides two buses, so that no wire from above runs
# alongside one from below, tap {X1 X2} limits the tap strip to a part of the channel, and
# order {NET ...} sorts the buses of each side by that list, those not named last, and
# bottom_order, where given, sorts those fed from below instead.
# It returns a dict net -> list of {y x1 x2} buses, for the trunks, and the bottom as _bottom.
proc stack {items top x1 x2} {
    set n [llength $items]
    set y $top
    set buses [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set item [lindex $items $k]
        if {[lindex $item 0] eq "gap"} {
            set y [expr {$y - [lindex $item 1]}]
            continue
        }
        if {[lindex $item 0] eq "row"} {
            lassign $item kind name segments side
            set half [row_half_height $segments]
            set y [expr {$y - $half}]
            place_row $name $segments $y $side
            set rowy($k) $y
            dict set buses _row_$name [list $y $half]
            set y [expr {$y - $half}]
            continue
        }

        # CHANNEL
        lassign $item kind tap options
        set split [expr {[dict exists $options split] && [dict get $options split]}]
        lassign [expr {[dict exists $options tap] ? [dict get $options tap] : [list $x1 $x2]}] tx1 tx2
        set above [expr {$k > 0 ? [lindex $items [expr {$k - 1}]] : {}}]
        set below [expr {$k + 1 < $n ? [lindex $items [expr {$k + 1}]] : {}}]
        set down {}
        set up {}
        set downrails {}
        if {[lindex $above 0] eq "row"} {
            set down [row_pins [lindex $above 2]]
            if {[lindex $above 3] eq "down"} {set downrails [row_rails [lindex $above 2]]}
        }
        if {[lindex $below 0] eq "row" && [lindex $below 3] ne "down"} {
            set up [row_rails [lindex $below 2]]
        }

        # Buses fed from above come first, then the shared ones, then those fed from below.
        # Each entry is {net side}, where side says which pins land on it.
        set topnets {}
        set bottomnets {}
        foreach pin [concat $down $downrails] {lappend topnets [lindex $pin 0]}
        foreach rail $up {lappend bottomnets [lindex $rail 0]}
        set topnets [lsort -unique $topnets]
        set bottomnets [lsort -unique $bottomnets]
        set order {}
        if {$tap ne ""} {lappend order [list $tap both]}
        if {$split} {
            foreach net $topnets {if {$net ne $tap} {lappend order [list $net top]}}
            foreach net $bottomnets {if {$net ne $tap} {lappend order [list $net bottom]}}
        } else {
            foreach net $topnets {if {$net ni $bottomnets && $net ne $tap} {lappend order [list $net both]}}
            foreach net $topnets {if {$net in $bottomnets && $net ne $tap} {lappend order [list $net both]}}
            foreach net $bottomnets {if {$net ni $topnets && $net ne $tap} {lappend order [list $net both]}}
        }
        if {[dict exists $options order]} {
            set keyed {}
            set count 0
            foreach entry $order {
                lassign $entry net side
                set rank [dict get $options order]
                if {$side eq "bottom" && [dict exists $options bottom_order]} {
                    set rank [dict get $options bottom_order]
                }
                set r [lsearch -exact $rank $net]
                if {$r < 0} {set r [expr {[llength $rank] + $count}]}
                lappend keyed [list [lsearch -exact {both top bottom} $side] $r $entry]
                incr count
            }
            set keyed [lsort -index 0 -integer [lsort -index 1 -integer $keyed]]
            set order [lmap item $keyed {lindex $item 2}]
        }

        # Margins keep a tap 0.19 um from the poly contacts (licon.14) and a bus clear of the
        # via on a gate rail.
        # A split channel leaves 0.14 um more between its two groups, so that a drop to the last
        # bus from above and a rail to the first bus from below do not meet end to end.
        set busy {}
        set y [expr {$y - ($tap ne "" ? 0.40 : 0.24)}]
        set previous both
        foreach entry $order {
            if {$previous eq "top" && [lindex $entry 1] eq "bottom"} {set y [expr {$y - 0.14}]}
            set previous [lindex $entry 1]
            lappend busy $y
            set y [expr {$y - 0.40}]
        }
        set y [expr {$y + 0.40 - ([lindex $order end 0] eq $tap ? 0.40 : 0.24)}]
        set rowabove [expr {$k - 1}]
        foreach entry $order yb $busy {
            lassign $entry net side
            set xs {}
            if {$side ne "bottom"} {
                foreach pin $down {
                    lassign $pin pnet px fine
                    if {$pnet ne $net} continue
                    if {$fine} {via1v $px $rowy($rowabove)} else {via1 $px $rowy($rowabove)}
                    vwire m2 $px [expr {$yb - 0.18}] [expr {$rowy($rowabove) + 0.18}]
                    via1 $px $yb
                    lappend xs $px
                }
                foreach rail $downrails {
                    lassign $rail rnet px x1 x2 strip
                    if {$rnet ne $net} continue
                    set ys [expr {$rowy($rowabove) - $strip}]
                    via1 $px $ys
                    vwire m2 $px [expr {$yb - 0.18}] [expr {$ys + 0.18}]
                    via1 $px $yb
                    lappend xs $px
                }
            }
            if {$side ne "top"} {
                foreach rail $up {
                    lassign $rail rnet px
                    if {$rnet ne $net} continue
                    lappend xs $px
                    lappend pending [list $px $yb [expr {$k + 1}] [lindex $rail 4] [lindex $rail 5]]
                }
            }
            if {$net eq $tap} {
                tap [expr {$tap eq "VSS" ? "psd" : "nsd"}] $yb $tx1 $tx2
                dict lappend buses $net [list $yb $tx1 $tx2]
            } elseif {[llength $xs] > 0} {
                set bx1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
                set bx2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
                hwire m1 $yb $bx1 $bx2
                dict lappend buses $net [list $yb $bx1 $bx2]
            } else {
                dict lappend buses $net [list $yb {} {}]
            }
        }
    }

    # Rail taps reach up from the rows placed after their channels.
    if {[info exists pending]} {
        foreach item $pending {
            lassign $item px yb k strip fine
            set ys [expr {$rowy($k) + $strip}]
            if {$fine} {via1h $px $ys} else {via1 $px $ys}
            vwire m2 $px [expr {$ys - ($fine ? 0.13 : 0.18)}] [expr {$yb + 0.18}]
            via1 $px $yb
        }
    }
    dict set buses _bottom $y
    return $buses
}

proc merge_buses {a b} {
    dict for {net list} $b {
        if {[string index $net 0] eq "_"} {
            dict set a $net $list
            continue
        }
        foreach bus $list {dict lappend a $net $bus}
    }
    dict set a _bottom [dict get $b _bottom]
    return $a
}

# A trunk joins every bus of its net: each bus is stretched in metal1 to x and dropped on a
# metal2 line at x. ends adds points the trunk must also reach.
proc trunk {buses net x {ends {}}} {
    set ys $ends
    foreach bus [dict get $buses $net] {
        lassign $bus yb bx1 bx2
        if {$bx1 eq ""} {
            set bx1 $x
            set bx2 $x
        }
        hwire m1 $yb [expr {min($bx1, $x - 0.18)}] [expr {max($bx2, $x + 0.18)}]
        via1 $x $yb
        lappend ys $yb
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.18}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.18}]
    vwire m2 $x $y1 $y2
    return [list $x $y1 $y2]
}

# A drop takes the lowest bus of a net straight down in metal2 to y, past every row.
proc drop {buses net x y} {
    set low {}
    foreach bus [dict get $buses $net] {
        if {$low eq "" || [lindex $bus 0] < [lindex $low 0]} {set low $bus}
    }
    lassign $low yb bx1 bx2
    hwire m1 $yb [expr {min($bx1, $x - 0.18)}] [expr {max($bx2, $x + 0.18)}]
    via1 $x $yb
    vwire m2 $x $y [expr {$yb + 0.18}]
    return [list $x $y [expr {$yb + 0.18}]]
}

# A port label on the lower or upper end of a metal2 trunk.
proc trunk_port {net span end} {
    lassign $span x y1 y2
    if {$end eq "bottom"} {
        pin_label $net m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 0.4}]
    } else {
        pin_label $net m2 [expr {$x - 0.13}] [expr {$y2 - 0.4}] [expr {$x + 0.13}] $y2
    }
}

# LIF_BIAS
# PMOS units of two 0.42/17 segments in series. Rows of two units share the output in the
# middle and VDD at the ends, so the end dummies are tied to VDD.

load lif_bias -force

set pl 17
set pw 0.42
set vbp IBIAS

proc pair_row {name out} {
    global pl pw vbp
    return [list row $name [list [list pfet_01v8 $pw $pl 0 [list VDD "" $out "" VDD] \
        [list $vbp $vbp $vbp $vbp] both]]]
}

set items [list \
    {channel VSS} \
    [list row vbc_sink [list [list nfet_01v8 0.5 8 -14 {VBC VSS VBC VSS vbn} {vbn vbn vbn vbn} both]]] \
    {channel VSS} \
    {gap 0.6} \
    {channel VDD} \
    [pair_row th_top th_mirror] \
    {channel VDD} \
    [pair_row diode_top IBIAS] \
    {channel VDD} \
    [list row leak_feed [list [list pfet_01v8 $pw $pl 0 {leak_mirror "" VDD "" vbn} \
        [list $vbp $vbp $vbp $vbp] both]]] \
    {channel VDD} \
    [pair_row diode_bottom IBIAS] \
    {channel VDD} \
    [pair_row th_bottom th_mirror] \
    {channel VDD} \
    [pair_row tail_1 ITAIL] \
    {channel VDD} \
    [pair_row tail_2 ITAIL] \
    {channel VDD} \
    [pair_row tail_3 ITAIL] \
    {channel VDD} \
    [pair_row tail_4 ITAIL] \
    {channel VDD} \
    [list row vbc_stack [list [list pfet_01v8 $pw $pl 17.29 {VDD "" vbc_stack} {VBC VBC} both]]] \
    {channel VDD} \
    [list row cmp_ref [list [list pfet_01v8 $pw $pl 0 {ICMP "" VDD "" IREF} \
        [list $vbp $vbp $vbp $vbp] both]]] \
    {channel VDD} \
    [list row cascodes [list \
        [list pfet_01v8 3 1 14 {th_mirror ITH th_mirror ITH th_mirror} {VBC VBC VBC VBC} none] \
        [list pfet_01v8 3 1 19.5 {leak_mirror ILK} {VBC} none] \
        [list pfet_01v8 3 1 24 {vbc_stack VBC vbc_stack VBC} {VBC VBC VBC} none]]] \
    {channel VDD} \
]

set buses [stack $items 0 -36.2 36.2]
set bottom [dict get $buses _bottom]
set vdd_top [tcl::mathfunc::max {*}[lmap bus [dict get $buses VDD] {lindex $bus 0}]]
rect nwell -36.6 [expr {$vdd_top + 0.5}] 36.6 $bottom

# TRUNKS AND PORTS
set span(IBIAS) [trunk $buses IBIAS -37.2 1.0]
set span(VDD) [trunk $buses VDD -37.8]
set span(VSS) [trunk $buses VSS -38.4]
set x 37.0
foreach net {th_mirror leak_mirror vbn vbc_stack VBC ITAIL ICMP IREF ITH} {
    set span($net) [trunk $buses $net $x [expr {$net in {ITAIL ICMP IREF ITH} ? $bottom - 0.5 : {}}]]
    set x [expr {$x + 0.6}]
}

# ILK and VBC leave downwards, above the membrane and beside the synapse.
set span(ILK) [drop $buses ILK 5.52 [expr {$bottom - 0.5}]]
set span(VBC) [drop $buses VBC 10.9 [expr {$bottom - 0.5}]]

# VBP BYPASS
# The top plate leaves on metal4 to a via stack on the IBIAS trunk 1.34 um clear of the MIM
# layer (capm.11), and the bottom plate's metal3 runs on to the VDD trunk.
set capx -30.5
set capy -15
mim bypass $capx $capy 8
rect m4 -37.5 [expr {$capy + 1.7}] [expr {$capx - 2}] [expr {$capy + 2.3}]
via3 -37.2 [expr {$capy + 2}]
rect m3 -37.39 [expr {$capy + 1.2}] -37.01 [expr {$capy + 2.2}]
via2 -37.2 [expr {$capy + 1.4}]
rect m3 -38.0 [expr {$capy - 2.2}] [expr {$capx - 4}] [expr {$capy - 1.8}]
via2 -37.8 [expr {$capy - 2}]

trunk_port IBIAS $span(IBIAS) top
foreach net {ITH ITAIL ICMP IREF ILK} {trunk_port $net $span($net) bottom}
trunk_port VBC $span(VBC) bottom
trunk_port VDD $span(VDD) top
trunk_port VSS $span(VSS) top


# LIF_SYNAPSE
# Two rows of four fingers each for the NMOS pair and for the PMOS pair, ABBA over BAAB, so
# each half is in common centroid and the halves cross. The end dummies are shorted to the
# drain they share. The self-cascode tops and the PMOS cascodes sit at the right of their rows.

load lif_synapse -force

set nmos [list nfet_01v8 0.75 20 0]
set pmos [list pfet_01v8 2.3 11.5 -17]
set nchannel [list \
    {channel VSS} \
    [list row abba_n [list \
        [concat $nmos [list {diode_mid VSS copy_mid VSS diode_mid} {IIN IIN IIN IIN} both]] \
        [list nfet_01v8 1 1 48.325 {diode_mid IIN diode_mid IIN diode_mid IIN diode_mid IIN diode_mid} \
            {IIN IIN IIN IIN IIN IIN IIN IIN} none]] down] \
    {channel VSS} \
    [list row baab_n [list \
        [concat $nmos [list {copy_mid VSS diode_mid VSS copy_mid} {IIN IIN IIN IIN} both]] \
        [list nfet_01v8 1 1 48.325 {copy_mid pgate copy_mid pgate copy_mid pgate copy_mid pgate copy_mid} \
            {IIN IIN IIN IIN IIN IIN IIN IIN} none]]] \
    {channel VSS} \
]
set pchannel [list \
    {channel VDD} \
    [list row abba_p [list \
        [concat $pmos [list {diode_drain VDD out_drain VDD diode_drain} {pgate pgate pgate pgate} both]] \
        [list pfet_01v8 2 1 11.74 {diode_drain pgate diode_drain pgate diode_drain} {VBC VBC VBC VBC} none]] down] \
    {channel VDD} \
    [list row baab_p [list \
        [concat $pmos [list {out_drain VDD diode_drain VDD out_drain} {pgate pgate pgate pgate} both]] \
        [list pfet_01v8 2 1 11.74 {out_drain MEM out_drain MEM out_drain} {VBC VBC VBC VBC} none]]] \
    {channel VDD} \
]
set buses [stack $pchannel 0 -42.2 14.7]
set ptop [dict get $buses _bottom]
rect nwell -42.6 0 15.1 $ptop
set buses [merge_buses $buses [stack $nchannel [expr {$ptop - 0.3}] -42.2 53.8]]
set bottom [dict get $buses _bottom]

set x 54.6
foreach net {IIN diode_mid copy_mid pgate} {
    set span($net) [trunk $buses $net $x [expr {$net eq "IIN" ? $bottom - 0.3 : {}}]]
    set x [expr {$x + 0.6}]
}
set x 15.6
foreach net {MEM VBC diode_drain out_drain} {
    set span($net) [trunk $buses $net $x [expr {$net in {MEM VBC} ? 0.3 : {}}]]
    set x [expr {$x + 0.6}]
}
set span(VDD) [trunk $buses VDD -43.0 0.3]
set span(VSS) [trunk $buses VSS -43.6 [expr {$bottom - 0.3}]]
trunk_port IIN $span(IIN) bottom
trunk_port MEM $span(MEM) top
trunk_port VBC $span(VBC) top
trunk_port VDD $span(VDD) top
trunk_port VSS $span(VSS) bottom

# LIF_MEMBRANE
# Rows of four 0.5/8 leak units on the ILK line: the diode, the legs of 4, 2 and 1 units, and
# the leg switches at the right of the row with leg 0. C_m is drawn over the rows as four
# 14.03 um squares whose bottom plates merge into one metal3 shield on VSS.

load lif_membrane -force

proc leak_row {name nets ends} {
    return [list row $name [list [list nfet_01v8 0.5 8 0 $nets {ILK ILK ILK ILK} $ends]]]
}
set diode {VSS ILK VSS ILK VSS}
set items [list \
    {channel VSS} \
    [leak_row diode_1 $diode both] \
    {channel VSS} \
    [leak_row diode_2 $diode both] \
    {channel VSS} \
    [leak_row leg_2 {VSS leg2 VSS leg2 VSS} both] \
    {channel VSS} \
    [leak_row leg_1 {VSS leg1 VSS ILK VSS} both] \
    {channel VSS} \
    [list row leg_0 [list \
        {nfet_01v8 0.5 8 0 {leg0 VSS ILK VSS ILK} {ILK ILK ILK ILK} both} \
        {nfet_01v8 0.42 1 20.455 {leg0 MEM leg1} {LK0 LK1} none} \
        {nfet_01v8 0.42 1 23.68 {MEM leg2} {LK2} none}]] \
    {channel VSS} \
    [leak_row diode_3 $diode both] \
    {channel VSS} \
    [leak_row diode_4 $diode both] \
    {channel VSS} \
    [leak_row diode_5 $diode both] \
    {channel VSS} \
]
set buses [stack $items 0 -18.2 24.6]
set bottom [dict get $buses _bottom]

# C_M
set capx 4.0
set capy -13.0
foreach {name dx dy} {cm_1 -8.15 7.75 cm_2 8.15 7.75 cm_3 -8.15 -7.75 cm_4 8.15 -7.75} {
    lassign [mim $name [expr {$capx + $dx}] [expr {$capy + $dy}] 14.03] x1 y1 x2 y2
    set tab [expr {$dy > 0 ? $y1 + 1.0 : $y2 - 1.0}]
    rect m4 [expr {$x1 + 0.3}] $capy [expr {$x1 + 2.8}] $tab
}
rect m3 [expr {$capx - 16.1}] [expr {$capy - 15.0}] [expr {$capx + 16.1}] [expr {$capy + 15.0}]
set memx 27.4
rect m4 [expr {$capx - 15.5}] [expr {$capy - 0.25}] [expr {$memx + 0.3}] [expr {$capy + 0.25}]
via3 $memx $capy
rect m3 [expr {$memx - 0.19}] [expr {$capy - 0.8}] [expr {$memx + 0.19}] [expr {$capy + 0.2}]
via2 $memx [expr {$capy - 0.6}]
rect m3 -19.1 [expr {$capy - 2.3}] [expr {$capx - 16}] [expr {$capy - 1.7}]
via2 -18.8 [expr {$capy - 2}]

# ILK BYPASS
set bypassx 25.0
set bypassy -3.0
lassign [mim leak_bypass $bypassx $bypassy 5] x1 y1 x2 y2
rect m3 [expr {$capx + 16}] [expr {$bypassy - 2.7}] [expr {$bypassx - 3.4}] [expr {$bypassy - 1.5}]
set ilkx 25.0
rect m4 [expr {$ilkx - 0.25}] -8.3 [expr {$ilkx + 0.25}] [expr {$y1 + 1}]
via3 $ilkx -8.0
rect m3 [expr {$ilkx - 0.19}] -8.8 [expr {$ilkx + 0.19}] -7.8
via2 $ilkx -8.6

set x 25.0
foreach net {ILK leg0 leg1 leg2 MEM LK0 LK1 LK2} {
    set ends {}
    if {$net eq "ILK"} {set ends {-8.6 1.9}}
    if {$net eq "MEM"} {set ends [list [expr {$capy - 0.6}] [expr {$capy - 14.9}]]}
    if {$net in {LK0 LK1 LK2}} {set ends [list [expr {$capy - 14.9}]]}
    set span($net) [trunk $buses $net $x $ends]
    set x [expr {$x + 0.6}]
}
set span(VSS) [trunk $buses VSS -18.8 [list [expr {$capy - 2}]]]
trunk_port MEM $span(MEM) bottom
trunk_port ILK $span(ILK) top
foreach net {LK0 LK1 LK2} {trunk_port $net $span($net) bottom}
trunk_port VSS $span(VSS) top

# FLOORPLAN
# Block offsets in lif_channel, from the size of each block drawn so far. The comparator and the
# refractory are drawn in the coordinates of lif_channel and placed at the origin.

proc cell_box {cell} {
    load $cell
    select top cell
    return [lmap v [box values] {expr {$v * 0.005}}]
}

proc block_offset {cell x y} {
    lassign [cell_box $cell] x1 y1 x2 y2
    return [list [expr {$x - $x1}] [expr {$y - $y1}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

lassign [block_offset lif_synapse 0.5 0.5] sdx sdy swidth sheight
set stop [expr {0.5 + $sheight}]
lassign [block_offset lif_membrane 0.5 [expr {$stop + 4.0}]] mdx mdy mwidth mheight
set mtop [expr {$stop + 4.0 + $mheight}]
set btop [expr {$mtop + 3.0}]
lassign [block_offset lif_bias 0.5 $btop] bdx bdy bwidth bheight
set offset [dict create lif_synapse [list $sdx $sdy] lif_membrane [list $mdx $mdy] \
    lif_bias [list $bdx $bdy] lif_comparator {0 0} lif_refractory {0 0}]

# LIF_COMPARATOR
# Drawn in the coordinates of lif_channel, in the slot right of the refractory and under the bias
# outputs. The pair and its two cascodes share the top row, each in its own n-well, and the
# NMOS load, the clamp with the gain copies, the idle sink and the PMOS of the pull-up and the
# inverters follow below. R_th stands beside the bias and C_TH lies over the bias rows.

load lif_comparator -force

# COMPARATOR SIZES
# Every device size of the comparator, in um. A pair side is drawn as pair_fingers fingers
# (an even count, in ABBA groups), and wide devices are split into fingers of the width given.
set comparator [dict create \
    pair_w 4 pair_l 0.5 pair_fingers 4 \
    cascode_l 0.5 cascode_w 2 cascode_mem_fingers 2 cascode_th_fingers 1 \
    load_w 2 load_l 4 \
    clamp_w 0.42 clamp_l 0.5 gain_copies 8 \
    sink_w 0.42 sink_l 2 sink_diodes 4 \
    leak_w 1.5 leak_fingers 0 \
    pull_w 0.84 pull_l 1 \
    inv1n_w 0.84 inv1p_w 0.42 inv1p_l 0.5 inv2_w 0.84 \
    cth_w 25 cth_count 2 cpull_w 2 cidle_w 2 cfire_w 4 chold_w 4 \
    rth_w 0.35 rth_l 40.7 rth_segments 10]

# Contact nets of an nf-finger device whose contacts alternate between two nets.
proc alternate {nf even odd} {
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} {lappend nets [expr {$j % 2 ? $odd : $even}]}
    return $nets
}

proc repeat {count value} {
    return [lrepeat $count $value]
}

# ABBA groups: the MEM side (A) has the outer drains, the VTH side (B) the inner ones.
proc pair_spec {w l fingers} {
    set nets {mem_drain}
    set gates {}
    for {set k 0} {$k < $fingers / 2} {incr k} {
        lappend nets ITAIL th_drain ITAIL mem_drain
        lappend gates MEM ITH ITH MEM
    }
    return [list pfet_01v8 $w $l $nets $gates both $l]
}

proc comparator_rows {x0} {
    dict with ::comparator {}
    set rows [dict create]
    dict set rows cascode_mem [list pfet_01v8 $cascode_w $cascode_l \
        [alternate $cascode_mem_fingers mem_out mem_drain] [repeat $cascode_mem_fingers VSS] none]
    dict set rows pair [pair_spec $pair_w $pair_l $pair_fingers]
    dict set rows cascode_th [list pfet_01v8 $cascode_w $cascode_l \
        [alternate $cascode_th_fingers th_diode th_drain] [repeat $cascode_th_fingers VSS] none]

    # The wells of the top row are 1.27 um apart (nwell.2a). The cascodes sit right of the pair,
    # so that the tap track of the pair's well runs out to the left without crossing theirs.
    dict set rows top [pack $x0 1.7 [list [dict get $rows pair] [dict get $rows cascode_mem] \
        [dict get $rows cascode_th]]]
    dict set rows load [pack $x0 0.3 [list \
        [list nfet_01v8 $load_w $load_l {mem_out VSS th_diode} {th_diode th_diode} none] \
        [list nfet_01v8 $load_w $load_l {VSS pull_gate} {th_diode} none]]]
    set clamp [concat mem_out [alternate $gain_copies VSS gain]]
    dict set rows clamp [pack $x0 0.3 [list \
        [list nfet_01v8 $inv1n_w 0.15 {VSS idle} {gain} none] \
        [list nfet_01v8 $inv2_w 0.15 {VSS FIRE} {idle} none] \
        [list nfet_01v8 $clamp_w $clamp_l $clamp [repeat [expr {$gain_copies + 1}] mem_out] none]]]
    set leak {}
    for {set k 0} {$k < $leak_fingers} {incr k} {
        lappend leak [list nfet_01v8 $leak_w 0.15 {VSS gain} {~} none]
    }
    set sink [concat gain [alternate $sink_diodes VSS ICMP] hold]
    dict set rows sink [pack $x0 0.3 [concat $leak [list \
        [list nfet_01v8 $sink_w $sink_l $sink [repeat [expr {$sink_diodes + 2}] ICMP] none] \
        [list nfet_01v8 $clamp_w $clamp_l {gain VSS} {hold} none]]]]
    dict set rows pmos [pack $x0 0.3 [list \
        [list pfet_01v8 $pull_w $pull_l {pull_gate VDD gain} {pull_gate pull_gate} none] \
        [list pfet_01v8 $inv1p_w $inv1p_l {VDD idle} {gain} none] \
        [list pfet_01v8 $inv2_w 0.15 {VDD FIRE} {idle} none] \
        [list pfet_01v8 0.42 0.15 {VDD hold} {~} none]]]
    return $rows
}

# TRUNK POSITIONS
# ITAIL, ICMP and ITH run straight up into the bias pins above them, and the refractory is on
# the left, so FIRE and MEM leave on that side.
set pitch 0.5
set itail_x [expr {$bdx + 40.0}]
set icmp_x [expr {$bdx + 40.6}]
set iref_x [expr {$bdx + 41.2}]
set ith_x [expr {$bdx + 41.8}]
set cmp_trunks [dict create ITAIL $itail_x ICMP $icmp_x ITH $ith_x]
set x [expr {$itail_x - 5 * $pitch}]
foreach net {MEM idle FIRE gain pull_gate} {
    dict set cmp_trunks $net $x
    set x [expr {$x + $pitch}]
}
set x [expr {$ith_x + $pitch}]
foreach net {th_diode mem_out} {
    dict set cmp_trunks $net $x
    set x [expr {$x + $pitch}]
}
set cx1 [expr {$x + 0.3}]

# ROWS
dict with comparator {}
set rows [comparator_rows $cx1]
set cx2 $cx1
foreach name {top load clamp sink pmos} {
    foreach segment [dict get $rows $name] {
        set cx2 [expr {max($cx2, [lindex [segment_extent $segment] 1])}]
    }
}
lassign [dict get $rows top] pair casmem casth
lassign [segment_extent $pair] px1 px2

set ctop [expr {$btop - 1.8}]
set items [list \
    {channel ""} \
    [list row top [dict get $rows top]] \
    [list channel ITAIL [list tap [list $px1 $px2] split 1]] \
    [list row load [dict get $rows load]] \
    {channel VSS {split 1 order {} bottom_order {idle mem_out gain}}} \
    [list row clamp [dict get $rows clamp]] \
    {channel VSS {split 1 order {FIRE gain mem_out idle}}} \
    [list row sink [dict get $rows sink]] \
    {channel VSS {order {ICMP hold gain pull_gate idle}}} \
    [list row pmos [dict get $rows pmos]] \
    {channel VDD} \
]
set buses [stack $items $ctop $cx1 $cx2]
set cbottom [dict get $buses _bottom]

# The comparator grows downwards from under the bias. Below it run the FIRE crossing and the
# metal3 tracks under the membrane, which larger devices must not reach.
if {$cbottom < $stop + 4.3} {
    error "lif_comparator reaches y = $cbottom um, below the slot; move rows or devices"
}

# CASCODE TAPS AND WELLS
# Each cascode's well tap sits on the tap track of the pair's well and is tied to the source
# drop that passes over it.
set ytap [lindex [dict get $buses ITAIL] 0 0]
lassign [dict get $buses _row_top] ytop halftop
set welltop [expr {$ytop + $halftop}]
set wellbottom [expr {$ytap - 0.39}]
foreach segment [list $casmem $pair $casth] source {mem_drain ITAIL th_drain} {
    lassign [segment_extent $segment] e1 e2
    rect nwell [expr {$e1 - 0.18}] $wellbottom [expr {$e2 + 0.18}] $welltop
    if {$source eq "ITAIL"} continue
    tap nsd $ytap $e1 $e2
    lassign $segment gen w l xc nets
    set nf [segment_nf $segment]
    for {set j 0} {$j <= $nf} {incr j} {
        if {[lindex $nets $j] eq $source} {via1 [contact_x $xc $l $nf $j] $ytap}
    }
}
lassign [dict get $buses _row_pmos] ypmos halfpmos
set yvdd [lindex [dict get $buses VDD] 0 0]
rect nwell [expr {$cx1 - 0.18}] [expr {$yvdd - 0.39}] [expr {$cx2 + 0.18}] [expr {$ypmos + $halfpmos}]

# SMALL CAPACITORS
# The pull-up and idle bypasses and the FIRE load lie over the rows. Each bottom plate reaches
# its trunk on a metal3 spur, and each top plate leaves its square upwards on metal4, clear of
# the bottom plate's via column, to a via stack on its trunk.
set vss_x [expr {$cx2 + 0.6}]
set vdd_x [expr {$cx2 + 0.6 + $pitch}]
dict set cmp_trunks hold [expr {$cx2 + 0.6 + 2 * $pitch}]
set cap_x [expr {($cx1 + $cx2) / 2.0}]
set small [list \
    [list cidle $cidle_w idle VDD [expr {$cbottom + 3.0}]] \
    [list cpull $cpull_w pull_gate VDD [expr {$cbottom + 7.0}]] \
    [list cfire $cfire_w VSS FIRE [expr {$cbottom + 12.0}]] \
    [list chold $chold_w VDD hold [expr {$cbottom + 18.5}]]]
set ends [dict create MEM [list [expr {$cbottom - 0.3}]] FIRE [list [expr {$cbottom - 0.3}]] \
    ITAIL [list [expr {$btop + 0.2}]] ICMP [list [expr {$btop + 0.2}]] ITH [list [expr {$btop + 0.2}]] \
    VSS [list [expr {$cbottom - 0.3}] [expr {$btop + 0.6}]] VDD [list [expr {$cbottom - 0.3}]]]
dict set cmp_trunks VSS $vss_x
dict set cmp_trunks VDD $vdd_x
foreach cap $small {
    lassign $cap name w bottom top y
    lassign [mim $name $cap_x $y $w] x1 y1 x2 y2
    set bx [dict get $cmp_trunks $bottom]
    set by [expr {$y - $w / 2.0 + 0.3}]
    rect m3 [expr {min($bx - 0.3, $cap_x)}] [expr {$by - 0.2}] [expr {max($bx + 0.3, $cap_x)}] [expr {$by + 0.2}]
    via2 $bx $by
    dict lappend ends $bottom $by
    set tx [dict get $cmp_trunks $top]
    set ty [expr {$y2 + 0.8}]
    rect m4 [expr {$x1 + 0.3}] [expr {$y2 - 1.0}] [expr {$x1 + 0.8}] [expr {$ty + 0.25}]
    rect m4 [expr {min($tx, $x1 + 0.3)}] [expr {$ty - 0.25}] [expr {max($tx + 0.22, $x1 + 0.8)}] [expr {$ty + 0.25}]
    via3 $tx $ty
    via2 $tx $ty
    rect m3 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    dict lappend ends $top $ty
}

# TRUNKS
dict for {net x} $cmp_trunks {
    set span($net) [trunk $buses $net $x [expr {[dict exists $ends $net] ? [dict get $ends $net] : {}}]]
}

# R_TH
# The segments stand side by side beside the bias, with one dummy strip at each edge whose ends
# are both on VSS. An even segment count leaves ITH and VSS at the bottom, ITH on the left.
set count [expr {$rth_segments + 2}]
set rth_pitch 0.83
set rth_x0 [expr {max($bdx + 41.98 + 1.0, $ith_x + 1.6)}]
set rth_xc [expr {$rth_x0 + ($count - 1) * $rth_pitch / 2.0}]
set rth_yc [expr {$btop + 0.3 + 22.43}]
device rth res_xhigh_po_0p35 $rth_xc $rth_yc w $rth_w l $rth_l nx $count guard 0
proc strip_x {i} {
    return [expr {$::rth_x0 + $i * $::rth_pitch}]
}
set head_top [expr {$rth_yc + 21.0}]
set head_bottom [expr {$rth_yc - 21.0}]

# Segment k runs from its bottom head to its top head when k is odd.
set last [expr {$count - 2}]
for {set k 1} {$k < $last} {incr k} {
    set y [expr {$k % 2 ? $head_top : $head_bottom}]
    rect m1 [expr {[strip_x $k] - 0.125}] [expr {$y - 0.3}] [expr {[strip_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.3}]
}
set vss_end [expr {$last % 2 ? $head_top : $head_bottom}]
rect m1 [expr {[strip_x $last] - 0.125}] [expr {$vss_end - 0.3}] [expr {[strip_x [expr {$last + 1}]] + 0.125}] [expr {$vss_end + 0.3}]

# Dummy strips: both heads onto a side line in metal1.
set left_line [expr {[strip_x 0] - 0.6}]
set right_line [expr {[strip_x [expr {$count - 1}]] + 0.6}]
foreach i [list 0 [expr {$count - 1}]] line [list $left_line $right_line] {
    foreach y [list $head_top $head_bottom] {
        rect m1 [expr {[strip_x $i] - 0.125}] [expr {$y - 0.3}] $line [expr {$y + 0.3}]
    }
    vwire m1 $line [expr {$head_bottom - 0.3}] [expr {$head_top + 0.3}] 0.14
}

# ITH and VSS leave the array from below: ITH on a metal3 track under the bias, VSS in
# metal1 to the comparator's VSS trunk.
set ith_track [expr {$btop - 0.6}]
set ith_rx [strip_x 1]
vwire m1 $ith_rx $ith_track [expr {$head_bottom - 0.3}] 0.14
via1 $ith_rx $ith_track
via2 $ith_rx $ith_track
set vss_y [expr {$btop + 0.6}]
vwire m1 $right_line $vss_y [expr {$head_bottom - 0.3}] 0.14
hwire m1 $vss_y $right_line [expr {$vss_x + 0.18}]
via1 $vss_x $vss_y

# C_TH
# The squares lie in one row over the bias rows, the right one ending over the edge of the bias
# n-well. Their bottom plates merge into a metal3 shield on VSS, which reaches the side lines of
# R_th, and the top plates join on a metal4 bar under them that drops to the ITH track.
set cth_y [expr {$btop + 2.5 + $cth_w / 2.0}]
set plate [expr {$cth_w / 2.0 + 0.93}]
set cth_right [expr {$bdx + 36.6 - $plate}]
set cth_step [expr {2 * $plate + 0.3}]
set bar_y [expr {$btop + 1.6}]
set tab_x [expr {$cth_right + $cth_w / 2.0 - 0.73 - 1.0}]
for {set k 0} {$k < $cth_count} {incr k} {
    set x [expr {$cth_right - $k * $cth_step}]
    lassign [mim cth_$k $x $cth_y $cth_w] x1 y1 x2 y2
    rect m4 [expr {$x1 + 0.3}] [expr {$bar_y - 0.25}] [expr {$x1 + 2.8}] [expr {$y1 + 1.0}]
}
set shield_x1 [expr {$cth_right - ($cth_count - 1) * $cth_step - $plate}]
set shield_x2 [expr {$cth_right + $plate}]
rect m3 $shield_x1 [expr {$cth_y - $cth_w / 2.0 - 0.2}] $shield_x2 [expr {$cth_y + $cth_w / 2.0 + 0.2}]
rect m4 [expr {$shield_x1 + 0.93 - 0.73 + 0.3}] [expr {$bar_y - 0.25}] [expr {$tab_x + 0.25}] [expr {$bar_y + 0.25}]
rect m4 [expr {$tab_x - 0.25}] [expr {$ith_track - 0.225}] [expr {$tab_x + 0.25}] [expr {$bar_y + 0.25}]
via3 $tab_x $ith_track
hwire m3 $ith_track [expr {$tab_x - 0.19}] [expr {$ith_rx + 0.19}] 0.15
via2 $ith_x $ith_track

set spur_y [expr {$btop + 4.5}]
hwire m3 $spur_y [expr {$shield_x2 - 0.5}] [expr {$right_line + 0.2}] 0.3
foreach line [list $left_line $right_line] {
    via1 $line $spur_y
    via2 $line $spur_y
}

# PORTS
trunk_port MEM $span(MEM) bottom
trunk_port FIRE $span(FIRE) bottom
foreach net {ITAIL ICMP ITH} {trunk_port $net $span($net) top}
trunk_port VDD $span(VDD) bottom
trunk_port VSS $span(VSS) bottom



# LIF_REFRACTORY
# Drawn in the coordinates of lif_channel, in the slot left of the comparator. The IREF diode and
# the four discharge units fill the top rows, under the IREF track from the bias, so the IREF
# line stays short and no switching net runs beside it. The timer row, the PMOS row and the logic
# row follow. The unit drains, the steering switches and the devices on the timing node stand at
# the right end of their rows, on short sink and timing trunks beside the timing capacitor, and
# IREF and the logic trunks stand on the left. Every short gate is a separate finger, and the
# inner node of a series pair is a metal1 link.

load lif_refractory -force

# SIZES
# Widths in um. A width list gives the fingers of one device.
set refractory [dict create \
    unit_w 0.58 unit_l 8 enable_fingers 4 enable_w 1 \
    sense_n {0.42} sense_n_l 1 sense_p 2 sense_p_w 2 \
    time_w 2 ties {qb 2 spike_b 4 fire_b 2}]
dict with refractory {}
set logic 0.15

# ROWS
# mirror_a holds the diode and a unit, the rows below it the other units and the latch enable.
# The unit drains face right, towards the sink trunk.
set mirror_a [list [list nfet_01v8 0.42 $unit_l {IREF VSS} {IREF} none] [list nfet_01v8 $unit_w $unit_l {VSS sink} {IREF} none]]
set mirror_b [list [list nfet_01v8 $unit_w $unit_l {VSS sink VSS} {IREF IREF} none]]
set mirror_c {}
for {set k 0} {$k < $enable_fingers} {incr k} {
    lappend mirror_c [list nfet_01v8 $enable_w $logic [expr {$k % 2 ? {latch_en VSS} : {VSS latch_en}}] {IREF} none]
}
lappend mirror_c [list nfet_01v8 $unit_w $unit_l {VSS sink} {IREF} none]

set timer [list \
    [list nfet_01v8 0.42 $logic {VDD sink} {spike_b} none] \
    [list nfet_01v8 0.42 $logic {VSS flush_mid} {q} none] \
    [list nfet_01v8 0.42 $logic {flush_mid VSS} {fire_buf} none] \
    [list nfet_01v8 0.42 $logic {flush_mid timing} {expired} none] \
    [list nfet_01v8 0.42 $logic {timing sink} {fire_buf} none] \
    [list nfet_01v8 0.42 $logic {sink timing} {q} none] \
]

set pmos [list \
    [list pfet_01v8 0.84 $logic {VDD fire_b} {FIRE} none] \
    [list pfet_01v8 0.84 $logic {VDD fire_buf} {fire_b} none] \
    [list pfet_01v8 0.42 $logic {VDD =latch_mid} {fire_buf} none] \
    [list pfet_01v8 0.42 $logic {=latch_mid qb} {q} none] \
    [list pfet_01v8 0.84 $logic {VDD qb} {armed} none] \
    [list pfet_01v8 0.84 $logic {VDD q} {qb} none] \
    [list pfet_01v8 0.84 $logic {VDD spike_b} {q} none] \
    [list pfet_01v8 1 $logic {VDD SPIKE} {spike_b} none] \
    [list pfet_01v8 1 $logic {VDD SPIKE} {spike_b} none] \
    [list pfet_01v8 0.84 $logic {VDD armed} {expired} none] \
]
set previous VDD
for {set k 1} {$k <= $sense_p} {incr k} {
    set next [expr {$k < $sense_p ? "=sense_$k" : "expired"}]
    lappend pmos [list pfet_01v8 $sense_p_w $logic [list $previous $next] {timing} none]
    set previous $next
}
lappend pmos \
    [list pfet_01v8 0.42 $logic {VDD =time_mid} {fire_buf} none] \
    [list pfet_01v8 0.42 $logic {=time_mid timing} {q} none]

set logic_row [list \
    [list nfet_01v8 0.5 0.5 {VSS MEM reset_mid VSS} {SPIKE FIRE expired} none] \
    [list nfet_01v8 0.42 $logic {VSS fire_b} {FIRE} none] \
    [list nfet_01v8 0.42 $logic {VSS fire_buf} {fire_b} none] \
    [list nfet_01v8 0.42 $logic {qb latch_arm} {armed} none] \
    [list nfet_01v8 0.42 $logic {latch_arm latch_en} {fire_buf} none] \
    [list nfet_01v8 0.42 $logic {latch_en latch_arm} {q} none] \
    [list nfet_01v8 0.42 $logic {VSS q} {qb} none] \
    [list nfet_01v8 0.42 $logic {VSS spike_b} {q} none] \
    [list nfet_01v8 1 $logic {VSS SPIKE} {spike_b} none] \
    [list nfet_01v8 0.42 $logic {VSS armed} {expired} none] \
]
set k 0
foreach w $sense_n {
    lappend logic_row [list nfet_01v8 $w $sense_n_l [expr {$k % 2 ? {expired VSS} : {VSS expired}}] {timing} none]
    incr k
}

# TRUNK POSITIONS
# VSS and IREF reach the mirror rows at the top, so they stand outermost and the mirror rows run
# over the columns of the others. On the left, nets that idle low stand apart from those that
# idle high. sink, the timing node and a second VSS trunk stand on the right.
set left {VSS IREF MEM latch_en SPIKE FIRE q fire_buf expired VDD armed qb spike_b fire_b}
set ref_trunks [dict create]
set x 50.6
foreach net $left {
    dict set ref_trunks $net $x
    set x [expr {$x + $pitch}]
}
set rx1 [expr {$x + 0.3}]
set mx1 [expr {[dict get $ref_trunks latch_en] + 0.8}]


set pmos [pack $rx1 0.27 $pmos]
set timer [pack $rx1 0.27 $timer]
set logic_row [pack $rx1 0.27 $logic_row]
set mirror_a [pack $mx1 0.3 $mirror_a]
set mirror_b [pack $mx1 0.3 $mirror_b]
# mirror_c ends where mirror_a does, so that its unit drain lies under the others.
proc packed_width {specs} {
    return [lindex [segment_extent [lindex [pack 0 0.3 $specs] end]] 1]
}
set mirror_right [lindex [segment_extent [lindex $mirror_a end]] 1]
set mirror_c [pack [expr {$mirror_right - [packed_width $mirror_c]}] 0.3 $mirror_c]
set rx2 $rx1
foreach row [list $pmos $timer $logic_row $mirror_a $mirror_b $mirror_c] {
    foreach segment $row {set rx2 [expr {max($rx2, [lindex [segment_extent $segment] 1])}]}
}
set sink_x [expr {$rx2 + 0.6}]
set timing_x [expr {$rx2 + 0.6 + $pitch}]
set right_vss_x [expr {$rx2 + 0.6 + 2 * $pitch}]

# The mirror channels put the VSS tap between the unit drains and the IREF line. In the other
# channels the buses of nets that idle low lie next to each other, apart from those that idle
# high, so that no idle-low net is lifted by its neighbours while the supply ramps up.
set rtop [expr {$btop - 0.4}]
set items [list \
    {channel ""} \
    [list row mirror_a $mirror_a] \
    {channel VSS {order {sink VSS IREF}}} \
    [list row mirror_b $mirror_b] \
    {channel VSS {order {sink VSS IREF}}} \
    [list row mirror_c $mirror_c] \
    {channel VSS {split 1 order {sink latch_en q fire_buf expired spike_b}}} \
    [list row timer $timer] \
    {channel "" {split 1 order {VDD sink flush_mid VSS timing armed qb spike_b fire_b expired fire_buf q FIRE}}} \
    [list row pmos $pmos] \
    [list channel VDD [list split 1 tap [list $rx1 $rx2] \
        order {qb spike_b fire_b armed expired fire_buf q SPIKE timing} \
        bottom_order {timing SPIKE FIRE q fire_buf expired armed fire_b spike_b qb}]] \
    [list row logic $logic_row] \
    {channel VSS {split 1 order {MEM reset_mid SPIKE q latch_en latch_arm fire_buf expired armed qb spike_b fire_b}}} \
]
set buses [stack $items $rtop $mx1 $rx2]
set rbottom [dict get $buses _bottom]

lassign [dict get $buses _row_pmos] ypmos halfpmos
set yvdd [tcl::mathfunc::max {*}[lmap bus [dict get $buses VDD] {
    if {[lindex $bus 0] > $ypmos} continue
    lindex $bus 0
}]]
rect nwell [expr {$rx1 - 0.18}] [expr {$yvdd - 0.39}] [expr {$rx2 + 0.18}] [expr {$ypmos + $halfpmos}]

# TIMING CAPACITOR
# Over the right end of the rows: the top plate leaves upwards on metal4 to a via stack on the
# timing trunk, and the bottom plate reaches the right VSS trunk on a metal3 spur.
set ends [dict create]
lassign [dict get $buses _row_timer] ytimer
set cap_x [expr {$sink_x - 2.8}]
set cap_y [expr {($ytimer + $ypmos) / 2.0 - 0.5}]
lassign [mim ctime $cap_x $cap_y $time_w] x1 y1 x2 y2
set by [expr {$cap_y - $time_w / 2.0 + 0.3}]
rect m3 $cap_x [expr {$by - 0.2}] [expr {$right_vss_x + 0.3}] [expr {$by + 0.2}]
via2 $right_vss_x $by
set ty [expr {$y2 + 0.8}]
rect m4 [expr {$x1 + 0.3}] [expr {$y2 - 1.0}] [expr {$x1 + 0.8}] [expr {$ty + 0.25}]
rect m4 [expr {$x1 + 0.3}] [expr {$ty - 0.25}] [expr {$timing_x + 0.22}] [expr {$ty + 0.25}]
via3 $timing_x $ty
via2 $timing_x $ty
rect m3 [expr {$timing_x - 0.3}] [expr {$ty - 0.3}] [expr {$timing_x + 0.3}] [expr {$ty + 0.3}]
dict set ends timing [list $ty]
set right_vss_ends [list $by]

# TIE CAPACITORS
# qb, spike_b and fire_b idle high and are tied to VDD, so that each follows the supply while
# every PMOS is still off during a fast ramp. spike_b, which holds SPIKE low, gets the largest.
# The squares lie in one row above the FIRE crossing, and their bottom plates merge into one
# metal3 plate on VDD, which reaches the VDD trunk on a spur.
set fire_y [expr {$cbottom - 0.3}]
set tie_bottom [expr {$fire_y + 0.15 + 1.35}]
set x [expr {$rx1 + 0.6}]
set tie_top $tie_bottom
set k 0
foreach {net w} $ties {
    set plate [expr {$w / 2.0 + 0.93}]
    set x [expr {$x + $plate}]
    set y [expr {$tie_bottom + $plate}]
    if {$k == 0} {set tie_x0 [expr {$x - $plate}]}
    set tie_x2 [expr {$x + $plate}]
    set tie_top [expr {max($tie_top, $y + $plate)}]
    lassign [mim tie_$net $x $y $w] x1 y1 x2 y2
    lappend tie_tops [list $net $x1 $y2]
    set x [expr {$x + $plate + 0.3}]
    incr k
}
set k 0
foreach item $tie_tops {
    lassign $item net x1 y2
    set tx [dict get $ref_trunks $net]
    set ty [expr {$tie_top + 0.5 + 0.9 * $k}]
    rect m4 [expr {$x1 + 0.3}] [expr {$y2 - 1.0}] [expr {$x1 + 0.8}] [expr {$ty + 0.25}]
    rect m4 [expr {$tx - 0.22}] [expr {$ty - 0.25}] [expr {$x1 + 0.8}] [expr {$ty + 0.25}]
    via3 $tx $ty
    via2 $tx $ty
    rect m3 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$tx + 0.3}] [expr {$ty + 0.3}]
    dict lappend ends $net $ty
    incr k
}
rect m3 $tie_x0 $tie_bottom $tie_x2 $tie_top
set vdd_x [dict get $ref_trunks VDD]
set by [expr {$tie_bottom + 0.3}]
rect m3 [expr {$vdd_x - 0.3}] [expr {$by - 0.2}] $tie_x0 [expr {$by + 0.2}]
via2 $vdd_x $by
dict lappend ends VDD $by

# TRUNKS AND PORTS
# The trunks that reach the tracks under the block end on them, and IREF ends on its metal3
# track from the bias pin.
set mem_track [expr {$stop + 0.5}]
set vss_track [expr {$stop + 1.9}]
set vdd_track [expr {$stop + 2.6}]
set spike_track [expr {$stop + 5.0}]
set iref_track [expr {$btop - 1.3}]
dict lappend ends MEM $mem_track
dict lappend ends VSS $vss_track
dict lappend ends VDD $vdd_track
dict lappend ends SPIKE $spike_track
dict lappend ends FIRE $fire_y
dict lappend ends IREF $iref_track
dict for {net list} $buses {
    if {[string index $net 0] ne "_" && [llength $list] > 1 && ![dict exists $ref_trunks $net] \
            && $net ni {sink timing}} {
        error "lif_refractory: $net has [llength $list] buses and no trunk"
    }
}
dict for {net x} $ref_trunks {
    set span($net) [trunk $buses $net $x [expr {[dict exists $ends $net] ? [dict get $ends $net] : {}}]]
}

set span(sink) [trunk $buses sink $sink_x]
set span(timing) [trunk $buses timing $timing_x [dict get $ends timing]]
set right_vss [dict create VSS [lmap bus [dict get $buses VSS] {
    if {[lindex $bus 1] eq ""} continue
    set bus
}]]
set span(right_vss) [trunk $right_vss VSS $right_vss_x $right_vss_ends]

foreach net {VSS VDD MEM SPIKE FIRE} {trunk_port $net $span($net) bottom}
trunk_port IREF $span(IREF) top

# LIF_CHANNEL
# The synapse runs along the bottom, the membrane sits above its left part and the bias on
# top. The refractory and the comparator stand right of the membrane, under the bias outputs,
# with R_th beside the bias and C_TH over its rows. VDD and VSS run up the left edge in metal2,
# and inter-block wires cross the gaps in metal3 1.34 um clear of C_m.

load lif_channel -force

proc place_block {cell dx dy} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $dx] [um $dy]
}

foreach cell {lif_synapse lif_membrane lif_bias lif_comparator lif_refractory} {
    place_block $cell {*}[dict get $offset $cell]
}
set top [expr {$btop + $bheight}]

# SUPPLY RAILS
set vssx -1.2
set vddx -0.5
rect m2 [expr {$vssx - 0.2}] 0 [expr {$vssx + 0.2}] $top
rect m2 [expr {$vddx - 0.2}] 0 [expr {$vddx + 0.2}] $top

proc jumper {x1 x2 y} {
    via2 $x1 $y
    via2 $x2 $y
    rect m3 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.15}]
}

jumper [expr {$sdx - 43.0}] $vddx [expr {$sdy - 1.0}]
jumper [expr {$sdx - 43.6}] $vssx [expr {$sdy - 12.0}]
jumper [expr {$mdx - 18.8}] $vssx [expr {$mdy - 4.0}]
jumper [expr {$bdx - 37.8}] $vddx [expr {$bdy - 20.0}]
jumper [expr {$bdx - 38.4}] $vssx [expr {$bdy - 3.0}]

# MEM, VBC AND ILK
set track [expr {$stop + 0.5}]
set memx [expr {$mdx + 27.4}]
vwire m2 [expr {$sdx + 15.6}] [expr {$sdy + 0.3}] [expr {$track + 0.2}]
vwire m2 $memx [expr {$track - 0.2}] [expr {$stop + 4.0 + 0.2}]
jumper [expr {$sdx + 15.6}] $memx $track

set track [expr {$stop + 1.2}]
set vbcx [expr {$bdx + 10.9}]
vwire m2 [expr {$sdx + 16.2}] [expr {$sdy + 0.3}] [expr {$track + 0.2}]
vwire m2 $vbcx [expr {$track - 0.2}] [expr {$mtop + 3.2}]
jumper [expr {$sdx + 16.2}] $vbcx $track

vwire m2 [expr {$mdx + 25.0}] [expr {$mtop - 0.2}] [expr {$mtop + 3.2}]

# LEAK CODE PINS
set x1 -2.5
foreach net {LK0 LK1 LK2} k {0 1 2} {
    set x [expr {$mdx + 28.0 + 0.6 * $k}]
    set y [expr {$stop + 2.4 + 0.5 * $k}]
    vwire m2 $x [expr {$y - 0.18}] [expr {$stop + 4.2}]
    via1 $x $y
    hwire m1 $y $x1 $x
    pin_label $net m1 $x1 [expr {$y - 0.13}] [expr {$x1 + 0.5}] [expr {$y + 0.13}]
}

# COMPARATOR AND REFRACTORY
# ITAIL, ICMP and ITH reach the bias pins on the comparator's own trunks. IREF drops from its
# bias pin onto a metal3 track over the comparator's trunks, FIRE crosses between the two
# blocks in metal3 at the foot of their trunks, and MEM, VSS, VDD and SPIKE run in metal3
# through the gap under the membrane, below C_m by more than 1.34 um.
vwire m2 $iref_x [expr {$iref_track - 0.19}] [expr {$btop + 0.2}]
jumper $iref_x [dict get $ref_trunks IREF] $iref_track

jumper [dict get $ref_trunks FIRE] [dict get $cmp_trunks FIRE] $fire_y

set cmp_mem_x [dict get $cmp_trunks MEM]
vwire m2 $cmp_mem_x [expr {$mem_track - 0.19}] [expr {$fire_y + 0.2}]
jumper [expr {$sdx + 15.6}] $cmp_mem_x $mem_track
via2 [dict get $ref_trunks MEM] $mem_track
foreach net {VSS VDD} rail [list $vssx $vddx] y [list $vss_track $vdd_track] {
    set x [dict get $cmp_trunks $net]
    vwire m2 $x [expr {$y - 0.19}] [expr {$fire_y + 0.2}]
    jumper $rail $x $y
    via2 [dict get $ref_trunks $net] $y
}
set right [expr {$sdx + 56.58}]
set x [dict get $ref_trunks SPIKE]
jumper $x $x $spike_track
rect m3 $x [expr {$spike_track - 0.15}] $right [expr {$spike_track + 0.15}]
pin_label SPIKE m3 [expr {$right - 0.5}] [expr {$spike_track - 0.15}] $right [expr {$spike_track + 0.15}]

# SUBSTRATE TAP
# VSS is tied to the substrate here as well as in every block, with a labelled tap under the rail.
set y [expr {$stop + 1.0}]
tap psd $y [expr {$vssx - 0.45}] [expr {$vssx + 0.45}]
via1 $vssx $y
box values [um [expr {$vssx - 0.3}]] [um [expr {$y - 0.1}]] [um [expr {$vssx + 0.3}]] [um [expr {$y + 0.1}]]
label VSS c m1

# CHANNEL PINS
set x [expr {$sdx + 54.6}]
pin_label IIN m2 [expr {$x - 0.13}] [expr {$sdy - 0.1}] [expr {$x + 0.13}] 1.0
set x [expr {$bdx - 37.2}]
rect m2 [expr {$x - 0.13}] [expr {$top - 1.0}] [expr {$x + 0.13}] $top
pin_label IBIAS m2 [expr {$x - 0.13}] [expr {$top - 0.5}] [expr {$x + 0.13}] $top
pin_label VDD m2 [expr {$vddx - 0.2}] [expr {$top - 0.5}] [expr {$vddx + 0.2}] $top
pin_label VSS m2 [expr {$vssx - 0.2}] [expr {$top - 0.5}] [expr {$vssx + 0.2}] $top

# OUTPUT

load lif_channel
cellname delete (UNNAMED)
writeall force
gds write lif_channel.gds
quit -noprompt
