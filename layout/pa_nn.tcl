# ============================================================================
# pa_nn.tcl          N-over-N class-D switches, drawn in Magic
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Short fingers fed from both ends keep each gate near 4 ohm (gate_res)
set high_w        5
set high_fingers  52
set low_w         2
set low_fingers   40
set length        0.15
set decap_side    24      ;# VPA decoupling at the switches, MIM units
set decap_cols    2
set decap_rows    2

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
set rail_top      5.0
set ph_lo_y       9.0
set ph_hi_y       13.0
set well_bottom   7.0
set switch_gap    1.5

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common paint.tcl]

# The kit's generator interleaves the gate contacts (even fingers at the bottom,
# odd ones at the top), so both gate buses are drawn and joined by metal2 spines
# at both ends. Returns the device outline {ring_x ring_y} about its centre.
proc outline {w nf} {
    list [expr {$nf*0.24 + 0.57}] [expr {$w/2.0 + 0.785}] 0.16
}

proc fet {name device w nf cx cy} {
    lassign [outline $w $nf] ring_x ring_y pad
    box [expr {$cx-$ring_x}]um [expr {$cy-$ring_y}]um [expr {$cx-$ring_x}]um [expr {$cy-$ring_y}]um
    magic::gencell sky130::$device $name w $w l $::length nf $nf guard 1 \
        viagl 0 viagr 0 viagt 0 viagb 0
    return [list $ring_x $ring_y $pad]
}

# Gate buses on metal1 over both ends of the fingers, out past the guard ring to
# a metal2 spine on each side, and a metal2 link that closes the loop
proc gate_loop {cx cy w nf outline link_side} {
    lassign $outline ring_x ring_y pad
    set half [expr {$w/2.0}]
    set spine_in  [expr {$ring_x + 0.45}]
    set spine_out [expr {$ring_x + 0.95}]
    set via_x     [expr {$ring_x + 0.70}]
    foreach side {1 -1} {
        set y1 [expr {$cy + $side*($half + $pad)}]
        set y2 [expr {$cy + $side*($half + $pad + 0.30)}]
        rect metal1 [expr {$cx-$via_x}] [expr {min($y1,$y2)}] [expr {$cx+$via_x}] [expr {max($y1,$y2)}]
        set yv [expr {($y1+$y2)/2.0}]
        via1_at [expr {$cx-$via_x}] $yv
        via1_at [expr {$cx+$via_x}] $yv
    }
    set y_low  [expr {$cy - $half - $pad - 0.5}]
    set y_high [expr {$cy + $half + $pad + 0.5}]
    if {$link_side > 0} {
        set link1 [expr {$cy + $ring_y + 0.45}]
        set y_high [expr {$link1 + 0.5}]
        rect metal2 [expr {$cx-$spine_out}] $link1 [expr {$cx+$spine_out}] $y_high
    } else {
        set link2 [expr {$cy - $ring_y - 0.45}]
        set y_low [expr {$link2 - 0.5}]
        rect metal2 [expr {$cx-$spine_out}] $y_low [expr {$cx+$spine_out}] $link2
    }
    rect metal2 [expr {$cx-$spine_out}] $y_low [expr {$cx-$spine_in}] $y_high
    rect metal2 [expr {$cx+$spine_in}] $y_low [expr {$cx+$spine_out}] $y_high
}

# Source and drain straps: strips of one parity get via1 into a metal2 strap
# over one half of the fingers, and the strap goes up to metal3 through via2
proc strap {cx cy w nf parity half} {
    set h [expr {$w/2.0}]
    if {$half > 0} {
        set y1 [expr {$cy + 0.25}]
        set y2 [expr {$cy + $h - 0.1}]
    } else {
        set y1 [expr {$cy - $h + 0.1}]
        set y2 [expr {$cy - 0.25}]
    }
    set edge [expr {$nf*0.24 + 0.2}]
    rect metal2 [expr {$cx-$edge}] $y1 [expr {$cx+$edge}] $y2
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [expr {$cx + ($i - $nf/2.0)*0.48}]
        rect metal1 [expr {$x-0.13}] [expr {$y1+0.07}] [expr {$x+0.13}] [expr {$y2-0.07}]
        rect via1   [expr {$x-0.13}] [expr {$y1+0.1}] [expr {$x+0.13}] [expr {$y2-0.1}]
    }
    rect via2 [expr {$cx-$edge+0.1}] [expr {$y1+0.1}] [expr {$cx+$edge-0.1}] [expr {$y2-0.1}]
    return [list $y1 $y2]
}

