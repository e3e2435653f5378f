* ------------------------------------------------------------------------------
* sar_sample_switch.spice  Top-plate sampling transmission gate
* ------------------------------------------------------------------------------

.subckt sar_sample_switch in out sample vdda vssa

* ------------------------------------------------------------------------------
* sample_b inverter
* ------------------------------------------------------------------------------
* L = 0.25 um because this inverter holds vdda across an off device through
* power-down, and the 0.15 um bin leaks about 0.1 uA/um at ff, 105 C.
* Sized for the 90 um PMOS gate, about 0.3 pF.
xinv_p sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv_n sample_b sample vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
* Low-Vt devices, because at ss, 1.62 V, 0 C the standard pair is off on both
* sides between about 0.85 and 0.95 V, where it needs hundreds of um.
* The PMOS is wide so that it carries the upper half of the range where the
* NMOS fades, which keeps the on-resistance flat rather than merely low.
* NMOS at L = 0.18 um keeps hold-mode leakage near 0.15 nA/um at ff, 105 C,
* against about 1 nA/um at 0.15 um.
xsw_n out sample   in vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.18 ad=5.8  as=5.8  pd=40.58  ps=40.58
xsw_p out sample_b in vdda sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 ad=26.1 as=26.1 pd=180.58 ps=180.58

.ends sar_sample_switch
