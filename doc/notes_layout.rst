.. ============================================================================
.. notes_layout.rst    Drawn core: gates, supply straps, assembled cell
.. ============================================================================

Igulo drawn core
================

1. Design
---------

The drawn core is one Magic cell, ``igulo_core``, written by
``layout/igulo_core.tcl``. It places the three drawn leaves side by side on
their shared VSS rail (drv_last, pa_nn, ldo) and joins their nets: PH_HI and
PH_LO abut on metal2, VPA runs from the switches' drain plate into the LDO's
entry on metal3, a metal2 route takes drv_last's VDD rail to the deep n-well
tie of pa_nn, and SW leaves the switches on a metal4 riser to the cell's top
edge, where the match (a schematic block) is reached. The leaves keep their own
scripts, extraction and checks, and the testbenches of ``signoff/igulo.toml``
still simulate each leaf from its own extraction. ``signoff/igulo_core.toml``
lists ``igulo_core`` as one more cell beside the leaves, so the flattened core
is checked for DRC and LVS against ``spice/igulo_core.spice`` while each leaf
keeps its own rows. The core is not listed in ``signoff/igulo.toml``.

The pins of the core are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Pin
     - Layer
     - Place
   * - A_HI, A_LO
     - metal2
     - drv_last's input spines, from drv_front
   * - EN, VREF
     - metal3
     - tops of the LDO's spines
   * - SW
     - metal4
     - top edge, riser 6 um wide from the switch plate, to the match
   * - VPA
     - metal3
     - joint of pa_nn and ldo
   * - VDD
     - metal2
     - drv_last's rail, also the deep n-well bias of pa_nn
   * - VDD_LDO
     - metal4
     - bottom edge, 0.5 um left of the pass device's row
   * - VSS
     - metal2
     - rail along the bottom edge

2. Switch gates
---------------

2.1 Drawing
~~~~~~~~~~~

At L = 0.15 um the kit's generator interleaves one poly contact a finger, at
alternate ends, because two 0.33 um contact pads at both ends of adjacent
fingers leave 0.15 um of poly spacing at the 0.48 um finger pitch (poly.2,
0.21 um). A four-finger device generated with contacts forced at both ends
gave 42 DRC errors. The scripts
therefore draw a poly bar along each end of every multi-finger device, 0.11 um
off the diffusion, with a contact and an mcon over every finger in both bars
(``gate_bars`` in ``layout/common/paint.tcl``). Every finger is then fed from
both ends through its own two contacts, at the generator's finger pitch. The
metal1 gate buses over both bars join on metal2 at both sides of each device.

The fingers were shortened at the same total width. The finger plan and the
gate resistance are given in the table below, now from ``make gate_res`` and
before by the same estimate with one contact a finger at one end.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 14 13 13

   * - Device
     - Gate
     - Width (um)
     - Fingers before
     - Fingers now
     - Before (ohm)
     - Now (ohm)
   * - MH, high switch
     - PH_HI
     - 260
     - 26 x 10
     - 52 x 5
     - 47.0
     - 4.04
   * - ML, low switch
     - PH_LO
     - 80
     - 10 x 8
     - 40 x 2
     - 100.9
     - 3.24
   * - MN2
     - B_HI
     - 48
     - 6 x 8
     - 12 x 4
     - 168.2
     - 15.26
   * - MP2
     - B_HI
     - 72
     - 9 x 8
     - 18 x 4
     - 112.1
     - 10.17
   * - MN4
     - B_LO
     - 21
     - 6 x 3.5
     - 6 x 3.5
     - 87.8
     - 28.29
   * - MP4
     - B_LO
     - 42
     - 12 x 3.5
     - 12 x 3.5
     - 43.9
     - 14.14

The schematics follow the drawn fingers (W and mult of MH, ML, MN2 and MP2),
so the sizes and LVS agree. The first stages MN1, MP1, MN3 and MP3 are single
fingers, which the generator contacts at both ends (191 to 451 ohm, behind the
schematic drv_front).

2.2 Estimate
~~~~~~~~~~~~

