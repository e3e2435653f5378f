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
       edges after pd rises.
   * - rst_n
     - input
     - Asynchronous reset, active low, released through a two-stage
       synchroniser. Reset is the powered-down state.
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

Every analog control is driven by a flip-flop or a clock-gating cell. A
conversion cut short by pd publishes nothing, and dout keeps the last
completed code. rst_n clears dout and valid and returns every analog control
to its power-down state at once, so the plates return to vcm as vcm is pulled
low.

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

Wake-up follows the fall of pd. The table counts rising edges of clk after the
edge at which pd falls.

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
     - Cycle 0 of the first conversion (2.0 us after the edge at which pd
       fell). Its sampling edge follows 7.5 cycles later.

vcm must be within 0.1 V of 0.6 V at the first sampling edge. Leaving reset
with pd low runs the same wake-up sequence.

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
bench gave the same codes at slow as at 1e-5 (``make convergence``,
2026-12-25). No mismatch is applied unless a sample count is given. Noise
figures are estimates from .noise, because ngspice devices are silent in a
transient.

5.2 Views and runs
------------------

Each figure names the view it was simulated on.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - View
     - Netlist
   * - schematic
     - Transistor schematics with junction areas and estimated wire loads
   * - schematic, extracted array
     - Schematics of the switch, drivers, comparator and buffer, with the
       extracted capacitor array (capacitance only) and the control logic
       co-simulated in ngspice
   * - extracted layout
     - The drawn capacitor array, extracted for capacitance only
   * - drawn layout
     - The unit placement read from the built array layout
   * - model
     - The real-number SystemVerilog model, parameterised from block runs at
       the same corner

Each figure also names its run, from the list below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - CI
     - ``.ci/run`` on a clean clone on 2026-12-25 (``signoff run`` on both
       configurations), the run of the README's results tables
   * - DS
     - ``tools/plot_datasheet.py --parts wake powerdown`` on 2026-12-25 at
       commit faa9eae (clock-gated control logic), which ran ``signoff sim``
       of the wake bench at slow and 0 C and of the powerdown bench at fast
       (``--samples 0 -j 1``)
   * - MODEL
     - open

5.3 Converter
-------------

The converter figures below come from the typical, slow and fast corners.
Typ is the typical corner, and Min and Max are the extremes over the three
corners, with the corner named. Where a figure was taken at one corner or
over mismatch samples only, this is named beside it.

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
     - schematic, extracted array
     - CI
   * - Residual before the LSB decision against an ideal array, worst of 12
       levels
     - 0.11 (slow)
     - 0.28
     - 0.54 (fast)
     - LSB
     - schematic, extracted array
     - CI
   * - Worst code error of 12 DC levels with device and unit-capacitor
       mismatch, 6 samples at typical
     - 0
     -
     - 1
     - LSB
     - schematic, extracted array
     - CI
   * - Residual before the LSB decision with mismatch, 6 samples at typical
     - 0.28
     -
     - 0.29
     - LSB
     - schematic, extracted array
     - CI
   * - Worst residual of a 437.5 kHz sine at -0.5 dBFS against a fitted sine,
       16 conversions
     - 0.29 (typical)
     - 0.29
     - 0.61 (slow)
     - LSB
     - schematic, extracted array
     - CI
   * - Worst error of the same sine against the applied input
     - 0.31 (typical)
     - 0.31
     - 0.54 (slow)
     - LSB
     - schematic, extracted array
     - CI
   * - Code error of a mid-scale level converted after +1.25 V and -1.25 V
       (which read 255 and 0)
     - 0
     - 0
     - 0
     - LSB
     - schematic, extracted array
     - CI
   * - SNDR, sine near Nyquist, slow, extracted unit capacitors
     -
     -
     - open
     - dB
     - model
     - MODEL
   * - SFDR, same record
     -
     -
     - open
     - dB
     - model
     - MODEL
   * - ENOB, same record
     -
     -
     - open
     - bit
     - model
     - MODEL
   * - INL, worst
     - open
     - open
     - open
     - LSB
     - model
     - MODEL
   * - DNL, worst
     - open
     - open
     - open
     - LSB
     - model
     - MODEL
   * - Model code against transistor code at each of 12 levels, worst
     - open
     - open
     - open
     - LSB
     - model, schematic, extracted array
     - MODEL

The gain error at fast takes about 0.5 LSB at +/-1.10 V. C_p above the mean
unit accounts for about 0.13 LSB of it, and most of the rest is the sampling
switch's channel charge. It moves the two outer levels by one code at fast.

5.4 Power and wake-up
---------------------

Supply figures are the average vdda and vref current or power. The 2 uA into
ibias comes from the host, keeps flowing in power-down, and is not counted.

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
   * - Analog power at 1 MS/s, full-scale input, vdda and vref
     -
     - 32.3
     -
     - uW
     - schematic, extracted array
     - CI
   * - Power-down current, vdda and vref, fast
     -
     -
     - open
     - uA
     - schematic, extracted array
     - open
   * - First conversion 2 us after release against the settled code, slow,
       0 C and 105 C
     -
     -
     - open
     - LSB
     - schematic, extracted array
     - open
   * - Same, with a 100 ns reset pulse at release
     -
     -
     - open
     - LSB
     - schematic, extracted array
     - open
   * - Top-plate voltage at the first comparison after wake against the
       fourth conversion, slow
     -
     -
     - open
     - LSB
     - schematic, extracted array
     - open
   * - vcm at the first sampling edge after wake, slow, 0 C and 105 C
     - open
     -
     - open
     - V
     - schematic, extracted array
     - open

5.5 Comparator, Vcm buffer, switch and drivers
----------------------------------------------

