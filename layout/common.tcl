# Shared layout procedures for the undershoot path

# Start a new top cell (coordinates in um from here on)
proc cell_begin {cell} {
    drc off
    units internal
    snap internal
    load $cell -silent
    set ::top_cell $cell
    puts "layout: drawing $cell"
}

# Convert a number of um to a Magic distance
proc um {x} {
    return [format "%.3fum" $x]
}

# Snap a coordinate to the 5 nm grid
proc snap5 {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

# Set the box to a rectangle
proc set_box {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

# Read the box in um
proc box_um {} {
    set values {}
    foreach v [box values] {
        lappend values [expr {round([magic::i2u $v] * 1000) / 1000.0}]
    }
    return $values
}

# Paint a rectangle of one layer
proc rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

# Place a kit device from its generator, origin at x y; returns its box
proc device {name gencell x y args} {
    set def [magic::gencell_makecell sky130::$gencell {*}$args]
    load $::top_cell
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    select cell $name
    set bbox [box_um]
    select clear
    return $bbox
}

# Bounding box of a placed device in um
proc device_box {name} {
    select clear
    select cell $name
    set bbox [box_um]
    select clear
    return $bbox
}

# Draw a via1 array, metal1 and metal2 around it
proc via1 {x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    sky130::via1_draw
}

# Draw a via2 array, metal2 and metal3 around it
proc via2 {x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    sky130::via2_draw
}

# Draw a local-interconnect to metal1 contact
proc viali {x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint viali
    set_box [expr {$x0 - 0.03}] [expr {$y0 - 0.06}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]
    paint m1
}

# Draw a stack from metal1 to metal3 over one rectangle
proc via_stack {x0 y0 x1 y1} {
    via1 $x0 $y0 $x1 $y1
    via2 $x0 $y0 $x1 $y1
}

# Draw a metal1 to metal3 stack centred on a point
proc stack_at {x y} {
    set x [snap5 $x]
    set y [snap5 $y]
    via_stack [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a vertical metal3 riser from a pin to a metal2 track
proc riser {x y_pin y_track} {
    set x [snap5 $x]
    set y_pin [snap5 $y_pin]
    set y_track [snap5 $y_track]
    set y0 [expr {min($y_pin, $y_track)}]
    set y1 [expr {max($y_pin, $y_track)}]
    rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    via2 [expr {$x - 0.14}] [expr {$y_track - 0.14}] [expr {$x + 0.14}] [expr {$y_track + 0.14}]
}

# Draw a horizontal metal2 track
proc track {x0 x1 y} {
    rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# Bounding box in um of one layer's paint inside a rectangle of the current cell
proc paint_box {layer x0 y0 x1 y1} {
    select clear
    set_box $x0 $y0 $x1 $y1
    select area $layer
    set values {}
    foreach v [select bbox] {
        lappend values [expr {round([magic::i2u $v] * 1000) / 1000.0}]
    }
    select clear
    return $values
}

# Place a MOS with pins on metal3 stacks: S left, D right, G above, B below; returns {pin {x y} box {...}}
proc mos {name gencell x y args} {
    set def [magic::gencell_makecell sky130::$gencell {*}$args botc 0 viagb 100]
    set fingers [dict get $args nf]
    set length [dict get $args l]
    load $def
    lassign [paint_box nmos,pmos,nmoslvt,pmoslvt -100 -100 100 100] cx0 cy0 cx1 cy1
    set pad [paint_box metal1 $cx0 [expr {$cy1 + 0.01}] $cx1 [expr {$cy1 + 0.5}]]
    set ring [paint_box metal1 $cx0 -100 $cx1 [expr {$cy0 - 0.01}]]
    load $::top_cell
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    lassign [device_box $name] bx0 by0 bx1 by1
    set xs [expr {$bx0 - 0.45}]
    set xd [expr {$bx1 + 0.45}]

    if {$fingers == 1} {
        # Run source and drain out sideways
        set ys [expr {$y + $cy0 + 0.13}]
        set yd $ys
        rect m1 [expr {$xs - 0.19}] [expr {$y + $cy0}] [expr {$x + $cx0 - 0.03}] [expr {$y + $cy0 + 0.26}]
        rect m1 [expr {$x + $cx1 + 0.03}] [expr {$y + $cy0}] [expr {$xd + 0.19}] [expr {$y + $cy0 + 0.26}]
    } else {
        # Strap sources (even columns) low, drains (odd columns) high
        set mid [expr {$y + ($cy0 + $cy1) / 2.0}]
        set s0 [expr {$y + $cy0 + 0.1}]
        set s1 [expr {$mid - 0.15}]
        set d0 [expr {$mid + 0.15}]
        set d1 [expr {$y + $cy1 - 0.1}]
        set pitch [expr {$length + 0.29}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set xc [expr {$x + $cx0 - 0.145 + $k * $pitch}]
            if {$k % 2 == 0} {
                via1 [expr {$xc - 0.13}] [expr {$s0 + 0.05}] [expr {$xc + 0.13}] [expr {$s1 - 0.05}]
                set last_s $xc
            } else {
                via1 [expr {$xc - 0.13}] [expr {$d0 + 0.05}] [expr {$xc + 0.13}] [expr {$d1 - 0.05}]
                set last_d $xc
            }
        }
        rect m2 [expr {$xs - 0.19}] $s0 [expr {$last_s + 0.18}] $s1
        rect m2 [expr {$x + $cx0 - 0.145 + $pitch - 0.18}] $d0 [expr {$xd + 0.19}] $d1
        set ys [expr {$s0 + 0.19}]
        set yd [expr {$d1 - 0.19}]

        # Join the gate pads
        rect m1 [expr {$x + [lindex $pad 0]}] [expr {$y + [lindex $pad 1]}] \
            [expr {$x + [lindex $pad 2]}] [expr {$y + [lindex $pad 3]}]
    }
    stack_at $xs $ys
    stack_at $xd $yd

    # Gate up past the ring
    set xg [expr {$x + ([lindex $pad 0] + [lindex $pad 2]) / 2.0}]
    set yg [expr {$by1 + 0.45}]
    rect m1 [expr {$xg - 0.13}] [expr {$y + [lindex $pad 1]}] [expr {$xg + 0.13}] [expr {$yg + 0.19}]
    stack_at $xg $yg

    # Body from the ring's bottom metal
    set xb [expr {$bx0 + 0.35}]
    set yb [expr {$y + ([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    stack_at $xb $yb

    return [dict create S [list $xs $ys] D [list $xd $yd] G [list $xg $yg] B [list $xb $yb] \
        box [list $bx0 $by0 $bx1 $by1]]
}

# Paint a labelled port on metal of the top cell
proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Write the top cell as GDS into build/gds
proc cell_end {} {
    set cell $::top_cell
    load $cell
    select top cell
    set bbox [box_um]
    puts "layout: $cell spans $bbox um"
    file mkdir build/gds
    gds write build/gds/$cell.gds
    puts "layout: wrote build/gds/$cell.gds"
}

# Place a poly resistor of any width with pins over its axis: P stacked on the top end, N jogged right
# on metal1, B on the ring's bottom metal drawn out left; returns like resistor
proc resistor_axial {name gencell x y args} {
    set def [magic::gencell_makecell sky130::$gencell {*}$args viagb 100]
    load $def
    set contact [paint_box xpolycontact -0.3 -100 0.3 -0.2]
    set top [paint_box metal1 -0.3 0.2 0.3 100]
    set bottom [paint_box metal1 -0.3 [lindex $contact 1] 0.3 -0.2]
    set ring [paint_box metal1 -2 -100 2 [expr {[lindex $contact 1] - 0.01}]]
    puts "layout: $name ends $top $bottom ring $ring"
    load $::top_cell
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    lassign [device_box $name] bx0 by0 bx1 by1
    set yp [expr {$y + ([lindex $top 1] + [lindex $top 3]) / 2.0}]
    set yn [expr {$y + ([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
    set yb [expr {$y + ([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    set xn [expr {$x + 0.8}]
    set xb [expr {$x - 1.15}]
    stack_at $x $yp
    rect m1 [expr {$x + [lindex $bottom 0]}] [expr {$yn - 0.14}] [expr {$xn + 0.19}] [expr {$yn + 0.14}]
    stack_at $xn $yn
    rect m1 [expr {$xb - 0.19}] [expr {$y + [lindex $ring 1]}] [expr {$x + [lindex $ring 2]}] \
        [expr {$y + [lindex $ring 3]}]
    stack_at $xb $yb
    return [dict create P [list $x $yp] N [list $xn $yn] B [list $xb $yb] box [list $bx0 $by0 $bx1 $by1]]
}

# Draw a metal3 to metal4 contact centred on a point
proc via3_at {x y} {
    set x [snap5 $x]
    set y [snap5 $y]
    set_box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    sky130::via3_draw
}

# Place a MIM capacitor, origin at x y, mirrored left to right if flip; returns the boxes of its top
# plate (T, metal4), of its bottom plate's metal4 strip (B), of its bottom plate (plate, metal3) and the cell
proc mim {name x y flip args} {
    set def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$args]
    load $def
    set top [paint_box mimcc -200 -200 200 200]
    set strip [paint_box via3 -200 -200 200 200]
    set plate [paint_box metal3 -200 -200 200 200]
    load $::top_cell
    box values 0 0 0 0
    if {$flip} {
        getcell $def h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def child 0 0 parent [um $x] [um $y]
    }
    identify $name
    set boxes [dict create box [device_box $name]]
    foreach {key local} [list T $top B $strip plate $plate] {
        lassign $local x0 y0 x1 y1
        if {$flip} {
            lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
        }
        dict set boxes $key [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    puts "layout: $name plates [dict get $boxes T] strip [dict get $boxes B] bottom [dict get $boxes plate]"
    return $boxes
}

# Track heights above top, one a net at a 0.9 um pitch: fills track_y and level
proc track_levels {nets top} {
    global track_y level
    set track_y [dict create]
    set level [dict create]
    set k 0
    foreach net $nets {
        dict set track_y $net [expr {$top + 1.5 + $k * 0.9}]
        dict set level $net $k
        incr k
    }
}

# Raise every pin of the placed devices to its net's track: fills span and risers
proc raise_pins {pins_all} {
    global track_y level span risers
    set span [dict create]
    set risers {}
    foreach {pins nets_of} $pins_all {
        foreach {pin net} $nets_of {
            lassign [dict get $pins $pin] px py
            riser $px $py [dict get $track_y $net]
            widen $net $px
            lappend risers $px [dict get $level $net]
        }
    }
}

# Draw each net's track over its span, as a pin where the net is a port; label the nets in names
proc draw_tracks {nets ports {names {}}} {
    global track_y span
    foreach net $nets {
        set y [dict get $track_y $net]
        lassign [dict get $span $net] a b
        set a [expr {$a - 0.5}]
        set b [expr {max($b + 0.5, $a + 2.0)}]
        if {[dict exists $ports $net]} {
            pin $net m2 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}] [dict get $ports $net]
        } else {
            track $a $b $y
            if {$net in $names} {
                set_box $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
                label $net c m2
            }
        }
        puts "layout: track $net from $a to $b at $y"
    }
}

# Widen a net's track to reach x
proc widen {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# First x at or right of x0 where a riser down to the net's track crosses no other riser
# A riser at level -1 comes down across every track.
proc clear_x {x0 net} {
    global risers level
    set k [dict get $level $net]
    set x $x0
    while 1 {
        set ok 1
        foreach {rx rk} $risers {
            if {($rk > $k || $rk < 0) && abs($rx - $x) < 0.8} {
                set ok 0
                break
            }
        }
        if {$ok} {
            return $x
        }
        set x [expr {$x + 0.1}]
    }
}

# Draw count poly bars as one array and measure its heads; the array's cell stays loaded. Returns the
# cell, the heads' box (symmetric about the origin), a head's width, the bar pitch and the ring's box
proc bar_array {gencell count args} {
    set def [magic::gencell_makecell sky130::$gencell {*}$args nx $count viagb 100]
    load $def
    lassign [paint_box metal1 -1000 0.2 1000 1000] hx0 hy0 hx1 hy1
    set first [paint_box metal1 $hx0 $hy0 [expr {$hx0 + 0.5}] $hy1]
    set head [expr {[lindex $first 2] - [lindex $first 0]}]
    set pitch [expr {($hx1 - $hx0 - $head) / ($count - 1)}]
    set ring [paint_box metal1 -1000 -1000 1000 [expr {-$hy1 - 0.01}]]
    return [list $def $hx0 $hy0 $hx1 $hy1 $head $pitch $ring]
}

# Place a matched pair of poly resistors as one array: 2n equal bars interleaved ABBA ABBA, each resistor
# n bars in series, and a dummy bar at each end shorted to the ring. Neighbours link on metal1 at a head,
# links over the other resistor's bars on metal2. With n even every end lands on a lower head: returns
# A0 A1 B0 B1 (metal3 stacks, the zeros at the left), B (ring, under the left dummy) and box
proc resistor_pair {name gencell x y n args} {
    if {$n % 2 != 0} { puts "Error: resistor_pair $name needs an even number of bars a side" }
    set count [expr {2 * $n + 2}]
    lassign [bar_array $gencell $count {*}$args] def hx0 hy0 hx1 hy1 head pitch ring
    load $::top_cell
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name

    set upper [expr {$y + ($hy0 + $hy1) / 2.0}]
    set lower [expr {$y - ($hy0 + $hy1) / 2.0}]
    set yr [expr {$y + ([lindex $ring 1] + [lindex $ring 3]) / 2.0}]
    set bars {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bars [snap5 [expr {$x + $hx0 + $head / 2.0 + $k * $pitch}]]
    }

    # Order each resistor's bars: A on 0 and 3 of every four, B on 1 and 2
    set chain [dict create A {} B {}]
    for {set j 0} {$j < 2 * $n} {incr j} {
        set side [expr {($j % 4 == 0 || $j % 4 == 3) ? "A" : "B"}]
        dict lappend chain $side [lindex $bars [expr {$j + 1}]]
    }

    # Link in series, upper heads first, then alternating
    foreach side {A B} {
        set xs [dict get $chain $side]
        for {set i 0} {$i < $n - 1} {incr i} {
            set xa [lindex $xs $i]
            set xb [lindex $xs [expr {$i + 1}]]
            set yh [expr {$i % 2 == 0 ? $upper : $lower}]
            if {$xb - $xa < 1.5 * $pitch} {
                rect m1 [expr {$xa - $head / 2.0}] [expr {$yh - 0.13}] [expr {$xb + $head / 2.0}] [expr {$yh + 0.13}]
            } else {
                via1 [expr {$xa - 0.14}] [expr {$yh - 0.14}] [expr {$xa + 0.14}] [expr {$yh + 0.14}]
                via1 [expr {$xb - 0.14}] [expr {$yh - 0.14}] [expr {$xb + 0.14}] [expr {$yh + 0.14}]
                rect m2 $xa [expr {$yh - 0.14}] $xb [expr {$yh + 0.14}]
            }
        }
    }

    # Short each dummy onto the ring
    foreach xd [list [lindex $bars 0] [lindex $bars end]] {
        rect m1 [expr {$xd - $head / 2.0}] [expr {$y + [lindex $ring 3] - 0.05}] [expr {$xd + $head / 2.0}] \
            [expr {$y + $hy1}]
    }

    # Stack the ends and the ring
    set pins [dict create]
    foreach side {A B} {
        set xs [dict get $chain $side]
        dict set pins ${side}0 [list [lindex $xs 0] $lower]
        dict set pins ${side}1 [list [lindex $xs end] $lower]
        stack_at [lindex $xs 0] $lower
        stack_at [lindex $xs end] $lower
    }
    dict set pins B [list [lindex $bars 0] $yr]
    stack_at [lindex $bars 0] $yr
    dict set pins box [device_box $name]
    return $pins
}

