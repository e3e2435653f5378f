# artful-probe: 8-bit SAR converter macro on SKY130

artful-probe is a power-gated, 8-bit, 1 MS/s differential successive-approximation
converter for on-die supply and temperature telemetry, built as a hard macro on
SKY130 (sky130A). It samples on the top plates of a binary MIM array and uses
Vcm-based bottom-plate switching: every bottom plate rests at Vcm, the MSB is
decided on the sampled input alone, and after each decision one plate pair
moves, one plate to VRP and its partner to VRN. Plates of lower bits stay at
Vcm while the previous step settles. Full scale is +/-1.2 V differential at a
0.6 V input common mode (1 LSB = 9.375 mV), referred to a 1.2 V reference.
Between samples the macro sleeps, and the first conversion that starts 2 us
after power-down is released lands within 1 LSB of the settled code.

## 1. Block diagram

The macro contains five analog blocks and the control logic. Four of the
blocks are drawn, each by one short Magic Tcl script from the kit's device
generators, and every converter bench simulates their extractions; the plate
drivers are still schematic.

```
 vinp --[sample switch]--+-- top_p ----------------+
                         |  [C-DAC, 2 x 127 Cu]     +--[comparator]-- outp/outn --+
 vinn --[sample switch]--+-- top_n ----------------+                              |
                            ^ 14 bottom plates                                    v
                   [plate drivers] <-- plate controls -- [control logic (SystemVerilog)]
                    ^     ^     ^                              ^   clk, rst_n, pd
                   vref  vcm   vssa                            +-- dout[7:0], valid
                         ^
   vref, ibias --> [Vcm buffer: divider, 5T OTA, MIM decoupling]
```

The table lists the blocks and the files that hold them.

| Block | File | Content |
|---|---|---|
| sar_sample_switch | spice/sar_sample_switch.spice, layout/sar_sample_switch.tcl | low-Vt transmission gate with its own sample_b inverter; drawn with the NMOS as four and the PMOS as eight 2 um fingers, out on the shared inner strips |
| sar_cdac | spice/sar_cdac.spice, layout/sar_cdac.tcl | 2 x 127 units of 6 x 6 um cap_mim_m3_1 and 88 dummies in common centroid, no termination; netlist written by tools/gen_cdac.py |
| sar_plate_driver | spice/sar_plate_driver.spice | vref PMOS, vssa NMOS and vcm transmission gate with break-before-make; both controls high decode to vcm |
| sar_comparator | spice/sar_comparator.spice, layout/sar_comparator.tcl | double-tail latch with PMOS input pair and an output SR latch; drawn mirror-symmetric, input pair of 8 fingers a device in two rows |
| sar_vcm_buffer | spice/sar_vcm_buffer.spice, layout/sar_vcm_buffer.tcl | res_high_po divider, ibias mirrors with wake boost, 5T PMOS-input OTA, 5 pF MIM |
| sar_adc8_core | spice/sar_adc8_core.spice | the blocks, transistor buffers for sample and the comparator clock, 20 pF of vref MIM decoupling, and wire estimates between the blocks |
| sar_adc8 | spice/sar_adc8.spice | the core and the control logic (rtl/) as a Verilator d_cosim instance |

The array is 185.6 x 157.2 um. Its grid of 16 columns and 17 rows sits inside
a one-unit dummy ring at a pitch of 9.0 x 7.54 um. The middle row is a row of
dummies between the top_p and top_n quadrants and holds plates p0 and n0 at
the axis, with four spare dummies above and below them. Each plate takes
groups of units mirrored about the vertical axis between top_p and top_n, so
every plate but plate 0 is centred exactly and plate 0 lies 0.46 pitch off.
Every unit is drawn with the same surroundings, all tied to its own bottom
plate: a metal4 strap over its half of each row gap, a metal4 guard on the
capm side of its top plate, metal1 under its half of every gap, and metal2
lines beside the tracks under it. No geometry is fitted to the extractor's
figures. The 88 dummies (70 in the ring, 14 in the middle row and 4 spares)
have both plates on vssa. LVS drops them and compares the 14 plates, with
parallel units merged, and the 18 ports. The picture shows the layout as the
script builds it (`make layout-picture`, metal1 not drawn).

