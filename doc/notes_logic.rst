.. ============================================================================
.. notes_logic.rst     Search logic clear release and switch overlap
.. ============================================================================

Igulo notes: search logic clear and switch overlap
==================================================

1. Search logic clear release
-----------------------------

1.1 Design
~~~~~~~~~~

EN and RST_N reach the search logic only through the asynchronous clear of
en_q, whose data input is tied high. en_q in turn clears every other flop of
the search state (trial_q, code_q, done_q), so those flops leave their clear
just after the rising CLK edge that sets en_q, and their release is a clocked
path whose recovery and removal are timed by the flow. No flop but en_q sees
the release of the pins, so a release that lands on a CLK edge can delay the
whole search by one period but can no longer split its state.

The flop that marks the edge after FORCE (load_q) has no clear, because it
must sample FORCE and LSB_ONLY at the capture edge itself, while the rest of
the state is still held. It feeds no output, and it is known from the first
CLK edge on.

The timing of a search from EN is unchanged. The capture edge sets en_q and
starts the detector, the first decision is made one period later on code
100000, and DONE rises six periods after the capture edge, at most 3.5 us
after EN. A search from EN with LSB_ONLY high now loads its start code
({FORCE_CODE[5:1], 1}) at the edge after the capture edge and decides bit 0
one edge later, so DONE rises two periods after the capture edge instead of
one. A search started by FORCE falling is unchanged. The last-bit testbench
of the transistor loop starts from FORCE, so it is not affected.

1.2 Runs
~~~~~~~~

``logic_bench`` gained a case group in which EN rises 1 ps ahead of a rising
CLK edge and, 1 ps after that edge, the flops that missed the release are put
back to their reset values through the hierarchy. Each of the 14 cleared flops
(en_q, trial_q[5:0], code_q[5:0], done_q) is taken late (it alone misses the
edge) and early (it alone catches the edge), and each flop other than en_q
also early together with en_q. Each of these 41 splits is run for a whole
search and for two LSB_ONLY searches (FORCE_CODE 21 with the trip at 20, and
FORCE_CODE 20 with the trip at 21), 123 cases. A case passes when the code and
DONE at every following edge match a search that starts at the capture edge
or one edge later (two for LSB_ONLY), and DET_EN is low at the end.

The results are given in the table below. Each figure is the count printed by
``bash benches/logic/logic_bench.sh`` (``make logic``) on each plant.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - RTL
     - Linear plant
     - Offset plant
   * - present rtl/igulo_sar.sv
     - 0
     - 0
   * - rtl/igulo_sar.sv of d0e69a3 (split cases only)
     - 52 in 48 cases
     - 52 in 48 cases

On the old RTL, trial_q[0] late left the search hung with DONE low, DET_EN high
and the code at 21, as found in review, and the early orders ended after one
decision on a code that the search would not give (16 for trial_q[0] early with
en_q). Every whole-search split passed on both RTL versions, because the start
state of a whole search equals the reset state.

``logic_reset`` now also releases EN 250 ns before a rising edge, after RST_N,
and reads both copies for ten more periods, through the capture edge, both
searches and DONE. The copy whose FORCE_CODE, LSB_ONLY and CMP were
unknown in reset has them driven (21, high and high) before EN rises, so that
its LSB_ONLY search runs. The run gave 39 checks and ``unknown_outputs = 0``.

The further runs of this change are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``make logic``
     - logic_bench 0 failures, logic_reset 0 unknown outputs in 39 checks
   * - ``signoff sim signoff/igulo.toml logic_packet --corner tt``
     - 0 failures
   * - ``make logic_flow``
     - setup slack 9.316 ns slow and 9.742 ns fast, hold slack 0.896 ns slow
       and 0.198 ns fast, violations 0
   * - planted fault ``tests/faults/logic_keep_clear.patch`` on a copy,
       ``bash benches/logic/logic_bench.sh``
     - 1932 failures (966 on each plant)
   * - ``make cosim``, then a d_cosim deck of ``spice/igulo_sar.spice``
       alone (EN at 1.1 us, CMP low, FORCE_CODE 21)
     - whole search: capture at 1.25 us, DONE at 4.25 us, code 63; LSB_ONLY:
       DONE at 2.25 us, code 21

