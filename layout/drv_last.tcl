# ============================================================================
# drv_last.tcl       Tapered PA gate buffers, drawn in Magic
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes (width of one finger, and fingers for the schematic's m)
# ----------------------------------------------------------------------------
set mn1_w        10
set mn1_fingers  1
set mp1_w        14
set mp1_fingers  1
set mn2_w        4
set mn2_fingers  12
set mp2_w        4
set mp2_fingers  18
set mn3_w        4.3
set mn3_fingers  1
set mp3_w        9
set mp3_fingers  1
set mn4_w        3.5
set mn4_fingers  6
set mp4_w        3.5
set mp4_fingers  12
set length       0.15

# ----------------------------------------------------------------------------
# Floorplan (um), matched to pa_nn's gate feeds
# ----------------------------------------------------------------------------
set rail_top     5.0
set ph_lo_y      9.0
set ph_hi_y      13.0
set nmos_bottom  5.8
set well_gap     1.0
set rail_height  2.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common paint.tcl]

# Guard ring outline about the device centre, and gate pad offset from the fingers
proc outline {device w nf} {
    set p [string match *pfet* $device]
    list [expr {$nf*0.24 + 0.57}] [expr {$w/2.0 + ($p ? 0.83 : 0.785)}] [expr {$p ? 0.205 : 0.16}]
}

# One device with its ring's left side at x0 and its ring's bottom (n) or top
# (p) at y0. Both gate buses run left to the column's metal2 spine, because
# the kit's generator puts alternate gate contacts at opposite ends. Strips of
# parity 0 (sources) go to the rail on metal2, strips of parity 1 (drains) to
# the column's output bar at x_out. Returns the device centre.
proc stage_fet {name device w nf x0 y0 x_out y_rail} {
    lassign [outline $device $w $nf] ring_x ring_y pad
    set p [string match *pfet* $device]
    set cx [expr {$x0 + $ring_x}]
    set cy [expr {$p ? $y0 - $ring_y : $y0 + $ring_y}]
    box [expr {$cx-$ring_x}]um [expr {$cy-$ring_y}]um [expr {$cx-$ring_x}]um [expr {$cy-$ring_y}]um
    magic::gencell sky130::$device $name w $w l $::length nf $nf guard 1 \
        viagl 0 viagr 0 viagt 0 viagb 0
    if {$nf > 1} { gate_bars $cx $cy $w $nf $pad }

    # gate buses
    set half [expr {$w/2.0}]
    set spine [expr {$x0 - 0.7}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side*($half + $pad)}]
        set y2 [expr {$cy + $side*($half + $pad + 0.30)}]
        rect metal1 $spine [expr {min($y1,$y2)}] [expr {$cx + $nf*0.24}] [expr {max($y1,$y2)}]
        via1_at $spine [expr {($y1+$y2)/2.0}]
    }

    # drains to the output bar, sources to the rail
    set edge [expr {$nf*0.24 + 0.2}]
    foreach parity {0 1} {
        set toward_rail [expr {$parity == 0}]
        set upper [expr {$p ? $toward_rail : !$toward_rail}]
        if {$upper} {
            set y1 [expr {$cy + 0.25}]
            set y2 [expr {$cy + $half - 0.1}]
        } else {
            set y1 [expr {$cy - $half + 0.1}]
            set y2 [expr {$cy - 0.25}]
        }
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set x [expr {$cx + ($i - $nf/2.0)*0.48}]
            rect metal1 [expr {$x-0.13}] [expr {$y1+0.07}] [expr {$x+0.13}] [expr {$y2-0.07}]
            rect via1   [expr {$x-0.13}] [expr {$y1+0.1}] [expr {$x+0.13}] [expr {$y2-0.1}]
        }
        if {$toward_rail} {
            rect metal2 [expr {$cx-$edge}] [expr {min($y1,$y_rail)}] [expr {$cx+$edge}] [expr {max($y2,$y_rail)}]
        } else {
            rect metal2 [expr {$cx-$edge}] $y1 [expr {$x_out+0.25}] $y2
        }
    }

    # guard ring to the rail on metal1, from its outer side
    set ring_edge [expr {$p ? $cy + $ring_y : $cy - $ring_y}]
    set reach [expr {min(1.3, $ring_x - 0.3)}]
    rect viali  [expr {$cx-$reach}] [expr {$ring_edge-0.085}] [expr {$cx+$reach}] [expr {$ring_edge+0.085}]
    rect metal1 [expr {$cx-$reach-0.06}] [expr {min($ring_edge,$y_rail)-0.115}] [expr {$cx+$reach+0.06}] [expr {max($ring_edge,$y_rail)+0.115}]
    return [list $cx $cy]
}