![Drawn capacitor array](doc/sar_cdac_layout.png)

Magic places the MIM layer out of its metal order and counts the metal4 over
each unit once more beside the device (c0, 3.65 fF for one unit extracted
alone). The extracted netlist is simulated as it is, so every unit carries
that double count. Inside the array a unit also carries 1.8 fF more wiring to
its own bottom plate, which scales every weight alike. Weight errors are
therefore taken against the array's own mean unit.

The comparator is 27.4 x 50.65 um and mirror-symmetric about a vertical axis
that carries the clock buffer and the tails. The input pair is two rows of
8 fingers a device (6.88 / 0.2 um), ABBA over BAAB in one n-well, each row
ending on the tail with a dummy wholly on it. The pull-ups and both
cross-coupled pairs are common-centroid quads, and each side carries its own
lat and di buses, which cross once in a screened block.

![Drawn comparator](doc/sar_comparator_layout.png)

The sampling switch is 81.4 um2: the sample_b inverter beside the gate's
PMOS in one n-well, then the NMOS. Each source and drain strip reaches metal1
only over the part next to its own track, which keeps in and out metal apart.
The same cell serves both sides.

![Drawn sampling switch](doc/sar_sample_switch_layout.png)

The Vcm buffer is 129.7 x 56.0 um. Its divider is sixteen res_high_po strips
with the upper and lower segments alternating and a dummy strip on vssa at
each end. The input pair is one ABBA row of 10 um fingers in its own well on
tail, with its dummies wholly on tail, and the load is an ABBA pair of 1 um
fingers. The tail and bias units each stand in one row with their diodes at
the centre. Magic counts the metal4 over each MIM once more, 55 fF on a vcm
unit and 49 fF on the tap capacitor (4.4 percent).

![Drawn Vcm buffer](doc/sar_vcm_buffer_layout.png)

## 2. Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit
840251e on 2026-12-25, with an empty HOME (`signoff run` on all five
configurations, each SIGNOFF PASS, 18 min 17 s on 8 cores), unless another
run is named. The commits after it change documents and pictures, and copy
the locked limits of the drawn plate drivers and the assembled core, which
stand open in signoff/pending because neither is built yet.
Converter figures come from the drawn switch, array, comparator and buffer,
each extracted for capacitance only, and from the schematic plate drivers
with junction areas; the wires between blocks keep their estimates. This
view is written "drawn" below. Block figures come from the configuration of
the drawn block, with its neighbours as stated there. Model figures come from
the real-number model with its parameters taken, at the same corner, from
block runs of the drawn view. The converter benches run at reltol 1e-4, at
which each of them gives the same codes at slow as at 1e-5 (Section 2.3). No
mismatch was applied except where a sample count is given.

### 2.1 Rows of the specification

The rows of the specification are judged as follows. Each of the 12 levels
sits a quarter LSB above or below the transition into its code.

