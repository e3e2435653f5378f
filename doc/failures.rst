..
   ------------------------------------------------------------------------------
   failures.rst  Design failures met, with cause and fix
   ------------------------------------------------------------------------------

===========================================
SAR converter macro: design failure record
===========================================

1. Control logic and co-simulation
==================================

1.1 Plate controls mapped to the wrong bits
-------------------------------------------

The first converter run with stand-in blocks gave codes stuck near 1 and 254.
d_cosim maps the listed nodes of a vector most significant bit first, and the
plate-down controls had been listed from bit 0 upwards, so each decision moved
the wrong plate pair. Both vectors of the logic instance are now listed most
significant bit first, and the bit map is stated beside the instance.

1.2 Logic library written as a hidden file
------------------------------------------

``ngspice vlnggen`` derives the library name from a source ending in ``.v``,
and with SystemVerilog sources it wrote a file named ``.so``. The Makefile
builds in a folder of its own and renames the library.

1.3 Redundant completion flag
-----------------------------

A completion flag written on the falling edge and read on the rising edge
guarded publication of a result. A mutation that removed the guard still
passed the sequence test, because every path that cuts a conversion short
passes through the powered-down phase and restarts the cycle count. The flag
was removed and publication depends on the count alone.

1.4 Converter transient far over its time budget
-------------------------------------------------

The first whole-converter sine run did not finish in 20 minutes. Three causes
added up. ngspice caps its internal step at the print step, and the benches
asked for 0.1 ns. XSPICE lowers the truncation-error factor trtol from 7 to 1
for the whole circuit as soon as a code model is present, which roughly
triples the timepoints. The first plate driver had 60 transistors, so the 14
drivers held most of the 950 devices and 40 s went on expanding subcircuits
before the first step. The benches now print at 1 ns with a 10 ns step limit
and restore trtol with ``set xtrtol=7``, and the driver was redrawn with 38
transistors and the same settling (19.2 ns against 19.5 ns at slow). The
16-conversion sine run then took 364 s at typical with a 5 ns limit, and 300 s
with 10 ns, which gave the same 16 codes.

2. Benches
==========

2.1 Parameters and comparisons in control blocks
------------------------------------------------

Deck parameters such as ``vdd`` are not vectors in an ngspice control block,
and ``>`` there redirects output to a file. The benches pass parameters with
``.csparam`` and compare with ``gt``.

2.2 Wake bench released with vcm still charged
----------------------------------------------

The wake benches started from an operating point with vcm near 0.6 V and
released pd after 1.28 us of sleep, so vcm was still at 0.22 V at release
(datasheet wake run at slow, 0 C) instead of at vssa, and the wake row was
judged on an easier case than a long sleep. The benches now start with vcm,
its decoupling and the bottom plates discharged (``.ic`` on vcm). vcm is then
at -0.05 V at release, after the kick of the top plates when the sampling
switches first close, and the first conversion still reads its settled code
(0 LSB, 0.002 LSB below the code, vcm 0.602 V at the first sampling edge;
wake bench at slow, 0 C, schematic blocks with the extracted array).

3. Vcm buffer
=============

3.1 PMOS threshold too high for 0.6 V inputs
--------------------------------------------

A long-channel pfet_01v8 has a threshold near 1.0 to 1.1 V. The first input
pair (L = 1 um) left 0.135 V across the tail at 1.8 V, in triode, and did not
fit at 1.62 V. The pair now uses L = 0.18 um in its own well tied to the tail,
and the tail units have W/L = 2. At slow the tail keeps 0.19 V against a
saturation voltage of 86 mV.

3.2 Tail current under 6 uA
---------------------------

Thirteen tail units gave 5.9 uA at slow because of the triode margin and
mirror error. Fourteen units give 6.4 uA at slow.

3.3 Divider switch drop
-----------------------

A 1 um series switch dropped 16 mV and pulled the tap low. A 4 um switch drops
about 4 mV.

3.4 Ringing power-down current
------------------------------

Trapezoidal integration made the supply current ring by 0.5 uA around a real
8 nA. The average was right but single points were not, so the power-down
bench of the buffer integrates with Gear's method.

3.5 Slow start without the boost leg
------------------------------------

The PMOS bias node starts at vdda, and 0.5 uA alone discharges its gate load
slowly. The 3 uA wake leg speeds up the bias as well as the slewing, so the
wake sequence depends on it. Without it vcm reaches only 0.30 V (0 C) and
0.34 V (105 C) 2 us after release at slow.

