plate driver redistribution settling, weight 64 and weight 1
* ------------------------------------------------------------------------------
* driver_settle.spice  Plate driver settling onto vref and vssa
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Array stand-ins
* ------------------------------------------------------------------------------
* Every plate is made of separate 6 x 6 um cap_mim_m3_1 units, top plate
* (c0) on the shared top node. The units of the other plates go to vssa in
* place of the rest of the array and the far side.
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
* Reference and vcm networks
* ------------------------------------------------------------------------------
* vref pin: 1.2 V through 100 ohm, 20 pF of MIM (10 units of 31.5 x 31.5 um).
* vcm pin: 0.6 V through 1 kohm with 5 pF of MIM, a stand-in for the Vcm
* buffer output.
.subckt bench_supplies vref vcm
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
vcm_src  vcm_ext 0 0.6
rcm      vcm_ext vcm 1k
xdcm     vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends bench_supplies

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

* vcm to vref at 100 ns, back to vcm at 301 ns, vcm to vssa at 600 ns
vvrp vrp_src 0 pulse(0 {vdd} 100n 1n 1n 200n 1u)
vvrn vrn_src 0 pulse(0 {vdd} 600n 1n 1n 200n 1u)
rvrp64 vrp_src vrp64 50
rvrn64 vrn_src vrn64 50
rvrp1  vrp_src vrp1  50
rvrn1  vrn_src vrn1  50

* ------------------------------------------------------------------------------
* Weight-64 driver
* ------------------------------------------------------------------------------
xsup64 vref64 vcm64 bench_supplies
xdrv64 vrp64 vrn64 plate64 vref64 vcm64 vdda vssa sar_plate_driver weight=64
xmsb   top64 plate64 bench_units64
xrest64 top64 vssa bench_units63

* 10 Gohm only gives the floating top plate a DC level
rtop64 top64 vssa 10G

* ------------------------------------------------------------------------------
* Weight-1 driver
* ------------------------------------------------------------------------------
xsup1  vref1 vcm1 bench_supplies
xdrv1  vrp1 vrn1 plate1 vref1 vcm1 vdda vssa sar_plate_driver weight=1
xlsb   top1 plate1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrest1a top1 vssa bench_units63
xrest1b top1 vssa bench_units63
rtop1  top1 vssa 10G

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save v(vdda) v(top64) v(top1) v(vrp64) v(vrn64) v(vrp1) v(vrn1) v(plate64) v(plate1)
tran 0.02n 750n 0 0.05n

* control edges at the driver pins
let vmid = 0.5*vecmax(v(vdda))
meas tran t_vrp64 when v(vrp64)=vmid rise=1 > /dev/null
meas tran t_vrn64 when v(vrn64)=vmid rise=1 > /dev/null
meas tran t_vrp1  when v(vrp1)=vmid rise=1 > /dev/null
meas tran t_vrn1  when v(vrn1)=vmid rise=1 > /dev/null

* final values
meas tran end_vrp64 find v(top64) at=295n > /dev/null
meas tran end_vrn64 find v(top64) at=745n > /dev/null
meas tran end_vrp1  find v(top1)  at=295n > /dev/null
meas tran end_vrn1  find v(top1)  at=745n > /dev/null

* settling errors on the top plates
let err_vrp64 = abs(v(top64) - end_vrp64)
let err_vrn64 = abs(v(top64) - end_vrn64)
let err_vrp1  = abs(v(top1)  - end_vrp1)
let err_vrn1  = abs(v(top1)  - end_vrn1)

* 0.05 LSB on one top plate is 0.235 mV
meas tran s_vrp64 when err_vrp64=0.235m fall=last from=100n to=295n > /dev/null
meas tran s_vrn64 when err_vrn64=0.235m fall=last from=600n to=745n > /dev/null
meas tran s_vrp1  when err_vrp1=0.235m  fall=last from=100n to=295n > /dev/null
meas tran s_vrn1  when err_vrn1=0.235m  fall=last from=600n to=745n > /dev/null

* Tail time constants come from the last times the error falls through two
* levels a decade apart (3 mV and 0.3 mV for weight 64, 1 mV and 0.1 mV for
* the 4.7 mV step of weight 1), tau = dt / ln(10). The vref recovery pole is
* the slower one on the vref edge, so it sets that tail.
meas tran a_vrp64 when err_vrp64=3m   fall=last from=100n to=295n > /dev/null
meas tran b_vrp64 when err_vrp64=0.3m fall=last from=100n to=295n > /dev/null
meas tran a_vrn64 when err_vrn64=3m   fall=last from=600n to=745n > /dev/null
meas tran b_vrn64 when err_vrn64=0.3m fall=last from=600n to=745n > /dev/null
meas tran a_vrp1  when err_vrp1=1m    fall=last from=100n to=295n > /dev/null
meas tran b_vrp1  when err_vrp1=0.1m  fall=last from=100n to=295n > /dev/null
meas tran a_vrn1  when err_vrn1=1m    fall=last from=600n to=745n > /dev/null
meas tran b_vrn1  when err_vrn1=0.1m  fall=last from=600n to=745n > /dev/null

let tau_vrp_ns      = (b_vrp64 - a_vrp64)/ln(10)*1e9
let tau_vrn_ns      = (b_vrn64 - a_vrn64)/ln(10)*1e9
let tau_vrp_unit_ns = (b_vrp1 - a_vrp1)/ln(10)*1e9
let tau_vrn_unit_ns = (b_vrn1 - a_vrn1)/ln(10)*1e9

let settle_vrp64 = (s_vrp64 - t_vrp64)*1e9
let settle_vrn64 = (s_vrn64 - t_vrn64)*1e9
let settle_vrp1  = (s_vrp1 - t_vrp1)*1e9
let settle_vrn1  = (s_vrn1 - t_vrn1)*1e9
let settle_ns = max(max(settle_vrp64, settle_vrn64), max(settle_vrp1, settle_vrn1))

echo "tau_vrp_ns = $&tau_vrp_ns"
echo "tau_vrn_ns = $&tau_vrn_ns"
echo "tau_vrp_unit_ns = $&tau_vrp_unit_ns"
echo "tau_vrn_unit_ns = $&tau_vrn_unit_ns"
echo "settle_vrp64_ns = $&settle_vrp64"
echo "settle_vrn64_ns = $&settle_vrn64"
echo "settle_vrp1_ns = $&settle_vrp1"
echo "settle_vrn1_ns = $&settle_vrn1"
echo "settle_ns = $&settle_ns"
.endc

.end