| Row | Limit | Result | Corner | View | Bench |
|---|---|---|---|---|---|
| levels, worst code error of 12 DC levels | at most 1 LSB | 1 typical, 0 slow, 1 fast (level 10 + 0.25 LSB reads 9) | all | drawn | levels |
| function_typical, sine residual against a fitted sine | at most 1 LSB | 0.29 LSB | typical | drawn | sine |
| function_corners | at most 1 LSB | 0.29 typical, 0.25 slow, 0.49 fast, at the bench's own sampling phases (at slow the same sine at other phases gives a worst residual above 1 LSB) | all | drawn | sine |
| analog_power at 1 MS/s, full-scale input | at most 60 uW | 34.9 uW | typical | drawn | sine |
| wake_first_conversion, first conversion after release | at most 1 LSB | 0 LSB at 0 C and 105 C | slow | drawn | wake |
| powerdown_current, vdda and vref | at most 3 uA | 0.53 uA (the 2 uA ibias current is the bench's own and flows on) | fast | drawn | powerdown |
| comparator_offset, sigma | at most 4 mV | 2.33 mV over 30 samples | typical | extracted comparator | comparator_offset |
| vcm_phase_margin, loaded by both arrays through their drivers | at least 55 deg | 94.7 typical, 94.1 slow, 96.3 fast | all | drawn | vcm_loop |
| model_agreement, model codes against transistor codes at the 12 levels | at most 1 LSB | 0 LSB at every corner | all | model and drawn | levels |
| model_sndr, 437.3 kHz (0.875 of Nyquist) | at least 44 dB | 46.07 dB | slow | model | model_sine |
| model_sndr_stretch (printed only) | at least 46 dB | 46.07 dB at 437.3 kHz, but the 46 dB stretch SNDR fails at slow near Nyquist | slow | model | model_sine |
| model_inl_stretch (printed only) | at most 0.7 LSB | 0.12 LSB, met | slow | model | model_sine |
| logic_bench, failures of the self-checking bench around the model | 0 | 0 (241 codes checked) | none | RTL and model | logic_bench |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | none | RTL | logic_reset |
| logic_routed, violations after detailed routing | 0 | 0 | none | routed netlist | logic_flow |
| logic_slack_slow, worst setup or hold slack, 5 percent derate | at least 0 ns | 0.106 ns | ss_n40C_1v60 | routed netlist | logic_flow |
| logic_slack_fast | at least 0 ns | 0.102 ns | ff_100C_1v95 | routed netlist | logic_flow |
| array_levels, extracted array with its real neighbours, worst residual | at most 1 LSB | 0.31 typical, 0.14 slow, 0.56 fast | all | extracted array | array_levels |
| array DRC and LVS | zero errors, match | zero errors; the 14 plates and 18 ports match | | drawn array | sar_cdac configuration |
| comparator_offset on the drawn comparator | at most 4 mV | 2.33 mV over 30 samples | typical | extracted comparator | sar_comparator configuration |
| switch_levels, the 12 levels through the drawn switches | at most 1 LSB | 0.33 typical, 0.14 slow, 0.58 fast | all | extracted switch and array | sar_sample_switch configuration |
| vcm_phase_margin on the drawn buffer | at least 55 deg | 94.8 typical, 94.1 slow, 96.4 fast | all | extracted buffer | sar_vcm_buffer configuration |

Every drawn block has zero DRC errors in KLayout and Magic and matches its
schematic in LVS. The wake benches start with vcm discharged and release pd
7.5 ns before the clock edge that catches it, so cycle 0 of the first
conversion comes 1.94 us after release, the earliest that the asynchronous
pd allows.

At fast the residual before the LSB decision is 0.72 LSB below ideal at
-1.10 V. C_p is 93 fF there against a 71 fF mean unit, which the drawn
comparator (39 fF in reset), the switch and the array's own share bring in,
and the level a quarter LSB above code 10 reads 9. The model reads the same
code.

The project adds rows of its own, judged in the same run.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| driver_illegal_code, plate distance from vcm with both controls high | at most 5 mV | 0 mV | all | driver_illegal |
| function_applied, sine error against the applied input | at most 1 LSB | 0.31 typical, 0.24 slow, 0.51 fast | all | sine |
| wake_after_reset, first conversion after pd falls with a reset pulse | at most 1 LSB | 0 LSB at 0 C and 105 C | slow | wake_reset |
| overrange_recovery, +1.25 V and -1.25 V then a mid-scale level | 0 LSB | 255, 0, then 128 as settled | all | overrange |
| levels_mismatch, device and unit-capacitor mismatch | at most 1 LSB | 1 LSB in each of 6 samples | typical | levels |
| model_residual_agreement, residual before the LSB decision, model against transistors | at most 0.25 LSB | 0.045 typical, 0.097 slow, 0.045 fast | all | levels |
| comparator_decision, 2.3 mV from comp_clk through the core's clock buffer | at most 20 ns | 6.1 typical, 12.0 slow, 5.1 fast | all | comparator_decision |
| comparator_hold, earliest output move after the capturing clock edge | at least 32 ns | 34.4 typical, 35.6 slow, 34.1 fast | all | comparator_hold |
| comparator_noise, .noise estimate | at most 600 uV | 103 typical, 106 slow, 112 fast | all | comparator_noise |
| switch_distortion, third harmonic at 437.5 kHz, differential rms | at most 1.5 mV | 1.17 typical, 0.73 slow, 0.20 fast | all | switch |
| cp_window_drawn, C_p inside C_mean +/- 0.4 C_u with the drawn switch and comparator | at least 0 fF | 17.0 typical, 31.5 slow, 3.5 fast | all | array_figures |
| array_weight_error, summed weight errors, worse side | at most 15 fF | 0.70 fF | all | array_figures |
| array_weight_plate6 to plate0, each plate's weight error | at most 2, 2, 1, 1, 1, 1, 1 fF | 0.04, 0.08, 0.01, 0.21, 0.10, 0.05, 0.24 fF | all | array_figures |
| array_coupling, top_p to top_n | at most 2 fF | 1.02 fF | all | array_figures |
| array_cp_window, schematic switch and comparator | at least 0 fF | 25.2 typical, 28.2 slow, 11.9 fast | all | array_figures |
| array_centroids, worst plate centroid from the grid centre | at most 0.5 pitch | 0.46 pitch (plate 0), 88 dummies counted | none | array_centroids |
| comparator_offset_band, offset sigma of the drawn comparator | 1.35 to 2.85 mV | 2.33 mV over 30 samples | typical | comparator_offset |
| comparator_systematic_offset, signed, no mismatch | within +/-0.3 mV | -0.044 typical, -0.033 slow, -0.073 fast | all | comparator_systematic |
| comparator_cin_match, inp against inn | at most 0.5 fF | 0.03 fF | all | comparator_cin_match |
| comparator_buffered_decision | at most 20 ns | 6.1 typical, 12.0 slow, 5.1 fast | all | comparator_decision |
| pair_centroids, input-pair finger centroids from the GDS | at most 0.05 um | 0 um (8 fingers a device) | none | pair_centroids |
| switch_open_capacitance | at most 15 fF | 12.3 typical, 12.9 slow, 12.2 fast | all | switch_off |
| switch_cp_window, drawn switch and array, schematic comparator | at least 0 fF | 11.4 fF at fast, the worst | all | array_figures |
| vcm_accuracy, settled vcm less vref / 2 | within +/-10 mV | +5.4 typical, +4.4 slow, +4.9 fast | all | vcm_start |
| vcm_start, vcm from 0.6 V 2 us after release | at most 100 mV | 1.4 mV at 0 C, 0.3 mV at 105 C | slow | vcm_start |
| vcm_powerdown_match, drawn against schematic power-down current | at most 0.1 uA | 0.00002 uA | fast | vcm_powerdown |

The planted faults are caught in the same run: a plate driver with its
request polarity swapped (driver_illegal_code), dout left without a reset
(the reset test fails and names dout), three of the four sampling NMOS
fingers left off their tracks in the switch's layout script (model_sndr at
42.63 dB), two array units swapped in position (array_centroids at 2.0
pitch) and two input-pair fingers of the comparator exchanged in position
(pair_centroids at 0.49 um).

