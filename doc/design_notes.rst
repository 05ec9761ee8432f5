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
