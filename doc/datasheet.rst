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
     - 2 x 127 units of 6 x 6 um cap_mim_m3_1 and 88 dummies in common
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
     - Analog inputs, 0.6 V common mode, each 0 to 1.2 V. The figures hold
       for a source of at most 1 kohm on each input.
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
   * - drawn
     - The sampling switch, capacitor array, comparator and Vcm buffer as
       drawn, each extracted for capacitance only, and the plate drivers as
       schematics with junction areas; the wires between blocks keep their
       estimates. In converter runs the control logic is co-simulated in
       ngspice.
   * - extracted array
     - The drawn capacitor array, extracted for capacitance only, with the
       other blocks as schematics
   * - extracted comparator, switch, buffer
     - That drawn block, extracted for capacitance only, in its own
       configuration, with its neighbours as schematics
   * - drawn array, drawn comparator
     - The placement read from the built layout
   * - model
     - The real-number model of Section 6, with its parameters taken from
       block runs of the drawn view at the same corner
   * - RTL, routed netlist
     - The control logic in Icarus, and as placed and routed on sky130hd

Each figure also names its run, from the list below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CI
     - The CI run of 2026-12-25 (sign-off of commit 840251e): ``.ci/run`` on
       a clean clone with an empty HOME, which passed the tests and ran
       ``signoff run`` on all five configurations, each ending in SIGNOFF
       PASS
   * - MODEL
     - ``signoff sim`` of the model_sine testbench at typical and fast on
       2026-12-25 at commit 840251e (``--samples 0``), outside CI
   * - COMPARE
     - ``make model-compare`` on 2026-12-25 at commit 840251e, which ran the
       model_compare testbench at typical, slow and fast, outside CI

CI runs the model_sine testbench at slow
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
   * - Worst code error of 12 DC levels (codes 10 to 245, each a quarter
       LSB above or below the transition into its code)
     - 0 (slow)
     - 1
     - 1 (typical, fast)
     - LSB
     - drawn
     - CI
   * - Residual before the LSB decision against an ideal array, worst of 12
       levels
     - 0.24 (slow)
     - 0.45
     - 0.72 (fast)
     - LSB
     - drawn
     - CI
   * - Worst code error of 12 DC levels with device and unit-capacitor
       mismatch, 6 samples at typical
     - 1
     -
     - 1
     - LSB
     - drawn
     - CI
   * - Worst residual of the 16-sample sine against a fitted sine, at the
       testbench's own sampling phases. With the same sine at other phases
       the worst residual at slow exceeds 1 LSB.
     - 0.25 (slow)
     - 0.29
     - 0.49 (fast)
     - LSB
     - drawn
     - CI
   * - Worst error of the same sine against the applied input
     - 0.24 (slow)
     - 0.31
     - 0.51 (fast)
     - LSB
     - drawn
     - CI
   * - Code error of a mid-scale level converted after +1.25 V and -1.25 V
       (which read 255 and 0)
     - 0
     - 0
     - 0
     - LSB
     - drawn
     - CI
   * - SNDR of the 4096-sample sine
     - 46.07 (slow)
     - 48.70
     - 49.53 (fast)
     - dB
     - model
     - CI (slow), MODEL
   * - SFDR, same record
     - 50.0 (slow)
     - 57.7
     - 67.6 (fast)
     - dB
     - model
     - CI (slow), MODEL
   * - ENOB, same record
     - 7.36 (slow)
     - 7.80
     - 7.94 (fast)
     - bit
     - model
     - CI (slow), MODEL
   * - INL, worst, code density of the ramp, end-point line
     - 0.062 (fast)
     - 0.064
     - 0.121 (slow)
     - LSB
     - model
     - CI (slow), MODEL
   * - DNL, worst, same record
     - 0.059 (slow)
     - 0.068
     - 0.068 (typical)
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
     - model, drawn
     - CI
   * - Model residual before the LSB decision against the transistors,
       worst of the 12 DC levels
     - 0.045 (fast)
     - 0.045
     - 0.097 (slow)
     - LSB
     - model, drawn
     - CI
   * - Model code against transistor code at each of the 16 sine samples,
       worst
     - 0
     - 0
     - 0
     - LSB
     - model, drawn
     - COMPARE

The gain error takes 0.45 LSB at typical and 0.72 LSB at fast at -1.10 V.
With the comparator and switch drawn, C_p is 93 fF at fast against a mean
unit of 71 fF, and the sampling switch's channel charge adds to it. The
level a quarter LSB above code 10 reads 9 at typical and fast, and the model
reads the same code.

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
     - 30.2 (slow)
     - 34.9
     - 43.1 (fast)
     - uW
     - drawn
     - CI
   * - Power-down current, vdda and vref, fast, average over the last 2 us
       of an 8 us run
     -
     -
     - 0.53
     - uA
     - drawn
     - CI
   * - First conversion after release against the settled code, slow, 0 C
       and 105 C
     -
     -
     - 0
     - LSB
     - drawn
     - CI
   * - Same, wake_reset testbench
     -
     -
     - 0
     - LSB
     - drawn
     - CI
   * - Top-plate voltage at the first comparison after wake against the
       fourth conversion, slow, both testbenches, 0 C and 105 C
     -
     -
     - 0.003
     - LSB
     - drawn
     - CI
   * - vcm at the first sampling edge after wake, slow
     - 0.601 (105 C)
     -
     - 0.602 (0 C)
     - V
     - drawn
     - CI

