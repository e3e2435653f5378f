sar_adc8 powerdown bench
* ------------------------------------------------------------------------------
* powerdown.spice  Supply current with power-down asserted
* ------------------------------------------------------------------------------

.include spice/sar_adc8_core.spice
.include spice/sar_adc8.spice

* pd rises in cycle 5 of the first conversion. The clock then stops low after
* the four rising edges that the power-down sequence needs, as a host may do.
.param t_assert = {31.25n + 40 * 62.5n + 10n}
.param t_stop   = {31.25n + 44 * 62.5n + 45n}
.param window   = 2u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.include benches/harness.spice

vinput_p   inp_source   0 1.1
vinput_n   inn_source   0 0.1
vclock_free clock_free  0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
bclock     clock_source 0 v = v(clock_free) * (time < t_stop ? 1 : 0)
vreset     rst_source   0 pwl(0 0 100n 0 101n {vdd})
vpowerdown pd_source    0 pwl(0 0 {t_assert} 0 {t_assert + 1n} {vdd})

.csparam t_stop = {t_stop}
.csparam window = {window}

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit, which triples the
* timepoints; the analog default of 7 is restored.
set xtrtol=7
option reltol=$&tolerance
save i(vsupply_a) i(vreference) v(xadc.xcore.vcm) v(clk) v(pd)
tran 1n 8u 0 10n

set wr_singlescale
set wr_vecnames
wrdata powerdown_waves.txt i(vsupply_a) i(vreference) v(xadc.xcore.vcm) v(clk) v(pd)

let t_from = 8u - window
meas tran i_analog avg i(vsupply_a) from=$&t_from to=8u
meas tran i_reference avg i(vreference) from=$&t_from to=8u
meas tran vcm_end_v find v(xadc.xcore.vcm) at=8u
meas tran clock_after_stop max v(clk) from=$&t_stop to=8u
let current = -(i_analog + i_reference) * 1e6
echo "supply_current_ua = $&current"
.endc

.end
