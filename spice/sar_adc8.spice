* ------------------------------------------------------------------------------
* sar_adc8.spice  SAR converter macro with its control logic
* ------------------------------------------------------------------------------

.subckt sar_adc8 vdda vssa vddd vssd vref vinp vinn ibias clk rst_n pd
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid

xcore vinp vinn vref ibias sample comp_clk
+ up6 up5 up4 up3 up2 up1 up0 down6 down5 down4 down3 down2 down1 down0
+ vcm_pd wake outp outn vdda vssa sar_adc8_core

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
* The library is built from rtl/ by `make logic`. Both vectors are listed most
* significant bit first, as the simulator maps them.
ain [clk rst_n pd outp outn] [d_clk d_rst_n d_pd d_outp d_outn] logic_in
alogic [d_outn d_outp d_pd d_rst_n d_clk]
+ [d_valid d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_wake d_vcm_pd d_down6 d_down5 d_down4 d_down3 d_down2 d_down1 d_down0
+  d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_comp_clk d_sample] control
aout [d_sample d_comp_clk d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+     d_down6 d_down5 d_down4 d_down3 d_down2 d_down1 d_down0 d_vcm_pd d_wake]
+    [sample comp_clk up6 up5 up4 up3 up2 up1 up0
+     down6 down5 down4 down3 down2 down1 down0 vcm_pd wake] logic_out
apins [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_valid]
+     [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid] logic_out

.model control   d_cosim simulation="$ROOT/build/logic/sar_adc8_cosim.so"
.model logic_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=200p t_fall=200p

.ends sar_adc8
