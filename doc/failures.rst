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