### 2.2 Block, array and model figures

The following figures support the rows above.

| Figure | Result | Corner | Bench |
|---|---|---|---|
| vcm at the first sampling edge after wake | 0.602 V at 0 C, 0.601 V at 105 C | slow | wake |
| first conversion after wake against the fourth, top-plate voltage at the first comparison | 0.003 LSB | slow | wake, wake_reset |
| residual before the LSB decision against an ideal array, worst of 12 levels | 0.45 typical, 0.24 slow, 0.72 fast | all | levels |
| analog power with a full-scale sine | 34.9 typical, 30.2 slow, 43.1 fast (uW) | all | sine |
| model SFDR, ENOB, DNL at 437.3 kHz (0.875 of Nyquist) | 50.0 dB, 7.36 bits, 0.06 LSB (no missing code) | slow | model_sine |
| model against transistors on the sine deck's 16 conversions (`make model-compare` at commit 840251e) | no code differs at any corner | all | model_compare |
| model parameters: mean unit, C_p of top_p, noise (.noise estimate), tracking time constant | 92.4 fF, 95.1 fF, 106 uV, 15.4 ns at slow; 81.1 fF, 93.8 fF, 103 uV, 12.1 ns typical; 70.7 fF, 92.8 fF, 112 uV, 10.3 ns fast | all | levels, model_sine |
| comparator input capacitance in reset, extracted | 39.2 typical, 40.0 slow, 38.8 fast (fF) | all | array_figures |
| sampling switch open capacitance in the array figures | 11.8 typical, 12.4 slow, 11.3 fast (fF) | all | array_figures |
| C_p a side with the drawn switch and comparator, top_p | 94.4 typical, 95.7 slow, 93.4 fast (fF) | all | array_figures |
| unit wiring share inside the array | 1.82 fF | all | array_figures |
| c0, the double count of one unit extracted alone | 3.65 fF | all | array_figures |
| decision time on the schematic comparator, for comparison (`signoff sim --schematic` at commit de63e78) | 4.2 typical, 9.1 slow, 3.2 fast (ns) | all | comparator_decision |
| sampling switch on-resistance at 0.6 V and its variation over 0.05 to 1.15 V, drawn | 292 ohm, 1198 ohm | slow | switch |

