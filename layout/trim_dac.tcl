# Trim DAC layout
source layout/common.tcl

# Sink unit: nfet_01v8 W=2 L=4, five in series on one diffusion strip (a segment)
set unit_w 2.0
set unit_l 4.0
set gate_gap 0.5
set segment_pitch 4.0

# Segments from left to right, common centroid about bit 2; D is a dummy
set order {D F b0 b4 b1 b4 b0 F b3 b2 b3 F b0 b4 b1 b4 b0 F D}

# Each segment's nets, top end first; a series chain turns at alternate ends
set ends {
    D  {VSS VSS}
    F  {{IAF NFA} {NFB NFA} {NFB NFC} {VSS NFC}}
    b0 {{C0 N0A} {N0B N0A} {N0B N0C} {VSS N0C}}
    b4 {{C4 VSS}}
    b1 {{C1 N1A} {VSS N1A}}
    b3 {{C3 VSS}}
    b2 {{C2 VSS}}
}

# Logic devices: sizes from ip/trim_dac.sp
set inv_n {w 0.42 l 0.15 nf 1}
set inv_p {w 0.84 l 0.15 nf 1}
set switch {w 0.5 l 0.5 nf 1}

cell_begin trim_dac

# ---- Sink array
set diff_top [expr {2 * 0.6 + 5 * $unit_l + 4 * $gate_gap}]
set count [llength $order]
set array_left [expr {-3.0}]
set array_right [expr {($count - 1) * $segment_pitch + $unit_w + 3.0}]

# Walk each bit's segments in order, alternating the end that leads
set used [dict create]
set segment_nets {}
for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $order $i]
    set n [expr {[dict exists $used $kind] ? [dict get $used $kind] : 0}]
    dict set used $kind [expr {$n + 1}]
    set pair [dict get $ends $kind]
    if {$kind eq "D"} {
        lappend segment_nets [list VSS VSS]
    } else {
        # Parallel segments repeat one entry
        lassign [lindex $pair [expr {min($n, [llength $pair] - 1)}]] top bottom
        lappend segment_nets [list $bottom $top]
    }
}

set gate_y {}
for {set k 0} {$k < 5} {incr k} {
    lappend gate_y [expr {0.6 + $k * ($unit_l + $gate_gap)}]
}

for {set i 0} {$i < $count} {incr i} {
    set x [expr {$i * $segment_pitch}]
    set dummy [expr {[lindex $order $i] eq "D"}]

    # Diffusion and its five gates on one poly comb
    rect ndiff $x 0 [expr {$x + $unit_w}] $diff_top
    foreach y $gate_y {
        rect poly [expr {$x - 1.0}] $y [expr {$x + $unit_w + 0.2}] [expr {$y + $unit_l}]
    }
    set spine_bottom [expr {$dummy ? -1.7 : -1.2}]
    rect poly [expr {$x - 1.0}] $spine_bottom [expr {$x - 0.6}] [expr {[lindex $gate_y end] + $unit_l}]

    # End contacts
    foreach y0 [list 0.12 [expr {$diff_top - 0.42}]] {
        rect ndiffc [expr {$x + 0.12}] $y0 [expr {$x + $unit_w - 0.12}] [expr {$y0 + 0.3}]
        rect locali [expr {$x + 0.12}] [expr {$y0 - 0.08}] [expr {$x + $unit_w - 0.12}] [expr {$y0 + 0.38}]
    }

    if {$dummy} {
        # Tie a dummy off: every diffusion and its gate to the taps
        foreach y [lrange $gate_y 1 end] {
            set yc [expr {$y - $gate_gap / 2}]
            rect ndiffc [expr {$x + 0.12}] [expr {$yc - 0.085}] [expr {$x + $unit_w - 0.12}] [expr {$yc + 0.085}]
        }
        rect locali [expr {$x + 0.12}] -2.4 [expr {$x + $unit_w - 0.12}] [expr {$diff_top + 1.4}]
        rect polycont [expr {$x - 0.885}] -1.585 [expr {$x - 0.715}] -1.415
        rect locali [expr {$x - 0.965}] -2.4 [expr {$x - 0.635}] -1.335
    }
}

# Gate bar: every active comb to NB
set bar_x0 [expr {$segment_pitch - 1.0}]
set bar_x1 [expr {($count - 2) * $segment_pitch - 0.6}]
rect poly $bar_x0 -1.2 $bar_x1 -0.8

