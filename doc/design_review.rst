.. ============================================================================
.. design_review.rst   Faults found in the plan and their coverage
.. ============================================================================

Igulo design review
===================

1. Findings
-----------

The plan was broken against the requirements by reading and hand calculation
before any circuit was drawn. Each fault below is stated with its failing case,
its severity, the fix taken and the testbench or run that covers it. Where the
part that covers it is not built yet, the fault stays on ``signoff/pending``.

The table below lists the findings of the first review (R1 to R9).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and -10 dBm, a fanout-3 pre-driver charging 0.8 pF of switch gates
       draws about 6 mA, and the total reaches 7.3 to 7.9 mA against 7.2 mA.
     - blocks row 7
     - Fanout of about 4, at most 0.5 pF of PA gate, driver budget
       C·VDD·f·(1 + (1 + gamma)/(F - 1)) plus crossbar current.
     - ``loop_full`` (``idd_ma``, ``vdd_pin_share_pct``), ``drv_current``
   * - R2
     - At ss_cold, 1.62 V and code 63 the high switch has 0.1 to 0.2 V of
       overdrive after body effect, so no code reaches 0 dBm.
     - blocks rows 3 and 4
     - High switch in deep n-well with its p-well on SW, width skewed high,
       sized for 0 dBm at VPA = 0.9 V at ss_cold, code 63 at least 1.00 V.
     - ``tuning`` (codes 48 to 63), ``efficiency``, ``pa_switch``
   * - R3
     - A high-pass match lets the third harmonic reach 36 to 73 % of the
       fundamental at reflection 0.6, so a peak detector reads 1.6 to 3.9 dB
       wrong.
     - blocks rows 1 and 5
     - Low-pass L-match with a DC-blocking MIM at the port; loads are physical
       networks; the detector law comes from the PA waveform; a low-pass into
       the follower's gate, matched in the replica.
     - ``match`` cell, ``loop_full`` on the PA waveform, ``det_loads`` and
       ``make loads`` (whole searches into reflection 0.6 at 0 and 30 degrees
       at every corner), and ``model_loads`` with the detector law from the
       PA's own waveform at 33 loads at every corner
   * - R4
     - A 5 MHz loop at 45 degrees overshoots 23 % and misses the 180 ns step and
       250 ns start budgets; at 0.1 mA the output pole falls to 1 MHz.
     - blocks ``ldo_start``
     - At least 5 MHz and 60 degrees from 0.05 mA to 10 mA at every corner,
       33 pF of decoupling, bleeder.
     - ``ldo_loop``, ``ldo_step``, ``ldo_start``
   * - R5
     - EN rising 50 ps before a CLK edge lets the bit pointer start while the
       code misses bit 5, and the search ends near code 32.
     - blocks row 1 or 2
     - EN reaches the logic through exactly one flop; the code idles at
       100000.
     - ``loop_full`` with EN 20 ps before the capture edge; ``model_loads``
       times the search from EN 10 ps after a rising edge; ``logic_bench``
       sweeps EN across a rising CLK edge in 1 ps steps
   * - R6
     - Hold nodes charged by the last packet need 270 to 320 ns to fall, past
       the first strobe, so bit 5 is wrongly kept.
     - blocks row 1 on the chip
     - Hold nodes of envdet and replica pulled to ground while EN is low.
     - ``loop_full`` and ``loop_lsb`` with the hold nodes started at +0.42 V,
       ``det_response`` (``settle_ns``)
   * - R7
     - Two fixed starts far outside the trip spread can never give a wrong
       last-bit decision, so the row reads 0 by construction.
     - the check shows nothing
     - The testbench finds its own trip code through a forced staircase read on
       CMP_OUT, forces the code below it and drops FORCE with LSB_ONLY high.
     - ``loop_lsb`` at every corner and 5 mismatch samples. The planted slow
       LDO (``make slow_ldo``, tail drawn as one finger at L = 8 um, tt, on
       the schematics) stopped the staircase instead: CMP_OUT never flipped
       in the run, so the row fails with no figure rather than with a wrong
       last-bit decision (design notes)
   * - R8
     - About 600 BSIM4 devices over 8,540 carrier cycles make the whole search
       10 to 20 minutes, and CI has no margin.
     - costs margin
     - 8-by-8 predecoded DAC tree, DC mismatch runs, two-code efficiency, short
       planted faults, CPU time logged a run.
     - CI log (``rusage`` in every testbench)
   * - R9
     - One code is 0.5 to 0.6 dB at tt, so a model one code off the transistors
       misses the 0.5 dB agreement.
     - blocks ``model_agreement``
     - Model trip point from transistor runs at the same corner; typical trip
       half an LSB from a code edge; both final codes printed.
     - ``dac6`` bottom resistor trimmed so the typical target falls between
       code 9 (103.4 mV, ``loop_full``) and code 10 (112.0 mV, ``loop_lsb``
       at tt); ``loop_full`` prints the transistor code, the model's code
       (``model_code``) and ``model_error_db`` from block runs at its own
       corner

