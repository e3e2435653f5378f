..
   ------------------------------------------------------------------------------
   datasheet.rst  Datasheet of the SAR converter macro
   ------------------------------------------------------------------------------

==========================================
artful-probe: 8-bit SAR converter macro
==========================================

1. Description
==============

artful-probe is a power-gated, 8-bit, 1 MS/s differential successive-approximation
converter on SKY130 (sky130A), built as a hard macro for on-die supply and
temperature telemetry. It samples on the top plates of a binary MIM array and
uses Vcm-based bottom-plate switching. Every bottom plate rests at Vcm, the MSB
is decided on the sampled input alone, and after each decision one plate pair
moves, one plate to VRP and its partner to VRN. Plates of lower bits stay at
Vcm while the previous step settles, so the differential step does not depend
on the accuracy of Vcm.

Full scale is +/-1.2 V differential at a 0.6 V input common mode, referred to
a 1.2 V reference (1 LSB = 9.375 mV). A 16 MHz clock is divided by 16 for each
conversion. Between samples the macro sleeps with its clocks stopped, its Vcm
buffer off and its plates held at Vcm, and the first conversion that starts
2 us after power-down is released must land within 1 LSB of the settled code.
No trim exists, and every offset is untrimmed.

2. Block diagram
================

The macro contains five analog blocks and the control logic.

::

    vinp --[sample switch]--+-- top_p ----------------+
                            |  [C-DAC, 2 x 127 Cu]     +--[comparator]-- outp/outn --+
    vinn --[sample switch]--+-- top_n ----------------+                              |
                               ^ 14 bottom plates                                    v
                      [plate drivers] <-- plate controls -- [control logic (SystemVerilog)]
                       ^     ^     ^                              ^   clk, rst_n, pd
                      vref  vcm   vssa                            +-- dout[7:0], valid
                            ^
      vref, ibias --> [Vcm buffer: divider, 5T OTA, MIM decoupling]

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Content
   * - Sampling switch
     - Low-Vt transmission gate (8/0.15 NMOS, 16/0.35 PMOS) with its own
       sample_b inverter, one a side
   * - Capacitor array
     - 2 x 127 units of 6 x 6 um cap_mim_m3_1 and 70 dummies in common
       centroid, no termination
   * - Plate drivers
     - vref PMOS, vssa NMOS and vcm transmission gate with break-before-make,
       width scaled with weight; both controls high decode to vcm
   * - Comparator
     - Double-tail latch with a PMOS input pair and an output SR latch that
       holds the decision through reset
   * - Vcm buffer
     - res_high_po divider from vref, ibias mirrors with a wake boost leg,
       five-transistor PMOS-input OTA in unity feedback, 5 pF MIM on vcm
   * - Core
     - The blocks, transistor buffers for sample and the comparator clock,
       and 20 pF of MIM decoupling on vref
   * - Control logic
     - Sequencer, two-stage reset and power-down synchronisers, and
       latch-based clock gates for the conversion and comparator clocks

3. Pins
=======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - Analog supply 1.62 to 1.98 V, analog ground
   * - vddd, vssd
     - supply
     - Logic supply (same range), logic ground
   * - vref
     - input
     - 1.2 V reference, applied through 100 ohm
   * - vinp, vinn
     - input
     - Analog inputs, 0.6 V common mode, each 0 to 1.2 V
   * - ibias
     - input
     - 2 uA bias current sourced into the macro. It keeps flowing in
       power-down.
   * - clk
     - input
     - 16 MHz clock. It must run before pd falls and for at least 4 rising
       edges after pd rises, and it must stop low.
   * - rst_n
     - input
     - Asynchronous reset, active low, released through a two-stage
       synchroniser. Reset is the powered-down state, and it clears dout and
       valid.
   * - pd
     - input
     - Power-down, active high, synchronised by two flip-flops
   * - dout[7:0]
     - output
     - Offset binary, 128 + floor((vinp - vinn) / LSB) clamped to 0..255
   * - valid
     - output
     - High for one clock period after every completed conversion, a
       repeated code included

4. Timing
=========

4.1 Conversion
--------------