# Guard ring tie along both sides over the fingers' height and along the top
# side. The sides reach the upper (SW) strap on metal2, the top side the SW
# plate on metal3. The gate buses cross the sides at both ends, so the side
# contacts stop at the diffusion's ends.
proc ring_tie {cx cy w nf ring_x ring_y strap_y1 strap_y2} {
    set half [expr {$w/2.0}]
    set edge [expr {$nf*0.24 + 0.2}]
    foreach side {1 -1} {
        set x [expr {$cx + $side*$ring_x}]
        rect metal1 [expr {$x-0.13}] [expr {$cy-$half}] [expr {$x+0.13}] [expr {$cy+$half}]
        rect metal2 [expr {$x-0.13}] [expr {$cy-$half}] [expr {$x+0.13}] [expr {$cy+$half}]
        for {set y [expr {$cy-$half+0.2}]} {$y <= $cy+$half-0.2} {set y [expr {$y+0.36}]} {
            rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        }
        rect via1 [expr {$x-0.13}] [expr {$cy-$half+0.1}] [expr {$x+0.13}] [expr {$cy+$half-0.1}]
        rect metal2 [expr {min($x, $cx+$side*$edge)}] $strap_y1 [expr {max($x, $cx+$side*$edge)}] $strap_y2
    }
    set y [expr {$cy + $ring_y}]
    set x1 [expr {$cx - $ring_x + 0.5}]
    set x2 [expr {$cx + $ring_x - 0.5}]
    rect metal1 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}]
    for {set x [expr {$x1+0.15}]} {$x <= $x2-0.2} {set x [expr {$x+0.36}]} {
        rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
    rect metal2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect via1   [expr {$x1+0.05}] [expr {$y-0.13}] [expr {$x2-0.05}] [expr {$y+0.13}]
    rect metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect via2   [expr {$x1+0.1}] [expr {$y-0.14}] [expr {$x2-0.1}] [expr {$y+0.14}]
}

# ----------------------------------------------------------------------------
# Placement from the sizes, checked against the gate feed heights
# ----------------------------------------------------------------------------
lassign [outline $low_w $low_fingers] low_ring_x low_ring_y
lassign [outline $high_w $high_fingers] high_ring_x high_ring_y
set low_x      [expr {$low_ring_x + 1.53}]
set low_y      [expr {$rail_top + 1.215 + $low_ring_y}]
set well_x     [expr {$high_ring_x + 1.8}]
set well_y     [expr {$high_ring_y + 1.8}]
set high_x     [expr {$low_x + $low_ring_x + 0.95 + $switch_gap + 0.4 + $well_x}]
set high_y     [expr {$well_bottom + 0.4 + $well_y}]
set switch_right [expr {$high_x + $well_x + 0.9}]
set decap_pitch  [expr {$decap_side + 3.0}]
set block_x1     [expr {$switch_right + 0.5}]
set block_x2     [expr {$block_x1 + $decap_cols*$decap_pitch + 1.0}]
set cell_right   [expr {$block_x2 + 1.0}]
set cell_top     [expr {$high_y + $well_y + 0.9}]

if {$ph_lo_y < $low_y - $low_w/2.0 - 0.41 || $ph_lo_y > $low_y + $low_ring_y + 0.7} {
    error "PH_LO at $ph_lo_y um misses the low switch's gate spine"
}
if {$ph_hi_y < $low_y + $low_ring_y + 1.34 || $ph_hi_y > $high_y + $high_w/2.0 + 0.41} {
    error "PH_HI at $ph_hi_y um crosses the low switch or misses the high switch's gate spine"
}