# An inverter column: n device on the VSS side, p device on the VDD side,
# metal2 gate spine on the left and metal2 output bar on the right
proc column {n_name n_w n_nf p_name p_w p_nf x0} {
    global nmos_bottom pmos_top rail_top vdd_rail
    lassign [outline sky130_fd_pr__nfet_01v8 $n_w $n_nf] n_ring_x n_ring_y n_pad
    lassign [outline sky130_fd_pr__pfet_01v8 $p_w $p_nf] p_ring_x p_ring_y p_pad
    set x_out [expr {$x0 + 2*max($n_ring_x, $p_ring_x) + 0.7}]
    lassign [stage_fet $n_name sky130_fd_pr__nfet_01v8 $n_w $n_nf $x0 $nmos_bottom $x_out $rail_top] n_cx n_cy
    lassign [stage_fet $p_name sky130_fd_pr__pfet_01v8 $p_w $p_nf $x0 $pmos_top $x_out $vdd_rail] p_cx p_cy

    set spine [expr {$x0 - 0.7}]
    set gate_low  [expr {$n_cy - $n_w/2.0 - $n_pad - 0.5}]
    set gate_high [expr {$p_cy + $p_w/2.0 + $p_pad + 0.5}]
    rect metal2 [expr {$spine-0.25}] $gate_low [expr {$spine+0.25}] $gate_high
    rect metal2 [expr {$x_out-0.25}] [expr {$n_cy+0.25}] [expr {$x_out+0.25}] [expr {$p_cy-0.25}]
    return [list $x_out [expr {$n_cy+0.25}] [expr {$p_cy-0.25}]]
}

cellname rename (UNNAMED) drv_last
file delete -force drv_last.gates

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
set n_ring_max 0
set p_ring_max 0
foreach {n_w p_w} [list $mn1_w $mp1_w $mn2_w $mp2_w $mn3_w $mp3_w $mn4_w $mp4_w] {
    set n_ring_max [expr {max($n_ring_max, [lindex [outline sky130_fd_pr__nfet_01v8 $n_w 1] 1])}]
    set p_ring_max [expr {max($p_ring_max, [lindex [outline sky130_fd_pr__pfet_01v8 $p_w 1] 1])}]
}
set pmos_bottom [expr {$nmos_bottom + 2*$n_ring_max + $well_gap}]
set pmos_top    [expr {$pmos_bottom + 2*$p_ring_max}]
set vdd_rail    [expr {$pmos_top + 1.0}]
set cell_top    [expr {$vdd_rail + $rail_height}]

# ----------------------------------------------------------------------------
# Columns: low side first stage, low side last stage, high side first and
# last stages, so that PH_HI is shortest
# ----------------------------------------------------------------------------
set x0 1.15
lassign [column mn3 $mn3_w $mn3_fingers mp3 $mp3_w $mp3_fingers $x0] b_lo
set a_lo_spine [expr {$x0 - 0.7}]
lassign [column mn4 $mn4_w $mn4_fingers mp4 $mp4_w $mp4_fingers [expr {$b_lo + 0.7}]] ph_lo_bar ph_lo_low ph_lo_high
set x0 [expr {$ph_lo_bar + 1.7}]
lassign [column mn1 $mn1_w $mn1_fingers mp1 $mp1_w $mp1_fingers $x0] b_hi
set a_hi_spine [expr {$x0 - 0.7}]
lassign [column mn2 $mn2_w $mn2_fingers mp2 $mp2_w $mp2_fingers [expr {$b_hi + 0.7}]] ph_hi_bar ph_hi_low ph_hi_high
set cell_right [expr {$ph_hi_bar + 1.6}]

