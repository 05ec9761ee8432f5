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
       gate drive limits SW to about 0.85 V at ss_cold, so 80 ohm is the
       highest impedance that keeps 0.5 dB on the extracted core.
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