A conversion takes 16 cycles of 62.5 ns. Tracking lasts 500 ns, from the
falling edge of cycle 15 of the previous conversion to the falling edge of
cycle 7. The events of one conversion are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Clock edge
     - Event
   * - Cycle 0, rising
     - dout and valid updated with the previous result
   * - Cycle 7, falling
     - sample falls and tracking ends
   * - Cycles 8 to 15, rising
     - Comparator clock rises, bit 7 down to bit 0 decided
   * - Cycles 8 to 14, falling
     - Decision captured, comparator reset, plate pair 6 down to 0 moves
   * - Cycle 15, falling
     - LSB captured, every plate returns to vcm, sample rises

Every analog control is driven straight by a flip-flop or a clock-gating
cell. The two plate flip-flops of a pair are the capture of its decision,
each from its own comparator output, and the code is counted from the plates
before they return: code = 127 + LSB + the sum over k of (down - up) 2^k. A
pair whose two flip-flops disagree on an output that moved inside the
capture window stays at vcm and adds nothing, so the code always agrees with
the charge on the array. A conversion cut short by pd publishes nothing, and
dout keeps the last completed code. rst_n clears dout and valid and returns
every analog control to its power-down state at once, so the plates return
to vcm as vcm is pulled low. The comparator clock is the exception: its
clock gate holds its enable while clk is high, so a high phase already begun
is finished, and clk must therefore stop low.

4.2 Power-down and wake-up
--------------------------

Power-down is entered on the free-running clock. The table counts rising
edges of clk from the first edge at which pd is high.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Rising edge
     - Event
   * - 1, 2
     - pd passes the two-stage synchroniser. On the falling edge after edge 2
       the running conversion is abandoned, every plate returns to vcm and
       the sampling switches close.
   * - 3
     - The sequencer sleeps and valid is cleared. The buffer and divider
       switch off and vcm is pulled low. The conversion and comparator clocks
       stop after the following falling edge.
   * - 4
     - clk may stop after this edge. The spare edge covers a pd that reaches
       the synchroniser one edge late.

The plates reach vcm before vcm is pulled low, so no top plate is kicked
below ground. While pd is high the sampling switches stay closed, every plate
stays on vcm through its transmission gate, vcm sits at vssa, and the ibias
diode stays biased, so no node floats.

Wake-up follows the fall of pd. The table counts rising edges of clk from the
first edge at which pd is low.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Rising edge
     - Event
   * - 1, 2
     - pd passes the two-stage synchroniser
   * - 3
     - The buffer and divider switch on, wake rises and the conversion clock
       restarts
   * - 19
     - wake falls after 16 cycles, which ends the buffer's boost leg
   * - 32
     - Cycle 0 of the first conversion, 31 periods after edge 1. Its sampling
       edge follows 7.5 cycles later.

Because pd is asynchronous, cycle 0 of the first conversion comes 1.94 to
2.0 us after pd falls, and its sampling edge 2.41 to 2.47 us after. A fall of
pd just before a rising edge gives the earliest start, which the wake-up
testbenches use. vcm must be within 0.1 V of 0.6 V at the first sampling
edge. Leaving reset with pd low runs the same wake-up sequence.

5. Electrical characteristics
=============================

5.1 Conditions
--------------

Every figure is taken at one of three corners of process, supply and
temperature, listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 50

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - slow
     - ss
     - 1.62 V
     - 0 C
     - resistors and capacitors high
   * - fast
     - ff
     - 1.98 V
     - 105 C
     - resistors and capacitors low

The wake-up figures are also taken at slow and 105 C. The testbenches drive
the macro through real source impedances: vref through 100 ohm, each input
through 1 kohm, clk through 50 ohm with 1 ns edges, and ibias as 2 uA with
10 Mohm and 1 pF. Converter runs use reltol 1e-4, at which every converter
testbench gave the same codes at slow as at 1e-5 (``make convergence``,
2026-12-25, outside CI). No mismatch is applied unless a sample count is
given. Noise figures are estimates from .noise, because ngspice devices are
silent in a transient.

5.2 Views and runs
------------------

