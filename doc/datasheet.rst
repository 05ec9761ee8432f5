.. ============================================================================
.. datasheet.rst       Igulo datasheet
.. ============================================================================

Igulo 2.4 GHz class-D output stage with supply search
=====================================================

1. Design
---------

Igulo is the 2.4 GHz output stage of an ingestible sensor's BLE transmitter in
SKY130, built from 1.8 V devices for a 1.62 to 1.98 V supply and 0 to 70 C. A
class-D power amplifier of two nfet_01v8_lvt switches, one over the other,
drives the 50 ohm antenna port through an on-chip low-pass L-match that
presents 71 ohm at the switch node. The high switch sits in deep n-well with
its p-well on the switch node, so both switches keep their full gate drive
while the PA supply (VPA) moves between 0.1 and 1.0 V.

VPA comes from the stage's own LDO, whose reference is a 6-bit res_high_po
string DAC. During the BLE preamble a successive-approximation search sets the
DAC code so that the port holds 100 mV peak (-10 dBm into 50 ohm) while gastric
fluid detunes the load. A source-follower peak detector reads the port through
a low-pass into its gate, a matched replica follower carries the target, and a
StrongARM comparator decides each bit. The search logic is synthesisable
SystemVerilog, clocked at 2 MHz, and is cosimulated with the transistors in
ngspice through d_cosim.

.. code-block:: text

   RFIN -> drv_front -> drv_last -- PH_HI, PH_LO --> pa_nn -- SW --> match --> RFOUT (50 ohm)
                                                      ^                         |
                                                     VPA                     envdet <- VCM
                                                      |                         | VDET
   CODE[5:0] -> dac6 -- VREF --> ldo -----------------+     replica --> comparator <- VREP
       ^                                                       ^           | CMP_OUT
       +-------------- igulo_sar <-- CLK, EN, RST_N, FORCE,  VTARGET       |
                           ^         FORCE_CODE, LSB_ONLY                  |
                           +-----------------------------------------------+

The blocks are listed in the table below. The three cells of the drawn core
(drv_last, pa_nn and ldo) are laid out in Magic and simulated from their
extracted netlists in every testbench that holds them.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Block
     - View
     - Function
   * - drv_front
     - schematic
     - input buffer and skewed inverters that make the two non-overlapping
       phases
   * - drv_last
     - drawn
     - tapered final inverters for both PA gates, gate buses fed from both
       ends
   * - pa_nn
     - drawn
     - N-over-N switches, high side in deep n-well with its p-well on SW
   * - match
     - schematic
     - MIM shunt capacitor at SW, 2.5 nH series inductor with Q = 10,
       DC-blocking capacitor at the port
   * - ldo
     - drawn
     - two-stage Miller error amplifier with a pfet_01v8_lvt input pair, PMOS
       pass device, 2:1 divider with bleeder, VPA decoupling
   * - dac6
     - schematic
     - 64-tap res_high_po string with an 8-by-8 predecoded switch tree
   * - envdet
     - schematic
     - AC coupling, 257 ohm gate low-pass, NMOS follower, MIM hold capacitor,
       bias sink, hold reset
   * - replica
     - schematic
     - follower matched to envdet, gate from VTARGET
   * - comparator
     - schematic
     - StrongARM with SR latch and output buffer
   * - igulo_sar
     - RTL
     - search, forced code, last-bit mode, detector and comparator enables

2. Pins
-------

The top level (``spice/igulo.spice``) has the pins below. VDD and VDD_LDO are
both the main supply, kept apart so that testbenches can measure the LDO's
power.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Pin
     - Direction
     - Function
   * - VDD, VDD_LDO, VSS
     - supply
     - main supply, LDO input, ground
   * - RFIN
     - in
     - 2.44 GHz carrier, a rail-to-rail square of 50 % duty cycle with 40 ps
       edges from 50 ohm
   * - RFOUT
     - analog
     - antenna port, 50 ohm
   * - CLK
     - in
     - 2 MHz search clock
   * - RST_N
     - in
     - asynchronous reset, active low
   * - EN
     - in
     - enables the LDO at once; the detector and the search start at the
       next rising CLK edge
   * - FORCE, FORCE_CODE[5:0]
     - in
     - production test: the code follows FORCE_CODE while FORCE is high
   * - LSB_ONLY
     - in
     - a search started with this high keeps FORCE_CODE[5:1] and decides
       bit 0 only
   * - VTARGET, VCM
     - analog in
     - replica gate voltage and detector gate bias
   * - CMP_OUT
     - out
     - latched comparator decision
   * - DONE
     - out
     - search finished
   * - VPA
     - analog out
     - PA supply, for test

