.. ============================================================================
.. design_notes.rst    Design failures met, with cause and fix
.. ============================================================================

Igulo design notes
==================

1. Failures and fixes
---------------------

Each entry below records a failure met while the blocks were brought up, the
cause found, and the fix taken. Figures name the testbench run that showed them.

1.1 Search logic and whole loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**vlnggen names the library after the first .v file.** The first build of the
cosimulation library gave no ``.so`` because the sources end in ``.sv`` and a
Verilator flag placed after the script name was read by ngspice as its own.
Fix: the Makefile copies the sources to ``.v`` names in ``build/cosim`` and
passes ``-sv`` after ``--``.

**XSPICE bridges and carrier breakpoints slow the whole search.** The first
``loop_full`` run took 16.5 CPU minutes (``cpu_s = 989``), past the 15-minute
aim. Two causes were found in 100 ns runs of the same deck: ngspice lowers
``trtol`` to 1 for any circuit with XSPICE devices, and the pulse source of the
carrier sets a breakpoint at both ends of every edge, 9,760 a microsecond. Fix:
``option xtrtol=7`` restores the usual truncation tolerance (27 s against 55 s
for 100 ns), and the carrier is a limited sine with 30 ps edges, which needs no
breakpoints (20 s against 29 s for 100 ns). ``option bypass=1`` was also tried
and gave 12 minutes, but it moved the last decision by one code, so it is not
used.

**A comparison in ngspice's control language became a redirect.** The first
adaptive last-bit run read every strobe as "below target", because
``let cmp = v(CMP_OUT) > half`` writes the value to a file named ``half``
instead of comparing. Fix: the control block uses ``gt``, ``lt``, ``eq`` and
``ne`` throughout.

**The first strobe after EN is not settled at ss_cold.** Two of five
mismatch samples at ss_cold and 1.62 V read code 13 below target right after
start-up and above target one period later, so the staircase reported a trip
that the static comparison contradicted. The first strobe comes 250 ns after EN,
where VPA has only just reached half an LSB (``ldo_start``, 217 ns) and the hold
nodes are still settling from +0.42 V. Fix: the last-bit test programme does not
read the first strobe, strobes the code below the trip again before it drops
FORCE, and keeps the latest comparison of a code. The run then holds 2.07 us of
carrier when the first code is at the trip. The search itself is not affected,
because its first trial is code 32, far above the trip.

**DAC offset.** With VTARGET placed, code 9 gave 108.1 mV at the port against a
target of 108.4 mV (``det_target``), so the typical trip sat on a code edge.
Fix: the bottom resistor of the string went from 4.05 to 3.45 units and the top
from 146 to 144.7 units, which moves the low codes down by half an LSB and keeps
code 63 (code 0 at ff_hot 0.070 V, code 63 at ss_cold 1.006 V, ``dac_ldo``).
Code 9 now gives 103.4 mV and code 10 about 112 mV (``loop_full``, ``loop_lsb``).

**Trip on a code edge again.** With the 85 ohm match and the detector's
low-pass, ``det_target`` at tt gave 107.5 mV at code 11 and 114.5 mV at
code 12 on the extracted core, so the trip at 108.4 mV sat 0.9 mV above
code 11. Fix: none in the DAC. With the 80 ohm match and the final driver,
``det_target`` at tt gives 105.95 mV at code 10 and 113.16 mV at code 11, so
the trip sits 2.5 mV above code 10, a third of a code from its edge, and
VTARGET is placed at 1.33137 V (target 31.36 mV).

**DET_EN stays low at tt when EN rises 20 ps before the capture edge.** The
whole search into the matched port at tt ended at code 0 (32.4 mV, -9.78 dB),
while ss_cold and ff_hot ended at codes 13 and 9. DET_EN stayed low for the
whole run, so neither follower was biased, both hold nodes sat at 73 mV and
CMP_OUT read high at every strobe. The same deck with the detector of the
previous revision and a plain 50 ohm port failed the same way, and with EN
200 ps ahead of the edge DET_EN rose at 10.5 ns. DET_EN was combinational on
the EN input, so the output update was lost when the EN and CLK events reached
the cosimulated logic together. Fix: DET_EN is taken from the captured EN
(``en_q``), so an EN edge ahead of CLK changes no output until that edge, and
the EN sweep of 5.2 shows it rising only at the capture edge. The detector
then starts at the capture edge, which is where the slowest case (EN just
ahead of the edge) started it before, so the first strobe still comes 250 ns
after the detector starts. The whole searches of ``make loads`` were run again
with EN 20 ps ahead of the edge (section 2), and DET_EN rose in every run.

**The planted slow LDO stops the staircase instead of the last bit.**
``make slow_ldo`` applies ``tests/faults/ldo_slow_tail.patch`` to a copy, which
draws the error amplifier's tail as one finger of L = 8 um, and runs
``loop_lsb`` at tt on the schematics. The run took 1258 CPU seconds and ended
without a trip code, because CMP_OUT never flipped within the 3.1 us run, so
the row ``loop_last_bit`` gets no figure and fails. It did not fail through a
wrong last-bit decision. In this LDO the slew of the pass gate and the loop's
crossover both scale with the tail current, so a loop slow enough to leave a
one-LSB step short of the trip 250 ns later also delays the start-up past the
first strobes. Milder slips were tried on the LDO alone at tt, with VREF
stepped by 8 mV through 5 kohm and a 100 ohm load (a deck that was not kept).
The Miller capacitor ten and thirty times larger, the VPA capacitor ten times
larger and a tenth of the reference current still covered 56 to 100 % of the
step in 260 ns, against about 34 % that the trip at tt needs, so none of them
was run in the loop. The planted tail covered 25 %.

**Run time of the drawn core.** With drv_last, pa_nn and ldo simulated from
their extracted netlists, ``det_target`` took 1304 CPU seconds against 533 on
the schematics, and 20 ns of the same deck took 21.7 s against 7.3 s. A whole
search on the extracted core will therefore take well over 15 CPU minutes. On
the schematics the whole search took 1383 to 1747 CPU seconds over the
corners. Fix: ``make extracted`` merges the parallel fingers of Magic's
netlist. The first 400 ns of ``loop_full`` at tt then took 122 CPU seconds on
the extracted core against 129 on the schematics, and the whole searches of
``make loads`` took 973 to 1576 CPU seconds, six at a time on 8 cores. The
whole search stays above 15 CPU minutes. A maximum step of 40 ps instead of
20 ps saved 7 % and a relative tolerance of 2e-3 saved 9 % over the same
400 ns, and Gear integration took 61 % longer, so none was taken.

1.2 LDO and DAC
~~~~~~~~~~~~~~~

**Model bins.** A pfet_01v8 of W = 200 um in one instance and widths between
the kit's bins gave "could not find a valid modelname". Fix: every device uses
a binned width per finger, and the pass device is five copies.

**Error at the lowest codes.** At ff_hot the first amplifier left VPA up to
151 mV high at code 0, because the input pair neared triode with its gates at
35 mV and the pass gate could not rise far enough. Fix: wide nfet_01v8_lvt
diode loads, L = 2 mirrors, and a pass device of L = 0.18, whose leakage at
L = 0.15 needed a gate drive of only 0.25 V with the carrier stopped.

**Weak bias.** pfet_01v8 has about 1 V of threshold at L = 1, so the
resistor bias gave only 10 uA with a 1.26 V source-gate drop. Fix: the bias
and mirror PMOS are pfet_01v8_lvt.

**Light-load phase margin.** Without a nulling resistor the loop had 44 to 54
degrees at light load. An 8.7 kohm resistor left the loop gain flat near 0 dB
above crossover, which gave a slow tail and 50 MHz ringing (``ldo_step`` 187 ns,
``ldo_start`` 297 ns at ss_cold). Fix: 4.6 kohm and a bleeder of 150 uA.

**Start-up at ss_cold.** ``ldo_start`` gave 251.9 ns at ss_cold against 250 ns,
because the pass gate slews about 0.9 V through the Miller capacitor and the loop
then settles at pair gm over that capacitor. Fix: the Miller capacitor went from
3.6 to 3.0 pF (215.8 ns, lowest margin 64.7 degrees at ff_hot, light load).
2.4 pF gave 164.9 ns but only 54.4 degrees, and a larger tail gave 210.4 ns for
20 uA more.

**Loop-gain probe across temperature.** The first ``ldo_loop`` read 180
degrees wrong at ff_hot, because the body resistance that ngspice reports for
the kit resistor omits its temperature coefficient. Fix: the injection spans the
whole upper divider resistor, and the bench reads its resistance from a kit
resistor of the same geometry at the run's corner.

1.3 Detector pair and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Bias spread.** A plain (VDD - Vgs)/R bias moved the sink current by a factor
of 2.2 over the corners. Fix: a threshold-over-resistor reference.

**Offset of 12 mV at the port.** The first pair had about 6 mV sigma at the
VTARGET scale, mostly from a pfet_01v8_lvt mirror in the sink path, and a slope
of only 0.5 mV of VDET per port mV. Fix: the sink copies the threshold reference
with source degeneration and no PMOS mirror, the follower is nfet_01v8_lvt
W = 64, L = 0.5 in weak inversion at the peaks, and the comparator pair is
nfet_01v8 W = 6, L = 2. Five samples at tt and 1.62 V give 1.48 mV sigma at the
VTARGET scale, about 2.3 mV at the port (``det_offset``).

**Ripple against droop.** With ripple about I/(f·C) and droop about 0.6·I/C, no
single hold capacitor met both limits. Fix: the hold is split into two MIM
capacitors with 2 kohm between them, which filters the carrier about 70 times
with a lag of a few nanoseconds (droop 1.04 V/us, ripple 0.04 mV at ss_cold).

**Slow settling after enable.** The follower's start-up charge kicked its gate
up about 70 mV, which recovered through 91 kohm in about 80 ns. Fix: a 2.9 kohm
gate resistor.

**SR latch loading.** A NAND latch loaded the StrongARM outputs unequally with
its state, which gave a 1 mV decision error. Fix: inverters on both outputs
before a NOR latch.

**Hold node charged after DONE.** The follower kept charging the hold node
from VDD with its bias off (1.5 uA). Fix: a PMOS drain switch on DET_EN.

**Timestep and 1 mV decisions.** Decisions on 1 mV came out wrong with a 1 ns
or 0.5 ns maximum step. Fix: ``cmp_resolve`` uses 50 ps and ``det_offset``
100 ps.

**Harmonics read as amplitude.** Whole searches into reflection 0.6 near zero
phase (a resistor above 50 ohm with a series inductor) ended at -2.1 dB at
ss_cold (78.5 mV, code 4), -1.0 dB at tt and -0.8 dB at ff_hot. The series
inductor raises the load impedance at the harmonics, so the port's third
harmonic was 0.39 of the fundamental at 200 ohm and 0.56 at 30 degrees (99.8 ohm
with 6.1 nH), against 0.15 at a matched load, and the follower read the changed
waveform as amplitude. Driven with those harmonics at 100 mV of fundamental, the
detector read 0.73 dB high at 0 degrees and 1.44 dB high at 30 degrees against
the matched waveform. A follower biased 4 or 16 times harder to conduct over
more of the cycle still read 0.57 to 0.65 dB and 1.28 to 1.36 dB, because the
hold capacitor keeps its source still and the exponential law still rectifies.
Fix: a res_high_po resistor between the coupling capacitor and the gate, which
makes a low-pass with the gate capacitance. The replica carries the same
resistor, so the DC levels and the gate leakage stay matched. The table below
gives the options tried, with the PA's harmonics at tt as the input at every
corner. The trip is the sine amplitude that meets the replica at VTARGET =
1.341 V, and only its spread over the corners matters here, because VTARGET is
placed again for the chosen law.