Each figure names the view it was simulated on, from the list below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - View
     - Netlist
   * - schematic
     - Transistor schematics with junction areas and estimated wire loads
   * - schematic blocks, extracted array
     - Schematics of the switch, drivers, comparator and buffer with the
       extracted capacitor array (capacitance only). In converter runs the
       control logic is co-simulated in ngspice.
   * - extracted array
     - The drawn capacitor array, extracted for capacitance only
   * - drawn array
     - The unit placement read from the built array layout
   * - model
     - The real-number model of Section 6, with its parameters taken from
       block runs of the schematic blocks and the extracted array at the
       same corner
   * - RTL, routed netlist
     - The control logic in Icarus, and as placed and routed on sky130hd

Each figure also names its run, from the list below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CI
     - The CI run of 2026-12-25 (sign-off of commit d6fa7fb): ``.ci/run`` on
       a clean clone, which passed the tests and ran ``signoff run`` on both
       configurations, each ending in SIGNOFF PASS
   * - MODEL
     - ``signoff sim`` of the model_sine testbench at typical and fast on
       2026-12-25 at commit f0e9cb1 (``--samples 0 -j 1``), outside CI
   * - COMPARE
     - ``make model-compare`` on 2026-12-25 at commit f0e9cb1, which ran the
       model_compare testbench at typical, slow and fast, outside CI

Commit f0e9cb1 differs from d6fa7fb only in the script, tests and make target
that draw the curves of Section 7. CI runs the model_sine testbench at slow
alone, so the model's spectrum and code-density figures at typical and fast
come from MODEL. No transistor record was long enough for SNDR, INL or DNL,
so those figures come from the model only.

5.3 Converter
-------------

The converter figures below come from the typical, slow and fast corners.
Typ is the typical corner, and Min and Max are the extremes over the three
corners, with the corner named. Where a figure was taken at one corner or
over mismatch samples only, this is named beside it. The sine testbench
converts 16 samples of a 437.5 kHz sine at -0.5 dBFS, and the model_sine
testbench 4096 samples of a coherent 437.3 kHz sine at -0.5 dBFS and a ramp
of 8192 conversions across 1.025 full scales.

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 11 7 19 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Worst code error of 12 DC levels (codes 10 to 245)
     - 0 (typical, slow)
     - 0
     - 1 (fast)
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Residual before the LSB decision against an ideal array, worst of 12
       levels
     - 0.11 (slow)
     - 0.28
     - 0.54 (fast)
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Worst code error of 12 DC levels with device and unit-capacitor
       mismatch, 6 samples at typical
     - 0
     -
     - 1
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Residual before the LSB decision with mismatch, 6 samples at typical
     - 0.28
     -
     - 0.29
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Worst residual of the 16-sample sine against a fitted sine
     - 0.29 (typical)
     - 0.29
     - 0.61 (slow)
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Worst error of the same sine against the applied input
     - 0.31 (typical)
     - 0.31
     - 0.54 (slow)
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Code error of a mid-scale level converted after +1.25 V and -1.25 V
       (which read 255 and 0)
     - 0
     - 0
     - 0
     - LSB
     - schematic blocks, extracted array
     - CI
   * - SNDR of the 4096-sample sine
     - 46.45 (slow)
     - 48.85
     - 49.40 (fast)
     - dB
     - model
     - CI (slow), MODEL
   * - SFDR, same record
     - 51.3 (slow)
     - 59.3
     - 67.5 (fast)
     - dB
     - model
     - CI (slow), MODEL
   * - ENOB, same record
     - 7.42 (slow)
     - 7.82
     - 7.91 (fast)
     - bit
     - model
     - CI (slow), MODEL
   * - INL, worst, code density of the ramp, end-point line
     - 0.059 (fast)
     - 0.060
     - 0.120 (slow)
     - LSB
     - model
     - CI (slow), MODEL
   * - DNL, worst, same record
     - 0.067 (fast)
     - 0.069
     - 0.071 (slow)
     - LSB
     - model
     - CI (slow), MODEL
   * - Missing codes, same record
     - 0
     - 0
     - 0
     -
     - model
     - CI (slow), MODEL
   * - Model code against transistor code at each of the 12 DC levels, worst
     - 0
     - 0
     - 0
     - LSB
     - model, schematic blocks, extracted array
     - CI
   * - Model code against transistor code at each of the 16 sine samples,
       worst
     - 0 (typical)
     - 0
     - 1 (slow, fast)
     - LSB
     - model, schematic blocks, extracted array
     - COMPARE

