.. ============================================================================
.. notes_detect.rst    Detection offset, target tolerance and crossed corners
.. ============================================================================

Igulo detection notes
=====================

1. Comparator
-------------

The StrongARM comparator keeps its topology. Its input pair, latch and reset
devices were enlarged so that the comparator's offset no longer sets the
mismatch yield of row 5. The table below gives the devices that changed, with
the threshold sigma of one device from the kit's matching constants
(3.356 mV·um for nfet_01v8 with its geometry factors, 5.856 mV·um for
pfet_01v8).

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 19 19

   * - Devices
     - Before (W/L, um)
     - After (W/L, um)
     - Sigma before (mV)
     - Sigma after (mV)
   * - Input pair M8, M9 (nfet_01v8)
     - 6/2
     - 12/2
     - 1.00
     - 0.69
   * - Latch nfets M10, M11
     - 2/0.15
     - 4/0.3
     - 11.2
     - 3.96
   * - Latch pfets M12, M13
     - 2/0.15
     - 4/0.3
     - 10.7
     - 5.35
   * - Reset pfets M14 to M17
     - 1/0.15
     - 2/0.3
     - 15.1
     - 7.56

The reset pfets matter because they still conduct while E rises and the tail
starts, so their mismatch is a differential current on X1, X2, SN and SP
during integration. The input pair was held at 24 um2 rather than 48 um2
because the kickback onto the hold nodes grows with the gate area. Every
other device, the clock gating and the SR latch are unchanged.

The table below compares the designs. The offset sigmas come from
``model_offsets`` over the same 40 samples at tt and 1.62 V, with the
instance order that the deck had before the change of section 2.1, so every
design sees the same normalized draw. The other figures come from single runs of ``cmp_resolve`` at
ss_cold and ``det_response`` at tt. The variant with a 48 um2 input pair
(24/2, with the new latch and the old reset pfets) was the other candidate.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - After
     - Input pair 24/2
   * - Comparator offset sigma (mV)
     - 2.34
     - 1.26
     - 1.02
   * - Whole offset sigma, ``offset_v`` (mV)
     - 2.86
     - 1.95
     - 1.80
   * - Decision time at 1 mV, ss_cold (ns)
     - 3.72
     - 4.40
     - 3.63
   * - Kickback on VDET after a strobe, tt (mV)
     - 7.46
     - 14.18
     - 26.54
   * - Detector droop, tt (V/us)
     - 0.963
     - 0.929
     - 0.864
   * - Target of a 100 mV sine, tt (mV)
     - 25.874
     - 25.875
     - 25.877
   * - Comparator current after DONE, ss_cold (uA)
     - 0.028
     - 0.036
     - 0.053

The comparator's nominal offset stays at 0.06 mV (one fine step of the
staircase) and the target of the detector pair does not move, so VTARGET was
not placed again and the loop benches keep ``vtarget_v = 1.33137``. The
current after DONE is junction and subthreshold leakage of the larger devices.
The kickback is the largest departure of VDET's carrier average within 10 ns
of a strobe. It recovers in about 20 ns, against the 500 ns between strobes.
At the 14 crossed corners of ``benches/crossed.toml`` and the three locked
ones (``signoff sim benches/crossed.toml cmp_resolve``) the comparator decides
1 mV within 5.11 ns (fs at 1.62 V and 0 C, against 4.4 ns before) with no
wrong decision, and draws at most 0.264 uA after DONE (ff_hot and
ff_rc_high, against 0.255 uA at ff_hot before).

The loop was checked with the new comparator at tt. ``loop_lsb`` (the
row's run at tt and its five mismatch samples at 1.62 V, 548 CPU seconds for
the run at tt) made no wrong last-bit decision: at tt the trip lies at
code 11 (113.38 mV) and the search ends at code 10 (107.82 mV), and the
samples end at codes 11 to 13. ``model_loads`` at tt gave -0.113 to 0.737 dB
over the 33 loads, the same as before, because it does not simulate the
comparator and VTARGET is unchanged.

