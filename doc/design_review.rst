..
   ------------------------------------------------------------------------------
   design_review.rst  Review findings of the converter plan
   ------------------------------------------------------------------------------

==========================================
SAR converter macro: design review record
==========================================

1. Findings
===========

The plan was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. A second reading of the plan added cases P1 to
P4. The table below lists each case that held, its severity, the fix, and the
test or run that covers it. Cases that still lack a run are marked open and
stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An input pair small enough for 20 fF of input capacitance gives more
       than 4 mV of offset sigma, and a pair sized for 3 mV makes C_p larger
       than one 53 fF unit.
     - serious
     - Input pair of 9 to 11 um2 a device, unit raised to 6 x 6 um (76 fF),
       termination sized down to none.
     - comparator_offset row (30 samples), comparator_cin bench (input
       capacitance printed), levels row. The pair needs 11 um2 and gives
       90 fF while evaluating, but only the 34 fF of the reset phase, present
       at sampling, sets the gain, so C_p is about 62 fF and no termination
       is fitted.
   * - R2
     - Plates grounded in power-down pull vcm to 0.25 V at the first
       conversion, and an 8 uA tail cannot recharge it before the first
       sampling edge, so the comparator common mode leaves its window.
     - serious
     - Plates stay on vcm through power-down, vcm is pulled low weakly, a
       boost leg of at least 30 uA runs for the 16 wake cycles, 5 pF of
       decoupling.
     - wake_first_conversion row at slow, 0 C and 105 C; the wake bench
       prints vcm at the first sampling edge
   * - R3
     - A sampling switch that only meets static settling varies from 3 kohm
       to 0.5 kohm over the input range and gives about 13 mV of third
       harmonic at 437.5 kHz.
     - serious
     - On-resistance under 700 ohm at mid-scale at slow. The 250 ohm
       variation target was traded for less gate charge, because charge
       injection from a wider gate scaled the sampled input by 1.6 percent;
       the third harmonic is held at -58.5 dBc instead.
     - switch bench at slow (``make switch``), function_corners row, levels
       row
   * - R4
     - "Every plate at vssa" in power-down needs both driver controls high,
       which shoots through vref to vssa.
     - serious
     - Both controls high decodes to vcm in the driver, and power-down keeps
       both controls low.
     - driver_illegal bench (plate error and vref current with both controls
       high), powerdown_current row
   * - R5
     - valid rose only on a changed code, and a conversion cut short by pd
       could publish its stale register after the next wake.
     - serious
     - valid after every completed conversion; an abandoned conversion
       publishes nothing.
     - logic sequence test (constant input, pd at all 16 cycle positions,
       reset in mid-conversion)
   * - m1
     - Counting 32 cycles after the synchroniser started the first conversion
       late.
     - minor
     - Cycle 0 lands 32 edges after the edge at which pd fell.
     - logic sequence test (edge count), wake bench (first sampling edge
       printed)
   * - m2
     - The SNDR budget used 0 dBFS while the benches run at -0.5 dBFS.
     - minor
     - Budget restated at 801 mV rms.
     - none needed
   * - m3
     - The divider tap filter was unbounded.
     - minor
     - Tap time constant under 0.3 us (1.12 pF on about 178 kohm).
     - vcm_start bench
   * - m4
     - Settling was budgeted at 0.25 LSB in one place and 0.1 LSB in another.
     - minor
     - Each redistribution settles to 0.05 LSB, time constant under 3.5 ns
       at slow.
     - driver_settle bench
   * - m5
     - Entering power-down could kick the top plates below ground.
     - minor
     - Plates return to vcm two edges before the buffer is switched off.
     - logic sequence test (plates on vcm while asleep)
   * - m6
     - The ibias path in power-down was undefined.
     - minor
     - The ibias diode stays connected and biased.
     - vcm_powerdown bench
   * - m7
     - The OTA current split was unstated.
     - minor
     - Tail of 7 uA (at least 6 uA) plus the wake boost.
     - vcm_start bench
   * - m8
     - CI headroom.
     - minor
     - Each transistor transient stays under 6 minutes on one thread.
     - run times in the sign-off report
   * - P1
     - The falling edge that captures a comparator decision also resets the
       comparator, so a fast reset can erase the decision inside the capture
       flip-flop's hold time.
     - serious
     - An SR latch in the comparator holds the decision through reset until
       the next evaluation.
     - comparator_decision bench; the hold-time constraint of the comparator
       outputs is open until the control's own flow exists
   * - P2
     - Leaving reset with pd low skipped the wake-up sequence when reset
       cleared the pd synchroniser.
     - serious
     - Reset is the powered-down state, synchroniser included, so leaving
       reset always runs the 32-cycle wake-up.
     - logic sequence test (wake after reset); every converter bench starts
       from reset
   * - P3
     - The three-parameter sine fit absorbs gain, phase and memory errors and
       passes a stuck or inverted output, and consecutive levels 21 codes
       apart hide a sampling memory.
     - serious
     - The sine bench also reports the error against the applied sine with
       only the track delay free and gain and offset held to their budgets;
       the 12 levels alternate across full scale (about 110 codes a step).
     - sine bench figure applied_error_lsb, measurement tests, levels row
   * - P4
     - A host that stops clk together with pd leaves the buffer and divider
       on for the whole sleep.
     - serious
     - The pin table states that four rising clk edges must follow the rise
       of pd before clk may stop, and that clk must run before pd falls.
     - powerdown bench, which stops clk after those four edges

