# Comparator layout
source layout/common.tcl

# Place a MIM with pins on metal3: T (top plate, brought out below on metal4) and B (bottom plate)
proc mim {name w l x y} {
    set def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $def
    lassign [paint_box mimcap -100 -100 100 100] cx0 cy0 cx1 cy1
    lassign [paint_box metal3 -100 -100 100 100] mx0 my0 mx1 my1
    lassign [paint_box metal4 -100 -100 [expr {$cx1 + 0.1}] 100] tx0 ty0 tx1 ty1
    load $::top_cell
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name

    # Top plate: metal4 down past the bottom plate, via3 onto a metal3 pad of its own
    set xt [snap5 [expr {$x + ($cx0 + $cx1) / 2.0}]]
    set yt [snap5 [expr {$y + $my0 - 1.8}]]
    rect m4 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$y + $ty0 + 0.5}]
    set_box [expr {$xt - 0.16}] [expr {$yt - 0.16}] [expr {$xt + 0.16}] [expr {$yt + 0.16}]
    sky130::via3_draw
    rect m3 [expr {$xt - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]

    # Bottom plate: from its margin beyond the capacitor
    set xb [snap5 [expr {$x + ($cx1 + $mx1) / 2.0}]]
    set yb [snap5 [expr {$y + $my0 + 0.15}]]
    lassign [device_box $name] bx0 by0 bx1 by1
    return [dict create T [list $xt $yt] B [list $xb $yb] box [list $bx0 [expr {$yt - 0.5}] $bx1 $by1]]
}

# Top edge of a generated device above its origin, in um
proc device_top {gencell args} {
    set def [magic::gencell_makecell sky130::$gencell {*}$args botc 0 viagb 100]
    load $def
    select top cell
    set top [lindex [box_um] 3]
    select clear
    load $::top_cell
    return $top
}

# ---- Devices from the schematic
set fp [open ip/comparator.sp]
set lines [split [read $fp] "\n"]
close $fp
set inside 0
set devices {}
foreach line $lines {
    if {[string match ".subckt comparator*" $line]} { set inside 1; continue }
    if {[string match ".ends*" $line]} { set inside 0 }
    if {!$inside || ![string match "x*" $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set params [dict create]
    set nodes {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first "=" $word] > 0} {
            lassign [split $word "="] key value
            dict set params $key $value
        } elseif {[string match "sky130_fd_pr__*" $word]} {
            set model $word
        } else {
            lappend nodes $word
        }
    }
    lappend devices [list [lindex $words 0] $model $nodes $params]
}
puts "layout: [llength $devices] devices read from ip/comparator.sp"

# Split the input pair into halves (ABBA, dummies outside); keep resistors and MIMs by name
set units {}
set passives [dict create]
set split_done 0
foreach device $devices {
    lassign $device name model nodes params
    if {[string match "*nfet*" $model] || [string match "*pfet*" $model]} {
        if {$name in {xm1 xm2}} {
            if {$split_done} continue
            set split_done 1
            set half [list w [expr {[dict get $params w] / 2.0}] l [dict get $params l]]
            set m1 [lindex [lsearch -inline -index 0 $devices xm1] 2]
            set m2 [lindex [lsearch -inline -index 0 $devices xm2] 2]
            lappend units [list xdm0 $model {VSS VSS VSS VSS} $half 1]
            lappend units [list xm1a $model $m1 $half 1]
            lappend units [list xm2a $model $m2 $half 1]
            lappend units [list xm2b $model $m2 $half 1]
            lappend units [list xm1b $model $m1 $half 1]
            lappend units [list xdm1 $model {VSS VSS VSS VSS} $half 1]
            continue
        }
        # Fold the inverter's wide current source into four fingers, so it is no taller than the row
        if {$name eq "xmi1ps"} {
            lappend units [list $name $model $nodes [list w [expr {[dict get $params w] / 4.0}] l [dict get $params l]] 4]
            continue
        }
        lappend units [list $name $model $nodes [list w [dict get $params w] l [dict get $params l]] 1]
    } else {
        dict set passives $name [list $model $nodes $params]
    }
}