.. list-table::
   :header-rows: 1
   :widths: 22 12 26 20 20

   * - Gate resistor
     - Slope
     - Trip, tt / ss_cold / ff_hot (dB)
     - Reading at 0 deg (dB)
     - Reading at 30 deg (dB)
   * - none
     - 0.57
     - -0.20 / -0.36 / 0.16
     - 0.70 to 0.75
     - 1.41 to 1.47
   * - 100 ohm (W = 5.73, L = 0.5)
     - 0.53
     - 0.11 / 0.05 / 0.39
     - 0.46 to 0.50
     - 0.88 to 0.99
   * - 200 ohm (W = 2.85, L = 0.5)
     - 0.48
     - 0.70 / 0.76 / 0.88
     - 0.24 to 0.30
     - 0.48 to 0.61
   * - 257 ohm (W = 2.85, L = 1), chosen
     - 0.44
     - 1.18 / 1.34 / 1.28
     - 0.16 to 0.23
     - 0.36 to 0.47
   * - 310 ohm (W = 2.85, L = 1.5)
     - 0.40
     - 1.70 / 1.91 / 1.70
     - 0.12 to 0.18
     - 0.29 to 0.38
   * - 390 ohm (W = 1.41, L = 0.5)
     - 0.35
     - 2.40 / 2.72 / 2.30
     - 0.09 to 0.13
     - 0.24 to 0.30
   * - 200 ohm and 0.2 pF MIM at the gate
     - 0.27 to 0.31
     - 3.79 / 5.20 / 3.05
     - 0.05 to 0.11
     - 0.17 to 0.27

The slope is VDET mV per port mV on a sine, which sets the offset referred to
the port. The filter loses more of the fundamental where res and cap are both
high, and this cancels most of the detector's own corner spread, which was
0.52 dB without it. The 257 ohm resistor gives the smallest spread (0.16 dB) and
reads the harmonics 3 to 4 times less, for a port-referred offset about 1.3
times the old one. Larger resistors lose slope faster than they gain rejection,
and a shunt capacitor at the gate spreads the trip by 2 dB over the corners.

1.4 PA chain
~~~~~~~~~~~~

**Non-overlap stage.** A NOR pair never reached full swing in the 205 ps half
period, and a NAND latch alone gave about 70 ps of dead time at ss_cold. Fix:
skewed inverters whose input is matched by a pass gate to the delay of the
input inverter.

**Stalled pull-ups at ss_cold.** Skewed stages with very weak pull-ups rose in
150 ps at ss_cold and PH_LO reached only 1.1 V. Fix: pull-ups set by ratio with
a floor of about 1.4 um.

**BSIM4 fatal error at ff.** nfet_01v8 with W = 7 and nf = 2 stopped ngspice with
"Pclm < 0", because the model bin is picked by total width while the
parameters use the finger width. Fix: the PA chain uses nf = 1 with copies.

**Detuned switch node.** The first match ignored the 0.43 pF of switch
capacitance. Fix: the shunt MIM was cut to the difference.

**No 0 dBm at ss_cold.** Code 63 gave -2.28 dBm at ss_cold (``tuning``). PH_LO
reached only 0.95 V, because its 14 um pull-up could not charge 0.12 pF of gate
in the high phase left after both dead times, so SW came down only to 0.23 V.
Widening the high switch gave 0.02 dB, a wider high-side pull-up and a resistor
in the A_LO pull-up made it worse, and a cross-coupled NOR stage stopped
switching at ss_cold. Fix: a wider low-side chain with the front skew
re-balanced so that the ff_hot dead time stays at least 2 ps (-0.39 dBm), and a
match that presents 70 ohm at SW instead of 90 ohm (0.264 dBm). The 70 ohm match
lowers the VPA for -10 dBm at tt from 0.247 to 0.212 V, which makes a code about
0.58 dB at a matched load and 1.17 dB at the low side of reflection 0.6, and
raises the third harmonic at the port to about -15.5 dBc.

**Unsettled staircase.** Tuning steps of 30 ns left VPA drifting by up to 33 mV.
Fix: 180 ns at code 0, 240 ns at code 48 and 40 ns a code above, with the drift
over the last 15 ns printed for every code (1.1 to 3.0 mV).

**Dead time follows the supply.** The skewed inverters gave 60 ps and 35 ps
of dead time at ss_cold but only 2.2 ps at ff_hot and 0.6 ps at fs, 1.98 V,
70 C (``drv_current`` at the crossed corners). The skew is a share of each
stage's delay, and the delays at 1.62 V are about three times those at
1.98 V, so the spread is set mainly by the supply. Fix: the low-side chain was
widened (PH_LO stage 21 um N and 42 um P, B_LO stage 4.3 um N and 9 um P) and
the front stage rebalanced (A_HI 6 um N and 5.6 um P, A_LO 5.4 um N and 4 um
P, pass gate 1.65 um), which gives at least 3.7 ps at every process corner at
both supply and both temperature ends on the extracted driver (``drv_current``,
``make crossed``), and 13 ps and 31 ps at ss_cold at the VPA of code 63. On the schematic, tune_high at ss_cold rose
from 0.267 to 1.375 dBm into the 70 ohm match (``tuning``).

**Low side stalled once drawn.** A first repair of the driver (PH_LO stage
14 um N, front A_LO pull-up 2.8 um) gave 1.261 dBm at ss_cold on the
schematic, but with the drawn driver and switches PH_LO never rose above
0.22 V at ss_cold, and code 63 gave -5.57 dBm (``tuning``, extracted core).
The wiring of the drawn cells adds about 16 fF on B_LO, 22 fF on B_HI and 5 fF
on A_LO. With so little added load the weak A_LO pull-up no longer finished its
edge in the half period, and the narrowed pulse was lost in the next stage.
The first driver of the loop stalled the same way with slightly larger loads
(25 fF on the B nodes, 8 fF on the A nodes). Fix: the
search for the driver sizes was run again with the extracted loads on those
nodes, and the A_LO pull-up went to 4 um. A candidate with that pull-up still
switched with 1.5 times those loads.

**Match impedance.** The match was moved back toward the specification's
100 ohm once the drive was repaired. The table below gives tune_high at
ss_cold for each attempt (``tuning``, ss_cold). The high switch cannot pull SW
above about 0.85 V at ss_cold with 1.62 V of gate drive (``pa_switch``: 37 ohm
at VPA = 0.9 V), so the power at code 63 falls with the impedance.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Impedance at SW
     - Netlist
     - tune_high (dBm)
   * - 100 ohm
     - schematic, first driver repair
     - 0.043
   * - 90 ohm
     - schematic, first driver repair
     - 0.414
   * - 85 ohm
     - schematic, first driver repair
     - 0.609
   * - 85 ohm
     - extracted core, final driver (PA chain at VPA = 1.006 V)
     - 0.458
   * - 80 ohm
     - extracted core, final driver
     - 0.642
   * - 70 ohm
     - schematic, final driver
     - 1.375

80 ohm was the highest impedance that kept tune_high 0.5 dB above its limit on
the extracted core, with 50 ohm alone on the port. It was lowered to 71 ohm
once the port carried the detector and the wire loads (next entry).

**No 0 dBm at slow devices and 70 C.** With the port loaded as on the chip
(envdet with EN high and DET_EN low, 25 fF on SW, 15 fF on RFOUT), no code
reached 0 dBm at ss, 1.62 V and 70 C. ``efficiency`` gave at best -0.052 dBm
at code 63 and so no drain efficiency, and ``tuning`` gave -0.031 dBm at code
63 there and 0.406 dBm at ss_cold (0.524 dBm with 50 ohm alone). Two causes
add. The high switch's gate drive ends the high phase early at ss, and heat
shortens it further (in the side runs below, the port's second harmonic is
-15 dBc at 70 C against -17 dBc at 0 C). The detector's hold node is grounded
while EN is low, so with DET_EN low its follower stays fully on and its gate
capacitance loads the port through the gate low-pass. Side runs of the PA
chain from an ideal VPA of 1.0 V at ss, 1.62 V, 70 C (40 ns, 2 ps step, not
committed) gave 0.007 dBm and 58.8 % drain efficiency loaded against
0.146 dBm and 65.4 % with 50 ohm alone, and no loss when EN was high from the
start, so that the hold node was never grounded.

The driver was tried first, in the same side runs and in ``drv_overlap`` at
ff_hot, 0 C, 1.62 V and VPA 0.21 V with the finger counts changed in the
extracted netlist. Each attempt moved the fall of PH_HI, which sets both the
high phase at ss and the overlap of the switches at ff, so each was left out.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Side run at ss, 70 C, VPA 1.0 V (dBm)
     - switch_overlap (ps)
     - Taken
   * - none
     - 0.007
     - 29.9
     -
   * - PH_HI pull-up 18 to 22 fingers (drawn and extracted: 47.6 ps)
     - 0.451
     - 46.5
     - no
   * - PH_HI pull-up 18 to 20 fingers
     - 0.267
     - 38.5
     - no
   * - PH_HI pull-up 22 fingers, B_HI pull-up 14 to 17 um
     - -1.233
     - 12.7
     - no
   * - match 2.5 nH, shunt MIM 6.85 to 3 um
     - 0.359
     - 30.1
     - yes

Fix: the match's inductor went from 2.86 to 2.5 nH and its shunt MIM from 6.85
to 3 um, which now mostly makes up the 25 fF of wire on SW. The match presents
71 ohm at SW with 50 ohm alone on the port (AC run of the series arm). Among
the candidates that keep a shunt MIM (2.4 nH with 6.85 um, 2.5 nH with 4.5 or
3 um), this one gave the most at code 63 (+0.35 dB) for the least rise at tt
and VPA 0.24 V (+0.45 dB, against +0.51 dB for 2.4 nH). The driver is
unchanged. ``tuning`` now gives 0.306 dBm at code 63 at ss, 70 C and 0.776 dBm
at ss_cold, tune_low -19.569 dBm, and ``efficiency`` 62.92 % at 0 dBm at ss,
70 C. The dead times are 12.71 and 4.06 ps at ff_hot, 0 C, 1.62 V
(``drv_current``). ``det_target`` at tt gives VTARGET 1.3312 V on the new
match, 0.17 mV below the 1.33137 V in use, which moves the trip by 0.03 dB of
port amplitude, so VTARGET was kept.

In the sign-off of ``signoff/igulo.toml`` on commit 7986842 every row that
held before still holds, and the own row ``drain_eff_slow_hot`` reads
62.92 %. Drain efficiency at 0 dBm reads 68.07 % at ss_cold and 75.45 % at tt
on the loaded port, against 73.34 % and 81.28 % with 50 ohm alone on the 80 ohm
match. The whole search at tt ends at code 9 (103.97 mV) instead of code 10,
and the stretch calibration reaches 0.887 dB at ff_hot (0.922 dB before). ``make gate_res`` on
the same commit gives tune_high 0.869 dBm at ss_cold with the drawn gate
resistance added and 0.776 dBm without.


1.5 Drawn core
~~~~~~~~~~~~~~

**Deep n-well diodes.** On a one-transistor piece, Magic extracted the p-well
to deep n-well and deep n-well to substrate junctions of the high switch as
plain capacitors (about 0.12 fF/um2, no sidewall) and no diode, so LVS failed
on the schematic's pw2dn and ps2dn diodes. Fix: the diodes were removed from
pa_nn's schematic, and VDD stays a port that biases the well. The extraction
carries about 40 fF less on SW than the kit's diode model would give.