The worst setup slack is still that of the 10 ns bound from EN to en_q's clear
pin. The new checks from en_q to the clear pins of the state flops have
497.49 ns of recovery slack and 0.34 ns of removal slack (fast corner), after
the flow's hold repair placed a delay cell on that net. The routed block holds 156 cells besides fill (54 taps,
15 flops, 31 timing buffers, 4 clock buffers) with a design area of 1242 um2.
The planted fault was rewritten for the new RTL, with its description
unchanged, because its context lines named the removed ``deciding`` signal.
``model/igulo_loop.sv`` instantiates the RTL and compiles with it in
``logic_bench``.

The constraint file now states that only en_q's removal check is dropped. The
table of constraints in the design notes (section 5.4) should read "EN and
RST_N to en_q's clear pin: at most 10 ns, no removal check; en_q to the other
flops' clear pins: recovery and removal checked".

1.3 Text for the design notes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The last paragraph of design notes section 5.2 (the LSB_ONLY start code that
differs from the reset value) no longer holds. The text below replaces it.

    The clear of the pins reaches en_q alone, and en_q clears the rest of the
    search state, so the state leaves its clear just after the edge that sets
    en_q. A search from EN with LSB_ONLY high therefore loads its start code at
    the next edge and ends one period later than a search from FORCE would
    after its load. ``logic_bench`` releases the clear across a CLK edge with
    each cleared flop late and early, in 123 cases, and every case ends on its
    code within one period of the unsplit search.

2. Switch overlap
-----------------

2.1 Measurement
~~~~~~~~~~~~~~~

``benches/pa/drv_overlap.spice`` drives drv_front, drv_last, pa_nn and the match
into 50 ohm from a square 2.44 GHz input, with VPA from a 1 ohm source and the
33 pF decoupling, as ``drv_current`` does. Zero-volt sources carry the current
at pa_nn's VPA and VSS pins. Each switch's gate drive is its gate voltage less
the lower of its two channel terminals (SW or VPA for the high switch, whose
p-well is on SW, and SW or ground for the low switch).

The threshold of each switch at the run's corner, supply and temperature is
the gate voltage of one finger of the same size (nfet_01v8_lvt, 10/0.15 for
the high switch, 8/0.15 for the low switch), diode-connected with its source
on its body and fed with 100 nA x W/L (6.7 and 5.3 uA). The values are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner and temperature
     - High switch (V)
     - Low switch (V)
   * - tt, 27 C
     - 0.533
     - 0.533
   * - tt, 0 C and 70 C
     - 0.554, 0.502
     - 0.554, 0.502
   * - ss_cold, 0 C and 70 C
     - 0.600, 0.547
     - 0.600, 0.548
   * - ff_hot, 0 C and 70 C
     - 0.494, 0.444
     - 0.494, 0.443

``meas/overlap.py`` resamples the waveforms onto a 0.1 ps grid of whole
carrier cycles from 4 ns and prints, for the worst cycle, the time with both
gate drives above their thresholds (``overlap_ps``) and the charge that both
switches carry at once from VPA to ground in that time (``overlap_fc``, the
smaller of the two pin currents where both flow that way). It also prints the
largest margin by which both drives were above threshold at once
(``overlap_margin_mv``), which is negative when the switches never overlap.
The pin currents include capacitive currents (about 55 fF from SW to VPA and
17 fF from SW to VSS in the extracted pa_nn), so the charge is an upper
estimate. ``tests/test_overlap.py`` holds its tests
(known answer with unequal thresholds, the worst cycle in both orders, current
against the supply, and short, unordered or non-finite input).

2.2 Limit
~~~~~~~~~

The row ``switch_overlap`` in ``signoff/igulo.toml`` asks for at most 0 ps in
any cycle, so that the two switches are never above threshold at once. A class-D
stage gains nothing from an overlap, and any overlap is a path from VPA to
ground through two conducting channels, whose charge is lost each cycle and is
largest in relative terms at the low codes where the loop operates. The row is
taken at every corner and at both ends of supply and temperature, like the
dead-time rows, and at two VPA levels: 0.21 V, the level for -10 dBm, and
1.0 V, about code 63 at 1.62 V (code 63 gives 1.006 V at ss_cold). The
dead-time rows at half supply stay.

2.3 Results
~~~~~~~~~~~