3. Operating conditions
-----------------------

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD, VDD_LDO (V)
     - 1.62
     - 1.80
     - 1.98
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - Carrier at RFIN (GHz)
     -
     - 2.44
     -
   * - Carrier duty cycle at RFIN (%)
     -
     - 50
     -
   * - Carrier edges at RFIN (ps)
     -
     - 40
     -
   * - Carrier source impedance at RFIN (ohm)
     -
     - 50
     -
   * - CLK (MHz)
     -
     - 2
     -
   * - VCM (V)
     -
     - 1.3
     -
   * - VTARGET (V)
     -
     - 1.33137
     -
   * - VTARGET - VCM (mV)
     - 25.37
     - 31.37
     - 37.37
   * - Port load, reflection magnitude
     - 0
     -
     - 0.6

At ss_cold, tune_high fails with a duty cycle of 45 or 55 % at RFIN, or with a
sine carrier.

The target VTARGET - VCM may lie 6 mV either side of its typical value.
``model_loads`` run once outside CI with it 6 mV high at ff_hot and 6 mV low
at ss_cold, the worst pairings, calibrated every row-1 load within 0.691 to
1.787 dB and -1.321 to -0.542 dB (design notes 9.9). Row 1 allows -8.6 to
+7 mV, and the stretch row -3.7 to +0.3 mV.

The sign-off corners are listed below. Resistors and capacitors follow the
transistors at the two extremes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low

4. Operation
------------

EN reaches the search logic through exactly one flop, and EN low clears the
whole search at once and grounds both hold nodes. While the logic is idle the
code is 100000, so the LDO heads for mid-scale as soon as EN rises. The first
rising CLK edge after EN captures it and starts the detector. The comparator is
strobed on each falling CLK edge, so every code has 250 ns to settle, and at
the next rising edge the bit under trial is kept if VDET is below VREP. DONE
rises six clock periods after the capture edge, 3.0 us, so at most 3.5 us after
EN. After DONE the code holds and the detector and comparator draw no current.

The target is VTARGET minus VCM. It is placed so that the search trips at
108.4 mV of port fundamental on the PA's own waveform at tt and a matched load,
0.7 dB above 100 mV, which centres the one-sided quantization of the search.
With FORCE high the code is FORCE_CODE and CMP_OUT still follows every strobe,
so a tester can find the trip code. LSB_ONLY gives the last-bit run that is
simulated at every corner. A search started by FORCE falling with LSB_ONLY
high decides bit 0 one period after that edge. A search started from EN with
LSB_ONLY high loads FORCE_CODE[5:1] with bit 0 set one edge after the capture
edge, and DONE rises two periods after the capture edge.

Forced codes above 48 into a load near 12.5 ohm (reflection 0.6 at 180
degrees) at the fast corner carry SW above VPA in the dead time and forward
bias the high switch's drain junction, by 0.73 V with 162 uA mean and 5.4 mA
peak at code 63, and 9.5 uA mean at code 48 (``pa_overshoot``, ff_hot). VPA
still draws 5.6 mA from the LDO at code 63, so it holds, and SW stays 14 mV
below VDD. Such codes are for production test only. The searches into the
row-1 loads end at code 30 or below (``model_loads``), so their trials stay at
or below code 32, where the junction carries 0.016 uA.

5. Results
----------

