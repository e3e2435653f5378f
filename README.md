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

The macro contains five analog blocks and the control logic.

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

| Block | File | Content |
|---|---|---|
| sar_sample_switch | spice/sar_sample_switch.spice | low-Vt transmission gate with its own sample_b inverter |
| sar_cdac | spice/sar_cdac.spice | 2 x 127 units of 6 x 6 um cap_mim_m3_1 and 68 dummies, written by tools/gen_cdac.py |
| sar_plate_driver | spice/sar_plate_driver.spice | vref PMOS, vssa NMOS and vcm transmission gate with break-before-make; both controls high decode to vcm |
| sar_comparator | spice/sar_comparator.spice | double-tail latch with PMOS input pair and an output SR latch |
| sar_vcm_buffer | spice/sar_vcm_buffer.spice | res_high_po divider, ibias mirrors with wake boost, 5T PMOS-input OTA, 5 pF MIM |
| sar_adc8_core | spice/sar_adc8_core.spice | the blocks, 20 pF of vref MIM decoupling and estimated wire loads |
| sar_adc8 | spice/sar_adc8.spice | the core and the control logic (rtl/) as a Verilator d_cosim instance |

## 2. Results

Every figure below comes from the schematic (transistor netlists with junction
areas and estimated wire loads, no layout extracted). The converter rows come
from `signoff run signoff/sar_adc8.toml` on 2026-12-24. The block figures come
from `signoff sim` runs of the named bench on the same schematics. No mismatch
was applied except where a sample count is given.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| levels, worst code error of 12 DC levels | at most 1 LSB | 0 LSB typical and fast, 1 LSB slow | all | levels bench, signoff run |
| function_typical, sine residual against a fitted sine | at most 1 LSB | 0.31 LSB | typical | sine bench, signoff run |
| function_corners | at most 1 LSB | 0.31 typical, 0.34 fast, 1.18 slow (missed) | all | sine bench, signoff run |
| analog_power at 1 MS/s, full-scale input | at most 60 uW | 30.4 uW | typical | sine bench, signoff run |
| wake_first_conversion, 2 us after release | at most 1 LSB | 1 LSB at 0 C, 0 LSB at 105 C | slow | wake bench, signoff run |
| powerdown_current, vdda and vref | at most 3 uA | 0.53 uA (the 2 uA ibias current is the bench's own and flows on) | fast | powerdown bench, signoff run |
| comparator_offset, sigma | at most 4 mV | 2.11 mV over 30 samples | typical | comparator_offset bench, signoff run |
| vcm_phase_margin, loaded by both arrays through their drivers | at least 55 deg | 94.1 to 96.4 deg | all | vcm_loop bench, signoff run |
| model_agreement, model_sndr | | not built | | |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 over 189 checks | none | logic_reset bench, signoff run |
| logic bench, flow and slack rows | | not built | | |

The project adds four rows of its own, judged in the same run.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| driver_illegal_code, plate distance from vcm with both controls high | at most 5 mV | 0 mV | all | driver_illegal bench, signoff run |
| function_applied, sine error against the applied input | at most 1 LSB | 0.29 typical and fast, 1.05 slow (missed) | all | sine bench, signoff run |
| wake_after_reset, first conversion after pd falls with a reset pulse | at most 1 LSB | 0 LSB at 0 C and 105 C | slow | wake_reset bench, signoff run |
| comparator_decision, 2.3 mV held through reset | at most 20 ns | 3.1 to 9.0 ns | all | comparator_speed bench, signoff run |

The following block figures support the rows above.

| Figure | Result | Corner | Run |
|---|---|---|---|
| vcm at the first sampling edge after wake | 0.601 V at 0 C and 105 C | slow | wake bench, signoff run |
| comparator decision, 2.3 mV at 0.45 to 0.75 V | 9.0 ns worst | slow | comparator_speed bench |
| comparator input capacitance, evaluating / reset | 90 fF / 34 fF | typical | comparator_cin bench |
| top-plate parasitic in reset: comparator, open switch and wiring estimate | 62 fF against a 72 fF unit, so no termination | typical | comparator_cin and switch benches |
| sampling switch on-resistance at 0.6 V, worst over 0.05 to 1.15 V | 250 ohm, 1.11 kohm | slow | switch bench |
| sampling switch third harmonic at 437.5 kHz | -58.5 dBc (0.67 mV) | slow | switch bench |
| sampling switch capacitance when open | 12.5 fF | slow | switch bench |
| plate settling to 0.05 LSB, weight 64 | 19.2 ns | slow | driver_settle bench |
| plate offset from vcm with both controls high | 0 mV | all | driver_illegal bench, signoff run |
| plate driver leakage, seven drivers | 3.0 nA | fast | driver_leakage bench |
| Vcm buffer supply current, vdda and vref | 8.9 uA | typical | vcm_start bench |

The shortest bench of each block was also run once, outside CI, at two
crossings of the specification's ranges: ff at 1.62 V and 105 C, and ss at
1.62 V and 105 C (`signoff sim` with `--at`). Every block worked at both, as
the table below shows. Crossings of the passive corners against the
transistor corners were not run.

| Bench, figure | ff, 1.62 V, 105 C | ss, 1.62 V, 105 C |
|---|---|---|
| comparator_speed, decision_ns (wrong decisions) | 4.5 ns (0) | 6.2 ns (0) |
| vcm_loop, phase_margin_deg | 96.5 deg | 94.2 deg |
| vcm_start, vcm error 2 us after release | 2.4 mV | not run |
| driver_settle, settle_ns | 12.7 ns | 17.3 ns |
| driver_illegal, illegal_plate_error_mv | 0 mV | not run |
| switch, ron_mid_ohm and hd3_db | 211 ohm, -62.3 dBc | 315 ohm, -60.2 dBc |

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
Icarus Verilog, the sky130A PDK under $PDK_ROOT, Python 3 with numpy, scipy and
pytest (installed by `make deps`), and the sign-off command `signoff`.
`.ci/run` installs the packages and runs `make test` on a clean clone.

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
| clk | input | 16 MHz clock; it must run before pd falls and for at least 4 rising edges after pd rises |
| rst_n | input | asynchronous reset, active low, released through a two-stage synchroniser; reset is the powered-down state |
| pd | input | power-down, active high, synchronised by two flip-flops |
| dout[7:0] | output | offset binary, 128 + floor((vinp - vinn) / LSB) clamped to 0..255 |
| valid | output | high for one clock period after every completed conversion |

## 5. Timing

A conversion takes 16 cycles of 62.5 ns. Tracking runs from the rising edge of
cycle 0 to the falling edge of cycle 7. Bits 7 to 0 are decided on the rising
edges of cycles 8 to 15 and captured on the falling edges, where plate pairs 6
to 0 move. The result is published with valid at the next cycle 0. After pd
falls, wake is high for 16 cycles and cycle 0 of the first conversion comes 32
rising edges after the edge at which pd fell. A conversion cut short by pd or
rst_n publishes nothing, and dout keeps the last completed code.

## 6. Documents

doc/design_review.rst holds the review findings and the runs that cover them.
doc/failures.rst records each design failure met, with its cause and fix.
