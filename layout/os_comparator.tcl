# Overshoot comparator layout
source layout/common.tcl

# Sizes from ip/os_comparator.sp: MOS {W per finger, fingers, L}
set divider_l 72
set top_c 20
set bottom_c 4.4

# Devices left to right: the tail, then D over xm2 xm5 xm6 and X over xm6 xm1 xm7, xm1 under the MIMs' DIV
# plates and the divider's DIV end, then the second stage and the logic
set row [list \
    xmtc sky130_fd_pr__nfet_01v8 {1.5 1 4} {S VSS G NB D TB B VSS} \
    xmtb sky130_fd_pr__nfet_01v8 {1 1 0.15} {S TB G OS D T B VSS} \
    xmt sky130_fd_pr__nfet_01v8 {4.5 1 4} {S VSS G NB D T B VSS} \
    xm2 sky130_fd_pr__nfet_01v8 {3 1 2} {S T G TAP D D B VSS} \
    xm5 sky130_fd_pr__pfet_01v8_lvt {1 1 0.5} {S VIN G D D D B VIN} \
    xm6 sky130_fd_pr__pfet_01v8_lvt {1 1 0.5} {S VIN G D D X B VIN} \
    xm1 sky130_fd_pr__nfet_01v8 {3 1 2} {D X G DIV S T B VSS} \
    xm7 sky130_fd_pr__pfet_01v8_lvt {1 1 0.5} {S VIN G X D Z B VIN} \
    xm8 sky130_fd_pr__nfet_01v8 {3 1 4} {S Z G NB D VSS B VSS} \
    xmpa sky130_fd_pr__pfet_01v8 {0.42 1 0.15} {S VIN G Z D OS_N B VIN} \
    xmna sky130_fd_pr__nfet_01v8 {0.42 1 0.15} {S OS_N G Z D NA B VSS} \
    xmnb sky130_fd_pr__nfet_01v8 {0.42 1 0.15} {S NA G ARM D VSS B VSS} \
    xmpb sky130_fd_pr__pfet_01v8 {0.42 1 0.15} {S VIN G ARM D OS_N B VIN} \
    xmon sky130_fd_pr__nfet_01v8 {1.5 1 0.15} {S VSS G OS_N D OS B VSS} \
    xmop sky130_fd_pr__pfet_01v8 {3 1 0.15} {S OS G OS_N D VIN B VIN}]

# Track levels from the row up: X, D and Z lowest for short risers, VSS between X and D, X and Z apart
set levels {X VSS D T Z NA OS_N ARM OS TB NB TAP DIV VIN PB VSNS}
set ports {VIN 1 VSS 2 VSNS 3 TAP 4 NB 5 PB 6 ARM 7 OS 8 OS_N 9}

# Bring a metal3 point above the tracks down to its net's track, jogging right to a free x
proc drop {net x y} {
    global risers track_y
    set xr [snap5 [clear_x $x $net]]
    if {$xr != [snap5 $x]} {
        rect m3 [expr {[snap5 $x] - 0.3}] [expr {$y - 0.3}] [expr {$xr + 0.3}] [expr {$y + 0.3}]
    }
    riser $xr $y [dict get $track_y $net]
    widen $net $xr
    lappend risers $xr -1
    puts "layout: $net down at x = $xr"
}

cell_begin os_comparator

# Place the row
set device_y 0.0
set x 0.0
set pins_all {}
foreach {name gencell size nets_of} $row {
    lassign $size w nf l
    set pins [mos $name $gencell [expr {$x + 0.5 + $nf * ($l + 0.29) / 2.0 + 2.0}] $device_y w $w l $l nf $nf]
    lappend pins_all $pins $nets_of
    set x [expr {[lindex [dict get $pins box] 2] + 1.8}]
}
set row_right $x

# Track heights above the tallest device
set top -100
foreach {pins nets_of} $pins_all {
    set top [expr {max($top, [lindex [dict get $pins box] 3])}]
}
track_levels $levels $top
set tracks_top [dict get $track_y [lindex $levels end]]

# Raise every pin to its net's track
raise_pins $pins_all
widen PB [expr {$row_right - 4.0}]

# Compensation MIMs at the left, top unit then bottom unit, so that their DIV plates, the divider's DIV end
# and xm1 below them lie within a few um
set plate_extra_w 1.86
set plate_extra_l 0.4
set mim_bottom [expr {$tracks_top + 5.0}]
set top_w [expr {$top_c + $plate_extra_w}]
set cap_top [mim xct [expr {2.0 + $top_w / 2.0}] [expr {$mim_bottom + ($top_c + $plate_extra_l) / 2.0}] 0 \
    w $top_c l $top_c wmax $top_c lmax $top_c]
set left [expr {[lindex [dict get $cap_top plate] 2] + 2.0}]
set bottom_w [expr {$bottom_c + $plate_extra_w}]
set cap_bottom [mim xcb [expr {$left + $bottom_w / 2.0}] [expr {$mim_bottom + ($bottom_c + $plate_extra_l) / 2.0}] 0 \
    w $bottom_c l $bottom_c wmax $bottom_c lmax $bottom_c]