The table below gives every row of the specification and the project's own
rows, each with its limit, its figure at each sign-off corner (the worst over
that corner's supply, temperature, load or mismatch settings), the margin of
the worst figure to its limit, and where the figure comes from. A row that
holds several loads or samples at a corner shows the worst one, and the
mismatch yield shows the mean over its 40 samples. The figures come from one
``.ci/run`` in a clean clone with an empty HOME (commit 8603b21), and the table
is written by ``make datasheet`` from the ``values.csv`` of the sign-off of
commit 7986842, which holds the same circuit and gave the same file. The
testbenches ``tuning`` and ``efficiency`` load the port as the top level does,
with the detector on it (EN high, DET_EN low) and the wire loads of 25 fF on
SW and 15 fF on RFOUT.

.. include:: results.rst

In that run ``signoff/igulo.toml`` ended SIGNOFF OPEN, with only the
project's own ``switch_overlap`` row failing, which stands on
``signoff/pending`` (section 10), and ``signoff/igulo_core.toml`` ended
SIGNOFF PASS. The three planted faults of ``signoff/igulo.toml`` were caught:
the LDO's compensation removed (``ldo_phase_margin``), one bit's keep and clear
sense exchanged in the search logic (``logic_bench``), and the replica's
follower drawn at half the detector's width (``cal_mismatch``). The whole
search took 523 CPU seconds with the model's block runs beside it, and
``model_loads`` 219 to 224 CPU seconds a corner. The sign-off of
``signoff/igulo.toml`` took 18.0 minutes and the whole ``.ci/run`` 19.1
minutes on 8 cores, against an aim of 30.

Among the specification's rows, the least margin is the hold slack of the
routed logic (0.198 ns at the fast library corner), then the dead time from
PH_HI falling to PH_LO rising (4.06 ps at ff_hot, 0 C, 1.62 V) and tune_high
(0.776 dBm at ss_cold, 0.869 dBm with the drawn gate resistance added by
``make gate_res``). At slow devices, 1.62 V and 70 C, code 63 gives
0.306 dBm (``tuning`` at ss_cold with 70 C, on commit 7986842) and drain
efficiency at 0 dBm is 62.92 % (own row ``drain_eff_slow_hot``). The mismatch
yield holds 40 of 40 samples within 1.5 dB, 33 of them within 1 dB (the seven
others end one code high at +1.03 dB). The stretch calibration row reaches
0.887 dB at ff_hot against 1 dB.

6. Drawn core
-------------

The pre-driver's last stages (drv_last), the switches (pa_nn) and the LDO are
drawn in Magic by the scripts in ``layout/`` with the kit's device generators,
and placed in one cell, ``igulo_core``, that joins their nets and takes SW to
its top edge on metal4. The LDO's input pair is a common-centroid row with
dummies, its mirror loads are interdigitated with dummies, and the pass device
sits in one row beside the VPA decoupling array. The high switch sits in deep
n-well with its p-well on SW, and 4.7 pF of MIM decouples VPA beside it. Every
multi-finger gate is fed from both ends through poly bars with a contact over
every finger (4.0 ohm at the high switch, 3.2 ohm at the low one). Every
testbench that holds these cells simulates Magic's extraction (capacitance
only), with the parallel fingers merged.

.. image:: core_layout.png
   :width: 100%

The layout figures of ``signoff/igulo_core.toml`` in the same run are given
below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Area (um2)
     - DRC errors
     - LVS
     - Extraction
   * - drv_last
     - 1,058
     - 0
     - match
     - capacitance
   * - pa_nn
     - 7,596
     - 0
     - match
     - capacitance
   * - ldo
     - 64,596
     - 0
     - match
     - capacitance
   * - igulo_core
     - 85,093
     - 0
     - match
     - not simulated