4. Comparator
=============

4.1 Latch deciding before the first stage
-----------------------------------------

The pull-ups driven by the first-stage outputs (1/0.15) were weaker than the
latch tail, so the latch resolved before the first stage carried the input,
and decisions were wrong at 0.75 V common mode. The pull-ups are now 6/0.5
against a 0.42/1 latch tail.

4.2 No decision at slow with 0.75 V common mode
-----------------------------------------------

pfet_01v8 at L = 1 um has a threshold near 1 V at ss and 0 C and carried
25 nA at 0.87 V of gate drive, so the first stage barely moved. The pair keeps
its area at L = 0.2 um (55/0.2), which carries about 10 uA there. The low-Vt
PMOS was not used because its threshold mismatch is 10.89 mV um.

4.3 Offset sigma of 3.6 mV in the first cut
-------------------------------------------

The first-stage gain was about 7, and sensitivity runs put 1.7 mV on the
pull-ups and 1.5 mV on the latch NMOS. Larger pull-ups (6/0.5), a longer
latch NMOS (2/2), a weak latch tail that lets the first stage gain more before
regeneration, and an 11 um2 pair bring it to 2.1 mV over 30 samples.

4.4 Time-step artifact in the offset bench
------------------------------------------

With a 0.25 ns step the nominal offset read -10.5 mV, and at 50 ps it reads
0.008 mV. The offset bench keeps a 50 ps step.

4.5 Figures from helper measures
--------------------------------

Every ``meas`` in a control block prints a name and a value, which the
sign-off command reads as a figure, and a failed one voids the run. The
comparator benches take crossings from linearised vectors, and the plate
driver benches send helper measures to /dev/null.

4.6 Lost vectors in the noise estimate
--------------------------------------

In a control loop, ``linearize`` and every ``.noise`` or ``.ac`` open a new plot,
so the transient's vectors disappeared, and a restrictive ``save`` list made
``.noise`` stop with "no data saved". The noise bench keeps the transient
plot's name, carries its sums as text variables and deletes the saved vectors
before the loop.

4.7 Noise factor of a weakly inverted pair
------------------------------------------

The noise estimate takes the model's own thermal noise factor, which falls
from 0.62 to 0.45 when the pair is made four times wider and moves towards
weak inversion. The estimate therefore reads low for a weakly inverted pair.
With the present pair the input devices hold 99.8 percent of the noise power.

5. Plate driver and sampling switch
===================================

5.1 Standard-Vt gate off at mid-scale at slow
---------------------------------------------

At ss, 1.62 V and 0 C a standard-Vt transmission gate read about 25 kohm near
0.9 V, where the NMOS (with body effect) and the PMOS are both off. The switch
uses low-Vt devices.

5.2 Leakage of the 0.15 um bin at fast
--------------------------------------

With 1.98 V across it at ff and 105 C an off 0.15 um device leaks about
0.1 uA per um, against about 10 pA per um at 0.18 to 0.25 um. The driver
logic and the sample_b inverter use L = 0.25 um, and the vref PMOS L = 0.18 um
with its gate driven to vdda.

5.3 Slow weight-1 driver
------------------------

With switch width proportional to weight the weight-1 plate settled in 2.4 ns
at slow, because the smallest plate sees twice the load a unit. Widths scale
with weight x (127 - weight) / 63, which gives 1.22 ns.

5.4 Optimistic third harmonic
-----------------------------

The switch bench first read -80 dBc against a true -69.5 dBc, because a
repeated end sample and a window that was not a whole number of periods let
the fundamental leak into the third-harmonic bin. The bench steps exactly
1/32768 of four periods and masks samples past the window.

5.5 Gain error from sampling-switch charge injection
----------------------------------------------------

The first whole-converter levels run converted code 245 as 247 and code 10 as
8, a gain error of about 1.6 percent. The top-plate parasitic alone (34 fF of
comparator input in reset, 48 fF of switch and 15 fF of wiring against a
72 fF unit) accounts for only 0.3 percent. The rest was channel charge: the
switch (20/0.18 low-Vt NMOS and 90/0.35 low-Vt PMOS) held about 310 fF of gate,
and half of its signal-dependent channel charge lands on the top plate when it
opens, which scales the sampled difference by (Cn + Cp) / 2 / C_total. The
switch was cut to 8/0.15 and 16/0.35, 6.8 um2 of gate. This trades the plan's
250 ohm on-resistance variation (now about 1 kohm at slow) for injection,
while the third harmonic at 437.5 kHz stays at -58.5 dBc (0.67 mV).

