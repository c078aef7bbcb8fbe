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

# Place a narrow poly resistor: P top end, N bottom end, B ring below the bottom end at the centre, so
# that the P riser passing down beside the body meets no other pin
proc narrow_resistor {name gencell x y args} {
    set def [magic::gencell_makecell sky130::$gencell {*}$args viagb 100]
    load $def
    # Search the whole body: a resistor of 200 um reaches past 100 um from its centre
    set top [paint_box metal1 -0.5 0.2 0.5 1000]
    set bottom [paint_box metal1 -0.5 -1000 0.5 -0.2]
    set ring [paint_box metal1 -0.5 -1000 0.5 [expr {[lindex $bottom 1] - 0.01}]]
    load $::top_cell
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    lassign [device_box $name] bx0 by0 bx1 by1
    set yp [expr {$y + ([lindex $top 1] + [lindex $top 3]) / 2.0}]
    set yn [expr {$y + ([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
    set yb [expr {$y + ([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    stack_at [expr {$x - 0.7}] $yp
    stack_at [expr {$x + 0.7}] $yn
    stack_at $x $yb

    # Bridge each end's contact head to its stack on metal1
    rect m1 [expr {$x - 0.7}] [expr {$yp - 0.13}] [expr {$x + [lindex $top 2]}] [expr {$yp + 0.13}]
    rect m1 [expr {$x + [lindex $bottom 0]}] [expr {$yn - 0.13}] [expr {$x + 0.7}] [expr {$yn + 0.13}]
    return [dict create P [list [expr {$x - 0.7}] $yp] N [list [expr {$x + 0.7}] $yn] \
        B [list $x $yb] box [list $bx0 $by0 $bx1 $by1]]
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

# Split the input pair into halves (ABBA, dummies outside) and its resistors into series halves
set row_mos {}
set row_top {}
set split_done 0
foreach device $devices {
    lassign $device name model nodes params
    if {[string match "*nfet*" $model] || [string match "*pfet*" $model]} {
        lassign $nodes d g s b
        if {$name in {xm1 xm2}} {
            if {$split_done} continue
            set split_done 1
            set half [list w [expr {[dict get $params w] / 2.0}] l [dict get $params l]]
            set m1 [lindex [lsearch -inline -index 0 $devices xm1] 2]
            set m2 [lindex [lsearch -inline -index 0 $devices xm2] 2]
            lappend row_mos [list xdm0 $model {VSS VSS VSS VSS} $half]
            lappend row_mos [list xm1a $model $m1 $half]
            lappend row_mos [list xm2a $model $m2 $half]
            lappend row_mos [list xm2b $model $m2 $half]
            lappend row_mos [list xm1b $model $m1 $half]
            lappend row_mos [list xdm1 $model {VSS VSS VSS VSS} $half]
            continue
        }
        lappend row_mos [list $name $model $nodes [list w [dict get $params w] l [dict get $params l]]]
    } elseif {[string match "*res_high_po*" $model]} {
        lappend row_top [list $name res $model $nodes [dict get $params l]]
    } elseif {[string match "*cap_mim*" $model]} {
        lappend row_top [list $name cap $model $nodes [list [dict get $params w] [dict get $params l]]]
    }
}

# Join runs of identical parallel units (same model, size and nets) into one device of several fingers;
# the finger straps need W of 2 um or more
set grouped {}
foreach item $row_mos {
    lassign $item name model nodes size
    if {[llength $grouped] > 0} {
        lassign [lindex $grouped end] pname pmodel pnodes psize pcount
        if {$pmodel eq $model && $pnodes eq $nodes && $psize eq $size && [dict get $size w] >= 2} {
            lset grouped end 4 [expr {$pcount + 1}]
            continue
        }
    }
    lappend grouped [list $name $model $nodes $size 1]
}
set row_mos $grouped

# Order the core along the fast path so that G1, X1/X2, Y, D5, Z1 and Z2 each span a few neighbours;
# the logic stays at the left, the starvers at the right
set core_order {
    xmt1 xmt2a xmsopn xmsopp xmdopn xmdopp xmscn xmscp xmdcn xmdcp
    xdm0 xm1a xm2a xm1b xdm1 xm7 xm5 xm6 xm8 xmi1ps xmi1pb xmi1p xmi1n xmi1ns0
    xmian xmiap xmiab xmiapb xmkp xmkn xmicn xmicp xmibn xmibp xmnan xmnap xmnab xmnbp
    xmians xmiaps xmkps xmkns
}
set ordered {}
foreach item $row_mos {
    if {[lindex $item 0] ni $core_order} { lappend ordered $item }
}
set skipped {}
foreach name $core_order {
    set i [lsearch -index 0 $row_mos $name]
    if {$i < 0} {
        lappend skipped $name
        continue
    }
    lappend ordered [lindex $row_mos $i]
}
set row_mos $ordered
if {[llength $skipped] > 0} { puts "Error: the placement names devices the schematic lacks: $skipped" }

# Interleave the pair's resistors: loads ABBA, degeneration ABBA, each in two series halves
proc res_halves {a b} {
    lassign $a na kind_a ma nodes_a la
    lassign $b nb kind_b mb nodes_b lb
    lassign $nodes_a pa qa sa
    lassign $nodes_b pb qb sb
    set h [expr {$la / 2.0}]
    return [list \
        [list ${na}a res $ma [list $pa ${na}_M $sa] $h] \
        [list ${nb}a res $mb [list $pb ${nb}_M $sb] $h] \
        [list ${nb}b res $mb [list ${nb}_M $qb $sb] $h] \
        [list ${na}b res $ma [list ${na}_M $qa $sa] $h]]
}
set top_sorted {}
set by_name [dict create]
foreach item $row_top { dict set by_name [lindex $item 0] $item }
# Turn the common-mode resistors so that D5 and Y meet them at their lower ends, by the channel
proc turned {item} {
    lassign $item n kind model nodes size
    lassign $nodes p q sub
    return [list $n $kind $model [list $q $p $sub] $size]
}
lappend top_sorted {*}[res_halves [dict get $by_name xr1] [dict get $by_name xr2]]
lappend top_sorted [turned [dict get $by_name xra]]
lappend top_sorted {*}[res_halves [dict get $by_name xrl1] [dict get $by_name xrl2]]
lappend top_sorted [turned [dict get $by_name xrb]]
foreach item $row_top {
    if {[lindex $item 0] ni {xrl1 xrl2 xr1 xr2 xra xrb}} { lappend top_sorted $item }
}

cell_begin comparator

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

# ---- Bottom row: every MOS, pins on metal3 stacks
# Align the devices' top edges so that every pin's riser to the channel stays short
set row_top_edge 0.0
set tops {}
foreach item $row_mos {
    lassign $item name model nodes size fingers
    set top [device_top $model w [dict get $size w] l [dict get $size l] nf $fingers]
    lappend tops $top
    set row_top_edge [expr {max($row_top_edge, $top)}]
}
set pins_all {}
set x 0.0
foreach item $row_mos top $tops {
    lassign $item name model nodes size fingers
    set gencell [string map {sky130_fd_pr__ ""} $model]
    set l [dict get $size l]
    set y [snap5 [expr {$row_top_edge - $top}]]
    set pins [mos $name sky130_fd_pr__$gencell [expr {$x + 0.5 + $fingers * ($l + 0.29) / 2.0 + 2.0}] $y \
        w [dict get $size w] l $l nf $fingers]
    lassign $nodes d g s b
    lappend pins_all $pins [list D $d G $g S $s B $b]
    if {$name eq "xm5"} { set stage2_left [lindex [dict get $pins box] 0] }
    set x [expr {[lindex [dict get $pins box] 2] + 1.8}]
}
set bottom_right $x

set bottom_top 0
foreach {pins nets_of} $pins_all {
    set bottom_top [expr {max($bottom_top, [lindex [dict get $pins box] 3])}]
}
puts "layout: bottom row of [llength $row_mos] devices, [format %.1f $bottom_right] um"

# ---- Top row: resistors and MIMs above two channels, pins down to the upper one
set lower_base [expr {$bottom_top + 1.5}]
set lower_height 19.5
set upper_base [expr {$lower_base + $lower_height + 2.0}]
set upper_height 9.0
set top_y [expr {$upper_base + $upper_height + 3.0}]
set pins_top {}
# Start the row so that the loads' lower ends (X1, X2) land over the pair's drains and stage 2
set x [expr {$stage2_left - 40.0}]
foreach item $top_sorted {
    lassign $item name kind model nodes size
    if {$kind eq "res"} {
        set gencell [string map {sky130_fd_pr__ ""} $model]
        set pins [narrow_resistor $name sky130_fd_pr__$gencell [expr {$x + 2.0}] [expr {$top_y + $size / 2.0 + 4.0}] l $size]
        lassign $nodes p n sub
        lappend pins_top $pins [list P $p N $n B VSS]
    } else {
        lassign $size w l
        set pins [mim $name $w $l [expr {$x + $w / 2.0 + 3.0}] [expr {$top_y + $l / 2.0 + 3.0}]]
        lassign $nodes t bot
        lappend pins_top $pins [list T $t B $bot]
    }
    set x [expr {[lindex [dict get $pins box] 2] + 1.8}]
}
set right [expr {max($bottom_right, $x)}]
set ports {VIN 1 VSS 2 VOUT 3 TAP 4 CAL_EN 5 BOOST_EN 6 NB 7 PB 8 IA 9 IB 10 COMP 11 COMP_N 12}

# Span of each net's pins in one row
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
set lower [spans $pins_all]
set upper [spans $pins_top]

# Nets in both rows meet on a metal3 link in a gap of the bottom row near their top-row pins, clear of
# every riser
set riser_x {}
foreach {pins nets_of} [concat $pins_all $pins_top] {
    foreach {pin net} $nets_of {
        lappend riser_x [lindex [dict get $pins $pin] 0]
    }
}
set riser_x [lsort -real $riser_x]
set gaps {}
for {set i 1} {$i < [llength $riser_x]} {incr i} {
    set a [lindex $riser_x [expr {$i - 1}]]
    set b [lindex $riser_x $i]
    for {set g [expr {$a + 0.75}]} {$g <= $b - 0.75} {set g [expr {$g + 0.9}]} {
        lappend gaps [snap5 $g]
    }
}
for {set g [expr {[lindex $riser_x end] + 0.75}]} {$g < [lindex $riser_x end] + 40} {set g [expr {$g + 0.9}]} {
    lappend gaps [snap5 $g]
}
set link_x [dict create]
foreach net [lsort [dict keys $upper]] {
    if {![dict exists $lower $net]} continue
    lassign [dict get $upper $net] ua ub
    set want [expr {($ua + $ub) / 2.0}]
    set best -1
    set best_d 1e9
    for {set i 0} {$i < [llength $gaps]} {incr i} {
        set d [expr {abs([lindex $gaps $i] - $want)}]
        if {$d < $best_d} { set best $i; set best_d $d }
    }
    set xl [lindex $gaps $best]
    set gaps [lreplace $gaps $best $best]
    dict set link_x $net $xl
    foreach which {lower upper} {
        lassign [dict get [set $which] $net] a b
        dict set $which $net [list [expr {min($a, $xl)}] [expr {max($b, $xl)}]]
    }
}

# Pack a channel's tracks by left edge; ports run from the left edge
proc pack {span_name base pitch} {
    upvar $span_name span
    set order {}
    foreach net [dict keys $span] {
        lappend order [list $net [lindex [dict get $span $net] 0]]
    }
    set order [lsort -real -index 1 $order]

    # The fast nodes take the tracks nearest the devices, one row each; Z2 packs with the slow nets,
    # away from Z1, whose fall it would otherwise slow through their coupling
    set first {}
    foreach net {Z1 Y X1 X2 D5 G8 G1 T2 I1P} {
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
# Run the slow ports along the whole block; the others stay on their own spans
foreach net {VIN VSS NB PB} {
    if {[dict exists $lower $net]} {
        lassign [dict get $lower $net] a b
        dict set lower $net [list -1.0 [expr {max($b, $right)}]]
    }
}
foreach net {X1 X2 Y D5 G8 Z1 Z2 T2 COMP_N} {
    foreach which {lower upper} {
        if {[dict exists [set $which] $net]} {
            lassign [dict get [set $which] $net] a b
            puts "layout: $net $which span [format %.1f $a] to [format %.1f $b]"
        }
    }
}
lassign [pack lower $lower_base 0.9] lower_y lower_count
lassign [pack upper $upper_base 0.9] upper_y upper_count
puts "layout: [dict size $lower] nets on $lower_count lower tracks, [dict size $upper] on $upper_count upper tracks"
if {$lower_count * 0.9 > $lower_height || $upper_count * 0.9 > $upper_height} {
    puts "Error: a channel is too small"
}

# Check that no two risers of a row come closer than metal3 spacing
foreach row {pins_all pins_top} {
    set xs {}
    foreach {pins nets_of} [set $row] {
        foreach {pin net} $nets_of {
            lappend xs [list [lindex [dict get $pins $pin] 0] $net [lindex [dict get $pins $pin] 1]]
        }
    }
    set xs [lsort -real -index 0 $xs]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        lassign [lindex $xs [expr {$i - 1}]] xa na ya
        lassign [lindex $xs $i] xb nb yb
        if {$xb - $xa < 0.6 && $na ne $nb} {
            puts "Error: risers of $na and $nb at x $xa and $xb ($row)"
        }
    }
}

# Risers, links, tracks and the labelled ports
foreach {pins nets_of} $pins_all {
    foreach {pin net} $nets_of {
        lassign [dict get $pins $pin] px py
        riser $px $py [dict get $lower_y $net]
    }
}
foreach {pins nets_of} $pins_top {
    foreach {pin net} $nets_of {
        lassign [dict get $pins $pin] px py
        riser $px $py [dict get $upper_y $net]
    }
}
foreach net [dict keys $link_x] {
    set xl [dict get $link_x $net]
    set y0 [dict get $lower_y $net]
    set y1 [dict get $upper_y $net]
    rect m3 [expr {$xl - 0.15}] $y0 [expr {$xl + 0.15}] $y1
    via2 [expr {$xl - 0.14}] [expr {$y0 - 0.14}] [expr {$xl + 0.14}] [expr {$y0 + 0.14}]
    via2 [expr {$xl - 0.14}] [expr {$y1 - 0.14}] [expr {$xl + 0.14}] [expr {$y1 + 0.14}]
}
foreach which {upper lower} {
    set span [set $which]
    set ys [set ${which}_y]
    foreach net [dict keys $span] {
        lassign [dict get $span $net] a b
        set y [dict get $ys $net]
        if {$which eq "lower" && [dict exists $ports $net]} {
            pin $net m2 $a [expr {$y - 0.2}] [expr {$b + 0.3}] [expr {$y + 0.2}] [dict get $ports $net]
        } else {
            track [expr {$a - 0.3}] [expr {$b + 0.3}] $y
        }
    }
}

cell_end
quit -noprompt
