Vcm buffer loop gain and phase margin
* ------------------------------------------------------------------------------
* vcm_loop.spice  Vcm buffer loop gain and phase margin
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda      vdda      0  {vdd}
vvref     vref_src  0  dc {vref} ac 1
rvref     vref_src  vref  100
xc_vref1  vref  0  sky130_fd_pr__cap_mim_m3_1  w=50  l=50
xc_vref2  vref  0  sky130_fd_pr__cap_mim_m3_1  w=50  l=50
xc_vref3  vref  0  sky130_fd_pr__cap_mim_m3_1  w=50  l=50
xc_vref4  vref  0  sky130_fd_pr__cap_mim_m3_1  w=50  l=50

* ------------------------------------------------------------------------------
* Bias current
* ------------------------------------------------------------------------------
ibias     0      ibias  2u
rbias     ibias  0      10meg
cbias     ibias  0      1p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
vpd       pd_src    0  0
rpd       pd_src    pd  50
vwake     wake_src  0  0
rwake     wake_src  wake  50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut      vref  ibias  pd  wake  vcm  vdda  0  sar_vcm_buffer

* ------------------------------------------------------------------------------
* Plate load
* ------------------------------------------------------------------------------
* Stand-in for the plate drivers and the array, which will replace it. Each
* plate reaches vcm through its switch resistance (3 kohm over the weight),
* and the top plates are held at 0.6 V as by the input during tracking.
vtop      top  0  0.6

rp64      vcm  bp64  46.875
rp32      vcm  bp32  93.75
rp16      vcm  bp16  187.5
rp8       vcm  bp8   375
rp4       vcm  bp4   750
rp2       vcm  bp2   1.5k
rp1       vcm  bp1   3k
xcp64     top  bp64  sky130_fd_pr__cap_mim_m3_1  w=6  l=393.45
xcp32     top  bp32  sky130_fd_pr__cap_mim_m3_1  w=6  l=196.65
xcp16     top  bp16  sky130_fd_pr__cap_mim_m3_1  w=6  l=98.25
xcp8      top  bp8   sky130_fd_pr__cap_mim_m3_1  w=6  l=49.05
xcp4      top  bp4   sky130_fd_pr__cap_mim_m3_1  w=6  l=24.45
xcp2      top  bp2   sky130_fd_pr__cap_mim_m3_1  w=6  l=12.15
xcp1      top  bp1   sky130_fd_pr__cap_mim_m3_1  w=6  l=6

rn64      vcm  bn64  46.875
rn32      vcm  bn32  93.75
rn16      vcm  bn16  187.5
rn8       vcm  bn8   375
rn4       vcm  bn4   750
rn2       vcm  bn2   1.5k
rn1       vcm  bn1   3k
xcn64     top  bn64  sky130_fd_pr__cap_mim_m3_1  w=6  l=393.45
xcn32     top  bn32  sky130_fd_pr__cap_mim_m3_1  w=6  l=196.65
xcn16     top  bn16  sky130_fd_pr__cap_mim_m3_1  w=6  l=98.25
xcn8      top  bn8   sky130_fd_pr__cap_mim_m3_1  w=6  l=49.05
xcn4      top  bn4   sky130_fd_pr__cap_mim_m3_1  w=6  l=24.45
xcn2      top  bn2   sky130_fd_pr__cap_mim_m3_1  w=6  l=12.15
xcn1      top  bn1   sky130_fd_pr__cap_mim_m3_1  w=6  l=6

.control
set num_threads=1
save v(vcm) v(xdut.tap)
ac dec 40 1 1g

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------
* The feedback wire from vcm to the inverting input lies inside the cell. With
* a feedback factor of one, the closed-loop response h = vcm / tap gives the
* gain broken at that input as h / (1 - h), with the AC drive entering at vref.
* It differs from a true break only by the OTA common-mode gain.
let closed    = v(vcm) / v(xdut.tap)
let loop_gain = closed / (1 - closed)
let loop_db   = db(loop_gain)
let loop_deg  = 180 / pi * cph(loop_gain)

meas ac unity_hz  when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz

let phase_margin = 180 + phase_deg
let unity_mhz    = unity_hz / 1e6
let dc_gain      = loop_db[0]

echo "phase_margin_deg = $&phase_margin"
echo "unity_gain_mhz = $&unity_mhz"
echo "dc_gain_db = $&dc_gain"
.endc

.end