The gain error at fast takes about 0.5 LSB at +/-1.10 V. C_p above the mean
unit accounts for about 0.13 LSB of it, and most of the rest is the sampling
switch's channel charge. It moves the two outer levels by one code at fast,
and the model reads the same two codes.

5.4 Power and wake-up
---------------------

Supply figures are the average vdda and vref current or power. The 2 uA into
ibias comes from the host, keeps flowing in power-down, and is not counted.
The wake-up figures come from the wake testbench and, where named, from the
wake_reset testbench. The wake testbench releases pd 7.5 ns before a rising
clock edge, so cycle 0 of the first conversion comes 1.94 us after the
release. The wake_reset testbench releases pd at the same instant and pulls
rst_n low for 100 ns from 10 ns later, which delays the first conversion by
four clock periods.

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 11 7 19 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Analog power at 1 MS/s, 16-sample sine, vdda and vref
     - 28.1 (slow)
     - 32.2
     - 39.1 (fast)
     - uW
     - schematic blocks, extracted array
     - CI
   * - Power-down current, vdda and vref, fast, average over the last 2 us
       of an 8 us run
     -
     -
     - 0.53
     - uA
     - schematic blocks, extracted array
     - CI
   * - First conversion after release against the settled code, slow, 0 C
       and 105 C
     -
     -
     - 0
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Same, wake_reset testbench
     -
     -
     - 0
     - LSB
     - schematic blocks, extracted array
     - CI
   * - Top-plate voltage at the first comparison after wake against the
       fourth conversion, slow, both testbenches, 0 C and 105 C
     -
     -
     - 0.002
     - LSB
     - schematic blocks, extracted array
     - CI
   * - vcm at the first sampling edge after wake, slow
     - 0.601 (105 C)
     -
     - 0.602 (0 C)
     - V
     - schematic blocks, extracted array
     - CI

5.5 Comparator, Vcm buffer, switch and drivers
----------------------------------------------

The block figures below come from the block testbenches. A block testbench
simulates the extracted array wherever the array appears in it.

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 11 7 19 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Comparator offset, sigma over 30 samples at typical
     -
     - 2.10
     -
     - mV
     - schematic
     - CI
   * - Comparator input-referred noise, .noise estimate
     - 115 (typical)
     - 115
     - 126 (fast)
     - uV rms
     - schematic
     - CI
   * - Comparator decision time, 2.3 mV over 0.45 to 0.75 V of common mode,
       held through reset
     - 3.1 (fast)
     - 4.1
     - 9.0 (slow)
     - ns
     - schematic
     - CI
   * - Earliest comparator output move after the comp_clk edge that captures
       it, at the logic pin
     - 33.2 (fast)
     - 33.4
     - 34.1 (slow)
     - ns
     - schematic
     - CI
   * - Comparator input capacitance, reset phase (AC)
     - 30.8 (fast)
     - 31.3
     - 32.1 (slow)
     - fF
     - schematic
     - CI
   * - Vcm buffer phase margin, loaded by both arrays through their drivers
     - 94.1 (slow)
     - 94.7
     - 96.3 (fast)
     - deg
     - schematic blocks, extracted array
     - CI
   * - Sampling switch on-resistance at 0.6 V
     - 135 (fast)
     - 153
     - 251 (slow)
     - ohm
     - schematic blocks, extracted array
     - CI
   * - Sampling switch on-resistance variation over 0.05 to 1.15 V
     - 149 (fast)
     - 381
     - 1008 (slow)
     - ohm
     - schematic blocks, extracted array
     - CI
   * - Sampling switch capacitance, open
     - 10.8 (fast)
     - 11.6
     - 12.5 (slow)
     - fF
     - schematic blocks, extracted array
     - CI
   * - Third harmonic of a tracked 437.5 kHz full-scale sine, differential
       rms
     - 0.17 (fast)
     - 0.97
     - 0.99 (slow)
     - mV
     - schematic blocks, extracted array
     - CI
   * - Plate distance from vcm with both driver controls high
     - 0
     - 0
     - 0
     - mV
     - schematic
     - CI