# Join runs of identical parallel units (same model, size and nets) into one device of several fingers;
# the finger straps need W of 2 um or more
set grouped {}
foreach item $units {
    lassign $item name model nodes size fingers
    if {[llength $grouped] > 0} {
        lassign [lindex $grouped end] pname pmodel pnodes psize pcount
        if {$fingers == 1 && $pmodel eq $model && $pnodes eq $nodes && $psize eq $size && [dict get $size w] >= 2} {
            lset grouped end 4 [expr {$pcount + 1}]
            continue
        }
    }
    lappend grouped $item
}
set units $grouped

# Two rows. The upper one holds the fast path from the pair to COMP_N under the resistors; the lower one
# the switches and their logic, with the tails and starvers under the devices that they feed
set upper_order {
    xmt1 xdm0 xm1a xm2a xm1b xdm1 xm7 xm5 xm6 xm8 xmi1pb xmi1p xmi1n
    xmkn xmkp xmian xmiap xmicn xmicp xmibn xmibp xmnan xmnab xmnap xmnbp
    xmiab xmiapb xmians xmiaps xmb1n xmb1p xmb2n xmb2p xmkns xmkps
}
set lower_order {
    xmsopn xmsopp xmdopn xmdopp xmscn xmscp xmdcn xmdcp xmt2a xmi1ps xmi1ns0
    xmc1n xmc1p xmc2n xmc2p xmncna xmncnb xmncpa xmncpb xmc3n xmc3p xmc4n xmc4p
    xmnona xmnonb xmnopa xmnopb xmo3n xmo3p xmo4n xmo4p
}
set rows [dict create]
foreach row {lower upper} {
    set list {}
    foreach name [set ${row}_order] {
        set i [lsearch -index 0 $units $name]
        if {$i < 0} {
            puts "Error: the placement names a device the schematic lacks: $name"
            continue
        }
        lappend list [lindex $units $i]
    }
    dict set rows $row $list
}
set placed [concat [dict get $rows lower] [dict get $rows upper]]
foreach item $units {
    if {[lsearch -index 0 $placed [lindex $item 0]] < 0} {
        puts "Error: the placement leaves out [lindex $item 0]"
    }
}

cell_begin comparator

# Channel heights, each checked against its tracks below
set gap 1.2
set channel_lower 12.0
set channel_upper_mos 14.0
set channel_upper_top 6.5

# Place one row of MOS with their top edges aligned at top_edge; returns its pins and right end
proc place_row {items x0 top_edge} {
    set pins_list {}
    set x $x0
    foreach item $items {
        lassign $item name model nodes size fingers
        set gencell [string map {sky130_fd_pr__ ""} $model]
        set l [dict get $size l]
        set w [dict get $size w]
        set top [device_top $model w $w l $l nf $fingers]
        set y [snap5 [expr {$top_edge - $top}]]
        set pins [mos $name sky130_fd_pr__$gencell [expr {$x + 1.1 + $fingers * ($l + 0.29) / 2.0 + 0.5}] $y \
            w $w l $l nf $fingers]
        lassign $nodes d g s b
        lappend pins_list $pins [list D $d G $g S $s B $b]
        set x [expr {[lindex [dict get $pins box] 2] + 0.45 + $::gap}]
    }
    return [list $pins_list $x]
}

# Lowest bottom and highest top of a row's devices
proc row_extent {pins_list} {
    set bottom 1e9
    set top -1e9
    foreach {pins nets_of} $pins_list {
        set bottom [expr {min($bottom, [lindex [dict get $pins box] 1])}]
        set top [expr {max($top, [lindex [dict get $pins box] 3])}]
    }
    return [list $bottom $top]
}

# ---- Lower row, its channel, the upper row
lassign [place_row [dict get $rows lower] 0.0 10.0] pins_lower right_lower
lassign [row_extent $pins_lower] lower_bottom lower_top
set lower_base [expr {$lower_top + 1.2}]

# Find the upper row's tallest device first, so that its bottom clears the lower channel
set upper_height 0
foreach item [dict get $rows upper] {
    lassign $item name model nodes size fingers
    set top [device_top $model w [dict get $size w] l [dict get $size l] nf $fingers]
    set def [magic::gencell_makecell sky130::$model \
        w [dict get $size w] l [dict get $size l] nf $fingers botc 0 viagb 100]
    load $def
    select top cell
    set height [expr {$top - [lindex [box_um] 1]}]
    select clear
    load comparator
    set upper_height [expr {max($upper_height, $height)}]
}
set upper_edge [expr {$lower_base + $channel_lower + 1.0 + $upper_height}]
lassign [place_row [dict get $rows upper] 0.0 $upper_edge] pins_upper right_upper
lassign [row_extent $pins_upper] upper_bottom upper_top
puts "layout: lower row [format %.1f $right_lower] um, upper row [format %.1f $right_upper] um"

