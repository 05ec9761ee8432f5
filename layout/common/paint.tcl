# ============================================================================
# paint.tcl          Box, pin and via helpers of the core's scripts
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# Square via1 with its metals grown 0.05 um each way, enough for either rule direction
proc via1_at {x y} {
    rect metal1 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect metal2 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# ----------------------------------------------------------------------------
# Gate bars across both ends of a multi-finger device
# ----------------------------------------------------------------------------
# At L = 0.15 the generator interleaves one poly contact a finger. A poly bar
# along each end joins every finger's end, and each bar carries a contact and
# an mcon over every finger, so each finger is fed from both ends through its
# own two contacts. The offsets follow the generator's own gate pads (pad is
# the distance from the diffusion edge to the metal1 gate bus). The bar starts
# 0.11 um off the diffusion, below the 0.13 um end of the fingers that have
# no pad at that end.
proc gate_bars {cx cy w nf pad} {
    set half [expr {$w/2.0}]
    set first [expr {$cx - ($nf-1)*0.24}]
    set x1 [expr {$first - 0.165}]
    set x2 [expr {$cx + ($nf-1)*0.24 + 0.165}]
    foreach side {1 -1} {
        set bus [expr {$cy + $side*($half + $pad)}]
        set p1 [expr {$cy + $side*($half + 0.11)}]
        set p2 [expr {$bus + $side*0.28}]
        set c1 [expr {$bus + $side*0.03}]
        set c2 [expr {$bus + $side*0.20}]
        rect poly   $x1 [expr {min($p1,$p2)}] $x2 [expr {max($p1,$p2)}]
        rect locali $x1 [expr {min($c1,$c2)}] $x2 [expr {max($c1,$c2)}]
        for {set i 0} {$i < $nf} {incr i} {
            set x [expr {$first + $i*0.48}]
            rect pc    [expr {$x-0.085}] [expr {min($c1,$c2)}] [expr {$x+0.085}] [expr {max($c1,$c2)}]
            rect viali [expr {$x-0.085}] [expr {min($c1,$c2)}] [expr {$x+0.085}] [expr {max($c1,$c2)}]
        }
    }
}

# One line a drawn device for the gate resistance estimate (make gate_res):
# model, gate net, finger width and length, fingers, ends fed, contacts an end
proc gate_record {cell model gate w l nf ends} {
    set out [open $cell.gates a]
    puts $out [format "%-30s %-8s %6.2f %5.2f %4d %2d %2d" $model $gate $w $l $nf $ends 1]
    close $out
}
