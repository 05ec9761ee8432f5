# Igulo

Igulo is the 2.4 GHz output stage of an ingestible sensor's BLE transmitter,
built at transistor level in SKY130 with 1.8 V devices for a 1.62 to 1.98 V
supply and 0 to 70 C. A class-D power amplifier of two nfet_01v8_lvt switches
(N-over-N) drives the 50 ohm antenna port through an on-chip low-pass L-match
that presents 71 ohm at the switch node.
Its supply VPA comes from its own LDO, whose reference is a 6-bit resistor-string
DAC. During the BLE preamble a successive-approximation search sets the DAC code
so that the port holds 100 mV peak (-10 dBm) while gastric fluid detunes the
load. A source-follower peak detector reads the port, a matched replica follower
carries the target, and a StrongARM comparator decides each bit.

```
 RFIN -> drv_front -> drv_last -- PH_HI, PH_LO --> pa_nn -- SW --> match --> RFOUT (50 ohm)
                                                    ^                         |
                                                   VPA                     envdet <- VCM
                                                    |                         | VDET
 CODE[5:0] -> dac6 -- VREF --> ldo -----------------+     replica --> comparator <- VREP
     ^                                                       ^           | CMP_OUT
     +-------------- igulo_sar <-- CLK, EN, RST_N, FORCE,  VTARGET       |
                         ^         FORCE_CODE, LSB_ONLY                  |
                         +-----------------------------------------------+
```

## 1. Results

The figures below come from one `.ci/run` in a clean clone with an empty HOME
on commit 8603b21 (`signoff run` of `signoff/igulo.toml` and
`signoff/igulo_core.toml`, their `spec/values.csv`). In every testbench that
holds them, drv_last, pa_nn and ldo are simulated from Magic's extraction
(capacitance only) and every other block from its schematic, with the search
logic cosimulated. The netlist column says which cells of a row's testbench are
extracted, or whether the figure comes from the model. `doc/datasheet.rst`
gives every row at each corner with its margin. The last rows are the
project's own.