5.6 Larger switches judged again at a converged tolerance
---------------------------------------------------------

With the simulator error of 6.1 removed, the switch was judged again at reltol
1e-4 against three larger gates that meet the plan's flatness target (under
250 ohm of on-resistance variation at slow). The table lists ``signoff sim``
runs of the sine bench at slow and the levels bench at slow and typical, each
with the schematic array, and of the switch bench at slow.

.. list-table::
   :header-rows: 1

   * - Switch (NMOS, PMOS, low-Vt)
     - Gate area
     - Sine fit / applied, slow
     - Levels code error (residual), slow / typical
     - Variation, slow
     - HD3, slow
   * - 8/0.15, 16/0.35 (kept)
     - 6.8 um2
     - 0.88 / 0.71 LSB
     - 0 (0.10) / 0 (0.06)
     - 1008 ohm
     - -58.6 dBc
   * - 8/0.15, 88/0.35
     - 32.0 um2
     - 0.58 / 0.53 LSB
     - 1 (0.81) / 1 (1.35)
     - 242 ohm
     - -56.7 dBc
   * - 16/0.15, 80/0.35
     - 30.4 um2
     - 0.46 / 0.43 LSB
     - 1 (0.84) / 1 (1.35)
     - 221 ohm
     - -67.8 dBc
   * - 32/0.15, 68/0.35
     - 28.6 um2
     - 0.49 / 0.89 LSB
     - 1 (0.91) / 1 (1.42)
     - 236 ohm
     - -69.8 dBc

Every larger gate moves the end codes at +/-1.10 V by one code with 0.8 to
1.4 LSB of gain from channel charge, and the 16/80 levels run gave the same
code at reltol 1e-5, so that error belongs to the circuit. The flatness target
does not predict the third harmonic either (8/88 meets it and distorts more).
The present switch is kept, and its third harmonic at slow (0.99 mV rms
differential against the 1.5 mV share of the SNDR budget) stands in place of
the flatness target.

6. Converter at slow
====================

6.1 Sine residual over 1 LSB at slow, decided by the simulator
---------------------------------------------------------------

At slow the 16-conversion sine first read 1.18 LSB against the fitted sine
and 1.05 LSB against the applied one (0.31 and 0.29 LSB at typical). Two
attempts charged the miss to the sampling switch. An ideal 100 ohm switch read
0.72 LSB, and a sweep of five switch sizes reached 1.15 LSB at best, which
was read as nonlinear channel charge at 1.62 V.

That cause was wrong. Every one of those runs used the default reltol of
1e-3 with trtol 7 and a 10 ns step limit, and at those settings the
comparator decided 11 of 128 comparisons against the sign of the top-plate
residual, for residuals of 0.05 to 0.38 LSB. The comparator alone decides
0.5 mV correctly after a 300 mV decision of the other sign, and the first
wrong decision, rerun with reltol 1e-4 or with a 1 ns step limit, comes out
right. The switch sweep was therefore judged on simulator error.

Every converter bench now runs at reltol 1e-4 (the tolerance parameter of
the bench harness), and ``make convergence`` runs each of them at slow at
1e-4 and 1e-5 to show that the codes no longer move. Section 3 of the README
lists the result. The sine at slow then reads 0.61 LSB against the fit and
0.54 LSB against the applied sine, with the extracted array, and the switch
was judged again at that tolerance (5.6).

6.2 Mismatch samples that all gave one count
--------------------------------------------

The first mismatch run of the levels bench printed only the worst code error,
and two samples both gave 1 LSB. The sign-off command refuses such a row
because nothing shows that mismatch acts. The levels bench now also prints
the worst error of the residual before each LSB decision against an ideal
array (residual_error_lsb), an analog figure that moves with every sample.

7. Capacitor array layout
=========================

7.1 Top plates coupled across the mirror axis
---------------------------------------------

The first drawing extracted 9.5 fF between top_p and top_n against a 2 fF
budget. P and N top plates faced each other at the axis and at the quadrant
edges, and metal5 rail ends added more. The bottom-plate strips were turned to
face the axis, a row of dummies with a vssa band on metal4 now separates the
quadrant rows, and the rails were cut short. The array reads 1.02 fF.

7.2 via4 over the MIM contact
-----------------------------

Magic refuses via4 over the generator's capm contact, which gave 512 DRC
errors. The vias sit on metal4 bars between the units.

7.3 Plate 0 off the centre
--------------------------

