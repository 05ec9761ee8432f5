# ============================================================================
# ldo.tcl             Magic layout of the PA supply LDO
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes (um), as in xschem/ldo.sch
# ----------------------------------------------------------------------------
set pass_w       100.0   ;# XMPASS, per copy
set pass_nf      20
set pass_l       0.18
set pass_copies  5
set pair_w       28.0    ;# XMINR, XMINF
set pair_nf      6
set nload_w      70.0    ;# XMLDA, XMLDB, XMSNK, XMSRN
set nload_nf     14
set load_w       35.0    ;# XMSRD, XMSRC
set load_nf      7
set load_l       2.0
set tail_w       40.0
set tail_nf      8
set bleed_w      15.0    ;# XMBLEED
set bleed_nf     3
set rref_l       100.0
set rdiv_l       50.0    ;# XRTOP, XRBOT each
set rz_l         4.0     ;# XRZ
set cc_w         30.0    ;# XCC
set cc_l         25.0
set cc_units     2
set cout_w       30.0    ;# XCOUT
set cout_l       30.0
set cout_units   19

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
set rail_h       5.0     ;# VSS rail at the bottom
set vpa_y1       10.0    ;# VPA on metal3 at the left edge, abutting pa_nn
set vpa_y2       30.0
set rows_x       34.0    ;# devices start right of the metal3 spines
set row_gap      2.5
set cap_gap      6.0

