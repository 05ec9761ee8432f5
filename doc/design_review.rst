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
       at every corner); the load sweep of ``model_loads`` is not built yet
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
     - ``loop_full`` with EN 20 ps before the capture edge; the EN sweep of the
       logic testbench is not built yet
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
     - ``loop_lsb`` at every corner and 5 mismatch samples; the planted slow
       LDO is not built yet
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
       at tt); ``loop_full`` prints the transistor code; the model is not
       built yet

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
     - ``det_target`` sets VTARGET at 0.7 dB; the report of ``model_loads`` is
       not built yet and stands on ``signoff/pending``
