Vcm buffer wake-up from power-down
* ------------------------------------------------------------------------------
* vcm_start.spice  Vcm buffer wake-up from power-down
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdda      vdda      0  {vdd}
vvref     vref_src  0  {vref}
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
* pd falls at 1 us and wake is high for the first 1 us after release
vpd       pd_src    0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd       pd_src    pd  50
vwake     wake_src  0  pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
rwake     wake_src  wake  50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut      vref  ibias  pd  wake  vcm  vdda  0  sar_vcm_buffer

* ------------------------------------------------------------------------------
* Plate load
* ------------------------------------------------------------------------------
* Stand-in for the plate drivers and the array, to keep this bench short. Each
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
save v(vcm) v(xdut.tap) v(vref) i(vdda) i(vvref)
tran 5n 9u

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
meas tran vcm_2us     find v(vcm) at=3u
meas tran vcm_settled avg  v(vcm) from=8u to=9u
meas tran vdda_avg    avg  i(vdda) from=8u to=9u
meas tran vref_avg    avg  i(vvref) from=8u to=9u
meas tran vref_pin    avg  v(vref) from=8u to=9u

let error_mv   = 1e3 * abs(vcm_2us - vcm_settled)
let start_mv   = 1e3 * abs(vcm_2us - 0.6)
let offset_mv  = 1e3 * (vcm_settled - vref_pin / 2)
let current_ua = -1e6 * (vdda_avg + vref_avg)

echo "vcm_at_2us_v = $&vcm_2us"
echo "vcm_settled_v = $&vcm_settled"
echo "vcm_error_at_2us_mv = $&error_mv"
echo "vcm_from_600mv_at_2us_mv = $&start_mv"
echo "vcm_offset_mv = $&offset_mv"
echo "active_current_ua = $&current_ua"
.endc

.end