# Spines on metal3: net, left edge, width
set spines {
    VPA 4.0 3.0   VDD_LDO 8.0 3.0   VSS 12.0 3.0
    PG 16.0 0.6   PBIAS 17.2 0.6   NREF 18.4 0.6   NBIAS 19.6 0.6
    TAIL 20.8 0.6   DA 22.0 0.6   DB 23.2 0.6   FB 24.4 0.6   X 25.6 0.6
    CZ 26.8 0.6   EN 28.0 0.6   VREF 29.2 0.6
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc q {x} { return [expr {int(round($x / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] \
               [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}

# Contact centred on (x, y)
proc via {layer x y {w 0.26} {h 0.26}} {
    set box [list [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]]
    if {$layer eq "via1"} { via1 {*}$box } else { rect $layer {*}$box }
}

# Via1 with the metal1 and metal2 end margins of via.5a and m2.5
proc via1 {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

# One generated device, kept as a cell to be placed
proc device {gen args} {
    global devices
    set key "$gen $args"
    if {[info exists devices($key)]} { return $devices($key) }
    box values [q -400] [q -400] [q -400] [q -400]
    eval magic::gencell sky130::$gen scratch $args
    select cell scratch
    set def [instance list celldef]
    delete
    set devices($key) $def
    return $def
}

proc place {def x y {orient 0}} {
    box values [q $x] [q $y] [q $x] [q $y]
    getcell $def $orient child 0 0
    select clear
}

# Wiring tracks on metal2, joined to the spines at the end
set tracks {}
proc track {net x2 y1 y2} {
    global tracks
    lappend tracks [list $net $x2 $y1 $y2]
}

# Finger pitch of the generator: short gates get alternate poly contacts
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.26} { return [expr {max($l + 0.29, 0.48)}] }
    return [expr {$l + 0.29}]
}

# Substrate or well tap strip on metal1 and metal2
proc tap {kind net x1 x2 y} {
    rect ${kind}diff   [expr {$x1 - 0.2}] [expr {$y - 0.25}] [expr {$x2 + 0.2}] [expr {$y + 0.25}]
    rect locali        [expr {$x1 - 0.1}] [expr {$y - 0.15}] [expr {$x2 + 0.1}] [expr {$y + 0.15}]
    rect ${kind}diffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect viali         $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1        [expr {$x1 - 0.1}] [expr {$y - 0.2}] [expr {$x2 + 0.1}] [expr {$y + 0.2}]
    rect via1          $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    track $net [expr {$x2 + 0.2}] [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# ----------------------------------------------------------------------------
# Row of transistors sharing width and length. Each unit is {nf source drain
# gate}. Source and drain strips reach metal2 bands over the diffusion, gates
# reach metal2 tracks above it. Returns the top of the row.
# ----------------------------------------------------------------------------
proc mosrow {gen well l w units y0 {gap 0.8}} {
    global rows_x
    set w [expr {round($w * 100) / 100.0}]
    set bands {}
    set gates {}
    foreach unit $units {
        lassign $unit nf s d g
        foreach net [list $s $d] { if {$net ni $bands} { lappend bands $net } }
        if {$g ni $gates} { lappend gates $g }
    }
    set nb [llength $bands]
    set hb [expr {($w - 0.3 * ($nb - 1)) / $nb}]
    foreach net $bands {
        set i [lsearch $bands $net]
        set top($net) [expr {$y0 + $w/2 - $i * ($hb + 0.3)}]
        set bot($net) [expr {$top($net) - $hb}]
    }
    set ybar1 [expr {$y0 + $w/2 + 0.21}]
    set ybar2 [expr {$y0 + $w/2 + 0.44}]
    foreach net $gates {
        set i [lsearch $gates $net]
        set gbot($net) [expr {$y0 + $w/2 + 0.9 + $i * 0.9}]
    }

    set x $rows_x
    foreach unit $units {
        lassign $unit nf s d g
        set p [pitch $l $nf]
        set width [expr {$nf * $p + 0.29}]
        set xc [expr {$x + $width/2}]
        place [device $gen w $w l $l nf $nf guard 0 topc 1 botc 1] $xc $y0

        # Source and drain strips
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$xc + ($i - $nf/2.0) * $p}]
            set net [expr {$i % 2 ? $d : $s}]
            via1 [expr {$xs - 0.13}] [expr {$bot($net) + 0.06}] [expr {$xs + 0.13}] [expr {$top($net) - 0.06}]
        }

        # Gate contacts and riser
        set x0 [expr {$xc - $nf/2.0 * $p}]
        set x1 [expr {$xc + $nf/2.0 * $p}]
        rect metal1 $x0 $ybar1 $x1 $ybar2
        if {$nf > 1 && $l < 0.26} {
            # alternate contacts: join the lower row around the unit's left end
            rect metal1 [expr {$x0 - 0.6}] [expr {$y0 - $w/2 - 0.44}] $x1 [expr {$y0 - $w/2 - 0.21}]
            rect metal1 [expr {$x0 - 0.6}] [expr {$y0 - $w/2 - 0.44}] [expr {$x0 - 0.35}] $ybar2
            rect metal1 [expr {$x0 - 0.6}] $ybar1 $x0 $ybar2
        }
        rect metal1 [expr {$xc - 0.15}] $ybar1 [expr {$xc + 0.15}] [expr {$gbot($g) + 0.5}]
        via via1 $xc [expr {$gbot($g) + 0.25}]
        set x [expr {$x + $width + $gap}]
    }
    set xend [expr {$x - $gap}]

    foreach net $bands { track $net $xend $bot($net) $top($net) }
    foreach net $gates { track $net $xend $gbot($net) [expr {$gbot($net) + 0.5}] }

    set ytap [expr {$y0 - $w/2 - 1.2}]
    if {$well eq "n"} {
        tap nsub VDD_LDO $rows_x $xend $ytap
        rect nwell [expr {$rows_x - 1.0}] [expr {$ytap - 0.6}] [expr {$xend + 1.0}] [expr {$y0 + $w/2 + 0.8}]
    } else {
        tap psub VSS $rows_x $xend $ytap
    }
    return [expr {$y0 + $w/2 + 0.9 + [llength $gates] * 0.9}]
}

# Lone small transistor: source band above, drain band below
proc smallrow {gen well l w s d g y0} {
    global rows_x
    set p [pitch $l 1]
    set xc [expr {$rows_x + 1.0}]
    place [device $gen w $w l $l nf 1 guard 0 topc 1 botc 1] $xc $y0
    set xs [expr {$xc - $p/2}]
    set xd [expr {$xc + $p/2}]
    set xend [expr {$xc + 1.0}]
    set sbot [expr {$y0 + $w/2 + 0.9}]
    set gbot [expr {$sbot + 0.9}]
    set dtop [expr {$y0 - $w/2 - 0.9}]

    via via1 $xs $y0
    via via1 $xd $y0
    rect metal2 [expr {$xs - 0.13}] [expr {$y0 - 0.2}] [expr {$xs + 0.13}] [expr {$sbot + 0.5}]
    rect metal2 [expr {$xd - 0.13}] [expr {$y0 + 0.2}] [expr {$xd + 0.13}] [expr {$dtop - 0.5}]
    track $s $xend $sbot [expr {$sbot + 0.5}]
    track $d $xend [expr {$dtop - 0.5}] $dtop

    rect metal1 [expr {$xs - 0.05}] [expr {$y0 + $w/2 + 0.21}] [expr {$xd + 0.05}] [expr {$y0 + $w/2 + 0.44}]
    rect metal1 [expr {$xs - 0.05}] [expr {$y0 - $w/2 - 0.44}] [expr {$xd + 0.05}] [expr {$y0 - $w/2 - 0.21}]
    rect metal1 [expr {$xc - 0.15}] [expr {$y0 + $w/2 + 0.21}] [expr {$xc + 0.15}] [expr {$gbot + 0.5}]
    via via1 $xc [expr {$gbot + 0.25}]
    track $g $xend $gbot [expr {$gbot + 0.5}]

    set ytap [expr {$dtop - 1.3}]
    if {$well eq "n"} {
        tap nsub VDD_LDO $rows_x $xend $ytap
        rect nwell [expr {$rows_x - 1.0}] [expr {$ytap - 0.6}] [expr {$xend + 1.0}] [expr {$y0 + $w/2 + 0.8}]
    } else {
        tap psub VSS $rows_x $xend $ytap
    }
    return [expr {$gbot + 0.5}]
}

# ----------------------------------------------------------------------------
# Poly resistors, each one straight segment of its full length so that the
# extracted device keeps the end resistance of the schematic's one. Segments lie
# along x from x0, one line each; every line is {length left_net right_net} and
# reaches a metal2 track below it from its left end and above it from its
# right end. Returns the top of the block.
# ----------------------------------------------------------------------------
proc resrow {lines x0 y0} {
    set y $y0
    foreach line $lines {
        lassign $line len left right
        place [device sky130_fd_pr__res_high_po_0p35 l $len nx 1 guard 0] \
            [expr {$x0 + $len/2 + 2.1}] $y 90
        set xl [expr {$x0 + 1.05}]
        set xr [expr {$x0 + $len + 3.15}]
        rect metal1 [expr {$xl - 0.15}] [expr {$y - 0.9}] [expr {$xl + 0.15}] $y
        via via1 $xl [expr {$y - 0.7}]
        track $left [expr {$xl + 0.3}] [expr {$y - 0.9}] [expr {$y - 0.5}]
        rect metal1 [expr {$xr - 0.15}] $y [expr {$xr + 0.15}] [expr {$y + 0.9}]
        via via1 $xr [expr {$y + 0.7}]
        track $right [expr {$xr + 0.3}] [expr {$y + 0.5}] [expr {$y + 0.9}]
        set y [expr {$y + 2.2}]
    }
    return [expr {$y - 2.2 + 0.9}]
}

# ============================================================================
# Cell
# ============================================================================
# Start from an empty cell, never from the last build's
snap internal
file delete -force ldo.mag
load ldo -silent
foreach {net x w} $spines { set spine($net) [list $x [expr {$x + $w}]] }

# ----------------------------------------------------------------------------
# Pass device and bleeder
# ----------------------------------------------------------------------------
set units {}
for {set i 0} {$i < $pass_copies} {incr i} { lappend units [list $pass_nf VDD_LDO VPA PG] }
set y [expr {$rail_h + 3.0 + 2.5}]
set top [mosrow sky130_fd_pr__pfet_01v8 n $pass_l [expr {$pass_w / $pass_nf}] $units $y 1.5]

# Pass device straps. The metal2 bands are 2.35 um wide over the whole row,
# so each band is doubled in metal3 and metal4. VPA rises from its band into
# the metal5 VPA plane over the row; VDD_LDO runs on metal4 to its spine and
# down to its pin below the row's left end.
set pass_fw    [expr {$pass_w / $pass_nf}]
set band       [expr {($pass_fw - 0.3) / 2}]
set pass_x2    [expr {$rows_x + $pass_copies*($pass_nf*[pitch $pass_l $pass_nf] + 0.29) + ($pass_copies-1)*1.5}]
set vdd_band2  [expr {$y + $pass_fw/2}]
set vdd_band1  [expr {$vdd_band2 - $band}]
set vpa_band2  [expr {$vdd_band1 - 0.3}]
set vpa_band1  [expr {$vpa_band2 - $band}]
set ldo_pin_x1 [expr {$rows_x - 3.5}]
set ldo_pin_x2 [expr {$rows_x - 0.5}]
foreach {b1 b2} [list $vpa_band1 $vpa_band2 $vdd_band1 $vdd_band2] {
    rect metal3 $rows_x $b1 $pass_x2 $b2
    rect via2 [expr {$rows_x + 0.2}] [expr {$b1 + 0.1}] [expr {$pass_x2 - 0.2}] [expr {$b2 - 0.1}]
    rect via3 [expr {$rows_x + 0.2}] [expr {$b1 + 0.1}] [expr {$pass_x2 - 0.2}] [expr {$b2 - 0.1}]
}
rect metal4 $rows_x $vpa_band1 $pass_x2 [expr {$vpa_band2 - 0.05}]
rect metal5 $rows_x [expr {$vpa_band1 - 0.15}] $pass_x2 $vpa_y1
rect via4 [expr {$rows_x + 0.3}] [expr {$vpa_band1 + 0.2}] [expr {$pass_x2 - 0.3}] [expr {$vpa_band2 - 0.25}]
set vdd_strap1 [expr {$vdd_band1 + 0.05}]
rect metal4 [lindex $spine(VDD_LDO) 0] $vdd_strap1 $pass_x2 $vdd_band2
rect via3 [expr {[lindex $spine(VDD_LDO) 0] + 0.3}] [expr {$vdd_strap1 + 0.15}] [expr {[lindex $spine(VDD_LDO) 1] - 0.3}] [expr {$vdd_band2 - 0.15}]
rect metal4 $ldo_pin_x1 0 $ldo_pin_x2 $vdd_band2

set w [expr {$bleed_w / $bleed_nf}]
set y [expr {$top + $row_gap + 1.9 + $w/2}]
set top [mosrow sky130_fd_pr__nfet_01v8 p 1.0 $w [list [list $bleed_nf VSS VPA NBIAS]] $y]

# ----------------------------------------------------------------------------
# Bias, enable and pull-up switches
# ----------------------------------------------------------------------------
foreach {gen well l w s d g} {
    sky130_fd_pr__nfet_01v8  p 0.15 1.0 VSS     NREF  EN
    sky130_fd_pr__nfet_01v8  p 1.0  1.0 VSS     NBIAS NBIAS
    sky130_fd_pr__pfet_01v8  n 0.15 0.5 VDD_LDO PBIAS EN
    sky130_fd_pr__pfet_01v8  n 0.15 1.0 VDD_LDO PG    EN
} {
    set y [expr {$top + $row_gap + 3.0 + $w/2}]
    set top [smallrow $gen $well $l $w $s $d $g $y]
}

# Reference mirror and tail, dummies at both ends
set w [expr {$tail_w / $tail_nf}]
set y [expr {$top + $row_gap + 1.9 + $w/2}]
set top [mosrow sky130_fd_pr__pfet_01v8_lvt n 1.0 $w [list \
    {1 VDD_LDO VDD_LDO VDD_LDO} {1 VDD_LDO PBIAS PBIAS} {1 VDD_LDO NBIAS PBIAS} \
    [list $tail_nf VDD_LDO TAIL PBIAS] {1 VDD_LDO VDD_LDO VDD_LDO}] $y]

# ----------------------------------------------------------------------------
# Input pair, common centroid ABBA ABBA ABBA with dummies
# ----------------------------------------------------------------------------
set units [list {1 VDD_LDO VDD_LDO VDD_LDO}]
foreach side {0 1 1 0 0 1 1 0 0 1 1 0} {
    lappend units [expr {$side ? {1 TAIL DB FB} : {1 TAIL DA VREF}}]
}
lappend units {1 VDD_LDO VDD_LDO VDD_LDO}
set w [expr {$pair_w / $pair_nf}]
set y [expr {$top + $row_gap + 1.9 + $w/2}]
set top [mosrow sky130_fd_pr__pfet_01v8_lvt n 1.0 $w $units $y]

# ----------------------------------------------------------------------------
# Mirror loads and second stage, interdigitated with dummies
# ----------------------------------------------------------------------------
set lda {1 VSS DA DA}
set ldb {1 VSS DB DB}
set snk {1 VSS PG DB}
set srn {1 VSS X  DA}
set units [list {1 VSS VSS VSS}]
for {set i 0} {$i < $nload_nf} {incr i} {
    if {$i % 2} {
        lappend units $srn $snk $ldb $lda
    } else {
        lappend units $lda $ldb $snk $srn
    }
}
lappend units {1 VSS VSS VSS}
set w [expr {$nload_w / $nload_nf}]
set y [expr {$top + $row_gap + 1.9 + $w/2}]
set top [mosrow sky130_fd_pr__nfet_01v8_lvt p $load_l $w $units $y]

set w [expr {$load_w / $load_nf}]

set srd {1 VDD_LDO X X}
set src {1 VDD_LDO PG X}
set units [list {1 VDD_LDO VDD_LDO VDD_LDO}]
for {set i 0} {$i < $load_nf} {incr i} {
    if {$i % 2} { lappend units $src $srd } else { lappend units $srd $src }
}
lappend units {1 VDD_LDO VDD_LDO VDD_LDO}
set y [expr {$top + $row_gap + 1.9 + $w/2}]
set top [mosrow sky130_fd_pr__pfet_01v8_lvt n $load_l $w $units $y]

# ----------------------------------------------------------------------------
# Resistors: divider between shorted dummies, reference, nulling resistor
# ----------------------------------------------------------------------------
set rows_top [resrow [list \
    [list $rdiv_l VSS VSS] [list $rdiv_l FB VPA] [list $rdiv_l FB VSS] [list $rdiv_l VSS VSS] \
    [list $rref_l PBIAS NREF] [list $rz_l CZ PG]] \
    $rows_x [expr {$top + $row_gap + 1.5}]]

# ----------------------------------------------------------------------------
# Decoupling capacitor beside the devices, Miller capacitor beside it
# ----------------------------------------------------------------------------
set rows_right 0
foreach t $tracks { set rows_right [expr {max($rows_right, [lindex $t 1])}] }
set cap_x [expr {$rows_right + $cap_gap}]
set cols 5
set pitch_x [expr {$cout_w + 4.0}]
set pitch_y [expr {$cout_l + 3.0}]
set cout [device sky130_fd_pr__cap_mim_m3_1 w $cout_w l $cout_l nx 1 ny 1 bconnect 0]
set cap_y [expr {$rail_h + 2.0}]
for {set i 0} {$i < $cout_units} {incr i} {
    set cx [expr {$cap_x + ($i % $cols + 0.5) * $pitch_x}]
    set cy [expr {$cap_y + ($i / $cols + 0.5) * $pitch_y}]
    place $cout $cx $cy
}
set rows [expr {($cout_units + $cols - 1) / $cols}]
set cap_right [expr {$cap_x + $cols * $pitch_x}]
set cap_top [expr {$cap_y + $rows * $pitch_y}]

# Lower plates: one metal3 sheet down onto the VSS rail
rect metal3 $cap_x 1.0 $cap_right [expr {$cap_top - 1.0}]
rect via2 [expr {$cap_x + 0.5}] 1.5 [expr {$cap_right - 0.5}] [expr {$rail_h - 0.5}]

# Upper plates: a metal4 strip per column between two VPA straps. The lower
# strap is on metal5, as wide as the VPA pin, to keep the path from the PA to
# the decoupling well below the capacitor's 1.9 ohm at the carrier; metal4
# there would touch the lower plates' own via3 at each unit's right side.
set vpa_strap [expr {$cap_top + 2.0}]
for {set c 0} {$c < $cols} {incr c} {
    set cx [expr {$cap_x + ($c + 0.5) * $pitch_x}]
    rect metal4 [expr {$cx - 2.0}] $vpa_y1 [expr {$cx + 2.0}] [expr {$vpa_strap + 3.0}]
    rect via4 [expr {$cx - 1.5}] [expr {$vpa_y1 + 1.0}] [expr {$cx + 1.5}] [expr {$vpa_y2 - 1.0}]
}
set vpa_x2 [lindex $spine(VPA) 1]
# held 2 um off the left edge, which only metal3 crosses
rect metal4 2.0 $vpa_y1 $vpa_x2 $vpa_y2
rect via3 2.5 [expr {$vpa_y1 + 0.5}] [expr {$vpa_x2 - 0.3}] [expr {$vpa_y2 - 0.5}]
rect via4 3.0 [expr {$vpa_y1 + 1.0}] [expr {$vpa_x2 - 1.0}] [expr {$vpa_y2 - 1.0}]
rect metal5 2.0 $vpa_y1 $cap_right $vpa_y2

# Miller capacitor in a column: lower plates joined on metal3 and taken up to
# the VPA strap on the left half, upper plates on metal4 up to CZ on the right
set cc [device sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_l nx 1 ny 1 bconnect 0]
set tab [expr {min(4.0, $cc_w/2)}]
set cx [expr {$cap_right + 2.0 + ($cc_w + 4.0)/2}]
for {set i 0} {$i < $cc_units} {incr i} {
    place $cc $cx [expr {$cap_y + ($i + 0.5) * ($cc_l + 3.0)}]
}
set cc_bottom [expr {$cap_y + 1.5 + $cc_l/2}]
rect metal3 [expr {$cx - $tab}] $cc_bottom [expr {$cx + $tab}] [expr {$vpa_strap + 3.0}]
rect via3 [expr {$cx - $tab + 0.5}] [expr {$vpa_strap + 0.5}] [expr {$cx - 0.5}] [expr {$vpa_strap + 2.5}]
rect metal4 [lindex $spine(VPA) 0] $vpa_strap [expr {$cx - 0.3}] [expr {$vpa_strap + 3.0}]
set cz_strap [expr {$vpa_strap + 4.0}]
rect metal4 [expr {$cx + 0.5}] $cc_bottom [expr {$cx + 0.5 + $tab/2}] [expr {$cz_strap + 1.0}]
rect metal4 [lindex $spine(CZ) 0] $cz_strap [expr {$cx + 0.5 + $tab/2}] [expr {$cz_strap + 1.0}]
set cc_right [expr {$cap_right + 2.0 + $cc_w + 4.0}]

# ----------------------------------------------------------------------------
# Spines on metal3, joined to every track, strap and rail
# ----------------------------------------------------------------------------
foreach {net x w} $spines {
    set lo($net) 1e9
    set hi($net) -1e9
}
foreach t $tracks {
    lassign $t net x2 y1 y2
    lassign $spine($net) sx1 sx2
    rect metal2 $sx1 $y1 $x2 $y2
    rect via2 [expr {$sx1 + 0.1}] [expr {$y1 + 0.06}] [expr {$sx2 - 0.1}] [expr {$y2 - 0.06}]
    set lo($net) [expr {min($lo($net), $y1)}]
    set hi($net) [expr {max($hi($net), $y2)}]
}
set lo(VSS) 0.5
set lo(VPA) [expr {min($lo(VPA), $vpa_y1)}]
set hi(VPA) [expr {max($hi(VPA), $vpa_strap + 3.0)}]
set lo(CZ) [expr {min($lo(CZ), $cz_strap)}]
set hi(CZ) [expr {max($hi(CZ), $cz_strap + 1.0)}]
foreach {net x w} $spines {
    lassign $spine($net) sx1 sx2
    rect metal3 $sx1 $lo($net) $sx2 $hi($net)
}
rect via3 [expr {[lindex $spine(VPA) 0] + 0.3}] [expr {$vpa_strap + 0.3}] [expr {[lindex $spine(VPA) 1] - 0.3}] [expr {$vpa_strap + 2.7}]
rect via3 [expr {[lindex $spine(CZ) 0] + 0.1}] [expr {$cz_strap + 0.2}] [expr {[lindex $spine(CZ) 1] - 0.1}] [expr {$cz_strap + 0.8}]

# ----------------------------------------------------------------------------
# Rail, VPA entry and ports
# ----------------------------------------------------------------------------
set right [expr {max($cap_right, $cc_right) + 1.0}]
rect metal1 0 0 $right $rail_h
rect metal2 0 0 $right $rail_h
rect via1 0.5 0.5 [expr {$right - 0.5}] [expr {$rail_h - 0.5}]
rect via2 [expr {[lindex $spine(VSS) 0] + 0.3}] 1.0 [expr {[lindex $spine(VSS) 1] - 0.3}] [expr {$rail_h - 1.0}]
rect metal3 0 $vpa_y1 [lindex $spine(VPA) 1] $vpa_y2

proc pin {net layer x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    label $net c $layer
    port make
}
pin EN      metal3 [lindex $spine(EN) 0] [expr {$hi(EN) - 0.5}] [lindex $spine(EN) 1] $hi(EN)
pin VREF    metal3 [lindex $spine(VREF) 0] [expr {$hi(VREF) - 0.5}] [lindex $spine(VREF) 1] $hi(VREF)
pin VPA     metal3 0 $vpa_y1 1.0 $vpa_y2
pin VDD_LDO metal4 $ldo_pin_x1 0 $ldo_pin_x2 2.0
pin VSS     metal2 0 0 $right $rail_h

select top cell
puts "ldo: [box values]"
writeall force
quit -noprompt