2. Cases from the second review
-------------------------------

A second reading of the plan and the specification gave two more cases. Each
was worked through against the design as built, and the table below gives its
state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Packet 1 ends with DONE high. The clock stops, or EN is low for only
       300 ns between two rising edges, so the capture flop still holds 1 when
       EN rises for packet 2. No search runs, the detector stays off and the
       code stays at the last packet's value.
     - blocks row 1 on the chip
     - EN low clears the capture flop and the whole search state (code back to
       100000, DONE low) asynchronously, so the first edge after EN rises
       starts a search.
     - ``logic_packet`` (row ``second_packet``): a second packet with CLK
       stopped while EN is low, and a third after 300 ns of EN low
   * - S2
     - The plan budgets quantization at 1.8 V. At ff_hot a code is 18 mV, so a
       load needing 0.11 V can end at -1.1 dB, and the plan's terms add to
       -2.3 dB against 2 dB. A model run samples one quantization residue for
       each load and can miss the worst phase.
     - blocks row 1
     - The target is placed 0.7 dB above 100 mV instead of 0.4 dB, which
       centres the one-sided residue. The model must report, at each load, the
       trip amplitude and the amplitude one LSB below it.
     - ``det_target`` sets VTARGET at 0.7 dB; ``model_loads`` prints at
       each load the trip amplitude (``trip_mv``), the amplitude one code
       below the final code (``below_mv``) and one step below the trip
       (``trip_less_lsb_mv``)

3. Cases from the review of the first loop
------------------------------------------

