# ============================================================================
# igulo_core.tcl     Driver, switches and LDO placed and joined
# ============================================================================

# ----------------------------------------------------------------------------
# Routes (um)
# ----------------------------------------------------------------------------
set sw_x         31.5    ;# SW riser from pa_nn's left edge
set sw_width     6.0
set vdd_width    2.0

source [file join [file dirname [info script]] common paint.tcl]

# Leaf outlines in um, and pin boxes read from the leaves' rlabel lines
# (Magic's findlabel needs a window, which a batch run does not have)
snap internal
proc um {values} { lmap value $values { expr {$value * 0.005} } }
foreach leaf {drv_last pa_nn ldo} {
    load $leaf -silent
    select top cell
    set outline($leaf) [um [box values]]
    set handle [open $leaf.mag]
    foreach line [split [read $handle] "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            set pins($leaf,[lindex $line 7]) [um [lrange $line 2 5]]
        }
    }
    close $handle
}

file delete -force igulo_core.mag
load igulo_core -silent

# ----------------------------------------------------------------------------
# Placement: abutted left to right on the shared VSS rail
# ----------------------------------------------------------------------------
set x 0.0
foreach leaf {drv_last pa_nn ldo} {
    set origin($leaf) $x
    box ${x}um 0um ${x}um 0um
    getcell $leaf 0 child 0 0
    select clear
    set x [expr {$x + [lindex $outline($leaf) 2]}]
}
set core_right $x
set core_top [lindex $outline(ldo) 3]

proc shifted {leaf name} {
    lassign $::pins($leaf,$name) x1 y1 x2 y2
    set dx $::origin($leaf)
    list [expr {$x1+$dx}] $y1 [expr {$x2+$dx}] $y2
}

# VSS rail across the joints
rect metal2 0 0 $core_right 1.0

# VPA: pa_nn's drain plate into the LDO's entry on metal3
lassign [shifted pa_nn VPA] vpa_x1 vpa_y1 vpa_x2 vpa_y2
rect metal3 [expr {$vpa_x1}] $vpa_y1 [expr {$origin(ldo) + 1.0}] $vpa_y2

# ----------------------------------------------------------------------------
# VDD: driver rail over to the deep n-well tie of pa_nn
# ----------------------------------------------------------------------------
lassign [shifted drv_last VDD] rail_x1 rail_y1 rail_x2 rail_y2
lassign [shifted pa_nn VDD] tie_x1 tie_y1 tie_x2 tie_y2
set drop_x1 [expr {($tie_x1 + $tie_x2)/2.0 - $vdd_width/2.0}]
set drop_x2 [expr {$drop_x1 + $vdd_width}]
set tie_y [expr {($tie_y1 + $tie_y2)/2.0}]
rect metal2 $rail_x1 $rail_y1 $drop_x2 $rail_y2
rect metal2 $drop_x1 [expr {$tie_y - 0.3}] $drop_x2 $rail_y2
rect metal1 $drop_x1 [expr {$tie_y - 0.3}] $drop_x2 [expr {$tie_y + 0.3}]
rect via1   [expr {$drop_x1 + 0.1}] [expr {$tie_y - 0.2}] [expr {$drop_x2 - 0.1}] [expr {$tie_y + 0.2}]

# ----------------------------------------------------------------------------
# SW: riser on metal4 from the switch plate to the top edge, toward the match
# ----------------------------------------------------------------------------
lassign [shifted pa_nn SW] sw_x1 sw_y1 sw_x2 sw_y2
set riser_x1 [expr {$origin(pa_nn) + $sw_x}]
set riser_x2 [expr {$riser_x1 + $sw_width}]
rect metal4 $riser_x1 $sw_y1 $riser_x2 $core_top
rect via3   [expr {$riser_x1 + 0.2}] [expr {$sw_y1 + 0.2}] [expr {$riser_x2 - 0.2}] [expr {$sw_y2 - 0.2}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin A_HI    metal2 {*}[shifted drv_last A_HI]
pin A_LO    metal2 {*}[shifted drv_last A_LO]
pin EN      metal3 {*}[shifted ldo EN]
pin VREF    metal3 {*}[shifted ldo VREF]
pin SW      metal4 $riser_x1 [expr {$core_top - 2.0}] $riser_x2 $core_top
pin VPA     metal3 $vpa_x1 $vpa_y1 [expr {$origin(ldo) + 1.0}] $vpa_y2
pin VDD     metal2 $rail_x1 $rail_y1 [expr {$rail_x1 + 2.0}] $rail_y2
pin VDD_LDO metal4 {*}[shifted ldo VDD_LDO]
pin VSS     metal2 0 0 $core_right 1.0

set index 1
foreach name {A_HI A_LO EN VREF SW VPA VDD VDD_LDO VSS} {
    port $name index $index
    incr index
}

select top cell
writeall force igulo_core
quit -noprompt
