sar_adc8 levels bench
* ------------------------------------------------------------------------------
* levels.spice  Twelve DC levels across full scale
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice
.include spice/sar_adc8.spice

* Level k is applied 5 ns after cycle 0 of conversion k, while the switches
* track. Consecutive levels lie about 110 codes apart, so a sampling memory or
* a slow array shows as a code error rather than being absorbed. Each level
* sits a quarter LSB from the transition into its code, alternately above
* and below it, so an error of that size moves a code.
.func differential(code, side) {(code - 128 + 0.25 * side) * 2.4 / 256}
.param t_first = {31.75n + 35 * 62.5n + 5n}
.param c0 = 10   c1 = 140  c2 = 245  c3 = 115  c4 = 224  c5 = 94
.param c6 = 203  c7 = 73   c8 = 182  c9 = 52   c10 = 161 c11 = 31

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.include benches/harness.spice

.param step = 1u
.param edge = 1n
vinput_p inp_source 0 pwl(0 {0.6 + differential(c0, 1) / 2}
+ {t_first + 1 * step} {0.6 + differential(c0, 1) / 2}  {t_first + 1 * step + edge} {0.6 + differential(c1, -1) / 2}
+ {t_first + 2 * step} {0.6 + differential(c1, -1) / 2}  {t_first + 2 * step + edge} {0.6 + differential(c2, 1) / 2}
+ {t_first + 3 * step} {0.6 + differential(c2, 1) / 2}  {t_first + 3 * step + edge} {0.6 + differential(c3, -1) / 2}
+ {t_first + 4 * step} {0.6 + differential(c3, -1) / 2}  {t_first + 4 * step + edge} {0.6 + differential(c4, 1) / 2}
+ {t_first + 5 * step} {0.6 + differential(c4, 1) / 2}  {t_first + 5 * step + edge} {0.6 + differential(c5, -1) / 2}
+ {t_first + 6 * step} {0.6 + differential(c5, -1) / 2}  {t_first + 6 * step + edge} {0.6 + differential(c6, 1) / 2}
+ {t_first + 7 * step} {0.6 + differential(c6, 1) / 2}  {t_first + 7 * step + edge} {0.6 + differential(c7, -1) / 2}
+ {t_first + 8 * step} {0.6 + differential(c7, -1) / 2}  {t_first + 8 * step + edge} {0.6 + differential(c8, 1) / 2}
+ {t_first + 9 * step} {0.6 + differential(c8, 1) / 2}  {t_first + 9 * step + edge} {0.6 + differential(c9, -1) / 2}
+ {t_first + 10 * step} {0.6 + differential(c9, -1) / 2}  {t_first + 10 * step + edge} {0.6 + differential(c10, 1) / 2}
+ {t_first + 11 * step} {0.6 + differential(c10, 1) / 2} {t_first + 11 * step + edge} {0.6 + differential(c11, -1) / 2})
vinput_n inn_source 0 pwl(0 {0.6 - differential(c0, 1) / 2}
+ {t_first + 1 * step} {0.6 - differential(c0, 1) / 2}  {t_first + 1 * step + edge} {0.6 - differential(c1, -1) / 2}
+ {t_first + 2 * step} {0.6 - differential(c1, -1) / 2}  {t_first + 2 * step + edge} {0.6 - differential(c2, 1) / 2}
+ {t_first + 3 * step} {0.6 - differential(c2, 1) / 2}  {t_first + 3 * step + edge} {0.6 - differential(c3, -1) / 2}
+ {t_first + 4 * step} {0.6 - differential(c3, -1) / 2}  {t_first + 4 * step + edge} {0.6 - differential(c4, 1) / 2}
+ {t_first + 5 * step} {0.6 - differential(c4, 1) / 2}  {t_first + 5 * step + edge} {0.6 - differential(c5, -1) / 2}
+ {t_first + 6 * step} {0.6 - differential(c5, -1) / 2}  {t_first + 6 * step + edge} {0.6 - differential(c6, 1) / 2}
+ {t_first + 7 * step} {0.6 - differential(c6, 1) / 2}  {t_first + 7 * step + edge} {0.6 - differential(c7, -1) / 2}
+ {t_first + 8 * step} {0.6 - differential(c7, -1) / 2}  {t_first + 8 * step + edge} {0.6 - differential(c8, 1) / 2}
+ {t_first + 9 * step} {0.6 - differential(c8, 1) / 2}  {t_first + 9 * step + edge} {0.6 - differential(c9, -1) / 2}
+ {t_first + 10 * step} {0.6 - differential(c9, -1) / 2}  {t_first + 10 * step + edge} {0.6 - differential(c10, 1) / 2}
+ {t_first + 11 * step} {0.6 - differential(c10, 1) / 2} {t_first + 11 * step + edge} {0.6 - differential(c11, -1) / 2})
vclock   clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
vreset   rst_source   0 pwl(0 0 100n 0 101n {vdd})
vpowerdown pd_source  0 0

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit, which triples the
* timepoints; the analog default of 7 is restored.
set xtrtol=7
option reltol=$&tolerance
save v(xadc.sample) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
+ v(xadc.comp_clk) v(xadc.xcore.top_p) v(xadc.xcore.top_n)
tran 1n 14.4u 0 10n

set wr_singlescale
set wr_vecnames
wrdata levels_waves.txt v(xadc.sample) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
+ v(xadc.comp_clk) v(xadc.xcore.top_p) v(xadc.xcore.top_n)
.endc

.end