cellname rename (UNNAMED) pa_nn
file delete -force pa_nn.gates

# ----------------------------------------------------------------------------
# Low switch, drain on SW (odd strips, upper half), source on VSS
# ----------------------------------------------------------------------------
set low [fet low sky130_fd_pr__nfet_01v8_lvt $low_w $low_fingers $low_x $low_y]
gate_bars $low_x $low_y $low_w $low_fingers [lindex $low 2]
gate_record pa_nn sky130_fd_pr__nfet_01v8_lvt PH_LO $low_w $length $low_fingers 2
gate_loop $low_x $low_y $low_w $low_fingers $low 1
lassign [strap $low_x $low_y $low_w $low_fingers 1 1] low_sw1 low_sw2
lassign [strap $low_x $low_y $low_w $low_fingers 0 -1] low_vss1 low_vss2

# guard ring to the VSS rail
set ring_bottom [expr {$low_y - $low_ring_y}]
rect viali  [expr {$low_x-1.3}] [expr {$ring_bottom-0.085}] [expr {$low_x+1.3}] [expr {$ring_bottom+0.085}]
rect metal1 [expr {$low_x-1.36}] [expr {$rail_top-0.1}] [expr {$low_x+1.36}] [expr {$ring_bottom+0.115}]

# ----------------------------------------------------------------------------
# High switch in deep n-well, drain on VPA (odd strips, lower half), source
# and p-well on SW
# ----------------------------------------------------------------------------
set high [fet high sky130_fd_pr__nfet_01v8_lvt $high_w $high_fingers $high_x $high_y]
gate_bars $high_x $high_y $high_w $high_fingers [lindex $high 2]
gate_record pa_nn sky130_fd_pr__nfet_01v8_lvt PH_HI $high_w $length $high_fingers 2
gate_loop $high_x $high_y $high_w $high_fingers $high -1
lassign [strap $high_x $high_y $high_w $high_fingers 0 1] high_sw1 high_sw2
lassign [strap $high_x $high_y $high_w $high_fingers 1 -1] high_vpa1 high_vpa2
ring_tie $high_x $high_y $high_w $high_fingers $high_ring_x $high_ring_y $high_sw1 $high_sw2

box [expr {$high_x-$well_x}]um [expr {$high_y-$well_y}]um [expr {$high_x+$well_x}]um [expr {$high_y+$well_y}]um
sky130::deep_nwell_draw

# n-well ring contacts along the top side, on VDD
set well_top [expr {$high_y + $well_y + 0.03}]
rect viali  [expr {$high_x-$well_x+1.0}] [expr {$well_top-0.085}] [expr {$high_x+$well_x-1.0}] [expr {$well_top+0.085}]
rect metal1 [expr {$high_x-$well_x+0.94}] [expr {$well_top-0.145}] [expr {$high_x+$well_x-0.94}] [expr {$well_top+0.145}]

# ----------------------------------------------------------------------------
# Power and switch node on metal3
# ----------------------------------------------------------------------------
set low_edge  [expr {$low_fingers*0.24 + 0.2}]
set high_edge [expr {$high_fingers*0.24 + 0.2}]
set high_side [expr {$high_ring_x + 0.2}]

# VSS: low source plate down onto the rail
rect metal3 [expr {$low_x-$low_edge}] 0.5 [expr {$low_x+$low_edge}] $low_vss2
rect via2   [expr {$low_x-$low_edge+0.1}] 0.6 [expr {$low_x+$low_edge-0.1}] [expr {$rail_top-0.6}]

# VPA: high drain plate out to the right edge, grown down to the rail's
# metal3 beside the switch so the supply current has 6.6 um of metal3 to the
# decoupling. It stays clear of the high gate's bottom bus and spine, which
# it would load with about 4 fF.
rect metal3 [expr {$high_x-$high_edge}] $high_vpa1 $cell_right $high_vpa2
rect metal3 [expr {$high_x+$high_ring_x+1.4}] [expr {$rail_top + 0.6}] $cell_right $high_vpa2