The control's timing constraints take 32 ns as the minimum input delay of
the comparator outputs, below the earliest output move in the table.

5.6 Capacitor array
-------------------

The array figures come from its extraction. The unit device capacitance is
the kit's model of one 6 x 6 um unit, and the mean unit is taken inside the
array, where each unit carries 1.4 fF more wiring. Magic counts the metal4
over each unit once more beside the device (c0), so every extracted unit
carries that double count.

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 11 7 19 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Unit device capacitance
     - 65.3 (fast)
     - 75.6
     - 87.0 (slow)
     - fF
     - extracted array
     - CI
   * - Mean unit of the array
     - 70.3 (fast)
     - 80.7
     - 92.0 (slow)
     - fF
     - extracted array
     - CI
   * - c0, double count of one unit extracted alone
     - 3.65
     - 3.65
     - 3.65
     - fF
     - extracted array
     - CI
   * - C_p of top_p (array, comparator, open switch, 15 fF wire estimate)
     - 80.0 (fast)
     - 81.3
     - 83.0 (slow)
     - fF
     - extracted array
     - CI
   * - Margin of C_p inside C_u,eff +/- 0.4 C_u
     - 16.1 (fast)
     - 29.4
     - 29.4 (typical)
     - fF
     - extracted array
     - CI
   * - top_p to top_n coupling
     -
     - 1.09
     -
     - fF
     - extracted array
     - CI
   * - Summed plate weight errors against the mean unit, worse side
     -
     - 1.54
     -
     - fF
     - extracted array
     - CI
   * - Largest plate weight error against its own budget (plate 0)
     -
     - 0.43
     -
     -
     - extracted array
     - CI
   * - Worst plate centroid from the grid centre (plate 0)
     -
     - 0.5
     -
     - pitch
     - drawn array
     - CI
   * - Worst residual of the array with its schematic neighbours, 12 levels
     - 0.10 (slow)
     - 0.28
     - 0.52 (fast)
     - LSB
     - extracted array, schematic neighbours
     - CI

The array is 185.6 x 149.7 um. DRC reported no violation and LVS matched 324
devices and 18 ports in the same run.

5.7 Control logic
-----------------

The control logic is simulated in Icarus and placed and routed through the
stock OpenROAD flow on sky130hd, which times it at the slow and fast Liberty
corners with a 5 % derate. Its results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 52 10 8 20 10

   * - Parameter
     - Result
     - Unit
     - View
     - Run
   * - Unknown outputs after reset (189 checks)
     - 0
     -
     - RTL
     - CI
   * - Failures of the self-checking testbench around the model (209 codes,
       pd at every cycle position with the clock running and stopped, reset
       in mid-conversion, wake timing)
     - 0
     -
     - RTL, model
     - CI
   * - Violations after detailed routing
     - 0
     -
     - routed netlist
     - CI
   * - Worst setup or hold slack, slow Liberty corner
     - 0.647
     - ns
     - routed netlist
     - CI
   * - Worst setup or hold slack, fast Liberty corner
     - 0.204
     - ns
     - routed netlist
     - CI

6. Converter model
==================

The converter model runs the control logic of the macro in Icarus around a
real-number sampling switch, capacitor array and comparator. It reacts only
to the control's outputs, so the model and the transistors share one
conversion sequence. Each top plate tracks its input through a
level-dependent time constant and is held a level-dependent aperture after
the sampling edge, with a charge-injection step and kT/C noise. Each plate
move redistributes charge through the extracted plate weights, C_p and the
coupling of the two top plates, and the comparator decides with its offset
and seeded noise. The reference and vcm are ideal, so the model shows no
wake-up. Section 1 of "SAR converter macro: converter model" describes it.

Each model testbench takes its parameters from block runs at its own
corner: AC runs of the extracted array, the comparator input and the open
switch, the comparator's offset and noise testbenches, a tracking and hold
run of the analog core that gives the time constant, aperture and
injection, and a run of the control library for the logic delay. Section 2
of that document lists the parameters, their block runs and their values at
each corner. The logic testbench runs the model on its defaults instead.