**Layout rules met while drawing.** Via1 on the 0.23 um source and drain
strips of the generated devices broke the via enclosure rules (via.5a, m2.5),
which wider pads and via rows along the strips cleared. Other first cuts broke
met1.3b, met2.3b, capm.11 and metal1 area rules, and one shorted VPA to VSS
because the MIM generator puts a via3 and metal4 pad on each unit's lower plate
whatever ``bconnect`` says. The decoupling strap is on metal5 for that reason.

**Divider resistors.** Drawn in four segments, the upper divider resistor
measured about 5.7 % more than the one-segment kit resistor that ``ldo_loop``
uses to set its injection, and the loop gain came out with the wrong sign.
Fix: every LDO resistor is one straight segment, so the two divider resistors
sit side by side between dummies and are not finely interdigitated.

**Run time of the extracted core.** Magic extracts each finger as its own
device, so the LDO came out as 206 devices and the switches as 36, and
``tuning`` at ss_cold did not finish in 30 minutes. Fix: ``make extracted``
writes Magic's netlist with fingers that share every net and size merged into
one device (mult and m set, every wiring capacitor kept), which brought the LDO
to 23 devices and ``tuning`` back to about 7 CPU minutes.

**Whole search over 15 CPU minutes.** With the extracted core, ``loop_full`` at
tt took 1210 CPU seconds. The first loop's deck, built from its own commit,
took 41 s here for its first 100 ns against 27 s when it was first measured,
and the present deck took 49 s, so most of the rise is the host and the rest
the design. It was not brought back under 15 minutes.

**LDO tail at the strobe.** ``ldo_tail`` steps the code from 16 to 8 with the
carrier on and reads the carrier-period mean of VPA. On the extracted LDO at tt
VPA is 0.51 mV from its final value 150 ns after the step, 0.036 mV at the
strobe 250 ns after it, and moves 0.028 mV in the last 20 ns, while VREF has
settled to 0.4 uV. The slow part decays with about 50 ns, which fits the
pole-zero pair of the nulling resistor and the Miller capacitor. The same step
with VREF from an ideal source (run once on the schematic LDO, not kept) left
0.07 mV at the strobe against 0.09 mV with the DAC, so the DAC does not cause
it. At 0.002 LSB it costs no row, so nothing was changed.

1.6 Loop model
~~~~~~~~~~~~~~

**Port too low behind a stiff VPA.** The first PA-chain runs of
``model/model_params.py`` fed VPA through 1 ohm from the bench source. At tt
into 50 ohm they gave 458 mV of port fundamental per volt of VPA, against
467 mV per volt behind the extracted LDO at code 10 (106.5 mV at 0.2279 V,
300 ns after start), and the model ended 0.23 dB below ``det_target`` at the
same code. The detector's start-up was ruled out, because the same run with
DET_EN low gave the same port. Fix: VPA comes through 10 ohm onto a copy of
the LDO's decoupling capacitor (19 MIM units of 30 by 30 um), so the capacitor
carries the carrier current as it does behind the pass device. 10, 20 and
50 ohm gave 468, 467 and 467 mV per volt.

**Block runs of a deck bench.** ``loop_full`` was a deck with a post script.
signoff sets $SIGNOFF_HEADER for a post script but writes the header file only
for a command bench, so the post script could not simulate blocks at the run's
corner. Fix: ``loop_full`` is a command bench. ``benches/loop/loop_full.py`` runs
``benches/loop/loop_full.spice`` on the bench's header and cells, with any parameter
that the header sets (vdd, or a load given by ``--at``) taken out of the deck,
and runs the model's block runs beside it.

**Detector law unsettled at ss_cold.** The first ``model_loads`` run at
ss_cold stopped because a detector level moved 0.28 mV between the last two
20 ns windows of its 250 ns run. Both followers overshoot out of their
start-up and settle with about 30 ns at ss_cold, VREP too (0.10 mV in the last
20 ns). Fix: every detector run carries a replica and the law is read as VDET
less VREP, which moved at most 0.06 mV in the last 20 ns of 260 ns at the
levels near the trip (0.21 mV at the far level, which only sets how far VDET
has to droop after the first trials).

**DAC and LDO run time.** The staircase of all 64 codes on two loaded copies
of the DAC and LDO took 142 s with a largest step of 1 ns (one thread), which
with the 33 detector runs put ``model_loads`` near its 10-minute aim. A largest
step of 2 ns gave 54 CPU seconds and the same VPA at every code read within
0.01 mV, and one DAC feeding both LDOs brought it to 22 to 40 s.


2. Calibration budget over loads
--------------------------------

The table below gives the terms of the specification's row 1 (loads of
reflection up to 0.6, every corner) as measured with the gate low-pass. The
harmonic term is the detector's reading of the PA's port harmonics at tt
against the matched waveform, over the three corners (``det_loads`` and the
option table in 1.3). The trip is placed 0.7 dB above 100 mV and the search
keeps the code below it, so quantization is one-sided.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term
     - Low side (dB)
     - High side (dB)
   * - trip placement at tt, matched
     - 0.70
     - 0.70
   * - detector response over the corners
     - -0.10
     - 0.06
   * - harmonics, reflection 0.6 at 0 and 30 degrees
     - -0.47
     - 0
   * - quantization, one code at the lowest VPA
     - -1.2
     - 0
   * - worst sum, limit -2 to 2
     - -1.07
     - 0.76

The table below gives the nine whole searches of ``make loads`` on the
present design (71 ohm match, VTARGET = 1.33137 V, commit 7986842), with
drv_last, pa_nn and ldo simulated from their extracted netlists. Every search
ends within 0.07 to 0.76 dB of 100 mV and at the model's code, so all nine
meet the 2 dB of row 1 and the 1 dB of its stretch row. On the 80 ohm match
the same nine ended within -0.19 to +0.76 dB. The first run of the same
target, on the 85 ohm revision with the core from its schematics and VTARGET =
1.3307 V, ended within 0.29 to 0.69 dB except the matched run at tt, which the
DET_EN race of 1.1 left at code 0 (-9.78 dB).

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 16 16 16

   * - Load
     - Corner
     - Final code
     - Port (mV)
     - Error (dB)
     - CPU (s)
   * - matched
     - tt
     - 9
     - 103.97
     - 0.338
     - 698
   * - matched
     - ss_cold
     - 11
     - 103.28
     - 0.280
     - 612
   * - matched
     - ff_hot
     - 8
     - 109.10
     - 0.757
     - 805
   * - 0.6 at 0 deg
     - tt
     - 6
     - 105.11
     - 0.433
     - 643
   * - 0.6 at 0 deg
     - ss_cold
     - 7
     - 100.86
     - 0.074
     - 583
   * - 0.6 at 0 deg
     - ff_hot
     - 5
     - 108.23
     - 0.687
     - 628
   * - 0.6 at 30 deg
     - tt
     - 7
     - 101.40
     - 0.121
     - 745
   * - 0.6 at 30 deg
     - ss_cold
     - 9
     - 103.50
     - 0.298
     - 535
   * - 0.6 at 30 deg
     - ff_hot
     - 6
     - 105.09
     - 0.431
     - 670

3. Offsets under mismatch
-------------------------

``det_offset`` was run once with 40 fixed-seed mismatch samples at tt and
1.62 V. It ramps VTARGET through the trip with the detector's gate at VCM and
reads the offsets at the VTARGET scale. The table below refers them to the port
with the slopes that ``det_target`` gives at tt (0.448 mV of VDET and 0.876 mV
of VREP for each port and VTARGET mV), a factor of 1.96.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Offset
     - Mean (mV, VTARGET)
     - Sigma (mV, VTARGET)
     - Sigma at the port (mV)
   * - detector and replica followers
     - 0.47
     - 1.47
     - 2.9
   * - comparator
     - -0.01
     - 1.55
     - 3.0
   * - whole pair and comparator
     - 0.48
     - 2.18
     - 4.3

The comparator's row was read at the comparator's input and not at the
VTARGET scale, so its factor to the port is 2.23 and not 1.96 (3.5 mV sigma at
the port rather than 3.0, section 9.9). The whole offset is 4.3 mV sigma at
the port against the plan's budget of 4 mV, because
the gate low-pass lowers the detector's slope from 0.57 to 0.45. At 100 mV two
sigma is about 0.7 dB, inside the 1.5 dB of the specification's row 5 together
with the quantization. The model of row 5 takes its offsets from block runs of
its own (section 8).

``loop_lsb`` was run once outside CI under its 5 mismatch samples at ss_cold
and 1.62 V on the extracted core. Every sample decided bit 0 as its static
comparison did (0 wrong decisions). The trip code was 13 or 14, and the port
at the final code lay between 106.5 and 114.5 mV (3.2 mV sigma), against
107.25 mV without mismatch.


4. Crossed corners
------------------

``make crossed`` runs each block's shortest testbench once at the locked
corners and at the crossings of ``benches/crossed.toml``: slow devices at 70 C
(ss_hot) and at 1.98 V (ss_hv), fast devices at 1.62 V (ff_lv) and at 0 C
(ff_cold), resistors and capacitors low against slow devices (ss_rc_low) and
high against fast ones (ff_rc_high), and sf and fs at both supply and both
temperature ends. The names give the process, then lv or hv for 1.62 or 1.98 V
and cold or hot for 0 or 70 C. Every run used the extracted core except where
marked. The table below gives the figures that decide each block.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 10 10 12 9 10 12

   * - Corner
     - Dead time lh / hl (ps)
     - Ron at VPA 0.9 V (ohm)
     - LDO phase margin (deg)
     - LDO start (ns)
     - Step error (LSB)
     - Code 63 (V)
     - Detector droop (V/us)
     - 1 mV resolve (ns, wrong)
   * - tt
     - 24.5 / 10.0
     - 8.1
     - 63.6
     - 159.9
     - -0.025..0.003
     - 1.120
     - 0.96
     - 1.91 (0)
   * - ss_cold
     - 19.1 / 13.4
     - 37.0
     - 66.8
     - 230.5
     - -0.0234..0.0026
     - 1.006
     - 0.82
     - 3.72 (0)
   * - ff_hot
     - 29.6 / 7.5
     - 5.3
     - 60.4
     - 116.6
     - -0.046..0.0052
     - 1.235
     - 1.10
     - 1.20 (0)
   * - ss_hot
     - 33.5 / 28.9
     - 32.4
     - 64.0
     - 174.2 (a)
     - -0.0319..0.0037
     - 0.998
     - 0.65
     - 2.15 (0)
   * - ss_hv
     - 25.1 / 9.1
     - 5.4
     - 67.1
     - 181.5
     - -0.018..0.0021
     - 1.234
     - 0.84
     - 3.37 (0)
   * - ff_lv
     - 22.9 / 8.7
     - 16.3
     - 59.5
     - 144.9
     - -0.0555..0.0055
     - 1.007
     - 1.06
     - 1.29 (0)
   * - ff_cold
     - 25.6 / 11.2
     - 4.2
     - 59.9
     - 112.4
     - -0.0216..0.0026
     - 1.246
     - 1.36
     - 1.61 (0)
   * - ss_rc_low
     - 18.9 / 13.5
     - 37.0
     - 61.0
     - 146.4
     - -0.0234..0.0026
     - 1.017
     - 1.40
     - 4.15 (0)
   * - ff_rc_high
     - 29.7 / 7.4
     - 5.3
     - 65.5
     - 183.5 (a)
     - -0.0392..0.0041
     - 1.221
     - 0.62
     - 1.14 (0)
   * - sf_lv_cold
     - 19.0 / 3.7
     - 14.3
     - 62.0
     - 185.5 (a)
     - -0.0227..0.0026
     - 1.010
     - 1.00
     - 1.78 (0)
   * - sf_lv_hot
     - 28.6 / 13.0
     - 16.0
     - 59.4
     - 195.1 (a)
     - -0.0289..0.0035
     - 1.002
     - 0.80
     - 1.38 (0)
   * - sf_hv_cold
     - 28.9 / 6.6
     - 4.3
     - 63.7
     - 155.8 (a)
     - -0.0176..0.002
     - 1.238
     - 1.03
     - 1.51 (0)
   * - sf_hv_hot
     - 33.1 / 10.4
     - 5.6
     - 62.1
     - 157.9 (a)
     - -0.0234..0.0031
     - 1.227
     - 0.83
     - 1.17 (0)
   * - fs_lv_cold
     - 17.5 / 14.4
     - 45.5
     - 66.1
     - 170.8 (a)
     - -0.0388..0.0029
     - 1.007
     - 1.04
     - 4.40 (0)
   * - fs_lv_hot
     - 26.3 / 21.6
     - 36.9
     - 66.0
     - 188.0 (a)
     - -0.0891..0.008
     - 0.998
     - 0.84
     - 2.20 (0)
   * - fs_hv_cold
     - 24.6 / 9.4
     - 5.3
     - 64.3
     - 136.6 (a)
     - -0.028..0.0028
     - 1.236
     - 1.07
     - 4.06 (0)
   * - fs_hv_hot
     - 28.1 / 11.8
     - 6.7
     - 65.9
     - 148.6 (a)
     - -0.0708..0.0067
     - 1.224
     - 0.87
     - 2.02 (0)

