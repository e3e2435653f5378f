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
* Both arrays hang on vcm through their drivers with both controls low, as in
* tracking, and the top plates follow the 0.6 V inputs through the sampling
* switches and the 1 kohm source resistance.
vlogic_low low   0 0
vsample    samp  0 {vdd}
vinput     input 0 0.6
rinput_p   input in_p 1k
rinput_n   input in_n 1k
xswitch_p  in_p top_p samp vdda 0 sar_sample_switch
xswitch_n  in_n top_n samp vdda 0 sar_sample_switch

xarray top_p top_n bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm 0 sar_cdac

xdrive_p6 low low bp6 vref vcm vdda 0 sar_plate_driver weight=64
xdrive_p5 low low bp5 vref vcm vdda 0 sar_plate_driver weight=32
xdrive_p4 low low bp4 vref vcm vdda 0 sar_plate_driver weight=16
xdrive_p3 low low bp3 vref vcm vdda 0 sar_plate_driver weight=8
xdrive_p2 low low bp2 vref vcm vdda 0 sar_plate_driver weight=4
xdrive_p1 low low bp1 vref vcm vdda 0 sar_plate_driver weight=2
xdrive_p0 low low bp0 vref vcm vdda 0 sar_plate_driver weight=1
xdrive_n6 low low bn6 vref vcm vdda 0 sar_plate_driver weight=64
xdrive_n5 low low bn5 vref vcm vdda 0 sar_plate_driver weight=32
xdrive_n4 low low bn4 vref vcm vdda 0 sar_plate_driver weight=16
xdrive_n3 low low bn3 vref vcm vdda 0 sar_plate_driver weight=8
xdrive_n2 low low bn2 vref vcm vdda 0 sar_plate_driver weight=4
xdrive_n1 low low bn1 vref vcm vdda 0 sar_plate_driver weight=2
xdrive_n0 low low bn0 vref vcm vdda 0 sar_plate_driver weight=1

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