2. Offsets under mismatch
-------------------------

2.1 The two offset testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model_offsets`` gave 2.34 mV sigma at the comparator over 40 samples at tt
and 1.62 V, and ``det_offset`` 1.55 mV. Both measure the same quantity, the
differential input at which the decision changes, and they agree on the same
draw. The difference came from the draws.

Mismatch is drawn in the order of the instances of a deck. ``model_offsets``
instanced the two hold-stage resistors and capacitors of its comparator inputs
before the comparator, and ``det_offset`` did not, so one seed gave the two
comparators different draws. With the old sizes the offset was carried by a
few devices with a large sigma (the latch nfets at 11.2 mV and the reset
pfets at 15.1 mV, against 1.0 mV for an input device), which a set of 40
draws samples unevenly. Printed from the decks themselves, the latch nfets'
difference had a sigma of 20.7 mV over the 40 draws of ``model_offsets``
and 15.2 mV over those of ``det_offset``, against 15.9 mV expected.

The runs below show this.

- The offset of each comparator device was stepped by 10 mV on the nominal
  comparator in ``model_offsets``' deck. The input pair moves the trip by
  1 mV a mV, the latch nfets by 0.07, a reset pfet on X2 by 0.02, and the
  other devices by less than the 0.1 mV step of that staircase. Summed in
  quadrature over the devices' sigmas, this predicts 1.8 mV for the old
  comparator, between the two figures.
- A side deck (not kept in the tree) held the followers, the comparator and
  a held-source input stage, and ran ``det_offset``'s ramp on the followers
  and then ``model_offsets``' staircase on the held sources, in one draw. In
  ``det_offset``'s draw (three samples) the two readings were -1.131 and
  -1.190 mV, 3.410 and 3.610 mV, -0.481 and -0.389 mV, and in the first two
  samples the first reading equals what ``det_offset`` itself gave. In ``model_offsets``' draw (two
  samples) they were 1.926 and 1.611 mV, 2.100 and 2.410 mV.

