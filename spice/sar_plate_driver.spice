* ------------------------------------------------------------------------------
* sar_plate_driver.spice  Bottom-plate driver to vref, vcm or vssa
* ------------------------------------------------------------------------------

.subckt sar_plate_driver to_vrp to_vrn plate vref vcm vdda vssa weight=1

* ------------------------------------------------------------------------------
* Sizes (um)
* ------------------------------------------------------------------------------
* Logic runs at L = 0.25 um because the 0.15 um bin leaks about 0.1 uA/um
* with vdda across it at ff, 105 C, which alone would exceed the power-down
* budget.
.param ll         = 0.25
.param wn         = 0.5
.param wp         = 1.0
* Switch widths follow the load that the plate sees, its weight in series
* with the other 127 - weight units, so every plate settles with the same
* time constant. load_units equals the weight at 64 and twice it at 1.
.param load_units = {weight*(127 - weight)/63}
* vref PMOS, aimed at 1.2 ns on the 2.8 pF slow load at 64
.param wrp        = {max(0.42, 0.47*load_units)}
* vssa NMOS, same time constant with Vgs = vdda
.param wrn        = {max(0.42, 0.04*load_units)}
* vcm gate, carried by the NMOS at 0.6 V, PMOS for plates coming from vref
.param wcn        = {max(0.42, 0.14*load_units)}
.param wcp        = {max(0.42, 0.14*load_units)}
* gates that drive the rail switches, lightly scaled with the weight
.param wgn        = {max(1.0, 0.03*weight)}
.param wgp        = {max(1.0, 0.03*weight)}

* ------------------------------------------------------------------------------
* Requests
* ------------------------------------------------------------------------------
* up_req for to_vrp alone and down_req for to_vrn alone; both high or both
* low request vcm
xub_p  up_b     to_vrp   vdda     vdda sky130_fd_pr__pfet_01v8 w={wp} l={ll} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xub_n  up_b     to_vrp   vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xdb_p  down_b   to_vrn   vdda     vdda sky130_fd_pr__pfet_01v8 w={wp} l={ll} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xdb_n  down_b   to_vrn   vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* up_req = nor(up_b, to_vrn)
xur_p1 ur_m     up_b     vdda     vdda sky130_fd_pr__pfet_01v8 w={2*wp} l={ll} ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
xur_p2 up_req   to_vrn   ur_m     vdda sky130_fd_pr__pfet_01v8 w={2*wp} l={ll} ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
xur_n1 up_req   up_b     vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xur_n2 up_req   to_vrn   vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* down_req = nor(down_b, to_vrp)
xdr_p1 dr_m     down_b   vdda     vdda sky130_fd_pr__pfet_01v8 w={2*wp} l={ll} ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
xdr_p2 down_req to_vrp   dr_m     vdda sky130_fd_pr__pfet_01v8 w={2*wp} l={ll} ad={0.58*wp} as={0.58*wp} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
xdr_n1 down_req down_b   vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xdr_n2 down_req to_vrp   vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* ------------------------------------------------------------------------------
* Break-before-make
* ------------------------------------------------------------------------------
* Each rail gate waits for the vcm gate to be off (tgp high), and the vcm gate
* waits for both rail gates to be off, read on the gates themselves.

* gp = nand(up_req, tgp), low turns the vref PMOS on
xgp_p1 gp       up_req   vdda     vdda sky130_fd_pr__pfet_01v8 w={wgp} l={ll} ad={0.29*wgp} as={0.29*wgp} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
xgp_p2 gp       tgp      vdda     vdda sky130_fd_pr__pfet_01v8 w={wgp} l={ll} ad={0.29*wgp} as={0.29*wgp} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
xgp_n1 gp       up_req   gp_m     vssa sky130_fd_pr__nfet_01v8 w={wgn} l={ll} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xgp_n2 gp_m     tgp      vssa     vssa sky130_fd_pr__nfet_01v8 w={wgn} l={ll} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}