set mims_right [lindex [dict get $cap_bottom plate] 2]

# Divider above the tracks: 14 bars and a dummy at each end, one array turned a quarter clockwise
set bars 16
lassign [bar_array sky130_fd_pr__res_high_po_0p35 $bars l $divider_l] def hx0 hy0 hx1 hy1 head pitch ring
select top cell
lassign [box_um] ax0 ay0 ax1 ay1
load os_comparator
set array_x [expr {$mims_right + 3.0 + $ay1}]
set array_y [expr {$tracks_top + 2.5 + $ax1}]
box values 0 0 0 0
getcell $def 90 child 0 0 parent [um $array_x] [um $array_y]
identify xrdiv

# Map the array's own coordinates into the cell
proc at {lx ly} {
    global array_x array_y
    return [list [expr {$array_x + $ly}] [expr {$array_y - $lx}]]
}

# Draw a layer or a via1 over a rectangle in the array's coordinates
proc array_rect {what lx0 ly0 lx1 ly1} {
    lassign [at $lx0 $ly0] x0 y0
    lassign [at $lx1 $ly1] x1 y1
    set box [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    if {$what eq "via1"} {
        via1 {*}$box
    } else {
        rect $what {*}$box
    }
}

set bar_x {}
for {set k 0} {$k < $bars} {incr k} {
    lappend bar_x [expr {$hx0 + $head / 2.0 + $k * $pitch}]
}

# Heads: each end has an outer lane for stacks and an inner lane for links
set upper_out [expr {$hy1 - 0.35}]
set upper_in [expr {$hy0 + 0.35}]
set lower_in [expr {-$hy0 - 0.35}]
set lower_out [expr {-$hy1 + 0.35}]

# Join two neighbouring heads on metal1
proc link {a b y} {
    global bar_x head
    set xa [lindex $bar_x $a]
    set xb [lindex $bar_x $b]
    array_rect m1 [expr {min($xa, $xb) - $head / 2.0}] [expr {$y - 0.13}] [expr {max($xa, $xb) + $head / 2.0}] \
        [expr {$y + 0.13}]
}

# Bar 7 is the upper unit, VSNS on one end and DIV on the other; the lower chain runs from DIV over bars
# 8 to 14, hops back on metal2 to bar 6 and runs on to bar 1, which joins the dummy beside it
set chain {8 9 10 11 12 13 14 6 5 4 3 2 1}
link 7 8 $lower_out
set end lower
foreach a [lrange $chain 0 end-1] b [lrange $chain 1 end] {
    set end [expr {$end eq "lower" ? "upper" : "lower"}]
    set y [expr {$end eq "upper" ? $upper_in : $lower_in}]
    if {abs($a - $b) == 1} {
        link $a $b $y
    } else {
        set xa [lindex $bar_x $a]
        set xb [lindex $bar_x $b]
        array_rect via1 [expr {$xa - 0.14}] [expr {$y - 0.14}] [expr {$xa + 0.14}] [expr {$y + 0.14}]
        array_rect via1 [expr {$xb - 0.14}] [expr {$y - 0.14}] [expr {$xb + 0.14}] [expr {$y + 0.14}]
        array_rect m2 [expr {min($xa, $xb)}] [expr {$y - 0.14}] [expr {max($xa, $xb)}] [expr {$y + 0.14}]
    }
}
link 0 1 $upper_in

# Short both dummies onto the ring
foreach k [list 0 [expr {$bars - 1}]] {
    set xd [lindex $bar_x $k]
    array_rect m1 [expr {$xd - $head / 2.0}] [expr {[lindex $ring 3] - 0.05}] [expr {$xd + $head / 2.0}] $hy1
}

# Divider ends and ring straight down to their tracks
set x7 [lindex $bar_x 7]
foreach {net lx ly} [list DIV $x7 $lower_out VSNS $x7 $upper_out \
    VSS [lindex $bar_x 0] [expr {([lindex $ring 1] + [lindex $ring 3]) / 2.0}]] {
    lassign [at $lx $ly] x y
    stack_at $x $y
    drop $net $x $y
}

# MIM plates down on metal4 below them: DIV at the right edge of each top plate
set pad_y [expr {$mim_bottom - 2.0}]
foreach {net cap plate} [list DIV $cap_top T VSNS $cap_top B DIV $cap_bottom T VSS $cap_bottom B] {
    lassign [dict get $cap $plate] x0 y0 x1 y1
    set x [snap5 [expr {$plate eq "T" ? $x1 - 1.0 : ($x0 + $x1) / 2.0}]]
    set plate_y0 [lindex [dict get $cap plate] 1]
    rect m4 [expr {$x - 0.5}] [expr {$pad_y - 0.3}] [expr {$x + 0.5}] [expr {$plate_y0 + 1.0}]
    via3_at $x $pad_y
    rect m3 [expr {$x - 0.3}] [expr {$pad_y - 0.3}] [expr {$x + 0.3}] [expr {$pad_y + 0.3}]
    drop $net $x $pad_y
}

# Tracks and ports
draw_tracks $levels $ports

cell_end
quit -noprompt
