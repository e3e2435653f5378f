sar_adc8 wake bench
* ------------------------------------------------------------------------------
* wake.spice  First conversion after power-down is released
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice
.include spice/sar_adc8.spice

* Input at the centre of code 240, near positive full scale
.param differential = {(240 - 127.5) * 2.4 / 256}

* pd falls 1 ns after rising clock edge 20, so cycle 0 of the first
* conversion is the rising edge 32 periods later.
.param t_release = {31.25n + 20 * 62.5n + 1n}

vreset     rst_source 0 pwl(0 0 100n 0 101n {vdd})
vpowerdown pd_source  0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)

.include benches/wake_common.spice

.end
