* ------------------------------------------------------------------------------
* sar_vcm_buffer.spice  Vcm buffer with divider, 5T OTA and wake boost
* ------------------------------------------------------------------------------

.subckt sar_vcm_buffer vref ibias pd wake vcm vdda vssa

* ------------------------------------------------------------------------------
* Power-down control
* ------------------------------------------------------------------------------
xinv_p     pd_b        pd          vdda       vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xinv_n     pd_b        pd          vssa       vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------
* Series switch at the top. Its gate sits 0.6 V above vref in power-down,
* and its 4 um width keeps the drop near 4 mV at 1.7 uA.
xdiv_sw    div_top     pd          vref       vdda  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58

* 14 segments of about 50.8 kohm, 711 kohm in all, which holds the current
* under 2 uA with low resistors at 105 C
xr_hi1     div_top     div_h1      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_hi2     div_h1      div_h2      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_hi3     div_h2      div_h3      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_hi4     div_h3      div_h4      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_hi5     div_h4      div_h5      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_hi6     div_h5      div_h6      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_hi7     div_h6      tap         vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_lo1     tap         div_l1      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_lo2     div_l1      div_l2      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_lo3     div_l2      div_l3      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_lo4     div_l3      div_l4      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_lo5     div_l4      div_l5      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_lo6     div_l5      div_l6      vssa  sky130_fd_pr__res_high_po_0p35  l=50
xr_lo7     div_l6      vssa        vssa  sky130_fd_pr__res_high_po_0p35  l=50

* 1.12 pF on the 178 kohm tap keeps the time constant under 0.3 us with
* high resistors and capacitors at 105 C
xc_tap     tap         vssa        sky130_fd_pr__cap_mim_m3_1  w=23.5  l=23.5

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
* ibias diode, four units of 0.5 uA, long for matching. It stays connected in
* power-down, so ibias is held there too.
xbias_d1   ibias       ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xbias_d2   ibias       ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xbias_d3   ibias       ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xbias_d4   ibias       ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58

* normal leg, one unit
xleg_n     bias_leg    ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58

* boost leg, six units switched in while wake is high
xboost_1   boost_leg   ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xboost_2   boost_leg   ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xboost_3   boost_leg   ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xboost_4   boost_leg   ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xboost_5   boost_leg   ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xboost_6   boost_leg   ibias       vssa       vssa  sky130_fd_pr__nfet_01v8  w=1     l=2     ad=0.29    as=0.29    pd=2.58   ps=2.58
xboost_sw  bias_leg    wake        boost_leg  vssa  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* Both legs pass the power-down switch, so a wake pulse during power-down
* draws no current through the pbias pull-up.
xleg_sw    pbias       pd_b        bias_leg   vssa  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58

* PMOS diode and pull-up
xpbias_d   pbias       pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xpbias_up  pbias       pd_b        vdda       vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* OTA tail
* ------------------------------------------------------------------------------
* 14 units of the PMOS diode give 7 uA, or 49 uA while wake is high. W/L = 2
* keeps the saturation voltage near 90 mV for the headroom at 1.62 V.
xtail_1    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_2    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_3    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_4    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_5    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_6    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_7    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_8    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_9    tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_10   tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_11   tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_12   tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_13   tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58
xtail_14   tail        pbias       vdda       vdda  sky130_fd_pr__pfet_01v8  w=4     l=2     ad=1.16    as=1.16    pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Five-transistor OTA
* ------------------------------------------------------------------------------
* The pfet_01v8 threshold climbs toward 1 V at long channels, so the pair uses
* L = 0.18 um in its own well at the tail to fit 0.6 V inputs on 1.62 V at
* slow and 0 C. Two 10 um fingers a side.
xin_p1     ota_mirror  tap         tail       tail  sky130_fd_pr__pfet_01v8  w=10    l=0.18  ad=2.9     as=2.9     pd=20.58  ps=20.58
xin_p2     ota_mirror  tap         tail       tail  sky130_fd_pr__pfet_01v8  w=10    l=0.18  ad=2.9     as=2.9     pd=20.58  ps=20.58
xin_n1     vcm         vcm         tail       tail  sky130_fd_pr__pfet_01v8  w=10    l=0.18  ad=2.9     as=2.9     pd=20.58  ps=20.58
xin_n2     vcm         vcm         tail       tail  sky130_fd_pr__pfet_01v8  w=10    l=0.18  ad=2.9     as=2.9     pd=20.58  ps=20.58

* mirror load, long for output resistance
xload_d    ota_mirror  ota_mirror  vssa       vssa  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58   ps=4.58
xload_o    vcm         ota_mirror  vssa       vssa  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Output decoupling and pull-down
* ------------------------------------------------------------------------------
* four 1.26 pF units, 5 pF in all
xc_vcm1    vcm         vssa        sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xc_vcm2    vcm         vssa        sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xc_vcm3    vcm         vssa        sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xc_vcm4    vcm         vssa        sky130_fd_pr__cap_mim_m3_1  w=25  l=25

* Weak on purpose, so vcm ramps down over microseconds and the inputs can hold
* the top plates meanwhile. At fast, vcm is under 60 mV 2.3 us after pd rises.
xvcm_pull  vcm         pd          vssa       vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.ends sar_vcm_buffer