(a) From the first run of ``make crossed``, before the final driver and with
the 85 ohm match. The later run lost these corners to a time-out while the
machine was loaded, and they were not repeated.

(b) The first run gave no droop at ff_rc_high, because the strobe's kickback
(9.8 mV) had not recovered to within 5 % of the step by the time the amplitude
fell, 50 ns after the strobe, and the droop was timed from the level settled
before the strobe. Fix: the droop is timed from the level that the hold node
has when the amplitude falls. The droop column comes from that run at every
corner (``det_response`` through ``benches/crossed.toml``, extracted core not
involved).

Every block keeps working at every crossing, and no specification row fails
there. The dead time is positive everywhere (at least 3.7 ps, sf at 1.62 V and
0 C), the LDO keeps at least 59.4 degrees of phase margin and starts within
231 ns, the DAC's step error stays within 0.09 LSB, and the comparator resolves
1 mV within 4.4 ns with no wrong decision. Three of the plan's budget lines
are missed at crossings. Code 63 gives 0.998 V at ss_hot and fs_lv_hot,
against 1.00 V at 1.62 V (tune_high is set at ss_cold, where it gives
1.006 V). The detector's droop falls to 0.62 V/us at ff_rc_high, 0.65 V/us at
ss_hot and 0.80 to 0.87 V/us at the hot sf and fs corners, against 1 V/us, and
it is 0.82 V/us at ss_cold and 0.96 V/us at tt too. It was not raised, because
no decision suffers from it: ``loop_lsb`` makes no wrong last-bit decision at
any locked corner or mismatch sample, and every whole search of ``make loads``
ends within 0.8 dB. Hold capacitors shrunk from 35 to 30 um gave 1.07, 1.27
and 1.45 V/us at ss_cold, tt and ff_hot in a side run, but would have needed
VTARGET and every whole search again. The high switch's resistance at VPA = 0.9 V
reaches 45.5 ohm at fs_lv_cold. The crossings of supply and temperature at
each locked process corner are held as the project's own rows of
``signoff/igulo.toml`` (``dead_time_lh``, ``dead_time_hl``,
``ldo_phase_margin_crossed`` and ``ldo_start_slow_hot``). Process and
resistor-capacitor crossings cannot be held there, as its corners are locked.

5. Search logic
---------------

The search logic (``rtl/igulo_sar.sv``) is checked in Icarus by a
self-checking testbench around the real-number model and by a reset test, and
it is placed and routed by the kit's stock OpenROAD flow. Each figure below was
printed by ``signoff sim signoff/igulo.toml BENCH --corner tt``, where BENCH is
``logic_bench``, ``logic_reset`` or ``logic_flow`` (``make logic`` and
``make logic_flow`` run the same). These benches have no process corner.

5.1 Testbench around the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/logic/logic_bench.sv`` drives ``model/igulo_loop.sv``, which holds the RTL
itself, with a 2 MHz clock. It runs once on each of two plants in
``tests/cases/``, written by ``tests/cases/logic_params.py``. In the linear
plant one code is 12.8 mV at VDET. The bent plant has a comparator offset of
-4 mV and steps of 1.8 mV at the lowest codes. Both settle well inside the
250 ns before a strobe, so the result of a search depends on the logic alone.
The trip is placed on a code by setting the model's ``vrep_v`` halfway between
the settled VDET of that code and of the next one. Every search is followed
edge by edge against the ideal successive-approximation sequence. DONE must
rise exactly six edges after the edge that loads the start state (3.0 us after
the capture edge), and DET_EN must change exactly twice in a packet.

The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checked
   * - every code
     - 64 searches from EN, one ending on each code
   * - forced code
     - CODE follows FORCE_CODE over a rising staircase and 64 scattered codes,
       CMP_OUT at every strobe equals the comparison at that code, and the
       search restarts from code 32 when FORCE falls with EN high (trips at
       codes 0, 37 and 63)
   * - LSB_ONLY
     - bit 0 alone is decided on FORCE_CODE[5:1], kept and cleared, with DONE
       one edge after the start, both from FORCE falling and from EN
   * - interrupted search
     - RST_N low or EN low after three decisions clears CODE, DONE and DET_EN
       at once, and the next search ends on its code
   * - second packet
     - with CLK stopped while EN is low, no output moves until CLK returns,
       and the search then starts at its first edge
   * - EN against CLK
     - EN rises from 50 ps before to 50 ps after a rising edge in 1 ps steps,
       and over the whole period in 5 ns steps

``logic_bench`` printed ``failures = 0`` (none on either plant). The planted
fault ``tests/faults/logic_keep_clear.patch`` exchanges keep and clear for
bit 0, so every search ends one code off. Applied to a copy of the project and
run with ``bash benches/logic/logic_bench.sh``, it gave 1686 failures (843 on each
plant).

5.2 EN against CLK
~~~~~~~~~~~~~~~~~~

In each of the 202 EN positions of the sweep the capture edge was the first
rising edge after EN, DET_EN rose at that edge and fell with DONE, and the
search ended on its code. With EN exactly on the edge Icarus captured it at
that edge, and either edge is accepted there. RTL has no setup window, so the
sweep shows the order of events in the logic and not the capture flop's
metastability on silicon. The revision before DET_EN was taken from en_q, with
DET_EN combinational on EN, gave 2811 failures on the linear plant, among them
DET_EN rising with EN between edges.

The clear of the pins reaches en_q alone, and en_q clears the rest of the
search state, so the state leaves its clear just after the edge that sets
en_q. A search from EN with LSB_ONLY high therefore loads its start code at
the next edge and ends one period later than a search from FORCE would after
its load. ``logic_bench`` releases the clear across a CLK edge with each
cleared flop late and early, in 123 cases, and every case ends on its code
within one period of the unsplit search (section 9.6).

5.3 Reset test
~~~~~~~~~~~~~~

``benches/logic/logic_reset.sv`` holds two copies of igulo_sar, one with FORCE_CODE,
LSB_ONLY and CMP at their reset levels (low) and one with them unknown. RST_N,
EN, FORCE and CLK start unknown and are driven low with the clock stopped, so
the asynchronous clear alone must set the outputs. The outputs are read then,
after every clock edge for four periods in reset, and for four more periods
with RST_N released and EN low, 18 times in all. ``logic_reset`` printed
``unknown_outputs = 0``. Two altered copies of the RTL were run against it by
hand: one with a synchronous clear and one whose DONE depended on CMP each
gave 18 unknown outputs.

5.4 Place and route
~~~~~~~~~~~~~~~~~~~

``flow/run.sh`` runs the stock OpenROAD-flow-scripts in ``$FLOW_HOME`` on the
sky130hd platform with ``flow/config.mk`` and ``flow/igulo_sar.sdc``, in a work
folder under ``build/`` (or ``$SIGNOFF_DIR``). It then runs the flow's KLayout
DRC target with a copy of the kit's deck set to one thread. Synthesis reads the
RTL through read_slang. Timing is repaired at the slow and fast corners
together, after clock tree synthesis, once the SDC has been read again with
the tree built (``flow/post_cts.tcl``). After the final report,
``flow/corner_slack.tcl`` writes the worst setup and hold slack at each corner
with the extracted parasitics loaded. ``meas/flow_report.py`` reads the
figures from the reports, and a missing report fails the run.

The constraints are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Value
   * - CLK period
     - 500 ns
   * - clock uncertainty
     - 0.5 ns setup, 0.1 ns hold
   * - derate, cells and nets
     - 0.95 early, 1.05 late
   * - slow corner
     - sky130_fd_sc_hd ss, -40 C, 1.60 V
   * - fast corner
     - sky130_fd_sc_hd ff, -40 C, 1.95 V
   * - FORCE, FORCE_CODE, LSB_ONLY, and every output
     - 0 to 100 ns from the rising edge
   * - CMP
     - 0 to 20 ns after the falling edge
   * - EN and RST_N to en_q's clear pin
     - at most 10 ns, no removal check
   * - en_q to the other flops' clear pins
     - recovery and removal checked
   * - hold repair margin
     - 0.2 ns

The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - worst setup slack (ns)
     - 8.573
     - 9.531
   * - worst hold slack (ns)
     - 0.845
     - 0.201

The worst setup slack is that of the 10 ns bound on the clear from EN. The
worst path of the clock itself (CMP to bit 4 of the code) has 227.3 ns. The
flow reported no violation of any kind (``violations = 0``), counting routing
DRC, antennas, KLayout DRC, slew, capacitance and fanout. The routed block
holds 160 standard cells (54 taps, 15 flops and 29 buffers added for timing)
with 1135 um2 of cell area, in a core of 69 by 69 um.

6. Loop model
-------------

``model/igulo_loop.sv`` is a real-number model of the search. It contains the
search logic ``rtl/igulo_sar.sv`` itself, steps the analog blocks every 1 ns,
and reads its parameters from the file given as ``+params=FILE``.
``model/model_params.py`` writes one such file for each port load from block
runs at the run's corner, through the bench's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so drv_last, pa_nn and ldo are simulated from their
extracted netlists. ``model/model_search.sv`` runs one search in Icarus with
EN rising 10 ps after a rising CLK edge, the latest phase for the capture.

6.1 Equations
~~~~~~~~~~~~~

VPA approaches the settled value of the code, V(code), as the sum of a fast
and a slow first-order term, and the sum is scaled by a first-order start-up
term w that begins a dead time after EN rises:

.. math::

   \mathrm{VPA} = w \left[(1 - s)\, v_f + s\, v_t\right], \quad
   \tau_f \dot v_f = V(\mathrm{code}) - v_f, \quad
   \tau_t \dot v_t = V(\mathrm{code}) - v_t, \quad
   \tau_w \dot w = 1 - w

The port fundamental is a piecewise-linear function of VPA at the load, and
the settled VDET a piecewise-linear function of the port fundamental at that
load. Beyond either end of its table each function holds its end value. VDET rises toward its settled value with the attack time constant and
falls at the droop rate until it reaches it. VREP approaches its settled value
with the attack time constant. Both hold nodes are at ground while DET_EN is
low. On each falling CLK edge with CMP_EN high the comparator decides
VDET + offset > VREP. The trip amplitude is the port fundamental at which the
settled VDET plus the offset equals VREP.