### 2.3 Tolerance of the converter benches

`make convergence` ran every converter bench at slow at reltol 1e-4 and 1e-5
on the drawn view, at commit 840251e. The codes agree at both settings.

| Bench | Codes at 1e-4 and at 1e-5 |
|---|---|
| sine | 233 53 160 142 68 223 11 248 22 202 95 113 187 32 244 7 at both, fit residual 0.246 LSB |
| levels | 10 139 245 114 224 93 203 72 182 51 161 30 at both, residual 0.241 and 0.240 LSB |
| wake, 0 C and 105 C | 240 240 240 240 at both |
| wake_reset, 0 C and 105 C | 240 240 240 240 at both |
| overrange | 255 0 128 128 at both |
| powerdown | no codes; supply current 0.0074 uA at both |

The converter runs are solved with KLU, which gave the same codes as the
default sparse solver on the sine deck at typical in about three quarters of
the time. Most of the rest is device evaluation at reltol 1e-4: the same deck
at 1e-3 runs in half the time but flips decisions on residuals under 0.4 LSB.
The extracted array costs about 7 percent against its schematic (sine deck
at typical, commit a103d52).

### 2.4 Crossings

The shortest bench of each block was run once, outside CI, at four crossings
of the specification's ranges (`make crossings` at commit 840251e, drawn
view), and every block worked at each of them.

| Bench, figure (limit) | ss, 1.62 V, 0 C | ff, 1.62 V, 105 C | ss, 1.62 V, 0 C, R and C low | ff, 1.98 V, 105 C, R and C high |
|---|---|---|---|---|
| comparator_decision, decision_ns (20), wrong decisions | 11.95, 0 | 6.80, 0 | 11.95, 0 | 5.08, 0 |
| comparator_noise, uV rms (600) | 106 | 128 | 106 | 112 |
| vcm_loop, phase margin (55 deg) | 94.1 | 96.3 | 94.1 | 96.3 |
| vcm_start, vcm from 0.6 V 2 us after release (100 mV) | 3.5 mV | 6.1 mV | 3.8 mV | 2.6 mV |
| driver_settle, settle_ns (25) and tau of the vref switch (3.5 ns) | 17.1, 2.38 | 14.3, 2.32 | 15.1, 2.09 | 15.7, 2.62 |
| driver_illegal, mV (5) | 0 | 0 | 0 | 0 |
| switch, third harmonic mV rms (1.5) and dBc | 0.64, -61.9 | 0.90, -59.0 | 0.56, -63.1 | 0.26, -69.7 |
| switch, on-resistance variation (plan 250 ohm) | 1198 | 414 | 1198 | 156 |

The on-resistance variation stays above the plan's 250 ohm at the ss
crossings, as at slow, and the switch's third harmonic there stays inside
its share.

## 3. Commands

Two commands do all of the set-up. The first runs the main job, a whole
conversion of a 437.5 kHz sine on transistors at the typical corner, and
prints its codes. The second passes the tests: the measurement and logic tests
under pytest, then `signoff run` on every configuration in signoff/.

