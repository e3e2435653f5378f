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

The converter figures come from the transistor schematics of the switch,
drivers, comparator and buffer with junction areas and estimated wire loads,
and from the extracted array (capacitance only). The block figures come from
the schematics alone except where the array appears in the bench, and the
array figures from the extracted array. Model figures come from the
real-number model of the converter with its parameters taken, at the same
corner, from block runs of those views. Every figure below comes from one run
of `.ci/run` on a clean clone of commit d6fa7fb on 2026-12-25 (`signoff run`
on both configurations, both SIGNOFF PASS), unless another run is named. The
converter benches run at reltol 1e-4, at which each of them gives the same
codes at slow as at 1e-5 (`make convergence`, table in 2.3). No mismatch was
applied except where a sample count is given.

### 2.1 Rows of the specification

The rows of the specification are judged as follows.

| Row | Limit | Result | Corner | View | Bench |
|---|---|---|---|---|---|
| levels, worst code error of 12 DC levels | at most 1 LSB | 0 LSB typical and slow, 1 LSB fast (codes 10 and 245 read 9 and 246) | all | transistors, extracted array | levels |
| function_typical, sine residual against a fitted sine | at most 1 LSB | 0.29 LSB | typical | transistors, extracted array | sine |
| function_corners | at most 1 LSB | 0.29 typical, 0.61 slow, 0.49 fast | all | transistors, extracted array | sine |
| analog_power at 1 MS/s, full-scale input | at most 60 uW | 32.2 uW | typical | transistors, extracted array | sine |
| wake_first_conversion, first conversion after release | at most 1 LSB | 0 LSB at 0 C and 105 C | slow | transistors, extracted array | wake |
| powerdown_current, vdda and vref | at most 3 uA | 0.53 uA (the 2 uA ibias current is the bench's own and flows on) | fast | transistors, extracted array | powerdown |
| comparator_offset, sigma | at most 4 mV | 2.10 mV over 30 samples | typical | schematic | comparator_offset |
| vcm_phase_margin, loaded by both arrays through their drivers | at least 55 deg | 94.7 typical, 94.1 slow, 96.3 fast | all | schematic | vcm_loop |
| model_agreement, model codes against transistor codes at the 12 levels | at most 1 LSB | 0 LSB at every corner | all | model and transistors | levels |
| model_sndr, near Nyquist | at least 44 dB | 46.45 dB | slow | model | model_sine |
| model_sndr_stretch (printed only) | at least 46 dB | 46.45 dB, met | slow | model | model_sine |
| model_inl_stretch (printed only) | at most 0.7 LSB | 0.12 LSB, met | slow | model | model_sine |
| logic_bench, failures of the self-checking bench around the model | 0 | 0 (209 codes checked) | none | RTL and model | logic_bench |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | none | RTL | logic_reset |
| logic_routed, violations after detailed routing | 0 | 0 | none | routed netlist | logic_flow |
| logic_slack_slow, worst setup or hold slack, 5 percent derate | at least 0 ns | 0.647 ns | slow Liberty | routed netlist | logic_flow |
| logic_slack_fast | at least 0 ns | 0.204 ns | fast Liberty | routed netlist | logic_flow |
| array_levels, extracted array with its real neighbours, worst residual | at most 1 LSB | 0.28 typical, 0.10 slow, 0.52 fast | all | extracted array | array_levels |
| array DRC and LVS | zero errors, match | zero errors, 324 devices and 18 ports match | | drawn array | sar_cdac configuration |

The wake benches start with vcm discharged and release pd 7.5 ns before the
clock edge that catches it, so cycle 0 of the first conversion comes 1.94 us
after release, the earliest that the asynchronous pd allows.

The gain error at fast takes about 0.5 LSB at +/-1.10 V (the levels bench's
residual before the LSB decision is 0.54 LSB off). C_p above the mean unit
accounts for about 0.13 LSB of it, and most of the rest is the sampling
switch's channel charge. It moves the two outer levels by one code there, and
the model reads the same two codes.

The project adds rows of its own, judged in the same run.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| driver_illegal_code, plate distance from vcm with both controls high | at most 5 mV | 0 mV | all | driver_illegal |
| function_applied, sine error against the applied input | at most 1 LSB | 0.31 typical, 0.54 slow, 0.51 fast | all | sine |
| wake_after_reset, first conversion after pd falls with a reset pulse | at most 1 LSB | 0 LSB at 0 C and 105 C | slow | wake_reset |
| overrange_recovery, +1.25 V and -1.25 V then a mid-scale level | 0 LSB | 255, 0, then 128 as settled | all | overrange |
| levels_mismatch, device and unit-capacitor mismatch | at most 1 LSB | 1 LSB in 4 of 6 samples, 0 in the others | typical | levels |
| comparator_decision, 2.3 mV held through reset | at most 20 ns | 3.1 fast, 4.1 typical, 9.0 slow | all | comparator_speed |
| comparator_hold, earliest output move after the capturing clock edge | at least 32 ns | 33.4 typical, 34.1 slow, 33.2 fast | all | comparator_hold |
| comparator_noise, .noise estimate | at most 600 uV | 115 typical, 120 slow, 126 fast | all | comparator_noise |
| switch_distortion, third harmonic at 437.5 kHz, differential rms | at most 1.5 mV | 0.97 typical, 0.99 slow, 0.17 fast | all | switch |
| array_weight_error, summed weight errors, worse side | at most 15 fF | 1.54 fF | all | array_figures |
| array_centroids, worst plate centroid from the grid centre | at most 0.5 pitch | 0.5 pitch (plate 0) | none | array_centroids |

The planted faults are caught in the same run: a plate driver with its
request polarity swapped (driver_illegal_code), dout left without a reset
(logic_reset), a sampling NMOS drawn a tenth wide (model_sndr) and two array
units swapped in the layout (array_centroids).

### 2.2 Block, array and model figures

The following figures support the rows above.

| Figure | Result | Corner | Bench |
|---|---|---|---|
| vcm at the first sampling edge after wake | 0.602 V at 0 C, 0.601 V at 105 C | slow | wake |
| first conversion after wake against the fourth, top-plate voltage at the first comparison | 0.002 LSB | slow | wake, wake_reset |
| residual before the LSB decision against an ideal array, worst of 12 levels | 0.28 typical, 0.11 slow, 0.54 fast, 0.28 to 0.29 LSB over 6 mismatch samples | all | levels |
| analog power with a full-scale sine | 32.2 typical, 28.1 slow, 39.1 fast (uW) | all | sine |
| model SFDR, ENOB, DNL near Nyquist | 51.3 dB, 7.42 bits, 0.07 LSB (no missing code) | slow | model_sine |
| model against transistors on the sine deck's 16 conversions, codes that differ (`make model-compare` on 2026-12-25 at commit f0e9cb1, outside CI) | none typical, 2 slow, 4 fast, each by one code toward mid-scale | all | model_compare |
| model parameters: mean unit, C_p of top_p, noise (.noise estimate), tracking time constant | 92.0 fF, 82.4 fF, 120 uV, 14.5 ns at slow; 80.7 fF, 80.7 fF, 115 uV, 12.0 ns typical; 70.3 fF, 79.4 fF, 126 uV, 10.3 ns fast | all | levels, model_sine |
| comparator input capacitance, reset phase | 31.3 fF (AC) | typical | array_figures |
| sampling switch on-resistance at 0.6 V, variation over 0.05 to 1.15 V | 251 ohm, 1008 ohm | slow | switch |
| sampling switch capacitance when open | 12.5 fF | slow | switch |
| unit device capacitance and mean unit of the extracted array | 75.6 / 80.7 fF typical, 87.0 / 92.0 slow, 65.3 / 70.3 fast | all | array_figures |
| c0, the double count of one unit extracted alone | 3.65 fF | all | array_figures |
| C_p a side (array 23.4 fF, comparator, open switch, 15 fF wire estimate) | 81.3 typical, 83.0 slow, 80.0 fast (fF) | all | array_figures |
| C_p inside C_u,eff +/- 0.4 C_u | 29.4, 25.8 and 16.1 fF of margin | all | array_figures |
| top_p to top_n coupling in the array | 1.09 fF | all | array_figures |
| largest single plate weight error against its budget | 0.43 of its budget (plate 0) | all | array_figures |

### 2.3 Tolerance of the converter benches

`make convergence` ran every converter bench at slow at reltol 1e-4 and 1e-5,
on the extracted array, on 2026-12-25, after the clock-gated control and the
present wake benches were in place. The codes agree at both settings.

| Bench | Codes at 1e-4 and at 1e-5 |
|---|---|
| sine | 233 53 161 141 68 222 11 248 22 202 94 114 187 33 244 7 at both, fit residual 0.607 LSB |
| levels | 10 140 245 115 224 94 203 73 182 52 161 31 at both, and the model's codes equal them |
| wake, 0 C and 105 C | 240 240 240 240 at both |
| wake_reset, 0 C and 105 C | 240 240 240 240 at both |
| overrange | 255 0 128 128 at both |
| powerdown | no codes; supply current 0.0065 uA at both |

### 2.4 Crossings

The shortest bench of each block was also run once, outside CI, at four
crossings of the specification's ranges (`make crossings`, schematic blocks
with the extracted array), and every block worked at each of them. The
on-resistance variation stays above the plan's 250 ohm at the ss crossings,
as at slow, and the switch's third harmonic there stays inside its share.