6.2 Parameters
~~~~~~~~~~~~~~

The table below gives the block run and the reading behind each parameter. The
loads are the physical networks of ``benches/loop/loop_full.spice``, a resistor with
a series inductor, or with a series capacitor past 180 degrees.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Parameter
     - Block run
     - Reading
   * - ``vpa_final``
     - dac6 and ldo in a transient, every code held 250 ns in rising order,
       one DAC feeding three LDOs loaded by 400 ohm, 100 ohm and 2 kohm
     - VPA 250 ns after each code change, interpolated piecewise in load
       conductance to the PA's current over VPA at that code's own VPA (the
       PA-chain levels, iterated four times)
   * - ``tau_fast_ns``, ``tau_tail_ns``, ``tail_share``
     - the same run, code 32 to 48
     - least-squares fit of two exponentials over the 250 ns after the step
   * - ``tau_start_ns``, ``start_delay_ns``
     - the same run, EN rising at code 32
     - the start-up dead time and constant that, with the step's terms, best
       fit VPA over the 490 ns after EN
   * - ``port_vpa``, ``port_mv``
     - drv_front, drv_last, pa_nn and match into the load with envdet on the
       port, VPA from 13 levels a factor of 1.3 apart from 0.06 V, 3 ns
       each, through 10 ohm onto a copy of the LDO's decoupling
     - carrier means of VPA and the port fundamental over the last three
       cycles of each level
   * - ``det_port_mv``, ``det_v``
     - envdet alone with VCM through 10 kohm, driven through 1 ohm by the port
       waveform of a level rebuilt from its mean and 9 harmonics, beside a
       replica, for 260 ns from DET_EN
     - VDET less VREP over the last 20 ns, added to ``vrep_v``; it must move
       less than 0.1 mV against the 20 ns before (1 mV at the far level).
       Levels from the last below 0.93 to the first above 1.07 times 108.4 mV,
       and the one nearest 330 mV
   * - ``tau_attack_ns``, ``droop_v_per_us``
     - envdet alone on the matched waveform nearest 108.4 mV, scaled from 0.6
       to 1.4 at 300 ns and back at 600 ns
     - 63 % time of the rise, and the slope from 95 to 75 % of the fall
   * - ``vrep_v``
     - replica with VTARGET through 10 kohm from
       ``benches/detect/detector_levels.spice``, in the matched detector run
     - VREP over the last 20 ns, which must move less than 0.2 mV
   * - ``offset_v``
     - none
     - zero at the nominal corner

The follower pair's systematic offset is carried by reading VDET and VREP
from their own cells. The comparator's nominal offset is taken as zero, as
``det_offset`` gives a mean of -0.01 mV at the VTARGET scale under mismatch.

6.3 Figures
~~~~~~~~~~~

The table below gives the figures of ``model_loads`` at each corner, each from
one run of ``signoff sim signoff/igulo.toml model_loads --corner CORNER`` with
``MODEL_JOBS=1``, beside other runs on a host with a load average of 8 to 9
on 8 cores. The loads are the matched port, reflection 0.3 every 45 degrees and
reflection 0.6 every 15 degrees. The column "one step below the trip" is the
lowest amplitude that the quantization alone can leave at a load, which is the
trip scaled by the ratio of the final code's amplitude to the next code's, at
the worst load.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 12 10 16 8 8

   * - Corner
     - Lowest error (dB)
     - Highest error (dB)
     - Trip (mV)
     - Final codes
     - One step below the trip (dB)
     - Search (us)
     - CPU (s)
   * - tt
     - -0.113 (0.6 at 330 deg)
     - 0.737 (0.3 at 270 deg)
     - 107.3 to 109.1
     - 3 to 31
     - -0.39 (0.6 at 285 deg)
     - 3.5
     - 483
   * - ss_cold
     - -0.142 (0.6 at 300 deg)
     - 0.560 (0.3 at 315 deg)
     - 105.3 to 107.8
     - 4 to 34
     - -0.40 (0.6 at 300 deg)
     - 3.5
     - 527
   * - ff_hot
     - 0.043 (0.6 at 15 deg)
     - 0.925 (0.6 at 255 deg)
     - 109.4 to 111.6
     - 2 to 28
     - -0.30 (0.6 at 300 deg)
     - 3.5
     - 448

Every load meets the specification's 2 dB and the stretch row's 1 dB at every
corner. The search ends 3.5 us after EN at every load, because EN rises just
after a rising edge and the capture waits a whole period. Most of the CPU time
is the detector runs (368, 425 and 329 s), and the rest the PA chain (67 to
77 s) and the DAC and LDO (22 to 40 s).

``signoff sim signoff/igulo.toml loop_full --corner tt`` runs the whole
transistor search into the matched port and the model from its own block runs
beside it. The transistors ended at code 10 with 106.97 mV, and the model at
code 10 with 105.67 mV, so ``model_error_db`` is -0.106 dB. The model's trip at
tt into the matched port is 108.79 mV, 0.4 mV above the 108.4 mV at which
VTARGET was placed (``det_target``). The block runs took 52 CPU seconds of
ngspice beside 1378 s for the whole search.

The table below sets the model figures of these ``model_loads`` runs beside
the nine whole transistor searches of ``make loads`` in section 2, at the same
loads and corners. The transistor searches start with EN 20 ps ahead of the
capture edge and the model with EN just after a rising edge. The phase matters
only for the first decision, at code 32, which is far from the trip at these
loads. Eight of the nine end at the same code,
within 0.16 dB of the transistors. At reflection 0.6 and 30 degrees at tt the
model keeps code 8, whose 106.53 mV lies 1.0 mV below its trip there, while
the transistors rejected it and ended at code 7. The model's code 7 gives
97.96 mV against the transistors' 97.89 mV, so the difference lies in the
detector's reading. The envdet on the port in the PA-chain run is still in
its start-up there, and its input current changes the port's harmonics at
this load. One run of the same blocks at tt with DET_EN held low in the
PA-chain run (outside the bench) gave a third harmonic of 0.34 of the
fundamental instead of 0.30 and a fifth of 0.20 instead of 0.14, and moved the
trip there from 107.54 to 106.79 mV, which would still keep code 8. The
loading of a settled detector was not modelled further.

.. list-table::
   :header-rows: 1
   :widths: 24 14 20 20 22

   * - Load
     - Corner
     - Transistor code (mV)
     - Model code (mV)
     - Model trip (mV)
   * - matched
     - tt
     - 10 (106.97)
     - 10 (105.67)
     - 108.79
   * - matched
     - ss_cold
     - 12 (106.63)
     - 12 (104.76)
     - 107.17
   * - matched
     - ff_hot
     - 8 (105.00)
     - 8 (104.46)
     - 111.64
   * - 0.6 at 0 deg
     - tt
     - 6 (105.41)
     - 6 (103.98)
     - 108.60
   * - 0.6 at 0 deg
     - ss_cold
     - 7 (99.85)
     - 7 (100.18)
     - 107.60
   * - 0.6 at 0 deg
     - ff_hot
     - 5 (109.17)
     - 5 (108.58)
     - 110.34
   * - 0.6 at 30 deg
     - tt
     - 7 (97.89)
     - 8 (106.53)
     - 107.54
   * - 0.6 at 30 deg
     - ss_cold
     - 9 (101.25)
     - 9 (100.71)
     - 106.33
   * - 0.6 at 30 deg
     - ff_hot
     - 6 (103.46)
     - 6 (102.84)
     - 109.38

7. Noise estimates
------------------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient. The figures in this section are therefore estimates from .noise at
an operating point of each block, and not a periodic noise analysis of the
clocked circuit. ``make noise`` runs ``benches/detect/noise.spice`` at tt, ss_cold and
ff_hot on the schematics of envdet, replica and comparator.

7.1 Detector pair
~~~~~~~~~~~~~~~~~

The detector and the replica are biased as the top level biases them, with VCM
at 1.3 V, VTARGET at 1.33137 V and a comparator held in reset as their load.
The carrier is off at the operating point. The follower conducts in weak
inversion, where gm and shot noise follow the mean current, and the sink sets
the same mean current with the carrier on, so the carrier-off point stands in
for the trip. The source resistors of VCM and VTARGET make no noise in the
testbench, because those pins are driven and filtered by the host.

The output noise of VDET minus VREP is integrated from 1 kHz to 10 GHz. The
hold node and the ripple filter bound this band (the replica's corner from
VTARGET to VREP lies between 7 and 10 MHz), and noise slower than 1 kHz is
taken as a drift of the offset. Moving the lower end to 10 kHz changes the
figure by less than 0.1 %. The same run steps the port from 100 to 117 mV and
takes the detector's slope (VDET mV per port mV) from the two settled levels.
The noise is referred to the port with this slope.

7.2 Comparator
~~~~~~~~~~~~~~

The StrongARM has no operating point while it regenerates. Its noise is
estimated from copies of its tail and input pair (M7, M8 and M9), with the
tail gate at VDD as in evaluation and both drains held at VDD, their precharge
level. The input common mode is the replica's level at the trip. The
input-referred density of the differential drain current is integrated from
1 kHz to 1/(2T), the noise bandwidth of an integrator of time T. T is the
decision time of the real comparator in the same run, from E at half supply to
SN and SP half a supply apart, with 1 mV between two replicas at its inputs.
The shorter of two strobes is taken. The latch and precharge devices are left
out.

Note that T includes the regeneration, during which the pair no longer
integrates alone. If the true window were half of T, the comparator's figure
would be higher by the square root of 2.

7.3 Results
~~~~~~~~~~~

The figures of ``make noise`` are given in the table below. One code step at
the trip is taken as 0.5 dB of 100 mV, which is 5.93 mV at the port.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - detector slope (mV per port mV)
     - 0.444
     - 0.449
     - 0.430
   * - replica corner, VTARGET to VREP (MHz)
     - 8.2
     - 7.0
     - 9.7
   * - VDET minus VREP, 1 kHz to 10 GHz (uV rms)
     - 65.5
     - 58.9
     - 74.7
   * - detector pair at the port (uV rms)
     - 147
     - 131
     - 174
   * - comparator decision at 1 mV, T (ns)
     - 1.57
     - 3.28
     - 0.94
   * - noise bandwidth 1/(2T) (MHz)
     - 318
     - 153
     - 530
   * - comparator at its input, 1 kHz to 1/(2T) (uV rms)
     - 397
     - 312
     - 496
   * - comparator at the port (uV rms)
     - 894
     - 695
     - 1155
   * - total at the port (uV rms)
     - 906
     - 708
     - 1168
   * - total per code step
     - 0.15
     - 0.12
     - 0.20

The comparator dominates, and its figure follows the bandwidth that T sets.
The total is at most 1.17 mV rms at the port, a fifth of a code step, and
1.64 mV with the comparator's figure raised by the square root of 2 (0.28 of a
step). Both are well below the offset of 4.3 mV sigma at the port in section
3.

8. Mismatch calibration in the model
------------------------------------

The specification's row 5 is judged by ``model_mismatch``, which runs once for
each of 40 fixed-seed samples at tt and 1.62 V. A sample runs its own block
testbenches of the followers and the comparator (``model/model_offsets.py``)
and the model's parameter runs for the matched load with mismatch switched
off. The sample's offset enters the model as ``offset_v``, and the model's
search from EN gives the calibrated port amplitude.

The followers are compared at their operating point with both gates at
VTARGET from one source. The pair's offset is VDET minus VREP, less the same
difference with mismatch switched off, which belongs to the model's own
detector and replica tables. The comparator is fed through a res_high_po
resistor and a MIM capacitor on each input, like the hold stage at VDET, at
the followers' common level. It is strobed every 40 ns on a staircase of its
differential input, first in 1 mV steps over 8 mV each way and then in
0.125 mV steps around the trip. A sample takes about 12 CPU seconds.