```
make sim
make test
```

`make sim` took 3 min 10 s on a clean clone of commit edd7f01, whose
sources equal those of 840251e (15 s of it building), against 4 min 15 s
before the converter runs were solved with KLU. Section 2.3 says where the
rest of the time goes.

Both need the tools of the machine image: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Magic, netgen and KLayout, Yosys and OpenROAD with the
OpenROAD flow scripts under $FLOW_HOME, the sky130A PDK under $PDK_ROOT,
Python 3 with numpy, scipy, pytest and matplotlib, and the sign-off command
`signoff`. `make deps` installs the Python packages for python3, or into a
virtual environment under build/venv where python3 is a distribution's
externally managed interpreter; every later Python step, the benches'
included, finds that environment first on PATH. Both commands build the
control library and the four layouts (`make build`). `.ci/run` installs the
packages and runs `make test` on a clean clone, in about 18 minutes on 8
cores.

Longer runs stay outside CI and are recorded in Section 2.

| Target | Runs |
|---|---|
| `make convergence` | every converter bench at slow at reltol 1e-4 and 1e-5 |
| `make crossings` | the shortest bench of each block at the four corner crossings |
| `make blocks` | block benches that no row uses, at every corner |
| `make model-compare` | the model against the transistors on the sine deck's 16 conversions at every corner, table in build/model_compare.txt |
| `make layout-picture` | doc/NAME_layout.png of every drawn block from its built layout |
| `make datasheet-plots` | the datasheet's curves (doc/datasheet_*.png) from their runs |

`signoff` is the project's sign-off and a required tool. Its last line decides:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending, which lists every figure not yet met and every
part of the specification not yet built.

## 4. Pins

The macro has the following pins.

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply 1.62 to 1.98 V, analog ground |
| vddd, vssd | supply | logic supply (same range), logic ground |
| vref | input | 1.2 V reference, applied through 100 ohm |
| vinp, vinn | input | analog inputs, 0.6 V common mode, each 0 to 1.2 V. The figures hold for a source of at most 1 kohm on each input |
| ibias | input | 2 uA bias current sourced into the macro; it keeps flowing in power-down |
| clk | input | 16 MHz clock; it must run before pd falls and for at least 4 rising edges after pd rises, and it must stop low |
| rst_n | input | asynchronous reset, active low, released through a two-stage synchroniser; reset is the powered-down state |
| pd | input | power-down, active high, synchronised by two flip-flops |
| dout[7:0] | output | offset binary, 128 + floor((vinp - vinn) / LSB) clamped to 0..255 |
| valid | output | high for one clock period after every completed conversion |

## 5. Timing

A conversion takes 16 cycles of 62.5 ns. Tracking runs for 500 ns, from the
falling edge of cycle 15 of the previous conversion, where the LSB is captured
and the plates return to vcm, to the falling edge of cycle 7. Bits 7 to 0 are
decided on the rising edges of cycles 8 to 15 and captured on the falling
edges, where plate pairs 6 to 0 move. The result is published with valid at
the next cycle 0. Every analog control is driven straight by a flip-flop
or a clock-gating cell, and the conversion and comparator clocks stop in
power-down. The plate flip-flops are the captures of the decisions, and the
code is counted from them before the plates return. After pd falls, the buffer is released and wake is high for 16
cycles from the third rising edge, and cycle 0 of the first conversion comes
on the 32nd rising edge after the last edge that still saw pd high, so 1.94
to 2.0 us after an asynchronous release. A conversion cut short by pd
publishes nothing, and dout keeps the last completed code. rst_n clears dout
and valid and returns every analog control to its power-down state at once,
so the plates return to vcm as vcm is pulled low. The comparator clock is the
exception: its clock gate holds its enable while clk is high, so a high phase
already begun is finished, and clk must therefore stop low.

## 6. Documents

doc/datasheet.rst is the macro's datasheet, with its curves. doc/model.rst
describes the real-number model of the converter, its parameters and its
benches. doc/design_review.rst holds the review findings and the runs that
cover them. doc/failures.rst records each design failure met, with its cause and fix.
