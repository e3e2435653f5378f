* ------------------------------------------------------------------------------
* wake_common.spice  Stimulus and measurements of the wake benches
* ------------------------------------------------------------------------------
* The including deck defines t_release and drives rst_source and pd_source.

* ------------------------------------------------------------------------------
* Input and clock
* ------------------------------------------------------------------------------
.include benches/harness.spice

vinput_p   inp_source   0 {0.6 + differential / 2}
vinput_n   inn_source   0 {0.6 - differential / 2}
vclock     clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)

.csparam release = {t_release}

* A long sleep leaves vcm, its decoupling and the bottom plates at vssa, and
* the short sleep of this run cannot discharge them through the weak
* pull-down, so the run starts from them discharged.
.ic v(xadc.xcore.vcm)=0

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
+ v(xadc.comp_clk) v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(xadc.xcore.vcm)
tran 1n 7.8u 0 10n

set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(xadc.sample) v(valid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
+ v(xadc.comp_clk) v(xadc.xcore.top_p) v(xadc.xcore.top_n) v(xadc.xcore.vcm)

* The first falling edge of sample ends the first tracking after release.
let threshold = 0.5 * supply
meas tran t_first_sample when v(xadc.sample)=$&threshold fall=1
meas tran vcm_first_sample_v find v(xadc.xcore.vcm) at=$&t_first_sample
let start_delay = (t_first_sample - release) * 1e6
echo "first_sample_us = $&start_delay"
.endc