A finger of width W and length L fed from one end has 48.2 ohm/sq x (W/L) / 3
along its poly, and fed from both ends 48.2 ohm/sq x (W/L) / 12. Each poly
contact adds 152 ohm, and the two contacts of a finger fed from both ends act
in parallel. The fingers of a device are in parallel. Each drawing script
writes its devices' gate geometry to ``build/mag/CELL.gates`` (model, gate net,
finger width and length, fingers, ends fed, contacts an end), and
``layout/gate_res.py`` adds one resistor a merged device, between its gate net
and its gate, to copies of ``build/extracted/*.merged.spice``. It fails when a
transistor has no record or the extracted finger count differs from the drawn
one. ``make gate_res`` (outside CI) puts the copies in as the cells'
schematics of a side configuration, because a netlist given to signoff as
``extracted`` loses its series resistors in the match, and runs each bench
twice: with the resistors and with 1 mohm links in their place, so both
netlists hold the same gate nodes. ``benches/pa/gate_overlap.spice`` is the
overlap side deck: the driver, switches, match and port with VPA held at
0.21 V, reading the time a cycle that both gate-source voltages, taken behind
the gate resistors, stand above 0.4 V.

3. Supply straps
----------------

The pass device's VDD_LDO and VPA bands were each 2.35 um of metal2 over the
55.5 um row and on to their spines, about 85 um in all, and the VDD_LDO pin sat
at the top of its spine, about 100 um from the row. Each band is now doubled in
metal3 and metal4 (2.35 and 2.30 um) through via2 and via3 along the whole row.
VPA rises from its band through via4 into the metal5 VPA plane (20 um wide)
that already runs over the row to the LDO's entry. VDD_LDO runs on its metal4
strap to the spine and down a 3 um metal4 drop to its pin on the bottom edge,
0.5 um left of the row.

At the switches, the high switch's drain plate (2.15 um of metal3) grows to 6.6
um of metal3 beside the switch, clear of the gate buses, and VSS gets a metal3
strip over the rail from the low switch's source plate. A decoupling block of
four 24 x 24 um MIM units (4.7 pF, ``CD`` in ``xschem/pa_nn.sch``) sits beside
the high switch, 4 to 59 um from its drain strap. Its lower plates share one
metal3 sheet that drops through a via2 row onto a metal2 sheet as wide as the
block, merged with the VSS rail, so the carrier current returns to the low
switch's source inside the cell. The upper plates reach the VPA plate through
metal4 strips and via3. The 34.6 pF array of the LDO stays where it was. The
high switch's p-well ring now reaches SW along both sides over the fingers'
height (mcons at 0.36 um pitch and a via1 column into the SW strap) and along
its top side (into the SW plate through via2), in place of four contacts.

The current of each supply strap at 0 dBm is given in the table below, at
tt (``efficiency`` at tt, code 40, VPA 0.724 V), where it is highest. The
LDO's supply current is 2.10 mA there and the PA's share 1.68 mA, against
1.94 mA and 1.64 mA at ss_cold (code 52, VPA 0.825 V). Where layers run in
parallel the current is split by their sheet conductance (metal2 0.125 ohm/sq,
metal3 and metal4 0.047 ohm/sq, metal5 0.0285 ohm/sq). The limits are the
kit's average current densities at Tj = 90 C from its technology LEF (metal1
and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, metal5 10.17 mA/um).

.. list-table::
   :header-rows: 1
   :widths: 30 28 14 14 14

   * - Strap
     - Metal and width
     - Current (mA)
     - Density (mA/um)
     - Limit (mA/um)
   * - VDD_LDO pin drop
     - metal4, 3.0 um
     - 2.10
     - 0.70
     - 6.8
   * - VDD_LDO band, row entry
     - metal2, 2.35 um
     - 0.34
     - 0.14
     - 2.8
   * -
     - metal3, 2.35 um
     - 0.89
     - 0.38
     - 6.8
   * -
     - metal4, 2.30 um
     - 0.87
     - 0.38
     - 6.8
   * - VPA band (bound, all along)
     - metal2, metal3, metal4 as above
     - 2.10
     - 0.38
     - 2.8 to 6.8
   * - VPA plane to the PA
     - metal5, 20 um
     - 1.68
     - 0.08
     - 10.17
   * - VPA drain plate at the switch
     - metal3, 2.15 um
     - 1.68
     - 0.78
     - 6.8
   * - VSS rail at the switches
     - metal1 and metal2, 5 um each
     - 0.38 each
     - 0.08
     - 2.8
   * -
     - metal3, 4.5 um
     - 0.91
     - 0.20
     - 6.8
   * - Before: each pass device band
     - metal2, 2.35 um
     - 2.10
     - 0.89
     - 2.8

4. Wire loads
-------------

The SW riser adds 17.3 fF to SW in the core's extraction (163.8 fF against
146.5 fF in pa_nn alone), 0.135 fF a micron of its 6 um metal4 over 128 um.
The top level (``spice/igulo.spice``) holds SW's wire load as that riser and
about 60 um more of the same route to the match's shunt capacitor, 25 fF, and
RFOUT's as about 100 um of the same, 15 fF, both labelled as estimates. The
block testbenches (``tuning``, ``efficiency``, ``drv_current``) instantiate
pa_nn and the match directly and hold no SW wire load.

5. Results
----------

The figures below come from single runs on the layout as committed with this
file (its scripts last changed in 57db9f3), on the extraction that ``make
extracted`` writes from it. Each figure names its bench and corner, on
``signoff/igulo.toml`` unless the configuration is given, against the figure
of commit d0e69a3 where one was recorded.

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - Figure
     - Run
     - Now
     - Before
   * - DRC, LVS of drv_last, pa_nn, ldo, igulo_core
     - ``signoff run signoff/igulo_core.toml``
     - clean, match
     - no core cell
   * - Areas drv_last, pa_nn, ldo, igulo_core
     - same run
     - 1,058, 7,596, 51,166, 71,663 um2
     - 898, 667, 51,166 um2
   * - ldo_phase_margin, drawn LDO
     - same run, every corner
     - 58.16 deg
     - 60.44 deg
   * - Planted fault pa_pwell_vss
     - same run
     - caught (LVS)
     - caught
   * - tune_high
     - ``tuning``, ss_cold
     - 0.526 dBm
     - 0.642 dBm
   * - tune_low
     - ``tuning``, ss_cold
     - -22.67 dBm
     - -24.51 dBm
   * - tune_high with the drawn gate resistance
     - ``make gate_res``, ``tuning``, ss_cold
     - 0.592 dBm (0.526 with 1 mohm links)
     - 0.337 dBm (review's side run)
   * - Both gates above 0.4 V a cycle
     - ``make gate_res``, ``gate_overlap``, ff, 1.98 V, 70 C
     - 39.9 ps (34.0 ps with 1 mohm links)
     - not run
   * - PA supply power at VPA 0.21 V
     - same run
     - 110.8 uW (100.7 uW with 1 mohm links), +10 %
     - +30 % (review's side run)
   * - drain_eff
     - ``efficiency``, tt and ss_cold
     - 81.81 %, 73.39 %
     - 82.01 %, 73.98 %
   * - ldo_phase_margin and its crossed row
     - ``ldo_loop``, tt, ss_cold, ff_hot and their ends
     - 58.16 deg, 57.03 deg
     - 60.44 deg, 59.52 deg
   * - dac_steps
     - ``dac_ldo``, tt
     - -0.025 to 0.003 LSB
     - -0.046 to 0.005 LSB (every corner)
   * - ldo_start and its slow-hot row
     - ``ldo_start``, ss_cold
     - 230.17 ns, 228.07 ns
     - 230.5 ns, 228.6 ns
   * - dead_time_lh, dead_time_hl
     - ``drv_current``, ff_hot at 1.98 V and 70 C
     - 28.48 ps, 6.71 ps
     - 7.45 ps (hl)
   * - dead_time_lh, dead_time_hl
     - ``drv_current``, ss_cold and its ends
     - 19.22 ps, 7.35 ps
     - not recorded

Every row met before is still met. ``efficiency`` at ff_hot, ``dac_ldo`` and
``ldo_start`` at the other corners, ``loop_full``, ``loop_lsb`` and the model
benches were not run on this layout. The whole-loop benches read
``spice/igulo.spice``, whose SW wire load changed from 15 to 25 fF.

6. Review cases
---------------

The table below gives the review cases of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - One interleaved poly contact a finger gave the high switch about 47 ohm
       and the low switch about 101 ohm of gate resistance against about
       0.35 pF, a time constant beside the 7 to 14 ps dead times. Nothing
       simulated it (capacitance-only extraction, no gate resistance in the
       models).
     - margin of tune_high and of the switch overlap
     - Fingers shortened at the same widths (high 52 x 5 um, low 40 x 2 um,
       MN2 and MP2 4 um) and fed from both ends through poly bars with a
       contact over every finger: 4.04 ohm (high), 3.24 ohm (low). Schematics
       follow the finger counts.
     - ``make gate_res``: tune_high 0.592 dBm at ss_cold with the drawn
       gate resistance (0.526 dBm without); both gates above 0.4 V for
       39.9 ps a cycle at ff, 1.98 V, 70 C, VPA 0.21 V (34.0 ps
       without). ``signoff run signoff/igulo_core.toml``: DRC and LVS of
       drv_last and pa_nn.
   * - W3
     - The pass device's VPA and VDD_LDO bands were 2.35 um of metal2 over the
       row, the VDD_LDO pin about 100 um away, the 34.6 pF array 143 to
       313 um from the PA behind a 5 um VSS rail, and the high switch's p-well
       ring reached SW through four contacts.
     - margin of VPA ripple and drop
     - Bands doubled in metal3 and metal4, VPA taken up into the metal5
       plane, VDD_LDO pin 0.5 um from the row; 4.7 pF of MIM beside the high
       switch returned through a metal2 sheet merged with the rail; the ring
       tied along both sides and the top. Current densities in section 3.
     - ``signoff run signoff/igulo_core.toml`` (DRC, LVS, ldo_loop);
       ``ldo_loop``, ``ldo_start``, ``dac_ldo``, ``efficiency`` on
       ``signoff/igulo.toml`` (section 5). The VPA ripple with the drawn
       strap resistance is not simulated (pending).
   * - W4
     - The three cells abutted only in the picture script: pa_nn's deep
       n-well bias did not meet drv_last's VDD rail, and SW left pa_nn with
       no route and no wire load.
     - no assembled core
     - ``layout/igulo_core.tcl`` places the leaves and joins PH_HI, PH_LO,
       VPA, VDD and VSS, and routes SW to the top edge on metal4; LVS against
       ``spice/igulo_core.spice``. SW's wire load at the top level is the
       drawn riser (17.3 fF) and an estimated 60 um more, 25 fF; RFOUT keeps
       15 fF, estimated.
     - ``signoff run signoff/igulo_core.toml``: igulo_core DRC clean and LVS
       match, 71,663 um2; ``make core_png``.

7. Design failures
------------------

Each entry below records a failure met while the core was redrawn, its cause
and its fix. Figures name the run that showed them.

**The gate bars broke poly spacing at the pfets.** The first bars started
where the generator's gate pads start, 0.11 um off the diffusion for an nfet
but 0.155 um for a pfet, whose fingers without a pad end at 0.13 um. That left
a 0.025 um sliver of spacing at every such finger of MP2 and MP4 (poly.2, 120
errors in Magic and 30 in KLayout, ``signoff run signoff/igulo_core.toml``).
Fix: every bar starts 0.11 um off the diffusion, below the fingers' ends.

**The p-well ring's top contacts sat too close to the strip's end.** The
contact loop along the ring's top side stopped 0.1 um short of the metal1
strip's end, and the via2 row was 0.2 um tall (met1.4, met1.5, via2.1a). Fix:
the contacts stop 0.2 um short, the strip is 0.32 um tall and the via2 row
0.28 um.

**The planted p-well fault no longer applied.** Its patch replaced the old
four-contact ring tie, which the new ring tie removed, so the fault run ended
with a failed hunk. Fix: the patch was rewritten against the new tie and plants
the same slip (the ring tied down to the VSS rail instead of to SW); LVS of
pa_nn and of the core catches it.

**Gate resistors vanished in the side runs.** With the resistor copies given
as the cells' ``extracted`` netlists, the deck that signoff wrote held the
devices with their gates on the pin nets and no resistor, because the match
merges series resistors and writes its own netlist; ``gate_overlap`` then
failed on a missing node. Fix: the side configuration gives the copies as the
cells' schematics, which are included as written.

**The first assembled core shorted every port to the substrate.** Magic's
``findlabel`` needs a window, so in a batch run the box stayed on the whole
leaf and each core pin was painted as a sheet of metal over a leaf. Fix: the
pin boxes are read from the leaves' ``rlabel`` lines.

**The core's VDD_LDO port missed the LDO.** After the LDO's pin moved to
metal4 the core still labelled VDD_LDO on metal3, on an island of its own, and
LVS reported the port without the LDO's n-well devices. Fix: the core labels
each pin on its leaf pin's layer.

**The decoupling units shorted VPA to VSS.** ``gencell`` at a box puts the
generated cell's corner at the box, so each column's metal4 strip, meant for
the middle of its units, landed on the lower-plate tab at the right side of the
column before it (LVS of pa_nn). Fix: the unit is generated once and placed by
its centre with ``getcell``, as in ``layout/ldo.tcl``.

**The decoupling sheet was too close to the VPA plate.** Metal3 wider than
3 um needs 0.4 um of spacing (met3.3d), and the sheet sat 0.35 um above the
plate. Fix: 0.5 um.

**The grown VPA plate loaded the high switch's gate.** Grown down under the
whole switch, the plate passed over PH_HI's bottom bus and spine and added
3.9 fF from PH_HI to VPA (13.1 fF against 9.2 fF in the extraction);
``tuning`` at ss_cold read tune_high 0.501 dBm against 0.527 dBm before the
change. Fix: the plate grows only beside the switch, right of the gate spine.
The same run after the fix read 0.526 dBm.

**Shorter fingers cost tune_high.** With the same widths in 5 and 2 um fingers
the extracted core gave tune_high 0.526 dBm at ss_cold without gate
resistance (``tuning``), against 0.642 dBm for the 10 and 8 um fingers. Most
of it is in the devices themselves: the schematics alone (``tuning
--schematic`` at ss_cold, the old schematics in a copy of the tree) gave
0.919 dBm with the old fingers and 0.831 dBm with the new switch and driver
fingers. Putting back
only the high switch as 37 fingers of 7 um, in the same model bin (7 to
100 um) as the old 10 um ones, gave 0.883 dBm, and only the low switch as 10
fingers of 8 um gave 0.856 dBm. The 5 um fingers were kept, because 7 um
fingers would raise the high switch's gate resistance from 4.0 to 7.1 ohm, and
with the drawn gate resistance in the row holds 0.592 dBm (section 5).

8. Pending
----------

The lines below are for ``signoff/pending``.

.. code-block:: text

   review_w3_vpa_ripple          the carrier ripple on VPA with the drawn strap and VSS return resistance is not simulated, because the extraction is capacitance only; the straps are now metal2 to metal5 at 0.08 to 0.78 mA/um at 0 dBm and 4.7 pF sits at the switches, but no ripple figure was measured (review's side run: 20 mV, 40 mV with 1.8 ohm of return)
   review_w1_overlap_ff_hot      both switch gates stand above 0.4 V for 39.9 ps a cycle at ff, 1.98 V, 70 C, VPA 0.21 V with the drawn gate resistance (34.0 ps without, make gate_res); the overlap limit comes with the overlap rows of W2, against which it is not yet judged