The drawn LDO's loop keeps 54.38 degrees of phase margin at ff_hot and the
light load (``ldo_loop`` of ``signoff/igulo_core.toml``), and the planted
layout fault (the high switch's p-well tied to VSS) is caught by LVS.

7. Curves
---------

Output power and drain efficiency against code at a matched load are shown
below for the three corners. They come from the block runs of ``model_loads``
(the PA chain on the extracted core at 13 VPA levels and the DAC and LDO
transient at every code), not from a whole search. Below -10 dBm the gate
drive's feedthrough to SW is a large share of the port power, so efficiency is
drawn from -10 dBm up. Codes whose VPA lies under the lowest level of the
port table are left out, which is code 0 at ss_cold (54 mV against 59 mV).
``tuning`` holds code 0 for 800 ns after EN and gives -19.57 dBm there. With
code 0 forced from EN, VPA needs about 490 ns at ss_cold to come within half
an LSB, because the pass gate falls from VDD with at most VREF across the
error amplifier's input pair. The rows of section 5 take tune_low
and tune_high from ``tuning``.

.. image:: power_code.png
   :width: 80%

The calibrated port amplitude against load phase is shown below at reflection
0.6 and 0.3 for the three corners (model), with the whole transistor searches
of ``make loads`` into reflection 0.6 (section 8) as triangles.

.. image:: load_phase.png
   :width: 80%

One whole search at tt into the matched port, from ``loop_full`` on the
extracted core, is shown below. Bit 5 is cleared at the first decision, and the
search ends at code 9, the highest code at which VDET stays below VREP.

.. image:: search.png
   :width: 80%

8. Model against the transistors
--------------------------------

The model is compared with whole transistor searches on the extracted core,
run outside CI on commit 7986842 by ``make loads`` and, for reflection 0.6 at
255 degrees, by ``signoff sim signoff/igulo.toml loop_full --corner ff_hot
--at gamma=0.6 --at phase=255``, each with the model from its own block runs
beside it. The table below gives every run. The matched run at tt is the same
search as the sign-off's ``loop_full`` of section 5.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Load
     - Corner
     - Transistors, code (mV)
     - Model, code
     - Model against transistors (dB)
   * - matched
     - tt
     - 9 (103.97)
     - 9
     - +0.003
   * - matched
     - ss_cold
     - 11 (103.28)
     - 11
     - -0.032
   * - matched
     - ff_hot
     - 8 (109.10)
     - 8
     - -0.005
   * - 0.6 at 0 deg
     - tt
     - 6 (105.11)
     - 6
     - +0.002
   * - 0.6 at 0 deg
     - ss_cold
     - 7 (100.86)
     - 7
     - +0.027
   * - 0.6 at 0 deg
     - ff_hot
     - 5 (108.23)
     - 5
     - +0.084
   * - 0.6 at 30 deg
     - tt
     - 7 (101.40)
     - 7
     - -0.026
   * - 0.6 at 30 deg
     - ss_cold
     - 9 (103.50)
     - 9
     - +0.035
   * - 0.6 at 30 deg
     - ff_hot
     - 6 (105.09)
     - 6
     - +0.068
   * - 0.6 at 255 deg
     - ff_hot
     - 2 (100.32)
     - 2
     - -0.028
   * - 0.6 at 270 deg
     - tt
     - 3 (104.78)
     - 3
     - -0.039
   * - 0.6 at 270 deg
     - ss_cold
     - 4 (99.74)
     - 4
     - -0.059
   * - 0.6 at 270 deg
     - ff_hot
     - 2 (105.29)
     - 2
     - +0.017

Every run ends at the model's code, and in each the model's trip lies inside
the bracket of the transistors' own decisions (design notes 9.3). Every run
ends within -0.02 to +0.76 dB of 100 mV, inside the 2 dB of row 1 and the 1 dB
of its stretch row. Reflection 0.6 at 255 and 270 degrees gives the lowest
final codes of row 1. The searches of the same loads on earlier revisions are
in design notes sections 2 and 9.

9. Noise
--------

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the figures below are estimates from .noise at an operating point
of each block, made by ``make noise`` on the schematics. The detector pair is
integrated from 1 kHz to 10 GHz. The comparator is estimated from its input
pair and tail, integrated over 1/(2T), where T is its resolve time for a 1 mV
input at that corner. Both are referred to the port.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (uV rms at the port)
     - tt
     - ss_cold
     - ff_hot
   * - detector pair
     - 147
     - 131
     - 174
   * - comparator
     - 894
     - 695
     - 1155
   * - total
     - 906
     - 708
     - 1168

The total is at most a fifth of a code step at the trip (5.93 mV), and well
below the offset spread of the pair and the comparator.

10. Open items
--------------

The items below stand on ``signoff/pending`` and are printed by CI. Only the
switch overlap is a row, and it is the project's own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Switch overlap (own row ``switch_overlap``)
     - both switches above threshold at once at VPA 0.21 V at every corner,
       worst 30.1 ps and 34.2 fC a cycle at ff_hot, 0 C, 1.62 V; three changes
       of drv_front did not remove it without stalling one side at ss_cold
   * - Stretch calibration at ff with high resistors
     - 1.107 dB at the worst load (``model_loads`` outside CI, 80 ohm match),
       against 1 dB; row 1 holds
   * - Detector law of ``model_loads`` at the hot crossings and for a moved
       target
     - the bench stops at ff_rc_high and ss_hot, and reads too narrow a span
       for a target 6 mV low; copies with a wider span and a later reading
       give the figures of section 3
   * - Planted slow LDO of review case R7
     - ``make slow_ldo`` makes ``loop_lsb`` fail at tt, but through its
       staircase finding no trip, not through a wrong last-bit decision