| Bench, figure (limit) | ss, 1.62 V, 0 C | ff, 1.62 V, 105 C | ss, 1.62 V, 0 C, R and C low | ff, 1.98 V, 105 C, R and C high |
|---|---|---|---|---|
| comparator_speed, decision_ns (20), wrong decisions | 8.98, 0 | 4.50, 0 | 8.98, 0 | 3.08, 0 |
| comparator_noise, uV rms (600) | 120 | 145 | 120 | 126 |
| vcm_loop, phase margin (55 deg) | 94.1 | 96.4 | 94.1 | 96.3 |
| vcm_start, vcm error 2 us after release (100 mV) | 0.25 mV | 1.77 mV | 0.23 mV | 1.48 mV |
| driver_settle, settle_ns (25) and tau of the vref switch (3.5 ns) | 17.1, 2.38 | 14.3, 2.32 | 15.1, 2.09 | 15.7, 2.62 |
| driver_illegal, mV (5) | 0 | 0 | 0 | 0 |
| switch, third harmonic mV rms (1.5) and dBc | 0.88, -59.2 | 0.76, -60.5 | 0.77, -60.4 | 0.22, -71.3 |
| switch, on-resistance variation (plan 250 ohm) | 1008 | 378 | 1008 | 149 |

## 3. Commands