The row fails. The worst figures of each corner are given in the table below,
from ``signoff sim signoff/igulo.toml drv_overlap --corner tt,ss_cold,ff_hot``
on the extracted drv_last and pa_nn (run folder ``build/ov_final``) and with
``--schematic`` (``build/ov_sch``).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Extracted, 0.21 V (ps)
     - Extracted, 0.21 V (fC)
     - Extracted, 1.0 V (ps)
     - Schematic, 0.21 V (ps)
     - Schematic, 0.21 V (fC)
     - Schematic, 1.0 V (ps)
   * - tt
     - 18.5
     - 50.1
     - 0
     - 31.1
     - 139.9
     - 7.9
   * - ss_cold
     - 13.6
     - 32.7
     - 0
     - 27.4
     - 124.2
     - 4.7
   * - ff_hot
     - 25.0
     - 77.6
     - 2.0
     - 38.0
     - 146.0
     - 14.1

On the extracted cells the worst case is ff_hot at 1.98 V and 70 C with VPA at
0.21 V: both gate drives stood up to 364 mV above threshold at once, for 25 ps
a cycle. The overlap is on the edge where PH_HI falls and PH_LO rises: the high
switch, whose source sits near VPA, stays on until PH_HI is below about 0.65 V,
while the low switch is on once PH_LO passes 0.44 V. The counted charge,
77.6 fC a cycle, is 0.19 mA at the carrier rate against 0.48 mA of mean PA
supply current in the same run. Only ss_cold at 70 C and 1.62 V is free of
overlap at 0.21 V. At 1.0 V the extracted stage overlaps only at ff_hot (0.6 ps
at 0 C and 1.62 V, 2.0 ps at 70 C and 1.98 V). The schematic overlaps at every
point but ss_cold at 70 C, 1.62 V and 1.0 V. This is consistent with the about
17 fF of wiring on B_LO in the extracted driver, which delays PH_LO's rise.

The same bench was run through ``benches/crossed.toml`` at the sf, fs,
ff_rc_high and ss_rc_low corners (run folder ``build/ov_crossed``). The row's
supply and temperature ends replace those of a crossed corner, so each process
and resistor pairing was run at the same eight points. The worst figures are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Process and resistors
     - 0.21 V (ps)
     - 0.21 V (fC)
     - 1.0 V (ps)
   * - sf
     - 28.3 (1.62 V, 0 C)
     - 81.5 (1.98 V, 0 C)
     - 0.3
   * - fs
     - 13.7 (1.98 V, 70 C)
     - 26.4
     - 0
   * - ff, resistors high
     - 24.9 (1.98 V, 70 C)
     - 79.6
     - 1.7
   * - ss, resistors low
     - 13.7 (1.98 V, 0 C)
     - 32.0
     - 0

2.4 Attempts in drv_front
~~~~~~~~~~~~~~~~~~~~~~~~~

The dead time is made in drv_front by skewed A-stage inverters, so it is a
share of the transistor delays and shrinks as the supply rises, while the gap
that the switches need at their own thresholds grows with the supply. At
ss_cold and 1.62 V the low-side pulse is already near the narrowest that
drv_last's PH_LO stage passes. Each attempt below was a side run of the
overlap deck with drv_front's widths as parameters and the extracted drv_last
and pa_nn. Output power was read in the same deck at ss_cold, 1.62 V, 0 C with
VPA at 1.006 V from the source, which gives 0.684 dBm for the present driver
(``tuning`` gives 0.642 dBm), and the overlap at ff_hot, 70 C, 1.98 V, where it
is worst. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - drv_front
     - Overlap margin, ff_hot 1.98 V 70 C (mV)
     - Power at ss_cold, VPA 1.006 V (dBm)
   * - present (A_LO pull-up 4 um)
     - +364
     - 0.684
   * - A_LO pull-up 3 um
     - +95 (7 ps)
     - -6.92
   * - A_LO pull-up 2.5 um
     - -46
     - -6.69
   * - front 1.5 times wider, A_LO pull-up 6 um with 268 ohm of res_high_po
       in series, A_HI pull-up with 54 ohm
     - +237
     - 0.799
   * - as above with 537 ohm in the A_LO pull-up
     - +29
     - -6.47
   * - as above with 767 ohm in the A_LO pull-up
     - -84
     - -6.41
   * - break-before-make: each A stage a NOR with a 1 um nfet_01v8_lvt on the
       other switch's gate and a 12 to 24 um series pfet
     - -390 to -396
     - -23.8 to -29.1