* gn = nor(down_b, to_vrp, tgn), high turns the vssa NMOS on
xgn_p1 gn_m1    down_b   vdda     vdda sky130_fd_pr__pfet_01v8 w={3*wgp} l={ll} ad={0.87*wgp} as={0.87*wgp} pd={2*(3*wgp+0.29)} ps={2*(3*wgp+0.29)}
xgn_p2 gn_m2    to_vrp   gn_m1    vdda sky130_fd_pr__pfet_01v8 w={3*wgp} l={ll} ad={0.87*wgp} as={0.87*wgp} pd={2*(3*wgp+0.29)} ps={2*(3*wgp+0.29)}
xgn_p3 gn       tgn      gn_m2    vdda sky130_fd_pr__pfet_01v8 w={3*wgp} l={ll} ad={0.87*wgp} as={0.87*wgp} pd={2*(3*wgp+0.29)} ps={2*(3*wgp+0.29)}
xgn_n1 gn       down_b   vssa     vssa sky130_fd_pr__nfet_01v8 w={wgn} l={ll} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xgn_n2 gn       to_vrp   vssa     vssa sky130_fd_pr__nfet_01v8 w={wgn} l={ll} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xgn_n3 gn       tgn      vssa     vssa sky130_fd_pr__nfet_01v8 w={wgn} l={ll} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}

* gp_b senses the vref PMOS gate
xgs_p  gp_b     gp       vdda     vdda sky130_fd_pr__pfet_01v8 w={wp} l={ll} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xgs_n  gp_b     gp       vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* tgn = nor(up_req, down_req, gp_b, gn), high turns the vcm gate on. Its slow
* four-high pull-up delays only the safe edge.
xtg_p1 tg_m1    up_req   vdda     vdda sky130_fd_pr__pfet_01v8 w={4*wp} l={ll} ad={1.16*wp} as={1.16*wp} pd={2*(4*wp+0.29)} ps={2*(4*wp+0.29)}
xtg_p2 tg_m2    down_req tg_m1    vdda sky130_fd_pr__pfet_01v8 w={4*wp} l={ll} ad={1.16*wp} as={1.16*wp} pd={2*(4*wp+0.29)} ps={2*(4*wp+0.29)}
xtg_p3 tg_m3    gp_b     tg_m2    vdda sky130_fd_pr__pfet_01v8 w={4*wp} l={ll} ad={1.16*wp} as={1.16*wp} pd={2*(4*wp+0.29)} ps={2*(4*wp+0.29)}
xtg_p4 tgn      gn       tg_m3    vdda sky130_fd_pr__pfet_01v8 w={4*wp} l={ll} ad={1.16*wp} as={1.16*wp} pd={2*(4*wp+0.29)} ps={2*(4*wp+0.29)}
xtg_n1 tgn      up_req   vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xtg_n2 tgn      down_req vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xtg_n3 tgn      gp_b     vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xtg_n4 tgn      gn       vssa     vssa sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* tgp drives the vcm PMOS and tells the rail gates that the vcm gate is off
xtp_p  tgp      tgn      vdda     vdda sky130_fd_pr__pfet_01v8 w={wgp} l={ll} ad={0.29*wgp} as={0.29*wgp} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
xtp_n  tgp      tgn      vssa     vssa sky130_fd_pr__nfet_01v8 w={wgn} l={ll} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}

* ------------------------------------------------------------------------------
* Plate switches
* ------------------------------------------------------------------------------
* The vref PMOS sits in its own well on vref, which removes the body effect,
* and its gate swings to vdda, so it is held well past off whenever vdda
* exceeds vref. L = 0.18 um keeps it out of the leaky 0.15 um bin anyway.
xsw_p  plate    gp       vref     vref sky130_fd_pr__pfet_01v8 w={wrp} l=0.18 ad={0.29*wrp} as={0.29*wrp} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)}
xsw_n  plate    gn       vssa     vssa sky130_fd_pr__nfet_01v8 w={wrn} l=0.15 ad={0.29*wrn} as={0.29*wrn} pd={2*(wrn+0.29)} ps={2*(wrn+0.29)}
xsw_cn plate    tgn      vcm      vssa sky130_fd_pr__nfet_01v8 w={wcn} l=0.15 ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xsw_cp plate    tgp      vcm      vdda sky130_fd_pr__pfet_01v8 w={wcp} l=0.15 ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

.ends sar_plate_driver
