sar_adc8 wake after reset bench
* ------------------------------------------------------------------------------
* wake_reset.spice  First conversion after pd falls with a reset
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice
.include spice/sar_adc8.spice

* Input at the centre of code 240, near positive full scale
.param differential = {(240 - 127.5) * 2.4 / 256}

* The macro sleeps, then the host lowers pd and pulses rst_n low for 100 ns.
* Reset must leave the logic powered down, so the whole wake-up still runs.
* pd falls late in the period, as in the wake bench.
.param t_release = {31.25n + 20 * 62.5n + 55n}

vreset     rst_source 0 pwl(0 0 100n 0 101n {vdd} {t_release + 10n} {vdd}
+ {t_release + 11n} 0 {t_release + 110n} 0 {t_release + 111n} {vdd})
vpowerdown pd_source  0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)

.include benches/wake_common.spice

.end