| Row | Limit | Figure | Netlist | Run | Status |
|---|---|---|---|---|---|
| Calibrated port amplitude, 33 loads up to reflection 0.6 (cal_loads) | -2 to 2 dB | -0.190 to 0.887 dB | model, extracted-core block runs | `model_loads`, every corner | met |
| Search time from EN, latest EN phase (search_time) | at most 4 us | 3.5 us | model | `model_loads`, every corner | met |
| Lowest output power, code 0 (tune_low) | at most -16 dBm | -19.57 dBm | extracted core | `tuning`, ss_cold | met |
| Highest output power, code 63 (tune_high) | at least 0 dBm | 0.776 dBm | extracted core | `tuning`, ss_cold | met |
| Drain efficiency at 0 dBm (drain_eff) | at least 25 % | 68.07 % (ss_cold) to 75.45 % (tt) | extracted core | `efficiency`, every corner | met |
| Mismatch yield, 40 samples at 1.62 V (cal_mismatch) | at least 0.95 | 1 (40 of 40; 33 within 1 dB) | model, block runs with mismatch | `model_mismatch`, tt at 1.62 V | met |
| LDO step error over all codes (dac_steps) | -0.5 to 0.5 LSB | -0.044 to 0.005 LSB | extracted LDO | `dac_ldo`, every corner | met |
| Supply current at -10 dBm (supply_current) | at most 7.2 mA | 5.50 mA | extracted core | `loop_full`, tt | met |
| Drain efficiency at 0 dBm, stretch | at least 35 % | 75.45 % | extracted core | `efficiency`, tt | met |
| Calibrated port amplitude over loads, stretch | -1 to 1 dB | -0.190 to 0.887 dB | model, extracted-core block runs | `model_loads`, every corner | met |
| Whole search from EN, port amplitude against 100 mV (loop_typical) | -2 to 2 dB | 0.338 dB (103.97 mV, code 9) | extracted core | `loop_full`, tt | met |
| Last-bit decisions from a forced code (loop_last_bit) | at most 0 | 0 at tt, ss_cold, ff_hot | extracted core | `loop_lsb`, every corner | met |
| Last-bit decisions, 5 mismatch samples at 1.62 V (loop_last_bit_mismatch) | at most 0 | 0 in every sample | extracted core | `loop_lsb`, tt at 1.62 V | met |
| Model against transistors, matched port (model_agreement) | -0.5 to 0.5 dB | 0.003 dB (codes 9 and 9) | model against extracted core | `loop_full`, tt | met |
| LDO phase margin, lightest and heaviest load (ldo_phase_margin) | at least 45 deg | 54.38 deg (ff_hot, light) | extracted LDO | `ldo_loop`, every corner, both configurations | met |
| LDO within half an LSB of mid-scale after EN (ldo_start) | at most 250 ns | 222.5 ns (ss_cold) | extracted core | `ldo_start`, every corner | met |
| Self-checking testbench of the search logic (logic_bench) | 0 failures | 0 | RTL and model | `logic_bench`, Icarus | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | RTL | `logic_reset`, Icarus | met |
| Worst setup slack, slow and fast corners, 5 % derate (flow_setup_slack) | at least 0 ns | 9.316 ns | routed sky130_fd_sc_hd netlist | `logic_flow`, OpenROAD | met |
| Worst hold slack, slow and fast corners, 5 % derate (flow_hold_slack) | at least 0 ns | 0.198 ns | routed sky130_fd_sc_hd netlist | `logic_flow`, OpenROAD | met |
| Routing, DRC and antenna violations (flow_violations) | 0 | 0 | routed sky130_fd_sc_hd netlist | `logic_flow`, OpenROAD | met |
| Model's trip outside the transistors' decision bracket, matched port (model_trip_agreement) | at most 0.25 dB | 0 dB (109.03 mV inside 103.74 to 111.40 mV) | model against extracted core | `loop_full`, tt | met |
| Second packet after EN low (second_packet) | 0 failures | 0 | RTL | `logic_packet`, Icarus | met |
| Dead time PH_LO to PH_HI, supply and temperature ends (dead_time_lh) | at least 0 ps | 12.71 ps (ff_hot, 0 C, 1.62 V) | extracted driver | `drv_current`, every corner | met |
| Dead time PH_HI to PH_LO, supply and temperature ends (dead_time_hl) | at least 0 ps | 4.06 ps (ff_hot, 0 C, 1.62 V) | extracted driver | `drv_current`, every corner | met |
| Both switches above threshold, supply, temperature and VPA ends (switch_overlap) | at most 0 ps | 30.1 ps (ff_hot, 0 C, 1.62 V, VPA 0.21 V) | extracted driver and switches | `drv_overlap`, every corner | not met, on `signoff/pending` |
| LDO phase margin, supply and temperature ends (ldo_phase_margin_crossed) | at least 45 deg | 53.47 deg (ff_hot, 70 C, 1.62 V) | extracted LDO | `ldo_loop`, every corner | met |
| LDO phase margin at code 2, carrier stopped, supply and temperature ends (ldo_pm_low_code) | at least 45 deg | 63.23 deg (ff_hot, 0 C, 1.98 V) | extracted LDO | `ldo_low`, every corner | met |
| LDO input pair above saturation at code 2, supply and temperature ends (ldo_pair_saturation) | at least 0 mV | 15.8 mV (ff_hot, 70 C, 1.62 V) | extracted LDO | `ldo_low`, every corner | met |
| LDO start, slow devices at 70 C (ldo_start_slow_hot) | at most 250 ns | 221.2 ns | extracted core | `ldo_start`, ss_cold at 70 C | met |
| Drain efficiency at 0 dBm, slow devices at 70 C (drain_eff_slow_hot) | at least 25 % | 62.92 % | extracted core | `efficiency`, ss_cold at 70 C | met |

