# Boost layout
source layout/common.tcl

# Sizes from ip/boost.sp, one place each: MOS {W per finger, fingers, L}, resistors l, MIMs w = l
set limiter {5 40 1}
set switch {5 4 0.5}
set replica {5 30 1}
set replica_switch {5 3 0.5}
set mirror {5 2 0.5}
set sink {6 2 0.5}
set bucket_r_l 2
set replica_bucket_r_l 2.67
set sense_l 1
set bucket_c 85.3
set replica_bucket_c 73.9
set hold_c 22

# Bottom plate beyond a MIM's w and l, from the generator
set plate_extra_w 1.86
set plate_extra_l 0.4

# Devices left to right: replica feed, limiter beside its replica, switches, then the CCN mirror
set row [list \
    xrsr res sky130_fd_pr__res_high_po_0p35 [list l $replica_bucket_r_l] {P VIN N BSR B VSS} \
    xmlr mos sky130_fd_pr__pfet_01v8 $replica {S BSR G PB D LR B VIN} \
    xmlim mos sky130_fd_pr__pfet_01v8 $limiter {S BS G PB D LS B VIN} \
    xrs res sky130_fd_pr__res_high_po_0p35 [list l $bucket_r_l] {P VIN N BS B VSS} \
    xrsg res sky130_fd_pr__res_high_po_2p85 [list l $sense_l] {P SG N GATE B VSS} \
    xmsw mos sky130_fd_pr__pfet_01v8 $switch {S LS G COMP_N D SG B VIN} \
    xmswr mos sky130_fd_pr__pfet_01v8 $replica_switch {S LR G COMP_N D ND B VIN} \
    xmnd mos sky130_fd_pr__nfet_01v8 $mirror {S VSS G ND D ND B VSS} \
    xmnc mos sky130_fd_pr__nfet_01v8 $sink {S VSS G ND D CCN B VSS}]

# Track levels from the row up. COMP_N sits lowest, under VIN, away from LS, PB and BS: 5 fF from COMP_N
# onto PB was enough to lift the firing current 30%. The MIM nets sit on top, where their risers come down.
set levels {COMP_N ND CCN GATE SG LR LS VIN PB BSR BS VSS}
set ports {VIN 1 VSS 2 GATE 3 CCN 4 COMP_N 5 PB 6}
set names {BS SG}

cell_begin boost

# Place the row
set device_y 0.0
set x 0.0
set pins_all {}
set placed [dict create]
foreach {name kind gencell size nets_of} $row {
    switch $kind {
        res {
            set pins [resistor_axial $name $gencell [expr {$x + 3.0}] $device_y {*}$size]
        }
        default {
            lassign $size w nf l
            set pins [mos $name $gencell [expr {$x + 0.5 + $nf * ($l + 0.29) / 2.0 + 2.0}] $device_y \
                w $w l $l nf $nf]
        }
    }
    lappend pins_all $pins $nets_of
    dict set placed $name $pins
    set x [expr {[lindex [dict get $pins box] 2] + 1.8}]
}

# Track heights above the tallest device
set top -100
set bottom 100
foreach {pins nets_of} $pins_all {
    set top [expr {max($top, [lindex [dict get $pins box] 3])}]
    set bottom [expr {min($bottom, [lindex [dict get $pins box] 1])}]
}
track_levels $levels $top

# Raise every pin to its net's track
raise_pins $pins_all

# Hold capacitor left of the row, mirrored so its top plate faces the row
set hold_w [expr {$hold_c + $plate_extra_w}]
set hold_h [expr {$hold_c + $plate_extra_l}]
set hold_right [expr {[lindex [dict get $placed xrsr box] 0] - 4.0}]
set hold [mim xcpb [expr {$hold_right - $hold_w / 2.0}] [expr {$bottom + $hold_h / 2.0}] 1 \
    w $hold_c l $hold_c wmax $hold_c lmax $hold_c]

# Join its top plate to PB on the right, its bottom plate to VIN on the left
set y [dict get $track_y PB]
set xp [snap5 [expr {[lindex [dict get $hold plate] 2] + 2.0}]]
rect m4 [expr {[lindex [dict get $hold T] 2] - 1.0}] [expr {$y - 0.3}] [expr {$xp + 0.205}] [expr {$y + 0.3}]
via3_at $xp $y
stack_at $xp $y
rect m3 [expr {$xp - 0.3}] [expr {$y - 0.3}] [expr {$xp + 0.3}] [expr {$y + 0.3}]
widen PB $xp
set y [dict get $track_y VIN]
set xv [snap5 [expr {[lindex [dict get $hold plate] 0] - 2.0}]]
rect m4 [expr {$xv - 0.205}] [expr {$y - 0.3}] [expr {[lindex [dict get $hold B] 2] + 0.016}] [expr {$y + 0.3}]
via3_at $xv $y
stack_at $xv $y
rect m3 [expr {$xv - 0.3}] [expr {$y - 0.3}] [expr {$xv + 0.3}] [expr {$y + 0.3}]
widen VIN $xv

# Buckets above the tracks: replica over the hold capacitor, main bucket to its right
set plate_gap 2.0
set bucket_y [expr {max([lindex [dict get $hold plate] 3] + 3.0, [dict get $track_y VSS] + 3.0)}]
set left [lindex [dict get $hold plate] 0]
set replica_w [expr {$replica_bucket_c + $plate_extra_w}]
set replica_h [expr {$replica_bucket_c + $plate_extra_l}]
set bucket_w [expr {$bucket_c + $plate_extra_w}]
set bucket_h [expr {$bucket_c + $plate_extra_l}]
set replica_bucket [mim xcbkr [expr {$left + $replica_w / 2.0}] [expr {$bucket_y + $replica_h / 2.0}] 0 \
    w $replica_bucket_c l $replica_bucket_c wmax $replica_bucket_c lmax $replica_bucket_c]
set bucket_left [expr {[lindex [dict get $replica_bucket plate] 2] + $plate_gap}]
set bucket [mim xcbk [expr {$bucket_left + $bucket_w / 2.0}] [expr {$bucket_y + $bucket_h / 2.0}] 0 \
    w $bucket_c l $bucket_c wmax $bucket_c lmax $bucket_c]

# Bring each plate down on metal4 below the buckets, then on metal3 to its track
set pad_y [expr {$bucket_y - 2.0}]
set bsr_x [lindex [dict get $placed xmlr S] 0]
set bs_x [expr {max([lindex [dict get $placed xrs N] 0], [lindex [dict get $bucket T] 0] + 0.6)}]
lassign [dict get $replica_bucket B] x0 y0 x1 y1
set replica_strip_x [expr {($x0 + $x1) / 2.0}]
lassign [dict get $bucket B] x0 y0 x1 y1
set strip_x [expr {($x0 + $x1) / 2.0}]
foreach {net cap plate x} [list \
    BSR $replica_bucket T $bsr_x \
    BS $bucket T $bs_x \
    VSS $replica_bucket B $replica_strip_x \
    VSS $bucket B $strip_x] {
    set x [snap5 [clear_x $x $net]]
    set plate_y0 [lindex [dict get $cap $plate] 1]
    rect m4 [expr {$x - 0.5}] [expr {$pad_y - 0.3}] [expr {$x + 0.5}] [expr {$plate_y0 + 1.0}]
    via3_at $x $pad_y
    riser $x $pad_y [dict get $track_y $net]
    widen $net $x
    puts "layout: $net plate down at x = $x"
}

# Tracks, ports and names
draw_tracks $levels $ports $names

cell_end
quit -noprompt
