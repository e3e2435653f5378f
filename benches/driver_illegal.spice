plate driver illegal code and shoot-through
* ------------------------------------------------------------------------------
* driver_illegal.spice  Plate driver illegal code and shoot-through
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Array stand-in
* ------------------------------------------------------------------------------
* 64 separate 6 x 6 um units on the plate, 63 more from the top plate to
* vssa in place of the rest of the array
.subckt bench_units8 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends bench_units8

.subckt bench_units64 top bottom
xg1 top bottom bench_units8
xg2 top bottom bench_units8
xg3 top bottom bench_units8
xg4 top bottom bench_units8
xg5 top bottom bench_units8
xg6 top bottom bench_units8
xg7 top bottom bench_units8
xg8 top bottom bench_units8
.ends bench_units64

.subckt bench_units63 top bottom
xg1 top bottom bench_units8
xg2 top bottom bench_units8
xg3 top bottom bench_units8
xg4 top bottom bench_units8
xg5 top bottom bench_units8
xg6 top bottom bench_units8
xg7 top bottom bench_units8
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends bench_units63

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

* vref pin: 1.2 V through 100 ohm, 20 pF of MIM (10 units of 31.5 x 31.5 um)
vref_src vref_ext 0 1.2
rref     vref_ext vref 100
xd1  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd2  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd3  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd4  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd5  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd6  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd7  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd8  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd9  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xd10 vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* vcm pin: 0.6 V through 1 kohm with 5 pF of MIM, a stand-in for the Vcm
* buffer output
vcm_src  vcm_ext 0 0.6
rcm      vcm_ext vcm 1k
xdcm     vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* 100 ns   to_vrp rises, plate to vref
* 301 ns   to_vrp falls, plate back to vcm
* 500 ns   to_vrp rises again
* 600 ns   to_vrn rises too, the illegal code, held to the end
vvrp vrp_src 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd})
vvrn vrn_src 0 pwl(0 0 600n 0 601n {vdd})
rvrp vrp_src to_vrp 50
rvrn vrn_src to_vrn 50

* ------------------------------------------------------------------------------
* Driver and array
* ------------------------------------------------------------------------------
* vplate is a meter for the charge that really goes onto the plate, so
* current that passes the driver from rail to rail is kept out of it
xdrv   to_vrp to_vrn plate vref vcm vdda vssa sar_plate_driver weight=64
vplate plate plate_cap 0
xmsb   top plate_cap bench_units64
xrest  top vssa bench_units63
rtop   top vssa 10G

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save v(plate) v(vcm) v(top) v(to_vrp) v(vdda) vref_src#branch vplate#branch
tran 0.02n 800n 0 0.1n

* illegal code after settling
meas tran plate_ill avg v(plate) from=760n to=800n > /dev/null
meas tran vcm_ill   avg v(vcm)   from=760n to=800n > /dev/null
meas tran iref_ill  avg vref_src#branch from=760n to=800n > /dev/null
let illegal_plate_error_mv  = abs(plate_ill - vcm_ill)*1e3
let illegal_vref_current_ua = -iref_ill*1e6
echo "illegal_plate_error_mv = $&illegal_plate_error_mv"
echo "illegal_vref_current_ua = $&illegal_vref_current_ua"

* Shoot-through over one vcm, vref, vcm cycle is the charge drawn from the
* vref source beyond the charge that vplate saw go onto the plate while
* to_vrp was high. The window ends 199 ns after the return to vcm so that
* the decoupling has recharged.
let vmid = 0.5*vecmax(v(vdda))
meas tran t_up   when v(to_vrp)=vmid rise=1 > /dev/null
meas tran t_down when v(to_vrp)=vmid fall=1 > /dev/null
meas tran q_ref   integ vref_src#branch from=50n to=499n > /dev/null
meas tran q_plate integ vplate#branch from=t_up to=t_down > /dev/null
let shoot_through_charge_pc = (-q_ref - q_plate)*1e12
let plate_charge_pc = q_plate*1e12
echo "plate_charge_pc = $&plate_charge_pc"
echo "shoot_through_charge_pc = $&shoot_through_charge_pc"

* vref current drawn while the illegal code is entered from vref
meas tran q_entry integ vref_src#branch from=590n to=700n > /dev/null
let illegal_entry_charge_pc = -q_entry*1e12
echo "illegal_entry_charge_pc = $&illegal_entry_charge_pc"
.endc

.end