The generator places its capacitor 0.73 um off the centre of its cell, which
put plate 0's centroid 0.58 pitch from the grid centre. Units p0 and n0 sit
in the middle dummy row at the axis, turned so that their capacitors face it,
and stand 0.37 um further out so that their facing guards keep capm.11. Plate
0 is then 0.46 pitch off in x and on the centre in y.

7.4 Weight errors against a unit extracted alone
------------------------------------------------

Held to a unit extracted alone (device plus c0, 3.65 fF), the weight errors of
the first drawing summed to 110 fF a side, because every unit inside the array
carries about 1 fF more wiring to its own bottom plate. That share is common
to every unit, scales all weights alike and only sets the gain against C_p.
The weight errors are taken against the array's own mean unit, and the
wiring share of a unit is printed beside them (unit_wiring_ff).

Against the mean unit, per-plate errors still reached 2 fF (plate 3 at
+2.1 fF, plates 4 and 2 at -1.3 and -1.45 fF, sums 8.0 and 8.3 fF). A
first repair widened the top plate of each edge unit by widths fitted to
Magic's extraction, which calibrated the extractor rather than the array, and
was removed. Extraction with every unit on its own net then showed that
units on the quadrant lines and beside the axis carried 0.6 to 0.7 fF less
wiring than inner units, and that those positions held only plates 6, 4, 2
and 0. The array now gives every unit the same surroundings by construction:
a dummy row between the quadrants, a metal4 strap over the unit's own half of
every row gap, a metal4 guard on the capm side of its top plate, metal1 under
its half of every gap, and metal2 lines of its own bottom plate beside the
tracks under it. The errors sum to 0.70 fF, the largest being plate 0 at
0.24 fF (array_figures bench on the extracted array).

7.5 Top-plate parasitic twice the unit
--------------------------------------

In the array_figures and array_levels benches on its extraction, the first
drawing put about 55 fF on each top plate from the array alone
(32.6 fF to the substrate, 21 fF to vssa) and the planned 3 x 3 um termination
another 21 fF, so C_p was 133 fF at typical against a mean unit of 80 fF and
outside its window at every corner. array_levels read 1.11 LSB at fast. The
termination was sized for a C_p of about 52 fF and is not needed, so it was
dropped. The metal5 rails in every gap were replaced by metal4 straps, metal1
under the gaps next to each unit was tied to that unit's own bottom plate, so
the top plates' fringe field ends on a plate that moves with the unit rather
than on the substrate, and the top_p crossing was moved off the spares. Rails
in alternate gaps only (44.7 fF to the substrate) and narrower bars
(2.5 fF more) were tried first and made it worse, because neighbouring wires
shield each other in Magic's fringe model. With the construction of 7.4 the
array adds 28.3 fF to top_p and 26.2 fF to top_n, and C_p with the schematic
switch and comparator is 83 to 88 fF over the corners (array_figures bench
on the extracted array).

7.6 Landing-pad rules
---------------------

A metal5 landing pad under 1.6 um broke met5.1 and met5.3 and was widened.

7.7 Track coupling to the straps
--------------------------------

The outermost metal2 track under a row coupled to the metal4 straps through
Magic's fringe model, about 0.12 fF a track, and moved plates 5 and 4 by
about 0.2 fF. Metal2 lines of each unit's own bottom plate above and below
its tracks removed it (under 0.01 fF a track).

7.8 Top-plate parasitic with full straps
----------------------------------------

Straps over whole gaps made every unit equal within 0.01 fF but added 33 fF
to each top plate, and C_p left its window at fast by 1.7 fF. Straps over each
unit's own half gap, dummy contacts narrowed to the strip side and a vssa band
along the middle row brought the fast margin to +11.9 fF. Narrowing the
middle-row dummies without the band first raised the top_p to top_n coupling
from 1.4 to 2.3 fF, because their top plates had screened the two sides.

7.9 Floating ring dummies
-------------------------

Narrowed contacts took the ring-column dummies off their vssa bar, which ran
over the capacitor's centre. LVS still matched, because it drops shorted
dummies, but the array figures deck stopped on a singular matrix. The
ring-column bars now run over the narrowed contact.

8. Array benches
================

8.1 Extraction of one unit
--------------------------

``extract no all`` turns off Magic's adjust option and gave c0 = 204 fF, and a
second extraction in the same folder reused the first. The array-figure bench
extracts the unit with the default options in a freshly emptied folder, which
gives 3.65 fF, the same as a flattened extraction.

