sampling switch on-resistance, distortion and open capacitance
* ------------------------------------------------------------------------------
* switch.spice  Sampling switch resistance, HD3 and off capacitance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Array stand-in
* ------------------------------------------------------------------------------
* One side of the array as 127 separate 6 x 6 um units, all bottom plates
* on vcm (taken as an AC ground here)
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

.subckt bench_side top bottom
xg1  top bottom bench_units8
xg2  top bottom bench_units8
xg3  top bottom bench_units8
xg4  top bottom bench_units8
xg5  top bottom bench_units8
xg6  top bottom bench_units8
xg7  top bottom bench_units8
xg8  top bottom bench_units8
xg9  top bottom bench_units8
xg10 top bottom bench_units8
xg11 top bottom bench_units8
xg12 top bottom bench_units8
xg13 top bottom bench_units8
xg14 top bottom bench_units8
xg15 top bottom bench_units8
xc1  top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2  top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc3  top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc4  top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc5  top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc6  top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc7  top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends bench_side

* ------------------------------------------------------------------------------
* Supplies and sample control
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vssa vssa 0 0

vsample_on  sample_on_src  0 {vdd}
rsample_on  sample_on_src  sample_on 50
vsample_off sample_off_src 0 0
rsample_off sample_off_src sample_off 50

* ------------------------------------------------------------------------------
* On-resistance
* ------------------------------------------------------------------------------
* The out side is forced 1 mV above the in side, so the current through
* vprobe gives the small-signal on-resistance at each input level.
vin_dc  in_dc 0 dc 0.6
eout_dc out_ref 0 in_dc 0 1
vprobe  out_dc out_ref dc 1m
xsw_dc  in_dc out_dc sample_on vdda vssa sar_sample_switch

* ------------------------------------------------------------------------------
* Tracking distortion
* ------------------------------------------------------------------------------
* 437.5 kHz at -0.5 dBFS of a 1.2 V single-ended swing, 1 kohm source,
* one side of the array plus 60 fF for the comparator and wiring
vsig   sig 0 dc 0.6 sin(0.6 0.567 437.5k 0 0 0)
rsig   sig in_tr 1k
xsw_tr in_tr top_tr sample_on vdda vssa sar_sample_switch
xarray top_tr vcm_tr bench_side
xcpar  top_tr vcm_tr sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
vcm_tr vcm_tr 0 0.6

* ------------------------------------------------------------------------------
* Open capacitance
* ------------------------------------------------------------------------------
vin_off  in_off_src 0 0.6
rin_off  in_off_src in_off 1k
xsw_off  in_off out_off sample_off vdda vssa sar_sample_switch
vout_off out_off 0 dc 0.6 ac 1

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1

* on-resistance sweep
dc vin_dc 0.05 1.15 0.01
let ron = -1m/vprobe#branch
meas dc ron_mid_ohm find ron at=0.6
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_var = ron_max - ron_min
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_variation_ohm = $&ron_var"

* open capacitance at mid-scale
ac lin 1 1meg 1meg
let coff = imag(-vout_off#branch)/(2*pi*1meg)*1e15
let coff_real = real(coff)
echo "coff_ff = $&coff_real"

* distortion over four periods after one period of settling
* A rectangular window over exactly four periods puts every harmonic on a
* bin. The step is a 32768th of the window, and samples past the window
* are masked out, because one extra sample leaks tens of uV of
* fundamental into HD3.
tran 0.279017857142857n 11.428571428571u 2.285714285714u 0.279017857142857n
linearize v(top_tr)
let vt = v(top_tr)
let t = time
let period = 1/437.5k
let keep = t lt (t[0] + 4*period - 0.1n)
let frac = mean(keep)
let w = 2*pi*437.5k
let a1 = 2*mean(keep*vt*sin(w*t))/frac
let b1 = 2*mean(keep*vt*cos(w*t))/frac
let a3 = 2*mean(keep*vt*sin(3*w*t))/frac
let b3 = 2*mean(keep*vt*cos(3*w*t))/frac
let fund = sqrt(a1^2 + b1^2)
let hd3 = sqrt(a3^2 + b3^2)
let hd3_db = 20*log10(hd3/fund)
let hd3_mv = hd3*1e3
let fund_mv = fund*1e3
echo "fund_mv = $&fund_mv"
echo "hd3_db = $&hd3_db"
echo "hd3_mv = $&hd3_mv"
.endc

.end