2. Findings on the first cut and on the array plan
==================================================

After the first cut landed, its netlists and slow-corner waveforms were read
and its benches rerun, and the plan's array layout section was read once more
against the landed schematics. The table below lists each finding, with the
fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At the default reltol of 1e-3 the slow-corner sine decided 11 of 128
       comparisons against the sign of the residual, so the slow misses of
       the function rows and the switch sweep judged simulator error.
     - serious
     - Every converter bench runs at reltol 1e-4, and each one was run once
       at slow at 1e-5 as well, with the same codes.
     - function, levels and wake rows at slow; ``make convergence``
   * - F2
     - The co-simulation bridges drove the 8 um sampling gates and the
       comparator clock with ideal 200 ps edges, so the sampling edge and
       its spread over the corners were not real.
     - serious
     - Two-inverter transistor buffers for sample and comp_clk in the core,
       L = 0.25 um for power-down leakage.
     - sine, levels and overrange rows at every corner, powerdown_current
   * - F3
     - The wake row compared whole codes at one input, which hides up to
       half an LSB of wake error.
     - minor
     - The wake benches also print the differential top-plate voltage at
       the first comparison against that of the fourth conversion, in LSB.
     - wake and wake_reset benches (first_sample_error_lsb)
   * - L1
     - array_levels on the bare array measured its missing termination, and
       LVS already catches every wiring slip.
     - serious
     - The bench loads the array with the switches, the comparator input,
       the plate drivers and the Vcm buffer; the plate centroids are a row
       read from the drawn layout, and the planted layout fault is a swap of
       two units that keeps the wiring.
     - array_levels row, array_centroids row, the unit-swap fault
   * - L2
     - Magic counts the metal4 over each unit a second time beside the
       device, 3.65 fF a unit.
     - minor
     - c0 of one unit extracted alone is printed, and the weight errors are
       taken against the array's own mean unit, which holds it (see L3).
     - array_figures bench (c0_ff, unit_wiring_ff)
   * - L3
     - A 0.1 percent budget a plate was below what a neighbouring contact
       moves plate 0.
     - minor
     - One budget of 15 fF a side on the summed weight errors, 2 fF for
       plates 6 and 5 and 1 fF for the others. The errors are taken
       against the array's mean unit, because a unit inside the array
       carries 1.4 fF of wiring that a unit alone lacks and that scales
       every weight alike.
     - array_weight_error row (1.54 fF)
   * - L4
     - Under the P/N mirror the top plates had no legal crossing of the axis.
     - minor
     - top_n crosses on metal4 in the spare row and top_p on metal5 over
       plate p0 and the gaps round the right spare.
     - DRC, LVS and coupling_ff (1.09 fF against 2 fF)
   * - L5
     - Without the wiring estimate C_p was expected 0.42 C_u below the unit
       at slow, and a 20 fF termination a side was planned.
     - serious
     - The drawn array turned out the other way. With the termination its
       C_p was 133 fF at typical against an 80 fF unit, so the termination
       was dropped and the top-plate wiring reworked. C_p is now 80 to
       83 fF, inside C_u,eff +/- 0.4 C_u at every corner.
     - array_figures bench (cp_margin_ff), array_levels and levels rows at
       every corner on the extracted array

3. Findings on the clock-gated control
======================================