In that run `signoff/igulo.toml` ended SIGNOFF OPEN, with only the project's
own `switch_overlap` row failing, which stands on `signoff/pending`, and
`signoff/igulo_core.toml` ended SIGNOFF PASS. The drawn core has no DRC error
in either deck and an LVS match for drv_last, pa_nn, ldo and the assembled
`igulo_core`, which take 1,058, 7,596, 64,596 and 85,093 um2. The three planted faults of `signoff/igulo.toml` and the layout
fault of `signoff/igulo_core.toml` were caught: the LDO's compensation removed
(`ldo_phase_margin`), one bit's keep and clear sense exchanged in the search
logic (`logic_bench`), the replica's follower at half the detector's width
(`cal_mismatch`), and the high switch's p-well tied to VSS (LVS). The sign-off of `signoff/igulo.toml` took 18.0 minutes and
the whole `.ci/run` 19.1 minutes on 8 cores, with 5,242 logged CPU seconds of
simulation. The whole transistor search took 523 CPU seconds with the model
beside it.
`signoff/pending` holds the switch overlap, which is not met, and review items
that are not rows of the specification: the stretch calibration at ff with
high resistors (1.107 dB outside CI on the 80 ohm match), the detector law of
`model_loads` at the hot crossings and for a moved target, and the planted
slow LDO of review case R7.

## 2. Drawn core

The pre-driver's last stages (drv_last), the switches (pa_nn) and the LDO are
drawn in Magic from the scripts in `layout/`, with the kit's device generators,
and `layout/igulo_core.tcl` places them in one cell, `igulo_core`, that joins
PH_HI, PH_LO, VPA, VDD and VSS and takes SW to its top edge on metal4. The
LDO's input pair is a common-centroid row with dummies, its mirror loads are
interdigitated with dummies, and the pass device sits in one row beside the
VPA decoupling array, with its supply straps doubled in metal3 and metal4 and
VPA taken up into a metal5 plane. The high switch sits in deep n-well with its
p-well tied to SW along its sides, and 4.7 pF of MIM decouples VPA beside it.
Every multi-finger gate is fed from both ends through poly bars with a contact
over every finger, which keeps each switch's gate near 4 ohm (`make gate_res`,
outside CI, adds the drawn gate resistance to the extraction and reruns
`tuning` and the overlap deck). The picture below is made by `make core_png`.

![Drawn core: drv_last, pa_nn and ldo](doc/core_layout.png)

The testbenches of `signoff/igulo.toml` simulate the three cells from Magic's
extraction (capacitance only), with the fingers that share every net and size
merged into one device by `make extracted`. `signoff/igulo_core.toml` judges
the layouts themselves (DRC, LVS, extraction), the assembled core against
`spice/igulo_core.spice`, and the drawn LDO's loop.

The specification asks for about 100 ohm at the switch node. With the high
switch's gate drive of 1.62 V at slow devices, SW cannot rise above about
0.85 V, and heat ends the high phase earlier still. The detector, which stays
on the port with its bias off, and the wire loads take a further 0.14 dB at
code 63. The match therefore presents 71 ohm, which keeps code 63 above 0 dBm
at slow devices, 1.62 V and 70 C with the port loaded as on the chip (0.306
dBm from `signoff sim signoff/igulo.toml tuning --corner ss_cold --at
temp=70` on commit 7986842), and 0.776 dBm at ss_cold in the sign-off. A PH_HI
pull-up of 22 fingers instead of 18 gave 0.09 dB more in a side run, but it
delays the fall of PH_HI and raised the overlap of the switches at ff_hot from
29.9 to 46.5 ps. The attempts are in `doc/design_notes.rst`.

## 3. Pins

The top level, `spice/igulo.spice`, has the pins in the table below. VDD and
VDD_LDO are both the main supply, kept apart so that testbenches can measure the
LDO's power.

