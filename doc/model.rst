..
   ------------------------------------------------------------------------------
   model.rst  Real-number model of the converter
   ------------------------------------------------------------------------------

====================================
SAR converter macro: converter model
====================================

1. Design
=========

The model (model/sar_adc8_model.sv) runs the control logic of the macro,
sar_control and the files that the Makefile lists with it, around a
real-number array, sampling switch and comparator. It reacts only to the
control's outputs, so the model and the transistors share one conversion
sequence.

Each top plate tracks its input through the sampling switch while sample is
high, by C dv/dt = (u - v) / R(v), written as dv/dt = (u - v) / tau(v) with
tau a sixth-order polynomial of the top-plate level that includes the 1 kohm
source. The time constant peaks near 0.85 V at slow, where the NMOS of the
gate is nearly off and the PMOS not yet fully on, and a sixth order is the
lowest that gives the seventh harmonic of that bump. The control's falling
edge of sample reaches the switches a logic delay later. The top plate is
then held where it was a level-dependent aperture after that instant, and the
opening switch leaves a step that is a quartic of the level, with its own
constant on each side. kT/C noise is added at the hold.

Every bottom plate rests at vcm and moves to the reference or to ground as
the plate controls command, the negative side with the controls swapped.
The charge of each top plate is conserved, so a move of plate k by dV_k
changes the two top plates by the solution of

    C_tot,p dV_p - C_c dV_n = sum C_p,k dV_p,k
    C_tot,n dV_n - C_c dV_p = sum C_n,k dV_n,k

where C_p,k is the effective weight of plate k on top_p (its own capacitance
less that of its partner plate, which moves the other way), C_c the coupling
of the two top plates, and C_tot the plate weights, C_p and C_c together. The
comparator decides on top_p - top_n less its offset, with seeded Gaussian
noise drawn by $dist_normal at every decision.

2. Parameters
=============

Each model bench makes its own block runs at its corner, through the corner
header and the block netlist that signoff supplies, and writes the parameters
to model_parameters.txt in its run folder. The table lists the sources.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block run
   * - CAP_P6 to CAP_N0, PARASITIC_P/N, COUPLING
     - AC run of the extracted array, each top plate driven, and of the
       comparator input in reset and the open switch (the array figures
       bench's decks), with the 15 fF top-plate wire estimate
   * - OFFSET
     - the comparator_offset deck, mean of the rising and falling trips
   * - NOISE
     - the comparator_noise deck, a .noise estimate over the first stage's
       integration window
   * - TAU0 to TAU6, APERTURE0 to APERTURE2, INJECTION_P0, INJECTION_N0,
       INJECTION1 to INJECTION4
     - model/sampling.spice: the analog core with 1 kohm sources tracks a
       875 kHz sine of 1.05 full scale for half a period, then opens its
       switches 19 times in one period, as the logic's output bridge drives
       sample; the span covers the code-density ramp's 1.025 full scales
   * - DELAY
     - model/logic_delay.spice: the control library and its bridges alone,
       clock edge to sample pin

The block runs give the following figures, which the benches print.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow
     - fast
   * - mean unit of the array (fF)
     - 81.12
     - 92.44
     - 70.73
   * - C_p of top_p, with the partner plates' share (fF)
     - 93.77
     - 95.11
     - 92.79
   * - comparator offset, no mismatch (mV)
     - -0.042
     - 0.008
     - -0.092
   * - comparator noise, .noise estimate (uV rms)
     - 102.6
     - 106.0
     - 112.1
   * - tracking time constant at vcm (ns)
     - 12.10
     - 15.40
     - 10.33
   * - aperture at vcm, behind the sample pin (ns)
     - -0.41
     - -1.45
     - -0.24
   * - logic delay, clock edge to sample pin (ns)
     - 1.18
     - 1.18
     - 1.18

Every column comes from the levels bench of the CI run of commit 840251e
(drawn view: the switch, array, comparator and buffer extracted, the plate
drivers schematic).

The aperture is negative because the bottom plates move while the top
plates track. The input current through the array flows on through the
drivers' vcm switches, so each bottom plate sits off vcm in proportion to the
input slope (7.8 mV at 4.5 V/us at slow, about 150 ohm behind 11.7 pF). When
the sampling switches open, the current stops, the bottom plates return to
vcm within a few ns, and they carry the floating top plates with them, by
the slope times about 1.8 ns. A scratch run of the sampling deck at slow
that saved the bottom plates and vcm (commit a103d52, schematic blocks with
the extracted array, not kept as a bench) gave an aperture of -1.46 ns from the holds read
3 ns after the edge (-1.48 and -1.49 ns read at 8 and 15 ns), and +0.37 ns,
the switch's own delay, once the bottom plates' return was taken out of
each hold step, with the fit residual falling from 0.25 to 0.07 mV. The
step is linear in the slope, so the model keeps it in its aperture term.

The model leaves the reference ideal. The bench's 100 ohm carries the
divider's idle current and, at most, one whole side's charge each
conversion, which moves full scale by 0.09 LSB at slow. The charge that the
MSB plate draws from the 22.8 pF of decoupling has decayed to 5e-6 LSB by the
next decision. The benches print both figures (reference_drop_lsb,
reference_settling_lsb). vcm is ideal too, so the model does not show wake-up,
and the comparator's hysteresis (0.03 mV) is left out.

3. Benches
==========

Three command benches of signoff/sar_adc8.toml run the model. The table lists
them.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Runs
   * - model_sine
     - block runs, then 4096 conversions of a coherent 437.3 kHz sine at
       -0.5 dBFS (1791 periods) for SNDR, SFDR and ENOB, and a ramp of 8192
       conversions across 1.025 full scales for code-density INL and DNL;
       writes model_sine_codes.txt and model_ramp_codes.txt
   * - levels
     - the transistor levels deck at the corner, its figures as before, then
       block runs and the model on the same input (the deck's source,
       rebuilt as a PWL through its corners), model_difference_lsb, and
       model_residual_difference_lsb, the worst difference between the
       model's and the transistors' residual before the LSB decision, each
       taken against an ideal array for its own code; a mismatch sample
       runs the deck alone, because each block run would draw its own
       mismatch rather than that of the converter's devices
   * - model_compare
     - the transistor sine deck at the corner, then block runs and the model
       on the same sine, code by code; used by no row, run at every corner by
       make model-compare, which writes build/model_compare.txt with the
       columns corner, conversion, transistor and model

4. Results
==========

The model's figures at slow come from the model_sine bench of the CI run of
commit 840251e, and those at typical and fast from ``signoff sim`` of the
same bench at that commit (model view, parameters from the drawn view).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typical
     - slow
     - fast
     - limit at slow
   * - SNDR (dB)
     - 48.70
     - 46.07
     - 49.53
     - at least 44, stretch 46
   * - SFDR (dB)
     - 57.7
     - 50.0
     - 67.6
     -
   * - ENOB (bit)
     - 7.80
     - 7.36
     - 7.94
     -
   * - INL (LSB)
     - 0.064
     - 0.121
     - 0.062
     - stretch at most 0.7
   * - DNL (LSB)
     - 0.068
     - 0.059
     - 0.066
     -

At slow the fifth harmonic of the tracking switch sets the SFDR. In the same
CI run the levels bench gave the transistor codes exactly at every corner,
and the model's residual before the LSB decision lay within 0.045 LSB of the
transistors' at typical and fast and within 0.097 LSB at slow. On the sine
deck's 16 conversions the model matched the transistors in every code at
typical, slow and fast (``make model-compare`` at commit 840251e).
