* ------------------------------------------------------------------------------
* sar_sample_switch.spice  Top-plate sampling transmission gate
* ------------------------------------------------------------------------------

.subckt sar_sample_switch in out sample vdda vssa

* ------------------------------------------------------------------------------
* sample_b inverter
* ------------------------------------------------------------------------------
* L = 0.25 um because this inverter holds vdda across an off device through
* power-down, and the 0.15 um bin leaks about 0.1 uA/um at ff, 105 C.
* Sized for the 16 um PMOS gate, about 50 fF.
xinv_p sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_n sample_b sample vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
* Low-Vt devices, because at ss, 1.62 V, 0 C the standard pair is off on both
* sides between about 0.85 and 0.95 V.
* Half of the signal-dependent channel charge lands on the top plate when the
* gate opens and scales the sampled difference by the gate capacitance over
* twice the array. The 6.8 um2 of gate here keeps that near 0.3 percent, and
* the on-resistance (250 ohm at mid-scale, 1.1 kohm at worst at slow) is
* sized for the third harmonic rather than for flatness.
xsw_n out sample   in vssa sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw_p out sample_b in vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends sar_sample_switch
