control logic and its bridges, clock to sample delay
* ------------------------------------------------------------------------------
* logic_delay.spice  Delay of the sample edge behind the clock
* ------------------------------------------------------------------------------

.include spice/sar_adc8.spice

* The core is replaced by a load on each logic output, so only the control
* library and its bridges run. The comparator outputs read a 0 decision.
.subckt sar_adc8_core vinp vinn vref ibias sample comp_clk
+ up6 up5 up4 up3 up2 up1 up0 down6 down5 down4 down3 down2 down1 down0
+ vcm_pd wake outp outn vdda vssa
rsample   sample   vssa 1meg
rcomp_clk comp_clk vssa 1meg
rup6      up6      vssa 1meg
rup5      up5      vssa 1meg
rup4      up4      vssa 1meg
rup3      up3      vssa 1meg
rup2      up2      vssa 1meg
rup1      up1      vssa 1meg
rup0      up0      vssa 1meg
rdown6    down6    vssa 1meg
rdown5    down5    vssa 1meg
rdown4    down4    vssa 1meg
rdown3    down3    vssa 1meg
rdown2    down2    vssa 1meg
rdown1    down1    vssa 1meg
rdown0    down0    vssa 1meg
rvcm_pd   vcm_pd   vssa 1meg
rwake     wake     vssa 1meg
routp     outp     vssa 1meg
routn     outn     vdda 1meg
rinputs   vinp     vinn 1meg
rvref     vref     vssa 1meg
ribias    ibias    vssa 1meg
.ends sar_adc8_core

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.include benches/harness.spice

vinput_p   inp_source   0 0.6
vinput_n   inn_source   0 0.6
vclock     clock_source 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
vreset     rst_source   0 pwl(0 0 100n 0 101n {vdd})
vpowerdown pd_source    0 0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(xadc.sample)
tran 0.1n 3u 0 0.1n

set wr_singlescale
set wr_vecnames
wrdata logic_delay_waves.txt v(clk) v(xadc.sample)
.endc

.end