The block figures below come from the block testbenches. A block bench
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
   * - Comparator decision time, 2.3 mV held through reset
     - 3.1 (fast)
     - 4.1
     - 9.0 (slow)
     - ns
     - schematic
     - CI
   * - Comparator input capacitance, reset phase (AC)
     -
     - 31.3
     -
     - fF
     - schematic
     - CI
   * - Vcm buffer phase margin, loaded by both arrays through their drivers
     - 94.1
     -
     - 96.3
     - deg
     - schematic, extracted array
     - CI
   * - Sampling switch on-resistance at 0.6 V
     -
     -
     - 251 (slow)
     - ohm
     - schematic, extracted array
     - CI
   * - Sampling switch on-resistance variation over 0.05 to 1.15 V
     -
     -
     - 1008 (slow)
     - ohm
     - schematic, extracted array
     - CI
   * - Sampling switch capacitance, open
     -
     -
     - 12.5 (slow)
     - fF
     - schematic, extracted array
     - CI
   * - Third harmonic of a tracked 437.5 kHz full-scale sine, differential
       rms
     - 0.17 (fast)
     - 0.97
     - 0.99 (slow)
     - mV
     - schematic, extracted array
     - CI
   * - Plate distance from vcm with both driver controls high
     - 0
     - 0
     - 0
     - mV
     - schematic
     - CI

The run's table gives the phase margin as a range over the three corners
only, so no typical value is stated.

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
     - extracted layout
     - CI
   * - Mean unit of the array
     - 70.3 (fast)
     - 80.7
     - 92.0 (slow)
     - fF
     - extracted layout
     - CI
   * - c0, double count of one unit extracted alone
     - 3.65
     - 3.65
     - 3.65
     - fF
     - extracted layout
     - CI
   * - C_p a side (array, comparator, open switch, 15 fF wire estimate)
     - 80.0 (fast)
     - 81.3
     - 83.0 (slow)
     - fF
     - extracted layout
     - CI
   * - Margin of C_p inside C_u,eff +/- 0.4 C_u
     - 16.1 (fast)
     - 29.4
     - 29.4 (typical)
     - fF
     - extracted layout
     - CI
   * - top_p to top_n coupling
     -
     - 1.09
     -
     - fF
     - extracted layout
     - CI
   * - Summed plate weight errors against the mean unit, worse side
     -
     - 1.54
     -
     - fF
     - extracted layout
     - CI
   * - Largest plate weight error against its own budget (plate 0)
     -
     - 0.43
     -
     -
     - extracted layout
     - CI
   * - Worst plate centroid from the grid centre (plate 0)
     -
     - 0.5
     -
     - pitch
     - drawn layout
     - CI
   * - Worst residual of the array with its schematic neighbours, 12 levels
     - 0.10 (slow)
     - 0.28
     - 0.52 (fast)
     - LSB
     - extracted layout, schematic neighbours
     - CI

The array is 185.6 x 149.7 um. DRC gave zero errors and LVS matched 324
devices and 18 ports in the same run.

5.7 Control logic
-----------------

The control logic is judged in Icarus and through the kit's OpenROAD flow on
sky130hd.

.. list-table::
   :header-rows: 1
   :widths: 52 14 14 20

   * - Parameter
     - Result
     - Unit
     - Run
   * - Unknown outputs after reset in Icarus
     - open
     -
     - open
   * - Failures of the self-checking bench around the model
     - open
     -
     - open
   * - Routing violations
     - open
     -
     - open
   * - Worst slack at slow, 5 % derate
     - open
     - ns
     - open
   * - Worst slack at fast, 5 % derate
     - open
     - ns
     - open

6. Typical characteristics
==========================

6.1 Spectrum
------------

The spectrum comes from the model's sine record near Nyquist at slow, 1.62 V,
with the unit capacitors of the extracted array. The figure and its record
length are open.

6.2 INL and DNL
---------------

INL and DNL come from the code density of the model's ramp record at slow.
The figure and its record length are open.

6.3 Model against transistors
-----------------------------

The model converts the same 16-conversion sine record as the sine bench on
transistors, at each corner, and the two are compared code by code. The
figure is open.

6.4 Wake-up
-----------

The figure shows vcm and the first four codes after pd falls, at slow, 1.62 V
and 0 C, for an input at the centre of code 240. pd falls 1 ns after a rising
clock edge, after 1.28 us of power-down from the start of the run, so vcm has
fallen to 0.22 V at release rather than to vssa. vcm reads 0.602 V at the first
sampling edge, 2.47 us after release, and the four codes are 240 (view
schematic, extracted array; run DS).

.. image:: datasheet_wake.png
   :width: 640

6.5 Power-down current
----------------------

The figure shows the vdda and vref current through power-down entry at fast,
1.98 V and 105 C. The input is +1.0 V differential, pd rises 2.54 us into the
run, and clk stops after the four rising edges that the sequence needs. The current is averaged over the last 2 us of an 8 us run and reads
0.528 uA there, and vcm ends at 4.6 mV (view schematic, extracted array;
run DS).

.. image:: datasheet_powerdown.png
   :width: 640

The curves of this section are drawn by ``make datasheet-plots``
(tools/plot_datasheet.py), which runs the benches or reads their run folders.

7. Layout
=========

The array is 185.6 x 149.7 um. Its 16 x 16 grid of plate units and two spares
is placed inside a one-unit dummy ring at a pitch of 9.0 x 7.54 um. Each plate
takes groups of units mirrored about the vertical axis between top_p and
top_n, so every plate but plate 0 is centred exactly and plate 0 lies half a
pitch off. The picture shows the layout as the Magic script builds it
(``make layout-picture``, metal1 not drawn).

.. image:: sar_cdac_layout.png
   :width: 640
