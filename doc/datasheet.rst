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
presents 80 ohm at the switch node. The high switch sits in deep n-well with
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
     - MIM shunt capacitor at SW, 2.86 nH series inductor with Q = 10,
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
     - 2.44 GHz carrier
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
   * - Port load, reflection magnitude
     - 0
     -
     - 0.6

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
simulated at every corner.