5.5 Comparator, Vcm buffer, switch and drivers
----------------------------------------------

The block figures below come from the block testbenches in the converter's
configuration, where every drawn block is simulated from its extraction,
and, where named, from the configuration of the drawn block alone.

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
     - 2.33
     -
     - mV
     - drawn
     - CI
   * - Comparator systematic offset, no mismatch, signed
     - -0.073 (fast)
     - -0.044
     - -0.033 (slow)
     - mV
     - extracted comparator
     - CI
   * - Comparator input capacitance, inp against inn
     -
     - 0.03
     -
     - fF
     - extracted comparator
     - CI
   * - Comparator input-referred noise, .noise estimate
     - 103 (typical)
     - 103
     - 112 (fast)
     - uV rms
     - drawn
     - CI
   * - Comparator decision time, 2.3 mV over 0.45 to 0.75 V of common mode,
       from comp_clk at the logic pin through the core's clock buffer, held
       through reset
     - 5.1 (fast)
     - 6.1
     - 12.0 (slow)
     - ns
     - drawn
     - CI
   * - Earliest comparator output move after the comp_clk edge that captures
       it, at the logic pin
     - 34.1 (fast)
     - 34.4
     - 35.6 (slow)
     - ns
     - drawn
     - CI
   * - Comparator input capacitance, reset phase (AC)
     - 38.8 (fast)
     - 39.2
     - 40.0 (slow)
     - fF
     - drawn
     - CI
   * - Vcm buffer phase margin, loaded by both arrays through their drivers
     - 94.1 (slow)
     - 94.7
     - 96.3 (fast)
     - deg
     - drawn
     - CI
   * - Sampling switch on-resistance at 0.6 V
     - 131 (fast)
     - 161
     - 292 (slow)
     - ohm
     - drawn
     - CI
   * - Sampling switch on-resistance variation over 0.05 to 1.15 V
     - 156 (fast)
     - 437
     - 1198 (slow)
     - ohm
     - drawn
     - CI
   * - Sampling switch capacitance, open
     - 11.3 (fast)
     - 11.8
     - 12.4 (slow)
     - fF
     - drawn
     - CI
   * - Third harmonic of a tracked 437.5 kHz full-scale sine, differential
       rms
     - 0.20 (fast)
     - 1.17
     - 0.73 (slow)
     - mV
     - drawn
     - CI
   * - Plate distance from vcm with both driver controls high
     - 0
     - 0
     - 0
     - mV
     - schematic
     - CI

The control's timing constraints take 32 ns as the minimum input delay of
the comparator outputs, below the earliest output move in the table, and
20 ns from comp_clk at the logic pin as their maximum. The switch's
on-resistance rose by about 16 percent when it was drawn, because the
models bin a 2 um finger apart from an 8 um device. In the vcm buffer's own
configuration the settled vcm lies +4.4 to +5.4 mV from vref / 2, vcm is
within 1.4 mV of 0.6 V 2 us after release at slow, and the power-down
current of the drawn buffer differs from the schematic's by 0.00002 uA.

5.6 Capacitor array
-------------------

The array figures come from its extraction. The unit device capacitance is
the kit's model of one 6 x 6 um unit, and the mean unit is taken inside the
array, where each unit carries 1.8 fF more wiring. Magic counts the metal4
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
     - 70.7 (fast)
     - 81.1
     - 92.4 (slow)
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
   * - C_p of top_p (array, comparator in reset, open switch, 15 fF wire
       estimate)
     - 93.4 (fast)
     - 94.4
     - 95.7 (slow)
     - fF
     - drawn
     - CI
   * - Margin of C_p inside the mean unit +/- 0.4 C_u
     - 3.5 (fast)
     - 17.0
     - 31.5 (slow)
     - fF
     - drawn
     - CI
   * - Same margin with the schematic comparator and switch
     - 11.9 (fast)
     - 25.2
     - 28.2 (slow)
     - fF
     - extracted array
     - CI
   * - top_p to top_n coupling
     -
     - 1.02
     -
     - fF
     - extracted array
     - CI
   * - Summed plate weight errors against the mean unit, worse side
     -
     - 0.70
     -
     - fF
     - extracted array
     - CI
   * - Largest plate weight error against its own budget (plate 0)
     -
     - 0.24
     -
     -
     - extracted array
     - CI
   * - Worst plate centroid from the grid centre (plate 0)
     -
     - 0.46
     -
     - pitch
     - drawn array
     - CI
   * - Worst residual of the array with its schematic neighbours, 12 levels
     - 0.14 (slow)
     - 0.31
     - 0.56 (fast)
     - LSB
     - extracted array, schematic neighbours
     - CI

