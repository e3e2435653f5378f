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

6. Open at slow
===============

6.1 Sine residual over 1 LSB at slow
------------------------------------

At slow the 16-conversion sine gives a worst residual of 1.18 LSB against the
fitted sine (0.31 at typical, 0.34 at fast), spread over the record rather
than at one code. Two runs of the sine bench at slow narrowed it down. With a
wider gate (12/0.15 and 24/0.35), which has less on-resistance variation but
more gate charge, the residual grew to 1.32 LSB, so the variation of the
on-resistance is not the cause. With the switch replaced by an ideal 100 ohm
switch the residual fell to 0.72 LSB. The larger part therefore comes from
the nonlinear channel charge of the switch at 1.62 V, where the low-Vt NMOS
turns off near the top of the range, and a smaller part from elsewhere in the
loop.

A second attempt swept the switch size at slow. Gates of 8/0.15 with 8/0.35,
4/0.15 with 8/0.35, 8/0.15 with 12/0.35 and 6/0.15 with 12/0.35 gave 1.63,
1.53, 1.16 and 1.15 LSB, against 1.18 LSB for the present 8/0.15 with 16/0.35
and 1.32 LSB for 12/0.15 with 24/0.35. A narrower PMOS loses the top of the
range, and a wider one adds channel charge, so sizing alone does not reach
1 LSB at 1.62 V. The row stays open for a switch whose channel charge does not
follow the input.