Every variant that removes the overlap at ff_hot stalls one side at ss_cold
(PH_LO rose to 0.23 V with 537 ohm, and PH_HI not at all with the NOR
feedback, whose loop through drv_last is three stages long). A fourth side run
widened drv_last's PH_HI pull-down from 6 to 9 and 12 copies on the schematic,
and the margin at ff_hot stayed at 532 mV and grew to 566 mV, because the
larger gate slows B_HI. drv_front was therefore left unchanged, and ``drv_current``,
``tuning`` and ``efficiency`` were not rerun.

The overlap can therefore only be removed in drv_last, whose last stages set
the edges at the switch gates, and drv_last's sizes must change. Two directions
were not tried here: a last stage that senses the other switch's gate directly
(PH_LO's pull-up enabled only once PH_HI is below the high switch's threshold,
and PH_HI's pull-up likewise), or a PH_LO rise delayed by a part that does not
speed up with the supply. Either needs the pull-ups resized so that both pulses
still pass at ss_cold and 1.62 V. drv_last's and pa_nn's sizes were not changed
here.

3. Review cases
---------------

The table below gives the rows for the design review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W2
     - ``drv_current`` reads the gaps at half supply, which cannot show both
       switches conducting. At the switches themselves (each gate against its
       own source and a same-size finger's threshold at 100 nA x W/L), both
       were above threshold for up to 25 ps and 77.6 fC a cycle at VPA 0.21 V
       on the extracted cells (ff_hot, 1.98 V, 70 C), and for up to 38 ps on
       the schematic.
     - own row fails; PA supply power at low codes
     - Row ``switch_overlap`` (at most 0 ps at every corner, both supply and
       temperature ends, VPA 0.21 and 1.0 V). No drv_front sizing meets it
       without stalling a side at ss_cold; drv_last's last stages must
       change. Pending.
     - ``drv_overlap`` (extracted and ``--schematic``),
       ``tests/test_overlap.py``
   * - W13
     - A search from EN with LSB_ONLY high loaded start values that differ
       from the reset values, so an asynchronous clear released across a CLK
       edge could split the flops: trial_q[0] late hung the search at code 21
       with DONE low, and other orders ended after one decision on a wrong
       code. The SDC dropped the removal check.
     - blocks the LSB_ONLY test mode from EN
     - en_q alone sees the pins' clear and clears the rest of the state, whose
       release is timed to CLK with removal checked. The LSB_ONLY start code
       from EN is loaded one edge after the capture. The whole search from EN
       keeps its timing.
     - ``logic_bench`` (123 split-release cases, each cleared flop late and
       early), ``logic_reset`` (EN released), ``logic_flow`` (removal slack
       0.34 ns)

4. Design notes
---------------

**Split clear release hidden by the time step.** The first split-release cases
put the late flops back 0.1 ps after the edge, which a 1 ps precision rounds
to no delay, so the flops' own updates from that edge overwrote the put-back
values and the old RTL passed every case. Fix: the flops are put back 1 ps
after the edge, and the old RTL then failed 48 cases on each plant.

**Switch overlap hidden at half supply.** The dead-time rows read PH_HI and
PH_LO at VDD/2 and stay met (at least 7.45 ps), while the switches were both
above threshold for up to 25 ps a cycle at VPA 0.21 V (``drv_overlap``, ff_hot,
1.98 V, 70 C). The high switch stays on until its gate is within one threshold
of VPA, and the low switch is on from one threshold above ground, so the gap
at half supply must exceed both edges' travel from VDD/2 to those levels. No
fix in drv_front (section 2.4).

5. Pending
----------

The line below is for ``signoff/pending``.

.. code-block:: text

   igulo:spec:switch_overlap  both switches above threshold at once at VPA 0.21 V at every corner (worst 25 ps and 77.6 fC a cycle, 364 mV over threshold, ff_hot at 1.98 V and 70 C, extracted cells; 38 ps on the schematic); three drv_front attempts (narrower A_LO pull-up, poly resistors in the A-stage pull-ups, NOR feedback from the switch gates) removed it only by stalling a side at ss_cold, and drv_last's last stages must change

6. Not done
-----------

The gate resistance of W1 is not in these runs. The README and the
datasheet do not mention the LSB_ONLY start from EN one edge after the
capture, and design notes sections 5.2 and 5.4 still carry the old text
(sections 1.2 and 1.3 give the new).
