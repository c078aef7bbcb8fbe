# Boost layout
source layout/common.tcl

# Sizes from ip/boost.sp, one place each: {W per finger, fingers, L}
set limiter {5 12 1}
set switch {5 4 0.5}
set replica {5 9 1}
set replica_switch {5 3 0.5}
set mirror {5 2 0.5}
set sense_l 1
set replica_sense_l 1.64

# Devices left to right: limiter side, replica side, then the CCN mirror; nets as in ip/boost.sp
set row [list \
    xrs res sky130_fd_pr__res_high_po_2p85 [list l $sense_l] {P VIN N BS B VSS} \
    xmlim mos sky130_fd_pr__pfet_01v8 $limiter {S BS G PB D LS B VIN} \
    xmsw mos sky130_fd_pr__pfet_01v8 $switch {S LS G COMP_N D GATE B VIN} \
    xrsr res sky130_fd_pr__res_high_po_2p85 [list l $replica_sense_l] {P VIN N BSR B VSS} \
    xmlr mos sky130_fd_pr__pfet_01v8 $replica {S BSR G PB D LR B VIN} \
    xmswr mos sky130_fd_pr__pfet_01v8 $replica_switch {S LR G COMP_N D ND B VIN} \
    xmnd mos sky130_fd_pr__nfet_01v8 $mirror {S VSS G ND D ND B VSS} \
    xmnc mos sky130_fd_pr__nfet_01v8 $mirror {S VSS G ND D CCN B VSS}]

set nets {VIN VSS GATE CCN COMP_N PB NB BS LS BSR LR ND}
set ports {VIN 1 VSS 2 GATE 3 CCN 4 COMP_N 5 PB 6 NB 7}

cell_begin boost

# Place the row; every pin rises on metal3 to its net's metal2 track above
set device_y 0.0
set track_base 5.0
set pitch 0.9
set x 0.0
set pins_all {}
foreach {name kind gencell size nets_of} $row {
    if {$kind eq "res"} {
        set pins [resistor $name $gencell [expr {$x + 3.0}] $device_y {*}$size]
    } else {
        lassign $size w nf l
        set pins [mos $name $gencell [expr {$x + 0.5 + $nf * ($l + 0.29) / 2.0 + 2.0}] $device_y \
            w $w l $l nf $nf]
    }
    lappend pins_all $pins $nets_of
    set x [expr {[lindex [dict get $pins box] 2] + 1.8}]
}
set right $x

# Tracks sit above the tallest device
set top 0
foreach {pins nets_of} $pins_all {
    set top [expr {max($top, [lindex [dict get $pins box] 3])}]
}
set track_y [dict create]
set k 0
foreach net $nets {
    dict set track_y $net [expr {$top + 1.5 + $k * $pitch}]
    incr k
}

foreach {pins nets_of} $pins_all {
    foreach {pin net} $nets_of {
        lassign [dict get $pins $pin] px py
        riser $px $py [dict get $track_y $net]
    }
}

# Tracks and ports
set left -1.0
foreach net $nets {
    set y [dict get $track_y $net]
    if {[dict exists $ports $net]} {
        pin $net m2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}] [dict get $ports $net]
    } else {
        track $left $right $y
    }
}

cell_end
quit -noprompt