The netlists and runs of the first complete loop were read again against the
specification. The table below gives each case found, with its fix and the run
that covers it. Figures from the extracted core come from Magic's extraction
with parallel fingers merged (``make extracted``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - tune_high held by only 0.27 dB at ss_cold on the schematic (0.267 dBm).
       PH_LO peaked near 0.95 V in the time left by 60 ps and 35 ps of dead
       time, so SW came down only to 0.23 V. Drawn with wire loads, the same
       driver stopped switching the low side at ss_cold (PH_LO at most
       0.22 V, -5.6 dBm at code 63).
     - blocks rows 3 and 4 once drawn
     - Low-side chain widened (PH_LO stage 21 um N, 42 um P), weak edges of the
       front stage eased so that the extracted PA gates reach full swing at
       ss_cold, dead time rebalanced to 13 ps and 31 ps at ss_cold.
     - ``tuning`` at ss_cold: 1.375 dBm into the 70 ohm match on the
       schematic (+1.11 dB), 0.642 dBm into the 80 ohm match on the extracted
       core
   * - V2
     - The match presented 70 ohm at SW against the specification's 100 ohm,
       with a lower loaded Q and a code of 1.17 dB at the low side of
       reflection 0.6.
     - costs margin on row 1
     - Match moved to 80 ohm (L = 2.86 nH, shunt MIM 6.85 um). At 100, 90 and
       85 ohm tune_high kept less than 0.5 dB (0.043, 0.414 and 0.609 dBm on
       the schematic, about 0.46 dBm at 85 ohm extracted). The high switch's
       gate drive limits SW to about 0.85 V at ss_cold, so 80 ohm was the
       highest impedance that kept 0.5 dB on the extracted core (71 ohm since
       W14).
     - ``tuning`` at ss_cold, attempts in the design notes
   * - V3
     - Dead time of only +2.2 ps on the high-to-low edge at ff_hot, and
       +0.6 ps at fs, 1.98 V, 70 C. A negative dead time shorts VPA to ground
       through both switches.
     - blocks rows 4 and 7
     - Front-stage skew rebalanced. Extracted, both dead times are at least
       3.7 ps at every process corner (tt, ss, ff, sf, fs) at both supply and
       both temperature ends.
     - ``drv_current`` at the crossed corners (``make crossed``); own rows
       ``dead_time_lh`` and ``dead_time_hl`` at both supply and temperature
       ends of every locked corner
   * - V4
     - ``ldo_start`` held by 33 ns at ss_cold (217 ns), before the drawn LDO
       added capacitance at the pass gate.
     - blocks ``ldo_start`` once drawn
     - No change needed. The extracted LDO starts in 232.6 ns at ss_cold.
     - ``ldo_start`` at every locked corner on the extracted LDO; own row
       ``ldo_start_slow_hot``; crossed corners in the design notes
   * - V5
     - VPA moved 0.8 to 1.7 mV in the last 20 ns before a strobe at codes 8
       to 10 in a whole search at typical.
     - costs margin on model agreement
     - ``ldo_tail`` steps the code from 16 to 8 with the carrier on. On the
       extracted LDO at tt the carrier-period mean of VPA is 0.036 mV from
       its final value at the strobe and moves 0.028 mV in its last 20 ns.
       The slow part decays with about 50 ns, which fits the pole-zero pair of
       the nulling resistor and the Miller capacitor, and VREF from an ideal
       source leaves the same tail, so the DAC does not cause it. The
       0.8 to 1.7 mV of the whole search was not seen and was not traced
       further. Nothing was changed, as 0.002 LSB costs no row. The model
       takes VPA 250 ns after each code change from a transient of the DAC
       and LDO, with the step's fast and slow terms fitted.
     - ``ldo_tail`` (``make ldo_tail``), ``ldo_step``
   * - V6
     - pa_nn's schematic held pw2dn and ps2dn diodes for the high switch's deep
       n-well, which Magic does not extract as devices.
     - blocks LVS of pa_nn
     - On a one-transistor piece, Magic extracted the p-well to deep n-well
       and deep n-well to substrate junctions as plain capacitors (about
       0.12 fF/um2, no sidewall), and no diode. The diodes were removed from
       the schematic, VDD stays a port that biases the well, and netgen
       matches. The extraction carries about 40 fF less on SW than the kit's
       diode model would.
     - ``igulo_core`` LVS of pa_nn
   * - V7
     - Whole searches into reflection 0.6 near zero phase ended at -2.1 dB at
       ss_cold, -1.0 dB at tt and -0.8 dB at ff_hot. The series inductor of
       such a load raises the port's third harmonic, and the peak detector
       read 0.73 dB high at 0 degrees and 1.44 dB high at 30 degrees against
       the matched waveform.
     - blocks row 1
     - A 257 ohm res_high_po resistor between the coupling capacitor and the
       follower's gate makes a low-pass with the gate capacitance, and the
       replica carries the same resistor. The detector reads the harmonics
       3 to 4 times less (0.16 to 0.23 dB at 0 degrees, 0.36 to 0.47 dB at 30
       degrees), and its trip spreads 0.16 dB over the corners. The change
       stays inside envdet and replica, so no new review was held.
     - ``det_loads``, budget in the design notes. ``make loads`` on the
       final design: matched and reflection 0.6 at 0 and 30 degrees end
       within -0.19 to +0.76 dB at tt, ss_cold and ff_hot

4. Cases from the review of the landed design
---------------------------------------------

A review of the landed design read its netlists, the drawn core, the model,
the logic and the datasheet, and measured each case below with short runs of
its own. Each case is a place where a row held only because an effect was left
out of the simulation or a draw was kind. The table below gives each case, its
fix and the run that covers it.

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
   * - W2
     - ``drv_current`` reads the gaps where PH_HI and PH_LO cross half the
       supply, which cannot show both switches conducting. At VPA 0.21 V both
       gates stood above their thresholds for up to 25 ps and 77.6 fC a cycle
       on the extracted cells (ff_hot, 1.98 V, 70 C), and up to 38 ps on the
       schematic.
     - costs PA supply current at low codes
     - Own row ``switch_overlap``: each gate against the lower of its
       switch's channel terminals and a same-size finger's threshold at
       100 nA·W/L, at most 0 ps, at every corner, both supply and temperature
       ends, VPA 0.21 and 1.0 V. Three drive changes in drv_front removed the
       overlap only by stalling one side at ss_cold, so the row stays open;
       drv_last's last stages must change.
     - ``drv_overlap`` (extracted and schematic), ``tests/test_overlap.py``;
       ``signoff/pending``
   * - W3
     - The pass device's VPA and VDD_LDO bands were 2.35 um of metal2 over the
       row, the VDD_LDO pin about 100 um away, the 34.6 pF array 143 to
       313 um from the PA behind a 5 um VSS rail, and the high switch's p-well
       ring reached SW through four contacts.
     - margin of VPA ripple and drop
     - Bands doubled in metal3 and metal4, VPA taken up into the metal5
       plane, VDD_LDO pin 0.5 um from the row; 4.7 pF of MIM beside the high
       switch returned through a metal2 sheet merged with the rail; the ring
       tied along both sides and the top. Current densities in design notes 9.8.
     - ``signoff run signoff/igulo_core.toml`` (DRC, LVS, ldo_loop);
       ``ldo_loop``, ``ldo_start``, ``dac_ldo``, ``efficiency`` on
       ``signoff/igulo.toml`` (design notes 9.8). The VPA ripple with the drawn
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
       match, 85,093 um2 with the wider LDO mirror row of W10 (``.ci/run``
       of d1a9e38); ``make core_png``
   * - W5
     - Code 63 forced into reflection 0.6 at 180 degrees (12.5 ohm) at
       ff_hot drives SW 0.71 V above VPA, forward biasing the high switch's
       drain junction, the emitter of a vertical npn to the deep n-well on
       VDD.
     - test mode only
     - With the 71 ohm match the kit's model of the high switch carries
       162 uA mean and 5.4 mA peak through that junction at code 63, 9.5 uA
       at code 48 and 0.016 uA at code 32. VPA still draws 5.56 mA from the
       LDO, and SW stays 14 mV below VDD, so no thyristor path is forward
       biased. No change; the datasheet bounds forced codes above 48 into
       such loads to production test, and the searches' trials stay at or
       below code 32.
     - ``pa_overshoot`` (``benches/design.toml``, ff_hot, codes 32 to 63)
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
   * - W9
     - ``loop_full`` read the port from 20 to 110 ns after DONE, while the
       edge that raises DONE also applies bit 0, and VPA was still moving
       70 ns later. The model read 1 us after DONE.
     - costs margin on model agreement
     - The run ends 360 ns after DONE, the port and the supply current are
       read 250 to 350 ns after DONE, and the model reads 300 ns after DONE.
       VPA moved 0.007 mV in that window at tt.
     - ``loop_full`` (``vpa_drift_mv``)
   * - W10
     - The LDO was checked at code 32, while searches end at codes 2 to 12.
       At code 2 and ff_hot the input pair's drain-source voltage was 1 mV
       below its saturation voltage, and the bleeder ran in triode at 52 to
       141 uA over codes 0 to 4 against the 150 uA of its comment.
     - costs LDO gain at the bottom codes
     - NMOS mirror loads widened to 70 um at L = 2. The pair now keeps 15.8 to
       283 mV over every corner and end at code 2, with at least 65.7 degrees
       of phase margin there. Comments mended.
     - own rows ``ldo_pm_low_code`` and ``ldo_pair_saturation``
       (``ldo_low``), at every corner and both supply and temperature ends
   * - W11
     - The model took every code's VPA at the PA's conductance near the trip,
       9.1 mV under the transistors at code 0 (reflection 0.6 at 0 degrees,
       ff_hot). ``tuning`` read code 0 at ss_cold 180 ns after EN, before
       the pass gate reached its threshold (17.1 mV against 53.4 mV settled),
       so tune_low read -24.51 dBm for -20.34 dBm. ``loop_full`` built loads
       past 180 degrees as the bare resistor, so a whole search at 0.6 and
       255 degrees ran into 19.2 ohm alone. Into the model's load it ends
       at the model's code 3, 0.08 dB apart.
     - row 1 (model agreement), tune_low figure
     - Each code's VPA at the PA's own conductance with a 2 kohm LDO copy.
       Code 0 held 800 ns in ``tuning``, which refuses a moving pass gate.
       Series capacitor past 180 degrees in ``loop_full``. The row-1 load at
       270 degrees added to ``make loads`` at every corner, and the power
       curve drawn only over the port table.
     - ``tuning`` at ss_cold; forced-code staircases at ff_hot (matched, 0.6
       at 0 and 255 degrees); ``loop_full`` into 0.6 at 255 degrees at
       ff_hot, into 0.6 at 270 degrees at every corner and into the matched
       port at tt; ``model_loads`` at every corner (design notes 9.10)
   * - W12
     - ``model_agreement`` compares two final codes, so it reads either under
       0.16 dB or over 0.5 dB, and the listed case at reflection 0.6 and 30
       degrees at tt was decided by 1.0 mV.
     - the check shows little
     - ``loop_full`` brackets the trip between the amplitudes that the
       transistors' own decisions judged below and above, and the own row
       ``model_trip_agreement`` holds the model's trip within 0.25 dB of that
       bracket. At tt the model's 108.79 mV lies inside 105.69 to 113.16 mV.
       Run again on the present design, the listed case ends at code 8 in
       both (0.017 dB apart), with the model's trip 0.07 dB inside the
       bracket.
     - ``loop_full`` at tt, and at reflection 0.6 and 30 degrees (design
       notes 9.5)
   * - W13
     - A search from EN with LSB_ONLY high loaded start values that differ
       from the reset values, so a clear released across a CLK edge could
       split the flops: trial_q[0] late hung the search at code 21 with DONE
       low, and other orders ended after one decision on a wrong code. The
       SDC dropped the removal check.
     - blocks the LSB_ONLY test mode from EN
     - en_q alone sees the pins' clear and clears the rest of the state, whose
       release is timed to CLK with removal checked. The LSB_ONLY start code
       from EN is loaded one edge after the capture, and a whole search from
       EN keeps its timing.
     - ``logic_bench`` (123 split-release cases), ``logic_reset`` (EN
       released), ``logic_flow`` (removal slack 0.34 ns)
   * - W14
     - No code reached 0 dBm at ss, 1.62 V, 70 C on the chip's port loads.
     - row 4 unmeasured
     - Match lowered to 71 ohm.
     - own row ``drain_eff_slow_hot``; ``tuning`` and ``efficiency`` with the
       port loads