set mos_base [expr {$upper_top + 1.2}]
set top_base [expr {$mos_base + $channel_upper_mos + 0.6}]
set top_y [expr {$top_base + $channel_upper_top + 1.5}]

# ---- Top row: degeneration, loads and common-mode resistors over the pair and stage 2, then the MIMs
# Start the row so that the loads' X ends land over stage 2's gates
set stage2 {}
foreach {pins nets_of} $pins_upper {
    if {[dict get $nets_of G] in {X1 X2}} { lappend stage2 [lindex [dict get $pins G] 0] }
}
set stage2_x [expr {[tcl::mathfunc::max {*}$stage2]}]

proc res_len {name} {
    return [dict get [lindex [dict get $::passives $name] 2] l]
}
proc res_model {name} {
    return [string map {sky130_fd_pr__ ""} [lindex [dict get $::passives $name] 0]]
}
proc res_nodes {name} {
    return [lindex [dict get $::passives $name] 1]
}

# Bars of about 21 um: loads 6 a side, common mode 10 a side, the degeneration in halves
set arrays {
    xr1 xr2 2
    xrl1 xrl2 6
    xra xrb 10
}
set pins_top {}
set lead 4.5
foreach {a b n} [lrange $arrays 0 5] {
    set lead [expr {$lead + (2 * $n + 2) * 0.83}]
}
set x [expr {$stage2_x - $lead}]
set ends [dict create \
    xr1 {A0 IA A1 T} xr2 {B0 T B1 IB} \
    xrl1 {A0 VIN A1 X1} xrl2 {B0 VIN B1 X2} \
    xra {A0 D5 A1 G8} xrb {B0 Y B1 G8}]
foreach {a b n} $arrays {
    set l [expr {double([res_len $a]) / $n}]
    if {abs([res_len $b] - [res_len $a]) > 0.001} { puts "Error: $a and $b differ in length" }
    set segment [expr {round($l * 200.0) / 200.0}]
    set half_height [expr {$segment / 2.0 + 3.0}]
    set width [expr {(2 * $n + 2) * 0.83 + 1.0}]
    set pins [resistor_pair ${a}_$b sky130_fd_pr__[res_model $a] [expr {$x + $width / 2.0}] \
        [expr {$top_y + $half_height}] $n l $segment]
    set nets_of [list B VSS]
    foreach name [list $a $b] {
        foreach {pin net} [dict get $ends $name] {
            lappend nets_of $pin $net
            if {$net ni [res_nodes $name]} { puts "Error: $name has no node $net" }
        }
    }
    lappend pins_top $pins $nets_of
    puts "layout: ${a}/$b as 2 x $n bars of [format %.3f $segment] um"
    set x [expr {[lindex [dict get $pins box] 2] + 1.5}]
}

# MIMs after the resistors
foreach name {xcc xcs1 xctap} {
    lassign [dict get $passives $name] model nodes params
    set w [dict get $params w]
    set l [dict get $params l]
    set pins [mim $name $w $l [expr {$x + $w / 2.0 + 2.0}] [expr {$top_y + $l / 2.0 + 3.0}]]
    lassign $nodes t bot
    lappend pins_top $pins [list T $t B $bot]
    set x [expr {[lindex [dict get $pins box] 2] + 1.5}]
}
set right [expr {max($right_lower, $right_upper, $x)}]
set ports {VIN 1 VSS 2 VOUT 3 TAP 4 CAL_EN 5 BOOST_EN 6 NB 7 PB 8 IA 9 IB 10 COMP 11 COMP_N 12}

# Span of each net's pins in one group
proc spans {pins_list} {
    set span [dict create]
    foreach {pins nets_of} $pins_list {
        foreach {pin net} $nets_of {
            set px [lindex [dict get $pins $pin] 0]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
            } else {
                dict set span $net [list $px $px]
            }
        }
    }
    return $span
}
set groups {lower mos top}
set span_lower [spans $pins_lower]
set span_mos [spans $pins_upper]
set span_top [spans $pins_top]