if {$ph_lo_y < $ph_lo_low + 0.25 || $ph_lo_y > $ph_lo_high - 0.25} {
    error "PH_LO at $ph_lo_y um misses the output bar of MN4 and MP4"
}
if {$ph_hi_y < $ph_hi_low + 0.25 || $ph_hi_y > $ph_hi_high - 0.25} {
    error "PH_HI at $ph_hi_y um misses the output bar of MN2 and MP2"
}

# gate records: single fingers carry the generator's contacts at both ends
foreach {n_name p_name gate} {mn1 mp1 A_HI mn2 mp2 B_HI mn3 mp3 A_LO mn4 mp4 B_LO} {
    gate_record drv_last sky130_fd_pr__nfet_01v8 $gate [set ${n_name}_w] $length [set ${n_name}_fingers] 2
    gate_record drv_last sky130_fd_pr__pfet_01v8 $gate [set ${p_name}_w] $length [set ${p_name}_fingers] 2
}

# n-well over the whole p row, so that neighbouring wells merge
rect nwell 0 [expr {$pmos_bottom - 0.45}] $cell_right [expr {$pmos_top + 0.45}]

# ----------------------------------------------------------------------------
# Gate feeds to pa_nn: PH_LO crosses the high side on metal3
# ----------------------------------------------------------------------------
set ph_lo_drop [expr {$ph_hi_bar + 0.9}]
via2_at $ph_lo_bar $ph_lo_y
via2_at $ph_lo_drop $ph_lo_y
rect metal3 [expr {$ph_lo_bar-0.25}] [expr {$ph_lo_y-0.25}] [expr {$ph_lo_drop+0.25}] [expr {$ph_lo_y+0.25}]

# ----------------------------------------------------------------------------
# Rails and ports
# ----------------------------------------------------------------------------
rect metal1 0 0 $cell_right $rail_top
rect metal2 0 0 $cell_right $rail_top
rect via1 0.3 0.3 [expr {$cell_right-0.3}] [expr {$rail_top-0.3}]
rect metal1 0 $vdd_rail $cell_right $cell_top
rect metal2 0 $vdd_rail $cell_right $cell_top
rect via1 0.3 [expr {$vdd_rail+0.3}] [expr {$cell_right-0.3}] [expr {$cell_top-0.3}]

pin A_HI metal2 [expr {$a_hi_spine-0.25}] [expr {$ph_lo_y+1.0}] [expr {$a_hi_spine+0.25}] [expr {$ph_lo_y+2.0}]
pin A_LO metal2 [expr {$a_lo_spine-0.25}] [expr {$ph_lo_y+1.0}] [expr {$a_lo_spine+0.25}] [expr {$ph_lo_y+2.0}]
pin PH_HI metal2 [expr {$ph_hi_bar-0.25}] [expr {$ph_hi_y-0.25}] $cell_right [expr {$ph_hi_y+0.25}]
pin PH_LO metal2 [expr {$ph_lo_drop-0.25}] [expr {$ph_lo_y-0.25}] $cell_right [expr {$ph_lo_y+0.25}]
pin VDD metal2 0 $vdd_rail $cell_right $cell_top
pin VSS metal2 0 0 $cell_right $rail_top

set index 1
foreach name {A_HI A_LO PH_HI PH_LO VDD VSS} {
    port $name index $index
    incr index
}

select top cell
writeall force
quit -noprompt
