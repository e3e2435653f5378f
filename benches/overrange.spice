sar_adc8 overrange bench
* ------------------------------------------------------------------------------
* overrange.spice  Inputs beyond full scale, then recovery
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice
.include spice/sar_adc8.spice

* A supply divider can push the input past full scale during a large droop.
* Conversions 1 and 2 see +1.25 V and -1.25 V, conversions 3 and 4 the
* centre of code 128, so any charge the overrange leaves on the plates shows
* as a difference between the last two codes. Each level is applied 5 ns
* after cycle 0 of its conversion, while the switches track.
.param t_first  = {31.75n + 35 * 62.5n + 5n}
.param step     = 1u
.param edge     = 1n
.param over     = 1.25
.param recovery = {(128 - 127.5) * 2.4 / 256}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.include benches/harness.spice

vinput_p inp_source 0 pwl(0 {0.6 + over / 2}
+ {t_first + step} {0.6 + over / 2}     {t_first + step + edge} {0.6 - over / 2}
+ {t_first + 2 * step} {0.6 - over / 2} {t_first + 2 * step + edge} {0.6 + recovery / 2})
vinput_n inn_source 0 pwl(0 {0.6 - over / 2}
+ {t_first + step} {0.6 - over / 2}     {t_first + step + edge} {0.6 + over / 2}
+ {t_first + 2 * step} {0.6 + over / 2} {t_first + 2 * step + edge} {0.6 - recovery / 2})
vclock   clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
vreset   rst_source   0 pwl(0 0 100n 0 101n {vdd})
vpowerdown pd_source  0 0

* ------------------------------------------------------------------------------
* Run and record
* ------------------------------------------------------------------------------
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit, which triples the
* timepoints; the analog default of 7 is restored.
set xtrtol=7
option reltol=$&tolerance
save v(xadc.sample) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
tran 1n 6.5u 0 10n

set wr_singlescale
set wr_vecnames
wrdata overrange_waves.txt v(xadc.sample) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
.endc

.end