# Nets in several groups meet on metal3 links near their pins, at gaps between the risers that a link
# passes: a link into the lower channel crosses the upper row, one into the top group the upper channel
proc riser_gaps {pins_list} {
    set xs {}
    foreach {pins nets_of} $pins_list {
        foreach {pin net} $nets_of {
            lappend xs [lindex [dict get $pins $pin] 0]
        }
    }
    set xs [lsort -real $xs]
    set found {}
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        for {set g [expr {$a + 0.75}]} {$g <= $b - 0.75} {set g [expr {$g + 0.9}]} {
            lappend found [snap5 $g]
        }
    }
    for {set g [expr {[lindex $xs end] + 0.75}]} {$g < [lindex $xs end] + 40} {set g [expr {$g + 0.9}]} {
        lappend found [snap5 $g]
    }
    return $found
}
set gaps_lower [riser_gaps [concat $pins_lower $pins_upper]]
set gaps_top [riser_gaps [concat $pins_upper $pins_top]]
set gaps_both [riser_gaps [concat $pins_lower $pins_upper $pins_top]]

# Take the gap nearest x from a list and from every list that shares it
proc take_gap {names want} {
    set list [set ::[lindex $names 0]]
    set best -1
    set best_d 1e9
    foreach g $list {
        set ok 1
        foreach other [lrange $names 1 end] {
            if {[lsearch -exact -real [set ::$other] $g] < 0} { set ok 0; break }
        }
        if {!$ok} continue
        set d [expr {abs($g - $want)}]
        if {$d < $best_d} { set best $g; set best_d $d }
    }
    foreach name {gaps_lower gaps_top gaps_both} {
        set list [set ::$name]
        foreach g $list {
            if {abs($g - $best) < 0.9} {
                set i [lsearch -exact -real $list $g]
                set list [lreplace $list $i $i]
            }
        }
        set ::$name $list
    }
    return $best
}