The array is 185.6 x 157.2 um. DRC reported no violation and LVS matched the
14 plates and 18 ports in the same run; it drops the 88 dummies, which the
centroid testbench counts.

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
   * - Failures of the self-checking testbench around the model (241 codes,
       pd at every cycle position with the clock running and stopped, reset
       in mid-conversion, wake timing, sampling, comparator and plate edges,
       each decision flipped and left unresolved at its capturing edge)
     - 0
     -
     - RTL, model
     - CI
   * - Violations after detailed routing
     - 0
     -
     - routed netlist
     - CI
   * - Worst setup or hold slack, slow Liberty corner (ss_n40C_1v60)
     - 0.106
     - ns
     - routed netlist
     - CI
   * - Worst setup or hold slack, fast Liberty corner (ff_100C_1v95)
     - 0.102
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
every corner, and its residual before the LSB decision lay within 0.1 LSB of
the transistors' (Section 5.3). On the 16 samples of the sine testbench it
matched the transistors in every code at every corner, as Section 7.3 shows.
The model's SNDR at slow and 437.3 kHz (0.875 of Nyquist), 46.07 dB, meets
the specification's 44 dB. The 46 dB stretch SNDR fails at slow near
Nyquist.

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
a window (view model; run CI). SNDR is 46.07 dB, SFDR 50.0 dB and ENOB 7.36
bit. The largest spur is the fifth harmonic of the tracking switch, which
aliases to 187 kHz.

.. image:: datasheet_spectrum.png
   :width: 640

7.2 INL and DNL
---------------

The figure shows DNL and INL from the code density of the model's ramp of
8192 conversions across 1.025 full scales, about 31 conversions a code, at
slow, 1.62 V and 0 C (view model; run CI). INL is taken against the
end-point line. The worst INL is 0.12 LSB and the worst DNL 0.06 LSB, and
no code is missing.

.. image:: datasheet_linearity.png
   :width: 640

7.3 Model against transistors
-----------------------------

The figure sets the model's codes against those of the transistors for the
16 samples of the 437.5 kHz sine at -0.5 dBFS, at typical, slow and fast
(views model and drawn; run COMPARE). The model matches every code at every
corner.

.. image:: datasheet_agreement.png
   :width: 640

7.4 Wake-up
-----------

The figure shows vcm and the first four codes after pd falls, at slow,
1.62 V and 0 C, for an input at the centre of code 240 (view drawn; run
CI). The run starts with vcm at 0 V, as after a long sleep. When the control
first closes the sampling switches, 64 ns into the run, the top plates move
from their initial levels to the inputs and pull vcm to -0.39 V. This step comes from the testbench's initial state, because
in a long sleep the top plates already track the inputs. vcm has recovered
to -0.13 V when pd falls, 1.34 us into the run and 7.5 ns before a rising
clock edge. It reads 0.602 V at the first sampling edge, 2.42 us after the
release, and the four codes are 240.

.. image:: datasheet_wake.png
   :width: 640

7.5 Power-down current
----------------------

The figure shows the vdda and vref current through power-down entry at fast,
1.98 V and 105 C, with +1.0 V differential at the input (view drawn; run
CI). pd rises 2.54 us into the run, and clk
stops after the four rising edges that the sequence needs. The current
averaged over the last 2 us of the 8 us run is 0.528 uA, nearly all of it
from vdda, and vcm ends at 4.9 mV.

.. image:: datasheet_powerdown.png
   :width: 640

8. Layout
=========

Four blocks are drawn, each by one Magic Tcl script from the kit's device
generators, and every picture below is drawn from the built layout by
``make layout-picture`` (view drawn; the scripts of commit 840251e).

The array is 185.6 x 157.2 um. Its grid of 16 columns and 17 rows is placed
inside a one-unit dummy ring at a pitch of 9.0 x 7.54 um. The middle row is a
row of dummies between the top_p and top_n quadrants and holds plates p0 and
n0 at the axis, with four spare dummies above and below them. Each plate
takes groups of units mirrored about the vertical axis between top_p and
top_n, so every plate but plate 0 is centred exactly and plate 0 lies 0.46
pitch off. Every unit has the same surroundings, all tied to its own bottom
plate: a metal4 strap over its half of each row gap, a metal4 guard on the
capm side of its top plate, metal1 under its half of every gap, and metal2
lines beside the tracks under it (metal1 is not drawn in the picture).

.. image:: sar_cdac_layout.png
   :width: 640

The comparator is 27.4 x 50.65 um and mirror-symmetric about a vertical axis
that carries the clock buffer and the tails. Its input pair is two rows of 8
fingers a device, ABBA over BAAB in one n-well, and the pull-ups and both
cross-coupled pairs are common-centroid quads.

.. image:: sar_comparator_layout.png
   :width: 480

The sampling switch is 81.4 um2, with the NMOS as four and the PMOS as eight
2 um fingers and out on the shared inner strips.

.. image:: sar_sample_switch_layout.png
   :width: 480

The Vcm buffer is 129.7 x 56.0 um: the divider as sixteen res_high_po strips
with a dummy on vssa at each end, the OTA pair as one ABBA row in its own well
on tail, the tail and bias rows, and the MIM capacitors beside the OTA.

.. image:: sar_vcm_buffer_layout.png
   :width: 640
