# Pass array layout
source layout/common.tcl

# Units: 20 of W = 50 um as 10 fingers of 5 um, in 4 rows of 5
set rows 4
set columns 5
set finger_w 5
set fingers 10
set length 0.5

# Unit geometry from the generator: guard rings 0.4 um apart, not shared, because a shared ring leaves
# 0.66 um between the native implants (hvntm.2 asks 0.7)
set pitch_x 9.93
set pitch_y 7.31
set finger_pitch 0.79
set diff_bottom -2.655
set diff_top 2.345

# Straps: VIN and VOUT carry 10 mA at 1 mA per um of width
set bus_height 10.0
set strap_width 3.7

cell_begin pass_array

# Place the units
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        device xu${r}_$c sky130_fd_pr__nfet_03v3_nvt $x $y \
            w $finger_w l $length nf $fingers botc 0 viagb 100
    }
}

set left [expr {-$pitch_x / 2}]
set right [expr {($columns - 0.5) * $pitch_x}]
set bottom [expr {-$pitch_y / 2 - 0.2}]
set top [expr {($rows - 0.5) * $pitch_y + 0.2}]

# Strap each row
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch_y}]

    # Join the gate pads
    rect m1 [expr {$left - 2.0}] [expr {$y + 2.49}] [expr {$right - 0.3}] [expr {$y + 2.75}]
    via1 [expr {$left - 1.9}] [expr {$y + 2.49}] [expr {$left - 1.64}] [expr {$y + 2.75}]

    # Join the guard ring's metal to VSS
    rect m1 [expr {$left + 0.3}] [expr {$y - 3.425}] [expr {$right + 2.0}] [expr {$y - 3.195}]
    via1 [expr {$right + 1.64}] [expr {$y - 3.44}] [expr {$right + 1.9}] [expr {$y - 3.18}]

    # Source and drain stripes on metal2
    rect m2 [expr {$left + 0.3}] [expr {$y - 2.45}] [expr {$right - 0.3}] [expr {$y - 0.35}]
    rect m2 [expr {$left + 0.3}] [expr {$y + 0.15}] [expr {$right - 0.3}] [expr {$y + 2.25}]

    # Sources (even columns) down, drains (odd columns) up
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $pitch_x - $fingers * $finger_pitch / 2}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set xc [expr {$x0 + $k * $finger_pitch}]
            if {$k % 2 == 0} {
                via1 [expr {$xc - 0.13}] [expr {$y - 2.35}] [expr {$xc + 0.13}] [expr {$y - 0.45}]
            } else {
                via1 [expr {$xc - 0.13}] [expr {$y + 0.25}] [expr {$xc + 0.13}] [expr {$y + 2.15}]
            }
        }
    }
}

# Vertical metal3 straps: VIN up to the top bus, VOUT down to the bottom bus
for {set c 0} {$c < $columns} {incr c} {
    set xc [expr {$c * $pitch_x}]
    set vin_x0 [expr {$xc - 0.3 - $strap_width}]
    set vin_x1 [expr {$xc - 0.3}]
    set vout_x0 [expr {$xc + 0.3}]
    set vout_x1 [expr {$xc + 0.3 + $strap_width}]
    rect m3 $vin_x0 $bottom $vin_x1 [expr {$top + 0.5}]
    rect m3 $vout_x0 [expr {$bottom - 0.5}] $vout_x1 $top
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        via2 [expr {$vin_x0 + 0.1}] [expr {$y + 0.25}] [expr {$vin_x1 - 0.1}] [expr {$y + 2.15}]
        via2 [expr {$vout_x0 + 0.1}] [expr {$y - 2.35}] [expr {$vout_x1 - 0.1}] [expr {$y - 0.45}]
    }
}

# Gate and VSS spines on metal2
rect m2 [expr {$left - 1.95}] $bottom [expr {$left - 1.59}] $top
rect m2 [expr {$right + 1.59}] $bottom [expr {$right + 1.95}] $top

# Ports
pin VIN m3 [expr {$left - 2.0}] [expr {$top + 0.5}] [expr {$right + 2.0}] [expr {$top + 0.5 + $bus_height}] 1
pin GATE m2 [expr {$left - 1.95}] [expr {$bottom}] [expr {$left - 1.59}] [expr {$bottom + 2.0}] 2
pin VOUT m3 [expr {$left - 2.0}] [expr {$bottom - 0.5 - $bus_height}] [expr {$right + 2.0}] [expr {$bottom - 0.5}] 3
pin VSS m2 [expr {$right + 1.59}] [expr {$bottom}] [expr {$right + 1.95}] [expr {$bottom + 2.0}] 4

cell_end
quit -noprompt