8.2 Substrate node and silent failures
--------------------------------------

The extracted netlist ties the substrate to ground, so the charge into the
ports did not add up. The remainder is counted as a net that does not move
and printed. ngspice exits 0 on a missing vector, so the bench scans its logs
for failures, and it prints with ``print`` at ten digits because ``echo`` keeps
six. A ``.csparam`` value is not visible in subcircuit expressions, so the
array_levels deck uses ``{vdd}``.

9. Clock-gated control
======================

9.1 Runt pulses on the comparator clock
---------------------------------------

The first control made comp_clk as ``clk && comp_enable && !pd_sync``, which
cut a comparator clock pulse short whenever pd_sync rose on a rising edge
(10 failures of the pulse-width check in the Icarus sequence test, run on
that control). comp_clk now comes from a latch-based clock gate whose enable
changes only while the clock is low.

9.2 Buffer power-down one edge too late
---------------------------------------

The first clock-gated control pulled vcm low on the fourth rising edge after
pd, from the sleep phase. A pd caught one edge late by the synchroniser then
left the buffer and divider on when the clock stopped after four edges (32
failures of the logic bench with the clock stopped three edges after pd, run
on that control). vcm_pd now follows a falling-edge flag of the returned
plates and rises on the third edge.

9.3 Keyword as an instance name
-------------------------------

The clock gate's flow branch named its instance ``cell``, a SystemVerilog
keyword, and the flow's synthesis front end stopped on it. The instance is
now ``gate``.

10. Converter model
===================

10.1 Negative aperture at slow
------------------------------

The first model_sine run at slow stopped because its fitted aperture was
negative. At slow the held level follows the input slope by -1.4 ns, more
than the 1.18 ns logic delay to the sampling edge, and the first hold deck
held every sample on one slope a side, which mixed the aperture into each
side's constant. The deck now holds over a full period on both slopes, and
the model takes a signed, level-dependent aperture.

10.2 Tracking fit too low in order
----------------------------------

A quartic fit of the tracking time constant missed the switch's seventh
harmonic at slow (-81.6 dBc in the model against -55.7 dBc from a one-off
tracking run of the transistors at slow, not kept as a bench). A sixth-order
fit gives it, and SNDR at slow moved from 46.74 to 46.45 dB (model_sine at
slow).

10.3 Injection in the model's defaults
--------------------------------------

With the typical corner's injection as its default, the model read codes one
step outward for levels 0.1 LSB from a transition, and the logic bench, which
takes the ideal transfer, counted 17 failures. The model's defaults now hold
with no aperture and no injection, and the benches that need them pass the
fitted values.

10.4 Higher harmonics of the sampling switch
--------------------------------------------

No row was missed, but at slow the switch's fifth and seventh harmonics (-50.3
and -55.7 dBc in the tracking run of 10.2) are larger than its third, which
the switch_distortion row judges. The fifth sets the model's SFDR of 51.3 dB
at slow.
11. Review repairs
==================

11.1 Plate controls decoded after the decision flip-flop
--------------------------------------------------------

The first fix for a decision captured by three flip-flops kept one result
flip-flop a decision and drove each plate pair from it through an AND gate
with a move flag. The flow's own check of the analog controls stopped the
run, because fourteen plate controls no longer came straight from a
flip-flop, and such a gate can pulse for the skew between its two inputs.
The plate flip-flops are now the captures themselves, and the code is
counted from them.

11.2 Planted reset fault read as a crash
----------------------------------------

Once the reset test exited non-zero on any unknown output, the planted
fault that leaves dout without a reset no longer moved the logic_reset
figure: the run gave no value, which the sign-off counts as a crash and not
as a catch. The fault is now judged by the test's own verdict, which must
fail and name dout.

11.3 Forced decision checked against the wrong code
---------------------------------------------------

The logic bench's first flipped-decision case cleared its flag in the same
instant as the publication check read it, so the one-code allowance was
lost and eight cases failed on the ideal code. The flag now clears 1 ns
later.

12. Comparator layout
=====================

12.1 Shorted latch nets
-----------------------

Two crossing metal2 tracks in the latch, a drain of the cross-coupled PMOS
and a gate stub of the cross-coupled NMOS, overlapped and shorted lat_a to
lat_b. Magic's DRC does not see an overlap on one layer, and LVS found it.
The rows were moved apart.

12.2 Latch-up spacing
---------------------

Once the input pair moved up, the cross-coupled PMOS lay more than 15 um from
any n-tap (LU.3). The vdda spine now ends on a tap under them.

