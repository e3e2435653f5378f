* ------------------------------------------------------------------------------
* sar_cdac.spice  Differential binary MIM array, generated
* ------------------------------------------------------------------------------
* Written by tools/gen_cdac.py; edit the generator, not this file.

.subckt sar_cdac top_p top_n bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm vssa
* vcm has no device in the array; the port keeps the converter's pin list.

* plate p6, 64 units
xcp6_0 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_1 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_2 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_3 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_4 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_5 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_6 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_7 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_8 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_9 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_10 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_11 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_12 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_13 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_14 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_15 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_16 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_17 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_18 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_19 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_20 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_21 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_22 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_23 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_24 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_25 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_26 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_27 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_28 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_29 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_30 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_31 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_32 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_33 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_34 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_35 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_36 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_37 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_38 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_39 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_40 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_41 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_42 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_43 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_44 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_45 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_46 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_47 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_48 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_49 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_50 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_51 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_52 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_53 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_54 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_55 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_56 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_57 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_58 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_59 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_60 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_61 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_62 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp6_63 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate p5, 32 units
xcp5_0 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_1 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_2 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_3 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_4 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_5 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_6 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_7 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_8 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_9 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_10 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_11 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_12 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_13 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_14 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_15 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_16 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_17 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_18 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_19 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_20 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_21 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_22 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_23 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_24 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_25 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_26 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_27 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_28 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_29 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_30 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp5_31 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate p4, 16 units
xcp4_0 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_1 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_2 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_3 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_4 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_5 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_6 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_7 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_8 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_9 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_10 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_11 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_12 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_13 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_14 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp4_15 top_p bp4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate p3, 8 units
xcp3_0 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp3_1 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp3_2 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp3_3 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp3_4 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp3_5 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp3_6 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp3_7 top_p bp3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate p2, 4 units
xcp2_0 top_p bp2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp2_1 top_p bp2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp2_2 top_p bp2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp2_3 top_p bp2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate p1, 2 units
xcp1_0 top_p bp1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcp1_1 top_p bp1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate p0, 1 units
xcp0_0 top_p bp0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate n6, 64 units
xcn6_0 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_1 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_2 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_3 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_4 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_5 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_6 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_7 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_8 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_9 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_10 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_11 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_12 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_13 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_14 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_15 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_16 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_17 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_18 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_19 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_20 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_21 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_22 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_23 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_24 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_25 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_26 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_27 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_28 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_29 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_30 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_31 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_32 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_33 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_34 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_35 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_36 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_37 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_38 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_39 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_40 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_41 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_42 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_43 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_44 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_45 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_46 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_47 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_48 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_49 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_50 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_51 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_52 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_53 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_54 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_55 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_56 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_57 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_58 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_59 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_60 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_61 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_62 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn6_63 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate n5, 32 units
xcn5_0 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_1 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_2 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_3 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_4 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_5 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_6 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_7 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_8 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_9 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_10 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_11 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_12 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_13 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_14 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_15 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_16 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_17 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_18 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_19 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_20 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_21 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_22 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_23 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_24 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_25 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_26 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_27 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_28 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_29 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_30 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn5_31 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate n4, 16 units
xcn4_0 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_1 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_2 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_3 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_4 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_5 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_6 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_7 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_8 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_9 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_10 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_11 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_12 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_13 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_14 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn4_15 top_n bn4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate n3, 8 units
xcn3_0 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn3_1 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn3_2 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn3_3 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn3_4 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn3_5 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn3_6 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn3_7 top_n bn3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate n2, 4 units
xcn2_0 top_n bn2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn2_1 top_n bn2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn2_2 top_n bn2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn2_3 top_n bn2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate n1, 2 units
xcn1_0 top_n bn1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcn1_1 top_n bn1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* plate n0, 1 units
xcn0_0 top_n bn0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* dummies, 18 in the grid and 70 in the ring
xcd_0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_6 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_7 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_8 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_9 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_10 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_11 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_12 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_13 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_14 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_15 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_16 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_17 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_18 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_19 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_20 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_21 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_22 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_23 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_24 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_25 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_26 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_27 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_28 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_29 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_30 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_31 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_32 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_33 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_34 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_35 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_36 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_37 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_38 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_39 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_40 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_41 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_42 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_43 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_44 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_45 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_46 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_47 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_48 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_49 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_50 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_51 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_52 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_53 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_54 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_55 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_56 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_57 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_58 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_59 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_60 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_61 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_62 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_63 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_64 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_65 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_66 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_67 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_68 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_69 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_70 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_71 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_72 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_73 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_74 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_75 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_76 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_77 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_78 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_79 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_80 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_81 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_82 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_83 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_84 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_85 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_86 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcd_87 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends sar_cdac