| Pin | Direction | Function |
|---|---|---|
| VDD, VDD_LDO, VSS | supply | main supply 1.62 to 1.98 V, LDO input, ground |
| RFIN | in | 2.44 GHz carrier, a rail-to-rail square of 50 % duty cycle with 40 ps edges from 50 ohm |
| RFOUT | analog | antenna port, 50 ohm |
| CLK | in | 2 MHz search clock |
| RST_N | in | asynchronous reset, active low |
| EN | in | enables the LDO at once; the detector and the search start at the next rising CLK edge |
| FORCE, FORCE_CODE[5:0] | in | production test: the code follows FORCE_CODE while FORCE is high |
| LSB_ONLY | in | a search started with this high keeps FORCE_CODE[5:1] and decides bit 0 only |
| VTARGET, VCM | analog in | replica gate voltage and detector gate bias (1.33137 V and 1.3 V nominal) |
| CMP_OUT | out | latched comparator decision |
| DONE | out | search finished |
| VPA | analog out | PA supply, for test |

## 4. Operation

EN reaches the search logic through exactly one flop, and EN low clears the
whole search at once. While the logic is idle the code is 100000, so the LDO
heads for mid-scale as soon as EN rises. The comparator is strobed on each
falling CLK edge, and at the next rising edge the bit under trial is kept if
VDET is below VREP. DONE rises six clock periods after the capture edge, after
which the code holds and the detector and comparator draw no current. The
target is VTARGET minus VCM, set so that the search trips at 108.4 mV of port
fundamental at tt (100 mV placed 0.7 dB high, which centres the one-sided
quantization). The detector reads the port through a low-pass into the
follower's gate, so the harmonics that a detuned load raises at the port are
read 3 to 4 times less than the fundamental.

## 5. Use

The commands below do all the set-up (Python packages, netlists from the
xschem schematics, and the d_cosim library of the search logic).

| Command | What it does |
|---|---|
| `make loop` | Runs the whole transistor search at typical from EN and prints the calibrated port amplitude, with the model's code and its error against the transistors |
| `make loads` | Runs the whole transistor search into the matched port and into reflection 0.6 at 0 and 30 degrees at every corner, and into reflection 0.6 at 270 degrees (the lowest final code) at each corner, and prints the final code, port amplitude, calibration error and CPU time of each run |
| `make test` | Runs the pytest suite of the measurement code |
| `make crossed` | Runs each block's shortest testbench at the crossed corners of `benches/crossed.toml` |
| `make ldo_tail` | Runs the LDO's settling tail after a code step with the carrier on |
| `make logic` | Runs the search logic's testbench around the model and its reset test in Icarus |
| `make logic_flow` | Runs the stock OpenROAD flow on the search logic and prints its slack and violations |
| `make noise` | Runs the .noise estimates of the detector pair and the comparator at the three corners |
| `make datasheet` | Remakes the datasheet's curves and results table in `doc/` from the last sign-off's run folders and `make loads` |
| `make gate_res` | Adds the drawn gate resistance of drv_last and pa_nn to copies of the extraction and runs `tuning` at ss_cold and the gate overlap deck at ff, 1.98 V, 70 C, with and without it |
| `make core_png` | Remakes the picture of the assembled core in `doc/` |
| `make slow_ldo` | Applies the planted slow LDO of review case R7 to a copy and runs the last-bit testbench at tt on the schematics |

`make signoff` runs the whole sign-off of both configurations, as CI does.

## 6. Tools

The project needs these tools on the machine: ngspice 45 with d_cosim and
vlnggen, Verilator, xschem, Icarus Verilog, Magic and Netgen, Python 3 with
NumPy and pytest (and the klayout module for the layout picture), the sky130A
PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys,
OpenROAD and KLayout, and `signoff`, the project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` of a configuration is signed
off. Rows not yet met stand in `signoff/pending`, which CI prints.

## 7. Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | top level and the netlist view of the search logic |
| `rtl/` | search logic in SystemVerilog |
| `model/` | real-number model of the loop in SystemVerilog, and its block runs and searches in Python |
| `flow/` | OpenROAD flow settings, constraints and script of the search logic |
| `layout/` | Magic scripts of the drawn core, the finger merge and the layout picture |
| `benches/` | ngspice testbenches and their post scripts, a folder a block (`pa`, `ldo`, `detect`, `loop`, `logic`), and the design and crossed-corner configurations |
| `meas/` | waveform measurements (NumPy), tested in `tests/` |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | datasheet, design review, design notes, the curves and their generator, and the layout picture |
