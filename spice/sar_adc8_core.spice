* ------------------------------------------------------------------------------
* sar_adc8_core.spice  Analog core of the SAR converter
* ------------------------------------------------------------------------------

.subckt sar_adc8_core vinp vinn vref ibias sample comp_clk
+ up6 up5 up4 up3 up2 up1 up0 down6 down5 down4 down3 down2 down1 down0
+ vcm_pd wake outp outn vdda vssa

* ------------------------------------------------------------------------------
* Sampling switches and array
* ------------------------------------------------------------------------------
xswitch_p vinp top_p sample_drive vdda vssa sar_sample_switch
xswitch_n vinn top_n sample_drive vdda vssa sar_sample_switch

xarray top_p top_n bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vssa sar_cdac

* ------------------------------------------------------------------------------
* Plate drivers
* ------------------------------------------------------------------------------
* A 1 decision moves the positive plate down and the negative plate up, so the
* negative side takes the two controls swapped.
xdrive_p6 up6 down6 bp6 vref vcm vdda vssa sar_plate_driver weight=64
xdrive_p5 up5 down5 bp5 vref vcm vdda vssa sar_plate_driver weight=32
xdrive_p4 up4 down4 bp4 vref vcm vdda vssa sar_plate_driver weight=16
xdrive_p3 up3 down3 bp3 vref vcm vdda vssa sar_plate_driver weight=8
xdrive_p2 up2 down2 bp2 vref vcm vdda vssa sar_plate_driver weight=4
xdrive_p1 up1 down1 bp1 vref vcm vdda vssa sar_plate_driver weight=2
xdrive_p0 up0 down0 bp0 vref vcm vdda vssa sar_plate_driver weight=1

xdrive_n6 down6 up6 bn6 vref vcm vdda vssa sar_plate_driver weight=64
xdrive_n5 down5 up5 bn5 vref vcm vdda vssa sar_plate_driver weight=32
xdrive_n4 down4 up4 bn4 vref vcm vdda vssa sar_plate_driver weight=16
xdrive_n3 down3 up3 bn3 vref vcm vdda vssa sar_plate_driver weight=8
xdrive_n2 down2 up2 bn2 vref vcm vdda vssa sar_plate_driver weight=4
xdrive_n1 down1 up1 bn1 vref vcm vdda vssa sar_plate_driver weight=2
xdrive_n0 down0 up0 bn0 vref vcm vdda vssa sar_plate_driver weight=1

* ------------------------------------------------------------------------------
* Sample and comparator clock buffers
* ------------------------------------------------------------------------------
* The logic outputs stand for standard cells, so each of them drives one small
* gate here, and the sampling edge gets the slope of a real driver. L = 0.25 um
* on every device, because sample rests high and comp_clk low through
* power-down and the 0.15 um bin leaks about 0.1 uA/um at ff, 105 C.

* first stage, a small gate on the logic output
xsample1n sample_b     sample    vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsample1p sample_b     sample    vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58

* two 8 um switch gates and two sample_b inverters, about 50 fF
xsample2n sample_drive sample_b  vssa vssa sky130_fd_pr__nfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsample2p sample_drive sample_b  vdda vdda sky130_fd_pr__pfet_01v8 w=4   l=0.25 ad=1.16  as=1.16  pd=8.58 ps=8.58

* comparator clock, a small gate on the logic output
xclock1n  comp_clk_b   comp_clk  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock1p  comp_clk_b   comp_clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* the comparator's clock pin, one minimum inverter, and its wire
xclock2n  comp_clock   comp_clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclock2p  comp_clock   comp_clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Comparator and Vcm buffer
* ------------------------------------------------------------------------------
xcomparator top_p top_n comp_clock outp outn vdda vssa sar_comparator
xbuffer vref ibias vcm_pd wake vcm vdda vssa sar_vcm_buffer

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------
* Ten 32 x 31 um MIM plates, about 20 pF, supply the redistribution charge
* while the 100 ohm bench source recharges them within a few ns.
xdecouple_0 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_1 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_2 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_3 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_4 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_5 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_6 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_7 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_8 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_9 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The array is extracted with its bottom-plate buses up to its edge, so only
* the wires outside it are estimated here: the top plates to the switches and
* comparator, and each driver to its bus at the array's lower edge.
cwire_top_p  top_p  vssa 15f
cwire_top_n  top_n  vssa 15f
cwire_bp6    bp6    vssa 3f
cwire_bp5    bp5    vssa 3f
cwire_bp4    bp4    vssa 3f
cwire_bp3    bp3    vssa 3f
cwire_bp2    bp2    vssa 3f
cwire_bp1    bp1    vssa 3f
cwire_bp0    bp0    vssa 3f
cwire_bn6    bn6    vssa 3f
cwire_bn5    bn5    vssa 3f
cwire_bn4    bn4    vssa 3f
cwire_bn3    bn3    vssa 3f
cwire_bn2    bn2    vssa 3f
cwire_bn1    bn1    vssa 3f
cwire_bn0    bn0    vssa 3f
cwire_vcm    vcm    vssa 60f
cwire_vref   vref   vssa 80f
cwire_outp   outp   vssa 5f
cwire_outn   outn   vssa 5f
cwire_clk    comp_clock vssa 5f
cwire_sample sample_drive vssa 10f

.ends sar_adc8_core