The control was redrawn with clock-gating cells and every analog control
from a flip-flop or a gate. Its sequences were then worked edge by edge
against the plan's timing section, in Icarus with small testbenches and a
comparator model whose outputs go low a set delay after comp_clk falls. The
table below lists each finding, with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Every decision is captured on the falling edge at which comp_clk falls
       and the comparator resets. A comparator whose outputs went low within
       the flip-flops' hold time and clock skew would lose every 1 decision
       (codes read 0 or 255 in the Icarus runs).
     - serious
     - None in the logic. The comparator's output SR latch holds each
       decision until the next one, and the earliest output move after the
       capturing edge is bounded by a row that the flow takes as the
       outputs' minimum input delay.
     - comparator_hold row at every corner, hold slack of the logic flow
   * - G2
     - A pd caught one edge late by the synchroniser left vcm_pd low after
       the fourth rising edge, so a clock stopped there left the buffer and
       divider on (about 8 uA).
     - serious
     - vcm_pd follows a falling-edge flag of the returned plates and rises
       on the third edge, leaving one spare.
     - logic_bench (clock stopped four edges after pd), powerdown_current
       row
   * - G3
     - rst_n clears dout, while the timing section said that dout keeps the
       last code after any cut-short conversion.
     - minor
     - The documents now say that rst_n clears dout. The reset value is
       kept because the reset test fails on any unknown output.
     - logic_reset row
   * - G4
     - rst_n returns the plates to vcm and pulls vcm low in the same
       instant, so the order kept for pd does not hold for a reset.
     - minor
     - None. The sampling switches close in the same instant and vcm is
       pulled low weakly, so no top plate is driven below ground. The
       timing section states the exception.
     - none
   * - G5
     - pd is asynchronous, so the first conversion starts 0 to 62.5 ns
       before 2 us after release, and a release on a clock edge tests only
       the latest start.
     - minor
     - The wake benches release pd 7.5 ns before the capturing edge, which
       gives the earliest start (cycle 0 at 1.94 us).
     - wake_first_conversion and wake_after_reset rows

4. Findings on the signed-off converter
=======================================

Once every row was met, the netlists, model, logic, flow and array were read
again, and the project's tests and small experiments were rerun in scratch
copies. The table below lists each finding, with the fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The 12 levels sat at code centres, so an ideal model, a model with
       1.45 LSB of offset and one with both MSB plates 2 percent short all
       agreed with the transistors within 1 LSB.
     - serious
     - Each level sits a quarter LSB above or below the transition into
       its code, alternately, and the levels bench prints the residual
       before the LSB decision of the model beside that of the transistors,
       each against an ideal array for its own code.
     - model_residual_agreement row (at most 0.25 LSB) at every corner;
       tests of the residual error (known answer, both signs, short MSB
       plates seen with opposite signs at the two ends)
   * - S2
     - The sampling deck reached 0.5645 V a side and the model's ramp
       0.615 V, so the ramp's end codes used a time constant extrapolated
       past the fit. The fitted aperture (-1.47 ns at slow) had no
       physical sign.
     - minor
     - The sampling deck spans 1.05 of full scale. The aperture was
       explained: while the top plates track, the input current pulls the
       bottom plates off vcm through the vcm switches in proportion to the
       slope, and when the switches open the bottom plates return and carry
       the floating top plates with them (model description, Section 2).
     - model_sine row (INL from the ramp); a scratch run at slow that saved
       the bottom plates and vcm
   * - S3
     - The model's top-plate loads took the comparator and switch from
       their schematic files, so a drawn block would still give schematic
       loads.
     - serious
     - Every block run, the array figures' loads included, takes its cells
       from the sign-off netlist, and the benches list them.
     - model_agreement and model_residual_agreement rows with the blocks
       drawn; array_cp_window row
   * - S4
     - One decision was captured by three flip-flops (result bit and both
       plate controls), so an output moving inside the capture window
       could set the result while the plates stayed at vcm. Forced in
       Icarus, +0.3 LSB converted to 192.
     - serious
     - The two plate flip-flops are the capture, each from its own
       comparator output, and the code is counted from the plates before
       the LSB (127 + LSB + sum of (down - up) 2^k), so a pair left at vcm
       by a split capture is counted as such. Every analog control still
       comes straight from a flip-flop, which the flow checks.
     - logic_bench: the plates of every conversion must account for its
       code, and each decision is flipped and left unresolved at its
       capturing edge (code within one of ideal); logic_flow
   * - S5
     - The flow timed slow with ss_100C_1v60, which is faster at 1.6 V than
       ss_n40C_1v60 (inv_1 rise 61.0 against 75.5 ps), and fast with
       ff_n40C_1v95 instead of the faster ff_100C_1v95.
     - serious
     - Slow is timed with ss_n40C_1v60 and fast with ff_100C_1v95.
     - logic_slack_slow and logic_slack_fast rows
   * - S6
     - A sampling edge one cycle early, and a comparator clock at cycle 7
       with the switches closed, both passed every logic bench, and the
       logic benches exited 0 for any failure count.
     - serious
     - The logic bench checks that sample falls 7.5 periods after cycle 0
       rises, that comp_clk rises only on cycles 8 to 15 with sample low,
       and that a plate leaves vcm only on the falling edges of cycles 8
       to 14. Both logic scripts exit non-zero on any failure.
     - logic_bench row. Both mutants, run once in a scratch copy, fail it
       (260 and 520 failures, logic bench exit 1).
   * - S7
     - The array's trims were fitted to Magic's figures inside the array,
       six times what the same trim adds to a lone unit, partly over capm.
       Without them the weight errors sum to 8.0 and 8.3 fF.
     - minor
     - See the array's findings in Section 5.
     - array_weight_plate rows, array_coupling and array_cp_window rows

