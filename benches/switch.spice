sampling switch on-resistance, distortion and open capacitance
* ------------------------------------------------------------------------------
* switch.spice  Sampling switch resistance, HD3 and off capacitance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and controls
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
* Open capacitance
* ------------------------------------------------------------------------------
vin_off  in_off_src 0 0.6
rin_off  in_off_src in_off 1k
xsw_off  in_off out_off sample_off vdda vssa sar_sample_switch
vout_off out_off 0 dc 0.6 ac 1

* ------------------------------------------------------------------------------
* Tracking distortion
* ------------------------------------------------------------------------------
* 437.5 kHz at -0.5 dBFS (1.133 V peak differential) from a 1 kohm source a
* side, tracked onto the array through both switches. Every plate rests on
* vcm through its driver with both controls low, vcm comes from the buffer,
* and the comparator sits in reset on the top plates.
vsig_p  sig_p 0 dc 0.6 sin(0.6  0.5665 437.5k 0 0 0)
vsig_n  sig_n 0 dc 0.6 sin(0.6 -0.5665 437.5k 0 0 0)
rsig_p  sig_p in_p 1k
rsig_n  sig_n in_n 1k

xsw_p   in_p top_p sample_on vdda vssa sar_sample_switch
xsw_n   in_n top_n sample_on vdda vssa sar_sample_switch

xarray  top_p top_n bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vssa sar_cdac

vlow    low 0 0
xdrive_p6 low low bp6 vref vcm vdda vssa sar_plate_driver weight=64
xdrive_p5 low low bp5 vref vcm vdda vssa sar_plate_driver weight=32
xdrive_p4 low low bp4 vref vcm vdda vssa sar_plate_driver weight=16
xdrive_p3 low low bp3 vref vcm vdda vssa sar_plate_driver weight=8
xdrive_p2 low low bp2 vref vcm vdda vssa sar_plate_driver weight=4
xdrive_p1 low low bp1 vref vcm vdda vssa sar_plate_driver weight=2
xdrive_p0 low low bp0 vref vcm vdda vssa sar_plate_driver weight=1
xdrive_n6 low low bn6 vref vcm vdda vssa sar_plate_driver weight=64
xdrive_n5 low low bn5 vref vcm vdda vssa sar_plate_driver weight=32
xdrive_n4 low low bn4 vref vcm vdda vssa sar_plate_driver weight=16
xdrive_n3 low low bn3 vref vcm vdda vssa sar_plate_driver weight=8
xdrive_n2 low low bn2 vref vcm vdda vssa sar_plate_driver weight=4
xdrive_n1 low low bn1 vref vcm vdda vssa sar_plate_driver weight=2
xdrive_n0 low low bn0 vref vcm vdda vssa sar_plate_driver weight=1

vclk_src  clk_src 0 0
rclk      clk_src comp_clk 50
xcomparator top_p top_n comp_clk outp outn vdda vssa sar_comparator

* top-plate wire estimate, as in the core
cwire_top_p top_p vssa 15f
cwire_top_n top_n vssa 15f

* ------------------------------------------------------------------------------
* Reference, bias and Vcm buffer
* ------------------------------------------------------------------------------
vvref     vref_src 0 {vref}
rvref     vref_src vref 100
xdecouple_0 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_1 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_2 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_3 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_4 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_5 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_6 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_7 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_8 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31
xdecouple_9 vref vssa sky130_fd_pr__cap_mim_m3_1 w=32 l=31

ibias     0     ibias 2u
rbias     ibias 0     10meg
cbias     ibias 0     1p

vpd       pd_src   0 0
rpd       pd_src   pd 50
vwake     wake_src 0 0
rwake     wake_src wake 50

xbuffer   vref ibias pd wake vcm vdda vssa sar_vcm_buffer

.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save v(top_p) v(top_n) vprobe#branch vout_off#branch

* ------------------------------------------------------------------------------
* On-resistance sweep
* ------------------------------------------------------------------------------
dc vin_dc 0.05 1.15 0.01
let ron = -1m/vprobe#branch
meas dc ron_mid_ohm find ron at=0.6
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_var = ron_max - ron_min
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_variation_ohm = $&ron_var"

* ------------------------------------------------------------------------------
* Open capacitance at mid-scale
* ------------------------------------------------------------------------------
ac lin 1 1meg 1meg
let coff = imag(-vout_off#branch)/(2*pi*1meg)*1e15
let coff_real = real(coff)
echo "coff_ff = $&coff_real"

* ------------------------------------------------------------------------------
* Distortion over four periods after one period of settling
* ------------------------------------------------------------------------------
* A rectangular window over exactly four periods puts every harmonic on a
* bin. The step is a 4096th of the window, and samples past the window
* are masked out, because one extra sample leaks tens of uV of
* fundamental into HD3.
tran 2.232142857142857n 11.428571428571u 2.285714285714u 2.232142857142857n
linearize v(top_p) v(top_n)
let vt = v(top_p) - v(top_n)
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

* differential amplitudes, HD3 in rms as in the SNDR budget
let hd3_db = 20*log10(hd3/fund)
let hd3_mv = hd3/sqrt(2)*1e3
let fund_mv = fund*1e3
echo "fund_mv = $&fund_mv"
echo "hd3_db = $&hd3_db"
echo "hd3_mv = $&hd3_mv"
.endc

.end