# Substrate taps below and above the array
foreach y0 [list -2.4 [expr {$diff_top + 0.9}]] {
    rect psubdiff $array_left $y0 $array_right [expr {$y0 + 0.5}]
    rect psubdiffcont [expr {$array_left + 0.1}] [expr {$y0 + 0.165}] [expr {$array_right - 0.1}] [expr {$y0 + 0.335}]
    rect locali $array_left $y0 $array_right [expr {$y0 + 0.5}]
}

# Join the two tap rows on the left
set tap_top [expr {$diff_top + 0.9}]
rect m1 [expr {$array_left + 0.2}] -2.4 [expr {$array_left + 0.8}] [expr {$tap_top + 0.5}]
viali [expr {$array_left + 0.3}] -2.235 [expr {$array_left + 0.7}] -2.065
viali [expr {$array_left + 0.3}] [expr {$tap_top + 0.165}] [expr {$array_left + 0.7}] [expr {$tap_top + 0.335}]

# Tracks below (bottom ends, NB) and above (top ends), metal2
set bottom_tracks {N1A -3.2 N0A -4.1 N0C -4.1 NFA -5.0 NFC -5.0 NB -5.9}
set top_tracks {}
set names {C4 C3 C2 C1 C0 IAF N0B NFB}
for {set k 0} {$k < [llength $names]} {incr k} {
    lappend top_tracks [lindex $names $k] [expr {$tap_top + 1.4 + 0.9 * $k}]
}

# Span of each net's segment ends
set span [dict create]
for {set i 0} {$i < $count} {incr i} {
    set xc [expr {$i * $segment_pitch + $unit_w / 2}]
    foreach net [lindex $segment_nets $i] {
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $xc)}] [expr {max($b, $xc)}]]
        } else {
            dict set span $net [list $xc $xc]
        }
    }
}

# Segment ends: VSS on local interconnect into the taps, signals on metal1 to their tracks
for {set i 0} {$i < $count} {incr i} {
    if {[lindex $order $i] eq "D"} continue
    set x [expr {$i * $segment_pitch}]
    lassign [lindex $segment_nets $i] bottom top
    foreach {net side} [list $bottom 0 $top 1] {
        set y0 [expr {$side ? $diff_top - 0.42 : 0.12}]
        if {$net eq "VSS"} {
            if {$side} {
                rect locali [expr {$x + 0.12}] $y0 [expr {$x + $unit_w - 0.12}] [expr {$tap_top + 0.5}]
            } else {
                rect locali [expr {$x + 0.12}] -2.4 [expr {$x + $unit_w - 0.12}] [expr {$y0 + 0.3}]
            }
            continue
        }
        viali [expr {$x + 0.5}] [expr {$y0 + 0.065}] [expr {$x + 1.5}] [expr {$y0 + 0.235}]
        if {$side} {
            set yt [dict get $top_tracks $net]
        } else {
            set yt [dict get $bottom_tracks $net]
        }
        set ya [expr {min($y0, $yt)}]
        set yb [expr {max($y0 + 0.3, $yt)}]
        rect m1 [expr {$x + 0.5}] $ya [expr {$x + 1.5}] $yb
        via1 [expr {$x + 0.87}] [expr {$yt - 0.14}] [expr {$x + 1.13}] [expr {$yt + 0.14}]
    }
}

# Bottom tracks
foreach {net y} $bottom_tracks {
    if {$net eq "NB"} continue
    lassign [dict get $span $net] a b
    track [expr {$a - 0.5}] [expr {$b + 0.5}] $y
}

# Gate bar contact to NB
set xnb [expr {9 * $segment_pitch + 2.7}]
rect polycont [expr {$xnb - 0.085}] -1.085 [expr {$xnb + 0.085}] -0.915
rect poly [expr {$xnb - 0.2}] -1.2 [expr {$xnb + 0.2}] -0.8
rect locali [expr {$xnb - 0.165}] -1.165 [expr {$xnb + 0.165}] -0.835
viali [expr {$xnb - 0.085}] -1.085 [expr {$xnb + 0.085}] -0.915
rect m1 [expr {$xnb - 0.2}] -6.0 [expr {$xnb + 0.2}] -0.8
via1 [expr {$xnb - 0.14}] -6.04 [expr {$xnb + 0.14}] -5.76
set nb_track [list [expr {$array_left}] [expr {$array_right}] -5.9]

# ---- Logic row: per bit two inverters and the steering pair
set logic_y [expr {[dict get $top_tracks NFB] + 4.0}]
set slice_gap 2.5
set device_gap 1.8
set x [expr {-20.0}]
set local_y [list C [expr {$logic_y + 2.6}] TB [expr {$logic_y + 3.5}] TP [expr {$logic_y + 4.4}] \
    TRIM [expr {$logic_y + 5.3}]]