5. Findings on the block-layout plan
====================================

The plan's layout section for the comparator, sampling switch, Vcm buffer
and plate drivers was read against the landed schematics before any of them
was drawn. The table below lists each finding, with the fix and the run
that covers it. The drivers are not drawn yet, so B2 and B4 wait for them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - 1 fF more clk_bar coupling on di_a than on di_b kicks the input by
       about 3 mV and moves every mismatch sample alike, so the offset
       sigma row cannot see it.
     - serious
     - The extracted comparator's systematic offset, signed, within
       +/-0.3 mV at every corner, from a bench whose step was shown
       converged (same figures at 5 ps and at reltol 1e-4). Each side has
       its own di and lat buses with one screened crossing.
     - comparator_systematic_offset row; comparator_cin_match and
       pair_centroids rows; comparator_offset_band row (30 samples)
   * - B2
     - A parameterised driver cannot carry a layout key, so an extracted
       driver would stop every converter run.
     - serious
     - Seven one-line wrappers, sar_plate_driver_64 to _1, listed as cells
       when the drivers are drawn.
     - open until the drivers are drawn
   * - B3
     - 30 fF on out instead of 12.5 fF changes the held level by 0.001 LSB
       but takes C_p out of its window at fast, and the switch's locked row
       cannot see it.
     - serious
     - Open-switch capacitance at most 15 fF, and C_p inside its window
       with the extracted switch, as rows.
     - switch_open_capacitance and switch_cp_window rows; cp_window_drawn
       row of the converter with the switch and comparator drawn
   * - B4
     - A weight-32 driver with an 8 ns time constant still passes the
       levels row.
     - serious
     - driver_settle on each of the seven extracted drivers as rows.
     - open until the drivers are drawn
   * - B5
     - A dummy finger on a shared signal diffusion stays in the layout
       netlist but not in the schematic, and LVS fails.
     - minor
     - Every dummy sits wholly on its own net (tail in the comparator and
       the OTA pair, vssa in the divider), so LVS drops it and none stands
       in the schematic.
     - LVS of the comparator and the buffer
   * - b1
     - The extraction writes one instance a finger; ten fingers sharing
       one draw would give about 6.6 mV of offset sigma.
     - minor
     - A test counts the input-pair instances of the extracted comparator
       and refuses m=, and the extracted sigma is held to 1.35 to 2.85 mV.
     - test of the extracted comparator; comparator_offset_band row
   * - b2
     - The buffer's phase margin is far from its limit, so the locked row
       cannot catch a poor drawing.
     - minor
     - vcm accuracy, start-up and power-down current against the schematic
       as rows.
     - vcm_accuracy, vcm_start and vcm_powerdown_match rows
   * - b3
     - Magic's MIM double count adds about 5 percent to the buffer's
       decoupling.
     - minor
     - Measured on one unit (55 fF a vcm unit, 49 fF on the tap capacitor,
       4.4 percent) and stated beside the start-up row.
     - vcm_start row
   * - A1
     - Without trims the array's weight errors reached 2.1 fF on plate 3
       and 1.45 fF on plate 2, because the quadrant lines and the axis
       column held only plates 6, 4, 2 and 0 and those units carried
       0.6 to 0.7 fF less wiring.
     - serious
     - No trims. Every unit gets the same surroundings by construction: a
       dummy row between the quadrants, a strap over its own half of every
       row gap, a guard on the capm side of its top plate, metal1 under its
       half of every gap, and metal2 lines of its own bottom plate beside
       its tracks. The dummies grow from 70 to 88.
     - array_weight_plate rows (largest 0.24 fF, plate 0), array_coupling,
       array_cp_window, array_centroids (88 dummies counted)
   * - A2
     - The logic scripts exited 0 for any failure count, the
       Nyquist-bin and two-spur SFDR cases were untested, and make deps
       failed where python3 refuses user installs.
     - minor
     - Both logic scripts exit non-zero on a failure; tests of a tone and a
       Nyquist spur (36.99 dB) and of two unequal spurs in both orders;
       the Python packages go into build/venv where the interpreter is
       externally managed.
     - logic rows; measurement tests; make deps on the system interpreter
   * - A3
     - The documents gave 437.3 kHz as near Nyquist, claimed the stretch
       SNDR, stated a phase-dependent sine residual at slow, and set no input
       source limit.
     - minor
     - Statements corrected.
     - none, a change to the project description and datasheet