Two commands do all of the set-up. The first runs the main job, a whole
conversion of a near-Nyquist sine on transistors at the typical corner, and
prints its codes. The second passes the tests: the measurement and logic tests
under pytest, then `signoff run` on every configuration in signoff/.

```
make sim
make test
```

Both need the tools of the machine image: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Magic, netgen and KLayout, Yosys and OpenROAD with the
OpenROAD flow scripts under $FLOW_HOME, the sky130A PDK under $PDK_ROOT,
Python 3 with numpy, scipy, pytest and matplotlib (installed by `make deps`), and the
sign-off command `signoff`. Both build the control library and the array
layout (`make build`). `.ci/run` installs the packages and runs `make test` on
a clean clone, in about 15 minutes on 8 cores.

Longer runs stay outside CI and are recorded in Section 2.

| Target | Runs |
|---|---|
| `make convergence` | every converter bench at slow at reltol 1e-4 and 1e-5 |
| `make crossings` | the shortest bench of each block at the four corner crossings |
| `make blocks` | block benches that no row uses, at every corner |
| `make model-compare` | the model against the transistors on the sine deck's 16 conversions at every corner, table in build/model_compare.txt |
| `make layout-picture` | doc/sar_cdac_layout.png from the built layout |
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
| vinp, vinn | input | analog inputs, 0.6 V common mode, each 0 to 1.2 V |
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
