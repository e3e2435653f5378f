sar_adc8 wake bench
* ------------------------------------------------------------------------------
* wake.spice  First conversion after power-down is released
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice
.include spice/sar_adc8.spice

* Input at the centre of code 240, near positive full scale
.param differential = {(240 - 127.5) * 2.4 / 256}

* pd falls 7.5 ns before rising clock edge 21, which catches it, so cycle 0
* of the first conversion is rising edge 52, 1.94 us after release. A release
* late in the period leaves the least time to wake.
.param t_release = {31.25n + 20 * 62.5n + 55n}

vreset     rst_source 0 pwl(0 0 100n 0 101n {vdd})
vpowerdown pd_source  0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)

.include benches/wake_common.spice

.end
