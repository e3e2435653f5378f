plate driver power-down leakage, one side of seven drivers
* ------------------------------------------------------------------------------
* driver_leakage.spice  Power-down leakage of one side of drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Array stand-in
* ------------------------------------------------------------------------------
* One side of the array as separate 6 x 6 um units, every plate on its own
* driver, top plate held at 0.6 V through 1 kohm as by the closed sampling
* switch in power-down
.subckt bench_units4 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends bench_units4

.subckt bench_units8 top bottom
xg1 top bottom bench_units4
xg2 top bottom bench_units4
.ends bench_units8

.subckt bench_units32 top bottom
xg1 top bottom bench_units8
xg2 top bottom bench_units8
xg3 top bottom bench_units8
xg4 top bottom bench_units8
.ends bench_units32

xu64a top plate6 bench_units32
xu64b top plate6 bench_units32
xu32  top plate5 bench_units32
xu16a top plate4 bench_units8
xu16b top plate4 bench_units8
xu8   top plate3 bench_units8
xu4   top plate2 bench_units4
xu2a  top plate1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xu2b  top plate1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xu1   top plate0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

vin_src in_src 0 0.6
rin     in_src top 1k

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

* vcm pulled to vssa as in power-down, through 1 kohm with 5 pF of MIM in
* place of the Vcm buffer output
vcm_src  vcm_ext 0 0
rcm      vcm_ext vcm 1k
xdcm     vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Drivers, both controls low
* ------------------------------------------------------------------------------
vctl ctl_src 0 0
rvrp6 ctl_src vrp6 50
rvrn6 ctl_src vrn6 50
rvrp5 ctl_src vrp5 50
rvrn5 ctl_src vrn5 50
rvrp4 ctl_src vrp4 50
rvrn4 ctl_src vrn4 50
rvrp3 ctl_src vrp3 50
rvrn3 ctl_src vrn3 50
rvrp2 ctl_src vrp2 50
rvrn2 ctl_src vrn2 50
rvrp1 ctl_src vrp1 50
rvrn1 ctl_src vrn1 50
rvrp0 ctl_src vrp0 50
rvrn0 ctl_src vrn0 50

xdrv6 vrp6 vrn6 plate6 vref vcm vdda vssa sar_plate_driver weight=64
xdrv5 vrp5 vrn5 plate5 vref vcm vdda vssa sar_plate_driver weight=32
xdrv4 vrp4 vrn4 plate4 vref vcm vdda vssa sar_plate_driver weight=16
xdrv3 vrp3 vrn3 plate3 vref vcm vdda vssa sar_plate_driver weight=8
xdrv2 vrp2 vrn2 plate2 vref vcm vdda vssa sar_plate_driver weight=4
xdrv1 vrp1 vrn1 plate1 vref vcm vdda vssa sar_plate_driver weight=2
xdrv0 vrp0 vrn0 plate0 vref vcm vdda vssa sar_plate_driver weight=1

.control
set num_threads=1
save vdda#branch vref_src#branch v(plate6) v(vcm)
tran 1n 2u 0 10n

* average over the second microsecond, after every node has settled
meas tran i_vdda avg vdda#branch     from=1u to=2u > /dev/null
meas tran i_vref avg vref_src#branch from=1u to=2u > /dev/null
let vdda_leakage_ua = -i_vdda*1e6
let vref_leakage_ua = -i_vref*1e6
let leakage_ua = vdda_leakage_ua + vref_leakage_ua
echo "vdda_leakage_ua = $&vdda_leakage_ua"
echo "vref_leakage_ua = $&vref_leakage_ua"
echo "leakage_ua = $&leakage_ua"
.endc

.end
