sar_adc8 sine bench
* ------------------------------------------------------------------------------
* sine.spice  Near-Nyquist sine through the whole converter
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice
.include spice/sar_adc8.spice

.param amplitude = {0.6 * 10 ** (-0.5 / 20)}
.param fin       = 437.5k

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.include benches/harness.spice

vinput_p inp_source   0 sin(0.6 {amplitude} {fin} 0 0 0)
vinput_n inn_source   0 sin(0.6 {-amplitude} {fin} 0 0 0)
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
+ i(vsupply_a) i(vreference)
tran 1n 18.3u 0 10n

set wr_singlescale
set wr_vecnames
wrdata sine_waves.txt v(xadc.sample) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)

* Power over the last 15 whole conversions
let threshold = 0.5 * supply
meas tran t_first when v(xadc.sample)=$&threshold rise=2
let t_last = t_first + 15u
meas tran i_analog avg i(vsupply_a) from=$&t_first to=$&t_last
meas tran i_reference avg i(vreference) from=$&t_first to=$&t_last
let power = -(i_analog * supply + i_reference * reference) * 1e6
echo "analog_power_uw = $&power"
.endc

.end