set global_y [list IA [expr {$logic_y + 6.2}] IB [expr {$logic_y + 7.1}] VSS [expr {$logic_y + 8.0}] \
    VIN [expr {$logic_y + 8.9}]]
set logic_left $x

foreach bit {4 3 2 1 0} {
    set devices [list \
        n1 sky130_fd_pr__nfet_01v8 $inv_n {S VSS G TRIM D TB B VSS} \
        p1 sky130_fd_pr__pfet_01v8 $inv_p {S VIN G TRIM D TB B VIN} \
        n2 sky130_fd_pr__nfet_01v8 $inv_n {S VSS G TB D TP B VSS} \
        p2 sky130_fd_pr__pfet_01v8 $inv_p {S VIN G TB D TP B VIN} \
        wb sky130_fd_pr__nfet_01v8 $switch {S C G TP D IB B VSS} \
        wa sky130_fd_pr__nfet_01v8 $switch {S C G TB D IA B VSS}]
    set slice_left [expr {$x - 1.0}]
    foreach {tag gencell size nets} $devices {
        # Place the device and raise its pins to their tracks
        set pins [mos x${tag}_$bit $gencell [expr {$x + 2.0}] $logic_y {*}$size]
        lassign [dict get $pins box] bx0 by0 bx1 by1
        foreach pin {S G D B} {
            lassign [dict get $pins $pin] px py
            set net [dict get $nets $pin]
            if {[dict exists $local_y $net]} {
                riser $px $py [dict get $local_y $net]
            } else {
                riser $px $py [dict get $global_y $net]
            }
        }
        if {$tag eq "wa"} {
            set c_x [lindex [dict get $pins S] 0]
        }
        set x [expr {$bx1 + $device_gap}]
    }
    set slice_right [expr {$x - $device_gap + 1.0}]

    # Local tracks of the bit
    foreach {net y} $local_y {
        track $slice_left $slice_right $y
    }
    pin TRIM$bit m2 $slice_left [expr {[dict get $local_y TRIM] - 0.2}] \
        [expr {$slice_left + 1.0}] [expr {[dict get $local_y TRIM] + 0.2}] [expr {4 + (4 - $bit)}]

    # Bit current from the sink array's track
    set c_track [dict get $top_tracks C$bit]
    riser $c_x [dict get $local_y C] $c_track
    lassign [dict get $span C$bit] a b
    track [expr {min($a, $c_x) - 0.5}] [expr {max($b, $c_x) + 0.5}] $c_track

    set x [expr {$x + $slice_gap}]
}
set logic_right $x

# Top tracks that stay in the array
foreach net {N0B NFB} {
    lassign [dict get $span $net] a b
    track [expr {$a - 0.5}] [expr {$b + 0.5}] [dict get $top_tracks $net]
}

# Fixed LSB into IA, taps to VSS
set x_iaf [expr {$logic_left - 3.0}]
lassign [dict get $span IAF] a b
track [expr {$x_iaf - 0.5}] [expr {$b + 0.5}] [dict get $top_tracks IAF]
riser $x_iaf [dict get $top_tracks IAF] [dict get $global_y IA]
riser $x_iaf [dict get $global_y IA] [dict get $top_tracks IAF]
set x_vss [expr {$logic_left - 4.5}]
rect m1 [expr {$x_vss - 0.2}] [expr {$tap_top + 0.1}] [expr {$array_left + 0.8}] [expr {$tap_top + 0.4}]
stack_at $x_vss [expr {$tap_top + 0.25}]
riser $x_vss [expr {$tap_top + 0.25}] [dict get $global_y VSS]

# Global tracks and ports
set g0 [expr {$x_vss - 1.0}]
set g1 [expr {$logic_right}]
pin VIN m2 $g0 [expr {[dict get $global_y VIN] - 0.2}] $g1 [expr {[dict get $global_y VIN] + 0.2}] 1
pin VSS m2 $g0 [expr {[dict get $global_y VSS] - 0.2}] $g1 [expr {[dict get $global_y VSS] + 0.2}] 2
lassign $nb_track a b y
pin NB m2 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}] 3
pin IA m2 $g0 [expr {[dict get $global_y IA] - 0.2}] $g1 [expr {[dict get $global_y IA] + 0.2}] 9
pin IB m2 $g0 [expr {[dict get $global_y IB] - 0.2}] $g1 [expr {[dict get $global_y IB] + 0.2}] 10

cell_end
quit -noprompt