# Link the fast nets first, so that they get the gaps nearest their pins
set links {}
set nets [lsort -unique [concat [dict keys $span_lower] [dict keys $span_mos] [dict keys $span_top]]]
set first {X1 X2 Y D5 Z1 Z2 G8 I1N I1P T2 G1}
set nets [concat [lmap net $first {expr {$net in $nets ? $net : [continue]}}] \
    [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
foreach net $nets {
    set present {}
    foreach group $groups {
        if {[dict exists [set span_$group] $net]} { lappend present $group }
    }
    for {set k 1} {$k < [llength $present]} {incr k} {
        set ga [lindex $present [expr {$k - 1}]]
        set gb [lindex $present $k]
        lassign [dict get [set span_$ga] $net] a0 a1
        lassign [dict get [set span_$gb] $net] b0 b1

        # Aim at the overlap of the two spans, or between them
        set lo [expr {max($a0, $b0)}]
        set hi [expr {min($a1, $b1)}]
        set want [expr {($lo + $hi) / 2.0}]
        switch -- "$ga $gb" {
            "lower mos" { set xl [take_gap {gaps_lower gaps_both} $want] }
            "mos top" { set xl [take_gap {gaps_top gaps_both} $want] }
            default { set xl [take_gap {gaps_both gaps_lower gaps_top} $want] }
        }
        lappend links [list $net $ga $gb $xl]
        foreach group [list $ga $gb] {
            lassign [dict get [set span_$group] $net] a b
            dict set span_$group $net [list [expr {min($a, $xl)}] [expr {max($b, $xl)}]]
        }
    }
}

# Pack a channel's tracks by left edge from base, upwards or downwards; the fast nodes take the tracks
# nearest their devices, one row each
proc pack {span_name base pitch fast} {
    upvar $span_name span
    set order {}
    foreach net [dict keys $span] {
        lappend order [list $net [lindex [dict get $span $net] 0]]
    }
    set order [lsort -real -index 1 $order]
    set first {}
    foreach net $fast {
        set i [lsearch -index 0 $order $net]
        if {$i >= 0} {
            lappend first [lindex $order $i]
            set order [lreplace $order $i $i]
        }
    }
    set order [concat $first $order]
    set row_end {}
    set track_y [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $span $net] a b
        set placed 0
        for {set k 0} {$k < [llength $row_end]} {incr k} {
            if {[lindex $row_end $k] < $a - 1.0} {
                lset row_end $k $b
                dict set track_y $net [expr {$base + $k * $pitch}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            dict set track_y $net [expr {$base + [llength $row_end] * $pitch}]
            lappend row_end $b
        }
    }
    return [list $track_y [llength $row_end]]
}

# Run the supplies and the bias along the whole lower channel
foreach net {VIN VSS NB PB} {
    if {[dict exists $span_lower $net]} {
        lassign [dict get $span_lower $net] a b
        dict set span_lower $net [list -1.0 [expr {max($b, $right)}]]
    }
}
foreach net {X1 X2 Y D5 G8 Z1 Z2 Z3 I1N I1P T2 COMP_N} {
    foreach group $groups {
        if {[dict exists [set span_$group] $net]} {
            lassign [dict get [set span_$group] $net] a b
            puts "layout: $net $group span [format %.1f $a] to [format %.1f $b]"
        }
    }
}
set fast {Z1 Y X1 X2 D5 Z2 Z3 G1 I1N I1P T2 G8}
lassign [pack span_lower [expr {$lower_base + 0.2}] 0.9 {G1 T2 I1N I1P}] y_lower count_lower
lassign [pack span_mos [expr {$mos_base + 0.2}] 0.9 $fast] y_mos count_mos
set top_fast {X1 X2 Y D5 G8}
lassign [pack span_top [expr {$top_base + 0.2}] 0.9 $top_fast] y_top count_top
puts "layout: tracks: lower $count_lower, upper $count_mos, under the resistors $count_top"
foreach {count height} [list $count_lower $channel_lower $count_mos $channel_upper_mos $count_top $channel_upper_top] {
    if {$count * 0.9 > $height} { puts "Error: a channel is too small ($count tracks in $height um)" }
}

# Check that no two risers of a group come closer than metal3 spacing
foreach group {pins_lower pins_upper pins_top} {
    set xs {}
    foreach {pins nets_of} [set $group] {
        foreach {pin net} $nets_of {
            lappend xs [list [lindex [dict get $pins $pin] 0] $net]
        }
    }
    set xs [lsort -real -index 0 $xs]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        lassign [lindex $xs [expr {$i - 1}]] xa na
        lassign [lindex $xs $i] xb nb
        if {$xb - $xa < 0.6 && $na ne $nb} {
            puts "Error: risers of $na and $nb at x $xa and $xb ($group)"
        }
    }
}

# Risers, links, tracks and the labelled ports
foreach {group pins_list} [list lower $pins_lower mos $pins_upper top $pins_top] {
    foreach {pins nets_of} $pins_list {
        foreach {pin net} $nets_of {
            lassign [dict get $pins $pin] px py
            riser $px $py [dict get [set y_$group] $net]
        }
    }
}
foreach link $links {
    lassign $link net ga gb xl
    set y0 [dict get [set y_$ga] $net]
    set y1 [dict get [set y_$gb] $net]
    rect m3 [expr {$xl - 0.15}] $y0 [expr {$xl + 0.15}] $y1
    via2 [expr {$xl - 0.14}] [expr {$y0 - 0.14}] [expr {$xl + 0.14}] [expr {$y0 + 0.14}]
    via2 [expr {$xl - 0.14}] [expr {$y1 - 0.14}] [expr {$xl + 0.14}] [expr {$y1 + 0.14}]
}
set labelled {}
foreach group $groups {
    set span [set span_$group]
    set ys [set y_$group]
    foreach net [dict keys $span] {
        lassign [dict get $span $net] a b
        set y [dict get $ys $net]
        if {[dict exists $ports $net] && $net ni $labelled} {
            pin $net m2 [expr {$a - 0.3}] [expr {$y - 0.2}] [expr {$b + 0.3}] [expr {$y + 0.2}] [dict get $ports $net]
            lappend labelled $net
        } else {
            track [expr {$a - 0.3}] [expr {$b + 0.3}] $y
        }
    }
}
foreach net [dict keys $ports] {
    if {$net ni $labelled} { puts "Error: port $net has no track" }
}

cell_end
quit -noprompt