The model reproduced the transistor codes at the 12 DC levels exactly at
every corner (Section 5.3). On the 16 samples of the sine testbench it
matched the transistors at typical, and read one code nearer mid-scale in 2
samples at slow (the two peaks, +/-1.13 V) and 4 at fast (+/-1.01 V and
+/-0.74 V), as Section 7.3 shows. The model's SNDR at slow, 46.45 dB, meets the
specification's 44 dB and its stretch target of 46 dB.

7. Typical characteristics
==========================

The curves of this section are drawn by ``make datasheet-plots`` from the
runs of Section 5.2, and each names its view, testbench, conditions and run
below the plot. The spectrum, code-density and power-down figures are
computed again from the records and must agree with those that the
testbenches printed in the same run.

7.1 Spectrum
------------

The figure shows the spectrum of the model's 4096 samples of a coherent
437.3 kHz sine (1791 periods) at -0.5 dBFS, at slow, 1.62 V and 0 C, without
a window (view model; run CI). SNDR is 46.45 dB, SFDR 51.3 dB and ENOB 7.42
bit. The largest spur is the fifth harmonic of the tracking switch, which
aliases to 187 kHz.

.. image:: datasheet_spectrum.png
   :width: 640

7.2 INL and DNL
---------------

The figure shows DNL and INL from the code density of the model's ramp of
8192 conversions across 1.025 full scales, about 31 conversions a code, at
slow, 1.62 V and 0 C (view model; run CI). INL is taken against the
end-point line. The worst INL is 0.12 LSB and the worst DNL 0.07 LSB, and
no code is missing.

.. image:: datasheet_linearity.png
   :width: 640

7.3 Model against transistors
-----------------------------

The figure sets the model's codes against those of the transistors for the
16 samples of the 437.5 kHz sine at -0.5 dBFS, at typical, slow and fast
(views model and schematic blocks with the extracted array; run COMPARE).
The model matches every code at typical, differs by one code in 2 samples at
slow and in 4 at fast, and never by more.

.. image:: datasheet_agreement.png
   :width: 640

7.4 Wake-up
-----------

The figure shows vcm and the first four codes after pd falls, at slow,
1.62 V and 0 C, for an input at the centre of code 240 (view schematic
blocks, extracted array; run CI). The run starts with vcm at 0 V, as after a
long sleep. When the control first closes the sampling switches, 64 ns into
the run, the top plates move from their initial levels to the inputs and
pull vcm to -0.19 V. This step comes from the testbench's initial state, because
in a long sleep the top plates already track the inputs. vcm has recovered
to -0.06 V when pd falls, 1.34 us into the run and 7.5 ns before a rising
clock edge. It reads 0.602 V at the first sampling edge, 2.42 us after the
release, and the four codes are 240.

.. image:: datasheet_wake.png
   :width: 640

7.5 Power-down current
----------------------

The figure shows the vdda and vref current through power-down entry at fast,
1.98 V and 105 C, with +1.0 V differential at the input (view schematic
blocks, extracted array; run CI). pd rises 2.54 us into the run, and clk
stops after the four rising edges that the sequence needs. The current
averaged over the last 2 us of the 8 us run is 0.528 uA, nearly all of it
from vdda, and vcm ends at 4.3 mV.

.. image:: datasheet_powerdown.png
   :width: 640

8. Layout
=========

The array is 185.6 x 149.7 um. Its 16 x 16 grid of plate units and two spares
is placed inside a one-unit dummy ring at a pitch of 9.0 x 7.54 um. Each plate
takes groups of units mirrored about the vertical axis between top_p and
top_n, so every plate but plate 0 is centred exactly and plate 0 lies half a
pitch off. The picture shows the layout as the Magic script builds it
(``make layout-picture``, metal1 not drawn, view drawn array). It was
committed with the array's script at commit a9fc05e, and neither the script
nor the netlist generator has changed since, so it shows the array of run CI.

.. image:: sar_cdac_layout.png
   :width: 640