The table below gives the offsets at the comparator input over the 40 samples
(``signoff sim benches/design.toml model_offsets --corner tt --at vdd=1.62
--samples 40``). A positive offset makes VDET read high.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Offset
     - Mean (mV)
     - Sigma (mV)
     - Lowest (mV)
     - Highest (mV)
   * - detector and replica followers
     - 0.38
     - 1.29
     - -1.88
     - 4.01
   * - comparator
     - -0.54
     - 2.34
     - -6.06
     - 5.19
   * - whole, ``offset_v``
     - -0.16
     - 2.86
     - -6.85
     - 8.20

The followers agree with ``det_offset`` (1.47 mV sigma at the VTARGET scale,
1.29 mV after the replica's slope of 0.876). The comparator's sigma is 2.34 mV
here against 1.55 mV there. The two decks draw different mismatch for the
same seed, because the draws follow the order of the devices, so single
samples cannot be compared. A strobe period of 200 ns moved the trips of two
samples by at most one fine step, and a common level 31 mV lower shrank two
of them by about 8 %. The difference was not traced further, and the model
takes the figures of ``model_offsets``.

The table below gives the model's searches into the matched load over the same
40 samples (``signoff sim signoff/igulo.toml model_mismatch --corner tt --at
vdd=1.62 --samples 40``, with ``MODEL_JOBS=1`` and two samples side by side).
The port offset is the shift of the trip, from the model's detector law at
tt and 1.62 V, positive where the detector reads high. Every sample of a code
ends at the same port amplitude, because the model's tables carry no
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 22 16 16

   * - Final code
     - Samples
     - ``offset_v`` (mV)
     - Port offset (mV)
     - Port (mV)
     - Error (dB)
   * - 9
     - 1
     - 8.20
     - 19.39
     - 87.49
     - -1.16
   * - 10
     - 2
     - 4.78 to 5.92
     - 10.70 to 13.59
     - 94.02
     - -0.54
   * - 11
     - 14
     - 0.57 to 2.64
     - 1.25 to 5.72
     - 100.56
     - 0.05
   * - 12
     - 16
     - -2.56 to 0.42
     - -5.56 to 0.91
     - 107.19
     - 0.60
   * - 13
     - 5
     - -4.27 to -2.74
     - -9.25 to -5.93
     - 113.83
     - 1.12
   * - 14
     - 2
     - -6.85 and -6.15
     - -14.84 and -13.32
     - 120.47
     - 1.62

38 of the 40 samples calibrate within 1.5 dB, a share of 0.95 against the
specification's 0.95, so row 5 is met with no margin. The two misses (samples
31 and 36) carry the largest negative comparator offsets, -6.06 mV each, and
end one code high. The result rests on the comparator's sigma, which
``det_offset`` puts a third lower. A sample took about 75 s on one core,
most of it in the model's DAC and LDO run with mismatch switched off, which is
the same in every sample. The first sample of a corner now makes those tables
once in the bench's common folder and the others copy them, so three samples
took 103 CPU seconds in all against 227 before, with the same figures.

``tests/faults/replica_width.patch`` draws the replica's follower at half the
detector's width. Applied to a copy and run the same way with two samples, it
moves the pair's nominal difference to 26.1 mV, and both searches end at
code 0 (33.7 mV, -9.45 dB), so the row's figure falls from 1 to 0.

9. Margins on the landed design
-------------------------------

The entries below record the work that followed a review of the landed
design (cases W1 to W13 of the design review). Each gives the failure or the
missing margin, its cause and the fix, with the run that shows it.

9.1 Port window of the whole search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``loop_full`` read the port from 20 ns after DONE to the end of the run, 110
ns after DONE. The edge that raises DONE also applies the last bit, and at tt
VPA fell from 244 to 228 mV at that edge and was still moving 70 ns later,
while the model read its port 1 us after DONE. Fix: the run now ends 360 ns
after DONE, the port and the supply current are read from 250 to 350 ns after
DONE, and the model reads its port 300 ns after DONE, the middle of the same
window. The bench prints the carrier-period mean of VPA in the second half of
the window less the first half (``vpa_drift_mv``). At tt on the extracted core
(``signoff sim signoff/igulo.toml loop_full --corner tt``) the search ended at
code 10 with 106.09 mV (+0.514 dB) against 106.97 mV read in the old window,
VPA 227.1 mV, a drift of -0.007 mV in the window, and 5.387 mA from the two
supply pins. The run is 250 ns longer, about 8 % more CPU time.

9.2 LDO at the bottom codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LDO was checked at code 32 as its light load, while the row-1 searches end
at codes 2 to 12 (the lowest, code 2, at ff_hot). An operating point of the
loop at codes 0 to 4 with the carrier stopped (schematic, ``--schematic``,
device values read from the input pair) gave the pair's drain-source voltage
less its saturation voltage as 99 to 128 mV at tt, 185 to 211 mV at ss_cold
and -17 to +15 mV at ff_hot. The pair's drains sit at the Vgs of the lvt
diode loads, about 0.58 V, and its gates at 30 to 50 mV, so the pair leaves
saturation once the loads' Vgs exceeds the gate voltage plus the pair's
threshold, which happens first at ff and 70 C. The bleeder was in triode at
those codes, drawing 52 to 141 uA against the 150 uA that its comment gave.

Three load sizes were tried at codes 0 to 2 on the schematic. L = 1 with the
same width gave +23 to +39 mV at ff_hot but moved VPA at code 0 up by 4 mV,
L = 1 at twice the width gave +68 to +84 mV and moved it by 6 mV, and twice
the width at L = 2 gave +40 to +57 mV and left VPA within 0.7 mV. Fix: the
four NMOS mirror devices (XMLDA, XMLDB, XMSNK, XMSRN) are W = 70 um in 14
fingers at L = 2, which keeps the mirror ratios. The layout's mirror row
interleaves 56 fingers between its dummies.

``ldo_low`` runs the drawn LDO at code 2 with the carrier stopped, with copies
of the input pair driven from the pair's own terminals so that the saturation
voltage can be read on the extracted cell. The table below gives its figures
at the worst supply and temperature end of each corner (``signoff sim
signoff/igulo.toml ldo_low --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at
temp=0,70``).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 17 17

   * - Corner and end
     - Pair margin (mV)
     - Phase margin (deg)
     - Crossover (MHz)
     - DC gain (dB)
   * - tt, 70 C, 1.62 V
     - 83.9
     - 67.6
     - 3.42
     - 28.7
   * - ss, 70 C, 1.62 V
     - 149.9
     - 68.3
     - 2.97
     - 30.4
   * - ff, 70 C, 1.62 V
     - 15.8
     - 68.5
     - 3.84
     - 25.9
   * - ff, 70 C, 1.98 V
     - 56.7
     - 68.2
     - 5.61
     - 27.0

The pair now stays in saturation at every corner and end, with its least
margin at ff, 70 C and 1.62 V. The phase margin at code 2 is at least 65.7
degrees. The crossover falls to 3.0 MHz at ss and 70 C against the plan's
5 MHz, which the start-up and last-bit rows absorb. VPA still reads 0.7 LSB
above twice VREF at code 2 at ff_hot (113.3 mV against 102.0 mV), because the
loop's gain is only 26 to 35 dB there; the step error is unchanged. The wider
loads cost the main loop about 4 degrees (56.5 degrees at ff_hot light load,
55.5 degrees at its 0 C and 1.98 V end, against 60.4 and 59.5) and improved
``ldo_start`` to 221.7 ns at ss_cold and 220.5 ns at ss and 70 C (230.5 and
228.6 ns before).

9.3 Trip against the transistors' own decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model_agreement`` compares two final codes, so it reads either under 0.16 dB
or over 0.5 dB. Every decision of the whole transistor search brackets the
trip: a code whose bit is kept was judged below the target, and a code whose
bit is cleared above it. ``loop_full`` now keeps the port in the 50 ns before
each of the six strobes and prints the highest amplitude judged below and the
lowest judged above (``trip_below_mv``, ``trip_above_mv``), and how far the
model's trip lies outside that bracket (``model_trip_outside_db``, zero
inside). The project's row ``model_trip_agreement`` holds it to 0.25 dB, half
the specification's agreement. At tt the transistor search judged code 10
(105.69 mV) below and code 11 (113.16 mV) above, and the model's trip of
108.79 mV lies inside (``loop_full`` at tt, 825 CPU seconds with the model).
Both ended at code 10, 105.61 mV in the model against 106.09 mV, -0.04 dB.

9.4 Forced codes into a low impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a code forced from the pins into reflection 0.6 at 180 degrees (12.5 ohm)
at ff_hot, the match's current carries SW above VPA in the dead time. The high
switch's drain junction, n+ at VPA in the p-well on SW, is then forward biased,
and with the deep n-well on VDD it is the emitter junction of a vertical npn
whose collector is VDD. ``pa_overshoot`` (``signoff sim benches/design.toml
pa_overshoot --corner ff_hot --schematic --at code=63``) reads the junction
current of the kit's model of the high switch. The table below gives it with
the 71 ohm match. The 80 ohm match gave 40.4 uA mean and 3.15 mA peak at code
63 and 0.07 uA at code 48.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Code
     - SW above VPA (V)
     - Junction peak (mA)
     - Junction mean (uA)
     - LDO output (mA)
   * - 63
     - 0.733
     - 5.43
     - 162
     - 5.56
   * - 48
     - 0.681
     - 1.26
     - 9.47
     - 4.31
   * - 40
     - 0.556
     - 0.048
     - 0.42
     - 3.61
   * - 32
     - 0.442
     - 0.0023
     - 0.016
     - 3.05

The npn is not modelled, and its collector current is at most the emitter
current, so at most 162 uA flows from VDD into VPA at code 63. VPA still draws
5.56 mA from the LDO, so the injection cannot lift it. SW stays 14 mV below
VDD at its peak (1.966 V at VDD 1.98 V), so the p-well to deep n-well junction,
the emitter of the parasitic pnp that a thyristor would need, is not forward
biased. No change was made. The datasheet bounds forced codes above 48 into
such loads, and the searches of row 1 try no code above 32.

9.5 Reflection 0.6 at 30 degrees at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model kept code 8 at this load while the whole transistor search ended at
code 7, 0.74 dB apart (section 6.3). Two attempts are recorded. The first, in
section 6.3, held the PA-chain run's detector off and moved the model's trip
from 107.54 to 106.79 mV, still above the transistors' reading of code 8. The
second ran the whole search again with the wider LDO mirror loads (9.2), the
port window after the LDO's settling (9.1) and the trip bracket (9.3)
(``signoff sim signoff/igulo.toml loop_full --corner tt --at gamma=0.6 --at
phase=30``). The transistors then judged code 8 (106.72 mV) below and code 9
(116.22 mV) above, ended at code 8 with 106.35 mV (+0.535 dB), and the model
ended at code 8 with 106.55 mV, 0.017 dB apart. The model's trip of 107.54 mV
lies inside the bracket, but only 0.07 dB above its lower end, so this load
stays the one where the model and the transistors are closest to a code
apart. VPA still moved 0.64 mV in the port window at code 8, against 0.007 mV
at code 10 into the matched port. The earlier code 7 is taken to come from the
LDO's input pair at the bottom of its range, which the wider loads moved, but
the two effects were not separated by a run of their own.

9.6 Search logic clear release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Design.** EN and RST_N reach the search logic only through the asynchronous clear of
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