# VSS: metal3 over the rail from the low source plate to the decoupling
rect metal3 [expr {$low_x-$low_edge}] 0.5 $block_x2 $rail_top
rect via2   [expr {$low_x+$low_edge+0.3}] 0.7 [expr {$block_x2-0.3}] [expr {$rail_top-0.3}]

# SW: low drain plate, high source plate and ring tie, up to the top edge
set sw_left [expr {$low_x-$low_edge}]
rect metal3 $sw_left $low_sw1 [expr {$low_x+$low_edge}] $cell_top
rect metal3 $sw_left $high_sw1 [expr {$high_x+$high_side}] $cell_top

# ----------------------------------------------------------------------------
# VPA decoupling beside the high switch
# ----------------------------------------------------------------------------
# The lower plates sit on one metal3 sheet above the VPA plate, which drops
# through via2 onto a metal2 sheet as wide as the block and merged with the
# VSS rail, so the carrier current returns to the low switch's source within
# the cell. Upper plates join the VPA plate through metal4 strips.
set sheet_y1 [expr {$high_vpa2 + 0.5}]
set unit_y0  [expr {$sheet_y1 + 1.2}]
set sheet_y2 [expr {$unit_y0 + $decap_rows*$decap_pitch}]
rect metal2 $block_x1 0 $block_x2 [expr {$sheet_y1 + 0.9}]
rect metal3 $block_x1 $sheet_y1 $block_x2 $sheet_y2
rect via2   [expr {$block_x1 + 0.2}] [expr {$sheet_y1 + 0.1}] [expr {$block_x2 - 0.2}] [expr {$sheet_y1 + 0.8}]
box -100um -100um -100um -100um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 decap_unit \
    w $decap_side l $decap_side nx 1 ny 1 bconnect 0
select cell decap_unit
set unit [instance list celldef]
delete
for {set c 0} {$c < $decap_cols} {incr c} {
    set cx [expr {$block_x1 + 0.5 + ($c + 0.5)*$decap_pitch}]
    for {set r 0} {$r < $decap_rows} {incr r} {
        set cy [expr {$unit_y0 + ($r + 0.5)*$decap_pitch}]
        box ${cx}um ${cy}um ${cx}um ${cy}um
        getcell $unit 0 child 0 0
        select clear
    }
    rect metal4 [expr {$cx - 2.0}] $high_vpa1 [expr {$cx + 2.0}] [expr {$sheet_y2 - 2.0}]
    rect via3   [expr {$cx - 1.8}] [expr {$high_vpa1 + 0.2}] [expr {$cx + 1.8}] [expr {$high_vpa2 - 0.2}]
}

# ----------------------------------------------------------------------------
# Rails, gate feeds and ports
# ----------------------------------------------------------------------------
rect metal1 0 0 $cell_right $rail_top
rect metal2 0 0 $cell_right $rail_top
rect via1 0.3 0.3 [expr {$cell_right-0.3}] [expr {$rail_top-0.3}]

set low_spine [expr {$low_x - $low_ring_x - 0.95}]
set high_spine [expr {$high_x - $high_ring_x - 0.95}]

pin PH_HI metal2 0 [expr {$ph_hi_y-0.25}] [expr {$high_spine+0.5}] [expr {$ph_hi_y+0.25}]
pin PH_LO metal2 0 [expr {$ph_lo_y-0.25}] [expr {$low_spine+0.5}] [expr {$ph_lo_y+0.25}]
pin VPA metal3 [expr {$cell_right-1.0}] $high_vpa1 $cell_right $high_vpa2
pin SW metal3 $sw_left [expr {$cell_top-1.0}] [expr {$high_x+$high_side}] $cell_top
pin VDD metal1 [expr {$high_x-1.0}] [expr {$well_top-0.145}] [expr {$high_x+1.0}] [expr {$well_top+0.145}]
pin VSS metal2 0 0 $cell_right $rail_top

set index 1
foreach name {PH_HI PH_LO VPA SW VDD VSS} {
    port $name index $index
    incr index
}

select top cell
writeall force
quit -noprompt
