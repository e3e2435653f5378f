* ------------------------------------------------------------------------------
* sar_adc8_core.spice  Analog core of the SAR converter
* ------------------------------------------------------------------------------

.subckt sar_adc8_core vinp vinn vref ibias sample comp_clk
+ up6 up5 up4 up3 up2 up1 up0 down6 down5 down4 down3 down2 down1 down0
+ vcm_pd wake outp outn vdda vssa

* ------------------------------------------------------------------------------
* Sampling switches and array
* ------------------------------------------------------------------------------
xswitch_p vinp top_p sample vdda vssa sar_sample_switch
xswitch_n vinn top_n sample vdda vssa sar_sample_switch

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
* Comparator and Vcm buffer
* ------------------------------------------------------------------------------
xcomparator top_p top_n comp_clk outp outn vdda vssa sar_comparator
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
* Schematic estimates, removed block by block once the layout is extracted.
cwire_top_p  top_p  vssa 15f
cwire_top_n  top_n  vssa 15f
cwire_bp6    bp6    vssa 40f
cwire_bp5    bp5    vssa 25f
cwire_bp4    bp4    vssa 15f
cwire_bp3    bp3    vssa 10f
cwire_bp2    bp2    vssa 8f
cwire_bp1    bp1    vssa 6f
cwire_bp0    bp0    vssa 5f
cwire_bn6    bn6    vssa 40f
cwire_bn5    bn5    vssa 25f
cwire_bn4    bn4    vssa 15f
cwire_bn3    bn3    vssa 10f
cwire_bn2    bn2    vssa 8f
cwire_bn1    bn1    vssa 6f
cwire_bn0    bn0    vssa 5f
cwire_vcm    vcm    vssa 60f
cwire_vref   vref   vssa 80f
cwire_outp   outp   vssa 5f
cwire_outn   outn   vssa 5f
cwire_clk    comp_clk vssa 5f

.ends sar_adc8_core