**Runs.** ``logic_bench`` gained a case group in which EN rises 1 ps ahead of a rising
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
the flow's hold repair placed a delay cell on that net. The routed block
holds 156 cells besides fill (54 taps, 15 flops, 31 timing buffers, 4 clock buffers) with a design area of 1242 um2.
The planted fault was rewritten for the new RTL, with its description
unchanged, because its context lines named the removed ``deciding`` signal.
``model/igulo_loop.sv`` instantiates the RTL and compiles with it in
``logic_bench``.

The constraint file now states that only en_q's removal check is dropped
(section 5.4).

**Split clear release hidden by the time step.** The first split-release cases
put the late flops back 0.1 ps after the edge, which a 1 ps precision rounds
to no delay, so the flops' own updates from that edge overwrote the put-back
values and the old RTL passed every case. Fix: the flops are put back 1 ps
after the edge, and the old RTL then failed 48 cases on each plant.

9.7 Switch overlap
~~~~~~~~~~~~~~~~~~

**Measurement.** ``benches/pa/drv_overlap.spice`` drives drv_front, drv_last, pa_nn and the match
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

**Limit.** The row ``switch_overlap`` in ``signoff/igulo.toml`` asks for at most 0 ps in
any cycle, so that the two switches are never above threshold at once. A class-D
stage gains nothing from an overlap, and any overlap is a path from VPA to
ground through two conducting channels, whose charge is lost each cycle and is
largest in relative terms at the low codes where the loop operates. The row is
taken at every corner and at both ends of supply and temperature, like the
dead-time rows, and at two VPA levels: 0.21 V, the level for -10 dBm, and
1.0 V, about code 63 at 1.62 V (code 63 gives 1.006 V at ss_cold). The
dead-time rows at half supply stay.

**Results.** The row fails. The worst figures of each corner are given in the table below,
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

**Attempts in drv_front.** The dead time is made in drv_front by skewed A-stage inverters, so it is a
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

9.8 Drawn core and its gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Design.** The drawn core is one Magic cell, ``igulo_core``, written by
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

*Switch gates*

**Drawing.** At L = 0.15 um the kit's generator interleaves one poly contact a finger, at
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

**Estimate.** A finger of width W and length L fed from one end has 48.2 ohm/sq x (W/L) / 3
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

**Supply straps.** The pass device's VDD_LDO and VPA bands were each 2.35 um of metal2 over the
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

**Wire loads.** The SW riser adds 17.3 fF to SW in the core's extraction (163.8 fF against
146.5 fF in pa_nn alone), 0.135 fF a micron of its 6 um metal4 over 128 um.
The top level (``spice/igulo.spice``) holds SW's wire load as that riser and
about 60 um more of the same route to the match's shunt capacitor, 25 fF, and
RFOUT's as about 100 um of the same, 15 fF, both labelled as estimates. The
block testbenches (``tuning``, ``efficiency``, ``drv_current``) instantiate
pa_nn and the match directly and hold no SW wire load.

**Results.** The figures below come from single runs on the layout as committed with this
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

**Design failures.** Each entry below records a failure met while the core was redrawn, its cause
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
with the drawn gate resistance in the row holds 0.592 dBm (results above).

9.9 Comparator offset, target tolerance and crossed resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Comparator.** The StrongARM comparator keeps its topology. Its input pair, latch and reset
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
instance order that the deck had before the change described under the offset testbenches, so every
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

*Offsets under mismatch*

**The two offset testbenches.** ``model_offsets`` gave 2.34 mV sigma at the comparator over 40 samples at tt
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

**Row 5.** ``model_mismatch`` was run for the row's 40 samples at tt and 1.62 V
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
the 257 ohm gate resistor, which is the loss described under the crossed corners, so it was left.

**Target tolerance.** The trip rests on VTARGET - VCM (31.36 mV nominal). The replica moves VREP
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
``benches/detect/detector_levels.spice`` sets ``vtarget_v`` to 1.33737 V (+6 mV) or
1.32537 V (-6 mV). Both copies read the detector law over a wider span than
the bench does (0.7 to 1.3 times 108.4 mV at the upper end, 0.6 to 1.4 times
at the lower end), because the moved trips fall outside the bench's span
(see the failures below). The table below gives the results beside the runs at the nominal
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

**Crossed corners.** The sign-off corners pair slow transistors with high resistors and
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
outside CI from a copy of the tree whose ``model/model_params.py`` reads the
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

*Failures and fixes*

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
parameter into the header, but ``benches/detect/detector_levels.spice`` is included
after it, and ngspice keeps the last definition, so the run silently kept
1.33137 V. The model's benches take VTARGET only from that file. Fix: the runs
of the target tolerance used a copy of the tree with the line changed.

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
near code 32. Fix outside CI: the runs of the target tolerance read the law from 0.6 to
1.4 times the expected trip, as ``model_mismatch`` does.

9.10 Bottom codes with the carrier on, and the model there
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

*VPA at the bottom codes with the carrier on*

**Start-up from EN at a low code.** While EN is low the pull-up holds the pass gate at VDD. After EN the error
amplifier must pull the gate down to the pass device's threshold (about
0.81 V at ss_cold), and the only drive it has is the difference between VREF
and FB. At code 0 that difference is at most VREF itself, 26.5 mV at ss_cold,
so the pair is steered by a small fraction of its tail current and the gate
falls at about 2 V/us instead of slewing. VPA stays near ground until the gate
reaches the threshold, then rises to 2 VREF. With the carrier running, the PA
returns 30 to 67 uA into VPA while VPA is below about 20 mV, so VPA sits at 14
to 18 mV, FB at 8 to 9 mV, and the drive falls to about 17 mV, which delays
VPA's arrival by another 160 ns.

Once the gate has arrived, VPA settles where it does with the carrier
stopped, as the table below shows: 54.0 mV at ss_cold, 1.1 mV above 2 VREF.
At ff_hot code 0 sits 11 mV above 2 VREF with the carrier on (review case
W10 gives 77.8 mV with it stopped). The figures are cycle means of
a side deck (DAC forced to code 0, extracted LDO, drv_front, drv_last, pa_nn
and match into 50 ohm, EN at 1 ns), run for 1.2 us with
``signoff sim`` at each corner. The window of 300 to 400 ns is the one in
which the low VPA was first read, and half an LSB is taken as 9.35 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner, carrier
     - VREF (mV)
     - VPA, 300 to 400 ns (mV)
     - FB, 300 to 400 ns (mV)
     - PG, 300 to 400 ns (V)
     - VPA, 1.1 to 1.2 us (mV)
     - Within half an LSB after EN (ns)
   * - ss_cold, on
     - 26.47
     - 23.95
     - 11.82
     - 0.914
     - 54.01
     - 489
   * - ss_cold, stopped
     - 26.51
     - 49.49
     - 24.45
     - 0.855
     - 55.74
     - 328
   * - tt, on
     - 29.41
     - 53.27
     - 26.48
     - 1.116
     - 61.89
     - 336
   * - ff_hot, on
     - 32.33
     - 75.17
     - 37.53
     - 1.429
     - 75.62
     - 234

In the ss_cold run with the carrier on the gate fell from 1.57 to 0.94 V over
the first 300 ns while VPA moved only from 14 to 21 mV, so a flat VPA does not
show that the LDO has settled. ``ldo_start`` is not affected, because it
starts at the idle code 32, where the pair is fully steered. The search never
starts at a low code, since the logic holds code 100000 until its first
decision. Code 0 forced from EN (production test with FORCE high) needs
489 ns at ss_cold, 336 ns at tt and 234 ns at ff_hot, with the carrier on,
before VPA is within half an LSB of its level.

The table below lists the side runs behind this section. None is kept as a
testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Run
     - Corner
     - Result
   * - code 0 from EN, carrier on, extracted LDO, 1.2 us
     - ss_cold
     - as in the table above; the PA returns 30 to 67 uA into VPA over the
       first 300 ns
   * - the same on the schematics (``--schematic``)
     - ss_cold
     - 28.2 mV at 300 to 400 ns, 53.8 mV at 1.1 to 1.2 us, so extraction
       plays no part
   * - code 0 from EN, carrier stopped
     - ss_cold
     - as in the table above
   * - code 0 from EN, carrier on
     - tt, ff_hot
     - as in the table above
   * - code 32 for 300 ns from EN, then code 0, carrier on, matched port
     - ss_cold
     - 56.5 mV 300 ns after the step, still falling 2.6 mV in 50 ns, so a
       step down to code 0 is no quicker than a start at code 0