Neither testbench was wrong. Both decks now instance the comparator, the
detector and the replica first and in that order, so one seed gives both
testbenches the same draw of all three cells (checked by printing the
devices' threshold shifts from both decks). With the new comparator, samples 1
and 2 at tt and 1.62 V give comparator trips of 0.147 and -0.448 mV in
``det_offset`` and 0.063 and -0.313 mV in ``model_offsets``, and follower
offsets of 0.128 and -0.468 mV (``det_offset``, taken to VDET with the
replica's slope) against 0.103 and -0.494 mV. ``det_offset`` reports its
comparator figure at the comparator input, in mV of VDET, so it refers to the
port with the detector's slope alone (2.23 mV a mV at tt), not with the factor
of 1.96 of the VTARGET scale that the design notes apply to it.

2.2 Row 5
~~~~~~~~~

``model_mismatch`` was run for the row's 40 samples at tt and 1.62 V
(``signoff sim signoff/igulo.toml model_mismatch --corner tt``, with
``MODEL_JOBS=1``) and once with another seed outside CI (``--seed 2``). The
table below gives the offsets at the comparator input over each set of
samples. A positive offset makes VDET read high.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Offset (mV)
     - Seed
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - detector and replica followers
     - default
     - -0.13
     - 1.32
     - -2.60
     - 3.67
   * - comparator
     - default
     - -0.11
     - 0.79
     - -1.94
     - 1.81
   * - whole, ``offset_v``
     - default
     - -0.24
     - 1.56
     - -4.04
     - 2.99
   * - detector and replica followers
     - 2
     - 0.01
     - 1.31
     - -2.34
     - 3.39
   * - comparator
     - 2
     - -0.04
     - 0.96
     - -2.06
     - 1.69
   * - whole, ``offset_v``
     - 2
     - -0.02
     - 1.51
     - -3.15
     - 2.96

The table below gives the final codes of the model's searches into the
matched load. Every sample of a code ends at the same port amplitude, because
the model's tables carry no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 24 20 20

   * - Seed
     - Final code
     - Samples
     - ``offset_v`` (mV)
     - Port (mV)
     - Error (dB)
   * - default
     - 11
     - 11
     - 0.83 to 2.99
     - 100.56
     - 0.05
   * - default
     - 12
     - 26
     - -2.15 to 0.37
     - 107.19
     - 0.60
   * - default
     - 13
     - 3
     - -4.04 to -2.77
     - 113.83
     - 1.12
   * - 2
     - 11
     - 17
     - 0.71 to 2.96
     - 100.56
     - 0.05
   * - 2
     - 12
     - 21
     - -2.37 to 0.48
     - 107.19
     - 0.60
   * - 2
     - 13
     - 2
     - -3.15 and -2.72
     - 113.83
     - 1.12

With the default seed all 40 samples calibrate within 1.5 dB (a share of 1
against 0.95) and 37 within 1 dB. With seed 2 (samples 20001 to 20040) all
40 calibrate within 1.5 dB and 38 within 1 dB. The samples of code 13 carry
the most negative whole offsets. Before the change the same row gave 38 of 40
within 1.5 dB, with 2.86 mV of whole sigma. The follower pair (1.32 mV) now
outweighs the comparator (0.79 mV). A sample leaves the 1 dB window once
``offset_v`` falls below about -2.7 mV, so 38 of 40 within 1 dB needs a whole
sigma of about 1.4 mV, which only a larger follower pair gives. A larger follower adds gate capacitance behind
the 257 ohm gate resistor, which is the loss of section 4, so it was left.

3. Target tolerance
-------------------

The trip rests on VTARGET - VCM (31.36 mV nominal). The replica moves VREP
0.876 mV for each mV of VTARGET, and the detector moves VDET 0.448 mV for each
mV of port amplitude at tt, so 1 mV of VTARGET - VCM moves the trip by about
1.96 mV at the port, 0.157 dB at 108 mV. The search ends on the highest code
below the trip, so every load's error lies between the trip and one code step
below it. The highest error over the row-1 loads at the locked corners is
bounded by the highest trip (111.6 mV, +0.95 dB, ff_hot) and the lowest by one
step below the trip (-0.40 dB, ss_cold).

With the slopes of the runs below (0.153 dB a mV at ff_hot, 0.163 dB a mV at
ss_cold) and the larger code steps that a lower trip meets, row 1 allows
VTARGET - VCM from about 8.6 mV below to 7 mV above its nominal value, and
the stretch row from 3.7 mV below to 0.3 mV above. For the datasheet the
tolerance is stated as 31.36 mV ± 6 mV (25.4 to 37.4 mV), ±19 % of the
difference. A divider that derives VTARGET from VCM must hold its ratio to
within that share, and the stretch row holds only with the nominal
difference.

``model_loads`` was run at both ends of the tolerance, each at the corner
where that end binds, outside CI from copies of the tree whose
``benches/detector_levels.spice`` sets ``vtarget_v`` to 1.33737 V (+6 mV) or
1.32537 V (-6 mV). Both copies read the detector law over a wider span than
the bench does (0.7 to 1.3 times 108.4 mV at the upper end, 0.6 to 1.4 times
at the lower end), because the moved trips fall outside the bench's span
(section 6). The table below gives the results beside the runs at the nominal
VTARGET.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 24 24

   * - VTARGET - VCM
     - Corner
     - Trips (mV)
     - Errors over the loads (dB)
     - Lowest amplitude one step below a trip (dB)
   * - 31.36 mV
     - ff_hot
     - 109.4 to 111.6
     - 0.043 to 0.925
     - -0.30
   * - 37.36 mV
     - ff_hot
     - 121.07 to 123.76
     - 0.691 to 1.787
     - 0.60
   * - 31.36 mV
     - ss_cold
     - 105.3 to 107.8
     - -0.142 to 0.560
     - -0.40
   * - 25.36 mV
     - ss_cold
     - 93.75 to 95.77
     - -1.321 to -0.542
     - -1.57

Row 1 holds at both ends, with 0.21 dB to spare at ff_hot and 0.68 dB at
ss_cold. The trips moved by 0.153 dB a mV at ff_hot and 0.163 dB a mV at
ss_cold. The stretch row is missed at both ends, at 29 loads at the upper end
and 3 at the lower end, as the bounds above predict. The runs took 404 and
502 CPU seconds.

4. Crossed corners
------------------

The sign-off corners pair slow transistors with high resistors and
capacitors at 0 C and fast ones with low resistors at 70 C. The detector's
trip depends on three things that the replica does not see, because the
replica carries no carrier: the loss of the 257 ohm gate low-pass at the
fundamental (it grows with the resistor corner), the gate capacitance behind
it (it follows the transistor corner), and the rectification of the follower
in weak inversion, which reads less at a higher n·kT/q. In the locked pairing
these partly cancel. ``model_loads`` was run at the three crossings of
``benches/crossed.toml`` that break the pairing, with the extracted core as in
sign-off (``signoff sim benches/crossed.toml model_loads --corner CORNER``,
``MODEL_JOBS=1``).

At ff_rc_high and ss_hot the bench stopped with no figure, because the
detector law's settling check (0.1 mV between the last two 20 ns windows
before 260 ns) failed by less than 0.005 mV. The hold node settles with a
time constant of about 29 ns there. Both corners were run again
outside CI from a copy of the tree whose ``benches/model_params.py`` reads the
law at 400 ns, and the figures below come from those runs. The locked corners
are from the runs of ``model_loads`` recorded in the design notes (section
6.3), read at 260 ns. The table below gives the trips and the calibration
errors over the 33 row-1 loads at each corner.

.. list-table::
   :header-rows: 1
   :widths: 14 28 20 20 18

   * - Corner
     - Transistors, R and C, supply, temperature
     - Trips over the loads (mV)
     - Errors over the loads (dB)
     - Loads outside 1 dB
   * - tt
     - tt, typical, 1.80 V, 27 C
     - 107.3 to 109.1
     - -0.113 to 0.737
     - 0
   * - ss_cold
     - ss, high, 1.62 V, 0 C
     - 105.3 to 107.8
     - -0.142 to 0.560
     - 0
   * - ff_hot
     - ff, low, 1.98 V, 70 C
     - 109.4 to 111.6
     - 0.043 to 0.925
     - 0
   * - ss_rc_low
     - ss, low, 1.62 V, 0 C
     - 103.25 to 105.71
     - -0.508 to 0.374
     - 0
   * - ff_rc_high
     - ff, high, 1.98 V, 70 C
     - 112.63 to 114.20
     - -0.011 to 1.107
     - 7
   * - ss_hot
     - ss, high, 1.62 V, 70 C
     - 109.73 to 112.68
     - 0.173 to 0.958
     - 0

Row 1 (2 dB) holds at every crossing, with 0.89 dB of margin at ff_rc_high.
The stretch row holds at ss_rc_low and ss_hot (0.042 dB to spare) and is missed
at ff_rc_high, where seven of the 33 loads end between 1.005 and 1.107 dB
(reflection 0.3 at 225 degrees is the worst). Against 108.79 mV at tt, the
matched load's trip moves -0.27 dB at ss_rc_low (105.46 mV), +0.25 dB at
ss_hot (112.01 mV) and +0.41 dB at ff_rc_high (114.00 mV). Read from the
pairs of corners that differ in one setting, the resistor corner moves
the trip by about 0.2 dB between its ends (ss_cold against ss_rc_low, ff_hot
against ff_rc_high) and temperature by about 0.35 dB from 0 to 70 C (ss_cold
against ss_hot).

The detector law on a 100 mV sine (``det_response``, schematic, through
``benches/crossed.toml`` at all six corners) gives the same picture. The table
below gives the VTARGET - VCM at which the replica meets the detector at that
amplitude, and the trip's shift against tt at the fixed VTARGET, at 0.157 dB
a mV.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Target (mV)
     - Trip against tt (dB)
     - Kickback (mV)
     - Droop (V/us)
   * - tt
     - 25.875
     - 0
     - 14.2
     - 0.93
   * - ss_cold
     - 26.300
     - -0.07
     - 9.3
     - 0.79
   * - ff_hot
     - 24.747
     - +0.18
     - 20.9
     - 1.06
   * - ss_rc_low
     - 27.308
     - -0.22
     - 9.5
     - 1.37
   * - ff_rc_high
     - 23.659
     - +0.35
     - 18.6
     - 0.58
   * - ss_hot
     - 24.012
     - +0.29
     - 14.1
     - 0.62

No change was made to the detector or the replica for these corners. Both
causes act on the carrier alone, so no DC change to the replica can follow
them. A smaller gate resistor loses less and spreads less with the resistor
corner, but it reads the harmonics of reflective loads more, which is what the
resistor was added for, and a larger follower or another bias moves the
target and the law at every corner. Each of those needs VTARGET placed again,
and with it the loop testbenches, ``det_loads`` and every ``model_loads`` and
``model_mismatch`` run, which did not fit here. The trips over the six corners
span 103.25 to 114.20 mV (0.87 dB), and one code step takes at most 0.6 dB
below a trip, so the stretch row can hold at all six if the trips are centred.
Placing the trip about 0.2 dB lower (VTARGET - VCM about 1.3 mV lower) would
bring the highest trip to about 0.95 dB and the lowest figure to about
-0.75 dB, and would also move row 5's nominal search toward the middle of its
window. That is the proposed next step, with the runs above repeated.

5. Review cases
---------------

The table below gives the three review cases of the detection, with the run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W6
     - Row 5 was met with no margin (38 of 40 samples within 1.5 dB). The
       StrongARM's latch pairs were 2/0.15 and its reset pfets 1/0.15, behind
       a 6/2 input pair, which gave 2.34 mV sigma at the comparator
       (``model_offsets``) against 1.55 mV in ``det_offset``, untraced.
     - row 5 (cal_mismatch)
     - Input pair 12/2, latch nfets and pfets 4/0.3, reset pfets 2/0.3
       (comparator sigma 2.34 to 1.26 mV in the same draw, kickback 7.5 to
       14.2 mV, 4.4 ns at 1 mV at ss_cold). The two offset benches differed
       by their draws, and both now instance the comparator and the followers
       first in one order, so that a seed gives them the same draw. VTARGET
       is unchanged.
     - ``model_mismatch`` at tt and 1.62 V (40 of 40 within 1.5 dB, 37 within
       1 dB) and with ``--seed 2`` outside CI (40 and 38), ``model_offsets``,
       ``cmp_resolve`` at the three corners, ``det_response``, ``loop_lsb`` at
       tt (no wrong decision, five mismatch samples included)
   * - W7
     - The trip rests on VTARGET - VCM = 31.36 mV, both from the user, with no
       tolerance; 1 mV there moves the trip about 0.16 dB at the port.
     - row 1 (cal_loads), datasheet
     - Tolerance stated for the datasheet: 31.36 mV ± 6 mV (row 1 allows
       -8.6 to +7 mV, the stretch row -3.7 to +0.3 mV).
     - ``model_loads`` outside CI at +6 mV at ff_hot (0.691 to 1.787 dB) and
       at -6 mV at ss_cold (-1.321 to -0.542 dB)
   * - W8
     - The detector's trip spread holds only while slow transistors come with
       high resistors, because the replica sees neither the gate low-pass loss
       nor the follower's rectification at the carrier.
     - row 1 stretch
     - Measured at the three crossings. Row 1 holds at all of them (at worst
       1.107 dB at ff_rc_high). The stretch row holds at ss_rc_low and ss_hot
       and is missed at ff_rc_high by 0.107 dB, which stays open. The
       proposed fix is a trip placed about 0.2 dB lower, with every model and
       loop run repeated.
     - ``model_loads`` through ``benches/crossed.toml`` at ss_rc_low,
       ff_rc_high and ss_hot (the last two with the law read at 400 ns,
       outside CI), ``det_response`` at the six corners

6. Failures and fixes
---------------------

**Offset benches with different draws.** ``model_offsets`` and
``det_offset`` gave 2.34 and 1.55 mV sigma for the same comparator. Cause: each
deck draws mismatch in the order of its instances, and ``model_offsets`` placed
its input stage before the comparator, so one seed gave the two comparators
different draws, and 40 draws of a few devices with 11 to 15 mV sigma came out
unevenly. On one draw the two benches agree within 0.3 mV. Fix: both decks
instance the comparator, the detector and the replica first and in that order.

**Kickback of a 48 um2 input pair.** Input devices of 24/2 gave 1.02 mV sigma
at the comparator but 26.5 mV of kickback on VDET at tt against 7.5 mV. Cause:
the kick is the channel charge that the tail pulls through the gate, and it
grows with the gate area. Fix: 12/2, with 1.26 mV and 14.2 mV.

**VTARGET cannot be set with ``--at``.** ``--at vtarget_v=1.35`` writes the
parameter into the header, but ``benches/detector_levels.spice`` is included
after it, and ngspice keeps the last definition, so the run silently kept
1.33137 V. The model's benches take VTARGET only from that file. Fix: the runs
of section 3 used a copy of the tree with the line changed.

**Detector law not settled at the hot crossings.** ``model_loads`` at
ff_rc_high and ss_hot stopped with no figure, because the law's last level
moved slightly more than 0.1 mV (0.103 mV at ss_hot) between its last two
20 ns windows before 260 ns. Cause: with high resistors at 70 C the hold node
settles with a time constant of about 29 ns. Fix outside CI: the law read at 400 ns in a copy of the tree.
The bench itself is unchanged, so it still cannot run at those corners.

**Model law span too narrow for a moved target.** ``model_loads`` reads the
detector law only between 0.93 and 1.07 times the expected trip of 108.4 mV
and holds VDET flat below the lowest level. With VTARGET 6 mV low, the trip at
ss_cold fell below the table at eight loads, the model read VDET above VREP at
every code, and those searches ended at code 0 (-14.3 dB). With VTARGET 6 mV
high, four loads at ff_hot had their trip between the top level and the level
near code 32. Fix outside CI: the runs of section 3 read the law from 0.6 to
1.4 times the expected trip, as ``model_mismatch`` does.

7. Open items
-------------

The lines below are for ``signoff/pending``.

::

  # Detection, review cases W6 to W8
  review_w8_stretch_ff_rc_high   at ff with high resistors, 1.98 V and 70 C the stretch calibration reaches 1.107 dB (reflection 0.3 at 225 degrees, 7 of 33 loads above 1 dB; model_loads with the law read at 400 ns, outside CI); row 1 holds there, and ss_rc_low (-0.508 to 0.374 dB) and ss_hot (0.173 to 0.958 dB) hold the stretch; the replica sees neither the gate low-pass loss nor the follower's rectification at the carrier, and the proposed trip 0.2 dB lower needs VTARGET, the loop benches and every model run again
  review_w8_law_settling_hot     model_loads stops with no figure at ff_rc_high and ss_hot, because the detector law's last level moves just over 0.1 mV between its last two 20 ns windows before 260 ns (hold node time constant about 29 ns there); read at 400 ns it gives the figures above
  review_w6_one_db_aim           38 of 40 samples within 1 dB (an aim, not a row) is met with seed 2 (38) and missed by one with the default seed (37), while 40 of 40 are within 1.5 dB under both; the follower pair's 1.3 mV sigma now outweighs the comparator's 0.8 to 1.0 mV, and a larger follower adds gate capacitance behind the 257 ohm gate resistor
  review_w7_law_span             model_loads reads the detector law only from 0.93 to 1.07 times 108.4 mV and holds VDET flat outside, so VTARGET 6 mV low ends eight loads at code 0 at ss_cold (-14.3 dB) although the model calibrates within -1.321 dB there with the law read from 0.6 to 1.4 times