12.3 Systematic offset of the first drawing
-------------------------------------------

The first drawing read -1.14 mV of systematic offset. Crossing tracks inside
the cross-coupled quads left C(di_a, lat_a) 0.22 fF above C(di_b, lat_b), and
each of di and lat about 0.3 fF apart. The offset moves by 1.2 mV per fF on
di, 1.0 mV per fF on lat, 3.7 mV per fF from di to lat and 4.6 mV per fF from
clk_bar to di. Each side now has its own pair of buses with one screened
crossing, which leaves 0.003 fF of imbalance on di and 0.02 fF on lat.

12.4 Metastable output latch in the offset bench
------------------------------------------------

The first systematic-offset bench read -0.28 mV at slow. From a plain
operating point the output NOR latch sat at its metastable point (0.81 V on
both outputs) and kicked di_a and di_b apart as it resolved during the first
evaluation. The bench now runs two cells, with the latch preset to each state
by .nodeset, and prints their mean.

12.5 Slow decisions from wiring
-------------------------------

The decision time grew from 4.1 to 6.7 ns at typical. The wiring put about
30 fF on each di node and 23 fF on each lat node, mostly from metal3 buses
0.3 um apart and a long line from the latch to the output stage. Buses 0.7 um
apart, a compact output stage at the well edge and 40 percent strip contacts
in the pair bring it to 6.1 ns (4.2 ns on the schematic).

12.6 Input capacitance
----------------------

The reset-phase input capacitance first read 45.8 fF against 34.5 fF on the
schematic, because the input straps ran outside the di buses and the ports
sat at the cell's sides. With the straps beside the pair and the ports at the
top edge it reads 43.1 fF. The rest lies in the finger structure itself.

12.7 Input capacitance bench without a DC path
----------------------------------------------

The charge meters of the input capacitance bench had no DC path, so the
operating point fell back to a transient. A 1 Tohm leak (a 1 s time constant)
gives it one.

13. Sampling switch layout
==========================

13.1 Levels row unjudged on a schematic array
---------------------------------------------

The switch's configuration first listed the array, comparator, drivers and
buffer as schematic cells, and the sign-off command judged the levels row as
met on the schematic only, which fails a configuration of drawn blocks. The
drawn array is now listed with its layout, and the deck takes the comparator,
drivers and buffer from their schematics.

13.2 Open capacitance over its row at slow
------------------------------------------

The first drawing read 15.10 fF of open capacitance at slow against 15 fF.
Metal1 on the whole length of every source and drain strip, with the in and
out tracks 0.5 um apart, put 4.3 fF between in and out. Each strip now reaches
metal1 only over the 45 percent next to its own track, and the tracks are
0.3 um wide at +/-0.55 um, which gives 2.1 fF between them and 12.86 fF at
slow.

13.3 Metal1 spacing at the gate contacts
----------------------------------------

The metal1 around the gate contacts' via1 came 0.115 um from the strip ends
(met1.2). It now lies along the contact.

13.4 On-resistance of 2 um fingers
----------------------------------

The drawn switch reads 292 ohm at mid-scale at slow against 251 ohm on the
schematic, because the models bin a 2 um finger apart from an 8 um device. A
schematic split into 2 um fingers gives the same figure. The third harmonic
stays inside its row (0.73 mV at slow, 1.17 mV at typical against 1.5 mV).

14. Vcm buffer layout
=====================

14.1 Guard rings on every transistor
------------------------------------

The device generator draws a guard ring round every transistor unless told
otherwise, and the first drawing gave about 13,000 Magic DRC errors (local
interconnect and contact spacing, n-well spacing). Every transistor now has
guard 0, and each row has its own tap strips.

14.2 Small gate pads
--------------------

The unused gate pads of the 0.15 to 0.18 um devices broke metal1's minimum
area (met1.6). Each is grown outwards by 0.1 um.

14.3 Loop bench judged on the schematic
---------------------------------------

The loop deck hangs both arrays on vcm through their drivers and switches,
and in a configuration of drawn blocks the sign-off command judged its row as
met on the schematic only. The loop bench now runs from a command that takes
the buffer from the sign-off netlist and its neighbours from their
schematics.

14.4 MIM bottom-plate strip
---------------------------

Setting bconnect 0 does not remove the MIM generator's metal4 bottom-plate
strip, which blocked one metal4 sheet over all four vcm units. The left
column of units is flipped so that the strips face outwards.