**Lowest output power.** ``tuning`` held code 0 for 180 ns after EN and read the port over the last
15 ns, where VPA was 17.1 mV and still on its way up (0.06 mV of VPA drift
in the window while the gate was still falling). tune_low therefore read
-24.51 dBm for a code whose settled power is about 4 dB higher. The bench now
holds code 0 for 800 ns, saves the pass gate, prints its drift over the
window as ``pg_drift_c0_mv`` and stops with an error if the gate moves more
than 2 mV. The table below gives the run of the new bench
(``signoff sim signoff/igulo.toml tuning --corner ss_cold``, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - Now
     - Limit
   * - VPA at code 0 (mV)
     - 17.1
     - 53.4
     -
   * - Pass-gate drift in the window (mV)
     - not read
     - -0.03
     -
   * - tune_low (dBm)
     - -24.51
     - -20.34
     - at most -16
   * - tune_high (dBm)
     - 0.642
     - 0.642
     - at least 0
   * - CPU (s)
     - not recorded
     - 339
     -

tune_low keeps 4.3 dB of margin. The run is 1.64 us instead of 1.02 us.

*Loop model at the bottom codes*

**VPA of each code.** The model took every code's VPA from the DAC and LDO run at one load
conductance, the PA's current over VPA near the trip. Near the trip that is
right, but at the bottom codes the PA draws far less per volt (matched at
ff_hot: 88 uA at 75 mV, 1.2 mS against 2.7 mS at the trip), and at light
loads it even returns current into VPA (reflection 0.6 at 0 degrees at
ff_hot: -30 uA at code 0). With the pass device near cut-off there, VPA
depends on that current, and the model read code 0 up to 9 mV low.

``model/model_params.py`` now runs a third LDO on the same DAC, loaded by
2 kohm, and takes each code's VPA at the PA's own conductance at that VPA.
The conductance is interpolated between the PA-chain levels, and VPA is
interpolated piecewise in conductance between the three copies (2 kohm,
400 ohm, 100 ohm) and carried straight on past the outer ones. VPA and the
conductance are taken in turn four times. The step terms still come from the
400 and 100 ohm copies. The third copy raised the DAC and LDO run at ff_hot
from 13 to 17 CPU seconds.

Two more PA-chain levels under 60 mV were also tried, so that the port table
would reach code 0 at ss_cold. They moved the port at the old levels by up to
0.7 % (0.6 at 0 degrees, ff_hot), because every level is then read 6 ns later
in the start-up of the detector on the port, and so were dropped.

**Model against the transistors, codes 0 to 8.** Forced-code staircases were run on the extracted core at ff_hot with the
carrier on: code 32 for 300 ns from EN, then code 0 for 300 ns and each code
up to 8 (6 at 0 degrees) for 250 ns, the rising order and hold of the model's
DAC and LDO run. Each deck has DAC, LDO, drv_front, drv_last, pa_nn, match,
the 15 fF wire loads and an enabled envdet on the port, and VPA is the cycle
mean of the last 50 ns of each code. The table below sets them beside the
model's ``vpa_final`` from ``model_loads`` at ff_hot before and after the
change of 2.1.

.. list-table::
   :header-rows: 1
   :widths: 7 11 11 11 11 11 11 11 11 11

   * - Code
     - Matched, transistors (mV)
     - Matched, model before
     - Matched, model now
     - 0.6 at 0 deg, transistors
     - 0.6 at 0 deg, model before
     - 0.6 at 0 deg, model now
     - 0.6 at 255 deg, transistors
     - 0.6 at 255 deg, model before
     - 0.6 at 255 deg, model now
   * - 0
     - 74.71
     - 71.97
     - 74.49
     - 82.00
     - 72.91
     - 77.98
     - 69.63
     - 69.43
     - 69.91
   * - 1
     - 90.79
     - 89.58
     - 91.44
     - 97.18
     - 90.51
     - 94.46
     - 86.78
     - 87.06
     - 87.20
   * - 2
     - 108.51
     - 107.42
     - 108.68
     - 112.16
     - 108.34
     - 111.30
     - 104.65
     - 104.91
     - 104.91
   * - 3
     - 126.30
     - 125.40
     - 125.98
     - 129.05
     - 126.33
     - 128.35
     - 122.27
     - 122.90
     - 122.90
   * - 4
     - 143.96
     - 143.50
     - 143.83
     - 146.50
     - 144.43
     - 146.20
     - 140.40
     - 140.98
     - 140.92
   * - 5
     - 161.88
     - 161.67
     - 161.86
     - 163.85
     - 162.60
     - 164.25
     - 158.50
     - 159.14
     - 159.01
   * - 6
     - 179.82
     - 179.90
     - 179.99
     - 181.74
     - 180.84
     - 182.25
     - 176.67
     - 177.35
     - 177.15
   * - 7
     - 198.07
     - 198.19
     - 198.23
     - 
     - 199.13
     - 200.25
     - 194.82
     - 195.61
     - 195.33
   * - 8
     - 216.89
     - 216.51
     - 216.51
     - 
     - 217.47
     - 218.31
     - 213.15
     - 213.91
     - 213.57

The model's VPA now lies within -4.0 to +0.7 mV of the transistors at every
code and load of the table, against -9.1 to +0.8 mV before, and within
-0.9 to +0.7 mV from code 2 up. The remaining -4.0 mV is at code 0 at
0 degrees, where the PA returns current and lies beyond the 2 kohm copy.

**Port at forced codes 2 to 4, reflection 0.6 at 255 degrees, ff_hot.** Reflection 0.6 at 255 degrees (19.2 - j34.7 ohm) is the heaviest row-1 load
at ff_hot (146 ohm of PA load at the trip). Its search ends at code 3, one
above the lowest final code there, and it gives the model's highest row-1
figure at ff_hot. The table below
compares the port fundamental of the staircase of 2.2 (last 50 ns of each
code, detector enabled) with the model's port at its own VPA and at the
transistors' VPA.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Code
     - Transistors (mV)
     - Model before (mV)
     - Model now (mV)
     - Model's table at the transistors' VPA (mV)
     - Model trip (mV)
   * - 2
     - 97.16
     - 97.66
     - 97.66
     - 97.46
     - 111.63
   * - 3
     - 110.94
     - 111.46
     - 111.46
     - 110.98
     - 111.63
   * - 4
     - 125.58
     - 125.69
     - 125.64
     - 125.23
     - 111.63

Around the trip the model's port lies within 0.52 mV (0.04 dB) of the
transistors at codes 2 to 4. The port table alone, read at the transistors'
own VPA, is within 0.4 mV there, and the VPA error accounts for the rest.

**Row-1 figures of the model.** The table below gives ``model_loads`` after the change of 2.1, one run a
corner with ``MODEL_JOBS=1`` (``signoff sim signoff/igulo.toml model_loads
--corner CORNER``), beside other runs on the same host. Before the change
ff_hot gave 0.066 to 0.942 dB with the same final codes except two.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 14 16 14

   * - Corner
     - Lowest error (dB)
     - Highest error (dB)
     - Final codes
     - Trip (mV)
     - CPU (s)
   * - tt
     - -0.077 (0.6 at 330 deg)
     - 0.732 (0.3 at 270 deg)
     - 3 to 31
     - 107.3 to 109.1
     - 320
   * - ss_cold
     - -0.152 (0.6 at 300 deg)
     - 0.545 (0.3 at 315 deg)
     - 4 to 34
     - 105.3 to 107.8
     - 312
   * - ff_hot
     - -0.203 (0.6 at 315 deg)
     - 0.942 (0.6 at 255 deg)
     - 2 to 28
     - 109.4 to 111.6
     - 298

At ff_hot the new VPA raised the figures of the lighter loads by 0.02 to
0.09 dB and moved two final codes down, at 0.6 and 135 degrees (19 to 18)
and at 0.6 and 315 degrees (3 to 2, 0.848 to -0.203 dB). Against the nine
whole searches of ``make loads`` recorded in section 2 (run
before the LDO's mirror loads were widened) and the five of sections 3 and
4, the model ends at the same code in all but the pending case at 0.6 and
30 degrees at tt, within -0.17 to +0.05 dB.

**Whole search at reflection 0.6 and 255 degrees, ff_hot.** ``benches/loop/loop_full.spice`` built every load as a resistor with a series
inductor and gave phases past 180 degrees a plain resistor with 1 pH, because
the inductance came out negative and was clipped. A search run with
``--at phase=255`` was therefore simulated into 19.2 ohm alone, while the
model's block runs used 19.2 ohm with 1.88 pF in series. A search into that
bare resistor was not run again here. ``benches/loop/loop_full.py`` now
replaces the inductor and resistor with the model's own network
(``Load.lines``) wherever the load is capacitive, so both sides see the same
port.

The table below gives the whole transistor search on the extracted core with
the series capacitor
(``signoff sim signoff/igulo.toml loop_full --corner ff_hot --at gamma=0.6
--at phase=255``), and the model from that run's own block runs (before the
change of 2.1). The transistor figures were read again from the run's files
after the strobe-window fix described below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Transistors
     - Model
   * - Final code
     - 3
     - 3
   * - Port 250 to 350 ns after DONE (mV)
     - 112.45
     - 111.46
   * - Calibration error (dB)
     - 1.019
     - 0.942
   * - VPA (mV), drift over the window (mV)
     - 122.18, 0.02
     - 122.90
   * - Trip (mV)
     - bracket 110.87 to 125.60
     - 111.63
   * - model_error_db, model_trip_outside_db
     - -0.077, 0
     -
   * - ngspice CPU of the search (s)
     - 815
     -

The model and the transistors end at the same code, 0.08 dB apart, and the
model's trip lies inside the bracket of the transistors' own decisions. The
search ends 1.019 dB above 100 mV, which meets row 1 (2 dB) and misses the
stretch row (1 dB) by 0.019 dB. With the 71 ohm match the same search ends at code 2
with 100.32 mV (+0.028 dB), and the model at code 2, 0.028 dB below it
(commit 7986842), so the stretch row holds there too. The port after DONE is 1.5 mV above the
staircase's 110.94 mV at the same code and VPA, because the detector no
longer loads the port once DONE has risen. The model reads its port table
with the detector enabled and so sits 0.08 dB under the transistors here.

**Lowest-code loads in make loads.** In ``model_loads`` reflection 0.6 at 270, 285 and 300 degrees tie for the
lowest final code at every corner (3 at tt, 4 at ss_cold, 2 at ff_hot, where
315 degrees also ends at 2). ``make loads`` now runs the whole transistor
search into 0.6 at 270 degrees at every corner, three runs side by side,
because it is the heaviest of the three (164 to 177 ohm of PA load at the
trip, against 207 to 370 ohm). The table below gives the runs made of it, each
``signoff sim signoff/igulo.toml loop_full --corner CORNER --at gamma=0.6
--at phase=270`` on the extracted core, with the model (after the change of
2.1) from the run's own block runs.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 14 14 16 14

   * - Corner
     - Final code, transistors and model
     - Port (mV), transistors and model
     - Error (dB)
     - model_error_db
     - Transistor bracket (mV), model trip
     - CPU (s)
   * - tt
     - 3 and 3
     - 106.50 and 105.60
     - 0.547
     - -0.074
     - 105.36 to 119.16, 108.41
     - 847
   * - ss_cold
     - 4 and 4
     - 102.44 and 101.26
     - 0.210
     - -0.101
     - 102.02 to 113.24, 107.26
     - 709
   * - ff_hot
     - 2 and 2
     - 108.15 and 107.74
     - 0.681
     - -0.033
     - 107.03 to 122.58, 110.92
     - 879

The model ends at the transistors' code at every run of the table, within
-0.10 to -0.03 dB, and its trip lies inside the bracket of the transistors'
own decisions. The whole search into the matched port at tt, the sign-off's
``loop_full``, was also run on the new model (``signoff sim
signoff/igulo.toml loop_full --corner tt``): code 10 for both, 106.09 mV
(+0.514 dB) against the model's 105.62 mV, ``model_error_db`` -0.039 dB,
``model_trip_outside_db`` 0, supply current 5.387 mA, 864 CPU seconds.

*Failures and fixes*

**A flat VPA read as settled.** ``tuning`` read code 0 at ss_cold 180 ns after
EN with 0.06 mV of VPA drift, but the pass gate was still falling at 2 V/us
towards its threshold, and VPA reached 53.4 mV only about 500 ns after EN.
Fix: code 0 is held 800 ns and the bench refuses a reading while the pass gate
moves more than 2 mV in the window.

**Bottom codes at the trip's load.** The model's VPA at code 0 was 9.1 mV
under the transistors at reflection 0.6 and 0 degrees at ff_hot, because it
took every code at the PA's conductance near the trip. Fix: a 2 kohm LDO copy
in the DAC and LDO run, and each code at the PA's conductance at its own VPA.

**Capacitive loads built as resistors.** ``loop_full`` turned loads past 180
degrees into the bare resistor. Fix: the bench puts in the model's series
capacitor.

**Strobe window one step short.** The first whole search at 255 degrees
stopped after its simulation (815 CPU seconds) with "window 7.1e-07 to
7.6e-07 s is not inside the data", because ``compose`` ended the second strobe
window 2 ps before the strobe. Fix: each strobe window is read up to its last
sample.

**Port table moved by the level order.** Two PA-chain levels added under
60 mV shifted the port at the other levels by up to 0.7 % and moved the
final code at 0.6 and 0 degrees at ff_hot from 5 to 4, against the
transistors' 5. Fix: none kept; the levels were dropped.

9.11 Last bit after a step down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To shorten ``loop_lsb``, one revision dropped FORCE as soon as the staircase
found its trip, without strobing the code below again, so that a trip found
going up was decided 250 ns after a one-LSB step down of the LDO. In its
``.ci/run`` on the redrawn switches and the resized comparator, ff_hot judged
code 9 (111.26 mV, strobed after the start-up) below and code 10 (120.29 mV)
above, and the last-bit decision at code 9 after the step down from code 10
read above: one wrong decision against the row's zero. The pass device cannot
sink current, so VPA falls at the PA's current over the decoupling, and 250 ns
after the step down the port at code 9 still read 112.14 mV against 111.26 mV
settled from the start-up, across the trip of about 111.5 mV. Fix: the bench
keeps the planned sequence, which strobes the code below the trip again and
drops FORCE on that settled code. On the same design at ff_hot it then took
code 9 as the trip (the strobe after the step down read above), decided bit 0
from code 8 as its static comparison did (0 wrong decisions, 799 CPU seconds,
``signoff sim signoff/igulo.toml loop_lsb --corner ff_hot --samples 0``). The
whole search also decides its last bit 250 ns after a step, so a code within
about 1 mV of the trip can be judged either way at ff_hot depending on the
direction of the last step, about the size of the noise estimate at the port
(0.7 to 1.2 mV rms, section 7).
