.. ============================================================================
.. notes_model.rst     LDO bottom codes with the carrier, and the model
.. ============================================================================

Igulo notes: bottom codes and the loop model
============================================

1. VPA at the bottom codes with the carrier on
----------------------------------------------

1.1 Start-up from EN at a low code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While EN is low the pull-up holds the pass gate at VDD. After EN the error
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

1.2 Lowest output power
~~~~~~~~~~~~~~~~~~~~~~~

``tuning`` held code 0 for 180 ns after EN and read the port over the last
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

2. Loop model at the bottom codes
---------------------------------

2.1 VPA of each code
~~~~~~~~~~~~~~~~~~~~

The model took every code's VPA from the DAC and LDO run at one load
conductance, the PA's current over VPA near the trip. Near the trip that is
right, but at the bottom codes the PA draws far less per volt (matched at
ff_hot: 88 uA at 75 mV, 1.2 mS against 2.7 mS at the trip), and at light
loads it even returns current into VPA (reflection 0.6 at 0 degrees at
ff_hot: -30 uA at code 0). With the pass device near cut-off there, VPA
depends on that current, and the model read code 0 up to 9 mV low.

``benches/model_params.py`` now runs a third LDO on the same DAC, loaded by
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

2.2 Model against the transistors, codes 0 to 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Forced-code staircases were run on the extracted core at ff_hot with the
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

2.3 Port at forced codes 2 to 4, reflection 0.6 at 255 degrees, ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Reflection 0.6 at 255 degrees (19.2 - j34.7 ohm) is the heaviest row-1 load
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

2.4 Row-1 figures of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives ``model_loads`` after the change of 2.1, one run a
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
whole searches of ``make loads`` recorded in design notes section 2 (run
before the LDO's mirror loads were widened) and the five of sections 3 and
4, the model ends at the same code in all but the pending case at 0.6 and
30 degrees at tt, within -0.17 to +0.05 dB.

3. Whole search at reflection 0.6 and 255 degrees, ff_hot
---------------------------------------------------------

``benches/loop_full.spice`` built every load as a resistor with a series
inductor and gave phases past 180 degrees a plain resistor with 1 pH, because
the inductance came out negative and was clipped. A search run with
``--at phase=255`` was therefore simulated into 19.2 ohm alone, while the
model's block runs used 19.2 ohm with 1.88 pF in series. A search into that
bare resistor was not run again here. ``benches/loop_full.py`` now
replaces the inductor and resistor with the model's own network
(``Load.lines``) wherever the load is capacitive, so both sides see the same
port.

The table below gives the whole transistor search on the extracted core with
the series capacitor
(``signoff sim signoff/igulo.toml loop_full --corner ff_hot --at gamma=0.6
--at phase=255``), and the model from that run's own block runs (before the
change of 2.1). The transistor figures were read again from the run's files
after the strobe-window fix of section 5.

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
stretch row (1 dB) by 0.019 dB. The port after DONE is 1.5 mV above the
staircase's 110.94 mV at the same code and VPA, because the detector no
longer loads the port once DONE has risen. The model reads its port table
with the detector enabled and so sits 0.08 dB under the transistors here.

4. Lowest-code loads in make loads
----------------------------------

In ``model_loads`` reflection 0.6 at 270, 285 and 300 degrees tie for the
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

5. Failures and fixes
---------------------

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

6. Review case
--------------

The table below gives the row for review case W11.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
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
       port at tt; ``model_loads`` at every corner (notes_model 1 to 4)

7. Open items
-------------

The line below is for ``signoff/pending``. It gives an aim of the
specification that a recorded run misses, with its reason and best figure.

.. code-block:: text

   stretch_gamma60_phase255_ff_hot  the whole transistor search into reflection 0.6 at 255 degrees at ff_hot ends at code 3 with 112.45 mV, +1.019 dB, 0.019 dB over the stretch row's 1 dB (row 1's 2 dB met); the model gives 0.942 dB there because it reads the port with the detector loading it, 1.4 % under the port after DONE
