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

proc row_pins {segments} {
    set pins {}
    foreach segment $segments {
        lassign $segment gen w l x nets
        set nf [segment_nf $segment]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $nets $j]
            if {$net ne ""} {lappend pins [list $net [contact_x $x $l $nf $j]]}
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
                set middle [expr {($first + $i - 1) / 2}]
                lappend rails [list [lindex $gates $first] [gate_x $x $l $nf $middle] \
                    [expr {[gate_x $x $l $nf $first] - $l / 2.0 + 0.02}] \
                    [expr {[gate_x $x $l $nf [expr {$i - 1}]] + $l / 2.0 - 0.02}] \
                    [expr {$w / 2.0 + [gate_contact_offset $gen]}]]
                set first $i
            }
        }
    }
    return $rails
}

proc place_dummy {name gen w y xnear side} {
    global dummy_length
    set l $dummy_length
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
    foreach segment $segments {
        lassign $segment gen w l x nets gates ends
        set nf [segment_nf $segment]
        device ${name}_$k $gen $x $y w $w l $l nf $nf guard 0
        if {$ends eq "left" || $ends eq "both"} {
            place_dummy ${name}_${k}_dl $gen $w $y [contact_x $x $l $nf 0] left
        }
        if {$ends eq "right" || $ends eq "both"} {
            place_dummy ${name}_${k}_dr $gen $w $y [contact_x $x $l $nf $nf] right
        }
        foreach rail [row_rails [list $segment]] {
            lassign $rail net xs x1 x2 strip
            hwire m1 [expr {$side eq "down" ? $y - $strip : $y + $strip}] $x1 $x2 0.115
        }
        incr k
    }
}

# stack places rows from the top down, starting at y = top. items holds
#   {row NAME SEGMENTS ?down?}, {channel TAP} and {gap HEIGHT}
# where down takes the row's gate rails along its lower gate contacts into the channel below,
# and TAP is the net of the well or substrate tap along a channel ("" for none). It returns a
# dict net -> list of {y x1 x2} buses, for the trunks, and the bottom as _bottom.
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
            set y [expr {$y - $half}]
            continue
        }

        # CHANNEL
        lassign $item kind tap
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
        set topnets {}
        set bottomnets {}
        foreach pin [concat $down $downrails] {lappend topnets [lindex $pin 0]}
        foreach rail $up {lappend bottomnets [lindex $rail 0]}
        set topnets [lsort -unique $topnets]
        set bottomnets [lsort -unique $bottomnets]
        set order {}
        foreach net $topnets {if {$net ni $bottomnets} {lappend order $net}}
        foreach net $topnets {if {$net in $bottomnets} {lappend order $net}}
        foreach net $bottomnets {if {$net ni $order} {lappend order $net}}
        if {$tap ne ""} {
            set order [concat [list $tap] [lsearch -all -inline -not -exact $order $tap]]
        }

        # Margins keep a tap 0.19 um from the poly contacts (licon.14) and a bus clear of the
        # via on a gate rail.
        set busy {}
        set y [expr {$y - ([lindex $order 0] eq $tap ? 0.40 : 0.24)}]
        foreach net $order {
            lappend busy $y
            set y [expr {$y - 0.40}]
        }
        set y [expr {$y + 0.40 - ([lindex $order end] eq $tap ? 0.40 : 0.24)}]
        set rowabove [expr {$k - 1}]
        foreach net $order yb $busy {
            set xs {}
            foreach pin $down {
                lassign $pin pnet px
                if {$pnet ne $net} continue
                via1 $px $rowy($rowabove)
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
            foreach rail $up {
                lassign $rail rnet px
                if {$rnet ne $net} continue
                lappend xs $px
                lappend pending [list $px $yb [expr {$k + 1}] [lindex $rail 4]]
            }
            if {$net eq $tap} {
                tap [expr {$tap eq "VSS" ? "psd" : "nsd"}] $yb $x1 $x2
                dict lappend buses $net [list $yb $x1 $x2]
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
            lassign $item px yb k strip
            set ys [expr {$rowy($k) + $strip}]
            via1 $px $ys
            vwire m2 $px [expr {$ys - 0.18}] [expr {$yb + 0.18}]
            via1 $px $yb
        }
    }
    dict set buses _bottom $y
    return $buses
}

proc merge_buses {a b} {
    dict for {net list} $b {
        if {$net eq "_bottom"} continue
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
    [pair_row tail_top ITAIL] \
    {channel VDD} \
    [pair_row tail_bottom ITAIL] \
    {channel VDD} \
    [pair_row cmp ICMP] \
    {channel VDD} \
    [list row ref_stack [list [list pfet_01v8 $pw $pl 0 {IREF "" VDD "" vbc_stack} \
        [list $vbp $vbp VBC VBC] both]]] \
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
# 14 um squares whose bottom plates merge into one metal3 shield on VSS.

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
foreach {name dx dy} {cm_1 -8.1 7.7 cm_2 8.1 7.7 cm_3 -8.1 -7.7 cm_4 8.1 -7.7} {
    lassign [mim $name [expr {$capx + $dx}] [expr {$capy + $dy}] 14] x1 y1 x2 y2
    set tab [expr {$dy > 0 ? $y1 + 1.0 : $y2 - 1.0}]
    rect m4 [expr {$x1 + 0.3}] $capy [expr {$x1 + 2.8}] $tab
}
rect m3 [expr {$capx - 16.03}] [expr {$capy - 14.9}] [expr {$capx + 16.03}] [expr {$capy + 14.9}]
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

# LIF_CHANNEL
# The synapse runs along the bottom, the membrane sits above its left part and the bias on
# top. The comparator and the refractory stage go to the right of the membrane, under the
# bias outputs ITAIL, ICMP, IREF and ITH, and beside the bias; C_TH goes over the bias rows.
# VDD and VSS run up the left edge in metal2, and inter-block wires cross the gaps in metal3
# 1.34 um clear of C_m.

load lif_channel -force

proc place_block {cell x y} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load lif_channel
    set dx [expr {$x - $x1 * 0.005}]
    set dy [expr {$y - $y1 * 0.005}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    return [list $dx $dy [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

lassign [place_block lif_synapse 0.5 0.5] sdx sdy swidth sheight
set stop [expr {0.5 + $sheight}]
lassign [place_block lif_membrane 0.5 [expr {$stop + 4.0}]] mdx mdy mwidth mheight
set mtop [expr {$stop + 4.0 + $mheight}]
lassign [place_block lif_bias 0.5 [expr {$mtop + 3.0}]] bdx bdy bwidth bheight
set top [expr {$mtop + 3.0 + $bheight}]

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
